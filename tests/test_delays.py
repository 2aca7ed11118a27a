"""Delay table checks"""

import hashlib
import re
import shutil
from pathlib import Path

import pytest

from gimux.views.delays import LibertyError, all_arcs, all_comparisons, bias_pins, cell_arcs, check_kit, compare, condition_labels, \
    delay_rows, document, fanout_note, main, pdk_file, read_corners, read_kit, read_liberty, truth_table
from rst_tables import table_rows

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "delays"
SMALL = CASES / "small.lib"
CONDITIONAL = CASES / "conditional_mux.lib"
SMALL_KIT_CELLS = {"small_tbuf": {}, "small_fill": {}}

# small.lib by hand at the third slew (100 ps), loads 1, 4, 10, 20 and 50 fF
# A: 3 fF, fan-out of three 9 fF, 5/6 of the way from 4 to 10 fF
A_RISE = (300.0, 330.0 + 5 / 6 * 60.0, 800.0)
A_FALL = (200.0, 240.0 + 5 / 6 * 60.0, 700.0)
# EN: 16.6 fF, fan-out of three 49.8 fF, 29.8/30 of the way from 20 to 50 fF, just inside the last index
EN_SHARE = 29.8 / 30
ENABLE_RISE = (400.0, 600.0 + EN_SHARE * 300.0, 900.0)
ENABLE_FALL = (350.0, 550.0 + EN_SHARE * 200.0, 750.0)
DISABLE_RISE = (250.0, 310.0 + EN_SHARE * 60.0, 370.0)
DISABLE_FALL = (210.0, 260.0 + EN_SHARE * 70.0, 330.0)
# the one table of small.lib with indices of its own
A_FALL_INDEX = '''cell_fall (T3x5) {
          index_1 ("0.01, 0.05, 0.1");
          index_2 ("0.001, 0.004, 0.01, 0.02, 0.05");'''


def variant(tmp_path, old, new, name="gimux_tt.lib", case=SMALL):
    """A copy of a case with one change, which must take place."""
    source = case.read_text()
    assert old in source, f"{case.name} has no {old!r}"
    path = tmp_path / name
    path.write_text(source.replace(old, new))
    return path


def small_arcs(path=SMALL):
    return cell_arcs(read_liberty(path, "tt"), "small_tbuf")


def test_interpolation_by_hand():
    arcs = {(arc.source, arc.kind): arc for arc in small_arcs()}
    print(f"arcs: {sorted(arcs)}")
    assert sorted(arcs) == [("A", "combinational"), ("EN", "three_state_disable"), ("EN", "three_state_enable")]
    expected = {("A", "combinational"): (A_RISE, A_FALL, 9.0),
                ("EN", "three_state_enable"): (ENABLE_RISE, ENABLE_FALL, 49.8),
                ("EN", "three_state_disable"): (DISABLE_RISE, DISABLE_FALL, 49.8)}
    for key, (rise, fall, fanout_load) in expected.items():
        arc = arcs[key]
        print(f"{arc.label} {arc.kind}: rise {arc.rise}, fall {arc.fall}")
        assert arc.slew == pytest.approx(100.0)
        assert arc.loads == pytest.approx((1.0, fanout_load, 50.0))
        assert arc.rise == pytest.approx(rise)
        assert arc.fall == pytest.approx(fall)


def test_filler_has_no_arcs():
    assert cell_arcs(read_liberty(SMALL, "tt"), "small_fill") == []


def test_fanout_past_last_load_fails(tmp_path):
    # 3 x 16.7 fF = 50.1 fF, past the last index of 50 fF
    path = variant(tmp_path, "capacitance : 0.0166;", "capacitance : 0.0167;")
    with pytest.raises(LibertyError, match=r"gimux_tt\.lib.*outside the table"):
        small_arcs(path)


