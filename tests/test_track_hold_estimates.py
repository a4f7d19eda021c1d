"""Switch terms against the benches of the extracted block."""

import math
import os
import tomllib
from pathlib import Path

import pytest

from emmfit.design import load_chip, load_design
from emmfit.lut.sweep import ngspice_version
from emmfit.sizing import track_hold as th

REPOSITORY = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
FIGURES = tomllib.loads((CASES / "track_hold_20m_benches.toml").read_text())
CORNERS = ("tt", "ss_cold_low", "ff_hot_high", "ff_hot_high_rc")


@pytest.fixture(scope="module")
def terms():
    chip = load_chip(REPOSITORY / "chips" / "track_hold_20m.toml")
    limits = th.read_limits(REPOSITORY / "signoff" / "track_hold_20m.limits.toml")
    wiring, _ = th.read_wiring(REPOSITORY / "design" / "track_hold_20m_wiring.toml")
    tables = os.environ.get("EMMFIT_LUT", str(REPOSITORY / "build" / "lut"))
    corners = th.sizing_corners(chip, tables, ngspice_version(), REPOSITORY / "signoff" / "track_hold_20m.toml")
    design = load_design(REPOSITORY / "design" / "track_hold_20m.toml")
    found = {}
    for corner in corners:
        estimates, boosts, resistances, steps = th.estimates(design, corner, wiring, chip, limits)
        timings = {vin: th.fall_time(design, corner, wiring, vin, vb, chip.edge_s) for vin, vb in boosts.items()}
        found[corner.name] = {"estimates": {estimate.term: estimate for estimate in estimates}, "boosts": boosts,
                              "steps": steps, "timings": timings}
    return found


def test_figures_are_of_the_committed_design():
    design = load_design(REPOSITORY / "design" / "track_hold_20m.toml")
    assert FIGURES["cb_side"] == design.capacitors["CB"].width
    assert FIGURES["cc_rise_length"] == design.capacitors["CC_RISE"].length


@pytest.mark.parametrize("corner", CORNERS)
def test_boost_against_the_track_run(terms, corner):
    for level, simulated in FIGURES[corner]["boost_v"].items():
        estimate = terms[corner]["boosts"][float(level)]
        print(f"{corner}, {level} V: VB {estimate:.4f} V estimated, {simulated:.4f} V simulated")
        assert estimate == pytest.approx(simulated, rel=0.15)


def pedestal_pairs(terms, corner):
    steps = {float(level): value for level, value in FIGURES[corner]["pedestal_mv"].items()}
    estimated = {level: terms[corner]["steps"][level] * 1e3 for level in steps}
    print(f"{corner}: estimated {estimated}, bench {steps} (mV)")
    return estimated, steps


@pytest.mark.parametrize("corner", CORNERS)
def test_pedestal_spread_against_the_bench(terms, corner):
    estimated, steps = pedestal_pairs(terms, corner)

    # The change over the input has the bench's sign and lies within a factor of 2 of it
    bench_spread = steps[1.5] - steps[0.3]
    spread = estimated[1.5] - estimated[0.3]
    assert spread * bench_spread > 0 and 0.5 < spread / bench_spread < 2.0


TT_LEVEL_MISS = pytest.mark.xfail(strict=True, reason="at tt the estimate lies 1.35 to 1.64 mV above the bench "
                                                      "(emmfit:pedestal_estimate)")


@pytest.mark.parametrize("corner", [pytest.param("tt", marks=TT_LEVEL_MISS), "ss_cold_low", "ff_hot_high",
                                    "ff_hot_high_rc"])
def test_pedestal_levels_against_the_bench(terms, corner):
    estimated, steps = pedestal_pairs(terms, corner)

    # Each level within 1.5 mV, half the row
    for level, value in steps.items():
        assert estimated[level] == pytest.approx(value, abs=1.5)


@pytest.mark.parametrize("corner", CORNERS)
def test_sfdr_against_the_bench(terms, corner):
    estimate = terms[corner]["estimates"][th.SFDR_TERM].value
    simulated = FIGURES[corner]["sfdr_db"]
    print(f"{corner}: SFDR {estimate:.2f} dB from the spread of Ron, {simulated:.2f} dB from the bench")

    # 6 dB is a factor of 2 in the spur
    assert estimate == pytest.approx(simulated, abs=6.0)


@pytest.mark.parametrize("corner", CORNERS)
def test_settling_against_the_bench(terms, corner):
    estimate = terms[corner]["estimates"][th.SETTLING_TERM].value
    simulated = FIGURES[corner]["settling_ns"]
    print(f"{corner}: settling {estimate:.2f} ns estimated, {simulated:.2f} ns from the bench")
    assert 0.5 < estimate / simulated < 2.0


@pytest.mark.xfail(strict=True, reason="the sampling instant comes out 2 to 3 times early against the droop bench: "
                                       "the estimate leaves out the clock's inverter delay and the fight of M8 with "
                                       "the keeper on n (emmfit:sampling_instant_estimate)")
@pytest.mark.parametrize("corner", CORNERS)
def test_sampling_instant_against_the_droop_bench(terms, corner):
    for level, simulated in FIGURES[corner]["sampling_instant_ns"].items():
        delay, fall = terms[corner]["timings"][float(level)]
        estimate = (delay + fall) * 1e9
        print(f"{corner}, hold at {level} V: {estimate:.3f} ns estimated, {simulated:.3f} ns from the bench")
        assert 0.5 < estimate / simulated < 2.0


@pytest.mark.parametrize("corner", CORNERS)
def test_sampling_instant_moves_the_bench_way_with_the_input(terms, corner):
    instants = FIGURES[corner]["sampling_instant_ns"]
    timing = terms[corner]["timings"]
    estimated = {float(level): sum(timing[float(level)]) for level in instants}
    assert math.copysign(1, estimated[0.3] - estimated[1.5]) == math.copysign(1, instants["0.3"] - instants["1.5"])
