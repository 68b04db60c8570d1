"""Start-up bench: supply ramp from 0 V in three cases, common-mode error at 10 us and the switches' peak gate voltage."""

from concurrent.futures import ThreadPoolExecutor

from nampath import blocks, codes, commonmode, spice

RAMP = 1e-6
STOP = 10e-6
# The LO runs for the last 60 ns: the pair averages settle within 30 ns of its start, and 60, 100 and
# 200 ns runs gave the same figures (design notes, Start-up figure and CI time with the whole IP)
LO_START = STOP - 60e-9
# longest step while the LO is held; the supply ramps over 1 us and the common mode settles in microseconds
HELD_STEP = 10e-9
IREF_LATE = 5e-6
# 49 LO periods, so the average holds no LO ripple
AVERAGE = 49 / blocks.F_LO
# Each pair is averaged first: a resonator still ringing after the LO starts moves its two nodes
# apart, which is no common-mode error.
PAIRS = (("xdut.bb0", "xdut.bb2"), ("xdut.bb1", "xdut.bb3"),
         ("xdut.xres_i_yp", "xdut.xres_i_yn"), ("xdut.xres_q_yp", "xdut.xres_q_yn"))
SWITCHES = 4
# LO held legal, then running; all LO pins low, then running; iref late, LO held legal, then running
CASES = ("legal", "lo", "iref")
# the common mode is read twice: in the held state just before the LO starts, and at the end
WINDOWS = {"held": (LO_START - AVERAGE, LO_START), "run": (STOP - AVERAGE, STOP)}


def ramp(level, start=0.0):
    return f"pwl(0 0 {start:.6g} 0 {start + RAMP:.6g} {level})"


def deck(conditions, code, case):
    if case == "lo":
        lo = blocks.lo_sources(blocks.F_LO, start=LO_START)
    else:
        lo = blocks.lo_from_legal(blocks.F_LO, LO_START, RAMP)
    reference_start = IREF_LATE if case == "iref" else 0.0
    bits = codes.bits(code)
    # the extracted IP is flat; each switch source sits behind its path's wire resistance
    gates = [f"xdut.xcore_g{k}" for k in range(SWITCHES)]
    saved = " ".join([f"v({node})" for pair in PAIRS for node in pair] + [f"v({gate})" for gate in gates]
                     + [f"v(xdut.bb{k}_wire)" for k in range(SWITCHES)] + ["v(xdut.rf_sw)"])
    means = "\n".join(f"let cm{index} = (v({p}) + v({n})) / 2\n" + "\n".join(
                      f"meas tran mean_{window}{index} avg cm{index} from={start:.6g} to={stop:.6g}"
                      for window, (start, stop) in WINDOWS.items())
                      for index, (p, n) in enumerate(PAIRS))
    # gate to source and gate to drain of each switch
    peaks = "\n".join(f"let vgs{k} = v({gate}) - v(xdut.bb{k}_wire)\nmeas tran vgs_peak{k} max vgs{k}\n"
                       f"let vgd{k} = v({gate}) - v(xdut.rf_sw)\nmeas tran vgd_peak{k} max vgd{k}"
                       for k, gate in enumerate(gates))
    return f"""* start-up, case {case}
{conditions.preamble("resonator", "twinband")}

* supplies ramp from 0 V
vdd_lo vdd_lo 0 {ramp('{vdd}')}
vdd_a vdd_a 0 {ramp('{vdd}')}
vref_supply ref_supply 0 {ramp('{vdd}')}
iref ref_supply iref {ramp(blocks.IREF, reference_start)}
{blocks.code_sources(bits, high=ramp('{vdd}'))}

* LO pins
{lo}

* antenna and LNA
rsource rf 0 50
rlna rf 0 50
clna rf 0 0.2p

xdut rf lo_ip lo_in lo_qp lo_qn code3 code2 code1 code0 iref vdd_lo vdd_a 0 twinband

* KLU factors the extracted IP's coupling capacitances about three times faster than the default solver
.options method=gear reltol=1e-4 klu
.control
save {saved}
tran 1n {STOP:.6g} 0 {HELD_STEP:.6g}
{means}
{peaks}
.endc
.end
"""


def cm_error(log, window):
    return commonmode.worst_error([spice.measured(log, f"mean_{window}{index}") for index in range(len(PAIRS))],
                                  blocks.V_CM)


def gate_peak(log):
    return max(spice.measured(log, f"{kind}_peak{k}") for kind in ("vgs", "vgd") for k in range(SWITCHES))


def simulate(conditions, code, case):
    folder = conditions.folder / case
    folder.mkdir(exist_ok=True)
    return spice.run(deck(conditions, code, case), "startup", folder)


def main():
    conditions = spice.Conditions()
    conditions.require_extracted("twinband")
    conditions.use_wires()
    code = codes.for_corner(conditions.process, conditions.temp)

    # the cases run side by side, one ngspice each
    with ThreadPoolExecutor(len(CASES)) as pool:
        logs = dict(zip(CASES, pool.map(lambda case: simulate(conditions, code, case), CASES)))

    errors, peaks = {}, {}
    for case, log in logs.items():
        for window in WINDOWS:
            errors[f"{case}_{window}"] = cm_error(log, window) * 1e3
        peaks[case] = gate_peak(log)
    spice.report("cm_error_mv", commonmode.worst_error(list(errors.values()), 0.0))
    spice.report("vgs_max_v", max(peaks.values()))
    for name, value in errors.items():
        spice.report(f"cm_error_{name}_mv", value)
    for case, value in peaks.items():
        spice.report(f"vgs_max_{case}_v", value)


if __name__ == "__main__":
    spice.bench("startup", main, codes.CodeError, commonmode.CommonModeError)
