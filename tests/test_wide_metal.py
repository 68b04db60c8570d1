import klayout.db as kdb
import pytest

from nampath import wide_metal

DBU = 0.001


def region(*boxes):
    """TopMetal2 from boxes in um."""
    shapes = kdb.Region()
    for x0, y0, x1, y1 in boxes:
        shapes.insert(kdb.Box(round(x0 / DBU), round(y0 / DBU), round(x1 / DBU), round(y1 / DBU)))
    return shapes


def found(*boxes):
    return wide_metal.violations(region(*boxes), DBU)


def test_two_wide_lines_close_over_a_long_run():
    (item,) = found((0, 0, 6.5, 60), (8.5, 0, 15, 60))
    assert (item.x, item.y) == pytest.approx((7.5, 30.0))
    assert item.run == pytest.approx(60.0)
    assert item.space == pytest.approx(2.0)


def test_lines_of_the_limit_width_are_not_wide():
    assert found((0, 0, 5.0, 60), (7.0, 0, 12.0, 60)) == []
    assert len(found((0, 0, 5.1, 60), (7.1, 0, 12.2, 60))) == 1


@pytest.mark.parametrize("length, count", [(50.0, 0), (50.5, 1), (26.0, 0), (100.0, 1)])
def test_run_limit(length, count):
    assert len(found((0, 0, 6.5, length), (8.5, 0, 15, length))) == count


@pytest.mark.parametrize("gap, count", [(5.0, 0), (4.9, 1), (2.6, 1), (7.0, 0)])
def test_space_limit(gap, count):
    assert len(found((0, 0, 6.5, 60), (6.5 + gap, 0, 13 + gap, 60))) == count


@pytest.mark.parametrize("boxes", [((0, 0, 12, 80), (14, 0, 17, 80)), ((0, 0, 3, 80), (5, 0, 17, 80))])
def test_wide_beside_narrow_in_either_order(boxes):
    (item,) = found(*boxes)
    assert item.run == pytest.approx(80.0)
    assert item.space == pytest.approx(2.0)


def test_only_the_facing_part_counts():
    (item,) = found((0, 0, 6.5, 100), (8.5, 30, 15, 90))
    assert item.run == pytest.approx(60.0)
    assert found((0, 0, 6.5, 100), (8.5, 60, 15, 140)) == []


def test_run_along_two_neighbours_adds_up():
    (item,) = found((0, 0, 16, 60), (18, 0, 24, 30), (20, 30, 26, 60))
    assert item.run == pytest.approx(60.0)
    assert item.space == pytest.approx(2.0)


def test_narrow_lines_never_count():
    assert found((0, 0, 4, 200), (6, 0, 10, 200)) == []


def test_notch_of_one_wide_line():
    # a U whose arms stand 2 um apart
    (item,) = found((0, 0, 6.5, 70), (8.5, 0, 15, 70), (0, -8, 15, 0))
    assert item.run == pytest.approx(70.0)


def test_edge_that_is_not_manhattan_fails():
    shapes = kdb.Region(kdb.Polygon([kdb.Point(0, 0), kdb.Point(0, 60000), kdb.Point(6500, 70000),
                                     kdb.Point(6500, 0)]))
    shapes.insert(kdb.Box(8500, 0, 15000, 60000))
    with pytest.raises(wide_metal.WideMetalError, match="Manhattan"):
        wide_metal.violations(shapes, DBU)


def write(path, boxes, layer=wide_metal.TOPMETAL2, cell="block"):
    layout = kdb.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    shapes = top.shapes(layout.layer(*layer))
    for box in region(*boxes).each():
        shapes.insert(box)
    layout.write(str(path))
    return path


def test_layout_read_from_gds(tmp_path):
    gds = write(tmp_path / "block.gds", [(0, 0, 6.5, 60), (8.5, 0, 15, 60)])
    assert len(wide_metal.violations(*wide_metal.read(gds, "block"))) == 1
    assert wide_metal.main([f"{gds}:block"]) == 1
    clean = write(tmp_path / "clean.gds", [(0, 0, 6.5, 60), (11.5, 0, 18, 60)])
    assert wide_metal.main([f"{clean}:block"]) == 0


def test_unreadable_layouts_fail(tmp_path):
    with pytest.raises(wide_metal.WideMetalError, match="no layout"):
        wide_metal.read(tmp_path / "missing.gds", "block")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03 no stream follows")
    with pytest.raises(wide_metal.WideMetalError):
        wide_metal.read(garbled, "block")
    gds = write(tmp_path / "block.gds", [(0, 0, 6.5, 60)])
    with pytest.raises(wide_metal.WideMetalError, match="no cell"):
        wide_metal.read(gds, "other")
    other = write(tmp_path / "other.gds", [(0, 0, 6.5, 60)], layer=(126, 0))
    with pytest.raises(wide_metal.WideMetalError, match="no TopMetal2"):
        wide_metal.read(other, "block")
    assert wide_metal.main([f"{tmp_path / 'missing.gds'}:block"]) == 2
    assert wide_metal.main([]) == 2
