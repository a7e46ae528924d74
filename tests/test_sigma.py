"""The fitted sigma_ln of one arc against a second simulation with one instance a deck."""

import re
from pathlib import Path

import numpy as np
import pytest

from palsub import characterise, kit, lognormal, mismatch, montecarlo, spice

SAMPLES = 16
SLEW_NS = 50.0
LOAD_PF = 0.005
WINDOW_S = 8e-6
# A factor of 1.6 between two estimates from 16 samples each is 1.8 standard errors of their ratio,
# and still catches a factor of 2
BOUND = 1.6
# Equation 1 and the spread of the logarithms differ by more than 10% in about one of seven lognormal
# lists of 16 at sigma_ln = 0.28, and by more than a factor of 1.25 in about one of three hundred
FORMULA_BOUND = 1.25
# Rising delay of each instance as ngspice logs it, with its trigger and target times
LOGGED_RISE = re.compile(r"^delay1_arc_a_(\d+)\s*=\s*(\S+)\s+targ=\s*(\S+)\s+trig=\s*(\S+)",
                         re.IGNORECASE | re.MULTILINE)


def rise_delays(result, cell, corner, plan, count, conventions):
    found, short, reasons = montecarlo.read_sample(result, cell, corner, plan, count, conventions)
    assert not short and not reasons, reasons
    return found["edges"]["arc_A"]["cell_rise"]


@pytest.fixture(scope="module")
def runs(ci_kit, kit_conventions, typical, tmp_path_factory):
    """The K instances of one deck and the single-instance decks of the A arc at tt_mm."""
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    corner = typical("tt_mm")
    arc = characterise.prepare_arcs(cell)[0]
    plan = [("arc_A", arc, SLEW_NS, WINDOW_S)]
    root = tmp_path_factory.mktemp("sigma")

    # K instances in one deck
    deck = montecarlo.sample_deck(cell, corner, 1, [LOAD_PF] * SAMPLES, plan, kit_conventions)
    together = spice.run(spice.Job("together", deck), root)

    # One instance in each of its own decks, other seeds
    jobs = [spice.Job(f"alone_{seed}", montecarlo.sample_deck(cell, corner, seed, [LOAD_PF], plan, kit_conventions))
            for seed in range(101, 101 + SAMPLES)]
    alone = spice.run_all(jobs, root, 8)
    return {"cell": cell, "corner": corner, "arc": arc, "plan": plan, "together": together, "alone": alone}


def test_sigma_ln_second_simulation(runs, kit_conventions):
    cell, corner, plan = runs["cell"], runs["corner"], runs["plan"]
    together = rise_delays(runs["together"], cell, corner, plan, SAMPLES, kit_conventions)
    alone = np.concatenate([rise_delays(result, cell, corner, plan, 1, kit_conventions)
                            for result in runs["alone"]])

    first = lognormal.fit(together, 3.0)["sigma_ln"]
    second = lognormal.fit(alone, 3.0)["sigma_ln"]
    assert len(set(np.round(together, 6))) == SAMPLES, "the instances of one deck did not differ"
    assert 1 / BOUND < first / second < BOUND, f"sigma_ln {first:.4f} from one deck, {second:.4f} from {SAMPLES} decks"


# Hand reading of the logs

def logged_rises(folder, count):
    """(delay, target, trigger) in seconds per instance, from the run's ngspice.log."""
    found = {int(number): [float(value) for value in rest]
             for number, *rest in LOGGED_RISE.findall((Path(folder) / "ngspice.log").read_text())}
    assert sorted(found) == list(range(count)), f"{folder}: instances {sorted(found)} logged"
    return np.array([found[number] for number in range(count)])


