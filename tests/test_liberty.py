import copy
import json
import math
import subprocess
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from palsub.conventions import cell_text, read_conventions
from palsub.kit import expand
from palsub.liberty import (EmptyLibrary, LibertyError, constraint_template_name, coverage_text, gate_written,
                            load_cells, load_limit, write_library)

CASES = Path(__file__).parent / "cases" / "liberty"
SHIPPED = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib"
CORNER = {"name": "tt_025C_0v60", "process": "tt", "temp": 25.0, "vdd": 0.6}
INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
CLKBUF = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
LEVELS = {"nominal": {}, "n3": {"level": 3.0}, "n3_early": {"level": 3.0, "early": True}}
COPIED = ("always_on", "cell_footprint", "clock", "is_isolation_cell", "isolation_cell_data_pin",
          "isolation_cell_enable_pin")


@pytest.fixture(scope="module")
def conventions():
    return read_conventions(SHIPPED, [INPUTISO, CLKBUF])


@pytest.fixture(scope="module")
def nominal():
    return load_cells(CASES / "nominal")


@pytest.fixture(scope="module")
def fits():
    return load_cells(CASES / "fit")


@pytest.fixture(scope="module")
def libraries(conventions, nominal, fits, tmp_path_factory):
    folder = tmp_path_factory.mktemp("lib")
    written = {}
    for suffix, options in LEVELS.items():
        name = f"palsub_lpflow__{CORNER['name']}__{suffix}"
        written[suffix] = write_library(folder / f"{name}.lib", name, CORNER, nominal, fits,
                                        conventions=conventions, **options)
    return written


def write(tmp_path, conventions, nominal, fits=None, level=3.0, early=False):
    name = "palsub_lpflow__test"
    return write_library(tmp_path / f"{name}.lib", name, CORNER, nominal, fits, level=level, early=early,
                         conventions=conventions)


def parsed(result):
    return parse_liberty(Path(result["path"]).read_text())


def shipped_cell(cell):
    source = expand(SHIPPED).read_text()
    return parse_liberty("library (cut) {\n" + cell_text(source, cell, SHIPPED) + "\n}\n").get_group("cell", cell)


def simple_attributes(group):
    """Simple attributes of one group by name; complex attributes come back as lists."""
    return {item.name: item.value for item in group.attributes if not isinstance(item.value, list)}


def attribute_names(cell):
    """Simple attribute names of a cell group and of each of its pin groups."""
    names = {"cell": set(simple_attributes(cell))}
    for pin in cell.get_groups("pin"):
        names[f"pin {argument(pin)}"] = set(simple_attributes(pin))
    return names


def argument(group):
    return str(group.args[0]).strip('"')


def tables(group):
    """Every group below this one that carries an index_1 and so names a template."""
    for child in group.groups:
        if "index_1" in child and child.group_name != "lu_table_template":
            yield child
        yield from tables(child)


def timing(library, cell, related_pin):
    pin = library.get_group("cell", cell).get_group("pin", "X")
    return next(group for group in pin.get_groups("timing") if group["related_pin"] == related_pin)


def table(cells, cell, related_pin, name):
    """One table of a nominal file."""
    arc = next(arc for arc in cells[cell]["arcs"] if arc["related_pin"] == related_pin)
    return arc["tables"][name]


def fitted_arc(fits, cell, related_pin):
    return next(arc for arc in fits[cell]["arcs"] if arc["related_pin"] == related_pin)


def fitted(fits, cell, related_pin, name, point):
    """The fit fields of one table at one lattice or check point of a fit file."""
    arc = fitted_arc(fits, cell, related_pin)
    entry = next(entry for entry in arc["points"] if (entry["slew_index"], entry["load_index"]) == point)
    return entry["tables"][name]


def lattice_entries(fits, cell, related_pin, name):
    arc = fitted_arc(fits, cell, related_pin)
    return [entry["tables"][name] for entry in arc["points"] if entry["role"] == "lattice"]


def by_hand(fits, cell, related_pin, name, key, point):
    """ln(ratio) at a grid point of the geometric 7-point case index, whose lattice lines 0, 3 and 6 split
    ln(slew) and ln(load) in thirds."""
    def ratio(i, j):
        entry = fitted(fits, cell, related_pin, name, (i, j))
        return math.log(entry[key]["3"] / entry["nominal"])
    i, j = point
    a, c = (0 if i < 3 else 3), (0 if j < 3 else 3)
    u, v = (i - a) / 3, (j - c) / 3
    low = ratio(a, c) * (1 - v) + ratio(a, c + 3) * v
    high = ratio(a + 3, c) * (1 - v) + ratio(a + 3, c + 3) * v
    return low * (1 - u) + high * u


def test_nominal_entry(libraries, nominal):
    values = timing(parsed(libraries["nominal"]), INPUTISO, "SLEEP").get_group("cell_fall").get_array("values")
    expected = table(nominal, INPUTISO, "SLEEP", "cell_fall")
    assert values[6][2] == pytest.approx(expected[6][2], rel=1e-8)


