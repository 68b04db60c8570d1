Design notes
============

Each failure met while sizing the first cut, with its cause and the fix that went in. The runs named
here are schematic runs of single blocks at one corner unless stated.

Switch width and the RF-node capacitance
----------------------------------------

Passband loss rose faster with switch width than the equation predicts. With ideal gate pulses and
ideal resonators at tt, loss was 2.5 dB at W = 200 um, 2.9 dB at 300 um, 3.3 dB at 400 um and
4.0 dB at 600 um (hand runs outside CI). The cause is the charge on C_rf, which is passed from one path to the next every
quarter period and loads each path with about f_LO C_rf. A narrower switch costs supp_1780 at ss_cold
(8.3 dB at 200 um, 10.3 dB at 300 um), so the width was set at 300 um from ss_cold and ff_cold
together rather than 400 um from R_SW alone.

Driver chain and the conduction window
--------------------------------------

The first chain had a fanout near 3.5 and a P/N ratio of 2. At ss_cold an inverter driving four times
its own size takes about 76 ps against 52 ps at tt, so the 128 ps NOR pulse was swallowed and the
gates never switched. Stronger early stages (NOR PMOS 32 um, first inverter 16/8 um) fixed it. A
two-stage driver then lost p0 at ss_cold, because the NOR's series PMOS could not charge an 84 um
first stage within a quarter period, so the chain went back to four stages with a small first
inverter. A 300/120 um last stage took 21.4 mW of LO power at tt, since its input charge matches the
switch gate's own. It was cut to 160/75 um, which gives 16.9 mW.

The chain that came out of that work widened every pulse to about 29 % at half the supply. The
switch-bench and phases runs looked healthy, but the first filter run at tt gave 4.8 dB of passband
loss and Z_in 48 % under the equation. Swapping in ideal resonators left the loss unchanged. Ideal
gate pulses with 33 ps edges gave 2.75 dB at 25 % width, 3.1 dB at 26.7 % and 5.0 dB at 29.4 %, so
the 15 ps overlap between neighbouring switches was the cause. Adjacent paths are shorted through two
on-resistances while both switches conduct, which bleeds the differential baseband charge.

Three ways of narrowing the pulse were tried, each in the phases deck at tt, ss_cold and ff_cold:

1. Balanced stage ratios. The pulse narrowed at every corner, but the NOR's slow stacked pull-up makes
   the pulse narrower at ss_cold still, and it died there once tt reached 25 %.
2. A series poly resistor in the first inverter's pull-down, to take a fixed time off the pulse. The
   resistor degenerates the NMOS, so even 100 ohm took 9 % off the pulse at tt and killed it at
   ss_cold.
3. The first stage left N-strong, so that it still catches the weak NOR pulse at ss_cold, with the
   later stages skewed to trim the width back (20/10, 36/14, 70/34, 160/75 um). At the switch
   threshold the window was 25.0 % at tt, 26.1 % at ff_cold with 5.7 ps of overlap, and 19.0 % at
   ss_cold with a 31 ps gap. The whole filter then had 3.1 dB of loss at tt, but 3.76 dB at ff_cold
   and supp_1780 of 7.6 dB at ss_cold.

Doubling the NOR's series PMOS to 64 um made the ss_cold pulse the widest of the three corners, so
the NOR's stack is what narrows the slow corner. With that NOR and a chain of 16/10, 28/20, 80/30 and
160/75 um, the window is 25.1 % at tt, 26.3 % at ff_cold (6.5 ps overlap) and 20.9 % at ss_cold
(21 ps gap). That is the first cut. Every narrowing tried, in the chain or at the NOR, moved the
ss_cold window by about as much as the tt window, so the spread between ss_cold and ff_cold stayed
near 5 % of the period.

