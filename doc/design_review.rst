Design review
=============

The plan was reviewed before any sizing by working concrete cases through it at the worst corner.
Every finding below was accepted and its fix is in the first cut. The last column names the run of
this project that shows the case, or the row of ``signoff/pending`` that holds it until the part
that brings it is built.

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
       sized for a 25 % window at tt. V_cm is 0.20 V. The windows still spread from 21 % at ss_cold to
       26.5 % at ff_cold, which is listed as open.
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
     - Z_BB peak at least 900 ohm at every corner's code, C_rf at most 1.5 pF, loss split reported at
       ff_cold.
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
     - phases bench, row ``pulse_centres``; the planted fault ``swap_nor_input`` must fail it
   * - R9
     - Faults judged on whole-filter rows at every corner cost about 220 CPU minutes.
     - major
     - Each fault is judged on a short bench, and the filter transient has a fixed maximum step.
     - ``.ci/run`` timed; per-bench times in the signoff logs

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
       split at ff_cold is kept in the design notes. At W = 300 um, C_rf is 0.85 pF and the switched
       circuit adds 0.72 dB over the equation. ff_cold still misses 3.5 dB, mostly from switch overlap.
     - filter bench loss rows at ff_cold; switch bench, row ``rf_node_capacitance``
   * - S2
     - The loss and suppression rows can pass on a schematic core while the drawn core, with its wire
       resistance in series with each switch, misses them.
     - major
     - Once the core is drawn, the filter, switch and phases benches take the rfcore netlist extracted
       from the layout in the same run, with wire resistance and capacitance, and fail if it is missing.
     - held with the drawn core, listed as ``layout`` in ``signoff/pending``
   * - S3
     - A table applied by temperature alone gives a slow and a fast part at -30 C the same code, which
       leaves one of them several MHz off centre.
     - major
     - The code table is keyed by process and temperature. In production the process entry of a part
       is found once, as the entry whose code gives the least loss at 1940 and 1980 MHz.
     - trim bench at ss_cold and ff_cold, which share -30 C and take their own entries
