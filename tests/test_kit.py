"""Supply and well pins of the six cells, as the kit's netlist and Liberty give them."""

import pytest

POWER = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
KAPWR = {**POWER, "KAPWR": "backup_power"}


@pytest.mark.parametrize("name, pg_pins, power_pins, inputs", [
    ("lpflow_inputiso1p_1", POWER, ["VPB", "VPWR"], ["A", "SLEEP"]),
    ("lpflow_inputiso0n_1", POWER, ["VPB", "VPWR"], ["A", "SLEEP_B"]),
    ("lpflow_isobufsrc_4", POWER, ["VPB", "VPWR"], ["A", "SLEEP"]),
    ("lpflow_clkbufkapwr_2", KAPWR, ["KAPWR", "VPB", "VPWR"], ["A"]),
    ("lpflow_clkinvkapwr_8", KAPWR, ["KAPWR", "VPB", "VPWR"], ["A"]),
    ("lpflow_inputisolatch_1", POWER, ["VPB", "VPWR"], ["D", "SLEEP_B"]),
])
def test_pg_pins(ci_kit, name, pg_pins, power_pins, inputs):
    cell = ci_kit.cell(name)
    assert cell.pg_pins == pg_pins
    assert sorted(cell.power_pins) == power_pins
    assert cell.inputs == inputs


@pytest.mark.parametrize("name, rails", [
    ("lpflow_inputiso1p_1", {"VGND": "ground", "VNB": "ground", "VPB": "supply", "VPWR": "supply"}),
    ("lpflow_clkbufkapwr_2", {"KAPWR": "supply", "VGND": "ground", "VNB": "ground", "VPB": "supply",
                              "VPWR": "supply"}),
])
def test_supply_map(ci_kit, name, rails):
    assert ci_kit.cell(name).supply_map() == rails
