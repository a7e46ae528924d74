"""The fitted sigma_ln of one arc against a second simulation with one instance a deck."""

import numpy as np
import pytest

from palsub import characterise, lognormal, montecarlo, spice

SAMPLES = 16
SLEW_NS = 50.0
LOAD_PF = 0.005
WINDOW_S = 8e-6
# A factor of 1.6 between two estimates from 16 samples each is 1.8 standard errors of their ratio,
# and still catches a factor of 2
BOUND = 1.6


def rise_delays(result, cell, corner, plan, count, conventions):
    found, short, reasons = montecarlo.read_sample(result, cell, corner, plan, count, conventions)
    assert not short and not reasons, reasons
    return found["arcs"][f"A->{cell.output}"]["cell_rise"]


def test_sigma_ln_second_simulation(ci_kit, kit_conventions, typical, tmp_path):
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    corner = typical("tt_mm")
    arc = characterise.prepare_arcs(cell)[0]
    plan = [("arc_A", arc, SLEW_NS, WINDOW_S)]

    # K instances in one deck
    deck = montecarlo.sample_deck(cell, corner, 1, [LOAD_PF] * SAMPLES, plan, kit_conventions)
    together = rise_delays(spice.run(spice.Job("together", deck), tmp_path), cell, corner, plan, SAMPLES, kit_conventions)

    # One instance in each of its own decks, other seeds
    jobs = [spice.Job(f"alone_{seed}", montecarlo.sample_deck(cell, corner, seed, [LOAD_PF], plan, kit_conventions))
            for seed in range(101, 101 + SAMPLES)]
    alone = np.concatenate([rise_delays(result, cell, corner, plan, 1, kit_conventions)
                            for result in spice.run_all(jobs, tmp_path, 8)])

    first = lognormal.fit(together, 3.0)["sigma_ln"]
    second = lognormal.fit(alone, 3.0)["sigma_ln"]
    assert len(set(np.round(together, 6))) == SAMPLES, "the instances of one deck did not differ"
    assert 1 / BOUND < first / second < BOUND, f"sigma_ln {first:.4f} from one deck, {second:.4f} from {SAMPLES} decks"