def test_level_entry(libraries, nominal, fits):
    # By hand: nominal cell_rise of A->X at the lattice point [0][6] times the fit's n = 3 ratio there
    values = timing(parsed(libraries["n3"]), INPUTISO, "A").get_group("cell_rise").get_array("values")
    ratio = fitted(fits, INPUTISO, "A", "cell_rise", (0, 6))["ratio"]["3"]
    assert values[0][6] == pytest.approx(table(nominal, INPUTISO, "A", "cell_rise")[0][6] * ratio, rel=1e-8)


@pytest.mark.parametrize("point", [(5, 2), (2, 5), (4, 4), (6, 5), (1, 0)])
def test_level_entry_off_lattice(libraries, nominal, fits, point):
    # Off the lattice in both axes and in the last interval, ln(ratio) bilinear in ln(slew) and ln(load)
    values = timing(parsed(libraries["n3"]), INPUTISO, "SLEEP").get_group("rise_transition").get_array("values")
    expected = table(nominal, INPUTISO, "SLEEP", "rise_transition")[point[0]][point[1]] * math.exp(
        by_hand(fits, INPUTISO, "SLEEP", "rise_transition", "upper", point))
    # The index values are rounded to seven digits, so the shares are thirds to about 1e-7
    assert values[point[0]][point[1]] == pytest.approx(expected, rel=1e-6)


def test_early_entry(libraries, nominal, fits):
    values = timing(parsed(libraries["n3_early"]), CLKBUF, "A").get_group("fall_transition").get_array("values")
    entry = fitted(fits, CLKBUF, "A", "fall_transition", (6, 0))
    ratio = entry["early"]["3"] / entry["nominal"]
    assert values[6][0] == pytest.approx(table(nominal, CLKBUF, "A", "fall_transition")[6][0] * ratio, rel=1e-8)
    expected = table(nominal, CLKBUF, "A", "fall_transition")[5][1] * math.exp(
        by_hand(fits, CLKBUF, "A", "fall_transition", "early", (5, 1)))
    assert values[5][1] == pytest.approx(expected, rel=1e-6)


def test_header(libraries, nominal):
    library = parsed(libraries["nominal"])
    assert library.args[0] == "palsub_lpflow__tt_025C_0v60__nominal"
    assert library["nom_voltage"] == 0.6
    assert library["default_operating_conditions"] == CORNER["name"]
    assert library.get_group("operating_conditions", CORNER["name"])["temperature"] == 25.0
    voltages = {str(value[0]).strip('"'): value[1] for value in library.get_attributes("voltage_map")}
    assert voltages == {"VPWR": 0.6, "KAPWR": 0.6, "VGND": 0.0, "VPB": 0.6, "VNB": 0.0}
    assert library["slew_lower_threshold_pct_rise"] == 20.0
    template = library.get_group("lu_table_template", "del_1_7_7")
    assert template.get_array("index_1")[0] == pytest.approx(nominal[INPUTISO]["index"]["slew"])


def test_kapwr_cell(libraries):
    cell = parsed(libraries["nominal"]).get_group("cell", CLKBUF)
    kinds = {group.args[0]: (group["pg_type"], group["related_bias_pin"], group["physical_connection"])
             for group in cell.get_groups("pg_pin")}
    assert kinds == {
        "KAPWR": ("backup_power", None, None),
        "VGND": ("primary_ground", "VNB", None),
        "VNB": ("pwell", None, "device_layer"),
        "VPB": ("nwell", None, "device_layer"),
        "VPWR": ("primary_power", "VPB", None),
    }
    for pin in ("A", "X"):
        assert cell.get_group("pin", pin)["related_power_pin"] == "KAPWR"
        assert cell.get_group("pin", pin)["related_ground_pin"] == "VGND"
    assert cell.get_group("pin", "X")["power_down_function"] == "(!KAPWR+VGND)"
    assert cell["driver_waveform_rise"] == "ramp"


def test_level_leakage(libraries, fits):
    cell = parsed(libraries["n3"]).get_group("cell", CLKBUF)
    values = {(group["when"].value, group["related_pg_pin"].value): group["value"]
              for group in cell.get_groups("leakage_power")}
    states = {state["when"]: state["pins"] for state in fits[CLKBUF]["leakage"]}
    for (when, pin), value in values.items():
        assert value == pytest.approx(CORNER["vdd"] * states[when][pin]["upper"]["3"] * 1e9, rel=1e-8)
    assert cell["cell_leakage_power"] == pytest.approx(sum(values.values()) / len(states), rel=1e-8)


def test_coverage(libraries):
    nominal_rows, level_rows = libraries["nominal"]["coverage"], libraries["n3"]["coverage"]
    assert len(nominal_rows) == 3 * 4
    assert {(row["simulated"], row["interpolated"]) for row in nominal_rows} == {(49, 0)}
    assert {(row["simulated"], row["interpolated"]) for row in level_rows} == {(9, 40)}
    lattice = "[0][0] [0][3] [0][6] [3][0] [3][3] [3][6] [6][0] [6][3] [6][6]"
    assert {(row["simulated_entries"], row["checked_entries"]) for row in level_rows} == {(lattice, "[1][4] [4][1]")}
    assert coverage_text(level_rows).splitlines()[0] == \
        "library,cell,arc,table,simulated,interpolated,simulated_entries,checked_entries"