def test_fanout_below_first_load_fails(tmp_path):
    # 3 x 0.3 fF = 0.9 fF, below the first index of 1 fF
    path = variant(tmp_path, "capacitance : 0.003;", "capacitance : 0.0003;")
    with pytest.raises(LibertyError, match=r"gimux_tt\.lib.*outside the table"):
        small_arcs(path)


@pytest.mark.parametrize("old, new, message", [
    ("capacitance : 0.003;", "", "pin A has no capacitance"),
    ("capacitance : 0.003;", "capacitance : 0.0o3;", "is not a number"),
    ("cell_fall", "cell_fell", "0 cell_fall tables"),
    ('"0.300, 0.330, 0.390, 0.500, 0.800"', '"0.300, 0.330, 0.390, 0.500"', "unreadable table"),
    ("variable_1 : input_net_transition;", "variable_1 : total_output_net_capacitance;", "axes"),
    ('time_unit : "1ns";', "", "time_unit"),
    ("cell (small_fill) {", "cell (small_fill) { pin (Q) {", "not readable as Liberty"),
])
def test_garbled_input_fails(tmp_path, old, new, message):
    path = variant(tmp_path, old, new)
    print(f"{old!r} -> {new!r}")
    with pytest.raises(LibertyError, match=re.escape(message)) as error:
        small_arcs(path)
    assert str(path) in str(error.value)


def test_missing_liberty_fails(tmp_path):
    for corner in ("tt", "ss"):
        shutil.copy(SMALL, tmp_path / f"gimux_{corner}.lib")
    with pytest.raises(LibertyError, match=r"gimux_ff\.lib: no such Liberty file"):
        read_corners(tmp_path)
    with pytest.raises(SystemExit) as error:
        main(["--lib", str(tmp_path), "--out", str(tmp_path / "delays.rst")])
    assert "gimux_ff.lib" in str(error.value)
    assert not (tmp_path / "delays.rst").exists()


def test_cell_missing_at_one_corner_fails(tmp_path):
    for corner in ("tt", "ff"):
        shutil.copy(SMALL, tmp_path / f"gimux_{corner}.lib")
    variant(tmp_path, "cell (small_fill)", "cell (small_other)", "gimux_ss.lib")
    with pytest.raises(LibertyError, match=r"gimux_ss\.lib: cells"):
        all_arcs(read_corners(tmp_path))


def test_table_has_both_edges_of_every_arc(tmp_path):
    for corner in ("tt", "ss", "ff"):
        shutil.copy(SMALL, tmp_path / f"gimux_{corner}.lib")
    libraries = read_corners(tmp_path)
    page = document(libraries, {}, all_comparisons(libraries, {}, SMALL_KIT_CELLS))
    print(page)
    assert page.startswith(".. Generated by `make delays`")
    rows = [line.split() for line in page.splitlines() if line.split()[:5] == ["EN", "to", "Z", "three_state_enable", "tt"]]
    assert [row[5] for row in rows] == ["rise", "fall"]
    assert [float(row[8]) for row in rows] == pytest.approx([ENABLE_RISE[1], ENABLE_FALL[1]], abs=0.05)
    assert "Cells without timing arcs: small_fill." in page


def committed_point(text, related, table):
    """One table of gimux_mux2_1 in the committed typical Liberty, read from its text."""
    cell = text[text.index("cell (gimux_mux2_1)"):]
    timing = cell[cell.index(f'related_pin : "{related}";'):]
    block = timing[timing.index(f"{table} ("):]
    block = block[:block.index("}")]
    loads = [float(value) for value in re.search(r'index_2 \("([^"]*)"\)', block).group(1).split(",")]
    rows = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', block.split("values")[1])]
    capacitance = float(re.search(rf"pin \({related}\) {{[^}}]*?\bcapacitance : ([0-9.e-]+);", cell).group(1))
    return loads, rows[2], capacitance


