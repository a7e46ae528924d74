"""Supply interpolation: hand values off the grid, unequal neighbours, and the supplies it refuses."""

import math

import pytest

from palsub import fit, supply
from palsub.kit import TABLES

CORNER = {"name": "tt_025C_0v65", "process": "tt", "temp": 25, "vdd": 0.65}
# Slews below the last slew index, so that the output keeps its max_capacitance
SCALE = {"cell_rise": 1.0, "cell_fall": 1.0, "rise_transition": 1e-3, "fall_transition": 2e-3}


def scaled(table, factor):
    return [[value * factor for value in row] for row in table]


def bilinear_surface(x, y):
    """A surface that bilinear reads reproduce, with every corner of a table different."""
    return 1.0 + 2.0 * x + 3.0 * y + 5.0 * x * y


def cell_data(vdd, slews, loads, table=None, leakage=1e-12, capacitance=0.001, setup=0.5):
    table = table or [[bilinear_surface(x, y) * math.exp(4.0 * vdd) for y in loads] for x in slews]
    return {"cell": "sky130_fd_sc_hd__lpflow_inputiso1p_1", "corner": {"name": f"x{vdd}", "vdd": vdd},
            "area": 1.0, "supply_pin": "VPWR", "pg_pins": {"VPWR": "primary_power", "VGND": "primary_ground"},
            "index": {"slew": list(slews), "load": list(loads)},
            "arcs": [{"related_pin": "A", "pin": "X", "timing_sense": "positive_unate",
                      "timing_type": "combinational", "when": None, "side": {},
                      "tables": {name: scaled(table, SCALE[name]) for name in TABLES}, "settle": table}],
            "pins": {"A": {"direction": "input", "rise_capacitance": capacitance, "fall_capacitance": capacitance},
                     "X": {"direction": "output", "function": "A", "max_capacitance": loads[-1]}},
            "leakage": [{"when": "!A", "state": {"A": 0}, "current": {"VPWR": leakage, "VGND": -leakage},
                         "power": {"VPWR": vdd * leakage * 1e9}}]}


def test_off_grid_in_both_axes_in_last_interval():
    # Three supplies, ln(value) a straight line in the supply, tables bilinear in the index: the monotone
    # cubic and the bilinear reads are then exact, so every entry is known by hand. 0.65 V lies in the last
    # interval, and the supply above it has a load that the one below lacks, the one below a slew.
    slews, loads = [1.0, 2.0, 4.0], [0.5, 1.0, 2.0]
    datas = [cell_data(0.5, slews, loads), cell_data(0.6, [1.0, 1.5, 2.0, 4.0], loads),
             cell_data(0.7, slews, [0.5, 0.75, 1.0, 2.0])]
    found = supply.cell_at(datas, [0.5, 0.6, 0.7], 0.65, CORNER)
    assert found["index"]["slew"] == pytest.approx([1.0, 1.5, 2.0, 4.0])
    assert found["index"]["load"] == pytest.approx([0.5, 0.75, 1.0, 2.0])
    for name in TABLES:
        table = found["arcs"][0]["tables"][name]
        for i, x in enumerate(found["index"]["slew"]):
            for j, y in enumerate(found["index"]["load"]):
                assert table[i][j] == pytest.approx(bilinear_surface(x, y) * math.exp(4.0 * 0.65) * SCALE[name],
                                                    rel=1e-12)
    assert found["arcs"][0]["settle"][1][1] == pytest.approx(bilinear_surface(1.5, 0.75) * math.exp(4.0 * 0.65))