def check_record(fits, cell, related_pin, table, point, kind="upper"):
    arc = fitted_arc(fits, cell, related_pin)
    return next(record for record in arc["checks"] if record["table"] == table and record["point"] == point
                and record["kind"] == kind)


@pytest.mark.parametrize("verdict", ["miss", "undecided", "functional"])
@pytest.mark.parametrize("early", [False, True])
def test_check_point_leaves_cell_out(conventions, nominal, fits, tmp_path, verdict, early):
    # A check point that did not pass leaves the cell out of that library with its measured error
    changed = copy.deepcopy(fits)
    record = check_record(changed, INPUTISO, "SLEEP", "cell_fall", [4, 1], "early" if early else "upper")
    record.update({"verdict": verdict, "written": 1.0, "fitted": 1.2, "difference": -1 / 6,
                   "interval": [-0.21, -0.12]})
    result = write(tmp_path, conventions, nominal, changed, early=early)
    assert result["written"] == [CLKBUF]
    assert result["left_out"][INPUTISO] == (
        f"arc SLEEP->X cell_fall check point [4, 1] {verdict}: written 1 ns against fitted 1.2 ns, -16.7% "
        "(95% interval -21.0% to -12.0%, bound 5.0%, 50 paired samples)")
    # The other library of the level does not read this record
    other = write(tmp_path, conventions, nominal, changed, early=not early)
    assert other["written"] == [CLKBUF, INPUTISO]


def test_missing_check_record_leaves_cell_out(conventions, nominal, fits, tmp_path):
    changed = copy.deepcopy(fits)
    arc = fitted_arc(changed, CLKBUF, "A")
    arc["checks"] = [record for record in arc["checks"] if not (record["point"] == [1, 4]
                                                                and record["table"] == "rise_transition")]
    result = write(tmp_path, conventions, nominal, changed)
    assert result["left_out"][CLKBUF] == "arc A->X rise_transition lacks a check-point record at level 3"


def test_lattice_point_with_failed_samples_leaves_cell_out(conventions, nominal, fits, tmp_path):
    changed = copy.deepcopy(fits)
    entry = fitted(changed, CLKBUF, "A", "cell_fall", (6, 6))
    entry["functional_yield"] = 49 / 50
    result = write(tmp_path, conventions, nominal, changed)
    assert result["left_out"][CLKBUF].startswith("arc A->X cell_fall [6][6]: functional yield 0.98")


@pytest.mark.parametrize("suffix", ["n3", "n3_early"])
def test_gate_on_written_file(libraries, fits, suffix):
    assert gate_written(libraries[suffix]["path"], fits, 3.0, suffix.endswith("early")) == []


def test_gate_finds_a_changed_entry(libraries, fits, tmp_path):
    # An entry at a check point that differs in the file from the judged one fails the gate
    text = Path(libraries["n3"]["path"]).read_text()
    record = check_record(fits, CLKBUF, "A", "cell_rise", [4, 1])
    written = f"{record['written']:.10g}"
    assert text.count(written) == 1
    changed = f"{record['written'] * 0.9:.10g}"
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(written, changed))
    assert gate_written(path, fits, 3.0, False) == [
        f"{CLKBUF} A->X cell_rise [4, 1]: the file holds {float(changed)}, the judged entry is {record['written']}"]


def test_gate_finds_a_written_miss(libraries, fits):
    changed = copy.deepcopy(fits)
    check_record(changed, INPUTISO, "A", "fall_transition", [1, 4])["verdict"] = "miss"
    assert gate_written(libraries["n3"]["path"], changed, 3.0, False) == [
        f"{INPUTISO} A->X fall_transition [1, 4]: written although its check point is miss"]


def test_gate_refuses_a_file_without_cells(fits, tmp_path):
    path = tmp_path / "empty.lib"
    path.write_text("library (empty) {\n}\n")
    assert gate_written(path, fits, 3.0, False) == [f"{path}: no cell group"]


@pytest.mark.parametrize("suffix", LEVELS)
def test_opensta_reads(libraries, suffix, tmp_path):
    result = libraries[suffix]
    assert opensta_cells(result["path"], tmp_path) == len(result["written"])


def opensta_cells(path, folder):
    """The number of cells that OpenSTA reads from a library, which it must read with no warning."""
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    run = subprocess.run(["sta", "-no_splash", "-exit", str(script)], capture_output=True, text=True, check=False)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if "Warning" in line or "Error" in line], output
    counted = [line.split()[1] for line in output.splitlines() if line.startswith("cells ")]
    assert len(counted) == 1, output
    return int(counted[0])