def test_committed_typical_entry():
    path = ROOT / "lib" / "gimux_tt.lib"
    loads, row, capacitance = committed_point(path.read_text(), "S", "cell_fall")
    load = 3 * capacitance
    upper = next(number for number, value in enumerate(loads) if value >= load)
    share = (load - loads[upper - 1]) / (loads[upper] - loads[upper - 1])
    expected = [row[0] * 1000, (row[upper - 1] + share * (row[upper] - row[upper - 1])) * 1000, row[4] * 1000]
    print(f"S to X fall at tt from the text: {expected} ps at {load * 1000:.3f} fF")

    arc = next(arc for arc in cell_arcs(read_liberty(path, "tt"), "gimux_mux2_1") if arc.source == "S")
    print(f"S to X fall at tt from the table: {arc.fall} ps")
    assert arc.fall == pytest.approx(expected)
    assert arc.loads[1] == pytest.approx(load * 1000)


@pytest.fixture(scope="module")
def kit_tt():
    kits = read_kit(["tt"])
    print(f"reading {kits['tt'].path}")
    return kits


@pytest.fixture(scope="module")
def conditional():
    return {"tt": read_liberty(CONDITIONAL, "tt")}


def select_rows(comparison, corner="tt"):
    return {(row["Condition"], row["Output"]): row for row in table_rows(delay_rows(comparison, [corner])) if row["Arc"] == "S to X"}


def test_conditional_arcs_by_hand(conditional):
    comparison = compare(conditional, {}, "gimux_mux2_1", {"gimux_mux2_1": {}})
    print("\n".join(delay_rows(comparison, conditional)))
    assert [(pair.source, pair.condition) for pair in comparison.pairs] == \
        [("A0", ""), ("A1", ""), ("S", "!A0&A1"), ("S", "A0&!A1"), ("S", "default")]
    assert [pair.first().sense for pair in comparison.pairs][2:] == ["positive_unate", "negative_unate", "non_unate"]

    # S is 7.8 fF, so its fan-out of three is the second load index, 23.4 fF
    expected = {("!A0&A1", "rise"): (140.0, 170.0, 340.0), ("!A0&A1", "fall"): (160.0, 190.0, 370.0),
                ("A0&!A1", "rise"): (170.0, 190.0, 330.0), ("A0&!A1", "fall"): (150.0, 200.0, 380.0),
                ("default", "rise"): (170.0, 190.0, 340.0), ("default", "fall"): (160.0, 200.0, 380.0)}
    rows = select_rows(comparison)
    assert sorted(rows) == sorted(expected)
    for key, (first, fanout, fifth) in expected.items():
        row = rows[key]
        assert "Kit 1 fF (ps)" not in row
        assert [float(row["1 fF (ps)"]), float(row["FO3 (ps)"]), float(row["108 fF (ps)"])] == pytest.approx([first, fanout, fifth], abs=0.05)
        assert float(row["FO3 load (fF)"]) == pytest.approx(23.4, abs=0.005)

    # A0 is 3.6 fF: 10.8 fF lies 9.8/22.4 of the way from 1 to 23.4 fF
    arc = comparison.pairs[0].ours["tt"]
    assert arc.rise == pytest.approx((120.0, 120.0 + 9.8 / 22.4 * 30.0, 320.0))


def test_conditional_arcs_beside_the_kit(conditional, kit_tt):
    comparison = compare(conditional, kit_tt, "gimux_mux2_1")
    rows = select_rows(comparison)
    print("\n".join(delay_rows(comparison, conditional)))

    # sg13g2_mux2_1 at tt, third slew, first load: when "(!A0 * A1)" 0.136715 and 0.160688 ns, when "(A0 * !A1)" 0.169573 and 0.193266 ns
    assert float(rows["!A0&A1", "rise"]["Kit 1 fF (ps)"]) == pytest.approx(136.715, abs=0.05)
    assert float(rows["!A0&A1", "fall"]["Kit 1 fF (ps)"]) == pytest.approx(160.688, abs=0.05)
    assert float(rows["A0&!A1", "rise"]["Kit 1 fF (ps)"]) == pytest.approx(169.573, abs=0.05)
    assert float(rows["A0&!A1", "fall"]["Kit 1 fF (ps)"]) == pytest.approx(193.266, abs=0.05)
    assert all(row["Kit 1 fF (ps)"] and row["1 fF (ps)"] for row in rows.values())
    # the kit's S is 5.05031 fF
    assert float(rows["default", "rise"]["Kit FO3 load (fF)"]) == pytest.approx(15.151, abs=0.005)


