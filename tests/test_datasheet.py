from pathlib import Path

import pytest

from nampath import datasheet, records

CASES = Path(__file__).parent / "cases"
CORNERS = datasheet.CORNERS

LOSS = {"name": "loss_1940", "figure": "filter.loss_1940_db", "max": 3.5, "unit": "dB"}
SUPP = {"name": "supp_1860", "figure": "filter.supp_1860_db", "min": 7, "unit": "dB"}
CENTRE = {"name": "centre_trim", "figure": "trim.f0_mhz", "min": 18.5, "max": 21.5, "unit": "MHz"}
POWER = {"name": "power", "figure": "filter.power_mw", "max": 24, "corners": ["tt"], "unit": "mW"}
KICK = {"name": "kick", "figure": "kick.decay_db", "min": 20, "stretch": True, "unit": "dB"}
MC_LOSS = {"name": "mismatch_loss", "figure": "mc.loss_db", "max": 4.0, "samples": 3, "corners": ["ss_hot"],
           "unit": "dB"}
MC_SUPP = {"name": "mismatch_supp", "figure": "mc.supp_1860_db", "min": 6, "samples": 3, "corners": ["ss_hot"],
           "unit": "dB"}


def cells(table, name):
    """A row of a markdown table by its first cell, as {column: text}."""
    for line in table.splitlines():
        parts = [part.strip() for part in line.strip().strip("|").split("|")]
        if parts[0] == name:
            return dict(zip(["limit", "unit", *CORNERS, "from"], parts[1:]))
    raise AssertionError(f"no row {name}")


def samples(name, numbers, corner="ss_hot"):
    return {(name, f"{corner} sample {k + 1}"): value for k, value in enumerate(numbers)}


# known answers

def test_figures_of_a_log():
    assert datasheet.figures(CASES / "datasheet_filter.log") == {
        "loss_1940_db": 2.134, "loss_1980_db": 2.5, "supp_1860_db": -7.25, "power_mw": 12.0, "model_err_db": 0.031}


def test_bench_log_takes_command_or_run_log(tmp_path):
    folder = tmp_path / "twinband" / "spec" / "filter" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("loss_1940_db = 3.1\n")
    assert datasheet.bench_log(tmp_path, "twinband", "filter", "ss_hot") == {"loss_1940_db": 3.1}
    (folder / "command.log").write_text("loss_1940_db = 2.9\n")
    assert datasheet.bench_log(tmp_path, "twinband", "filter", "ss_hot") == {"loss_1940_db": 2.9}


def test_rows_of_a_values_table():
    assert datasheet.rows(CASES / "datasheet_values.csv") == {
        ("loss_1940", "tt"): 2.134, ("loss_1940", "ss_hot"): 3.61, ("supp_1860", "tt"): -0.25,
        ("mismatch_loss", "ss_hot sample 1"): 3.2, ("mismatch_loss", "ss_hot sample 2"): 3.9}


def test_limits_of_the_configurations():
    specs = datasheet.limits(datasheet.LIMITS, datasheet.CONFIG, datasheet.ROOT / "signoff" / "rfcore.toml")
    assert specs["loss_1940"]["max"] == 3.5 and "min" not in specs["loss_1940"]
    assert specs["supp_1860"]["min"] == 7 and "max" not in specs["supp_1860"]
    assert "gate_centres" in specs
    # the drawn core's configuration has three corners of its own
    assert specs["gate_centres"]["corners"] == ["tt", "ss_hot", "ff_cold"]
    assert specs["loss_1940"]["corners"] == list(datasheet.CORNERS)


def test_source_of_each_kind_of_row():
    assert datasheet.source(MC_LOSS) == "model"
    assert datasheet.source({"name": "model_agreement", "figure": "filter.model_err_db"}) == "model against extracted"
    assert datasheet.source(LOSS) == "extracted"
    assert datasheet.source(CENTRE) == "schematic"
    assert datasheet.source({"name": "centre_trim_drawn", "figure": "trim_drawn.f0_mhz"}) == "extracted"
    assert datasheet.source({"name": "noise_figure", "figure": "noise.nf_db"}) == "extracted core, schematic resonator"


