"""Noise figure estimated from .noise on the time-averaged linear equivalent of the filter."""

import math
import re
from dataclasses import dataclass

import numpy as np

from nampath import filter as figures
from nampath import zin

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
# IEEE source temperature
T_REFERENCE = 290.0

ENTRY = re.compile(r"(?m)^[ \t]*onoise_(\S.*?)[ \t]*=[ \t]*(\S+)[ \t]*$")
SOLVER = re.compile(r"(?m)^\s*Using (.+?) as Direct Linear Solver")
TEMPERATURE = re.compile(r"(?m)^\s*Doing analysis at TEMP = (\S+)")
TOTAL = "spectrum"
# r3_cmc inside rppd, rhigh, rsil
POLY = re.compile(r"(^|\.)xr[^.]*\.nr1$")

MECHANISMS = {
    "channel": ("idid", "ididedge"),
    "induced_gate": ("igig",),
    "flicker": ("flicker", "1overf", "body 1/f noise"),
    "resistor": ("thermal", "body thermal noise", "end 1 resistance thermal noise", "end 2 resistance thermal noise"),
}


class NoiseError(ValueError):
    pass


@dataclass
class Spectrum:
    """Output noise density of one .noise point, in V/sqrt(Hz): the total, each device, each device's sources."""

    total: float
    devices: dict
    parts: dict

    def power_share(self, density):
        if not self.total > 0:
            raise NoiseError("the output noise is zero, so it has no shares")
        return density ** 2 / self.total ** 2


def spectrum(log, tolerance=1e-3):
    """The 'print all' of one .noise point at one frequency, checked: devices and sources add up in power."""
    entries = []
    for name, text in ENTRY.findall(log):
        try:
            value = float(text)
        except ValueError:
            raise NoiseError(f"onoise_{name} = {text} is not a number") from None
        if not (math.isfinite(value) and value >= 0):
            raise NoiseError(f"onoise_{name} is {text}")
        entries.append((name, value))
    totals = [value for name, value in entries if name == TOTAL]
    if len(totals) != 1:
        raise NoiseError(f"expected one onoise_{TOTAL} in the log, found {len(totals)}")
    total = totals[0]

    # sources: device name, underscore, more
    names = {name for name, _ in entries if name != TOTAL}
    devices, parts = {}, {}
    for name, value in entries:
        if name == TOTAL:
            continue
        owners = [other for other in names if name.startswith(other + "_")]
        if owners:
            owner = max(owners, key=len)
            parts.setdefault(owner, []).append((name[len(owner) + 1:], value))
        elif name in devices:
            raise NoiseError(f"two values for onoise_{name}: the log holds more than one noise point")
        else:
            devices[name] = value
    if not devices:
        raise NoiseError("the log names no noise contributor")

    if not math.isclose(sum(value ** 2 for value in devices.values()), total ** 2, rel_tol=tolerance):
        raise NoiseError(f"the contributors do not add up to onoise_{TOTAL} = {total:.4g}")
    for device, sources in parts.items():
        if device not in devices:
            raise NoiseError(f"sources of {device} without its total")
        if not math.isclose(sum(value ** 2 for _, value in sources), devices[device] ** 2, rel_tol=tolerance):
            raise NoiseError(f"the sources of {device} do not add up to its total")
    return Spectrum(total=total, devices=devices, parts=parts)


def instance(device):
    """A device's instance path, without the type letter that ngspice puts before a subcircuit's devices."""
    return re.sub(r"^[a-z]\.", "", device)


def shares(result, groups):
    """Share of the output noise power from each group; groups maps a label to instance-path prefixes, the first
    that matches wins, and the rest is other."""
    share = {label: 0.0 for label in groups}
    share["other"] = 0.0
    for device, density in result.devices.items():
        path = instance(device)
        label = next((label for label, prefixes in groups.items() if path.startswith(tuple(prefixes))), "other")
        share[label] += result.power_share(density)
    return share


