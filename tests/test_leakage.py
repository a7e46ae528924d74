"""Leakage of the KAPWR clock buffer per state and supply pin."""

import pytest

from palsub import characterise, spice

CELL = "lpflow_clkbufkapwr_2"
VDD = 0.6

# Plain op of the cell with A low; the port order is the kit's: A KAPWR VGND VNB VPB VPWR X
HAND_CHECK = """\
* clkbufkapwr_2 with A low, each supply and well pin on its own source
.lib "{models}" tt
.include "{netlist}"
.temp 25
.option gmin=1e-18

vkapwr kapwr 0 0.6
vvpwr vpwr 0 0.6
vvpb vpb 0 0.6
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 0
xcell a kapwr vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_clkbufkapwr_2

.control
set num_threads=1
op
let kapwr_current = -i(vkapwr)
let output = v(x)
print kapwr_current
print output
.endc
.end
"""


@pytest.fixture(scope="module")
def cell(ci_kit):
    return ci_kit.cell(CELL)


@pytest.fixture(scope="module")
def leakage(cell, typical, tmp_path_factory):
    deck = characterise.leakage_deck(cell, typical("tt"))
    result = spice.run(spice.Job("leakage", deck), tmp_path_factory.mktemp("leakage"))
    assert result.errors == []
    return characterise.read_leakage(result, cell, VDD)


def test_states(leakage):
    states, misses = leakage
    assert misses == []
    assert [state["when"] for state in states] == ["!A", "A"]
    for state in states:
        assert set(state["power"]) == {"VPWR", "KAPWR", "VPB"}
        # Power in nW is the supply times the current
        assert state["power"]["KAPWR"] == pytest.approx(VDD * state["current"]["KAPWR"] * 1e9, rel=1e-12)


def test_vpwr_unused(leakage):
    # No device touches VPWR, so its current must sit orders of magnitude below that of KAPWR
    for state in leakage[0]:
        assert state["current"]["KAPWR"] > 0
        assert abs(state["current"]["VPWR"]) * 1000 <= state["current"]["KAPWR"], state["when"]


def test_second_simulation(leakage, ci_kit, ngspice, tmp_path):
    found = ngspice(HAND_CHECK.format(models=ci_kit.models, netlist=ci_kit.netlist), tmp_path)
    assert found["output"] == pytest.approx(0.0, abs=0.01 * VDD)
    state = next(state for state in leakage[0] if state["when"] == "!A")
    assert state["current"]["KAPWR"] == pytest.approx(found["kapwr_current"], rel=0.02)


# Made-up results

STEPS = len(characterise.GMIN_LADDER)


def made_up(**changes):
    """A result of both states with the output at its rail and currents that settle at the third gmin.

    KAPWR carries 2e-14 A plus a gmin part of 1e-14 A at 1e-15 and 1e-15 A at 1e-16, so the first pair
    within 1% is 1e-17 and 1e-18, and the state is read at 1e-18."""
    values = {}
    for number in (0, 1):
        for step, gmin in enumerate(characterise.GMIN_LADDER):
            values.update({f"level{number}_{step}": VDD * number, f"leak{number}_{step}_vpwr": 0.0,
                           f"leak{number}_{step}_kapwr": 2e-14 + 10 * gmin, f"leak{number}_{step}_vpb": 1e-14,
                           f"leak{number}_{step}_vgnd": -3e-14, f"leak{number}_{step}_vnb": -gmin})
    for key, value in changes.items():
        if value is None:
            values.pop(key)
        else:
            values[key] = value
    return spice.Result("leakage", values)


@pytest.mark.parametrize("changes, reason", [
    ({}, None),
    ({"level1_3": 0.541}, None),
    ({f"level1_{step}": 0.539 for step in range(STEPS)}, "functional: output at 0.539 V, expected 0.6 V"),
    ({f"level1_{step}": 0.0 for step in range(STEPS)}, "functional: output at 0.0 V, expected 0.6 V"),
    ({f"level1_{step}": None for step in range(STEPS)}, "functional: output at None V, expected 0.6 V"),
    ({"leak1_3_kapwr": None}, "currents"),
    ({f"leak1_{step}_kapwr": 2e-14 * (1.02 if step % 2 else 1.0) for step in range(STEPS)},
     "leakage never settles with gmin down to 1e-21: "),
    ({f"level1_{step}": 0.0 for step in range(3, STEPS)},
     "leakage never settles with gmin down to 1e-21, output off its rail at gmin 1e-18, 1e-19, 1e-20, 1e-21"),
    ({f"leak1_{step}_vpb": -1.01e-15 for step in range(STEPS)}, "negative supply power"),
    ({f"leak1_{step}_vpb": -1e-15 for step in range(STEPS)}, None),
])
def test_state_miss(cell, changes, reason):
    states, misses = characterise.read_leakage(made_up(**changes), cell, VDD)
    if reason is None:
        assert [state["when"] for state in states] == ["!A", "A"]
        assert misses == []
        return
    assert [state["when"] for state in states] == ["!A"]
    assert len(misses) == 1
    assert misses[0]["what"] == f"{cell.full} leakage A"
    assert misses[0]["reason"].startswith(reason)


