Design review
=============

The plan was reviewed before any sizing by working concrete cases through it at the worst corner,
and again after the first cut. Every finding below was accepted and its fix is in the design. The
last column names the run of this project that shows the case, or the row of ``signoff/pending``
that holds it until the part that brings it is built.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - A floating C_x leaves each x node about 1 pF to ground. The DC and second-harmonic terms of the
       switching function drive each path pair in common mode, which adds about -j16 ohm to Z_in at
       1860 MHz and drops supp_1860 to about 4.4 dB at tt.
     - blocking
     - At least 35 pF from every x node to vss (C_xg), the rest floating. The Z_in equation carries
       the common-mode terms 0.25 Z_cm(f) and 0.101 Z_cm(f - 2 f_LO).
     - switch bench, ``zcm_1860_ohm`` to ``zcm_5800_ohm``; filter bench, ``supp_1860_db`` and
       ``zin_err_pct`` at tt
   * - R2
     - The gm_cell's output loss at node y appears at x scaled by C_x/C_y. At ss_hot, with the smallest
       C_y, Q falls to 3 to 6 and the Z_BB peak to 310 to 520 ohm.
     - blocking
     - Q is set by R_q at x, node y is nearly lossless and C_y is at least C_x/3 at code 0.
     - trim bench, rows ``resonator_q`` (7 to 12) and ``baseband_peak`` (900 ohm) at every corner
   * - R3
     - At ss_cold the switch turns on at V_cm + V_th, about 81 % of vdd_lo. With a 50 % duty each
       switch conducts about 19 % of the period and R_SW at 1780 MHz is 10 to 12 ohm.
     - blocking
     - Window, gaps and overlaps judged at V_cm + V_th from switch current, and the driver chain
       sized for a 25 % window at tt. V_cm is 0.20 V. The remaining spread was closed by the
       replica-biased gates of F1.
     - phases bench, rows ``conduction_window``, ``switch_gap``, ``switch_overlap``; switch bench, row
       ``switch_resistance``; filter bench ``supp_1780_db`` at ss_cold
   * - R4
     - Driving fast edges into four large switch gates takes about 18 mW at tt, which leaves 1 mW of
       the 24 mW row.
     - major
     - LO path budgeted at 17 mW, resonators and bias at 5 mW. The switch is sized at ss_cold and no
       wider.
     - filter bench ``power_mw`` at tt, with ``power_lo_mw`` and ``power_a_mw``
   * - R5
     - Loss is worst at ff_cold, where R_q is at its low end. With C_rf of 1.5 pF, trim residual and
       edges it reaches 3.5 dB.
     - major
     - Z_BB peak at least 900 ohm at every corner's code, C_rf budgeted (0.75 pF extracted since F8),
       loss split printed by the filter bench at every corner.
     - filter bench loss rows at ff_cold; row ``rf_node_capacitance``
   * - R6
     - A start-up limit of 25 mV against a V_cm allowed to wander 50 mV either fails a good design or,
       measured against the IP's own reference, passes a wrong one. The LO-absent state and a late
       iref were never run.
     - major
     - V_cm held within 20 mV of a fixed 0.20 V. Three start-up cases, judged against the fixed target.
     - start-up bench, row ``startup``, at every corner
   * - R7
     - Judging the best code found by a search passes a wrong entry in the committed table. A 4-bit
       bank cannot give both the range and a 1.6 MHz step for a 1.95 f0 spread.
     - major
     - The row judges f0 at the committed code, with the best code printed beside it. The bank's range
       follows the measured spread plus 10 %, with a step of at most 2 MHz.
     - trim bench, row ``centre_trim``, at every corner
   * - R8
     - With the NOR inputs in the first order, g0 and g2 rise through one input and g1 and g3 through
       the other. The 3 to 5 ps difference is about 1 degree of quadrature error.
     - minor
     - Inputs rotated so that every pulse rises through the same position.
     - phases bench, row ``pulse_centres``; the planted fault ``swap_nor_input`` must fail it;
       image bench, row ``image_rejection`` at tt: a single 1980 MHz tone through the whole filter
       and the 1940 MHz bin at rf
   * - R9
     - Faults judged on whole-filter rows at every corner cost about 220 CPU minutes.
     - major
     - Each fault is judged on a short bench, and the filter transient has a fixed maximum step. The
       model is built once by make. The switch-width fault is judged on one model run at ss_hot
       without mismatch, and the mismatch samples take the switch bank's 25 ns run.
     - ``.ci/run`` timed; per-bench times in the signoff logs; fault ``switch_width_per_finger``
       against row ``model_supp_1860``

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - C_rf is recharged from one path's voltage to the next every quarter period. This loads each path
       with up to f_LO C_rf, so C_rf costs far more loss than the shunt capacitance of the equation.
       Loss at ff_cold is near 4 dB with a 1.5 pF C_rf.
     - major
     - Confirmed with ideal gates before sizing. Passband loss rose from 2.5 dB at W = 200 um to 4.0 dB
       at W = 600 um at tt, faster than R_SW and C_rf in the equation predict. The switch width is chosen
       at ss_cold (supp_1780) and ff_cold (loss) together, not from the equation alone, and the loss
       split at ff_cold is kept in the design notes. In the first cut (W = 300 um, C_rf 0.85 pF) the
       switched circuit added 0.72 dB over the equation; the switches are now 224 um (F8, F9).
     - filter bench loss rows at ff_cold; switch bench, row ``rf_node_capacitance``
   * - S2
     - The loss and suppression rows can pass on a schematic core while the drawn core, with its wire
       resistance in series with each switch, misses them.
     - major
     - The benches that hold the core take its netlist extracted in the same run (capacitance only)
       and fail when it is missing or is the schematic. The straps' resistance, which that extraction
       leaves out, is computed by the layout script and held to 0.5 ohm a path.
     - filter, switch, phases and start-up benches; ``tests/test_spice.py``; ``make straps``
   * - S3
     - A table applied by temperature alone gives a slow and a fast part at -30 C the same code, which
       leaves one of them several MHz off centre.
     - major
     - The code table is keyed by process and temperature. In production the process entry of a part
       is found once, as the entry whose code gives the least loss at 1940 and 1980 MHz.
     - trim bench at ss_cold and ff_cold, which share -30 C and take their own entries

