"""Merge of an extracted cell's parallel fingers"""

import os
from pathlib import Path
from types import SimpleNamespace

import pytest

from rawhide import fingers
from rawhide.spice import SpiceError, parse_figures, run_deck

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
NMOS = "sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0"
PMOS = "sg13_lv_pmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0"

CELL = f"""* cell, extracted
.subckt cell a y vdd vss
X0 y a vss vss {NMOS}
X1 y a vdd vdd {PMOS}
X2 y a vss vss {NMOS}
X3 y a vdd vdd {PMOS}
X4 y a vss vss {NMOS}
X5 vss a y vss {NMOS}
X6 y a vss vss {NMOS.replace("w=3u", "w=4u")}
X7 net1 vss vss rppd l=3.5u w=1u b=0
C0 y vss 1.5f
.ends cell
.subckt other a y vdd vss
X0 y a vss vss {NMOS}
X1 y a vss vss {NMOS}
.ends other
"""


def instances(text, cell):
    inside = text.split(f".subckt {cell}")[1].split(".ends")[0]
    return [line.split() for line in inside.split("\n")[1:] if line.strip()]


def test_identical_fingers_become_one_instance():
    text, counts = fingers.merge(CELL, ["cell"])
    print(f"merged cell: {counts}")
    lines = {" ".join(words[1:]): words for words in instances(text, "cell")}
    assert counts == {"cell": (7, 4)}
    assert lines[f"y a vss vss {NMOS} m=3"][0] == "X0"
    assert lines[f"y a vdd vdd {PMOS} m=2"][0] == "X1"


def test_fingers_that_differ_stay_apart():
    text, _ = fingers.merge(CELL, ["cell"])
    lines = [" ".join(words[1:]) for words in instances(text, "cell")]
    assert f"vss a y vss {NMOS}" in lines
    assert f"y a vss vss {NMOS.replace('w=3u', 'w=4u')}" in lines


def test_other_cards_and_cells_are_kept():
    text, _ = fingers.merge(CELL, ["cell"])
    lines = [" ".join(words) for words in instances(text, "cell")]
    assert "X7 net1 vss vss rppd l=3.5u w=1u b=0" in lines
    assert "C0 y vss 1.5f" in lines
    assert len(instances(text, "other")) == 2


def test_given_multipliers_add_up():
    text, counts = fingers.merge(CELL.replace(f"X2 y a vss vss {NMOS}", f"X2 y a vss vss {NMOS} m=4"), ["cell"])
    lines = [" ".join(words[1:]) for words in instances(text, "cell")]
    assert f"y a vss vss {NMOS} m=6" in lines
    assert counts["cell"] == (10, 4)


GARBLED = {
    "continuation": CELL.replace(f"X3 y a vdd vdd {PMOS}", f"X3 y a vdd vdd {PMOS[:12]}\n+ {PMOS[13:]}"),
    "multiplier": CELL.replace(f"X2 y a vss vss {NMOS}", f"X2 y a vss vss {NMOS} m=two"),
    "no .ends": CELL.split(".ends cell")[0],
}


@pytest.mark.parametrize("message", GARBLED)
def test_garbled_cell_fails(message):
    with pytest.raises(SpiceError, match=message):
        fingers.merge(GARBLED[message], ["cell"])


def test_missing_cell_fails():
    with pytest.raises(SpiceError, match="no subcircuit txdrv"):
        fingers.merge(CELL, ["txdrv"])


def test_mismatch_header_keeps_the_fingers(tmp_path):
    (tmp_path / "cells.spice").write_text(CELL)
    (tmp_path / "header.spice").write_text(f".lib {MODELS}/cornerMOSlv.lib mos_tt_mismatch\n")
    corner = SimpleNamespace(netlist=tmp_path / "cells.spice", header=tmp_path / "header.spice")
    text, said = fingers.read_netlist(corner, ["cell"])
    assert text == CELL and "mismatch" in said
    (tmp_path / "header.spice").write_text(f".lib {MODELS}/cornerMOSlv.lib mos_tt\n")
    text, said = fingers.read_netlist(corner, ["cell"])
    assert len(instances(text, "cell")) == 6 and "4 transistor instances for 7 fingers" in said


def test_merged_cell_draws_the_same_current(tmp_path):
    # Three NMOS fingers and two PMOS fingers at one bias: the kit must pass m on as mult
    merged, _ = fingers.merge(CELL, ["cell"])
    currents = {}
    for name, text in (("apart", CELL), ("merged", merged)):
        deck = "\n".join([
            f"fingers {name}", f".lib {MODELS}/cornerMOSlv.lib mos_tt", f".lib {MODELS}/cornerRES.lib res_typ",
            ".temp 27", text,
            "vdd vdd 0 1.2", "va a 0 0.6", "vy y 0 0.3",
            "xcell a y vdd 0 cell",
            ".control", "op", "let current = -1e6*i(vy)", 'echo "current_ua = $&current"', ".endc", ".end",
        ])
        print(f"running the {name} fingers at one bias")
        log, _, _ = run_deck(deck, tmp_path / name, "fingers")
        currents[name] = parse_figures(log)["current_ua"]
    print(f"currents: {currents}")
    assert abs(currents["apart"]) > 10
    assert currents["merged"] == pytest.approx(currents["apart"], rel=1e-6)
