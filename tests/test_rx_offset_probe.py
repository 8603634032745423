"""Slicer pair probe of the offset bench"""

import os
import re
from pathlib import Path

import pytest

from rawhide.spice import ROOT, SpiceError, parse_figures, run_deck

BENCH = ROOT / "benches" / "rx_offset.spice"
CASE = ROOT / "tests" / "cases" / "slicer_pair_probe.spice"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def probe_block():
    """The bench's own control lines that read the slicer pairs."""
    text = BENCH.read_text()
    start = text.index("* Print both slicer pairs")
    return text[start:text.index(".endc", start)]


def probe_deck(odd_peak="{vdd}"):
    body = CASE.read_text().replace("{odd_peak}", odd_peak)
    return "\n".join([
        "slicer pair probe",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        ".temp 27",
        ".param vdd=1.2",
        body,
        ".control",
        probe_block(),
        ".endc",
        ".end",
    ])


def operating_gm_id(tmp_path, tail):
    """gm/Id of the probe device with its tail held at a fixed voltage."""
    deck = "\n".join([
        "probe device at a fixed tail",
        f".lib {MODELS}/cornerMOSlv.lib mos_tt",
        ".temp 27",
        "vgate gate 0 0.9",
        "vdrain drain 0 1.2",
        f"vtail tail 0 {tail}",
        "xminp drain gate tail 0 sg13_lv_nmos w=1u l=0.13u ng=1",
        ".control",
        "op",
        "let ratio = @n.xminp.nsg13_lv_nmos[gm] / @n.xminp.nsg13_lv_nmos[ids]",
        'echo "ratio = $&ratio"',
        ".endc",
        ".end",
    ])
    log, _, _ = run_deck(deck, tmp_path / f"op_{tail}", "op")
    return parse_figures(log)["ratio"]


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    print("running the probe deck with known tail ramps")
    log, _, _ = run_deck(probe_deck(), tmp_path_factory.mktemp("probe"), "probe")
    return parse_figures(log)


def test_tail_read_at_rising_ninety_percent(figures):
    # The even tail is 190 mV at the rising 90 % point, 150 mV at 50 % and 410 mV at the fall
    assert figures["slicer_even_tail_vds_mv"] == pytest.approx(190.0, abs=0.5)


def test_odd_slicer_read_on_its_own_clock(figures):
    # 0.5 V less 0.5 mV per ps for 690 ps; the even instant would give 405 mV
    assert figures["slicer_odd_tail_vds_mv"] == pytest.approx(155.0, abs=0.5)


def test_gm_id_matches_an_operating_point(figures, tmp_path):
    print("checking gm/Id against fixed-tail operating points")
    assert figures["slicer_even_gm_id"] == pytest.approx(operating_gm_id(tmp_path, 0.19), rel=0.01)
    assert figures["slicer_odd_gm_id"] == pytest.approx(operating_gm_id(tmp_path, 0.155), rel=0.01)


def test_gm_id_differs_between_the_two_instants(figures):
    assert abs(figures["slicer_even_gm_id"] - figures["slicer_odd_gm_id"]) > 0.05 * figures["slicer_odd_gm_id"]


def test_clock_that_never_reaches_ninety_percent_fails(tmp_path):
    print("running the probe deck with a weak odd clock")
    with pytest.raises(SpiceError):
        run_deck(probe_deck(odd_peak="0.8"), tmp_path, "weak")
    log = (tmp_path / "weak.log").read_text()
    assert re.search(r"measure\s+odd_start", log)
    figures = parse_figures(log)
    assert "slicer_odd_tail_vds_mv" not in figures
    assert "slicer_odd_gm_id" not in figures
    assert figures["slicer_even_tail_vds_mv"] == pytest.approx(190.0, abs=0.5)