def test_verdict_on_each_side_of_the_limits():
    assert datasheet.verdict(LOSS, 3.4) == "met"
    assert datasheet.verdict(LOSS, 3.5) == "met"
    assert datasheet.verdict(LOSS, 3.6) == "missed"
    assert datasheet.verdict(SUPP, 7.1) == "met"
    assert datasheet.verdict(SUPP, 6.9) == "missed"
    # a negative suppression misses a positive minimum
    assert datasheet.verdict(SUPP, -7.1) == "missed"
    assert datasheet.verdict(CENTRE, 18.4) == "missed"
    assert datasheet.verdict(CENTRE, 21.6) == "missed"
    assert datasheet.verdict(CENTRE, 20.0) == "met"
    assert datasheet.verdict(KICK, 15.0) == "missed (stretch, gates nothing)"
    assert datasheet.verdict(KICK, 25.0) == "met"
    assert datasheet.verdict(LOSS, float("nan")) == "not measured"


def test_bound_text():
    assert datasheet.bound(LOSS) == "≤ 3.5"
    assert datasheet.bound(SUPP) == "≥ 7"
    assert datasheet.bound(CENTRE) == "≥ 18.5 and ≤ 21.5"


def test_rows_table_gives_each_corner_its_own_value():
    values = {("loss_1940", "tt"): 2.134, ("loss_1940", "ss_hot"): 3.61, ("loss_1940", "ff_cold"): 3.5,
              ("power", "tt"): 19.87, ("kick", "tt"): 15.0, ("supp_1860", "tt"): float("nan")}
    table = datasheet.rows_table({"loss_1940": LOSS, "power": POWER, "kick": KICK, "supp_1860": SUPP}, values, 40)
    assert table.splitlines()[0] == "| row | limit | unit | tt | ss_hot | ss_cold | ff_cold | from |"
    assert cells(table, "loss_1940") == {"limit": "≤ 3.5", "unit": "dB", "tt": "2.134 met", "ss_hot": "3.61 missed",
                                         "ss_cold": "not run", "ff_cold": "3.5 met", "from": "extracted"}
    assert cells(table, "power") == {"limit": "≤ 24", "unit": "mW", "tt": "19.87 met", "ss_hot": "", "ss_cold": "",
                                     "ff_cold": "", "from": "extracted"}
    assert cells(table, "kick")["tt"] == "15 missed (stretch, gates nothing)"
    assert cells(table, "supp_1860")["tt"] == "– not measured"


def test_rows_table_takes_the_worst_sample_in_both_orders():
    for order in (1, -1):
        values = samples("mismatch_loss", [3.2, 4.25, 2.0][::order]) | samples("mismatch_supp", [6.5, 5.25, 8.0][::order])
        table = datasheet.rows_table({"mismatch_loss": MC_LOSS, "mismatch_supp": MC_SUPP}, values, 3)
        assert cells(table, "mismatch_loss")["ss_hot"] == "4.25 (worst of 3) missed"
        assert cells(table, "mismatch_supp")["ss_hot"] == "5.25 (worst of 3) missed"
        assert cells(table, "mismatch_loss")["tt"] == ""
        assert cells(table, "mismatch_supp")["from"] == "model"
    # no samples at the row's own corner
    assert cells(datasheet.rows_table({"mismatch_loss": MC_LOSS}, {}, 3), "mismatch_loss")["ss_hot"] == "not run"


def test_rows_table_takes_the_sample_nearest_either_limit_in_both_orders():
    spec = dict(CENTRE, samples=3, corners=["ss_hot"])
    for numbers, worst in (([18.6, 20.0, 21.9], "21.9 (worst of 3) missed"), ([18.2, 20.0, 21.4], "18.2 (worst of 3) missed"),
                           ([19.0, 20.0, 21.4], "21.4 (worst of 3) met")):
        for order in (1, -1):
            table = datasheet.rows_table({"centre_trim": spec}, samples("centre_trim", numbers[::order]), 3)
            assert cells(table, "centre_trim")["ss_hot"] == worst


def test_rows_table_keeps_samples_to_their_corner():
    spec = dict(MC_SUPP, corners=list(CORNERS))
    values = samples("mismatch_supp", [6.5, 7.0], "ss_hot") | samples("mismatch_supp", [9.0, 5.5, 8.0], "ss_cold")
    row = cells(datasheet.rows_table({"mismatch_supp": spec}, values, 3), "mismatch_supp")
    assert row["ss_hot"] == "6.5 (worst of 2) met"
    assert row["ss_cold"] == "5.5 (worst of 3) missed"
    assert row["tt"] == "not run" and row["ff_cold"] == "not run"