def test_two_supplies_by_hand():
    # Unequal shapes: the upper supply has no slew at the middle position, so it is read a third of the way
    # between its two slews, and ln(value) and ln(index) are halfway between the supplies
    lower = cell_data(0.5, [1.0, 2.0, 4.0], [1.0, 2.0], [[10.0, 12.0], [14.0, 17.0], [20.0, 26.0]])
    upper = cell_data(0.7, [0.5, 2.0], [1.0, 2.0], [[5.0, 7.0], [9.0, 15.0]])
    found = supply.cell_at([lower, upper], [0.5, 0.7], 0.6, CORNER)
    assert found["index"]["slew"] == pytest.approx([math.sqrt(0.5), math.sqrt(2.0), math.sqrt(8.0)])
    table = found["arcs"][0]["tables"]["cell_rise"]
    # Middle position: 14 below; above, 1.0 ns lies a third of the way from 0.5 to 2.0, 5 + 4/3 and 7 + 8/3
    assert table[1][0] == pytest.approx(math.sqrt(14.0 * (5.0 + 4.0 / 3.0)))
    assert table[1][1] == pytest.approx(math.sqrt(17.0 * (7.0 + 8.0 / 3.0)))
    assert table[0][0] == pytest.approx(math.sqrt(50.0)) and table[2][1] == pytest.approx(math.sqrt(26.0 * 15.0))


def test_leakage_capacitance_and_sign():
    lower = cell_data(0.5, [1.0, 2.0], [1.0, 2.0], leakage=1e-12, capacitance=0.002)
    upper = cell_data(0.7, [1.0, 2.0], [1.0, 2.0], leakage=4e-12, capacitance=0.001)
    found = supply.cell_at([lower, upper], [0.5, 0.7], 0.6, CORNER)
    state = found["leakage"][0]
    assert state["current"]["VPWR"] == pytest.approx(2e-12) and state["current"]["VGND"] == pytest.approx(-2e-12)
    assert found["pins"]["A"]["rise_capacitance"] == pytest.approx(math.sqrt(0.002 * 0.001))
    upper["leakage"][0]["current"]["VGND"] = 1e-12
    with pytest.raises(supply.SupplyError, match="change sign"):
        supply.cell_at([lower, upper], [0.5, 0.7], 0.6, CORNER)


def test_constraints_follow_the_value():
    # A setup time that changes sign between supplies is interpolated in its value
    groups = [[{"timing_type": "setup_falling", "index_1": [1, 2, 3], "index_2": [1, 2, 3],
                "rise_constraint": [[value] * 3] * 3, "fall_constraint": [[value] * 3] * 3}] for value in (-1.0, 3.0)]
    found = supply.constraints_at(groups, [0.5, 0.7], 0.6, [1.0, 2.0, 4.0], "latch")
    assert found[0]["rise_constraint"][2][1] == pytest.approx(1.0)
    assert found[0]["index_1"] == pytest.approx([1.0, 2.5, 4.0])


@pytest.mark.parametrize("noted", [(True, False), (False, True), (False, False)])
def test_constraint_note_carried(noted):
    # Constraints that lack the margin at either neighbour lack it at the supply between them
    datas = [cell_data(vdd, [1.0, 2.0], [1.0, 2.0]) for vdd in (0.5, 0.7)]
    for data, note in zip(datas, noted):
        if note:
            data["constraint_note"] = f"written with nominal constraints at {data['corner']['name']}"
    found = supply.cell_at(datas, [0.5, 0.7], 0.6, CORNER)
    if any(noted):
        assert found["constraint_note"] == datas[noted.index(True)]["constraint_note"]
    else:
        assert "constraint_note" not in found


def fitted(centre=(3400, 3400), other=(50, 50), arcs=("A",)):
    """Fit of one sampled cell: per arc its centre's count, fit samples and separate lists together (200 fit
    samples and 16 lists of 200 by default), and one other lattice point."""
    points = []
    for _ in arcs:
        points.append([{"slew_index": 3, "load_index": 3, "role": "lattice", "samples": 200, "switched": 200,
                        "pooled_samples": centre[0], "pooled_switched": centre[1]},
                       {"slew_index": 0, "load_index": 0, "role": "lattice", "samples": other[0],
                        "switched": other[1]}])
    return {"cell": "sky130_fd_sc_hd__lpflow_inputiso1p_1", "centre": [3, 3],
            "arcs": [{"related_pin": pin, "pin": "X", "points": found} for pin, found in zip(arcs, points)]}


