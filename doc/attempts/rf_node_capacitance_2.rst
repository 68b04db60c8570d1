C_rf, attempt 2: spine and pin
==============================

Metal3 to Metal5 were taken out from under the rf_sw pin, and the spine's Metal2 to Metal4 were set
back 0.5 to 2.5 um from the edge facing the bb fingers, with taller TopVia2 pads at the joins to hold
the straps' resistance. The wiring fell from 191 to 180 fF (``signoff extract``, tt). The switch bench
then gave C_rf of 0.805 to 0.808 pF at the four corners against 0.75 pF. Kept.
