# nampath-twinband

nampath-twinband is a dual-passband 4-path filter, hard IP in IHP SG13G2 for an LTE band-2 handset
receiver. It hangs off the RF node between the antenna port and the LNA. Four nMOS switches, clocked
by 25 % phases of a 1960 MHz LO, transfer a differential gyrator-C resonator centred at 20 MHz up to
RF. The node's impedance is high 20 MHz either side of the LO, so the carriers at 1940 and 1980 MHz
pass, and low elsewhere, so the transmitter leak at 1860 MHz and blockers below it are shunted to the
baseband capacitors.

Each switch gate is AC-coupled to its driver, and takes its DC level from a bias (vgb) made by a
replica of a switch unit, so the switch turns on at the middle of the gate pulse at every corner and
conducts for the pulse's width at half swing.

```
 rf ──┬──────────────────────────────────────── LNA (50 ohm || 0.2 pF)
      │
     C_dc                                         dc_block
      │  rf_sw
   ┌──┴──────────────── switch_bank ────────────┐
   │  M0        M1        M2        M3          │
   └──┼─────────┼─────────┼─────────┼───────────┘
     bb0       bb1       bb2       bb3          each with C_xg (nMOS, to vdd_a) in its resonator
      │         │         │         │
      └─ resonator I ─────┘         │           x_p = bb0, x_n = bb2
                └──────── resonator Q ┘         x_p = bb1, x_n = bb3
 g0..g3 <──C_c── lo_driver x4 <── phase_gen <── lo_ip lo_in lo_qp lo_qn
    └──R_B── vgb <── gate_bias (switch replica at V_cm) <── vcm, ibg
 resonator = gm_cell (x to y) + gm_cell (y to x, inverted) + res_caps + cap_bank
 bias: iref ──> tail bias, the 0.20 V common-mode reference and ibg
```

Every block is drawn, each by one Magic script under `layout/`. The top cell, twinband, places
rfcore (switch_bank, phase_gen, the four lo_drivers with their coupling capacitors and bias
resistors, and gate_bias) at the top centre, dc_block at the top left, bias at the top right, and
the I and Q resonators below, one resonator drawn once and placed twice, mirrored about the core's
axis. Rings of vdd_lo, vdd_a and vss run round it, with the pins on its edge. It measures 654.8 by
882.95 um.

![whole IP](doc/twinband_layout.png)

## Ports

| pin | direction | function |
|---|---|---|
| rf | inout | RF node shared by the antenna port and the LNA input, 0 V DC |
| lo_ip, lo_in | input | LO I, differential, rail-to-rail at vdd_lo |
| lo_qp, lo_qn | input | LO Q, 90 degrees behind I |
| code3 .. code0 | input | cap code, static CMOS levels at vdd_a |
| iref | input | 20 µA reference current into the IP, held constant over temperature and supply |
| vdd_lo | supply | phase generator and drivers |
| vdd_a | supply | resonators and bias |
| vss | ground | the one ground, which also taps the substrate |

The cap code is the die's production code plus an offset for the die's temperature. Production
finds the code once per die at 27 C by measurement, as the code of least loss at 1940 and 1980 MHz;
`data/production_codes.csv` gives that code for dies at tt, ss and ff and the two passive crossings,
from trim runs of the extracted resonator. The system adds the offset for the die temperature from
`data/code_offsets.csv` (bands of 15 C from -30 to 85 C). Nothing in the table is keyed by a process
corner. The offsets assume that iref holds 20 µA over temperature and supply: the transconductors'
tails mirror it, so a reference that moves with temperature moves the centre with it. The trim runs
behind the production codes and the record take each die at its corner's supply: 1.2 V for the tt
die, 1.08 V for the two ss dies (ss and ss_bcs), 1.32 V for the two ff dies (ff and ff_wcs). The
scheme does not follow vdd_a, so at the other supplies of the 1.08 to 1.32 V range the held code was
seen, in trim runs outside CI, to miss the 1.5 MHz aim, for example for the ff die at 70 C at 1.08
and 1.2 V. `make codes` writes both files and the record `doc/records/trim_temperature.csv`: the
centre at the applied code for each of those dies, at its corner's supply, at every 5 C from -30 to
85 C, at most 1.43 MHz from 20 MHz (ff die at 70 C), with no miss of the 1.5 MHz aim.

For integration, `make lef` writes the top's abstract from Magic (`build/lef/twinband.lef`: size,
pins, obstructions) and checks it against the port table, and `xschem/twinband.sym` places the IP in
a schematic with the same pins.

## Results

