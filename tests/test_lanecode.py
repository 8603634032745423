# Deskew code choice

import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from rawhide import lanedeck, stimulus  # noqa: E402

UI = stimulus.UI
PS = 1e-12


def load_lane():
    spec = importlib.util.spec_from_file_location("lane_bench_code", ROOT / "benches" / "lane.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


lane = load_lane()


def test_choose_code_centres_the_sample():
    print("choose: 7 ps a code, equal chains and instants")
    delay = 300 * PS + 7 * PS * np.arange(128)
    code, error_e, error_o = lane.choose_code(delay, delay, 20 * PS, 20 * PS)
    assert abs(error_e) <= 3.5 * PS
    assert error_e == error_o

    # The sample must land half a UI after the pad edge, modulo one UI
    phase = (delay[code] - 20 * PS - UI / 2) % UI
    assert min(phase, UI - phase) == pytest.approx(abs(error_e), abs=1e-16)


def test_planned_offsets_known_answer():
    print("plan: two codes, known delays and instants")
    delay_e = np.array([1.100, 1.120]) * 1e-9
    delay_o = np.array([1.110, 1.130]) * 1e-9
    error_e, error_o, copy = lane.planned_offsets(delay_e, delay_o, 15 * PS, -5 * PS)

    # 1100 - 15 - 250 = 835 ps, which is 165 ps before the middle of the bit two UIs on
    assert error_e == pytest.approx([-165 * PS, -145 * PS], abs=1e-16)
    assert error_o == pytest.approx([-135 * PS, -115 * PS], abs=1e-16)
    assert list(copy) == [2, 2]


def test_planned_offsets_sign():
    print("plan: a late clock gives a positive offset")
    delay = np.array([0.760, 0.770]) * 1e-9
    error_e, error_o, _ = lane.planned_offsets(delay, delay, 0.0, 0.0)
    assert error_e == pytest.approx([10 * PS, 20 * PS], abs=1e-16)
    assert error_o == pytest.approx([10 * PS, 20 * PS], abs=1e-16)


def test_choose_code_prefers_the_middle():
    print("choose: three copies one UI apart, the middle one kept")
    delay = 11 * PS * np.arange(128)
    code, error_e, _ = lane.choose_code(delay, delay, 0.0, 0.0)
    assert code == 68
    assert error_e == pytest.approx(-2 * PS, abs=1e-16)


def test_planned_offsets_share_one_copy():
    print("plan: slicers 40 ps apart on both sides of a copy boundary")
    delay_e = np.array([490, 500]) * PS
    delay_o = np.array([530, 540]) * PS
    error_e, error_o, copy = lane.planned_offsets(delay_e, delay_o, 0.0, 0.0)
    assert error_e[0] == pytest.approx(-260 * PS, abs=1e-16)
    assert error_o[0] == pytest.approx(-220 * PS, abs=1e-16)
    assert list(copy) == [1, 1]


@pytest.mark.parametrize("order", ["even late", "odd late"])
def test_choose_code_takes_the_worse_chain(order):
    print(f"choose: chains 40 ps apart, {order}")
    early = 300 * PS + 7 * PS * np.arange(128)
    late = early + 40 * PS
    delay_e, delay_o = (late, early) if order == "even late" else (early, late)
    code, error_e, error_o = lane.choose_code(delay_e, delay_o, 0.0, 0.0)

    # Split the 40 ps evenly, within half a step
    assert abs(error_e) <= 24 * PS and abs(error_o) <= 24 * PS
    assert abs(error_e - error_o) == pytest.approx(40 * PS, abs=1e-15)
    assert (error_e > error_o) == (order == "even late")


@pytest.mark.parametrize("order", ["even", "odd"])
def test_choose_code_uses_each_instant(order):
    print(f"choose: the {order} slicer samples 30 ps earlier")
    delay = 300 * PS + 7 * PS * np.arange(128)
    instant_e, instant_o = (30 * PS, 0.0) if order == "even" else (0.0, 30 * PS)
    code, error_e, error_o = lane.choose_code(delay, delay, instant_e, instant_o)
    assert error_o - error_e == pytest.approx(instant_e - instant_o, abs=1e-15)
    assert max(abs(error_e), abs(error_o)) <= 18.5 * PS


def test_choose_code_garbled_input():
    print("choose: unequal lengths, one code, a missing delay")
    delay = 7 * PS * np.arange(10)
    with pytest.raises(ValueError, match="one delay"):
        lane.choose_code(delay, delay[:-1], 0.0, 0.0)
    with pytest.raises(ValueError, match="one delay"):
        lane.choose_code(delay[:1], delay[:1], 0.0, 0.0)
    broken = delay.copy()
    broken[4] = np.nan
    with pytest.raises(ValueError, match="not a number"):
        lane.choose_code(broken, delay, 0.0, 0.0)
    with pytest.raises(ValueError, match="not a number"):
        lane.choose_code(delay, broken, 0.0, 0.0)


# Decks

class DeckCorner:
    name = "tt"
    vdd = 1.2
    header = Path("header.spice")
    netlist = Path("cells.spice")


def pwl_points(deck, source):
    line = next(line for line in deck.splitlines() if line.startswith(source + " "))
    values = [float(value) for value in line[line.index("pwl(") + 4:line.rindex(")")].split()]
    return list(zip(values[0::2], values[1::2]))


def test_clock_path_deck_holds_the_first_code():
    print("deck: code 71 (1000111) from time zero, then 72 (1001000)")
    deck, stop = lanedeck.clock_path_deck(DeckCorner(), [71, 72], 10e-9, 4e-9, netlist_text="")
    assert stop == pytest.approx(18e-9)
    assert lanedeck.POWER_UP in deck
    for bit, first, second in ((0, 1, 0), (3, 0, 1), (6, 1, 1), (4, 0, 0)):
        points = pwl_points(deck, f"vcode{bit}")
        assert points[0] == (0.0, first * 1.2)
        assert points[-1][1] == pytest.approx(second * 1.2)
        if first != second:
            assert points[-1][0] == pytest.approx(14e-9 + 50e-12)
        else:
            assert len(points) == 1


def test_complementary_bench_clocks_start_apart():
    print("deck: ck1g starts low and ck1gb high, edges together")
    text = lanedeck.clock_sources(1.2)
    ck1g = next(line for line in text.splitlines() if line.startswith("vck1g_src"))
    ck1gb = next(line for line in text.splitlines() if line.startswith("vck1gb_src"))
    assert "pulse(0 1.2 200p" in ck1g
    assert "pulse(1.2 0 200p" in ck1gb
    assert ck1g.split("200p")[1] == ck1gb.split("200p")[1]


def test_lane_and_txclk_decks_start_by_power_up():
    print("deck: lane at code 50 (0110010) and txclk phase, both from the power-up")
    sequence = stimulus.lane_sequence()
    edges = 8e-9 + stimulus.WORD_PERIOD * np.arange(len(sequence.words) + 8)
    deck = lanedeck.lane_deck(DeckCorner(), sequence, edges, 50, 20e-9, netlist_text="")
    assert lanedeck.POWER_UP in deck
    assert lanedeck.POWER_UP in lanedeck.txclk_deck(DeckCorner(), netlist_text="")
    line = next(line for line in deck.splitlines() if line.startswith("xdeskew "))
    assert line.split()[3:10] == ["zero", "one", "zero", "zero", "one", "one", "zero"]