def test_unmatched_condition_gets_rows_of_its_own(tmp_path, kit_tt):
    path = variant(tmp_path, 'when : "!A0&A1";', 'when : "A0&A1";', case=CONDITIONAL)
    comparison = compare({"tt": read_liberty(path, "tt")}, kit_tt, "gimux_mux2_1")
    rows = select_rows(comparison)
    print("\n".join(delay_rows(comparison, ["tt"])))
    assert sorted({condition for condition, _ in rows}) == ["(!A0 * A1)", "A0&!A1", "A0&A1", "default"]
    assert rows["A0&A1", "rise"]["Kit 1 fF (ps)"] == "" and rows["A0&A1", "rise"]["1 fF (ps)"] == "140.0"
    assert rows["(!A0 * A1)", "rise"]["1 fF (ps)"] == "" and rows["(!A0 * A1)", "rise"]["Kit 1 fF (ps)"] == "136.7"


def test_condition_labels():
    assert condition_labels([("S", "X", ""), ("S", "X", "A0"), ("A0", "X", "")]) == \
        {("S", "X", ""): "default", ("S", "X", "A0"): "A0", ("A0", "X", ""): ""}
    assert condition_labels([("S", "X", "A0"), ("S", "X", "")])[("S", "X", "")] == "default"


def test_truth_table():
    assert truth_table("(!A0 * A1)", ["A0", "A1", "S"], "kit") == truth_table("!A0&A1", ["A0", "A1", "S"], "ours")
    assert truth_table("A0&!A1", ["A0", "A1"], "ours") != truth_table("!A0&A1", ["A0", "A1"], "ours")
    assert truth_table("1", ["A"], "tie") == (True, True)
    with pytest.raises(LibertyError, match="names TE_B"):
        truth_table("!TE_B", ["A", "EN"], "ours")
    with pytest.raises(LibertyError, match="is not a Liberty function"):
        truth_table("A0 &", ["A0"], "ours")


def test_garbled_condition_fails(tmp_path):
    path = variant(tmp_path, 'when : "A0&!A1";', 'when : "A0&!";', case=CONDITIONAL)
    with pytest.raises(LibertyError, match=r"gimux_tt\.lib.*is not a Liberty function"):
        compare({"tt": read_liberty(path, "tt")}, {}, "gimux_mux2_1", {"gimux_mux2_1": {}})


def test_kit_counts_its_own_output_capacitance(kit_tt):
    """sg13g2_ebufn_8 starts its load axis at 1 fF plus Z's 17.552 fF rising and 28.5474 fF falling."""
    arcs = {(arc.source, arc.kind): arc for arc in cell_arcs(kit_tt["tt"], "sg13g2_ebufn_8")}
    data = arcs["A", "combinational"]
    print(f"A to Z: loads {data.loads} fF, own {data.own} fF, rise {data.rise} ps")
    assert data.own == pytest.approx((17.552, 28.5474))
    assert data.loads[0] == pytest.approx(1.0, abs=1e-3) and data.loads[2] == pytest.approx(864.0, abs=1e-3)
    # 0.143744 and 0.781024 ns at the third slew, first and fifth index
    assert data.rise[0] == pytest.approx(143.744) and data.rise[2] == pytest.approx(781.024)
    # 0.16775 ns at the third slew and first index of the falling enable table
    assert arcs["TE_B", "three_state_enable"].fall[0] == pytest.approx(167.75)

    ours = {(arc.source, arc.kind): arc for arc in cell_arcs(read_liberty(ROOT / "lib" / "gimux_tt.lib", "tt"), "gimux_tbuf_8")}
    assert ours["A", "combinational"].own == (0.0, 0.0)