Every figure below is from the CI run (`.ci/run`) of commit 40d2e30 in a fresh clone with HOME
empty, which ran `signoff run` on each configuration in `signoff/`, unless it is marked as a model
record. Every block is drawn and extracted with capacitance only, its fingers joined by
`nampath.fingers`. The whole-filter benches (filter, image, startup) simulate the whole IP, the top
cell twinband, extracted, with the wires' resistances that the layout scripts compute placed in
series where they are drawn: each path's straps and bb line at its switch, and the rf line at the
pin. The block benches simulate their block extracted (switch, phases, lo_pins on rfcore; cmfb,
kick and trim_drawn on the resonator), and the mismatch bench takes rfcore and the resonator
extracted, with the same wires, into its block runs before the model. Schematic figures are marked: centre_trim and the trim
bench's Q and Z_BB, which the specification sets on schematic transistors, the gm and gate_bias
decks, and the resonator in the noise bench, whose devices are read by name. Figures marked model
come from the real-number model with its parameters from block runs of the same corner.
`doc/datasheet.md` gives every row at every corner from the same run.

| figure | tt | limit | from |
|---|---|---|---|
| passband loss at 1940 / 1980 MHz | 3.01 / 2.93 dB | at most 3.5 dB | filter, whole IP extracted |
| suppression at 1860 MHz | 10.1 dB | at least 7 dB | filter, whole IP extracted |
| suppression at 1780 MHz | 11.1 dB | at least 9 dB | filter, whole IP extracted |
| Z_in against the equation | 9.7 % | at most 15 % | filter, whole IP extracted |
| total power (vdd_lo / vdd_a) | 18.5 mW (14.3 / 4.2) | at most 24 mW | filter, whole IP extracted |
| model's passband gain against the transistors' | 0.08 dB | at most 0.5 dB | filter, model against whole IP extracted |
| LO leakage at rf | -84.9 dBm | at most -60 dBm (stretch) | filter, whole IP extracted |
| noise figure, estimate from .noise | 9.5 dB | at most 6 dB (stretch, missed) | noise, extracted core, schematic resonator |
| image of a 1980 MHz tone in the 1940 MHz bin | 58.0 dB down | at least 30 dB | image, whole IP extracted |
| LO pin input capacitance | 0.133 pF | at most 0.2 pF | lo_pins, rfcore extracted |
| resonator centre at the die's code | 20.70 MHz (code 4) | 18.5 to 21.5 MHz | trim, schematic |
| the same on the drawn resonator | 20.46 MHz | 18.5 to 21.5 MHz | trim_drawn, resonator extracted |
| resonator Q, Z_BB peak | 9.0, 1097 ohm | 7 to 12, at least 900 ohm | trim, schematic |
| common-mode error after start-up | 0.62 mV | at most 25 mV | startup, whole IP extracted |
| peak V_GS or V_GD of a switch in start-up | 1.25 V | at most 1.32 V | startup, whole IP extracted |
| CMFB phase margin | 70 degrees | at least 45 degrees | cmfb, resonator extracted |
| ring-down over 1 us | 55 dB | at least 20 dB | kick, resonator extracted |
| gate bias loops' phase margins | 105, 78, 86 degrees | at least 45 degrees | gate_bias, schematic |
| R_SW effective at 1780 MHz, C_rf | 5.30 ohm, 0.80 pF | at most 8 ohm, 0.75 pF (unmet) | switch, rfcore extracted |
| gate pulse at half swing, window at V_cm + V_th | 25.0 %, 25.1 % | 24.5 to 25.5 %, 24 to 26 % | phases, rfcore extracted |
| gate mid-swing against V_cm + V_th | 4.7 mV | at most 30 mV | phases, rfcore extracted |

The rows across the corners, from the same run:

| row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| loss_1940 (dB) | 3.01 | 2.73 | 2.75 | 3.23 |
| loss_1980 (dB) | 2.93 | 2.80 | 2.88 | 3.26 |
| supp_1860 (dB) | 10.1 | 8.58 | 9.58 | 11.0 |
| supp_1780 (dB) | 11.1 | 9.37 | 10.6 | 12.2 |
| model_agreement (dB) | 0.081 | 0.137 | 0.089 | 0.097 |
| zin_err (%) | 9.7 | 11.3 | 13.6 | 7.5 |
| die's code | 4 | 1 | 6 | 10 |
| centre_trim (MHz) | 20.70 | 20.56 | 19.39 | 20.35 |
| centre_trim_drawn (MHz) | 20.46 | 20.24 | 19.22 | 20.25 |
| switch_resistance (ohm) | 5.30 | 7.40 | 5.85 | 4.18 |
| rf_node_capacitance (pF) | 0.80 | 0.81 | 0.81 | 0.81 (unmet) |
| pulse_width (%) | 25.0 | 24.9 | 25.0 | 25.5 |
| gate_midswing (mV) | 4.7 | 7.0 | 9.0 | 1.25 |
| gate_overstress (V) | 1.25 | 1.22 | 1.28 | 1.26 |
| startup (mV) | 0.62 | 4.86 | 1.37 | 6.66 |
| power, vdd_lo / vdd_a (mW) | 14.3 / 4.2 | 11.2 / 3.5 | 11.3 / 3.4 | 17.8 / 5.0 |
| noise_figure, estimate (dB) | 9.5 | 10.1 | 8.2 | 8.7 |

