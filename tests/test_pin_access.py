"""Pin access on the technology LEF's tracks and the template's"""

import re
import shutil
import types
from pathlib import Path

import klayout.db as kdb
import pytest

from gimux.views import access
from gimux.views.access import AccessError, AccessPoint, Macro, TrackGrid, Tracks

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "lef"
CASES = ROOT / "tests" / "cases" / "access"
ROW_CELLS = {"gimux_mux2_1": ["A0", "A1", "S", "X"], "gimux_tbuf_8": ["A", "EN", "Z"],
             "gimux_inv_2": ["A", "Y"], "gimux_tie": ["HI", "LO"]}
BLOCK_PINS = {"gimux_cml_mux2": ["A0", "A0_N", "A1", "A1_N", "S", "S_N", "VBN", "Y", "Y_N"],
              "gimux_cml_bias": ["IB", "VBN"]}
PAIRS = {"A0": "A0_N", "A1": "A1_N", "S": "S_N", "Y": "Y_N"}

# a grid with round numbers for the hand-made cases: Metal2 x = 0 + 480 k, Metal1 and Metal3 y = 0 + 420 k
PLAIN = TrackGrid("plain", Tracks(0, 420), Tracks(0, 480), Tracks(0, 420))


def grids():
    return access.grids(access.GRIDS)


def shift_pin(text, pin, dx, dy):
    """The LEF text with every RECT of one PIN moved by dx and dy um."""
    def move(match):
        x0, y0, x1, y1 = (float(value) for value in match.group(1).split())
        return f"RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f} ;"

    block = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.M | re.S)
    assert block, f"no PIN {pin}"
    moved = re.sub(r"RECT ([-\d. ]+?) ;", move, block.group(0))
    return text[:block.start()] + moved + text[block.end():]


def lef_copy(folder, cell=None, pin=None, dx=0.0, dy=0.0):
    shutil.copytree(LEF, folder, dirs_exist_ok=True)
    if cell:
        path = folder / f"{cell}.lef"
        path.write_text(shift_pin(path.read_text(), pin, dx, dy))
    return folder


def macro(width, height, pin_boxes, obstructions=(), pin_layer="Metal1", obstruction_layer="Metal2"):
    """A hand-made cell with pin A and obstructions, sizes in nm."""
    pin = kdb.Region()
    for box in pin_boxes:
        pin.insert(kdb.Box(*box))
    blocked = kdb.Region()
    for box in obstructions:
        blocked.insert(kdb.Box(*box))
    return Macro("case", width, height, {"A": {pin_layer: pin}}, {obstruction_layer: blocked})


# the committed cells

def test_every_pin_on_both_grids():
    results, faults = access.check(LEF, grids())
    print(f"checked {len(results)} pins and grids, {len(faults)} faults")
    assert faults == []
    for cell, pins in ROW_CELLS.items():
        for pin in pins:
            for grid in access.GRIDS:
                assert results[cell, pin, grid], f"{cell} {pin} on {grid}"


def test_signal_pins_are_the_row_cells():
    pins = {cell: sorted(names) for cell, names in access.signal_pins().items() if names}
    assert pins == {cell: sorted(names) for cell, names in ROW_CELLS.items()}


def test_openroad_agrees_on_both_grids(tmp_path):
    results, _ = access.check(LEF, grids())
    cells = sorted(ROW_CELLS)
    macros = {cell: access.read_macro(LEF / f"{cell}.lef", cell) for cell in cells}
    for grid in grids():
        report = access.run_openroad(grid, LEF, access.tech_lef_path(), cells, tmp_path)
        faults, notes = access.router_faults(report, grid, macros, results)
        print(f"OpenROAD on {grid.name}: {len(report.points)} access points, {len(notes)} notes")
        assert faults == []
        terminals = {(point.instance, point.pin) for point in report.points if point.on_grid}
        assert len(terminals) == 4 * sum(len(pins) for pins in ROW_CELLS.values())


def test_template_grid_is_the_templates():
    grid = access.template_grid()
    assert (grid.metal2.offset, grid.metal2.pitch) == (240, 480)
    assert (grid.metal1.offset, grid.metal1.pitch) == (210, 420)
    assert grid.metal3 == grid.metal1


