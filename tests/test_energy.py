"""Switching and input-pin energy"""

from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from gimux.charlib import deck
from gimux.charlib.measure import MeasureError, passive_figures, supply_energy
from gimux.spice import KIT, Ngspice, pdk_root

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss", "ff"]
VDD = 1.2
TIME = np.linspace(0, 1e-9, 1001)

# the point of the second simulation: third input slew and fourth load of the kit's grid
SLEW_INDEX, LOAD_INDEX = 2, 3


def text(value):
    return str(value).strip('"')


def quiet_wave(output_bump=0.0):
    """An input rise from 100 to 200 ps with rail currents and an output held low but for a bump."""
    pulse = np.interp(TIME, [150e-12, 160e-12, 340e-12, 350e-12], [0, 1, 1, 0])
    return {
        "time": TIME,
        "vin": np.interp(TIME, [100e-12, 200e-12], [0, VDD]),
        "vout": output_bump * np.interp(TIME, [200e-12, 250e-12, 300e-12], [0, 1, 0]),
        "iin": -20e-6 * np.interp(TIME, [100e-12, 110e-12, 190e-12, 200e-12], [0, 1, 1, 0]),
        "ivdd": -(1e-9 + 30e-6 * pulse),
        "ivss": 1e-9 + 50e-6 * pulse,
    }


def test_supply_energy_by_hand():
    # 30 uA out of VDD and 50 uA into VSS for 190 ps: 5.7 and 9.5 fC, mean 7.6 fC, 9.12 fJ at 1.2 V
    energy = supply_energy(quiet_wave(), VDD, 100e-12, 900e-12)
    print(f"supply energy {energy * 1e15:.4f} fJ, by hand 9.12 fJ")
    assert energy == pytest.approx(9.12e-15, rel=1e-3, abs=0)

    # the rails swapped give the same mean
    wave = quiet_wave()
    wave["ivdd"], wave["ivss"] = -wave["ivss"], -wave["ivdd"]
    assert supply_energy(wave, VDD, 100e-12, 900e-12) == pytest.approx(9.12e-15, rel=1e-3, abs=0)


def test_passive_output_bound():
    limit = 0.3 * VDD
    print(f"an output bump just inside and just past {limit:.3f} V")
    passive_figures(quiet_wave(0.99 * limit), VDD, "rise", 100e-12, 900e-12, {"vout": 0.0}, limit)
    with pytest.raises(MeasureError, match="moved"):
        passive_figures(quiet_wave(1.01 * limit), VDD, "rise", 100e-12, 900e-12, {"vout": 0.0}, limit)

    print("an input that has not settled")
    wave = quiet_wave()
    wave["vin"] = np.interp(TIME, [100e-12, 200e-12], [0, 0.9 * VDD])
    with pytest.raises(MeasureError):
        passive_figures(wave, VDD, "rise", 100e-12, 900e-12, {}, limit)


def test_supply_energy_needs_both_rails():
    wave = quiet_wave()
    del wave["ivss"]
    with pytest.raises(KeyError):
        supply_energy(wave, VDD, 100e-12, 900e-12)


def power_tables(library):
    """Every power table of every cell, named by cell, pin and condition."""
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for group in pin.get_groups("internal_power"):
                related = text(group["related_pin"]) if "related_pin" in group else pin.args[0]
                condition = text(group["when"]) if "when" in group else "default"
                for name in ("rise_power", "fall_power"):
                    yield f"{cell.args[0]} {pin.args[0]} {related} {condition} {name}", np.asarray(group.get_group(name).get_array("values"))


@pytest.mark.parametrize("corner", CORNERS)
def test_no_negative_energy(corner):
    library = parse_liberty((ROOT / "lib" / f"gimux_{corner}.lib").read_text())
    tables = dict(power_tables(library))
    print(f"{corner}: {len(tables)} power tables, least entry {min(values.min() for values in tables.values()) * 1e3:.3f} fJ")
    assert tables
    negative = [name for name, values in tables.items() if (values < 0).any()]
    assert not negative, negative


