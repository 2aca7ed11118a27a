"""MCML schematics from the sizing result"""

import argparse
import string
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
SIZING = Path(__file__).with_name("sizing.toml")

HEADER = """* $cell schematic
* Written by src/gimux/mcml/schematic.py from src/gimux/mcml/sizing.toml (make mcml).
* Edit the sizing or the template, never this file.
"""

MUX2 = string.Template(HEADER + """.SUBCKT gimux_cml_mux2 A0 A0_N A1 A1_N S S_N Y Y_N VBN VDD VSS
*.PININFO A0:I A0_N:I A1:I A1_N:I S:I S_N:I Y:O Y_N:O VBN:I VDD:B VSS:B
* matched rppd loads
XR0 VDD Y VSS rppd w=$load_width l=$load_length
XR1 VDD Y_N VSS rppd w=$load_width l=$load_length
* data pair of A0, selected by S_N
MN0 Y_N A0 N0 VSS sg13_lv_nmos w=$data_width l=$length ng=$data_fingers
MN1 Y A0_N N0 VSS sg13_lv_nmos w=$data_width l=$length ng=$data_fingers
* data pair of A1, selected by S
MN2 Y_N A1 N1 VSS sg13_lv_nmos w=$data_width l=$length ng=$data_fingers
MN3 Y A1_N N1 VSS sg13_lv_nmos w=$data_width l=$length ng=$data_fingers
* select pair
MN4 N0 S_N T VSS sg13_lv_nmos w=$select_width l=$length ng=$select_fingers
MN5 N1 S T VSS sg13_lv_nmos w=$select_width l=$length ng=$select_fingers
* tail, mirrored from gimux_cml_bias
MN6 T VBN VSS VSS sg13_lv_nmos w=$tail_width l=$tail_length ng=$tail_fingers
.ENDS
""")

BIAS = string.Template(HEADER + """.SUBCKT gimux_cml_bias IB VBN VDD VSS
*.PININFO IB:I VBN:O VDD:B VSS:B
* reference device, the tail's finger repeated fewer times
MN0 IB IB VSS VSS sg13_lv_nmos w=$reference_width l=$tail_length ng=$reference_fingers
* filter between the reference and the tails
XR0 IB VBN VSS rppd w=$filter_width l=$filter_length
MN1 VSS VBN VSS VSS sg13_lv_nmos w=$capacitor_width l=$capacitor_length ng=$capacitor_fingers
.ENDS
""")


def um(value):
    """SI metres in um, on the 5 nm grid."""
    return round(round(value * 1e6 / 0.005) * 0.005, 3)


def microns(value):
    """SI metres as a CDL size in um, on the 5 nm grid."""
    return f"{um(value):.3f}".rstrip("0").rstrip(".") + "u"


def load(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"{path}: no sizing result (run make mcml)")
    return tomllib.loads(path.read_text())


def sizes(sizing):
    """Every device size of both cells, in metres, and the finger counts, which the schematics and the layouts share."""
    mux, bias = sizing["mux2"], sizing["bias"]
    values = {name: mux[name] for name in ("length", "tail_length", "load_width", "load_length",
                                           "data_width", "select_width", "tail_width")}
    values |= {name: bias[name] for name in ("filter_width", "filter_length", "capacitor_width", "capacitor_length")}
    counts = {"data_fingers": mux, "select_fingers": mux, "tail_fingers": mux,
              "reference_fingers": bias, "capacitor_fingers": bias}
    for name, table in counts.items():
        if int(table[name]) != table[name] or table[name] < 1:
            raise ValueError(f"{name} is {table[name]}, not a whole number of fingers")
        values[name] = int(table[name])
    values["tail_finger_width"] = mux["tail_width"] / mux["tail_fingers"]
    values["reference_width"] = values["tail_finger_width"] * bias["reference_fingers"]
    values["data_finger_width"] = mux["data_finger_width"]
    if abs(values["data_finger_width"] * values["data_fingers"] - values["data_width"]) > 1e-12:
        raise ValueError(f"data_width {values['data_width']} is not data_fingers times data_finger_width")
    values["select_finger_width"] = mux["select_width"] / mux["select_fingers"]
    values["capacitor_finger_width"] = bias["capacitor_width"] / bias["capacitor_fingers"]
    return values


def fields(sizing):
    values = sizes(sizing)
    names = ("length", "tail_length", "load_width", "load_length", "data_width", "select_width", "tail_width",
             "filter_width", "filter_length", "capacitor_width", "capacitor_length", "reference_width")
    text = {name: microns(values[name]) for name in names}
    text |= {name: str(values[name]) for name in values if name.endswith("_fingers")}
    return text


def write(sizing, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    values = fields(sizing)
    written = []
    for cell, template in (("gimux_cml_mux2", MUX2), ("gimux_cml_bias", BIAS)):
        path = folder / f"{cell}.cdl"
        path.write_text(template.substitute(values, cell=cell))
        written.append(path)
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", default=SIZING)
    parser.add_argument("--out", default=ROOT / "cdl")
    args = parser.parse_args()
    for path in write(load(args.sizing), args.out):
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
