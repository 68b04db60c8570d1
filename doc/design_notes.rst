Design notes
============

Each failure met while sizing the design, with its cause and the fix that went in. The first part
covers the first cut, whose runs are schematic runs of single blocks at one corner unless stated. The
second part covers the threshold-tracking gate drive and the drawn core; its runs are named where
they are given.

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

The LO first ran for the last 200 ns of the 10 us. In the CI run of commit 0385652 (from the run
folders' timestamps) the start-up bench at ff_cold began 8 minutes into the filter configuration's
benches and ended last, 25 minutes in, its three cases having taken 17 minutes side by side. In a
run of the legal-state case at tt outside CI, with the pair averages written out, every pair settled
within 30 ns of the LO's start and then stayed within 0.01 mV. The LO now runs for the last 100 ns.
The same case at tt gave 0.9657 mV of error against 0.9652 mV with 200 ns, and 1.249 V of peak V_GS
in both; ``signoff sim`` of the bench at ff_cold gave 6.874 mV and 1.265 V against the CI run's
6.875 mV and 1.265 V. One case took 197 s of CPU alone, against 373 s. It was later cut to 60 ns
(CI time with the whole IP, below).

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

Threshold-tracking gate drive and the drawn core
================================================

The first cut drove each switch gate straight from its driver, so the switch turned on at 55 % of
vdd_lo at ff_cold and at 77 % at ss_cold, and the windows spread from 21.3 % to 26.5 %. Each gate is
now AC-coupled through C_c and takes its DC from vgb through R_B. gate_bias makes vgb from a
diode-connected replica of a switch unit whose source sits on its own copy of V_cm, so that the gate
pulse's mid-swing sits at V_cm + V_th at every corner and the window equals the pulse width at half
swing. The notes below are in the order in which the failures were met.

Pulse width across the corners
------------------------------

With the gate replica-biased, the first cut's chain gave pulses of 25.8 to 26.6 % at half swing
(scratch runs with an ideal vgb, 224 um switches). Every sizing change in the NOR or the chain moved the
slow corners 1.4 to 1.9 times as far as tt and the fast corner 0.7 times as far, because each one
changes a delay that scales with the corner's speed. No mix of such changes could bring tt, ss and
ff_cold within 0.5 % of 25 % together. A coordinate search over the NOR and chain widths in scratch
reached 25.1 / 24.8 / 24.5 / 25.5 % at best.

A resistor in series with a drain adds a delay that is set partly by a fixed RC, so it narrows the
corners more alike. Three places were tried. An rsil in the last stage's pull-up with an rppd in the
third stage's pull-down met the width on the schematic (25.1 / 25.1 / 24.6 / 25.4 % at tt / ss_hot /
ss_cold / ff_cold), but it slowed the gate's rising edge to 45 to 49 ps at the slow corners, and the
effective R_SW at ss_hot rose from 6.3 to 7.8 ohm. The fix moved the fixed delay to the second stage,
whose slope the next two stages restore: an rsil of 2 x 22.4 um (about 82 ohm) in its pull-up, with a
120/56 um last stage and no other resistor. rsil rises with temperature, which narrows the hot corner
more and balances ss_hot against ss_cold; an rppd there narrowed ss_cold most. The gate edges are
21 to 33 ps (20 to 80 %).

Gate bias level
---------------

With c = 0.23 the pulses sat 32 to 45 mV under V_cm + V_th at the four corners, because the replica,
run at 40 uA in 2 x 4 um, sits 31 to 53 mV under the extrapolated threshold. c was lowered to 0.197,
and again to 0.172 once C_c shrank (below), by changing R_f and its copy on the replica side together,
which keeps the replica's gain at exactly 1.

Overshoot when the LO starts from a held state
----------------------------------------------