@pytest.mark.parametrize("suffix", LEVELS)
def test_yosys_reads(libraries, suffix):
    run = subprocess.run(["yosys", "-p", f"read_liberty -lib {libraries[suffix]['path']}"],
                         capture_output=True, text=True, check=False)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not [line for line in output.splitlines() if "ERROR" in line or "Warning" in line], output


@pytest.mark.parametrize("field, value, early, fails", [
    ("ratio", 1.0, False, False),
    ("ratio", 0.99, False, True),
    ("ratio", 1 - 1e-9, False, True),
    ("early", 1.0, True, False),
    ("early", 1.01, True, True),
    ("early", 1 + 1e-9, True, True),
])
def test_ratio_ordering(conventions, nominal, fits, tmp_path, field, value, early, fails):
    changed = copy.deepcopy(fits)
    entry = fitted(changed, INPUTISO, "A", "cell_fall", (3, 6))
    entry[field]["3"] = value * (entry["nominal"] if field == "early" else 1.0)
    if fails:
        with pytest.raises(LibertyError, match=rf"{INPUTISO} arc A->X cell_fall \[3\]\[6\]: "
                                               f"{field.replace('ratio', 'upper')} ratio"):
            write(tmp_path, conventions, nominal, changed, early=early)
    else:
        assert INPUTISO in write(tmp_path, conventions, nominal, changed, early=early)["written"]


def test_flipped_level(conventions, nominal, fits, tmp_path):
    # n = -3 swaps the upper and early quantiles of every table
    changed = copy.deepcopy(fits)
    for arc in changed[CLKBUF]["arcs"]:
        for point in arc["points"]:
            for entry in point["tables"].values():
                entry["upper"], entry["early"] = entry["early"], entry["upper"]
                entry["ratio"] = {key: value / entry["nominal"] for key, value in entry["upper"].items()}
    with pytest.raises(LibertyError, match=rf"{CLKBUF} arc A->X cell_rise \[0\]\[0\]: upper ratio"):
        write(tmp_path, conventions, nominal, changed)


def test_ordering_checked_in_upper_library(conventions, nominal, fits, tmp_path):
    # An early value above nominal means a flipped n even when only the upper library is written
    changed = copy.deepcopy(fits)
    entry = fitted(changed, CLKBUF, "A", "rise_transition", (6, 3))
    entry["early"]["3"] = entry["nominal"] * 1.01
    with pytest.raises(LibertyError, match="early ratio"):
        write(tmp_path, conventions, nominal, changed)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan, math.inf])
def test_bad_value(conventions, nominal, tmp_path, value):
    changed = copy.deepcopy(nominal)
    changed[CLKBUF]["arcs"][0]["tables"]["cell_rise"][2][5] = value
    with pytest.raises(LibertyError, match=rf"{CLKBUF} arc A->X cell_rise \[2\]\[5\]"):
        write(tmp_path, conventions, changed, level=None)


def test_wrong_shape(conventions, nominal, tmp_path):
    changed = copy.deepcopy(nominal)
    changed[CLKBUF]["arcs"][0]["tables"]["fall_transition"].pop()
    with pytest.raises(LibertyError, match=f"{CLKBUF} arc A->X fall_transition: table is 6 x"):
        write(tmp_path, conventions, changed, level=None)


def test_cell_without_fit(conventions, nominal, fits, tmp_path):
    result = write(tmp_path, conventions, nominal, {INPUTISO: fits[INPUTISO]})
    assert result["written"] == [INPUTISO]
    assert CLKBUF in result["left_out"]
    assert CLKBUF not in Path(result["path"]).read_text()


def test_latch_left_out(conventions, nominal, tmp_path):
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    changed = {**nominal, latch: {**copy.deepcopy(nominal[INPUTISO]), "cell": latch}}
    result = write(tmp_path, conventions, changed, level=None)
    assert result["left_out"][latch].startswith("latch")


def test_cases_are_marked_synthetic():
    for path in CASES.glob("*/*.json"):
        assert "made up" in json.loads(path.read_text())["note"]


def leakage_entry(fits, cell, when, pin):
    return next(state for state in fits[cell]["leakage"] if state["when"] == when)["pins"][pin]


def test_leakage_ordering_per_state(conventions, nominal, fits, tmp_path):
    # One pin a little below its nominal passes while the state's total stays above it
    changed = copy.deepcopy(fits)
    entry = leakage_entry(changed, CLKBUF, "!A", "VPB")
    entry["upper"]["3"] = entry["nominal"] * 0.9998
    assert CLKBUF in write(tmp_path, conventions, nominal, changed)["written"]