def test_own_capacitance_in_the_load_axis(tmp_path):
    shifted = variant(tmp_path, A_FALL_INDEX, A_FALL_INDEX.replace("0.001, 0.004, 0.01, 0.02, 0.05", "0.003, 0.006, 0.012, 0.022, 0.052"))
    shifted.write_text(shifted.read_text().replace('three_state : "!EN";', 'three_state : "!EN";\n      capacitance : 0.002;'))
    arc = next(arc for arc in small_arcs(shifted) if arc.source == "A")
    print(f"A to Z with Z's 2 fF in the fall axis: own {arc.own}, fall {arc.fall}")
    assert arc.own == pytest.approx((0.0, 2.0))
    assert arc.fall == pytest.approx(A_FALL)

    print("a first load that is neither the template's nor that plus Z's capacitance")
    wrong = variant(tmp_path, A_FALL_INDEX, A_FALL_INDEX.replace("0.001, 0.004", "0.0015, 0.004"), "wrong.lib")
    with pytest.raises(LibertyError, match=r"wrong\.lib.*is neither the template's"):
        small_arcs(wrong)


def test_missing_kit_liberty_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(LibertyError, match=r"sg13g2_stdcell_typ_1p20V_25C\.lib: no such file in the PDK"):
        read_kit(["tt"])
    with pytest.raises(LibertyError, match="no kit Liberty"):
        read_kit(["nokit"])


def test_missing_kit_cell_fails(conditional, kit_tt):
    with pytest.raises(LibertyError, match=r"sg13g2_stdcell_typ_1p20V_25C\.lib: 0 cells named nokit"):
        compare(conditional, kit_tt, "gimux_mux2_1", {"gimux_mux2_1": {"nokit": {}}})
    with pytest.raises(LibertyError, match="gimux_mux2_1: no entry in the kit cell list"):
        compare(conditional, kit_tt, "gimux_mux2_1", {})


def test_kit_at_other_conditions_fails(conditional):
    kits = read_kit(["ss"])
    with pytest.raises(LibertyError, match=r"slow_1p08V_125C\.lib: is at ss \(1\.08 V, 125 C\)"):
        check_kit(conditional, {"tt": kits["ss"]})
    with pytest.raises(LibertyError, match="no kit Liberty for corner tt"):
        check_kit(conditional, {})


def test_table_names_its_sources(tmp_path, kit_tt):
    for corner in ("tt", "ss", "ff"):
        shutil.copy(SMALL, tmp_path / f"gimux_{corner}.lib")
    libraries = read_corners(tmp_path)
    page = document(libraries, kit_tt, all_comparisons(libraries, kit_tt, SMALL_KIT_CELLS))
    digest = hashlib.sha256(SMALL.read_bytes()).hexdigest()[:12]
    kit_digest = hashlib.sha256(pdk_file("libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib").read_bytes()).hexdigest()[:12]
    print(f"small.lib {digest}, kit {kit_digest}")
    sources = table_rows(page.splitlines()[page.splitlines().index("Sources"):])
    assert [row["SHA-256 (first 12 digits)"] for row in sources] == [digest] * 3 + [kit_digest]
    assert sources[-1]["File"] == "``$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib``"
    assert "commit" not in page



@pytest.mark.parametrize("loads, passes", [
    ("0.0010009, 0.004, 0.01, 0.02, 0.05", True),
    ("0.0010011, 0.004, 0.01, 0.02, 0.05", False),
    ("0.001, 0.004, 0.01, 0.02, 0.0500009", True),
    ("0.001, 0.004, 0.01, 0.02, 0.0500011", False),
])
def test_load_tolerance(tmp_path, loads, passes):
    """A first load within 1e-6 pF of the template's and a fifth within 1e-6 pF of the rise table's pass."""
    path = variant(tmp_path, A_FALL_INDEX, A_FALL_INDEX.replace("0.001, 0.004, 0.01, 0.02, 0.05", loads))
    print(f"A to Z cell_fall loads {loads}")
    if passes:
        small_arcs(path)
    else:
        with pytest.raises(LibertyError, match="is neither the template's|differ in slew or external load indices"):
            small_arcs(path)