def mechanisms(result):
    """Share of the output noise power from each kind of source, over all devices."""
    share = {label: 0.0 for label in MECHANISMS}
    share["other"] = 0.0
    for device, density in result.devices.items():
        for source, value in result.parts.get(device, [("", density)]):
            label = next((label for label, names in MECHANISMS.items() if source in names), "other")
            share[label] += result.power_share(value)
    return share


def poly_resistors(result, prefix="", required=()):
    """Output noise of each poly resistor under prefix; none found, a required one missing, or one silent in thermal
    noise raises."""
    found = {name: value for name, value in result.devices.items() if name.startswith(prefix) and POLY.search(name)}
    missing = [name for name in required if name not in found]
    if not found or missing:
        raise NoiseError(f"no noise entry for the poly resistors {', '.join(missing) or '(none found)'}")
    for name, value in found.items():
        thermal = [density for source, density in result.parts.get(name, []) if "thermal" in source]
        if not (value > 0 and thermal and max(thermal) > 0):
            raise NoiseError(f"poly resistor {name} makes no thermal noise in .noise")
    return found


def require_sparse(log):
    """Every analysis in the log ran on the sparse solver; KLU breaks .noise."""
    solvers = SOLVER.findall(log)
    if not solvers:
        raise NoiseError("the log does not say which linear solver ran")
    others = sorted({solver for solver in solvers if not solver.upper().startswith("SPARSE")})
    if others:
        raise NoiseError(f"an analysis ran on {', '.join(others)}, not the sparse solver")
    return len(solvers)


def analysis_temperature(log):
    """The one temperature, in C, at which the log's analyses ran."""
    found = set()
    for text in TEMPERATURE.findall(log):
        try:
            found.add(float(text))
        except ValueError:
            raise NoiseError(f"analysis temperature {text} is not a number") from None
    if len(found) != 1:
        raise NoiseError(f"expected one analysis temperature in the log, found {sorted(found)}")
    return found.pop()


def excess_factor(density, resistance, temp_c):
    """S_v over the thermal noise of the port's own resistance, 4 k T Re Z."""
    if not (math.isfinite(density) and density > 0):
        raise NoiseError(f"noise density {density} V/sqrt(Hz) is not positive")
    if not (math.isfinite(resistance) and resistance > 0):
        raise NoiseError(f"the port's resistance {resistance} ohm is not positive")
    kelvin = temp_c + KELVIN
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise NoiseError(f"temperature {temp_c} C is below absolute zero")
    return density ** 2 / (4 * BOLTZMANN * kelvin * resistance)


def noise_figure_db(result, source):
    """10 log10 of the total output noise over the part from the source."""
    if source not in result.devices:
        raise NoiseError(f"the log has no noise from the source {source}")
    part = result.devices[source]
    if not part > 0:
        raise NoiseError(f"the source {source} makes no noise")
    if part > result.total * (1 + 1e-6):
        raise NoiseError(f"the source's noise {part:.4g} exceeds the total {result.total:.4g}")
    return 10 * math.log10(result.total ** 2 / part ** 2)


def worst(values):
    """The key and value of the largest figure."""
    if not values:
        raise NoiseError("no figures to choose from")
    if not all(math.isfinite(value) for value in values.values()):
        raise NoiseError(f"a figure is not a number: {values}")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


# elements exact at one frequency

def noise_setting(kelvin, circuit_kelvin):
    """A resistor's noise: noiseless for None or 0 K, else dtemp from the circuit's temperature."""
    if kelvin is None or kelvin == 0:
        return "noisy=0"
    if not (math.isfinite(kelvin) and kelvin > 0 and math.isfinite(circuit_kelvin) and circuit_kelvin > 0):
        raise NoiseError(f"noise temperature {kelvin} K or circuit temperature {circuit_kelvin} K is not usable")
    return f"dtemp={kelvin - circuit_kelvin:.9g}"


def omega(frequency):
    if not (math.isfinite(frequency) and frequency > 0):
        raise NoiseError(f"frequency {frequency} Hz is not positive")
    return 2 * math.pi * frequency


