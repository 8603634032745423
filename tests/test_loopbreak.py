"""Loop break in the driver's netlist"""

import os
import subprocess
import sys

import pytest

from rawhide.loopbreak import LoopBreakError, cut_loop, logical_lines, parse
from rawhide.spice import ROOT

EXPECTED = {"rppd": 1, "cap_cmim": 1}

# Flat cell as an extraction writes it
FLAT = """* flat driver
.subckt drv inp padp vdd vss
X0 xcmfb_sense_tap tap vss rppd w=1u l=3.6u b=0
X1 tap xcmfb_sense_tap cap_cmim w=51.6u
+ l=51.6u
X2 xcmfb_fold xcmfb_sense_tap xcmfb_pair_source vss sg13_lv_nmos w=84u l=0.26u ng=12
X3 padp tap vss rppd w=10u l=1.65u b=0
X4 tap vss cap_cmim w=57.7u l=57.7u
C0 tap xcmfb_sense_tap 0.4f
C1 tap vss 12f
C2 xcmfb_sense_tap vss 3f
.ends
"""

# Lines of the flat cell that the cut changes, the others being copied as they are
FLAT_CHANGES = {
    ".subckt drv inp padp vdd vss": ".subckt drv_loop_cut inp padp vdd vss tap loop_break",
    "X0 xcmfb_sense_tap tap vss rppd w=1u l=3.6u b=0": "X0 xcmfb_sense_tap loop_break vss rppd w=1u l=3.6u b=0",
    "X1 tap xcmfb_sense_tap cap_cmim w=51.6u l=51.6u": "X1 loop_break xcmfb_sense_tap cap_cmim w=51.6u l=51.6u",
    "C0 tap xcmfb_sense_tap 0.4f": "C0 loop_break xcmfb_sense_tap 0.4f",
}

# The same driver as a schematic, with the CMFB a subcircuit of its own
HIERARCHY = """* driver schematic
.subckt drv_cmfb tap trim vdd vss
xr_shift sense_tap tap vss rppd w=1u l=3.6u b=0
xc_shift sense_tap tap cap_cmim w=51.6u l=51.6u
xm_pair trim sense_tap vss vss sg13_lv_nmos w=84u l=0.26u ng=12
.ends
.subckt drv_termination padp tap vss
xr_p padp tap vss rppd w=10u l=1.65u b=0
.ends
.subckt drv inp padp vdd vss
xtermination padp tap vss drv_termination
xcmfb tap trim vdd vss drv_cmfb
cw_tap tap vss 10f
.ends
"""

HIERARCHY_CUT = """.subckt drv_cmfb_loop_cut tap trim vdd vss loop_break
xr_shift sense_tap loop_break vss rppd w=1u l=3.6u b=0
xc_shift sense_tap loop_break cap_cmim w=51.6u l=51.6u
xm_pair trim sense_tap vss vss sg13_lv_nmos w=84u l=0.26u ng=12
.ends
.subckt drv_loop_cut inp padp vdd vss tap loop_break
xtermination padp tap vss drv_termination
xcmfb tap trim vdd vss loop_break drv_cmfb_loop_cut
cw_tap tap vss 10f
.ends
"""


def copies(text):
    """The subcircuits that a cut appended, after its comment line."""
    return text.split("* drv with the loop broken between tap and xcmfb_sense_tap\n", 1)[1]


def test_flat_cut_moves_the_shift_resistor_capacitor_and_wiring():
    text, cut = cut_loop(FLAT, "drv", "tap", "xcmfb_sense_tap", EXPECTED)
    print("\n".join(f"{name} ({model})" for _, name, model in cut))
    assert text.startswith(FLAT.rstrip("\n"))
    assert logical_lines(copies(text)) == [FLAT_CHANGES.get(line, line) for line in logical_lines(FLAT)]
    assert sorted(cut) == [("", "C0", "c"), ("", "X0", "rppd"), ("", "X1", "cap_cmim")]


def test_hierarchical_cut_threads_the_break_up_to_the_cell():
    text, cut = cut_loop(HIERARCHY, "drv", "tap", "xcmfb_sense_tap", EXPECTED)
    assert copies(text) == HIERARCHY_CUT
    assert sorted(cut) == [("xcmfb", "xc_shift", "cap_cmim"), ("xcmfb", "xr_shift", "rppd")]

    # Keep the original cells for a closed-loop instance
    cells = parse(text)
    assert {"drv", "drv_cmfb", "drv_loop_cut", "drv_cmfb_loop_cut"} <= set(cells)
    assert cells["drv_termination"].elements[0].tokens[2] == "tap"


def test_dotted_and_resistive_net_names():
    # A net inside x1 may be written x1.n, and a resistive extraction names other pieces NET__*
    text = FLAT.replace("xcmfb_sense_tap", "xcmfb.sense_tap").replace("X0 xcmfb.sense_tap tap",
                                                                       "X0 xcmfb.sense_tap tap__2")
    result, cut = cut_loop(text, "drv", "tap", "xcmfb_sense_tap", EXPECTED)
    assert "X0 xcmfb.sense_tap loop_break vss rppd" in result
    assert len(cut) == 3