Loss at ff_cold, the tightest row, is 3.26 dB with the whole IP drawn, 0.24 dB inside its 3.5 dB
limit; it was 3.23 dB with only the core drawn (CI run of commit 57d669c). supp_1780 at ss_hot, with
every wire's resistance now in the path, is 9.37 dB against 9.

The 40 mismatch samples at ss_hot, each with its own resonator and switch-bank runs on the extracted
core and resonator and then the model, give a worst loss of 2.83 dB (limit 4.0) and a worst supp_1860
of 8.52 dB (limit 6). The same run without mismatch gives 8.94 dB (row model_supp_1860).

Each drawn block has its own configuration, which signed off with DRC clean, LVS matched and one row
on the block alone, extracted: rfcore (pulse centres within 0.154 ps, 60,788 um2), the resonator
(common mode within 3.3 mV of 0.20 V, 151,810 um2; a planted fault, one cap_bank unit wired to the
wrong bit, caught by LVS), dc_block (C_dc 28.3 to 34.9 pF, 30,203 um2) and bias (vcm within 10.1 mV
of 0.20 V, 3,248 um2). The top's configuration holds the whole IP to DRC and LVS, checks its LEF, and
holds the I and Q bb pairs' common mode within 6.6 mV of 0.20 V, whole IP extracted. Each gave
`SIGNOFF PASS`; the models configuration (`signoff/twinband.toml`) gave `SIGNOFF OPEN`, with only the
rf_node_capacitance row open.

The filter bench prints the passband loss split term by term. At ff_cold (1940 MHz) it is 1.82 dB for
the source's own re-radiation shunt, -0.29 dB for R_SW, 1.11 dB for the harmonics' capacitance,
0.66 dB for the finite Z_BB, 0.15 dB for C_rf, C_dc and its plate at the carrier, and -0.22 dB for the
switched circuit against the equation. The equation takes all of C_rf as a shunt, including its
coupling to the bb nodes, which is why the last term is negative.

The model records in `doc/records/` (suppression from 1.7 to 2.1 GHz, blocker compression, LO tuning
from 1930 to 1990 MHz, at the four corners) are model figures, run by `make records` on the tree of
commit 9e63007 with the model's parameters from block runs of rfcore and the resonator extracted. With the code held at each corner's die code, the
passbands follow the LO from 1930 to 1990 MHz: across the range the loss moves by at most 0.024 dB
and the suppression 100 MHz below the LO by at most 0.14 dB. The transconductors compress the weaker
passband by 1 dB for a blocker at 1860 MHz of +2.9 to +6.0 dBm available power; the switches are
linear in the model, so this is the resonators' compression only.

The layout scripts compute the wires that a C-only extraction leaves out, at the kit's high metal
corner (`make straps`): the straps between rf_sw and the bb pins 0.493 ohm a path (budget 0.5), each
bb line with its resonator's x path 0.197 ohm (budget 0.3), and the rf line 0.230 ohm and 0.017 pF to
substrate (budgets 0.3 ohm and 0.05 pF). C_rf of the drawn core misses its 0.75 pF budget; the three
attempts are in `doc/attempts/` and the design notes, and the binding rows hold with it. The noise
figure estimate misses its 6 dB stretch target at every corner, because the gm_cells' channel noise
makes the resonator about 16 dB noisier than its own resistance; the design notes give the split.
`signoff/pending` lists every open item with its reason.

With iref absent and the LO running, gate_bias is unbiased, yet the switches stay safe: in a
start-up case with iref absent for the whole 10 us and the LO running for its last 100 ns, run once
outside CI on the whole IP extracted, vgb held 0.14, 0.08, 0.33 and 0.16 V and the peak V_GS of any
switch was 0.81, 0.81, 0.96 and 0.77 V at tt, ss_hot, ss_cold and ff_cold, against the lv oxide's
1.32 V. The filter does not filter in that state.