@pytest.mark.parametrize("corner", CORNERS)
def test_every_quiet_input_has_power(corner):
    library = parse_liberty((ROOT / "lib" / f"gimux_{corner}.lib").read_text())
    expected = {("gimux_mux2_1", "A0"): ["S"], ("gimux_mux2_1", "A1"): ["!S"], ("gimux_mux2_1", "S"): ["!A0&!A1", "A0&A1"],
                ("gimux_tbuf_8", "A"): ["!EN"]}
    for (cell, pin), conditions in expected.items():
        groups = library.get_group("cell", cell).get_group("pin", pin).get_groups("internal_power")
        found = [text(group["when"]) for group in groups]
        print(f"{corner}: {cell} {pin} input power when {found}")
        assert found == conditions
        for group in groups:
            assert np.asarray(group.get_group("rise_power").get_array("values")).shape == (1, 7)


def test_inverter_fall_energy_against_ngspice(tmp_path):
    library = parse_liberty((ROOT / "lib" / "gimux_tt.lib").read_text())
    group, = library.get_group("cell", "gimux_inv_2").get_group("pin", "Y").get_groups("internal_power")
    slews = group.get_group("fall_power").get_array("index_1")[0]
    loads = group.get_group("fall_power").get_array("index_2")[0]
    table = float(group.get_group("fall_power").get_array("values")[SLEW_INDEX][LOAD_INDEX]) * 1e-12
    other = float(group.get_group("rise_power").get_array("values")[SLEW_INDEX][LOAD_INDEX]) * 1e-12
    slew, load = float(slews[SLEW_INDEX]) * 1e-9, float(loads[LOAD_INDEX]) * 1e-12

    netlist = ROOT / "build" / "extracted" / "gimux_inv_2.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist}: no extracted netlist (run make extract first)")
    ports = deck.subckt_ports(netlist, "gimux_inv_2")
    models = pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    start, ramp, window = 0.1e-9, slew / 0.6, 2e-9
    circuit = "\n".join([
        "* gimux_inv_2 fall energy",
        f".lib {models} mos_tt",
        f".include {netlist}",
        ".temp 25",
        f"xdut {' '.join(ports)} gimux_inv_2",
        f"vvdd VDD 0 {VDD}",
        "vvss VSS 0 0",
        f"va A 0 pwl(0 0 {start} 0 {start + ramp} {VDD})",
        f"cload Y 0 {load}",
        ".end", ""])

    # integrate both rails over the window, and take the leakage from the currents at its end
    end = start + window
    script = "\n".join([
        "*ng_script", ".control", f"tran 1p {end + 10e-12} 0 5p",
        f"meas tran drawn integ i(vvdd) from={start} to={end}",
        f"meas tran returned integ i(vvss) from={start} to={end}",
        f"meas tran supply_end find i(vvdd) at={end}",
        f"meas tran ground_end find i(vvss) at={end}",
        f"meas tran output_end find v(y) at={end}",
        "echo @@energy $&drawn $&returned $&supply_end $&ground_end $&output_end",
        "destroy all", ".endc", ""])
    with Ngspice(tmp_path / "inverter") as sim:
        sim.source("circuit.cir", circuit)
        lines = sim.source("energy.ngs", script)
    values, = [[float(field) for field in line.split()[1:]] for line in lines if line.startswith("@@energy")]
    drawn, returned, supply_end, ground_end, output_end = values
    assert output_end < 0.01 * VDD, "the output has not fallen by the window's end"
    leakage = (-supply_end + ground_end) / 2 * window
    energy = VDD * ((-drawn + returned) / 2 - leakage) - load * VDD * VDD / 2
    print(f"inv_2 fall at {slew * 1e12:.0f} ps, {load * 1e15:.1f} fF: {energy * 1e15:.3f} fJ from ngspice, "
          f"{table * 1e15:.3f} fJ in Liberty, {other * 1e15:.3f} fJ for the rise")
    assert energy > 0

    # The inverter's two edges differ by only 8% here, so the bound is 3% to tell them apart.
    assert table == pytest.approx(energy, rel=0.03, abs=0)
    assert other != pytest.approx(energy, rel=0.03, abs=0)