def test_sigma_ln_by_hand(runs, kit_conventions, typical, ngspice, tmp_path):
    cell, corner, arc, plan = runs["cell"], runs["corner"], runs["arc"], runs["plan"]
    together = logged_rises(runs["together"].folder, SAMPLES)
    alone = np.concatenate([logged_rises(result.folder, 1) for result in runs["alone"]])

    # The same samples as the product reads
    assert together[:, 0] * 1e9 == pytest.approx(rise_delays(runs["together"], cell, corner, plan, SAMPLES,
                                                             kit_conventions), rel=1e-12)

    # Output switched after the rising input edge, inside its first window
    times = characterise.timing(WINDOW_S, characterise.ramp_time(SLEW_NS, kit_conventions))
    for delay, target, trigger in np.concatenate([together, alone]):
        assert times["first"] < trigger < times["first"] + times["ramp"]
        assert trigger < target < times["second"]
        assert target - trigger == pytest.approx(delay, rel=1e-5)

    # Spread of ln(delay) against equation 1, and one deck against sixteen
    spread = {}
    for name, delays in (("one deck", together[:, 0]), ("single-instance decks", alone[:, 0])):
        by_hand = np.std(np.log(delays), ddof=1)
        fitted = lognormal.fit(delays, 3.0)["sigma_ln"]
        assert 1 / FORMULA_BOUND < by_hand / fitted < FORMULA_BOUND, \
            f"{name}: sigma_ln {by_hand:.4f} by hand, {fitted:.4f} by equation 1"
        spread[name] = by_hand
    ratio = spread["one deck"] / spread["single-instance decks"]
    assert 1 / BOUND < ratio < BOUND, f"sigma_ln by hand {spread}"

    # Plain tt deck at the same point, where the first edge fills cell_rise
    assert characterise.table_names(arc["start"][0])[0][0] == "cell_rise"
    deck, _ = characterise.arc_deck(cell, typical("tt"), arc, [("nominal_0_0_0", SLEW_NS, LOAD_PF)], WINDOW_S,
                                    kit_conventions)
    printed = ngspice(deck, tmp_path / "nominal")
    rise, fall = printed["delay1_nominal_0_0_0"], printed["delay2_nominal_0_0_0"]

    # Single-instance sample nearest the median stands in for the nominal instance
    sample = alone[np.argsort(alone[:, 0])[SAMPLES // 2], 0]
    assert 1 / 3 < sample / rise < 3, f"sample {sample:.4g} s, nominal rise {rise:.4g} s"

    # The falling edge is about 1.8 times the rising one here. Where the two come within 1.5 times of
    # each other they can't be told apart, and this check is left out.
    if max(rise, fall) / min(rise, fall) > 1.5:
        assert not 1 / 1.2 < sample / fall < 1.2, f"sample {sample:.4g} s, nominal fall {fall:.4g} s"


# The hand estimate from the kit's threshold mismatch coefficient, at the point of signoff's bench

BENCH_SLEW_NS = 108.63108790848962
BENCH_LOAD_PF = 0.00693327
BENCH_SAMPLES = 50
HAND_FACTOR = 1.5


@pytest.mark.long
def test_sigma_against_hand_estimate(ci_kit, kit_conventions, typical, tmp_path):
    # The mismatch section is taken as every run takes it, from the kit's table of sections
    corner = typical(kit.SECTIONS["tt"][1])
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    arc = characterise.prepare_arcs(cell)[0]
    plan = [montecarlo.Transient("arc_A", arc, BENCH_SLEW_NS, WINDOW_S, BENCH_LOAD_PF)]
    deck = montecarlo.sample_deck(cell, corner, 1, [BENCH_LOAD_PF] * BENCH_SAMPLES, plan, kit_conventions, None)
    result = spice.run(spice.Job("hand", deck), tmp_path)
    found, short, reasons = montecarlo.read_sample(result, cell, corner, plan, BENCH_SAMPLES, kit_conventions, None)
    assert not short and not reasons, reasons
    delays = found["edges"]["arc_A"]["cell_rise"]
    ours = float(np.std(delays, ddof=1) / np.mean(delays))
    estimate = mismatch.hand_estimate(ci_kit.netlist, ci_kit.models)["sigma_over_mean"]
    assert 1 / HAND_FACTOR < ours / estimate < HAND_FACTOR, \
        f"sample deck sigma/mean {ours:.4f} is not within a factor of {HAND_FACTOR} of the hand estimate {estimate:.4f}"