The turn-on level of the switch moves from 55 % of the supply at ff_cold to 77 % at ss_cold, and the
edges from 15 ps to 27 ps, so a fixed pulse width gives windows about 20 ps apart between those two
corners. The remaining spread shows as supp_1780 below 9 dB at ss_cold and loss above 3.5 dB at
ff_cold. Closing it needs a pulse width that follows the switch threshold, or faster edges at ss_cold
within the power row.

Loss split at ff_cold
---------------------

ff_cold is the corner with the most passband loss. The split below comes from the equation evaluated
with the block figures of the ff_cold filter run (R_SW 2.32 ohm effective, Z_BB peak 1037 ohm at
Q 7.5, C_rf 0.85 pF, C_dc 27.0 pF), then from two transients of the whole filter at ff_cold with the
rfcore replaced by ideal gate pulses of 25 ps edges, and last from the filter run itself. All are
schematic runs; the ideal-gate runs were made by hand, outside CI.

.. list-table::
   :header-rows: 1

   * - step
     - loss at 1940 MHz (dB)
     - added (dB)
   * - R_sh floor with R_SW and the common-mode terms
     - 1.64
     - 1.64
   * - finite Z_BB at the table's code
     - 2.42
     - 0.78
   * - C_rf as a shunt at the carrier
     - 2.65
     - 0.23
   * - C_dc in series (its resonance lowers the loss)
     - 2.53
     - -0.12
   * - switched circuit, ideal gates, 25 % window
     - 3.25
     - 0.72
   * - real drivers, 26.5 % window with 7.5 ps overlap
     - 4.05
     - 0.80

We take the 0.72 dB between the equation and the switched circuit to be mostly the charge on C_rf
handed from one path to the next, which the equation treats as a plain shunt. The share of the
25 ps edges in it was not separated. With ideal gates of a 26.5 % window the
loss was 4.15 dB, so the overlap alone accounts for the rest.

Start-up figure
---------------

The first start-up run gave 26 mV of error at ff_cold in the case where the LO starts late. The two
y nodes of the I resonator sat at 226 mV and 187 mV, while their mean was 207 mV. The LO's start
kicks the resonators differentially, and 200 ns is barely more than one ring-down time constant. The
bench took each node on its own, which counts that ringing as common-mode error. It now averages
each pair before comparing with the 0.20 V target.

Output resistance of the gm_cell
--------------------------------

The nMOS loads gave only 3 to 5 kOhm at V_DS = 0.2 V for any length up to 8 um, far from the
34 kOhm that keeps node y lossless. An AC-coupled cross-coupled nMOS pair now cancels most of the
output conductance.

The cancelling pair tracks temperature rather than the loads' conductance, so Q reached 14 to 49 at
ss_cold and ff_cold on the first try. The pair was narrowed to 19 um, R_q raised to 2.45 kOhm and the
tail current cut by 10 %.

Common-mode offset
------------------

The outputs sat 40 to 50 mV off V_cm. The CMFB tail ran at a lower V_SD than the main tail, and the
sense side of the CMFB pair had its drain at vss. The CMFB pair now runs at the input pair's current
density with a dummy diode on the sense side.

The V_cm reference made from iref through rppd alone was 22 mV low at ff_cold. Half of it now comes
from a divider on vdd_a and half from iref through rppd, so the two spreads partly cancel.

Q with a cascode
----------------

A PMOS cascode on the input pair gave Q from 20 to 320. Its source node, with the well tied there,
added about 2.5 degrees of phase lag per cell, which a gyrator turns into negative resistance. The
cascode was removed. Phase-lead capacitors from input to output did nothing, because the two cells'
capacitors cancel inside the resonator, and were removed too.

Tools
-----

xschem wrote the ``.subckt`` line of a leaf as a comment when ``top_is_subckt`` was set with ``--tcl``,
so no cell could be included. It is now set with ``--preinit``, and the Makefile fails when a netlist
has no ``.subckt`` line.

In the ngspice control language, ``<`` inside ``let`` is read as a redirection. The benches use
``lt`` and ``ge``.