def test_corner_table_puts_each_log_under_its_corner():
    logs = {corner: {"power_mw": 20.0 + 0.1111 * k, "power_a_mw": 5.0 - k} for k, corner in enumerate(CORNERS)}
    table = datasheet.corner_table("supply (mW)", [("total", "power_mw"), ("vdd_a", "power_a_mw")], logs, 3)
    assert table.splitlines() == ["| supply (mW) | tt | ss_hot | ss_cold | ff_cold |", "|---|---|---|---|---|",
                                  "| total | 20 | 20.1 | 20.2 | 20.3 |", "| vdd_a | 5 | 4 | 3 | 2 |"]


def test_record_skips_its_comment_line():
    table = datasheet.record(CASES / "datasheet_record.csv")
    assert list(table) == ["lo_mhz", "gain_low_db", "gain_high_db", "suppression_tx_db"]
    assert table["lo_mhz"] == pytest.approx([1930, 1940, 1950])
    assert table["gain_low_db"] == pytest.approx([-2.5, -2.25, -2.0])
    assert table["suppression_tx_db"] == pytest.approx([8.1, 8.4, 8.9])


# whole datasheet on a small run

def gain(f_mhz, corner):
    return -2.0 - abs(f_mhz - 1960) / 20 - CORNERS.index(corner) * 0.1