def test_lef_grid_of_the_kit():
    grid = access.lef_grid(access.tech_lef_path())
    assert (grid.metal1, grid.metal2, grid.metal3) == (Tracks(0, 420), Tracks(0, 480), Tracks(0, 420))


# a pin moved by half a track

def test_a0_half_a_metal3_track_down_fails_on_the_lef_grid(tmp_path):
    # The A0 tab holds one Via2 landing on the LEF's Metal3 track at 2.10; 0.21 lower it sits on the template's.
    folder = lef_copy(tmp_path / "lef", "gimux_mux2_1", "A0", 0, -0.21)
    lef, template = grids()
    results, faults = access.check(folder, [lef, template], ["gimux_mux2_1"])
    assert faults == ["gimux_mux2_1 A0: no access point on the lef tracks (Metal2 x = 0 + 0.48 k, Metal1 and Metal3 y = 0 + 0.42 k)"]
    assert results["gimux_mux2_1", "A0", "template"]

    # and OpenROAD finds no point on its own Metal2 track with a Via2 on a Metal3 track either
    macros = {"gimux_mux2_1": access.read_macro(folder / "gimux_mux2_1.lef", "gimux_mux2_1")}
    report = access.run_openroad(lef, folder, access.tech_lef_path(), ["gimux_mux2_1"], tmp_path / "runs")
    router, _ = access.router_faults(report, lef, macros, results)
    print("\n".join(router))
    assert len(router) == 4 and all(" A0: OpenROAD has no access point on the lef tracks" in fault for fault in router)


def test_metal1_pin_half_a_metal2_track_over_fails(tmp_path):
    # strap.lef holds one Via1 landing, 0.21 wide, on the LEF's track at 0.96
    lef, template = grids()
    strap = access.read_macro(CASES / "strap.lef", "strap")
    assert [point.x for point in access.pin_access(strap, "A", lef)] == [960]
    assert access.pin_access(strap, "A", template) == []

    moved = tmp_path / "strap.lef"
    moved.write_text(shift_pin((CASES / "strap.lef").read_text(), "A", 0.24, 0))
    strap = access.read_macro(moved, "strap")
    assert access.pin_access(strap, "A", lef) == []
    assert [point.x for point in access.pin_access(strap, "A", template)] == [1200]


def test_command_fails_on_a_moved_pin(tmp_path, capsys):
    folder = lef_copy(tmp_path / "lef", "gimux_mux2_1", "A0", 0, -0.21)
    assert access.main(["--lef", str(folder), "--cell", "gimux_mux2_1"]) == 1
    assert "FAIL gimux_mux2_1 A0: no access point on the lef tracks" in capsys.readouterr().err


def test_command_passes_the_committed_lef(capsys):
    assert access.main(["--lef", str(LEF)]) == 0
    assert "11 pins on the lef and template tracks, 0 faults" in capsys.readouterr().out


# limits of the geometry

@pytest.mark.parametrize("box, count", [
    ((855, 1000, 1065, 1290), 1),   # 0.21 by 0.29, the least landing standing up
    ((860, 1000, 1065, 1290), 0),   # 5 nm narrow
    ((855, 1000, 1065, 1285), 0),   # 5 nm short
    ((815, 1000, 1105, 1210), 1),   # 0.29 by 0.21 lying down
    ((820, 1000, 1105, 1210), 0),
    ((815, 1000, 1105, 1205), 0),
])
def test_landing_limits(box, count):
    assert len(access.pin_access(macro(2400, 5040, [box]), "A", PLAIN)) == count


def test_landing_across_two_pin_shapes():
    # two abutting rectangles cover the landing together, neither alone
    points = access.pin_access(macro(2400, 5040, [(815, 1000, 960, 1210), (960, 1000, 1105, 1210)]), "A", PLAIN)
    assert [(point.x, point.low, point.high) for point in points] == [(960, 1105, 1105)]