With the LO held in a legal state, three drivers are low and their coupling capacitors hold 0 - vgb
instead of the running value. When the LO starts, their first pulses come out high by about the duty
times the gate swing. With C_c at 4.5 pF the start-up bench gave V_GS peaks of 1.36 / 1.29 / 1.35 /
1.41 V at tt / ss_hot / ss_cold / ff_cold (schematic), over the lv oxide's 1.32 V. C_c was cut to
2.3 pF, which gave 1.31 / 1.27 / 1.33 / 1.35 V on the extracted core: the gate's capacitance is small
while the switch is off, so the swing fell only from 93 % to 92 % of vdd_lo. With one 27.5 um plate
(1.1 pF) the gate keeps about 80 % of vdd_lo and the peaks are 1.25 / 1.22 / 1.28 / 1.26 V. R_B became
1.9 kOhm to keep the settling near 3 ns. The effective R_SW at ss_hot rose from 6.2 to 6.75 ohm
(extracted), inside the 8 ohm row with the straps' 0.49 ohm added.

gate_bias takes every current from ibg. While ibg is absent its output stage is unbiased and vgb drifts
(0.2 to 0.4 V in scratch runs, up to 1.1 V in one with the bias block present and iref missing). If
the LO ran in that state the gate tops could reach 2 V, so iref must be present before the LO starts.
The start-up cases all start the LO after iref. A later run with iref absent throughout did not bear
this out (Start-up with iref absent, below).

gate_bias loops
---------------

A plain two-stage amplifier with a Miller capacitor on the output PMOS recovered vgb with a 15 to
20 ns time constant after the LO start, and its first stage wound up while slewing, which left an 18
to 34 mV overshoot decaying over about 60 ns. A decoupling capacitor on vgb made it slower. The output
gate is now pulled straight from vgb through C4 into a cascode source, so a droop turns the output
PMOS on at once. A PMOS-side cascode had only 20 mV of V_SD and was removed. Extra cascode current taken
from a separate source and sink unbalanced the first stage by about 100 mV, so the currents now come
from matched mirror ratios. Without a cascode on the reference-side mirror the input offset was
-10 mV, which put vgb 12 to 40 mV off; cascoding it brought the error to 1 to 4 mV. The cascode bias
first sat at 0.98 V at ss_cold, where M23 left saturation; wider stack devices put it at 0.88 V.

DC block
--------

cap_cmim's model leaves the plate-to-substrate network to extraction, which dc_block never gets.
C_dc is now four cap_rfcmim with the bottom plate on rf. Its network (0.16 pF with 0.36 mS at tt) then
appears in simulation and raised the tt loss of the first cut from 3.24 to 3.43 dB (filter bench,
schematic, tt).

Z_in equation
-------------

The plain shunt R_sh = 4.3 (R_th + R_SW) gave a magnitude of Z_in at 1940 MHz of 64.4 ohm against 51 measured.
R_sh is now summed harmonic by harmonic with each harmonic's own source impedance. A plain truncated
sum converges only as 1/N once C_rf shorts the high harmonics, so nampath.zin sums 64 harmonics either
side and adds the rest in closed form with the harmonics shorted.

Extracted netlist
-----------------

Magic writes each finger as a device of its own: 906 instances for rfcore, which made the phases bench
seven times slower (5.6 min against 47 s at tt) and would have put the filter bench near 30 min a
corner. nampath.fingers joins the fingers of each transistor into one device with ng fingers, as the
schematic has them, with the junctions summed, and the benches take that netlist. The per-finger
netlist gave pulses about 0.6 % narrower at tt than the joined one, on the same layout; a single
inverter showed 1 to 3 ps of difference with small loads, so the kit's model treats a lone finger's
edges differently from a finger inside a multi-finger device. The cause was not pinned down further.

The switch bench measured C_rf on the schematic switch bank with frozen gates, which misses the drawn
wiring. It now adds the extracted capacitors on rf_sw and bb0 from the core's netlist.

C_rf of the drawn core
----------------------

The first drawing added 276 fF at rf_sw, most of it between the rf_sw and bb fingers. Three changes
were tried:

1. Finger Metal1 only as wide as the contacts, and the bb Via1 columns drawn at 0.21 um: 191 fF.
2. Metal3 to Metal5 removed from under the rf_sw pin, and the spine's Metal2 to Metal4 set back from
   the bb fingers: 180 fF.
3. Metal2 removed from most of each bb finger: 23 fF less, but 0.14 ohm more strap resistance at the
   high metal corner, over the 0.5 ohm budget, so it was not kept.