Findings of the review of the first cut
---------------------------------------

The first cut was reviewed from its netlists, its CI run and two scratch checks, and the revised plan
was read once more for faults between the parts.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The switch turns on at 55 % of vdd_lo at ff_cold and 77 % at ss_cold, so a fixed pulse gives
       windows from 21.3 % to 26.5 %.
     - blocking
     - Gates AC-coupled through C_c and biased through R_B from vgb, which gate_bias makes from a
       switch replica on its own copy of V_cm.
     - phases bench on the extracted core, rows ``conduction_window``, ``conduction_window_max``,
       ``switch_gap``, ``switch_overlap`` and ``gate_midswing`` at four corners
   * - F2
     - With R_sh = 4.3 (R_th + R_SW) the equation misses Z_in by 21 % at tt, because C_rf and the
       load shunt the LO's harmonics.
     - blocking
     - R_sh summed harmonic by harmonic; the filter bench prints the loss split.
     - ``tests/test_zin.py`` and ``tests/test_split.py``; filter bench, row ``zin_equation`` at tt
   * - F3
     - cap_cmim leaves C_dc's plate-to-substrate capacitance unsimulated.
     - major
     - C_dc is cap_rfcmim with its bottom plate on rf.
     - filter bench at four corners, ``c_plate_pf``
   * - F4
     - The leaf schematics were grids of devices joined by labels.
     - major
     - Every leaf cell redrawn as a wired circuit, signal left to right and supply on top, with the
       sizing reasons beside the devices. The netlists that xschem writes from the new drawings of
       gm_cell, res_caps, cap_bank, bias and dc_block are byte-identical to the old ones.
     - read at the next review
   * - F5
     - With the gate replica-biased, the first cut's pulses of 26.2 to 27.0 % overlap by 6 to 10 ps.
     - blocking
     - Pulse width at half swing retargeted to 25.0 % with a fixed delay in the second driver stage.
     - phases bench, rows ``pulse_width`` and ``pulse_width_max``
   * - F6
     - The replica's current would flow into the 4.8 kOhm V_cm divider.
     - major
     - The replica's source sits on gate_bias's own copy of V_cm, which draws nothing from vcm.
     - gate_bias bench, rows ``vcm_copy_error`` and ``vcm_copy_stability``; start-up bench
   * - F7
     - When the LO starts, every coupling capacitor holds the wrong charge; from a held legal state
       the first pulses overshoot past 1.32 V.
     - major
     - R_B (C_c + C_gate) about 3 ns, vgb buffered with a current-buffer output, C_c cut to one
       1.1 pF plate so that the gate keeps about 80 % of vdd_lo.
     - start-up bench, rows ``startup`` and ``gate_overstress`` in three cases; gate_bias bench,
       rows ``gate_bias_stability`` and ``gate_buffer_stability``
   * - F8
     - With the bottom plate on rf_sw, C_rf exceeds the loss budget.
     - major
     - Bottom plate on rf; switches 224 um; C_rf budget 0.75 pF extracted. The drawn core gives
       0.80 to 0.81 pF, listed as unmet with three attempts in the design notes.
     - switch bench, row ``rf_node_capacitance``; filter bench loss rows at ff_cold
   * - F9
     - With the overdrive at half the swing, ss_hot has the highest R_SW, and a C-only extraction
       hides the straps' resistance.
     - major
     - Switches sized at ss_hot; the layout script computes each path's strap resistance.
     - switch bench, row ``switch_resistance``; ``make straps`` against 0.5 ohm at the high metal
       corner

