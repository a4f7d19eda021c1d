"""Review case runner"""

from pathlib import Path

import pytest

from emmfit.corners import CornerError, header
from emmfit.kit import KitError
from emmfit.review import ReviewError, parse_corner, run_case, with_extra_lines

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ".subckt block a b\nR1 a b 1k\n.ends\n"


def test_corner_parses():
    assert parse_corner("ss,1.62,-40,high,high") == ("ss", 1.62, -40.0, "high", "high")


def test_garbled_corner_fails():
    with pytest.raises(ReviewError, match="not PROCESS,VDD,TEMP,RES,CAP"):
        parse_corner("ss,1.62,-40")
    with pytest.raises(ReviewError, match="not a number"):
        parse_corner("ss,low,-40,high,high")


def test_header_loads_the_corner():
    text = header("ff", 1.89, 125, "low", "low")
    assert "parameters_fet_ff.spice" in text and "parameters_cap_low.spice" in text
    assert ".temp 125" in text and ".param vdd=1.89" in text


def test_unknown_process_fails():
    with pytest.raises(CornerError, match="process 'nokit'"):
        header("nokit", 1.8, 27)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        header("tt", 1.8, 27)


def test_extra_lines_go_inside_the_subcircuit():
    assert with_extra_lines(NETLIST, ["C1 a b 1f"]) == ".subckt block a b\nR1 a b 1k\nC1 a b 1f\n.ends\n"


def test_extra_lines_need_one_subcircuit():
    with pytest.raises(ReviewError, match="exactly one subcircuit"):
        with_extra_lines(NETLIST + NETLIST, ["C1 a b 1f"])


def test_missing_deck_fails(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(NETLIST)
    with pytest.raises(ReviewError, match="file not found"):
        run_case(tmp_path / "absent.sp", ("tt", 1.8, 27, "nom", "nom"), netlist, tmp_path / "run")


def test_divider_against_hand_calculation(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(NETLIST)
    deck = tmp_path / "divider.sp"
    deck.write_text("* divider\nV1 a 0 {vdd}\nX1 a b block\nR2 b 0 3k\n.control\nset num_threads=1\nop\nlet tap = v(b)\nprint tap\n.endc\n.end\n")
    figures = run_case(deck, ("tt", 1.8, 27, "nom", "nom"), netlist, tmp_path / "run")
    assert figures["tap"] == pytest.approx(1.8 * 3 / 4, rel=1e-6)


def run_deck(tmp_path, name, lines):
    netlist = tmp_path / "block.spice"
    netlist.write_text(NETLIST)
    deck = tmp_path / f"{name}.sp"
    deck.write_text(f"* {name}\nV1 a 0 {{vdd}}\n{lines}\n.control\nset num_threads=1\nop\n.endc\n.end\n")
    return run_case(deck, ("tt", 1.8, 27, "nom", "nom"), netlist, tmp_path / "run")


def test_deck_that_fails_is_an_error(tmp_path):
    with pytest.raises(ReviewError, match=r"ngspice failed on \S*broken\.sp \(Error: unknown subckt: x1 a b nosuchblock\)"):
        run_deck(tmp_path, "broken", "X1 a b nosuchblock")


def test_deck_that_runs_too_long_is_an_error(tmp_path, monkeypatch):
    from emmfit import review
    monkeypatch.setattr(review, "NGSPICE_TIMEOUT", 0.001)
    with pytest.raises(ReviewError, match=r"ngspice took more than 0.001 s on \S*long\.sp"):
        run_deck(tmp_path, "long", "X1 a 0 block")


@pytest.mark.parametrize("value", ["nan", "failed"])
def test_figure_that_is_no_number_is_an_error(tmp_path, value):
    with pytest.raises(ReviewError, match=f"figure tap is '{value}', not a finite number"):
        run_deck(tmp_path, "unmeasured", f"X1 a 0 block\n.control\necho tap = {value}\n.endc")


def test_figure_with_trailing_words_is_read(tmp_path):
    figures = run_deck(tmp_path, "measured", "X1 a 0 block\n.control\necho tap = 1.25e+00 at= 2.7e-01\n.endc")
    assert figures == {"tap": 1.25}
