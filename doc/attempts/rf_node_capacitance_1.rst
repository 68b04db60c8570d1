C_rf, attempt 1: finger metal
=============================

The first drawing of the switch bank added 276 fF of wiring at rf_sw, read from ``signoff extract
signoff/rfcore.toml`` at tt, most of it between the rf_sw and bb fingers. The finger Metal1 was cut to
the width of its contacts and vias (0.16 um on the rf fingers) and the bb Via1 columns were drawn at
0.21 um, which brought the wiring to 191 fF. With the schematic's 0.63 pF of device capacitance that
is 0.82 pF against the 0.75 pF budget. Kept.