@pytest.mark.parametrize("share, fails", [(1.0, False), (1 - 1e-9, True)])
def test_leakage_total_ordering(conventions, nominal, fits, tmp_path, share, fails):
    # The state's total at the level just below the nominal total is a flipped n
    changed = copy.deepcopy(fits)
    state = next(state for state in nominal[CLKBUF]["leakage"] if state["when"] == "!A")
    total = sum(state["current"][pin] for pin in state["power"])
    kapwr = leakage_entry(changed, CLKBUF, "!A", "KAPWR")
    vpb = leakage_entry(changed, CLKBUF, "!A", "VPB")
    kapwr["upper"]["3"] = share * total - vpb["upper"]["3"]
    if fails:
        with pytest.raises(LibertyError, match=rf"{CLKBUF} leakage !A: upper ratio"):
            write(tmp_path, conventions, nominal, changed)
    else:
        assert CLKBUF in write(tmp_path, conventions, nominal, changed)["written"]


def max_capacitance(result, cell):
    pins = parsed(result).get_groups("cell", cell)[0].get_groups("pin")
    output = next(pin for pin in pins if pin["direction"] == "output")
    return float(output["max_capacitance"])


def set_slew_ratio(fits, nominal, ratio):
    """One n = 3 ratio at every lattice point, so that the whole table scales by it."""
    for entry in lattice_entries(fits, CLKBUF, "A", "rise_transition"):
        entry["ratio"]["3"] = ratio
        entry["upper"]["3"] = ratio * entry["nominal"]


def clkbuf_rise_slews(nominal):
    return next(arc for arc in nominal[CLKBUF]["arcs"] if arc["related_pin"] == "A")["tables"]["rise_transition"]


@pytest.mark.parametrize("share", [1.0, 1 + 1e-9])
def test_level_max_capacitance(conventions, nominal, fits, tmp_path, share):
    # Level slews just past the last slew index at the largest load lower max_capacitance below it
    changed = copy.deepcopy(fits)
    rows = clkbuf_rise_slews(nominal)
    last_slew, loads = nominal[CLKBUF]["index"]["slew"][-1], nominal[CLKBUF]["index"]["load"]
    worst = [max(row[j] for row in rows) for j in range(len(loads))]
    ratio = share * last_slew / worst[-1]
    set_slew_ratio(changed, nominal, ratio)
    limit = max_capacitance(write(tmp_path, conventions, nominal, changed), CLKBUF)
    if share == 1.0:
        assert limit == pytest.approx(loads[-1], rel=1e-9)
    else:
        # By hand: the column maxima cross the last slew index inside the last load interval
        low, high = worst[-2] * ratio, worst[-1] * ratio
        expected = loads[-2] + (last_slew - low) / (high - low) * (loads[-1] - loads[-2])
        assert limit == pytest.approx(expected, rel=1e-6)
        assert loads[-2] < limit < loads[-1]


def test_level_slews_past_index_everywhere(conventions, nominal, fits, tmp_path):
    # Level slews past the last index even at the smallest load leave the cell out
    changed = copy.deepcopy(fits)
    rows = clkbuf_rise_slews(nominal)
    set_slew_ratio(changed, nominal, 1.01 * nominal[CLKBUF]["index"]["slew"][-1] / max(row[0] for row in rows))
    result = write(tmp_path, conventions, nominal, changed)
    assert "pass the last slew index at every load" in result["left_out"][CLKBUF]


@pytest.mark.parametrize("order", [1, -1])
def test_load_limit_takes_worst_arc(order):
    # The limit follows the arc whose slews reach the last index first, in either order
    loads = [1.0, 2.0, 4.0]
    slow = {"tables": {"rise_transition": [[1.0, 5.0, 9.0], [2.0, 6.0, 12.0]],
                       "fall_transition": [[1.0, 2.0, 3.0], [1.0, 2.0, 3.0]]}}
    fast = {"tables": {"rise_transition": [[1.0, 2.0, 3.0], [1.0, 2.0, 3.0]],
                       "fall_transition": [[0.5, 1.0, 2.0], [0.5, 1.0, 2.0]]}}
    # By hand: the worst column maxima are 2, 6 and 12, so 8 is reached a third into the last interval
    assert load_limit([slow, fast][::order], 8.0, loads) == pytest.approx(2.0 + 2.0 * (8 - 6) / (12 - 6))


@pytest.mark.parametrize("suffix", LEVELS)
@pytest.mark.parametrize("cell", [INPUTISO, CLKBUF])
def test_attributes_as_shipped(libraries, suffix, cell):
    written = parsed(libraries[suffix]).get_group("cell", cell)
    shipped = shipped_cell(cell)
    assert attribute_names(written) == attribute_names(shipped)

    # Copied values as the kit has them
    compared = 0
    for group, kit in [(written, shipped)] + [(pin, shipped.get_group("pin", argument(pin)))
                                              for pin in written.get_groups("pin")]:
        ours, theirs = simple_attributes(group), simple_attributes(kit)
        for name in COPIED:
            assert ours.get(name) == theirs.get(name), f"{cell} {group.group_name} {group.args} {name}"
            compared += name in ours
    assert compared == {INPUTISO: 6, CLKBUF: 3}[cell]


