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
     bb0       bb1       bb2       bb3          each with C_xg to vss
      │         │         │         │
      └─ resonator I ─────┘         │           x_p = bb0, x_n = bb2
                └──────── resonator Q ┘         x_p = bb1, x_n = bb3
 g0..g3 <──C_c── lo_driver x4 <── phase_gen <── lo_ip lo_in lo_qp lo_qn
    └──R_B── vgb <── gate_bias (switch replica at V_cm) <── vcm, ibg
 resonator = gm_cell (x to y) + gm_cell (y to x, inverted) + res_caps + cap_bank
 bias: iref ──> tail bias, the 0.20 V common-mode reference and ibg
```

The drawn core, rfcore, holds switch_bank, phase_gen, the four lo_drivers with their coupling
capacitors and bias resistors, and gate_bias. The resonators, dc_block and bias are schematic.

## Ports

| pin | direction | function |
|---|---|---|
| rf | inout | RF node shared by the antenna port and the LNA input, 0 V DC |
| lo_ip, lo_in | input | LO I, differential, rail-to-rail at vdd_lo |
| lo_qp, lo_qn | input | LO Q, 90 degrees behind I |
| code3 .. code0 | input | cap code, static CMOS levels at vdd_a |
| iref | input | 20 µA reference current into the IP |
| vdd_lo | supply | phase generator and drivers |
| vdd_a | supply | resonators and bias |
| vss | ground | the one ground, which also taps the substrate |

The cap code comes from `data/cap_codes.csv`, keyed by process and junction temperature. A part's
process entry is found once in production, as the entry whose code gives the least loss at 1940 and
1980 MHz. The system then applies that entry's code for the die temperature.

## Results

Every figure below is from the CI run (`.ci/run`) of commit 57d669c in a fresh clone, which ran
`signoff run` on `signoff/twinband.toml` and `signoff/rfcore.toml`, unless it is marked as a model
record. The benches that hold the core (filter, switch, phases, startup, image, lo_pins, noise, mc)
simulate rfcore extracted from its layout with capacitance only, its fingers joined by
`nampath.fingers`. The resonators, dc_block and bias are schematic netlists from xschem with junction
areas. Figures marked model come from the real-number model with its parameters from block runs of the
same corner. `doc/datasheet.md` gives every row at every corner from the same run.

| figure | tt | limit | from |
|---|---|---|---|
| passband loss at 1940 / 1980 MHz | 2.97 / 2.91 dB | at most 3.5 dB | filter, extracted |
| suppression at 1860 MHz | 10.8 dB | at least 7 dB | filter, extracted |
| suppression at 1780 MHz | 12.0 dB | at least 9 dB | filter, extracted |
| Z_in against the equation | 13.5 % | at most 15 % | filter, extracted |
| total power (vdd_lo / vdd_a) | 18.5 mW (14.2 / 4.3) | at most 24 mW | filter, extracted |
| model's passband gain against the transistors' | 0.03 dB | at most 0.5 dB | filter, model against extracted |
| LO leakage at rf | -87.9 dBm | at most -60 dBm (stretch) | filter, extracted |
| noise figure, estimate from .noise | 9.3 dB | at most 6 dB (stretch, missed) | noise, extracted |
| image of a 1980 MHz tone in the 1940 MHz bin | 56 dB down | at least 30 dB | image, extracted |
| LO pin input capacitance | 0.133 pF | at most 0.2 pF | lo_pins, extracted |
| resonator centre at the table's code | 20.04 MHz (code 5) | 18.5 to 21.5 MHz | trim, schematic |
| resonator Q, Z_BB peak | 8.7, 1091 ohm | 7 to 12, at least 900 ohm | trim, schematic |
| common-mode error after start-up | 0.97 mV | at most 25 mV | startup, extracted |
| peak V_GS or V_GD of a switch in start-up | 1.25 V | at most 1.32 V | startup, extracted |
| CMFB phase margin | 72 degrees | at least 45 degrees | cmfb, schematic |
| ring-down over 1 us | 53 dB | at least 20 dB | kick, schematic |
| gate bias loops' phase margins | 105, 78, 86 degrees | at least 45 degrees | gate_bias, schematic |
| R_SW effective at 1780 MHz, C_rf | 4.87 ohm, 0.81 pF | at most 8 ohm, 0.75 pF (unmet) | switch, extracted |
| gate pulse at half swing, window at V_cm + V_th | 25.0 %, 25.1 % | 24.5 to 25.5 %, 24 to 26 % | phases, extracted |
| gate mid-swing against V_cm + V_th | 4.6 mV | at most 30 mV | phases, extracted |

The rows across the corners, from the same run:

| row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| loss_1940 (dB) | 2.97 | 2.74 | 2.75 | 3.20 |
| loss_1980 (dB) | 2.91 | 2.83 | 2.86 | 3.23 |
| supp_1860 (dB) | 10.8 | 9.45 | 10.7 | 11.5 |
| supp_1780 (dB) | 12.0 | 10.2 | 11.7 | 13.2 |
| model_agreement (dB) | 0.030 | 0.114 | 0.068 | 0.034 |
| centre_trim (MHz) | 20.04 | 20.12 | 20.04 | 19.92 |
| switch_resistance (ohm) | 4.87 | 6.75 | 5.19 | 3.75 |
| rf_node_capacitance (pF) | 0.81 | 0.81 | 0.81 | 0.81 (unmet) |
| pulse_width (%) | 25.0 | 24.9 | 25.0 | 25.5 |
| gate_midswing (mV) | 4.6 | 6.8 | 9.0 | 1.2 |
| gate_overstress (V) | 1.25 | 1.22 | 1.28 | 1.27 |
| startup (mV) | 0.97 | 4.6 | 1.0 | 6.9 |
| power, vdd_lo / vdd_a (mW) | 14.2 / 4.3 | 11.1 / 3.6 | 11.2 / 3.5 | 17.7 / 5.1 |
| noise_figure, estimate (dB) | 9.3 | 10.4 | 8.8 | 8.3 |

The 40 mismatch samples at ss_hot, each with its own resonator and switch-bank runs on the extracted
core and then the model, give a worst loss of 2.88 dB (limit 4.0) and a worst supp_1860 of 9.04 dB
(limit 6). The same run without mismatch gives 9.55 dB (row model_supp_1860).

The filter bench prints the passband loss split term by term. At ff_cold (1940 MHz) it is 1.82 dB for
the source's own re-radiation shunt, -0.26 dB for R_SW, 1.18 dB for the harmonics' capacitance,
0.64 dB for the finite Z_BB, 0.12 dB for C_rf, C_dc and its plate at the carrier, and -0.30 dB for the
switched circuit against the equation. The equation takes all of C_rf as a shunt, including its
coupling to the bb nodes, which is why the last term is negative.

The model records in `doc/records/` (suppression from 1.7 to 2.1 GHz, blocker compression, LO tuning
from 1930 to 1990 MHz, at the four corners, from `make records`) are model figures. With the code
held at each corner's entry, the passbands follow the LO from 1930 to 1990 MHz: across the range the
loss moves by at most 0.03 dB and the suppression 100 MHz below the LO by at most 0.16 dB. The
transconductors compress the weaker passband by 1 dB for a blocker at 1860 MHz of +3.3 to +6.1 dBm
available power; the switches are linear in the model, so this is the resonators' compression only.

The straps between rf_sw and the bb pins add 0.30 ohm a path (0.48 ohm at the kit's high metal
corner), computed by the layout script from what it draws and held to 0.5 ohm by `make straps`.
C_rf of the drawn core misses its 0.75 pF budget; the three attempts are in `doc/attempts/` and the
design notes, and the binding rows hold with it. The noise figure estimate misses its 6 dB stretch
target at every corner, because the gm_cells' channel noise makes the resonator about 16 dB noisier
than its own resistance; the design notes give the split. `signoff/pending` lists every open item
with its reason.

The CI run of commit 57d669c took 19.7 minutes on 8 cores, against the 30 minutes aimed at. Before
it, with the LO running for 200 ns of the start-up bench's 10 us instead of 100 ns, the CI runs took
28.5 to 34.5 minutes, and the start-up bench at ff_cold ended last; the design notes give the change.

iref must be present before the LO starts: without it gate_bias is unbiased and vgb, and with it the
switch gates, can drift high.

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

`make test` builds the netlists and the layout (`make layout`: the GDS from `layout/rfcore.tcl`, the
LVS netlist and the extracted core), runs the pytest tests, holds the straps to their limit
(`make straps`) and runs `signoff run` on `signoff/twinband.toml` (every bench at four corners, on the
extracted core) and `signoff/rfcore.toml` (DRC, LVS and one row of the drawn core alone). `.ci/run`
installs what is missing, builds everything from source, runs `make test` and prints
`signoff/pending`. `make layout-png` redraws `doc/rfcore_layout.png`.

`make model` builds the real-number model (`model/twinband_model.sv`) in Verilator once; every bench
and test that runs it uses that build through cocotb. `make records` runs the records that are too
long for transistors (suppression from 1.7 to 2.1 GHz, blocker compression at 1860 MHz, LO tuning
from 1930 to 1990 MHz) on the model at the four corners, each from its own corner's block runs, and
copies them to `doc/records/`. `make datasheet RUN=folder NAME="..."` writes `doc/datasheet.md` and
its plots from a signoff run's output folder and those records.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells: switch_bank, phase_gen, lo_driver, gate_bias, dc_block, gm_cell, res_caps, cap_bank, bias |
| spice/ | the levels above them: rfcore, resonator, twinband |
| benches/ | ngspice decks and the Python command benches |
| layout/ | the Magic script that draws rfcore, and the GDS and picture fix-ups |
| model/ | the real-number SystemVerilog model and the cocotb test that runs it |
| records/ | the configuration of the model records that `make records` runs |
| nampath/ | measurement code: tone extraction, Z_in and its equation, loss split, power, trim search, the gm cell's figures, the model's parameters, the noise estimate, the records, the datasheet, the extracted core's fingers, the straps' check |
| data/ | the cap-code table |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, the model records and the layout picture |

## What has nothing to judge

The IP has no synthesised logic. The phase generator is custom static CMOS and is simulated at
transistor level in every whole-circuit run. The self-checking RTL bench, the reset test in Icarus, the
OpenROAD flow with its slack at slow and fast corners, and a planted logic fault therefore have nothing
to judge.