@pytest.mark.parametrize("order", [1, -1])
def test_functional_floor(order):
    # The lowest supply whose centres reach 99.9%, whichever order the supplies come in: 0.5 V has the CI
    # sample's 200 fit samples and 4 lists of 200, 0.6 V and 0.7 V the release's 16 lists
    fits = dict([(0.5, {"cell": fitted((1000, 1000))}), (0.6, {"cell": fitted()}), (0.7, {"cell": fitted()})][::order])
    floor, reasons = supply.functional_floor(fits)
    assert floor == 0.6
    assert list(reasons) == [0.5]
    assert reasons[0.5] == ("the least lower bound is 99.70087% at cell A->X centre [3][3], where 1,000 of 1,000 "
                            "samples of the fit and the separate lists switched, and 2,995 samples with no failures "
                            "would reach 99.9%, 1,995 more")
    assert supply.functional_floor({0.5: {"cell": fitted((1000, 1000))}}) == (None, {0.5: reasons[0.5]})


@pytest.mark.parametrize("order", [1, -1])
def test_least_centre_named(order):
    # Two arcs whose centres fall short by unequal bounds, in both orders: the lower one is named
    counts = [(2994, 2994), (1000, 1000)][::order]
    found = fitted(arcs=("A", "SLEEP"))
    for arc, count in zip(found["arcs"], counts):
        arc["points"][0].update(pooled_samples=count[0], pooled_switched=count[1])
    floor, reasons = supply.functional_floor({0.5: {"cell": found}, 0.7: {"cell": fitted()}})
    assert floor == 0.7
    least = ("A", "SLEEP")[counts.index((1000, 1000))]
    assert f"99.70087% at cell {least}->X centre" in reasons[0.5]


def test_floor_just_past_the_count():
    # Zero failures in 2,994 samples fall short, in 2,995 they reach 99.9%, and one failure in 3,200 falls short
    fits = {0.5: {"cell": fitted((2994, 2994))}, 0.6: {"cell": fitted((3200, 3199))},
            0.7: {"cell": fitted((2995, 2995))}}
    floor, reasons = supply.functional_floor(fits)
    assert floor == 0.7
    assert "99.89999% at cell A->X centre [3][3], where 2,994 of 2,994" in reasons[0.5]
    assert "2,995 samples with no failures would reach 99.9%, 1 more" in reasons[0.5]
    assert "99.85184% at cell A->X centre [3][3], where 3,199 of 3,200" in reasons[0.6]
    assert "4,742 samples with 1 failure would reach 99.9%, 1,542 more" in reasons[0.6]


def test_needed_samples():
    assert [supply.needed_samples(failures) for failures in (0, 1, 2)] == [2995, 4742, 6294]
    for failures in (0, 1, 2):
        needed = supply.needed_samples(failures)
        assert fit.yield_bound(needed - 1, needed - 1 - failures) < 0.999 <= \
            fit.yield_bound(needed, needed - failures)


def test_lost_sample_away_from_centre_refused():
    # The centre shows 99.9%, but a lattice point lost a sample: its cell is already out of the yield-level
    # libraries there, and the supply does not count as functional
    fits = {0.5: {"cell": fitted(other=(50, 49))}, 0.7: {"cell": fitted()}}
    floor, reasons = supply.functional_floor(fits)
    assert floor == 0.7
    assert reasons[0.5] == ("1 of 50 samples did not switch at cell A->X [0][0], which already leaves that cell "
                            "out of the yield-level libraries there")

    # Both reasons at once
    fits[0.5] = {"cell": fitted((1000, 1000), other=(50, 49))}
    _, reasons = supply.functional_floor(fits)
    assert reasons[0.5].startswith("the least lower bound is 99.70087%")
    assert reasons[0.5].endswith("1,995 more, and 1 of 50 samples did not switch at cell A->X [0][0], which "
                                 "already leaves that cell out of the yield-level libraries there")


def test_no_sampled_cell_shows_no_limit():
    floor, reasons = supply.functional_floor({0.5: {}, 0.7: {"cell": fitted()}})
    assert floor == 0.7 and "no cell was sampled" in reasons[0.5]
    found = fitted()
    found["arcs"] = []
    assert supply.functional_floor({0.5: {"cell": found}})[0] is None


def without(field):
    def damage(found):
        del found["arcs"][0]["points"][0][field]
    return damage