def signoff_run(folder):
    """The logs and values that main reads, each corner a little apart, and the model records."""
    run, kept = folder / "run", folder / "records"
    kept.mkdir(parents=True)
    names = ["power_lo_mw", "power_a_mw", "power_mw", "split_rsw_1940_db", "split_rsh_1940_db",
             "split_harmonics_1940_db", "split_baseband_1940_db", "split_node_1940_db", "split_switching_1940_db",
             "loss_1940_db"]
    for k, corner in enumerate(CORNERS):
        lines = [f"{name} = {index + 1 + k / 10:g}" for index, name in enumerate(names)]
        lines += [f"gain_{f}_db = {gain(f, corner):g}" for f in (1780, 1860, 1900, 1940, 1980)]
        for bench, text in (("filter", lines), ("lo_pins", [f"c_lo_pf = {0.1 + k / 100:g}", f"p_buffer_uw = {80 + k}"])):
            (run / "twinband" / "spec" / bench / corner).mkdir(parents=True)
            (run / "twinband" / "spec" / bench / corner / "command.log").write_text("\n".join(text) + "\n")
        sweep = range(1700, 2101, 10)
        records.write(kept / f"suppression_{corner}.csv", ["frequency_mhz", "gain_db", "suppression_db"],
                      [[f, gain(f, corner), gain(1940, corner) - gain(f, corner)] for f in sweep], corner)
        records.write(kept / f"compression_{corner}.csv", ["blocker_dbm", "gain_1940_db", "gain_1980_db", "gain_1860_db"],
                      [[p, -2 - max(p, 0) / 4, -2.1 - max(p, 0) / 4, -9] for p in range(-30, 11, 2)], corner)
        records.write(kept / f"tuning_{corner}.csv", ["lo_mhz", "gain_low_db", "gain_high_db", "suppression_tx_db"],
                      [[lo, -2.2, -2.3, 8.0] for lo in range(1930, 1991, 10)], corner)
    (run / "twinband" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nloss_1940,tt,2.134,dB,layout\n")
    for block in datasheet.BLOCKS:
        (run / block / "spec").mkdir(parents=True)
        (run / block / "spec" / "values.csv").write_text(f"row,where,value,unit,netlist\n{block}_row,tt,1,mV,layout\n")
    (run / "rfcore" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ngate_centres,ff_cold,2.5,ps,layout\n")
    return run, kept


def test_main_writes_the_datasheet_and_its_plots(tmp_path):
    run, kept = signoff_run(tmp_path)
    datasheet.main(["--run", str(run), "--name", "the test run", "--records", str(kept), "--out", str(tmp_path)])
    text = (tmp_path / "datasheet.md").read_text()
    assert text.startswith("<!-- generated by nampath/datasheet.py") and "{{" not in text
    assert "from the test run" in text
    assert cells(text, "loss_1940")["tt"] == "2.134 met"
    assert cells(text, "gate_centres")["ff_cold"] == "2.5 missed"
    assert "| total, iref included | 3 | 3.1 | 3.2 | 3.3 |" in text
    assert "| CMOS buffer power per pin (µW) | 80 | 81 | 82 | 83 |" in text
    for name in ("passband", "suppression", "compression", "tuning"):
        assert (tmp_path / f"datasheet_{name}.png").stat().st_size > 1000


# garbled input

def test_missing_or_empty_log_raises(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="no log"):
        datasheet.figures(tmp_path / "command.log")
    (tmp_path / "command.log").write_text("filter bench failed: no crossing\nloss_1940_db = \n")
    with pytest.raises(datasheet.DatasheetError, match="no figures"):
        datasheet.figures(tmp_path / "command.log")
    with pytest.raises(datasheet.DatasheetError, match="no log"):
        datasheet.bench_log(tmp_path, "twinband", "filter", "tt")


def test_garbled_figure_raises(tmp_path):
    for number in ("1.2.3", "-", "2e"):
        (tmp_path / "command.log").write_text(f"loss_1940_db = 2.1\nloss_1980_db = {number}\n")
        with pytest.raises(datasheet.DatasheetError):
            datasheet.figures(tmp_path / "command.log")


def test_garbled_values_table_raises(tmp_path):
    good = (CASES / "datasheet_values.csv").read_text()
    path = tmp_path / "values.csv"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.rows(path)
    for text in (good.replace("row,where", "row,corner"), good.replace("3.61", "3.61 dB"),
                 good.replace("3.61,dB,layout", ""), good.replace(",3.61,dB,layout", ""),
                 good.splitlines()[0] + "\n", ""):
        path.write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.rows(path)


def test_two_values_for_one_row_and_corner_raise_in_both_orders(tmp_path):
    # a dict keeps the last, which need not be the worst
    path = tmp_path / "values.csv"
    for first, second in (("2.134", "3.9"), ("3.9", "2.134")):
        path.write_text(f"row,where,value,unit,netlist\nloss_1940,tt,{first},dB,layout\nloss_1940,tt,{second},dB,layout\n")
        with pytest.raises(datasheet.DatasheetError, match="loss_1940"):
            datasheet.rows(path)


def test_missing_figure_in_a_corner_log_raises():
    logs = {corner: {"power_mw": 20.0} for corner in CORNERS}
    del logs["ss_cold"]["power_mw"]
    with pytest.raises(datasheet.DatasheetError, match="ss_cold"):
        datasheet.corner_table("supply (mW)", [("total", "power_mw")], logs)


def test_garbled_record_raises(tmp_path):
    good = (CASES / "datasheet_record.csv").read_text()
    path = tmp_path / "tuning.csv"
    with pytest.raises(datasheet.DatasheetError, match="make records"):
        datasheet.record(path)
    for text in (good.replace("-2.250", "-2.25x"), good.replace("-2.250", "nan"), good.replace("-2.250", "-inf"),
                 good.replace(",8.400", ""),
                 "\n".join(good.splitlines()[:2]) + "\n"):
        path.write_text(text)
        with pytest.raises(datasheet.DatasheetError):
            datasheet.record(path)


def test_configurations_without_rows_raise(tmp_path):
    (tmp_path / "empty.toml").write_text('kind = "models"\n')
    with pytest.raises(datasheet.DatasheetError):
        datasheet.limits(tmp_path / "empty.toml")


def test_unfilled_placeholder_raises(tmp_path, monkeypatch):
    run, kept = signoff_run(tmp_path)
    template = tmp_path / "template.md"
    template.write_text("# datasheet\n\n{{run}}\n\n{{rows}}\n\n{{noise}}\n")
    monkeypatch.setattr(datasheet, "TEMPLATE", template)
    with pytest.raises(datasheet.DatasheetError, match="placeholder"):
        datasheet.main(["--run", str(run), "--name", "x", "--records", str(kept), "--out", str(tmp_path)])
    assert not (tmp_path / "datasheet.md").exists()


def test_run_missing_a_corner_log_raises(tmp_path):
    run, kept = signoff_run(tmp_path)
    (run / "twinband" / "spec" / "lo_pins" / "ff_cold" / "command.log").unlink()
    with pytest.raises(datasheet.DatasheetError, match="ff_cold"):
        datasheet.main(["--run", str(run), "--name", "x", "--records", str(kept), "--out", str(tmp_path)])