def series(name, a, b, impedance, frequency, kelvin, circuit_kelvin):
    """R + jX from a to b: a resistor at kelvin, then an inductor or a capacitor; zero is a short."""
    z = complex(impedance)
    w = omega(frequency)
    if not np.isfinite(z) or z.real < 0:
        raise NoiseError(f"{name}: {z} ohm is not a passive series impedance")
    lines = []
    node = a
    if z.real > 0:
        node = b if z.imag == 0 else f"{name}_mid"
        lines.append(f"r{name} {a} {node} {z.real:.9g} {noise_setting(kelvin, circuit_kelvin)}")
    if z.imag > 0:
        lines.append(f"l{name} {node} {b} {z.imag / w:.9g}")
    elif z.imag < 0:
        lines.append(f"c{name} {node} {b} {-1 / (w * z.imag):.9g}")
    elif z.real == 0:
        lines.append(f"v{name} {a} {b} 0")
    return lines


def shunt(name, a, b, admittance, frequency, kelvin, circuit_kelvin):
    """G + jB from a to b: a resistor at kelvin beside a capacitor or an inductor; zero is open."""
    y = complex(admittance)
    w = omega(frequency)
    if not np.isfinite(y) or y.real < 0:
        raise NoiseError(f"{name}: {y} S is not a passive shunt admittance")
    lines = []
    if y.real > 0:
        lines.append(f"r{name} {a} {b} {1 / y.real:.9g} {noise_setting(kelvin, circuit_kelvin)}")
    if y.imag > 0:
        lines.append(f"c{name} {a} {b} {y.imag / w:.9g}")
    elif y.imag < 0:
        lines.append(f"l{name} {a} {b} {-1 / (w * y.imag):.9g}")
    return lines


def shunt_temperature(frequency, f_lo, equation, circuit_kelvin, source=figures.R_SOURCE, load=figures.R_LOAD,
                      source_kelvin=T_REFERENCE, harmonics=zin.HARMONICS):
    """Noise temperature of R_sh, harmonic by harmonic.

    Harmonic n sees R_SW + Z_ext(f - f_LO + n f_LO). Of its real part, R_SW and the DC block's and plate's loss are at
    the circuit's temperature, the source's share at the source's, and the LNA load's share is noiseless.
    """
    if not math.isclose(zin.parallel(source, load), equation.r_th, rel_tol=1e-9):
        raise NoiseError(f"source {source} ohm and load {load} ohm do not make R_th = {equation.r_th} ohm")
    n = zin.orders(harmonics)
    frequencies = np.abs(frequency - f_lo + n * f_lo)
    z_ext = zin.external(equation, frequencies)
    w = 2 * np.pi * frequencies
    side = 1 / (1 / equation.r_th + 1j * w * equation.c_load + zin.evaluate(equation.y_plate, frequencies))
    transfer = side / (1 + (side + zin.evaluate(equation.z_dc, frequencies)) * 1j * w * equation.c_rf)
    r_source = np.abs(transfer) ** 2 / source
    r_load = np.abs(transfer) ** 2 / load
    rest = z_ext.real - r_source - r_load

    branch = equation.r_sw + z_ext
    if np.any(branch.real <= 0):
        raise NoiseError("a harmonic sees no resistance")
    conductance = branch.real / np.abs(branch) ** 2 / n ** 2
    heat = conductance * (equation.r_sw * circuit_kelvin + r_source * source_kelvin + rest * circuit_kelvin) / branch.real

    # DC block slightly active far out
    negative = np.sum(conductance * np.minimum(rest, 0.0) * circuit_kelvin / branch.real)
    if -negative > 1e-3 * np.sum(heat):
        raise NoiseError("the source and the load account for more than the real part of Z_ext")

    # far harmonics, as in zin
    far = equation.far
    if equation.r_sw + far == 0:
        raise NoiseError("the far harmonics see no resistance")
    far_conductance = (math.pi ** 2 / 8 - 1 - np.sum(1.0 / n ** 2)) / (equation.r_sw + far)
    far_heat = far_conductance * (equation.r_sw * circuit_kelvin + far ** 2 / source * source_kelvin) / (equation.r_sw + far)

    total = np.sum(conductance) + far_conductance
    expected = (1 / zin.harmonic_shunt(np.array([frequency]), f_lo, equation, harmonics)[0]).real
    if not math.isclose(total, expected, rel_tol=1e-9):
        raise NoiseError(f"the harmonics' conductance {total:.6g} S is not zin's {expected:.6g} S")
    return float((np.sum(heat) + far_heat) / total)


