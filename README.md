# nampath-twinband

nampath-twinband is a dual-passband 4-path filter, hard IP in IHP SG13G2 for an LTE band-2 handset
receiver. It hangs off the RF node between the antenna port and the LNA. Four nMOS switches, clocked
by 25 % phases of a 1960 MHz LO, transfer a differential gyrator-C resonator centred at 20 MHz up to
RF. The node's impedance is high 20 MHz either side of the LO, so the carriers at 1940 and 1980 MHz
pass, and low elsewhere, so the transmitter leak at 1860 MHz and blockers below it are shunted to the
baseband capacitors.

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
 g0..g3 <── lo_driver x4 <── phase_gen <── lo_ip lo_in lo_qp lo_qn
 resonator = gm_cell (x to y) + gm_cell (y to x, inverted) + res_caps + cap_bank
 bias: iref ──> tail bias and the 0.20 V common-mode reference
```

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

## Results at typical

Every figure below is from the schematic netlists (leaf cells from xschem, with junction areas and
estimated wire loads), simulated by `signoff run signoff/twinband.toml`. None is from an extracted
layout, because the core is not drawn yet, and none is from the model, which is not built yet.

| figure | tt | limit | bench |
|---|---|---|---|
| passband loss at 1940 / 1980 MHz | 3.24 / 3.20 dB | at most 3.5 dB | filter |
| suppression at 1860 MHz | 11.8 dB | at least 7 dB | filter |
| suppression at 1780 MHz | 13.3 dB | at least 9 dB | filter |
| Z_in against the equation | 21.4 % | at most 15 % (unmet) | filter |
| total power (vdd_lo / vdd_a) | 22.2 mW (17.9 / 4.3) | at most 24 mW | filter |
| LO leakage at rf | -85.6 dBm | at most -60 dBm (stretch, asked of the extracted core) | filter |
| resonator centre at the table's code | 20.03 MHz (code 5) | 18.5 to 21.5 MHz | trim |
| resonator Q, Z_BB peak | 8.7, 1091 ohm | | trim |
| common-mode error after start-up | 1.1 mV | at most 25 mV | startup |
| CMFB phase margin | 72 degrees | at least 45 degrees | cmfb |
| ring-down over 1 us | 52.9 dB | at least 20 dB | kick |
| R_SW effective at 1780 MHz, C_rf | 3.66 ohm, 0.85 pF | | switch |
| conduction window at V_cm + V_th | 25.4 % | 24 to 26 % | phases |
| gm_cell load and tail above saturation | 72 mV, 373 mV | at least 25 mV | gm |

The binding rows across the corners, from the same run:

| row | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| loss_1940 (dB) | 3.24 | 2.45 | 2.18 | 4.05 (unmet) |
| loss_1980 (dB) | 3.20 | 2.52 | 2.28 | 4.03 (unmet) |
| supp_1860 (dB) | 11.8 | 8.80 | 8.66 | 12.5 |
| supp_1780 (dB) | 13.3 | 9.43 | 9.25 | 15.0 |
| centre_trim (MHz) | 20.03 | 20.11 | 20.03 | 19.91 |

The loss at ff_cold misses because neighbouring switches conduct together for 7.5 ps there. The
mismatch rows, the model's agreement and the noise estimate are not built yet. `signoff/pending`
lists every open item with its reason.

## Using it

The project needs ngspice, xschem, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 with the packages of
`requirements.txt`, and `signoff`, the sign-off command that judges every row of the specification.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item stands in `signoff/pending`, which lists what is not met yet or not built yet.

Run the whole filter at typical:

    make sim

Run the tests, then `signoff run` on each configuration in `signoff/`:

    make test

`.ci/run` installs what is missing, builds the netlists from the schematics, runs `make test` and
prints `signoff/pending`.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells: switch_bank, phase_gen, lo_driver, dc_block, gm_cell, res_caps, cap_bank, bias |
| spice/ | the levels above them: rfcore, resonator, twinband |
| benches/ | ngspice decks and the Python command benches |
| nampath/ | measurement code: tone extraction, Z_in and its equation, power, trim search |
| data/ | the cap-code table |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |

## What has nothing to judge

The IP has no synthesised logic. The phase generator is custom static CMOS and is simulated at
transistor level in every whole-circuit run. The self-checking RTL bench, the reset test in Icarus, the
OpenROAD flow with its slack at slow and fast corners, and a planted logic fault therefore have nothing
to judge.