Findings of the review of the drawn core and the model
------------------------------------------------------

The drawn core and the model were reviewed from their netlists, their configurations, a CI run and
three scratch runs. G3, on the Z_in equation's passband deficit, goes with the 8-path version, whose
equation takes the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - G1
     - The code table held exactly the four simulated corners, so a tt or ff die at 85 C had no code.
     - major
     - Each die's production code is found once at 27 C, as the code with the highest |Z_BB| at the
       carriers' 20 MHz offset, and one committed table of offsets by temperature, in bands of 15 C
       from -30 to 85 C, is added to it. Neither is keyed by a process label.
     - ``make codes``: the record ``doc/records/trim_temperature.csv`` (dies at tt, ss and ff and
       the two passive crossings, every 5 C); trim bench, row ``centre_trim``, at the four corners;
       ``tests/test_codes.py`` and ``tests/test_trimcodes.py``
   * - G2
     - Loss at ff_cold had the thinnest margin, and the wiring between the blocks had never been
       simulated.
     - major
     - Every block drawn, and the whole-filter benches simulate the whole IP extracted. The layout
       scripts compute each bb line's and the rf line's resistance and the rf line's capacitance.
     - filter bench on the extracted top at every corner; ``make straps`` (``nampath.wires``)
       against 0.3 ohm a bb line, 0.3 ohm and 0.05 pF for the rf line
   * - G4
     - signoff labels every row of the models configuration "schematic", also where a bench
       simulates drawn blocks.
     - minor
     - The datasheet takes each figure's view from what its bench simulates.
     - ``tests/test_datasheet.py``
   * - G5
     - The README warned that iref must come before the LO, but a start-up run with iref absent kept
       the switches safe.
     - minor
     - No circuit change. The warning gives way to the measured case.
     - the start-up deck with iref absent, run once outside CI at the four corners, in the design
       notes
   * - G6
     - Extraction is capacitance only, so no bench saw the wires' resistance, which puts supp_1780
       within 0.25 dB of its limit at ss_hot.
     - major
     - The switch and whole-filter benches place the layout's computed resistances in series, each
       path's straps and bb line at its switch and the rf line at the pin, and fail when the figures
       are missing. The slow corners take the high metal resistance.
     - ``nampath.wires`` with ``tests/test_wires.py`` (a missing figures file fails); switch and
       filter benches at ss_hot

Finding of the review of the plan for the whole IP
--------------------------------------------------

The other findings of that review (H1 to H3, H5 and H6) concern the 8-path version.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - H4
     - A table keyed by process corner assumes that the system knows a die's corner. Nearest-entry
       codes left 1.9 to 3.6 MHz of error between -1 and 56 C.
     - major
     - As G1: a production code per die, found by measurement at 27 C, plus the shared offsets by
       temperature.
     - as G1

Finding of the review of the documents
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 30

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - The code record holds only at each die's corner supply; iref was not stated constant; an
       extracted figure joins each transistor's fingers (ng).
     - minor
     - The README and datasheet state all three.
     - none: documents only