@pytest.mark.parametrize("change", ["drop", "add"])
def test_attribute_names_differ(conventions, nominal, tmp_path, change):
    # One copied attribute too few and one too many both show against the shipped cell
    changed = copy.deepcopy(conventions)
    attributes = changed["attributes"][INPUTISO]
    if change == "drop":
        del attributes["pins"]["A"]["clock"]
    else:
        attributes["cell"]["dont_touch"] = '"true"'
    written = parsed(write(tmp_path, changed, nominal, level=None)).get_group("cell", INPUTISO)
    assert attribute_names(written) != attribute_names(shipped_cell(INPUTISO))


@pytest.mark.parametrize("remove, message", [
    (lambda attributes: attributes.pop(CLKBUF), f"cell {CLKBUF}: the conventions carry no attributes"),
    (lambda attributes: attributes[INPUTISO]["pins"].pop("SLEEP"), "no attributes for pin SLEEP"),
])
def test_cell_without_attributes(conventions, nominal, tmp_path, remove, message):
    changed = copy.deepcopy(conventions)
    remove(changed["attributes"])
    with pytest.raises(LibertyError, match=message):
        write(tmp_path, changed, nominal, level=None)


def test_attribute_the_writer_produces(conventions, nominal, tmp_path):
    changed = copy.deepcopy(conventions)
    changed["attributes"][CLKBUF]["pins"]["A"]["direction"] = '"output"'
    with pytest.raises(LibertyError, match=f"{CLKBUF} pin A: the conventions carry direction"):
        write(tmp_path, changed, nominal, level=None)


@pytest.mark.parametrize("suffix", LEVELS)
def test_tables_match_templates(libraries, suffix):
    library = parsed(libraries[suffix])
    templates = {argument(group): group for group in library.get_groups("lu_table_template")}
    found = list(tables(library))
    # By hand: 3 arcs of 4 tables and the normalized driver waveform
    assert len(found) == 13
    for table in found:
        template = templates[argument(table)]
        for axis in ("index_1", "index_2"):
            assert table.get_array(axis).tolist() == template.get_array(axis).tolist(), \
                f"{table.group_name} ({argument(table)}) {axis}"


@pytest.mark.parametrize("scale, names", [
    (1.0, ["del_1_7_7"]),
    (0.5, ["del_1_7_7", "del_2_7_7"]),
    (2.0, ["del_1_7_7", "del_2_7_7"]),
])
def test_template_per_load_index(conventions, nominal, tmp_path, scale, names):
    # The buffer's loads set to the isolation cell's, below them and above them
    changed = copy.deepcopy(nominal)
    loads = [value * scale for value in nominal[INPUTISO]["index"]["load"]]
    changed[CLKBUF]["index"]["load"] = loads
    changed[CLKBUF]["pins"]["X"]["max_capacitance"] = loads[-1]
    library = parsed(write(tmp_path, conventions, changed, level=None))
    templates = {argument(group): group.get_array("index_2").tolist()[0]
                 for group in library.get_groups("lu_table_template") if argument(group).startswith("del_")}
    assert sorted(templates) == names

    # Each cell names the template of its own loads
    for cell in (INPUTISO, CLKBUF):
        used = {argument(table) for table in tables(library.get_group("cell", cell))}
        assert len(used) == 1
        assert templates[used.pop()] == pytest.approx(changed[cell]["index"]["load"], rel=1e-9)


# Leakage groups and the parts a cell must have to be written

@pytest.mark.parametrize("cell, pairs", [
    (CLKBUF, {(when, pin) for when in ("!A", "A") for pin in ("KAPWR", "VPB", "VPWR")}),
    (INPUTISO, {(when, pin) for when in ("!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP") for pin in ("VPB", "VPWR")}),
])
@pytest.mark.parametrize("suffix", LEVELS)
def test_leakage_groups(libraries, suffix, cell, pairs):
    # One leakage_power group per state and power pin of the cell, no more and no fewer
    group = parsed(libraries[suffix]).get_group("cell", cell)
    found = [(item["when"].value, item["related_pg_pin"].value) for item in group.get_groups("leakage_power")]
    assert len(found) == len(pairs) and set(found) == pairs


@pytest.mark.parametrize("cell, expected", [
    # By hand from the made-up cases, in nW: the mean over the states of each state's sum over its pins.
    # clkbufkapwr_2: ((0.0144 + 0.0036) + (0.018 + 0.0048)) / 2
    (CLKBUF, 0.0204),
    # inputiso1p_1: ((0.0078 + 0.0012) + (0.0126 + 0.0018) + (0.0066 + 0.0024) + (0.0054 + 0.003)) / 4
    (INPUTISO, 0.0102),
])
def test_cell_leakage_power_by_hand(libraries, cell, expected):
    assert parsed(libraries["nominal"]).get_group("cell", cell)["cell_leakage_power"] == pytest.approx(expected,
                                                                                                       rel=1e-9)


def test_leakage_note(libraries):
    # Every cell's leakage says that it includes the models' junction fallback
    text = Path(libraries["nominal"]["path"]).read_text()
    assert text.count("fixed junction current") == 2