@pytest.mark.parametrize("left, count", [(1270, 1), (1265, 0)])
def test_metal2_space_beside(left, count):
    # the Via1's Metal2 at 0.96 reaches 1.06, and M2.b is 0.21
    pin = [(815, 1000, 1105, 1210)]
    obstruction = [(left, 0, left + 200, 5040)]
    assert len(access.pin_access(macro(2400, 5040, pin, obstruction), "A", PLAIN)) == count


@pytest.mark.parametrize("left, count", [(1270, 1), (1265, 0)])
def test_metal2_space_to_an_l_shape(left, count):
    # the same limit with the obstruction merged into one polygon that is not a box
    pin = kdb.Region(kdb.Box(815, 1000, 1105, 1210))
    blocked = kdb.Region(kdb.Polygon([kdb.Point(left, 0), kdb.Point(left, 5040), kdb.Point(left + 200, 5040),
                                      kdb.Point(left + 200, 200), kdb.Point(2300, 200), kdb.Point(2300, 0)]))
    case = Macro("case", 2400, 5040, {"A": {"Metal1": pin}}, {"Metal2": blocked})
    assert len(access.pin_access(case, "A", PLAIN)) == count


@pytest.mark.parametrize("bottom, count", [(1460, 1), (1455, 0)])
def test_metal2_space_above(bottom, count):
    # the Metal2 over a Via1 at y 1.105 reaches 1.25, plus 0.21
    pin = [(815, 1000, 1105, 1210)]
    obstruction = [(860, bottom, 1060, bottom + 500)]
    assert len(access.pin_access(macro(2400, 5040, pin, obstruction), "A", PLAIN)) == count


@pytest.mark.parametrize("bottom, count", [(1435, 1), (1430, 0)])
def test_metal2_space_at_a_corner(bottom, count):
    # 0.10 to the side the vertical space may shrink to ceil(sqrt(0.21^2 - 0.10^2)) = 0.185
    pin = [(815, 1000, 1105, 1210)]
    obstruction = [(1160, bottom, 1360, bottom + 500)]
    assert len(access.pin_access(macro(2400, 5040, pin, obstruction), "A", PLAIN)) == count


def test_own_metal2_is_no_obstruction():
    pin = kdb.Region(kdb.Box(815, 1000, 1105, 1210))
    own = kdb.Region(kdb.Box(1100, 0, 1300, 5040))
    case = Macro("case", 2400, 5040, {"A": {"Metal1": pin, "Metal2": own}}, {})
    assert [point.via for point in access.pin_access(case, "A", PLAIN)] == ["Via1"]


@pytest.mark.parametrize("tracks, count", [(Tracks(100, 480), 1), (Tracks(95, 480), 0)])
def test_metal2_stays_inside_the_cell(tracks, count):
    # the first track's Metal2 reaches the cell's left edge at 0.10, and past it at 0.095
    grid = TrackGrid("edge", Tracks(0, 420), tracks, Tracks(0, 420))
    pin = [(-100, 1000, 300, 1300)]
    assert len(access.pin_access(macro(2400, 5040, pin), "A", grid)) == count


@pytest.mark.parametrize("bottom, count", [(1955, 1), (1960, 0)])
def test_via2_on_a_metal3_track(bottom, count):
    # a Metal2 tab one Via2 landing tall, centred on the Metal3 track at 2.10 or 5 nm above it
    case = macro(4800, 5040, [(860, bottom, 1060, bottom + 290)], pin_layer="Metal2", obstruction_layer="Metal3")
    points = access.pin_access(case, "A", PLAIN)
    assert len(points) == count
    assert all((point.via, point.x, point.y) == ("Via2", 960, 2100) for point in points)


def test_mirrored_tracks_must_match():
    # Metal2 at 0.10 + 0.48 k is not the same grid seen from the right edge of a 2.40 cell
    grid = TrackGrid("odd", Tracks(0, 420), Tracks(100, 480), Tracks(0, 420))
    _, faults = access.check(LEF, [grid], ["gimux_inv_2"])
    assert "gimux_inv_2: the odd tracks are not symmetric in the cell, so a mirrored instance meets other tracks" in faults