def setting(index, **fields):
    def damage(found):
        found["arcs"][0]["points"][index].update(fields)
    return damage


@pytest.mark.parametrize("damage, message", [
    (without("pooled_samples"), r"0.5 V cell A->X \[3\]\[3\]: no pooled_samples in the fit"),
    (without("switched"), r"\[3\]\[3\]: no switched in the fit"),
    (setting(1, switched=51), r"\[0\]\[0\]: samples and switched, 51 of 50 samples switched is not a count"),
    (setting(1, samples="50"), r"\[0\]\[0\]: samples and switched, 50 of '50'"),
    (setting(0, pooled_samples=3400.0), "pooled_samples and pooled_switched"),
    (setting(0, pooled_samples=0, pooled_switched=0), "pooled_samples and pooled_switched"),
    (setting(0, pooled_samples=100, pooled_switched=100), "pooled count 100 of 100 holds less"),
    (setting(0, pooled_samples=3400, pooled_switched=3400, switched=199), "pooled count 3400 of 3400 holds less"),
    (setting(0, slew_index=2), r"A->X: 0 points at the lattice centre \[3, 3\]"),
    (lambda found: found.update(centre=None), "lattice centre None is not a point"),
])
def test_garbled_count_fails(damage, message):
    found = fitted()
    damage(found)
    with pytest.raises(supply.SupplyError, match=message):
        supply.functional_floor({0.5: {"cell": found}, 0.7: {"cell": fitted()}})


def test_supply_just_outside_refused():
    with pytest.raises(supply.SupplyError, match="0.701 V lies outside the simulated range 0.5 V to 0.7 V"):
        supply.neighbours([0.7, 0.5, 0.6], 0.701, 0.5, {})
    with pytest.raises(supply.SupplyError, match="0.499 V lies outside"):
        supply.neighbours([0.7, 0.5, 0.6], 0.499, 0.5, {})
    assert supply.neighbours([0.7, 0.5], 0.7 - 1e-6, 0.5, {}) == [0.5, 0.7]


def test_supply_below_functional_limit_refused():
    # The refusal gives the bound and the count of every simulated supply below the limit
    floor, reasons = supply.functional_floor({0.5: {"cell": fitted((1000, 1000))}, 0.6: {"cell": fitted()},
                                              0.7: {"cell": fitted()}})
    with pytest.raises(supply.SupplyError) as refused:
        supply.neighbours([0.5, 0.6, 0.7], 0.599, floor, reasons)
    assert str(refused.value) == (
        "0.599 V lies below the lowest supply where the one-sided 95% lower bound of every sampled cell's "
        "switching yield reaches 99.9% (the lowest such supply is 0.6 V). At 0.5 V the least lower bound is "
        "99.70087% at cell A->X centre [3][3], where 1,000 of 1,000 samples of the fit and the separate lists "
        "switched, and 2,995 samples with no failures would reach 99.9%, 1,995 more.")
    assert supply.neighbours([0.5, 0.6, 0.7], 0.65, floor, reasons) == [0.5, 0.6, 0.7]
    with pytest.raises(supply.SupplyError, match=r"\(no simulated supply\)\. At 0.5 V a\. At 0.7 V b\.$"):
        supply.neighbours([0.5, 0.7], 0.6, None, {0.5: "a", 0.7: "b"})


def test_garbled_index_fails():
    lower = cell_data(0.5, [1.0, 2.0], [1.0, 2.0])
    upper = cell_data(0.7, [2.0, 1.0], [1.0, 2.0])
    with pytest.raises(supply.SupplyError, match="slew index: \\[2.0, 1.0\\] is not an increasing"):
        supply.cell_at([lower, upper], [0.5, 0.7], 0.6, CORNER)


def test_arcs_must_match():
    lower = cell_data(0.5, [1.0, 2.0], [1.0, 2.0])
    upper = cell_data(0.7, [1.0, 2.0], [1.0, 2.0])
    upper["arcs"][0]["related_pin"] = "SLEEP"
    with pytest.raises(supply.SupplyError, match="arcs: the simulated supplies differ"):
        supply.cell_at([lower, upper], [0.5, 0.7], 0.6, CORNER)
