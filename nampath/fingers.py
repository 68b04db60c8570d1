"""Extracted netlist with each transistor's fingers joined into one device, as the schematic has them, the
cap_rfcmim bottom plates' substrate capacitance counted once, shorted dummies dropped and the smallest
couplings taken to ground."""

import re
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# Metal5 to substrate in the kit's Magic extraction rules (default style): area aF/um2, perimeter aF/um,
# and Metal5's enclosure of the MIM
M5_AREA = 7.136e-18
M5_PERIMETER = 27.527e-18
M5_ENCLOSURE = 0.6
# couplings below this go to ground, but those on the RF nets
COUPLING_FLOOR = 1e-16
KEEP = ("rf", "rf_sw")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class FingerError(ValueError):
    pass


def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not found:
        raise FingerError(f"'{text}' is not a number")
    return float(found.group(1)) * UNITS[found.group(2)]


def parse_mos(fields):
    """name, drain, gate, source, body, model and the parameters of one transistor line."""
    if len(fields) < 6:
        raise FingerError(f"a transistor needs four nets and a model: {' '.join(fields)}")
    name, drain, gate, source, body, model = fields[:6]
    parameters = OrderedDict()
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise FingerError(f"'{field}' is no parameter in: {' '.join(fields)}")
        parameters[key.lower()] = value
    for key in ("w", "l", "ad", "as", "pd", "ps"):
        if key not in parameters:
            raise FingerError(f"{name} has no {key}")
    if "m" in parameters or "ng" in parameters:
        raise FingerError(f"{name} is no single finger")
    return name, drain, gate, source, body, model, parameters


def merge(lines):
    """Lines of a flat subcircuit, fingers joined; the order of first appearance is kept.

    Magic writes each finger as a device of its own, which makes a transient many times slower. Fingers
    on the same four nets with the same model and length become one device of the summed width, with ng
    the finger count and the junctions summed. Capacitors between the same two nets are summed.
    """
    devices = OrderedDict()
    capacitors = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) >= 6 and fields[5] in MOS:
            name, drain, gate, source, body, model, parameters = parse_mos(fields)
            # drain and source in a fixed order, their junctions with them
            if source < drain:
                drain, source = source, drain
                parameters["ad"], parameters["as"] = parameters["as"], parameters["ad"]
                parameters["pd"], parameters["ps"] = parameters["ps"], parameters["pd"]
            key = (drain, gate, source, body, model,
                   tuple((k, v) for k, v in parameters.items() if k not in ("w", "ad", "as", "pd", "ps")))
            if key not in devices:
                devices[key] = {"name": name, "count": 0, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
                out.append(("mos", key))
            device = devices[key]
            device["count"] += 1
            for sum_key in ("w", "ad", "as", "pd", "ps"):
                device[sum_key] += number(parameters[sum_key])
        elif fields and fields[0][0] in "Cc":
            if len(fields) != 4:
                raise FingerError(f"a capacitor needs two nets and a value: {line.strip()}")
            nets = tuple(sorted(fields[1:3]))
            if nets not in capacitors:
                capacitors[nets] = [fields[0], 0.0]
                out.append(("cap", nets))
            capacitors[nets][1] += number(fields[3])
        else:
            out.append(("line", line.rstrip("\n")))

    text = []
    for kind, item in out:
        if kind == "line":
            text.append(item)
        elif kind == "cap":
            name, value = capacitors[item]
            text.append(f"{name} {item[0]} {item[1]} {value:.6g}")
        else:
            drain, gate, source, body, model, rest = item
            device = devices[item]
            length = dict(rest)["l"]
            extra = " ".join(f"{k}={v}" for k, v in rest if k != "l")
            text.append(f"{device['name']} {drain} {gate} {source} {body} {model} w={device['w'] * 1e6:.6g}u "
                        f"l={length} ng={device['count']} ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p "
                        f"pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u {extra}".rstrip())
    return text


def plates(lines):
    """Lines with Magic's copy of each cap_rfcmim bottom plate's substrate capacitance taken off.

    The kit's cap_rfcmim model carries its plate-to-substrate network (Cox, Csub, Rsub) between MINUS and
    its substrate terminal, and Magic extracts the same Metal5 plate over the substrate again as a wire
    capacitor between those two nets. The extracted capacitor between the two nets, after fingers are
    joined, is reduced by the plates' Metal5 area and perimeter terms; less than that there raises.
    """
    duplicate = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and "cap_rfcmim" in fields:
            at = fields.index("cap_rfcmim")
            if at != 4:
                raise FingerError(f"a cap_rfcmim needs three nets: {line.strip()}")
            parameters = dict(field.partition("=")[::2] for field in fields[5:])
            try:
                wide = number(parameters["w"]) * 1e6 + 2 * M5_ENCLOSURE
                long = number(parameters["l"]) * 1e6 + 2 * M5_ENCLOSURE
            except KeyError as missing:
                raise FingerError(f"a cap_rfcmim has no {missing}: {line.strip()}") from None
            nets = tuple(sorted(fields[2:4]))
            duplicate[nets] = duplicate.get(nets, 0.0) + wide * long * M5_AREA + 2 * (wide + long) * M5_PERIMETER
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Cc" and len(fields) == 4 and tuple(sorted(fields[1:3])) in duplicate:
            nets = tuple(sorted(fields[1:3]))
            value = number(fields[3]) - duplicate.pop(nets)
            if value < 0:
                raise FingerError(f"{fields[0]} between {nets[0]} and {nets[1]} holds less than the plates' own "
                                  f"{-value + number(fields[3]):.4g} F")
            line = f"{fields[0]} {fields[1]} {fields[2]} {value:.6g}"
        out.append(line)
    if duplicate:
        raise FingerError(f"no extracted capacitor between {' and '.join(next(iter(duplicate)))}")
    return out


def shorted(lines):
    """Lines without the devices whose every terminal is on one net: the dummies, which do nothing."""
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Xx" and len(fields) >= 4:
            model = any(name in fields for name in MOS)
            nets = fields[1:5] if model else fields[1:3] if "cap_cmim" in fields else None
            if nets and len(set(nets)) == 1:
                continue
        out.append(line)
    return out


def thin(lines, threshold=COUPLING_FLOOR, keep=KEEP, ground="vss"):
    """Lines with each coupling capacitor under threshold taken to ground at both ends, summed per net.

    A flat IP holds about two thousand couplings under 0.1 fF, 37 fF in all, which slow each transient
    step by about a third. Couplings to the nets in keep stay as they are, since they carry the LO's
    leakage to the RF node. Each net keeps its whole capacitance.
    """
    grounded = OrderedDict()
    out = []
    for line in lines:
        fields = line.split()
        if fields and fields[0][0] in "Cc" and len(fields) == 4:
            a, b = fields[1:3]
            if ground not in (a, b) and not {a, b} & set(keep) and number(fields[3]) < threshold:
                for net in (a, b):
                    grounded[net] = grounded.get(net, 0.0) + number(fields[3])
                continue
        if fields and fields[0].lower() == ".ends":
            out += [f"Cthin{index} {net} {ground} {value:.6g}" for index, (net, value) in enumerate(grounded.items())]
            grounded = OrderedDict()
        out.append(line)
    return out


def main(source, target):
    with open(source) as handle:
        lines = handle.readlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise FingerError(f"{source} holds no subcircuit")
    merged = thin(plates(merge(shorted(lines))))
    with open(target, "w") as handle:
        handle.write("* post-processed by nampath.fingers from " + source + "\n")
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (FingerError, OSError, TypeError) as error:
        print(f"fingers: {error}", file=sys.stderr)
        sys.exit(1)
