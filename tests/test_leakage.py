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
.option gmin=1e-15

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

def made_up(**changes):
    """A result of both states with the output at its rail, with values replaced or removed."""
    values = {"level0": 0.0, "level1": VDD}
    for number in (0, 1):
        values.update({f"leak{number}_vpwr": 0.0, f"leak{number}_kapwr": 2e-14, f"leak{number}_vpb": 1e-14,
                       f"leak{number}_vgnd": -2e-14, f"leak{number}_vnb": -1e-14})
    for key, value in changes.items():
        if value is None:
            values.pop(key)
        else:
            values[key] = value
    return spice.Result("leakage", values)


@pytest.mark.parametrize("changes, reason", [
    ({}, None),
    ({"level1": 0.541}, None),
    ({"level1": 0.539}, "functional: output at 0.539 V, expected 0.6 V"),
    ({"level1": 0.0}, "functional: output at 0.0 V, expected 0.6 V"),
    ({"level1": None}, "functional: output at None V, expected 0.6 V"),
    ({"leak1_kapwr": None}, "currents"),
    ({"leak1_vpb": -1e-15}, "negative supply power"),
    ({"leak1_vpb": -5.9e-16}, None),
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


@pytest.mark.parametrize("current, written", [(5.9e-16, 0.0), (-5.9e-16, 0.0), (6.1e-16, 6.1e-16), (-6.1e-16, -6.1e-16)])
def test_resolution_of_operating_point(current, written):
    # Within gmin x vdd of zero a pin current is written as zero, just past it as measured
    assert characterise.resolved(current, VDD) == written