A diagnostic extraction with the rf fingers' Metal1 removed showed about 113 fF of the 180 fF to sit in
the finger Metal1 at the device's own pitch. C_rf on the extracted core is 0.80 to 0.81 pF against the
0.75 pF budget (switch bench, all corners). A narrower switch would reach 0.75 pF near 208 um, where
R_SW at ss_hot would sit at about 7.75 ohm with the straps, against the 8 ohm row, so the width was
kept. The binding rows hold with this C_rf: loss at ff_cold is 3.23 / 3.26 dB against 3.5 dB with
the whole IP extracted.

Layout
------

- Magic's generator stops at 30 um for cap_cmim, and netgen compares parallel capacitors by area and
  perimeter, so a capacitor split in the layout is split the same way in the schematic (C4 of
  gate_bias is 16 squares of 20 um).
- Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD; gds_fix.py adds them.
- Magic's serpentine rhigh extracts as one device of the wrong width, so rhigh is drawn as straight
  segments in series.
- ``goto`` on a missing label does not fail and leaves the box on the cell, which floated the drains
  of one-finger devices. The script now rejects any result wider than a point.
- A via anchored with "+" in the generator's viadrn lands at the south end, not the north.
- Metal2 on both finger sets coupled rf_sw to bb by 1.30 fF per finger gap; with the rf fingers on
  Metal1 under the spine it is 0.68 fF.
- The first strap figure was 0.63 ohm at the high metal corner, mostly from the Metal5 exit and the
  TopVia2 at the joins. A TopMetal1 spine carrying the pin, TopMetal2 bb columns and taller joins
  brought it to 0.48 ohm.
- TM2.bR wants 5 um of space beside a TopMetal2 line wider than 5 um wherever the two run side by
  side for more than 50 um, and the kit's KLayout deck reports none of it on these layouts. The bb
  columns stand 2 um apart, so they are 5 um wide between their 6.5 um TopVia2 pads, which keeps each
  wide part under 20 um long. That costs 0.016 ohm on the worst path (0.493 ohm at the high metal
  corner); 5 um columns with 5 um pads would give 0.538 ohm, over the budget. In the top, bb line 0's
  block stops 5 um short of line 2's. ``make wide-metal`` holds every layout with TopMetal2 to the
  rule.
- A single cap_cmim plate has no TopMetal1 tabs, since the generator adds them only for ny > 1; the gate
  riser runs onto the plate's own TopMetal1.
- The layout fault first went uncaught because ``make layout`` also extracts, and signoff's extract
  refuses a mismatching layout, so the faulted copy never built. The fault now builds only the GDS and
  the LVS netlist.
- The NOR fault is planted in the schematic and the layout script alike, since the benches simulate the
  extracted core.

Crossings
---------

The blocks' short benches were run once outside CI, on the extracted core, at three crossings of the
specification's ranges: fast and hot at low supply (ff, 1.08 V, 85 C, bcs passives), slow transistors
with bcs passives (ss, 1.08 V, -30 C) and fast transistors with wcs passives (ff, 1.32 V, -30 C). The
benches were phases, switch, gate_bias, gm, cmfb, kick and trim. Everything held except:

- pulse_width_max: 25.82 % at ff/1.08 V/85 C and 25.63 % at ss with bcs passives, against 25.5 %.
  The windows stay inside 24 to 26 % and the overlaps under 5 ps (4.3 ps at ff/1.08 V/85 C).
- load_headroom: 24.0 mV at ff/1.08 V/85 C against 25 mV; the gm_cell's outputs sit at 0.176 V there.
- centre_trim: the committed table was keyed by process and temperature, and its ss and ff entries
  were set with passives that follow the transistors. With the passives the other way, its code gave
  24.2 MHz (ss, bcs) and 16.5 MHz (ff, wcs). Code 7 brought the fast part back to 20.3 MHz, which is
  what the production step (the entry with the least loss) finds.
- The table had no entry for ff at 85 C, so the trim bench stopped there.
- rf_node_capacitance misses by the same 0.05 pF as at the four corners.

These cases are listed here and gate nothing. The two trim items are gone with the production codes
(Trim for a real die, below): ``make codes`` trims the passive crossings as dies of their own and
records them at every 5 C. With the resonator redesigned for the kit's MIM area, cmfb, kick and gm
were run again outside CI at the same three crossings, on the schematic resonator; all held except
load_headroom, 24.0 mV at ff, 1.08 V and 85 C as before. They were not run on the drawn resonator.