def test_two_groups_for_one_state_fail(tmp_path):
    path = variant(tmp_path, 'when : "A0&!A1";', 'when : "A1&!A0";', case=CONDITIONAL)
    with pytest.raises(LibertyError, match=r"gimux_tt\.lib: cell gimux_mux2_1 arc S to X: two combinational groups for the same state"):
        compare({"tt": read_liberty(path, "tt")}, {}, "gimux_mux2_1", {"gimux_mux2_1": {}})


# Bias pins of the MCML cells

BIAS_PIN = """    pin (VB) {
      direction : input;
    }
    pin (A) {"""


def test_bias_pin_needs_no_capacitance(tmp_path):
    print("a bias pin named by the configuration is no signal input and needs no capacitance")
    path = variant(tmp_path, "    pin (A) {", BIAS_PIN)
    with pytest.raises(LibertyError, match="no capacitance"):
        small_arcs(path)
    arcs = cell_arcs(read_liberty(path, "tt"), "small_tbuf", frozenset({"VB"}))
    assert sorted(arc.source for arc in arcs) == ["A", "EN", "EN"]

    print("a timing group related to a bias pin fails")
    with pytest.raises(LibertyError, match="related to bias pin A"):
        cell_arcs(read_liberty(path, "tt"), "small_tbuf", frozenset({"VB", "A"}))


def test_bias_pins_of_the_configuration(tmp_path):
    print("bias pins from the MCML configuration, and a missing or garbled one")
    found = bias_pins()
    assert found["gimux_cml_mux2"] == {"VBN"}
    assert found["gimux_cml_bias"] == {"IB", "VBN"}
    with pytest.raises(LibertyError, match="no such configuration"):
        bias_pins(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[cell]\nname = ")
    with pytest.raises(LibertyError, match="not readable as TOML"):
        bias_pins(garbled)


def tbuf_at(tmp_path, capacitance):
    """small_tbuf at tt with both inputs at one capacitance (pF), as its kit-less comparison."""
    source = SMALL.read_text()
    for old in ("capacitance : 0.003;", "capacitance : 0.0166;"):
        assert old in source
        source = source.replace(old, f"capacitance : {capacitance};")
    path = tmp_path / "gimux_tt.lib"
    path.write_text(source)
    return compare({"tt": read_liberty(path, "tt")}, {}, "small_tbuf", SMALL_KIT_CELLS)


def test_fanout_note_in_first_grid_cell(tmp_path):
    # 3 x 1.33 fF = 3.99 fF, just inside the first grid cell of 1 to 4 fF
    comparison = tbuf_at(tmp_path, 0.00133)
    note = fanout_note(comparison, ("small_tbuf",))
    print(note)
    assert "(1 fF and 4 fF)" in note
    assert fanout_note(comparison, ("gimux_inv_2",)) == ""


def test_fanout_note_past_first_grid_cell_fails(tmp_path):
    # 3 x 1.34 fF = 4.02 fF, just past the first grid cell, which the note is not about
    comparison = tbuf_at(tmp_path, 0.00134)
    print(f"fan-out loads: {[arc.loads[1] for pair in comparison.pairs for arc in pair.ours.values()]} fF")
    with pytest.raises(LibertyError, match="not between the first two"):
        fanout_note(comparison, ("small_tbuf",))


def test_committed_inverter_note():
    libraries = read_corners(ROOT / "lib")
    note = fanout_note(compare(libraries, {}, "gimux_inv_2", {"gimux_inv_2": {}}))
    print(note)
    assert "(1 fF and 46.8 fF)" in note
