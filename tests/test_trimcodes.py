import pytest

from nampath import codes, trimcodes

TEMPS = [*range(-30, 90, 5), 27]


def centres(scale, temp):
    """A bank whose centre falls 1 MHz a code, and 1 MHz every 20 C of warming."""
    return [scale * (30.0 - code - temp / 20.0) for code in range(16)]


def write_run(folder, die, temp, f0, z20):
    run = folder / f"die_{die}_temp_{float(temp)}"
    run.mkdir(parents=True)
    lines = [f"f0_code{code}_mhz = {value:.6g}" for code, value in enumerate(f0)]
    lines += [f"z20_code{code}_ohm = {value:.6g}" for code, value in enumerate(z20)]
    (run / "command.log").write_text("\n".join(lines) + "\n")


def write_runs(folder, scales=(("a", 1.0), ("b", 1.0))):
    for die, scale in scales:
        for temp in TEMPS:
            f0 = centres(scale, temp)
            write_run(folder, die, temp, f0, [1000.0 - 50.0 * abs(value - 20.0) for value in f0])


def test_production_code_is_the_highest_impedance():
    assert trimcodes.production_code([1.0] * 5 + [9.0] + [1.0] * 10) == 5
    assert trimcodes.production_code([1.0] * 9 + [9.0] + [1.0] * 6) == 9
    assert trimcodes.production_code([2.0, 2.0] + [1.0] * 14) == 0
    with pytest.raises(trimcodes.TrimError):
        trimcodes.production_code([1.0] * 15)


def test_offsets_follow_the_drift(tmp_path):
    write_runs(tmp_path)
    runs = trimcodes.read_runs(tmp_path)
    production = {die: trimcodes.production_code(runs[die][27.0][1]) for die in runs}
    # 30 - code - 27/20 nearest 20: code 9 (20.65) against 10 (18.65)
    assert production == {"a": 9, "b": 9}
    bands = trimcodes.choose_offsets(runs, production)
    assert [band[2] for band in bands] == [2, 1, 1, 0, -1, -1, -2, -3]
    rows = trimcodes.record(runs, production, bands)
    assert all(row[5] for row in rows)


def test_worst_die_sets_the_offset_in_either_order(tmp_path):
    for order in (("a", 1.0), ("b", 1.05)), (("a", 1.05), ("b", 1.0)):
        folder = tmp_path / order[0][0] / str(order[0][1])
        write_runs(folder, order)
        runs = trimcodes.read_runs(folder)
        production = {"a": 9, "b": 9}
        bands = trimcodes.choose_offsets(runs, production)
        worst = max(row[4] for row in trimcodes.record(runs, production, bands))
        assert worst == pytest.approx(1.15, abs=0.2)


def test_misses_are_recorded(tmp_path):
    write_runs(tmp_path)
    runs = trimcodes.read_runs(tmp_path)
    bands = [(low, high, 0) for low, high in zip(trimcodes.BANDS, trimcodes.BANDS[1:])]
    rows = trimcodes.record(runs, {"a": 9, "b": 9}, bands)
    misses = [row for row in rows if not row[5]]
    assert {row[1] for row in misses} == {-30.0, -25.0, -20.0, -15.0, 55.0, 60.0, 65.0, 70.0, 75.0, 80.0, 85.0}


def test_written_tables_read_back(tmp_path):
    write_runs(tmp_path / "runs")
    assert trimcodes.write(tmp_path / "runs", tmp_path / "p.csv", tmp_path / "o.csv", tmp_path / "r.csv")
    assert codes.read_production(tmp_path / "p.csv") == {"a": 9, "b": 9}
    assert codes.lookup("a", 85, tmp_path / "p.csv", tmp_path / "o.csv") == 6
    assert "misses: 0" in (tmp_path / "r.csv").read_text()


def test_garbled_or_missing_runs_fail(tmp_path):
    with pytest.raises(trimcodes.TrimError, match="no runs"):
        trimcodes.read_runs(tmp_path)
    write_run(tmp_path, "a", 27, [20.0] * 16, [1.0] * 16)
    log = tmp_path / "die_a_temp_27.0" / "command.log"
    log.write_text(log.read_text().replace("f0_code3_mhz = 20", "f0_code3_mhz = garbled"))
    with pytest.raises(trimcodes.TrimError, match="code 3"):
        trimcodes.read_runs(tmp_path)


def test_no_run_at_production_temperature_fails(tmp_path):
    write_run(tmp_path, "a", 25, [20.0] * 16, [1.0] * 16)
    with pytest.raises(trimcodes.TrimError, match="27"):
        trimcodes.write(tmp_path, tmp_path / "p.csv", tmp_path / "o.csv", tmp_path / "r.csv")