The whole IP drawn
==================

Every block is now drawn, each by one Magic script under layout/, and the top cell twinband places
rfcore, the two resonators, dc_block and bias. The notes below are in the order in which the failures
were met. In the CI run of commit 9e63007 every binding row held at every corner with the whole IP
extracted: loss at ff_cold 3.23 / 3.26 dB (3.20 / 3.23 dB with only the core drawn, CI run of commit
57d669c), supp_1860 and supp_1780 at ss_hot 8.58 and 9.37 dB with every wire's resistance in the
path.

MIM area
--------

The kit's DRC, as signoff runs it, holds every layout to the recommended total of 174,800 um2 of MIM
(rule MIM.gR) and every MIM device to 5,625 um2 (MIM.g). The resonators as they stood needed about
157,000 um2 each: 36 pF of C_xg per x node as cap_cmim, and a bank whose two plates of each unit sat
in series through the bit switch, so that a unit gave only a quarter of its own capacitance across
y. With dc_block, rfcore and bias the whole IP came to about 356,000 um2, twice the limit.

Two changes bring it to about 130,000 um2 without moving any figure by more than 0.2 dB:

- C_xg is an nMOS inversion capacitor from each x node to vdd_a (2610/1 um, 36 pF), whose channel
  sits at V_cm with the gate at vdd_a, about 9 times denser than MIM. Each resonator holds 288 pF of
  decap from vdd_a to vss, four times its two C_xg, so that the x nodes' common-mode current returns
  to vss on chip when vdd_a comes in through a bond wire. The benches' supplies are ideal, so they
  see the whole 36 pF. With a real supply the decap leaves 80 % of it, which adds about 0.15 ohm
  to the common-mode term 0.25 Z_cm at 1860 MHz (a hand estimate, not simulated).
- Each bit of the bank is split in two halves, units from yp switched to yn and units from yn
  switched to yp, so a unit's whole capacitance lies across y when its bit is on. The units are
  1.2 pF (28.25 um) instead of 4.8 pF and the switches 0.75 times the old widths per half.

In scratch runs outside CI with the schematic resonators and the extracted core (filter bench, codes
from the trim bench), ss_hot gave loss 2.71 / 2.81 dB and suppression 9.27 / 10.17 dB (before: 2.74 /
2.83 and 9.45 / 10.2 in the CI run of commit 57d669c), and ff_cold loss 3.21 / 3.24 dB (before 3.20 /
3.23). Because the MOS C_xg does not follow the MIM corners, the centre's spread over the corners
narrowed: 23.1 to 36.6 MHz at code 0 from ss_hot to ff_cold, against 22.2 to 38.4 MHz.

C_xf and C_y, 87 and 75 um squares, were over MIM.g or at it, and are now two units each. The kit's
Magic generator clamps cap_cmim to 30 um unless it is given wmax and lmax, which the scripts do.

DC block plate counted twice
----------------------------

cap_rfcmim's model carries its bottom plate's network to the substrate, and Magic extracts the same
Metal5 plate again as a wire capacitor from rf to vss: 0.25 pF against the 0.16 pF of the model's
network at tt, of which about 0.18 pF is the plates themselves. nampath.fingers now takes the plates'
Metal5 area and perimeter terms of the kit's extraction rules off that capacitor, which left 0.07 pF
of dc_block's rf wiring (next note). signoff refuses that netlist for dc_block standing alone, because
it then holds less than half of Magic's capacitance (156 of 336 fF), so the block runs behind the Z_in
equation and the model take dc_block's schematic, whose cap_rfcmim holds the plates' network once.
The whole IP takes the drawn dc_block with the copy taken off, and signoff/dc_block.toml judges the
drawn block's series capacitance on signoff's own extraction, where the copy does not enter.

Device probes on extracted cells
--------------------------------