def test_state_left_at_one_gmin(cell):
    # An operating point that leaves the state at 1e-18 is not read, so the pair 1e-17 and 1e-18 cannot
    # settle it, and the next pair that holds the state and agrees is 1e-19 and 1e-20
    states, misses = characterise.read_leakage(made_up(level1_3=0.0), cell, VDD)
    assert misses == []
    assert [state["gmin"] for state in states] == [1e-18, 1e-20]


def test_read_at_settled_gmin(cell):
    # By hand: with a gmin part of 10 x gmin, KAPWR is 3e-14, 2.1e-14, 2.01e-14 and 2.001e-14 A down the
    # ladder, and the first pair within 1% is 1e-17 and 1e-18 (0.45%). With a part of 1 x gmin it is
    # 2.1e-14, 2.01e-14 and 2.001e-14, so the pair is 1e-16 and 1e-17.
    changes = {f"leak1_{step}_kapwr": 2e-14 + gmin for step, gmin in enumerate(characterise.GMIN_LADDER)}
    states, misses = characterise.read_leakage(made_up(**changes), cell, VDD)
    assert misses == []
    assert [state["gmin"] for state in states] == [1e-18, 1e-17]
    assert [state["current"]["KAPWR"] for state in states] == pytest.approx([2.001e-14, 2.001e-14], rel=1e-12)


@pytest.mark.parametrize("fine, settled", [(1.0099, 1), (1.0102, 2), (0.9901, 1), (0.9899, 2)])
@pytest.mark.parametrize("order", [1, -1])
def test_settled_step_bound(fine, settled, order):
    # Within 1% of the larger of the two settles, just past it does not; each pin must settle,
    # in either order of the pins
    pins = [("VPWR", 1.0), ("VPB", fine)][::order]
    series = [{"VPWR": 1.0, "VPB": 1.0}, dict(pins), {"VPWR": 1.0, "VPB": fine}]
    assert characterise.settled_step(series) == settled


def test_settled_step_never():
    assert characterise.settled_step([{"VPB": 1.0}, {"VPB": 2.0}, {"VPB": 3.0}]) is None
    assert characterise.settled_step([{"VPB": 1.0}]) is None


def test_settled_step_zero():
    # A pin that no device uses draws exactly zero at every gmin, which has settled
    assert characterise.settled_step([{"VPWR": 0.0}, {"VPWR": 0.0}]) == 1


@pytest.mark.parametrize("coarse, fine, agreed", [(1e-15, 0.0, True), (-1e-15, 1e-15, True),
                                                   (1.01e-15, 0.0, False), (0.0, -1.01e-15, False)])
def test_agreement_near_zero(coarse, fine, agreed):
    # Two currents within the operating point's resolution of zero agree; one just past it does not
    assert characterise.agree(coarse, fine) == agreed
    assert characterise.agree(fine, coarse) == agreed


@pytest.mark.parametrize("current, written", [(1e-15, 0.0), (-1e-15, 0.0), (1.01e-15, 1.01e-15),
                                              (-1.01e-15, -1.01e-15)])
def test_resolution_of_operating_point(current, written):
    # Within the resolution of zero a pin current is written as zero, just past it as measured
    assert characterise.resolved(current) == written


# Convergence at one state of a real operating point

def test_gmin_convergence(ci_kit, slow, own_nwell_current, tmp_path):
    # At 1e-15 the n-well current carries a gmin part of several percent. The ladder reads it where it
    # has settled, which agrees with an operating point of our own at 1e-20 within 1%.
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    corner = slow("ss")
    state = [{"A": 0, "SLEEP": 0}]
    result = spice.run(spice.Job("ladder", characterise.leakage_deck(cell, corner, state)), tmp_path)
    assert result.errors == []
    [found], misses = characterise.read_leakage(result, cell, corner.vdd, state)
    assert misses == []
    assert found["gmin"] <= 1e-17
    assert result.get("leak0_0_vpb") > 1.03 * found["current"]["VPB"]
    assert found["current"]["VPB"] == pytest.approx(own_nwell_current(ci_kit.netlist), rel=0.01)
