# nampath-twinband datasheet

nampath-twinband is a dual-passband 4-path input filter, hard IP in IHP SG13G2 for an LTE band-2
handset receiver. It hangs off the RF node between the antenna port and the LNA and passes the two
downlink carriers at 1940 and 1980 MHz together, while it shunts the transmitter leak at 1860 MHz
and blockers below it. Four nMOS switches, clocked by 25 % phases of a 1960 MHz LO, transfer a
differential gyrator-C resonator centred at 20 MHz up to RF, so the node's impedance is high
20 MHz either side of the LO and low elsewhere. The centre is set by a 4-bit code: each die's
production code, found once at 27 C, plus a committed offset by die temperature.

Every figure below comes from {{run}}, unless it is marked as a model record. Every block is
drawn. A figure marked extracted comes from transistors with the layout extracted, capacitance
only, and the layout scripts' wire resistances in series where they are drawn: the whole IP (the top
cell twinband) in the whole-filter benches, and each block alone in its block bench. Each
transistor's fingers, which Magic writes as separate devices, are joined into one multi-finger
device (ng) as the schematic holds it; with the fingers simulated as separate single-finger
devices, in a run outside CI, the same layout gave narrower gate pulses and supp_1780 below 9 dB at
ss_hot. Schematic means transistor schematics throughout; the rows' from column gives each figure's view, and names the
blocks that a bench holds as schematics where it holds some. Model means the real-number SystemVerilog model in Verilator, with its parameters taken
from block runs of the same corner.

## Pins

| pin | direction | function |
|---|---|---|
| rf | inout | RF node shared by the antenna port and the LNA input, 0 V DC |
| lo_ip, lo_in | input | LO I, differential, rail-to-rail at vdd_lo |
| lo_qp, lo_qn | input | LO Q, 90 degrees behind I |
| code3 .. code0 | input | cap code, static CMOS levels at vdd_a |
| iref | input | 20 µA reference current into the IP, held constant over temperature and supply |
| vdd_lo | supply | phase generator and drivers, 1.08 to 1.32 V |
| vdd_a | supply | resonators and bias, 1.08 to 1.32 V |
| vss | ground | one ground, which also taps the substrate |

Each LO pin drives one NOR input of each of two phases. The LO must be rail-to-rail at vdd_lo with
edges of about 30 ps. The table gives the pin's input capacitance, as the charge taken from the
source over the high half period divided by vdd, and the power that a CMOS buffer at vdd_lo spends
charging it (C V² f), from the lo_pins bench with rfcore extracted.

{{pins}}

With all four LO pins low, every phase is high and every switch is off, which is the LO-absent
state. With iref absent and the LO running, gate_bias is unbiased, yet vgb stays low and the switches
stay safe: in a start-up case with iref absent for the whole 10 us and the LO running for its last
100 ns, on the whole IP extracted and run once outside CI, vgb held 0.14, 0.08, 0.33 and 0.16 V and
the peak V_GS of any switch was 0.81, 0.81, 0.96 and 0.77 V at tt, ss_hot, ss_cold and ff_cold,
against the lv oxide's 1.32 V. The filter does not filter in that state.

The code is the die's production code from data/production_codes.csv, found once at 27 C as the
code of least passband loss, plus the offset for the die's temperature from data/code_offsets.csv,
in bands of 15 C from -30 to 85 C. `make codes` writes both from trim runs of the extracted
resonator, with each die at its corner's supply: 1.2 V for the tt die, 1.08 V for the two ss dies
(ss and ss_bcs), 1.32 V for the two ff dies (ff and ff_wcs). The scheme does not follow vdd_a: at the
other supplies of the 1.08 to 1.32 V range the held code was seen, in trim runs outside CI, to miss
the 1.5 MHz aim, for example for the ff die at 70 C at 1.08 and 1.2 V. The offsets assume that iref
holds 20 µA over temperature and supply, since the transconductors' tails mirror it and the centre
follows it.

## Power

Power per supply, averaged over the whole-filter bench's 50 ns window with the five test tones,
whole IP extracted.

{{power}}

## Rows

Each row of the specification and each own row, at every corner. Rows marked stretch are printed and
gate nothing. The mismatch rows give the worst of their 40 fixed-seed samples.

{{rows}}

## Passband loss split

The whole-filter bench splits the loss at 1940 MHz by adding the Z_in equation's terms one at a
time: R_SW, R_sh's resistive part, the capacitance that shunts the LO harmonics, Z_BB with its Q,
and C_rf at the carrier. The last line is the transistors' loss less the equation's, which holds
the switched circuit and the clock edges. A negative entry means that the term lowers the loss.

{{split}}

## Curves

The passband response is the model's gain at each corner with the extracted transistors' five
tones as points from {{run}}. The model curves here and below are records from `make records`,
run outside CI on the tree of commit 9e63007 with the model's parameters from block runs of rfcore
and the resonator extracted.

![passband](datasheet_passband.png)

Suppression against frequency, from 1.7 to 2.1 GHz, against the weaker passband (model).

![suppression](datasheet_suppression.png)

Blocker compression: the weaker passband's gain against the power of a blocker at 1860 MHz. The
model limits the transconductors only; the switches are linear in it, so this curve is the
resonators' compression.

![compression](datasheet_compression.png)

LO tuning from 1930 to 1990 MHz with the code held at the corner's die code. The carriers are taken
20 MHz either side of the LO and the transmitter leak 100 MHz below it.

![tuning](datasheet_tuning.png)

## Layout and views

The whole IP, 654.8 by 882.95 um: rfcore at the top centre, dc_block at the top left, bias at the
top right, the I and Q resonators below, mirrored about the core's axis, inside rings of vdd_lo,
vdd_a and vss, with the pins of the table above on the edge. `make lef` writes its abstract
(build/lef/twinband.lef: size, pins, obstructions), and xschem/twinband.sym places it in a schematic.

![layout](twinband_layout.png)

The drawn core, rfcore:

![core](rfcore_layout.png)

## Logic

The phase generator is the IP's only logic. It is custom static CMOS, simulated at transistor level
in every whole-circuit run. The IP has no synthesised logic, so there is no RTL bench, no reset
test and no place-and-route flow to report.