@dataclass
class Equivalent:
    lines: list
    r_sh: complex
    t_sh: float
    z_resonator: complex
    z_common: complex
    z_dc: complex
    y_plate: complex


def equivalent(frequency, f_lo, equation, excess, circuit_kelvin, harmonics=zin.HARMONICS):
    """The shunt at rf as elements at one frequency: C_dc, C_rf, R_SW, common mode, 0.203 Z_BB(f - f_LO) || R_sh.

    The resonator's resistor is at excess times the circuit's temperature.
    """
    if not (math.isfinite(excess) and excess >= 1):
        raise NoiseError(f"excess noise factor {excess} is below 1")
    f = zin.check(np.array([frequency]), f_lo)[0]
    r_sh = complex(zin.harmonic_shunt(np.array([f]), f_lo, equation, harmonics)[0])
    z_resonator = zin.weight(1) * complex(zin.evaluate(equation.z_bb, f - f_lo))
    z_common = complex(zin.weight(0) * zin.evaluate(equation.z_cm, f)
                       + zin.weight(2) * zin.evaluate(equation.z_cm, f - 2 * f_lo))
    z_dc = complex(zin.evaluate(equation.z_dc, f))
    y_plate = complex(zin.evaluate(equation.y_plate, f))
    t_sh = shunt_temperature(f, f_lo, equation, circuit_kelvin, harmonics=harmonics)
    t = circuit_kelvin

    lines = [*shunt("plate", "rf", "0", y_plate, f, t, t),
             *series("dc", "rf", "rf_sw", z_dc, f, t, t)]
    if equation.c_rf > 0:
        lines.append(f"crf rf_sw 0 {equation.c_rf:.9g}")
    lines += [*series("sw", "rf_sw", "sw", equation.r_sw, f, t, t),
              *series("cm", "sw", "bb", z_common, f, t, t),
              *shunt("res", "bb", "0", 1 / z_resonator, f, excess * t, t),
              *shunt("sh", "bb", "0", 1 / r_sh, f, t_sh, t)]
    return Equivalent(lines=lines, r_sh=r_sh, t_sh=t_sh, z_resonator=z_resonator, z_common=z_common, z_dc=z_dc,
                      y_plate=y_plate)


def rf_deck(frequency, lines, circuit_kelvin, preamble=""):
    """Source at the reference temperature, noiseless LNA load, the given elements at rf: .ac, then .noise at v(rf)."""
    f = f"{frequency:.9g}"
    body = "\n".join(lines)
    return f"""* time-averaged linear equivalent at {frequency / 1e6:.6g} MHz
{preamble}
.options sparse

vsource source 0 dc 0 ac 1
rsource source rf {figures.R_SOURCE:.9g} {noise_setting(T_REFERENCE, circuit_kelvin)}
* a two-port's noise figure leaves out the load's own noise
rload rf 0 {figures.R_LOAD:.9g} noisy=0
cload rf 0 {figures.C_LOAD:.9g}

{body}

.control
ac lin 1 {f} {f}
let gain_re = real(v(rf))
let gain_im = imag(v(rf))
print gain_re gain_im
noise v(rf) vsource lin 1 {f} {f} 1
print all
.endc
.end
"""


def loss_db(gain, frequency):
    """Loss at rf against the source driving the load directly, from v(rf) per volt of source."""
    gain = complex(gain)
    if not (np.isfinite(gain) and gain != 0):
        raise NoiseError(f"gain {gain} is not usable")
    return float(-20 * np.log10(abs(gain / figures.reference(frequency))))