The gm deck reads the gm_cell's V_dsat and currents from its devices by name, and the noise bench
splits the resonator's noise by device. Extraction renumbers devices, so the gm deck, the gm_cell run
behind the model, and the noise bench's resonator run stay on the schematic leaves, while cmfb, kick,
the baseband runs and the whole-filter benches take the drawn resonator. The gate_bias deck holds
gate_bias's loops dead at its inner nodes by name, so it stays on the schematic leaf as well, as it
has since rfcore was first drawn; its loops are inside the drawn core in every whole-IP run. On the drawn gm_cell the gm
deck gave gm 6.784 mS and output resistance 8.77 kOhm at tt, against 6.785 mS and 9.17 kOhm on the
schematic (a scratch run outside CI); the loss of output resistance comes from crossp and crossn's
wiring under the C1 and C2 plates.

Wiring in series with the switches
----------------------------------

The first cut of the resonator took its x ports over about 500 um of wiring to res_caps, 0.52 to
0.55 ohm at the high metal corner, and res_caps' own x pins sat at R_q's ends, from where a single
Via3 cut (about 20 ohm) and a 1 um Metal3 bus 210 um long reached the C_xg units. None of it was in
the layout's figures, which stopped at the pins. res_caps now carries its x nodes on TopMetal2 spines
over the C_xg column, each unit rising on its own via stack, and the resonator's x ports join the
spines straight. The script counts everything down to the units' bars: 0.072 and 0.075 ohm at the
high corner. With the bb lines (0.122 ohm) a path's wiring outside rfcore is 0.197 ohm against its
0.3 ohm budget.

The four bb lines are all on TopMetal2 but are not of one length and width, as the plan asked. The
core's bb pins sit at four heights, and the I and Q resonators' x pins at two, so lines of one shape
would cross or detour. Each line instead runs 6.5 um wide down its column and then as a wide block to
its pin, and the script lengthens each 6.5 um part until all four have the same number of squares
(0.122 ohm at the high corner). Their capacitances were not evened: Magic's wiring capacitance on bb0
to bb3 in the whole IP's extraction is 1072, 1074, 1145 and 1119 fF (read from build/extracted,
outside CI), so the two nodes of a pair differ by at most 72 fF beside about 36 pF of C_xg each.

The top first tied vss to rfcore through rfcore's 0.3 um Metal2 pin and the LO lines' shields only,
and dc_block's guard ring at one corner. rfcore's four driver rails now rise to TopMetal1 on stacks
along their length, and dc_block's ring is tied on three sides. This is invisible in the C-only
extraction and was found by reading the layout.

