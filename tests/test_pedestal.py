"""Pedestal worst pick"""

from pathlib import Path

import pytest

from emmfit.bench import pedestal
from emmfit.bench.pedestal import LEVELS, read_pedestals, worst
from emmfit.bench.waveform import MeasurementError

DECK = Path(__file__).resolve().parent.parent / "benches" / "pedestal.sp"

LOG = "pedestal_at 0.3 -0.50\nheld_before = 3.0e-01\npedestal_at 0.9 -1.25\npedestal_at 1.5 {top}\n"


def test_worst_magnitude_negative_first():
    pedestals = read_pedestals(LOG.format(top="1.10"))
    assert worst(pedestals) == (0.9, -1.25)


def test_worst_magnitude_positive_last():
    pedestals = read_pedestals(LOG.format(top="1.30"))
    assert worst(pedestals) == (1.5, 1.30)


def test_worst_tie_takes_lowest_level():
    pedestals = {0.3: 2.0, 0.9: -2.0, 1.5: 1.0}
    assert worst(pedestals) == (0.3, 2.0)
    pedestals = {0.3: -2.0, 0.9: 2.0, 1.5: 1.0}
    assert worst(pedestals) == (0.3, -2.0)


def test_missing_level_fails():
    with pytest.raises(MeasurementError, match="no pedestal at 1.5 V"):
        read_pedestals("pedestal_at 0.3 -0.5\npedestal_at 0.9 -1.2\n")


def test_levels_are_the_ends_and_middle():
    assert LEVELS == (0.3, 0.9, 1.5)


@pytest.mark.parametrize("absent", [0.3, 0.9, 1.5])
def test_each_level_is_required(absent):
    log = "".join(f"pedestal_at {level:g} -0.5\n" for level in (0.3, 0.9, 1.5) if level != absent)
    with pytest.raises(MeasurementError, match=f"no pedestal at {absent:g} V"):
        read_pedestals(log)


def test_deck_steps_through_the_levels():
    loops = [line.split()[2:] for line in DECK.read_text().splitlines() if line.split()[:2] == ["foreach", "input"]]
    print(f"{DECK.name}: foreach input {loops}")
    assert len(loops) == 1
    assert tuple(float(level) for level in loops[0]) == LEVELS


def test_garbled_line_fails():
    with pytest.raises(MeasurementError, match="unreadable line"):
        read_pedestals(LOG.format(top="-1.2e"))


def test_not_a_number_fails():
    with pytest.raises(MeasurementError, match="not a finite number"):
        read_pedestals(LOG.format(top="nan"))
    with pytest.raises(MeasurementError, match="not a finite number"):
        read_pedestals(LOG.format(top="-inf"))


def test_twice_fails():
    with pytest.raises(MeasurementError, match="given twice"):
        read_pedestals(LOG.format(top="1.0") + "pedestal_at 0.3 -0.4\n")


def test_missing_log_fails(tmp_path, capsys):
    assert pedestal.main([str(tmp_path / "run.log")]) != 0
    assert "file not found" in capsys.readouterr().err


def test_command_prints_magnitude(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(LOG.format(top="-3.01"))
    assert pedestal.main([str(log)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "pedestal_mv = 3.0100"
