"""Writes doc/datasheet.md and its plots from a signoff run's output and the model records."""

import argparse
import csv
import math
import re
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
LIMITS = ROOT / "signoff" / "twinband.limits.toml"
CONFIG = ROOT / "signoff" / "twinband.toml"
# the drawn blocks' own configurations, after the whole filter's
BLOCKS = ("rfcore", "resonator", "dc_block", "bias", "top")
TEMPLATE = ROOT / "doc" / "datasheet.template.md"

# what each bench simulates: the model, drawn blocks extracted, or schematics only
MODEL_BENCHES = {"mc"}
EXTRACTED_BENCHES = {"filter", "switch", "phases", "startup", "image", "lo_pins", "drive", "trim_drawn", "cmfb",
                     "kick", "dc", "dc_block", "bias"}
# the noise bench's switch runs take the extracted core, its resonator noise the schematic's named devices
MIXED_BENCHES = {"noise": "extracted core, schematic resonator"}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class DatasheetError(ValueError):
    pass


def figures(path):
    """The 'name = number' lines of a bench's log; a missing log or one with none raises."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no log {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1).lower()] = float(match.group(2))
            except ValueError:
                raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from None
    if not found:
        raise DatasheetError(f"{path} holds no figures")
    return found


def bench_log(run, config, bench, corner):
    """The log that a bench wrote at one corner of a signoff run."""
    folder = Path(run) / config / "spec" / bench / corner
    for name in ("command.log", "run.log"):
        if (folder / name).is_file():
            return figures(folder / name)
    raise DatasheetError(f"{folder} holds no log")


def rows(values_csv):
    """The judged rows of a run as {(row, corner): value}."""
    path = Path(values_csv)
    if not path.is_file():
        raise DatasheetError(f"no table {path}")
    with open(path, newline="") as handle:
        table = list(csv.DictReader(handle))
    if not table or not {"row", "where", "value"} <= set(table[0]):
        raise DatasheetError(f"{path} is not a table of rows, corners and values")
    result = {}
    for line in table:
        key = (line["row"], line["where"])
        if key in result:
            raise DatasheetError(f"{path}: {line['row']} has two values at {line['where']}")
        try:
            result[key] = float(line["value"])
        except (TypeError, ValueError):
            raise DatasheetError(f"{path}: {line['row']} at {line['where']} is {line['value']!r}") from None
    return result


def limits(*paths):
    """Each [[spec]] row's figure, bounds and unit from the configurations.

    A configuration with corners of its own (the drawn core's) gives its rows those corners.
    """
    found = {}
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        own = [corner["name"] for corner in config.get("corner", [])]
        for spec in config.get("spec", []):
            if own and "corners" not in spec:
                spec = spec | {"corners": own}
            found[spec["name"]] = spec
    if not found:
        raise DatasheetError("the configurations hold no rows")
    return found


def source(spec):
    bench = spec["figure"].split(".")[0]
    if bench in MODEL_BENCHES:
        return "model"
    if spec["name"] == "model_agreement":
        return "model against extracted"
    if bench in MIXED_BENCHES:
        return MIXED_BENCHES[bench]
    return "extracted" if bench in EXTRACTED_BENCHES else "schematic"


def verdict(spec, value):
    if not math.isfinite(value):
        return "not measured"
    low, high = spec.get("min"), spec.get("max")
    if (low is not None and value < low) or (high is not None and value > high):
        return "missed (stretch, gates nothing)" if spec.get("stretch") else "missed"
    return "met"


def bound(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    return " and ".join(parts)


def margin(spec, value):
    """How far inside its limits a value is; the least is the worst, and with no limit the largest value."""
    sides = ([value - spec["min"]] if "min" in spec else []) + ([spec["max"] - value] if "max" in spec else [])
    return min(sides) if sides else -value


def number(value, digits=4):
    return f"{value:.{digits}g}" if math.isfinite(value) else "–"


def rows_table(specs, values, samples):
    """Markdown table: every row, its limit, its figure at each corner, and where it comes from."""
    lines = ["| row | limit | unit | " + " | ".join(CORNERS) + " | from |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, spec in specs.items():
        cells = []
        for corner in CORNERS:
            if spec.get("samples"):
                found = [value for (row, where), value in values.items()
                         if row == name and where.startswith(corner)]
                if corner in spec.get("corners", CORNERS) and found:
                    worst = min(found, key=lambda value: margin(spec, value))
                    cells.append(f"{number(worst)} (worst of {len(found)}) {verdict(spec, worst)}")
                else:
                    cells.append("" if corner not in spec.get("corners", CORNERS) else "not run")
                continue
            value = values.get((name, corner))
            if value is None:
                cells.append("" if corner not in spec.get("corners", CORNERS) else "not run")
            else:
                cells.append(f"{number(value)} {verdict(spec, value)}")
        lines.append(f"| {name} | {bound(spec)} | {spec.get('unit', '')} | " + " | ".join(cells)
                     + f" | {source(spec)} |")
    return "\n".join(lines)


def corner_table(header, names, logs, digits=4):
    """One line per figure, one column per corner, from each corner's log."""
    lines = ["| " + header + " | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for label, key in names:
        cells = []
        for corner in CORNERS:
            if key not in logs[corner]:
                raise DatasheetError(f"the {corner} log has no {key}")
            cells.append(number(logs[corner][key], digits))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def record(path):
    """A records CSV (comment line first) as a dict of columns."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"no record {path}; run make records")
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    table = list(csv.DictReader(lines))
    if not table:
        raise DatasheetError(f"{path} is empty")
    try:
        columns = {key: np.array([float(line[key]) for line in table]) for key in table[0]}
    except (TypeError, ValueError):
        raise DatasheetError(f"{path} holds a value that is not a number") from None
    if not all(np.all(np.isfinite(column)) for column in columns.values()):
        raise DatasheetError(f"{path} holds a value that is not finite")
    return columns


def plots(records, filter_logs, out, run_name):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    note = f"generated by nampath/datasheet.py; model curves from make records\npoints from {run_name}"
    made = []

    def save(figure, axes, name, title, xlabel, ylabel, legend=7, columns=1):
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.set_title(title)
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=legend, ncol=columns)
        figure.text(0.01, 0.01, note, fontsize=6, color="0.4")
        figure.tight_layout(rect=(0, 0.05, 1, 1))
        path = Path(out) / name
        figure.savefig(path, dpi=90)
        plt.close(figure)
        made.append(path)

    # passband: the model's curve, the transistors' points
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        sweep = record(Path(records) / f"suppression_{corner}.csv")
        line, = axes.plot(sweep["frequency_mhz"], sweep["gain_db"], label=f"{corner} model")
        points = [(f, filter_logs[corner][f"gain_{f}_db"]) for f in (1780, 1860, 1900, 1940, 1980)]
        axes.plot(*zip(*points), "o", color=line.get_color(), markersize=4)
    axes.set_xlim(1840, 2000)
    axes.set_ylim(-20, 0)
    save(figure, axes, "datasheet_passband.png", "Passband: model (lines), extracted transistors (points)",
         "frequency (MHz)", "gain against the unfiltered source (dB)")

    # suppression against frequency
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        sweep = record(Path(records) / f"suppression_{corner}.csv")
        axes.plot(sweep["frequency_mhz"], sweep["suppression_db"], label=corner)
    axes.axhline(7, color="0.5", linestyle="--", linewidth=0.8)
    save(figure, axes, "datasheet_suppression.png", "Suppression, model", "frequency (MHz)",
         "suppression against the weaker passband (dB)")

    # compression
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        table = record(Path(records) / f"compression_{corner}.csv")
        wanted = np.minimum(table["gain_1940_db"], table["gain_1980_db"])
        axes.plot(table["blocker_dbm"], wanted - wanted[0], label=corner)
    axes.axhline(-1, color="0.5", linestyle="--", linewidth=0.8)
    save(figure, axes, "datasheet_compression.png", "Blocker compression, model",
         "blocker at 1860 MHz (dBm available)", "change of the weaker passband gain (dB)")

    # tuning
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        table = record(Path(records) / f"tuning_{corner}.csv")
        line, = axes.plot(table["lo_mhz"], -np.minimum(table["gain_low_db"], table["gain_high_db"]),
                          label=f"{corner} loss")
        axes.plot(table["lo_mhz"], table["suppression_tx_db"], "--", color=line.get_color(),
                  label=f"{corner} suppression 100 MHz below the LO")
    save(figure, axes, "datasheet_tuning.png", "LO tuning, code fixed at the corner's entry, model", "LO (MHz)",
         "dB", legend=6, columns=2)
    return made


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="a signoff run's output folder (build/signoff)")
    parser.add_argument("--name", required=True, help="how the datasheet names that run")
    parser.add_argument("--records", default=str(ROOT / "doc" / "records"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    options = parser.parse_args(arguments)
    run = Path(options.run)

    specs = limits(LIMITS, CONFIG, *(ROOT / "signoff" / f"{block}.toml" for block in BLOCKS))
    values = rows(run / "twinband" / "spec" / "values.csv")
    for block in BLOCKS:
        values |= rows(run / block / "spec" / "values.csv")
    filter_logs = {corner: bench_log(run, "twinband", "filter", corner) for corner in CORNERS}
    pin_logs = {corner: bench_log(run, "twinband", "lo_pins", corner) for corner in CORNERS}

    power = corner_table("supply (mW)", [("vdd_lo: phase generator and drivers", "power_lo_mw"),
                                         ("vdd_a: resonators and bias", "power_a_mw"),
                                         ("total, iref included", "power_mw")], filter_logs, 3)
    split = corner_table("loss at 1940 MHz (dB)", [
        ("R_SW", "split_rsw_1940_db"), ("R_sh, resistive part", "split_rsh_1940_db"),
        ("the harmonics' capacitance", "split_harmonics_1940_db"), ("Z_BB and Q", "split_baseband_1940_db"),
        ("C_rf at the carrier", "split_node_1940_db"),
        ("switched circuit and clock edges", "split_switching_1940_db"),
        ("total (loss_1940)", "loss_1940_db")], filter_logs, 3)
    pins = corner_table("LO pin", [("input capacitance, largest pin (pF)", "c_lo_pf"),
                                   ("CMOS buffer power per pin (µW)", "p_buffer_uw")], pin_logs, 3)

    text = TEMPLATE.read_text()
    for key, value in {"run": options.name, "rows": rows_table(specs, values, 40), "power": power,
                       "split": split, "pins": pins}.items():
        text = text.replace("{{" + key + "}}", value)
    if "{{" in text:
        raise DatasheetError("the template has a placeholder that nothing fills")
    header = f"<!-- generated by nampath/datasheet.py from doc/datasheet.template.md and {options.name} -->\n"
    (Path(options.out) / "datasheet.md").write_text(header + text)
    plots(options.records, filter_logs, options.out, options.name)


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}")