dc_block fed its bottom plates from three Metal5 and TopMetal channels over bare substrate, 0.07 pF
from rf to vss after the plates' own share was taken off. One channel between the two rows now feeds
every plate: 0.011 pF in the extraction (0.005 pF by the script's area and perimeter count, which
leaves out the plates' edge fringe). The whole rf line, with the top's lines, is 0.017 pF by the
scripts' count and 0.23 ohm at the high corner.

Run time of the extracted IP
----------------------------

The whole-filter transient on the flat extracted IP ran six times slower per nanosecond than with the
schematic resonators, and did not finish in the bench's 20 minutes. The default solver's factor
time had grown 25 times on the 2,400 coupling capacitors. With ``.options klu`` in the whole-IP decks
the factor time falls back near the schematic's, and nampath.fingers takes the 1,500 couplings under
0.1 fF (37 fF in all) to ground at both ends, except those on rf and rf_sw, which carry the LO's
leakage; each net keeps its whole capacitance. It also drops the dummies, whose terminals all sit on
one net. Together these made the transient about three times faster (scratch runs of 1 ns at
ff_cold: 22.4 s with the default solver, 7.6 s with KLU, 5.7 s with KLU and the thinned couplings;
timings vary by 30 % from run to run on this machine).

Trim for a real die
-------------------

The code table held one code per simulated corner, keyed by process. Nothing tells a die its process,
and a tt or ff die at 85 C had no code. A die's production code is now the code with the highest
|Z_BB| at the carriers' 20 MHz offset at 27 C, which is the code of least passband loss, and one table
of offsets by temperature, in bands of 15 C, is added to it for every die. ``make codes`` writes both
from trim runs of the drawn resonator, which is what a die's measurement sees, for dies at tt, ss and
ff and the two passive crossings, at every 5 C from -30 to 85 C, and records the centre at the applied
code (doc/records/trim_temperature.csv). The worst error is 1.43 MHz (ff die at 70 C), with no miss of
1.5 MHz. The drawn resonator's centre lies about 0.5 MHz below the schematic's at the same code (19.4
against 19.9 MHz at tt, code 5), from the bank's switch wiring; with codes taken from schematic runs
the worst error was 1.27 MHz. Bands of 10 C did worse than 15 C in a scratch evaluation of the same
runs (1.52 against 1.36 MHz), because the error is set mostly by each die's own code step at 27 C and
by how alike the dies drift, not by the band's width.

Start-up with iref absent
-------------------------

The start-up deck was run once outside CI at the four corners on the whole IP extracted, with iref
absent for the whole 10 us and the LO running for its last 100 ns (a scratch configuration beside the
project's, since the case is no row). vgb, held by gate_bias with no bias current, sat at 0.14, 0.08,
0.33 and 0.16 V at tt, ss_hot, ss_cold and ff_cold, and the highest V_GS of any switch was 0.81, 0.81,
0.96 and 0.77 V, against the lv oxide's 1.32 V. The switches are safe, so the README gives this case
in place of its warning; the filter does not filter in that state.

The noise bench after the redesign
----------------------------------

R_q of res_caps was renamed XRq when res_caps was redrawn for the MOS C_xg, and the noise bench, which
looks R_q's noise up by name, stopped at every corner with "no noise entry for the poly resistors".
signoff printed the stretch row noise_figure as not measured. The bench now names XRq; at tt the
estimate is 9.54 dB (a ``signoff sim`` of the bench outside CI), against 9.3 dB before the redesign.

Faults that rebuild the whole IP
--------------------------------

The switch-width fault makes every switch 14 times wider in the schematic and in rfcore's script.
Its build ran ``make layout``, which redraws the top around the wider core; the core then overlaps
the top's rings, and the top's extraction stopped on vdd_a shorted to vss, so the fault's build
failed, which signoff counts as no catch. Both faults of the models configuration judge a row whose
bench reads rfcore alone (model_supp_1860 and pulse_centres), so they now rebuild rfcore's extracted
netlist and nothing above it.

CI time with the whole IP
-------------------------

The first CI run with the whole IP drawn (commit badcab3) took 38.7 minutes and failed: the
switch-width fault's build (above), and the models configuration's spec check, for a reason that the
part of its output on record does not name; its run folders were not kept. In a later run of that
configuration the noise bench's stop (above) showed as a note on a stretch row, not as a failure, so
the likeliest cause is a whole-filter run over its time limit under the load below; that was not
confirmed. ``make signoff`` started the six configurations side by side, each with every core, and
the start-up bench's three cases ran
the flat IP for 10 us each, the LO for the last 100 ns of them; in a later run of the models
configuration alone, each corner's three cases took 385 to 539 s side by side. Two changes:

- The start-up bench runs the LO for the last 60 ns and takes steps of at most 10 ns while the LO is
  held. The pair averages settle within 30 ns of the LO's start (Start-up figure), and the average
  takes the last 25 ns. At tt the bench gave 0.619 mV and 1.248 V against 0.618 mV and 1.248 V with
  100 ns and 1 ns steps, and took 4.5 minutes for its three cases side by side against 7.6 minutes
  at tt in the run above (``signoff sim`` of the bench outside CI, beside a run of the mc bench).
- The models configuration takes every core, and the block and top configurations one core each.

The CI run of commit d38b15d, a change to documents alone, failed on time alone: the filter bench
at ff_cold ran past its 20 minutes and the image bench at tt past its 10. Every other row passed,
and the figures read against the run of commit 9e63007 (function_typical, zin_equation, power, the
mismatch rows, startup, centre_trim_drawn) were the same. That machine (8 Xeon cores at 2.0 GHz)
is slower than the one the limits were set on: the image bench alone on it, idle, took 11.0
minutes at tt against about 4 before, and beside the other configurations the filter bench took 15
to 17 minutes at tt and ss. The rfcore configuration's drive deck at ff_cold took 24 of its 30
minutes. The models and rfcore configurations now set patience = 3, which triples every time-out;
a run still over its limit fails. The CI run of commit a8a5aa3 then passed in 62.1 minutes on the
same machine, over the 30 minutes aimed at, with the figures of the run of commit 9e63007 in the
rows compared (loss, suppression, model agreement, power, start-up, image, mismatch); there the
filter bench took 22 minutes at ff_cold and the image bench 11 at tt.

Noise figure estimate
=====================

noise_figure is an estimate, not a simulation of the switched circuit. ngspice has no periodic noise
analysis and its devices are silent in transient, so the noise bench runs .noise on the
time-averaged linear equivalent of the filter at each passband centre. It takes three steps, all at
the corner's temperature and committed code, with the block figures from runs inside the bench.

1. The resonator as the trim bench builds it (bias, and the switch bank off as the x-node load), with
   a 1 A differential test current at x. At the passbands' 20 MHz offset, the excess noise factor
   F_bb = S_v / (4 k T Re Z_x) compares the differential noise density at x with the thermal noise of
   the port's own resistance. The bench fails unless every poly resistor in the resonator (R_q, rppd,
   and the eight rhigh of the gm_cells) shows non-zero thermal noise in the log. At tt, R_q's share
   (2.4 %) is what its resistance predicts, (Z_x / R_q) / F_bb. The deck sets ``.options sparse``,
   since KLU gives no .noise output at all here, and the bench fails unless every analysis in the log
   reports "Using SPARSE 1.3".
2. The shunt at rf, R_SW + (0.203 Z_BB(f - f_LO) || R_sh) plus the common-mode terms, C_rf, and C_dc
   with its plate network. Each term is from nampath.zin and is realised exactly at the analysis
   frequency as one resistor and one reactance. The 50 ohm source is at 290 K. The LNA load is
   ``noisy=0``, because a two-port's noise figure leaves out the load's own noise. R_SW, C_dc and the
   common-mode terms are at the junction temperature. The resonator's resistor is at F_bb times it,
   set through the resistor's dtemp. An .ac of the same deck must match the Z_in equation's loss
   within 0.01 dB.
3. NF = 10 log10(total output noise at rf / the source resistor's part), at 1940 and 1980 MHz. nf_db
   is the larger.

R_sh does not simply take the source's temperature. Each LO harmonic sees R_SW + Z_ext, and C_rf
shunts much of Z_ext, so part of R_sh's power goes into R_SW. Harmonic by harmonic, the bench gives
the source's share of Re Z_ext 290 K, R_SW and the DC block's loss the junction temperature, and the
load's share no noise. That puts R_sh at 205 to 286 K. Keeping it at 290 K would raise nf_db by
0.05 dB at tt and 0.12 dB at ff_cold.

.. list-table:: noise bench, ``signoff sim signoff/twinband.toml noise`` (extracted core, schematic resonators)
   :header-rows: 1

   * - corner
     - nf_db (1940 / 1980 MHz)
     - F_bb
     - shares of output noise at 1940 MHz: resonator, source, R_sh, R_SW
   * - tt
     - 9.29 / 9.29 dB
     - 36.9
     - 81.3, 11.8, 5.8, 0.9 %
   * - ss_hot
     - 10.35 / 10.36 dB
     - 41.3
     - 85.0, 9.2, 4.6, 1.0 %
   * - ss_cold
     - 8.82 / 8.82 dB
     - 47.6
     - 80.5, 13.1, 5.4, 0.8 %
   * - ff_cold
     - 8.32 / 8.31 dB
     - 32.1
     - 77.5, 14.7, 6.7, 0.8 %

The row misses its 6 dB at every corner, and the resonator is the reason. F_bb is 15 to 17 dB, and at
tt 97 % of the resonator's noise comes from the transistors of the two gm_cells (57 % x to y, 41 % y to
x). By kind, PSP's channel noise is 72 %, its induced gate noise 23 %, flicker 2 % and the resistors
2.5 %. Across the 25 ohm of source and load, 0.203 Re Z_BB is only about 220 ohm. The resonator's part
of the noise factor is then about (50 / 220 ohm) F_bb T / 290 K, or 8.7 at tt, less the 17 % that
R_SW takes beside R_sh. The run gives 6.9. Both that part and the passband loss fall as Z_BB rises,
but across the corners a larger Z_BB comes with a larger F_bb, since both follow Q (1288 ohm and 47.6 at
ss_cold, 1037 ohm and 32.1 at ff_cold).

The estimate leaves out:

- The switched circuit's own departure from the equation. The filter bench's transient puts the loss
  0.35 dB under the equation at tt. The equivalent follows the equation, so its loss (3.32 dB at
  1940 MHz, tt) is the equation's, not the transient's.
- Noise of the switches as time-varying devices. R_SW is a resistor at the junction temperature, and
  the channel noise while a switch turns on or off, the gates' induced noise and flicker noise carried
  up by the LO are missing.
- The LO chain: phase noise and jitter of the phase generator and drivers, reciprocal mixing with
  blockers, and the noise of the gate bias (vgb through R_B) modulating R_SW.
- The resonator's noise at other frequencies that the LO harmonics fold onto the passband. The
  resonator is a single excess factor at 20 MHz, and its common-mode noise near the RF band is taken
  as thermal noise of Z_cm.
- The LNA load's noise folded from the harmonics, which the two-port definition sets aside in the
  same way as its noise at the carrier.
- Mismatch. Every run is at the corner's nominal devices.

Image run
=========

The image bench sends one 1980 MHz tone through the whole filter at tt and reads the 1940 MHz bin,
which is the tone's image about the LO. With the filter bench's 60 ns of settling it gives 56 dB
(the tone at -33.0 dBm at rf, the bin at -89.0 dBm). The figure is set by what is left of the tone's
switch-on transient in the window, not by quadrature error: with no tone the bin sits at -135 dBm,
and in later 50 ns windows of a 160 ns run the rejection is 65 to 68 dB (scratch runs outside CI).
The bench keeps the filter bench's timing, so its figure is a lower bound, and the 30 dB row holds
with 26 dB to spare.

Real-number model
=================

The model in model/twinband_model.sv steps the whole filter in time with the trapezoidal rule: the
50 ohm source and the LNA load, C_dc with its plate, C_rf, four switches and the two gyrators with
their common mode. Each bench that uses it first runs the blocks at its own corner (the resonators
and DC block in .ac, the switch bank on the extracted core with the real drivers, the gm cell), and
nampath.model turns their figures into elements. The switches' on-conductance is then scaled until
the model, run as the switch bench runs the transistors, gives the measured effective R_SW.

In the CI run of commit e45b512 the model's passband gains lie within 0.030, 0.114, 0.068 and
0.034 dB of the extracted transistors' at tt, ss_hot, ss_cold and ff_cold, with no fitted term. The
harmonic re-radiation needs none: a model test puts the model's passband gain within 0.15 dB of the Z_in
equation with R_sh taken harmonic by harmonic, and more than 0.5 dB away from the plain
4.3 (R_th + R_SW).

Path shares
-----------

The first measure of each path's conductance correlated the path's current with rf_sw's swing over
its window. On the nominal core at tt it read the four paths 4 % apart, and under mismatch up to
12 %, because the charge that C_rf hands from path to path and the gate feedthrough are correlated
with that swing too. Each path's share is now the in-phase part of its current at the 1780 MHz test
tone over the node's, divided by its window. On the nominal core the four shares agree within
0.1 % and give back R_SW of 4.87 ohm each (filter bench at tt).

C_rf in the model
-----------------

The model takes C_rf from the switch bench's frozen-gate .ac, not from the imaginary part of the
switched node's admittance. Run as the switch bench, the model reads 0.97 pF at rf_sw for its 0.805 pF
of C_rf, while the transistors read 0.70 pF for the same 0.805 pF (tt, scratch runs outside CI). Fitting
C_rf to the node's susceptance would take about 0.3 pF off the model's C_rf, so the frozen value is
kept, and the model's passband gains stay within 0.03 dB of the transistors' at tt.

Model fault
-----------

A finger width entered as the unit's total in only one view never reaches a bench, because the
extraction refuses a layout that does not match its schematic. A finger narrower than its contacts
cannot be drawn by the layout script at all: at 0.285 um the finger Metal1 shorts rf_sw to every bb
pin. The planted fault therefore takes the unit's 56 um total as its finger width in both the
schematic and the layout script, which LVS accepts and which only a performance figure can catch.