# choosing a point

def point(x, low, high, on_track):
    return AccessPoint("A", "Metal1", "Via1", x, (low + high) // 2, low, high, on_track)


@pytest.mark.parametrize("order", [1, -1])
def test_best_prefers_a_horizontal_track(order):
    on, off = point(480, 1000, 1100, True), point(960, 1000, 2000, False)
    assert access.best([on, off][::order]) == on


@pytest.mark.parametrize("order", [1, -1])
def test_best_prefers_the_longer_range(order):
    short, long = point(480, 1000, 1100, True), point(960, 1000, 1300, True)
    assert access.best([short, long][::order]) == long


@pytest.mark.parametrize("order", [1, -1])
def test_best_takes_the_left_of_equals(order):
    left, right = point(480, 1000, 1100, True), point(960, 1000, 1100, True)
    assert access.best([left, right][::order]) == left


def test_best_of_nothing_fails():
    with pytest.raises(AccessError):
        access.best([])


@pytest.mark.parametrize("low, high, y", [(1200, 1700, 1260), (1240, 1760, 1680)])
def test_via1_takes_the_metal1_track_nearest_the_middle(low, high, y):
    # a pin whose landings span low to high: middle 1.45 is nearer 1.26, middle 1.50 nearer 1.68
    case = macro(2400, 5040, [(815, low - 105, 1105, high + 105)])
    points = access.pin_access(case, "A", PLAIN)
    assert [(point.y, point.on_track) for point in points] == [(y, True)]


def test_via1_between_metal1_tracks_takes_the_middle():
    points = access.pin_access(macro(2400, 5040, [(815, 1000, 1105, 1230)]), "A", PLAIN)
    assert [(point.y, point.low, point.high, point.on_track) for point in points] == [(1115, 1105, 1125, False)]


# missing and garbled inputs

def test_missing_cell_lef():
    with pytest.raises(AccessError, match="no such LEF"):
        access.check(CASES / "nowhere", grids(), ["gimux_inv_2"])


@pytest.mark.parametrize("name, message", [
    ("not_lef.lef", "no MACRO strap"),
    ("bad_rect.lef", "KLayout can't read it"),
    ("no_size.lef", "has no SIZE"),
])
def test_garbled_cell_lef(name, message):
    with pytest.raises(AccessError, match=message):
        access.read_macro(CASES / name, "strap")


def test_missing_pin():
    strap = access.read_macro(CASES / "strap.lef", "strap")
    with pytest.raises(AccessError, match="no PIN Y"):
        access.pin_access(strap, "Y", PLAIN)


def test_lef_grid_reads_pairs():
    grid = access.lef_grid(CASES / "tech_good.lef")
    assert (grid.metal1, grid.metal2, grid.metal3) == (Tracks(0, 420), Tracks(0, 480), Tracks(210, 420))


@pytest.mark.parametrize("name, message", [
    ("tech_missing.lef", "no technology LEF"),
    ("tech_no_offset.lef", "LAYER Metal2 has no OFFSET"),
    ("tech_bad_pitch.lef", "LAYER Metal2 PITCH 'abc' is not a number"),
    ("tech_vertical_metal1.lef", "LAYER Metal1 is VERTICAL"),
    ("strap.lef", "no LAYER Metal1"),
])
def test_garbled_tech_lef(name, message):
    with pytest.raises(AccessError, match=message):
        access.lef_grid(CASES / name)


def test_no_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(AccessError, match="PDK_ROOT is not set"):
        access.tech_lef_path()


def test_unknown_grid():
    with pytest.raises(AccessError, match="no track grid named nokit"):
        access.grids(["nokit"])


def test_missing_openroad(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(AccessError, match="openroad is not on PATH"):
        access.run_openroad(grids()[0], LEF, access.tech_lef_path(), ["gimux_inv_2"], tmp_path)


def test_openroad_missing_lef(tmp_path):
    folder = lef_copy(tmp_path / "lef")
    (folder / "gimux_inv_2.lef").unlink()
    with pytest.raises(AccessError, match="gimux_inv_2.lef: no such LEF"):
        access.run_openroad(grids()[0], folder, access.tech_lef_path(), ["gimux_inv_2"], tmp_path / "runs")


def test_openroad_missing_tech_lef(tmp_path):
    with pytest.raises(AccessError, match="nokit.lef: no such LEF"):
        access.run_openroad(grids()[0], LEF, tmp_path / "nokit.lef", ["gimux_inv_2"], tmp_path)


# OpenROAD's report

def router(name):
    lef = grids()[0]
    results, _ = access.check(LEF, [lef], ["gimux_inv_2"])
    macros = {"gimux_inv_2": access.read_macro(LEF / "gimux_inv_2.lef", "gimux_inv_2")}
    return access.router_faults(access.read_router_report(CASES / name), lef, macros, results)


def test_report_on_the_tracks():
    assert router("report_good.txt") == ([], [])


@pytest.mark.parametrize("name, fault", [
    ("report_half_grid.txt", "gimux_inv_2_R0 A: OpenROAD has no access point on the lef tracks (preferred: Metal1 (0.720, 1.470) HalfGrid/HalfGrid up)"),
    ("report_no_via.txt", "gimux_inv_2_R0 A: OpenROAD has no access point on the lef tracks (preferred: Metal1 (0.480, 1.470) HalfGrid/OnGrid)"),
    ("report_none.txt", "gimux_inv_2_R0 Y: OpenROAD has no access point on the lef tracks (preferred: none)"),
])
def test_report_off_the_tracks(name, fault):
    faults, _ = router(name)
    assert faults == [fault]


@pytest.mark.parametrize("name, message", [
    ("report_misread.txt", "calls Metal1 \\(0.720, 1.470\\) HalfGrid/OnGrid up OnGrid off the lef tracks"),
    ("report_off_pin.txt", "is not on the pin"),
    ("report_tracks.txt", "not the lef tracks"),
])
def test_report_that_contradicts_itself(name, message):
    with pytest.raises(AccessError, match=message):
        router(name)


@pytest.mark.parametrize("name, message", [
    ("report_missing.txt", "OpenROAD wrote no report"),
    ("report_empty.txt", "no end line"),
    ("report_cut.txt", "no end line"),
    ("report_count.txt", "counts 3 access points, the report holds 2"),
    ("report_type.txt", "can't read 'ap gimux_inv_2_R0 A Metal1 480 1470 HalfGrid OnTrack up -'"),
    ("report_garbled.txt", "report_garbled.txt:5: can't read"),
])
def test_unparsed_report(name, message):
    with pytest.raises(AccessError, match=message):
        access.read_router_report(CASES / name)


# the MCML blocks

def test_block_pins_and_pairs():
    pins, pairs = access.block_pins()
    assert {block: sorted(names) for block, names in pins.items()} == BLOCK_PINS
    assert pairs == {"gimux_cml_mux2": PAIRS, "gimux_cml_bias": {}}


def test_every_block_pin_on_both_grids():
    results, faults = access.check_blocks(LEF, grids())
    print(f"checked {len(results)} block pins and grids, {len(faults)} faults")
    assert faults == []
    for block, pins in BLOCK_PINS.items():
        for pin in pins:
            for grid in access.GRIDS:
                assert results[block, pin, grid], f"{block} {pin} on {grid}"


def test_block_pins_meet_the_edge_on_template_tracks():
    for block, pins in BLOCK_PINS.items():
        macro = access.read_macro(LEF / f"{block}.lef", block)
        for pin in pins:
            (place,) = access.edge_pins(macro, pin)
            print(f"{block} {pin}: {place.describe()}")
            assert (place.doubled / 2 - 240) % 480 == 0


def test_openroad_agrees_on_the_blocks(tmp_path):
    # Both kinds go in one run, as make access runs them, and the row cells must see exactly what a run of their own sees.
    grid_list = grids()
    row_results, _ = access.check(LEF, grid_list)
    block_results, _ = access.check_blocks(LEF, grid_list)
    cells, blocks = sorted(ROW_CELLS), sorted(BLOCK_PINS)
    macros = {cell: access.read_macro(LEF / f"{cell}.lef", cell) for cell in cells + blocks}
    for grid in grid_list:
        report = access.run_openroad(grid, LEF, access.tech_lef_path(), sorted(cells + blocks), tmp_path / "both")
        alone = access.run_openroad(grid, LEF, access.tech_lef_path(), cells, tmp_path / "rows")
        rows = report.of(cells)
        assert (rows.instances, rows.points, rows.empty) == (alone.instances, alone.points, alone.empty)

        part = report.of(blocks)
        faults, notes = access.router_faults(part, grid, macros, block_results)
        print(f"OpenROAD on {grid.name}: {len(part.points)} block access points, {len(notes)} notes")
        assert faults == []
        terminals = {(point.instance, point.pin) for point in part.points if point.judged(grid)}
        assert len(terminals) == 4 * sum(len(pins) for pins in BLOCK_PINS.values())
        assert access.router_faults(rows, grid, macros, row_results)[0] == []


def test_command_passes_the_blocks(capsys):
    assert access.main(["--lef", str(LEF), "--cell", "gimux_cml_mux2", "--cell", "gimux_cml_bias"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "11 pins of 2 blocks on the lef and template tracks, 0 faults" in out
    assert re.search(r"^gimux_cml_mux2: 9 pins checked, access points [1-9]\d* on the lef tracks and [1-9]\d* on the template tracks$", out, re.M)
    assert re.search(r"^gimux_cml_bias: 2 pins checked, access points [1-9]\d* on the lef tracks and [1-9]\d* on the template tracks$", out, re.M)
    assert "gimux_cml_bias IB on lef: " in out and "gimux_cml_mux2 VBN on template: " in out


# a block pin moved

@pytest.mark.parametrize("dx, centre", [(0.005, "3.125"), (-0.005, "3.115")])
def test_block_pin_5_nm_off_its_track_fails(tmp_path, dx, centre):
    folder = lef_copy(tmp_path / "lef", "gimux_cml_mux2", "A0", dx, 0)
    _, faults = access.check_blocks(folder, grids(), ["gimux_cml_mux2"])
    assert faults == [f"gimux_cml_mux2 A0: its Metal2 at the top edge is centred at x = {centre}, "
                      "off the template Metal2 tracks (x = 0.24 + 0.48 k)"]


def test_block_pin_5_nm_short_of_the_edge_fails(tmp_path):
    folder = lef_copy(tmp_path / "lef", "gimux_cml_mux2", "A0", 0, -0.005)
    _, faults = access.check_blocks(folder, grids(), ["gimux_cml_mux2"])
    assert faults == ["gimux_cml_mux2 A0: its Metal2 meets neither the bottom nor the top edge"]


def test_command_fails_on_a_moved_block_pin(tmp_path, capsys):
    folder = lef_copy(tmp_path / "lef", "gimux_cml_mux2", "A0", 0.005, 0)
    assert access.main(["--lef", str(folder), "--cell", "gimux_cml_mux2"]) == 1
    captured = capsys.readouterr()
    assert "FAIL gimux_cml_mux2 A0: its Metal2 at the top edge is centred at x = 3.125" in captured.err
    assert "9 pins of 1 block on the lef and template tracks, 1 faults" in captured.out


@pytest.mark.parametrize("pin, dx, message", [
    ("A0", -0.48, "gimux_cml_mux2 A0 and A0_N: at x = 2.640 and 3.600 on the top edge, 0.960 apart"),
    ("A0_N", 0.48, "gimux_cml_mux2 A0 and A0_N: at x = 3.120 and 4.080 on the top edge, 0.960 apart"),
])
def test_block_pair_two_tracks_apart_fails(tmp_path, pin, dx, message):
    # either half one track away from the other, still on a template track with its access points
    folder = lef_copy(tmp_path / "lef", "gimux_cml_mux2", pin, dx, 0)
    results, faults = access.check_blocks(folder, grids(), ["gimux_cml_mux2"])
    assert faults == [f"{message}, not on adjacent template Metal2 tracks (0.48 apart)"]
    assert all(results["gimux_cml_mux2", pin, grid] for grid in access.GRIDS)


def test_analog_pin_half_a_metal3_track_down_fails_on_the_lef_grid(tmp_path):
    # The VBN tab holds one Via2 landing on the LEF's Metal3 track at 0.42; 0.21 lower it sits on the template's.
    folder = lef_copy(tmp_path / "lef", "gimux_cml_mux2", "VBN", 0, -0.21)
    lef, template = grids()
    results, faults = access.check_blocks(folder, [lef, template], ["gimux_cml_mux2"])
    assert faults == ["gimux_cml_mux2 VBN: no access point on the lef tracks (Metal2 x = 0 + 0.48 k, Metal1 and Metal3 y = 0 + 0.42 k)"]
    assert results["gimux_cml_mux2", "VBN", "template"]

    # OpenROAD offers Via2 on the pin's centre line, which it calls OnGrid, but none on a LEF Metal2 track
    macros = {"gimux_cml_mux2": access.read_macro(folder / "gimux_cml_mux2.lef", "gimux_cml_mux2")}
    report = access.run_openroad(lef, folder, access.tech_lef_path(), ["gimux_cml_mux2"], tmp_path / "runs")
    router, _ = access.router_faults(report, lef, macros, results)
    print("\n".join(router))
    assert len(router) == 4 and all(" VBN: OpenROAD has no access point on the lef tracks" in fault for fault in router)


# the rules of a block pin on hand-made blocks

def wire(x, edge, height=25200):
    """A Metal2 pin 0.20 wide centred at x, 0.985 long from the bottom or top edge."""
    return (x - 100, 0, x + 100, 985) if edge == "bottom" else (x - 100, height - 985, x + 100, height)


def block(pins):
    shapes = {name: {"Metal2": kdb.Region(kdb.Box(*box))} for name, box in pins.items()}
    return Macro("case", 14400, 25200, shapes, {})


@pytest.mark.parametrize("true, complement, fault", [
    (3120, 3600, None),
    (3600, 3120, None),
    (2640, 3600, "case A and A_N: at x = 2.640 and 3.600 on the top edge, 0.960 apart, not on adjacent template Metal2 tracks (0.48 apart)"),
    (3600, 2640, "case A and A_N: at x = 3.600 and 2.640 on the top edge, 0.960 apart, not on adjacent template Metal2 tracks (0.48 apart)"),
    (3120, 3120, "case A and A_N: at x = 3.120 and 3.120 on the top edge, 0.000 apart, not on adjacent template Metal2 tracks (0.48 apart)"),
])
def test_pair_on_adjacent_tracks(true, complement, fault):
    case = block({"A": wire(true, "top"), "A_N": wire(complement, "top")})
    faults = access.edge_faults(case, ["A", "A_N"], {"A": "A_N"}, access.template_grid())
    assert faults == ([fault] if fault else [])


def test_pair_on_both_edges_fails():
    case = block({"A": wire(3120, "top"), "A_N": wire(3600, "bottom")})
    faults = access.edge_faults(case, ["A", "A_N"], {"A": "A_N"}, access.template_grid())
    assert faults == ["case A and A_N: A meets the top edge and A_N the bottom edge, so they are not side by side"]


def test_pin_across_the_block_fails():
    case = block({"A": (3020, 0, 3220, 25200)})
    faults = access.edge_faults(case, ["A"], {}, access.template_grid())
    assert faults == ["case A: its Metal2 meets the edges 2 times, at x = 3.120 on the bottom edge, x = 3.120 on the top edge, not once"]


@pytest.mark.parametrize("left, right, count", [(3015, 3225, 0), (3015, 3220, 1), (3020, 3225, 1)])
def test_odd_wire_is_centred_to_the_nm(left, right, count):
    # a 0.21 wire centred on the track passes, and either edge 5 nm in moves its centre 2.5 nm off
    case = block({"A": (left, 24215, right, 25200)})
    assert len(access.edge_faults(case, ["A"], {}, access.template_grid())) == count


def test_missing_block_lef(tmp_path):
    folder = lef_copy(tmp_path / "lef")
    (folder / "gimux_cml_bias.lef").unlink()
    with pytest.raises(AccessError, match="gimux_cml_bias.lef: no such LEF"):
        access.check_blocks(folder, grids())


def cut_before(text, marker):
    return text[:text.index(marker)]


@pytest.mark.parametrize("garble, message", [
    (lambda text: text.replace("RECT 7.340 0.000 7.540 0.985 ;", "RECT 7.340 0.000 7.540 ;"), "KLayout can't read it"),
    (lambda text: cut_before(text, "  OBS\n"), "has no END gimux_cml_mux2, so the LEF was cut short"),
    (lambda text: cut_before(text, "  PIN S\n") + "  PIN S\n    DIRECTION INPUT ;\n", "KLayout can't read it"),
    (lambda text: cut_before(text, "  PIN S_N\n") + text[text.index("  PIN VBN\n"):], "no PIN S_N"),
    (lambda text: text.replace("  SIZE 14.4 BY 25.2 ;\n", ""), "has no SIZE"),
    (lambda text: text.replace("gimux_cml_mux2", "gimux_cml_mux3"), "no MACRO gimux_cml_mux2"),
    (lambda text: "", "no MACRO gimux_cml_mux2"),
])
def test_garbled_block_lef(tmp_path, garble, message):
    folder = lef_copy(tmp_path / "lef")
    path = folder / "gimux_cml_mux2.lef"
    path.write_text(garble(path.read_text()))
    with pytest.raises(AccessError, match=message):
        access.check_blocks(folder, grids(), ["gimux_cml_mux2"])


def test_unknown_block():
    with pytest.raises(AccessError, match="no block named nokit"):
        access.block_pins(["nokit"])


def test_pair_naming_no_pin(monkeypatch):
    layout = types.SimpleNamespace(pins=[types.SimpleNamespace(name="A", use="SIGNAL")], complements={"A": "A_N"})
    monkeypatch.setitem(access.BLOCKS, "case", lambda: layout)
    with pytest.raises(AccessError, match="case: its pairs name A_N, which are not signal pins"):
        access.block_pins(["case"])


def test_openroad_missing_block_lef(tmp_path):
    folder = lef_copy(tmp_path / "lef")
    (folder / "gimux_cml_mux2.lef").unlink()
    with pytest.raises(AccessError, match="gimux_cml_mux2.lef: no such LEF"):
        access.run_openroad(grids()[0], folder, access.tech_lef_path(), ["gimux_cml_mux2"], tmp_path / "runs")


# OpenROAD's report of a block

def block_router(name):
    lef = grids()[0]
    results, _ = access.check_blocks(LEF, [lef], ["gimux_cml_bias"])
    macros = {"gimux_cml_bias": access.read_macro(LEF / "gimux_cml_bias.lef", "gimux_cml_bias")}
    return access.router_faults(access.read_router_report(CASES / name), lef, macros, results)


def test_block_report_on_the_tracks():
    # The IB point at x 4.56 is called OnGrid off the LEF's Metal2 tracks, which is no contradiction for a block.
    assert block_router("report_block_good.txt") == ([], [])


@pytest.mark.parametrize("name, fault", [
    ("report_block_centre_line.txt", "gimux_cml_bias_R0 IB: OpenROAD has no access point on the lef tracks (found: "
     "Metal2 (4.560, 0.000) OnGrid/OnGrid, Metal2 (4.560, 0.420) OnGrid/OnGrid up, Metal1 (4.320, 0.420) OnGrid/OnGrid, "
     "Metal1 (4.320, 0.565) OnGrid/OnGrid and 1 more)"),
    ("report_block_off_metal3.txt", "gimux_cml_bias_R0 VBN: OpenROAD has no access point on the lef tracks (found: "
     "Metal2 (5.280, 14.805) OnGrid/OnGrid up)"),
    ("report_block_missing.txt", "gimux_cml_bias_R0 VBN: missing from OpenROAD's report"),
])
def test_block_report_off_the_tracks(name, fault):
    faults, _ = block_router(name)
    assert faults == [fault]