@pytest.mark.parametrize("field", ["rise_capacitance", "fall_capacitance"])
def test_missing_capacitance(conventions, nominal, tmp_path, field):
    # A pin whose capacitance was missed leaves its cell out with the reason; the other cell is written
    changed = copy.deepcopy(nominal)
    del changed[INPUTISO]["pins"]["SLEEP"][field]
    result = write(tmp_path, conventions, changed, level=None)
    assert result["written"] == [CLKBUF]
    assert result["left_out"][INPUTISO] == f"pin SLEEP has no {field} (see the nominal misses)"


@pytest.mark.parametrize("change", ["drop", "rename", "pin"])
def test_missing_leakage_state(conventions, nominal, tmp_path, change):
    # A missed state, a state the cell does not have, or a state without one of its pins leaves the cell out
    changed = copy.deepcopy(nominal)
    states = changed[INPUTISO]["leakage"]
    if change == "drop":
        states.pop(1)
    elif change == "rename":
        states[1]["when"] = "A&SLEEP"
    else:
        del states[1]["power"]["VPB"]
    result = write(tmp_path, conventions, changed, level=None)
    assert result["written"] == [CLKBUF]
    assert "leakage" in result["left_out"][INPUTISO]


def latch_case(nominal, states):
    """The isolation cell's data as a latch with the given leakage states; only the states are judged."""
    latch = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
    data = copy.deepcopy(nominal[INPUTISO])
    data["pins"] = {"D": data["pins"]["A"], "SLEEP_B": data["pins"]["SLEEP"], "Q": data["pins"]["X"]}
    for arc in data["arcs"]:
        arc["related_pin"] = {"A": "D", "SLEEP": "SLEEP_B"}[arc["related_pin"]]
        arc["pin"] = "Q"
    power = data["leakage"][0]["power"]
    data["pins"]["Q"] = {**data["pins"]["Q"], "function": "IQ"}
    data.update({"cell": latch, "latch": True, "storage": {"state": ["IQ", "IQ_N"], "data_in": "D",
                                                           "enable": "SLEEP_B"},
                 "leakage": [{"when": when, "power": dict(power)} for when in states],
                 "constraints": latch_constraints(data["index"]["slew"])})
    return latch, data


def latch_constraints(slews):
    """Made-up setup, hold and pulse-width tables whose entries all differ, some of them negative."""
    index = [slews[0], (slews[0] + slews[-1]) / 2, slews[-1]]
    table = [[-0.2 + 0.3 * i + 0.07 * j for j in range(3)] for i in range(3)]
    return [{"timing_type": "setup_falling", "related_pin": "SLEEP_B", "pin": "D", "index_1": index, "index_2": index,
             "rise_constraint": table, "fall_constraint": [[value + 1.0 for value in row] for row in table]},
            {"timing_type": "hold_falling", "related_pin": "SLEEP_B", "pin": "D", "index_1": index, "index_2": index,
             "rise_constraint": [[value + 0.5 for value in row] for row in table],
             "fall_constraint": [[value + 0.6 for value in row] for row in table]},
            {"timing_type": "min_pulse_width", "related_pin": "SLEEP_B", "pin": "SLEEP_B",
             "related_output_pin": "Q", "index_1": index, "rise_constraint": [1.1, 2.2, 3.3]}]


@pytest.fixture(scope="module")
def latch_library(nominal, tmp_path_factory):
    latch, data = latch_case(nominal, LATCH_STATES)
    found = read_conventions(SHIPPED, [INPUTISO, CLKBUF, latch])
    folder = tmp_path_factory.mktemp("latch")
    name = "palsub_lpflow__latch"
    return latch, data, write_library(folder / f"{name}.lib", name, CORNER, {latch: data}, conventions=found)


def test_latch_constraint_groups(latch_library):
    latch, data, result = latch_library
    assert result["written"] == [latch]
    cell = parsed(result).get_group("cell", latch)
    pins = {argument(pin): pin for pin in cell.get_groups("pin")}
    groups = {str(group["timing_type"]).strip('"'): group for group in pins["D"].get_groups("timing")}
    setup = groups["setup_falling"]
    assert str(setup["related_pin"]).strip('"') == "SLEEP_B"
    expected = data["constraints"][0]
    written = setup.get_group("rise_constraint").get_array("values").tolist()
    assert [value for row in written for value in row] == pytest.approx(
        [value for row in expected["rise_constraint"] for value in row])
    assert setup.get_group("fall_constraint").get_array("values")[2][1] == pytest.approx(
        expected["fall_constraint"][2][1])
    assert groups["hold_falling"].get_group("fall_constraint").get_array("values")[0][0] == pytest.approx(0.4)
    [pulse] = pins["SLEEP_B"].get_groups("timing")
    assert str(pulse["timing_type"]).strip('"') == "min_pulse_width"
    assert str(pulse["related_output_pin"]).strip('"') == "Q"
    assert pulse.get_group("rise_constraint").get_array("values").tolist()[0] == pytest.approx([1.1, 2.2, 3.3])


def test_opensta_reads_the_latch(latch_library, tmp_path):
    _, _, result = latch_library
    assert opensta_cells(result["path"], tmp_path) == 1