The CI run of commit 9e63007 took 22.6 minutes on 8 cores, against the 30 minutes aimed at. The run
before it, of commit badcab3, took 38.7 minutes and failed; the design notes (CI time with the whole
IP) give the cause and the change. The CI run of commit a8a5aa3 passed in 62.1 minutes on a slower
machine (8 Xeon cores at 2.0 GHz), over the 30 minutes aimed at, with the same figures in the rows
compared (loss, suppression, model agreement, power, start-up, image, mismatch); the models and
rfcore configurations now triple every time-out, for the reason the design notes give. The CI run of
commit 40d2e30 passed in 25.1 minutes on 8 AMD EPYC cores.

## Using it

The project needs ngspice, xschem, Magic, netgen, KLayout, Verilator, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3 with the packages of `requirements.txt` (cocotb among them), and `signoff`, the
sign-off command that judges every row of the specification.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which lists what is not met yet or not built yet.

Run the whole filter at typical:

    make sim

Run the tests, then `signoff run` on each configuration in `signoff/`:

    make test

`make test` builds the netlists and the layout (`make layout`: every block's GDS from its script
under `layout/`, the top's GDS and LEF, the LVS netlists, and the extracted netlists of rfcore, the
resonator, bias and the whole IP), runs the pytest tests, holds the layout's wire figures to their
budgets (`make straps`), holds TopMetal2 to the kit's TM2.bR rule (`make wide-metal`) and runs
`signoff run` on each configuration in `signoff/`, side by side, each into its own log under
`build/signoff-logs/`:

| configuration | what it signs off |
|---|---|
| `twinband.toml` | every row of the specification and the own rows at four corners (kind models), on the whole IP or the block extracted, with two planted circuit faults |
| `rfcore.toml` | DRC, LVS and one row of the drawn core alone, with a planted layout fault |
| `resonator.toml` | DRC, LVS and one row of the drawn resonator alone, with a planted layout fault |
| `dc_block.toml`, `bias.toml` | DRC, LVS and one row of each drawn block alone |
| `top.toml` | DRC, LVS and LEF of the whole IP, and one row of its operating point |

`.ci/run` installs what is missing, builds everything from source, runs `make test` and prints
`signoff/pending`. `make lef` writes and checks the top's abstract. `make codes` runs the trim bench
on the drawn resonator for dies at tt, ss and ff and the passive crossings at every 5 C from -30 to
85 C, and writes the production codes, the offsets and their record. `make layout-png` redraws
`doc/twinband_layout.png` and `doc/rfcore_layout.png`.

`make model` builds the real-number model (`model/twinband_model.sv`) in Verilator once; every bench
and test that runs it uses that build through cocotb. `make records` runs the records that are too
long for transistors (suppression from 1.7 to 2.1 GHz, blocker compression at 1860 MHz, LO tuning
from 1930 to 1990 MHz) on the model at the four corners, each from its own corner's block runs, and
copies them to `doc/records/`. `make datasheet RUN=folder NAME="..."` writes `doc/datasheet.md` and
its plots from a signoff run's output folder and those records.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells: switch_bank, phase_gen, lo_driver, gate_bias, dc_block, gm_cell, res_caps, cap_bank, bias; the top's symbol |
| spice/ | the levels above them: rfcore, resonator, twinband |
| benches/ | ngspice decks and the Python command benches |
| layout/ | one Magic script a drawn block (rfcore, gm_cell, res_caps, cap_bank, resonator, dc_block, bias, twinband), their shared drawing steps, and the GDS and picture fix-ups |
| model/ | the real-number SystemVerilog model and the cocotb test that runs it |
| records/ | the configurations of the model records (`make records`) and of the trim runs behind the codes (`make codes`) |
| nampath/ | measurement code: tone extraction, Z_in and its equation, loss split, power, trim search, the codes and their generator, the gm cell's figures, the model's parameters, the noise estimate, the records, the datasheet, the extracted netlists' fingers, the wire figures, the LEF check, the TopMetal2 spacing check |
| data/ | the production codes and the temperature offsets, with their generator named in each file |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the model and trim records, the attempts on C_rf, and the layout pictures |

## Known issues

The kit's KLayout deck, which signoff runs for DRC, reports no TM2.bR (5 um of space beside a
TopMetal2 line wider than 5 um over a run of more than 50 um) on these layouts, even where the rule is
broken. `make wide-metal` checks that rule on rfcore, the resonator, dc_block and the whole IP, and
finds no violation in any of them. bias has no TopMetal2.

## What has nothing to judge

The IP has no synthesised logic. The phase generator is custom static CMOS and is simulated at
transistor level in every whole-circuit run. The self-checking RTL bench, the reset test in Icarus, the
OpenROAD flow with its slack at slow and fast corners, and a planted logic fault therefore have nothing
to judge.