@pytest.mark.parametrize("case, change, message", [
    ("no resistor", ("X0 xcmfb_sense_tap tap", "X0 xcmfb_sense_tap node"), "0 rppd where 1 expected"),
    ("no capacitor", ("X1 tap xcmfb_sense_tap", "X1 tap vss"), "0 cap_cmim where 1 expected"),
    ("two resistors", ("X3 padp tap", "X3 xcmfb_sense_tap tap"), "2 rppd where 1 expected"),
    ("a transistor", ("X2 xcmfb_fold", "X2 tap"), "unexpected X2 (sg13_lv_nmos)"),
])
def test_wrong_devices_fail(case, change, message):
    print(f"cutting a netlist with {case}")
    with pytest.raises(LoopBreakError, match=message.replace("(", r"\(").replace(")", r"\)")):
        cut_loop(FLAT.replace(*change), "drv", "tap", "xcmfb_sense_tap", EXPECTED)


def test_doubled_devices_in_the_hierarchy_fail():
    # A capacitor split in two parallel devices is not the one the cut expects
    text = HIERARCHY.replace("xc_shift sense_tap tap cap_cmim w=51.6u l=51.6u",
                             "xc_shift1 sense_tap tap cap_cmim w=36.5u l=36.5u\n"
                             "xc_shift2 sense_tap tap cap_cmim w=36.5u l=36.5u")
    with pytest.raises(LoopBreakError, match="2 cap_cmim where 1 expected"):
        cut_loop(text, "drv", "tap", "xcmfb_sense_tap", EXPECTED)


def test_missing_cell_and_taken_names_fail():
    with pytest.raises(LoopBreakError, match="no subcircuit other"):
        cut_loop(FLAT, "other", "tap", "xcmfb_sense_tap", EXPECTED)
    with pytest.raises(LoopBreakError, match="already has a net loop_break"):
        cut_loop(FLAT.replace("xcmfb_fold", "loop_break"), "drv", "tap", "xcmfb_sense_tap", EXPECTED)


def test_bench_stops_on_a_netlist_without_the_devices(tmp_path):
    # The bench must fail before any simulation when the cut finds the wrong devices
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT.replace("drv", "txdrv"))
    header = tmp_path / "header.spice"
    header.write_text("* corner\n")
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.2", SIGNOFF_TEMP="27")
    netlist.write_text(FLAT.replace("drv", "txdrv").replace("X1 tap xcmfb_sense_tap", "X1 tap vss"))
    print("running the bench on a netlist without the bypass capacitor")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "driver_loop.py")], env=env,
                            capture_output=True, text=True, cwd=ROOT)
    print(result.stderr)
    assert result.returncode != 0
    assert "0 cap_cmim where 1 expected" in result.stderr
    assert "phase_margin_deg" not in result.stdout
    assert not (tmp_path / "driver_loop.sp").exists()


# The shift resistor drawn as two pieces in series, as the layout draws it
CHAIN = FLAT.replace("X0 xcmfb_sense_tap tap vss rppd w=1u l=3.6u b=0",
                     "X0 mid tap vss rppd w=1u l=1.8u b=0\n"
                     "X5 xcmfb_sense_tap mid vss rppd w=1u l=1.8u b=0\n"
                     "C3 mid vss 0.2f")


def test_chain_of_pieces_is_cut_at_the_tap_end():
    text, cut = cut_loop(CHAIN, "drv", "tap", "xcmfb_sense_tap", EXPECTED)
    assert sorted(cut) == [("", "C0", "c"), ("", "X0", "rppd"), ("", "X1", "cap_cmim")]
    copied = copies(text)
    assert "X0 mid loop_break vss rppd w=1u l=1.8u b=0" in copied
    assert "X5 xcmfb_sense_tap mid vss rppd w=1u l=1.8u b=0" in copied


def test_chain_whose_middle_drives_a_gate_fails():
    # A middle net that also reaches a transistor is no resistor chain
    text = CHAIN.replace("X2 xcmfb_fold xcmfb_sense_tap", "X2 xcmfb_fold mid")
    with pytest.raises(LoopBreakError, match="0 rppd where 1 expected"):
        cut_loop(text, "drv", "tap", "xcmfb_sense_tap", EXPECTED)


def test_chain_of_pieces_reversed_order():
    # The pieces listed the other way round give the same cut
    text = CHAIN.replace("X0 mid tap vss", "X0 tap mid vss")
    _, cut = cut_loop(text, "drv", "tap", "xcmfb_sense_tap", EXPECTED)
    assert ("", "X0", "rppd") in cut and ("", "X5", "rppd") not in cut


def test_chain_with_a_branch_fails():
    # A third piece on the middle net makes it a divider, not one resistor
    text = CHAIN.replace("C3 mid vss 0.2f", "X6 mid vss vss rppd w=1u l=1.8u b=0")
    with pytest.raises(LoopBreakError, match="0 rppd where 1 expected"):
        cut_loop(text, "drv", "tap", "xcmfb_sense_tap", EXPECTED)