@pytest.mark.parametrize("note, fails", [("written with nominal constraints, because of a test", False),
                                         ("written with nominal */ constraints", True)])
def test_latch_constraint_note(nominal, tmp_path, note, fails):
    # A latch whose constraints carry no margin says so in a comment of its cell group, which OpenSTA skips
    latch, data = latch_case(nominal, LATCH_STATES)
    data["constraint_note"] = note
    found = read_conventions(SHIPPED, [INPUTISO, CLKBUF, latch])
    if fails:
        with pytest.raises(LibertyError, match="would end its comment"):
            write_library(tmp_path / "noted.lib", "noted", CORNER, {latch: data}, conventions=found)
        return
    result = write_library(tmp_path / "noted.lib", "noted", CORNER, {latch: data}, conventions=found)
    assert f"/* {latch} {note} */" in Path(result["path"]).read_text()
    assert opensta_cells(result["path"], tmp_path) == 1


@pytest.mark.parametrize("change", ["none", "missing value"])
def test_latch_without_whole_constraints(nominal, change, tmp_path):
    from palsub.liberty import missing_parts
    _, data = latch_case(nominal, LATCH_STATES)
    if change == "none":
        data["constraints"] = None
        assert missing_parts(data) == "latch: setup, hold or pulse width is incomplete (see the nominal misses)"
    else:
        data["constraints"][1]["rise_constraint"][1][1] = None
        found = read_conventions(SHIPPED, [INPUTISO, CLKBUF, data["cell"]])
        with pytest.raises(LibertyError, match=r"hold_falling rise_constraint: .* holds a missing value"):
            write_library(tmp_path / "unused.lib", "unused", CORNER, {data["cell"]: data}, conventions=found)


LATCH_STATES = ["D&SLEEP_B&Q", "D&!SLEEP_B&Q", "!D&!SLEEP_B&Q", "!D&SLEEP_B&!Q", "!D&!SLEEP_B&!Q",
                "D&!SLEEP_B&!Q"]


@pytest.mark.parametrize("states, whole", [(LATCH_STATES, True), (LATCH_STATES[:-1], False),
                                           (LATCH_STATES[:-1] + ["D&SLEEP_B&!Q"], False)])
def test_latch_leakage_states(nominal, states, whole):
    # The latch has six states: Q follows D while SLEEP_B is high, and holds either value while it is low
    from palsub.liberty import missing_parts
    _, data = latch_case(nominal, states)
    reason = missing_parts(data)
    assert (reason is None) == whole, reason
    if not whole:
        assert reason.startswith(f"{len(states)} leakage states of 6")


def test_empty_library(conventions, nominal, tmp_path):
    # A library of which no cell can be written is refused with each cell's reason, and no file is left
    changed = copy.deepcopy(nominal)
    for data in changed.values():
        data["arcs"] = []
    with pytest.raises(EmptyLibrary) as refused:
        write(tmp_path, conventions, changed, level=None)
    assert set(refused.value.left_out) == {INPUTISO, CLKBUF}
    assert refused.value.left_out[CLKBUF] == "no arc from A (see the nominal misses)"
    assert not list(tmp_path.glob("*.lib"))


def test_latch_with_a_grown_pulse_index_and_tables_left_out(nominal, tmp_path):
    # The pulse table on five points names its template by that shape, the setup and hold tables are gone,
    # and OpenSTA still reads the latch
    latch, data = latch_case(nominal, LATCH_STATES)
    pulse = data["constraints"][2]
    index = pulse["index_1"]
    data["constraints"] = [{**pulse, "index_1": [index[0], index[0] * 2, index[1], index[1] * 1.5, index[2]],
                            "rise_constraint": [1.1, 1.3, 2.2, 2.8, 3.3]}]
    found = read_conventions(SHIPPED, [INPUTISO, CLKBUF, latch])
    result = write_library(tmp_path / "grown.lib", "grown", CORNER, {latch: data}, conventions=found)
    assert result["written"] == [latch]
    text = Path(result["path"]).read_text()
    assert 'lu_table_template ("constraint_5_0_1")' in text and 'rise_constraint ("constraint_5_0_1")' in text
    assert "vio_" not in text and "setup_falling" not in text
    assert opensta_cells(result["path"], tmp_path) == 1


def test_constraint_template_name_of_a_shape(nominal):
    latch, _ = latch_case(nominal, LATCH_STATES)
    found = read_conventions(SHIPPED, [INPUTISO, CLKBUF, latch])
    assert constraint_template_name(found, "constraint", 3) == "vio_3_3_1"
    assert constraint_template_name(found, "constraint", 7) == "vio_7_7_1"
    assert constraint_template_name(found, "constraint_single", 7) == "constraint_7_0_1"
    garbled = copy.deepcopy(found)
    garbled["templates"]["constraint"]["name"] = "vio"
    with pytest.raises(LibertyError, match="does not end in its shape"):
        constraint_template_name(garbled, "constraint", 3)
