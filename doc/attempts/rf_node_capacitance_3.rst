C_rf, attempt 3: bb finger metal, and what is left
==================================================

Metal2 was removed from most of each bb finger: 23 fF less at rf_sw, but 0.14 ohm more strap
resistance at the kit's high metal corner, which took the straps over their 0.5 ohm budget, so it was
not kept. A diagnostic extraction with the rf fingers' Metal1 removed altogether showed about 113 fF of
the remaining 180 fF in the finger Metal1 at the device's own pitch. The budget would be reached with
switches near 208 um instead of 224 um, where R_SW at ss_hot (6.75 ohm extracted, with 0.48 ohm of
straps) would reach about 7.75 ohm against the 8 ohm row, so the width was kept. Loss at ff_cold holds
at 3.20 / 3.23 dB with this C_rf.
