import math

import pytest

from palsub.conventions import ConventionsError, cell_text, geometric_index, read_conventions, write_conventions
from palsub.kit import expand

SHIPPED = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib"
INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
SIX_CELLS = ("inputiso1p_1", "inputiso0n_1", "isobufsrc_4", "clkbufkapwr_2", "clkinvkapwr_8", "inputisolatch_1")

# The shipped cells' non-numeric attributes that the writer does not produce, as the kit spells them
ISOLATION_PINS = {"clock": '"false"', "isolation_cell_data_pin": '"true"'}
ENABLE_PINS = {"clock": '"false"', "isolation_cell_enable_pin": '"true"'}
KIT_ATTRIBUTES = {
    "inputiso1p_1": {"cell": {"cell_footprint": '"sky130_fd_sc_hd__inputiso1p"', "is_isolation_cell": '"true"'},
                     "pins": {"A": ISOLATION_PINS, "SLEEP": ENABLE_PINS, "X": {}}},
    "inputiso0n_1": {"cell": {"cell_footprint": '"sky130_fd_sc_hd__inputiso0n"', "is_isolation_cell": '"true"'},
                     "pins": {"A": ISOLATION_PINS, "SLEEP_B": ENABLE_PINS, "X": {}}},
    "isobufsrc_4": {"cell": {"cell_footprint": '"sky130_fd_sc_hd__isobufsrc"', "is_isolation_cell": '"true"'},
                    "pins": {"A": ISOLATION_PINS, "SLEEP": ENABLE_PINS, "X": {}}},
    "clkbufkapwr_2": {"cell": {"always_on": '"true"', "cell_footprint": '"sky130_fd_sc_hd__clkbufkapwr"'},
                      "pins": {"A": {"clock": '"false"'}, "X": {}}},
    "clkinvkapwr_8": {"cell": {"always_on": '"true"', "cell_footprint": '"sky130_fd_sc_hd__clkinvkapwr"'},
                      "pins": {"A": {"clock": '"false"'}, "Y": {}}},
    # The latch enable is a clock pin in the kit
    "inputisolatch_1": {"cell": {"cell_footprint": '"sky130_fd_sc_hd__inputisolatch"',
                                 "is_isolation_cell": '"true"'},
                        "pins": {"D": ISOLATION_PINS, "Q": {},
                                 "SLEEP_B": {"clock": '"true"', "isolation_cell_enable_pin": '"true"'}}},
}


@pytest.fixture(scope="module")
def conventions():
    return read_conventions(SHIPPED, ["lpflow_inputiso1p_1", "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"])


@pytest.fixture(scope="module")
def six_cells():
    return read_conventions(SHIPPED, [f"lpflow_{cell}" for cell in SIX_CELLS])


@pytest.fixture(scope="module")
def shipped_text():
    return expand(SHIPPED).read_text()


def header_with_cell(source):
    """Shipped header and one cell as a small library of its own."""
    header = source[:source.index("    cell (")]
    return header + cell_text(source, INPUTISO, "shipped") + "\n}\n"


def test_thresholds(conventions):
    thresholds = conventions["thresholds"]
    for edge in ("rise", "fall"):
        assert thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert thresholds["slew_derate_from_library"] == 1.0


def test_units(conventions):
    assert conventions["units"] == {
        "time_unit": "1ns", "voltage_unit": "1V", "current_unit": "1mA",
        "pulling_resistance_unit": "1kohm", "leakage_power_unit": "1nW",
        "capacitive_load_unit": [1.0, "pf"]}


def test_templates_and_shape(conventions):
    templates = conventions["templates"]
    assert templates["delay"]["name"] == "del_1_7_7"
    assert templates["delay"]["points"] == [7, 7]
    assert templates["constraint"]["name"] == "vio_3_3_1"
    assert templates["constraint_single"]["name"] == "constraint_3_0_1"
    assert conventions["index_shape"]["points"] == 7
    assert conventions["index_shape"]["slew_ratio"] == pytest.approx(500.0)


def test_ramp(conventions):
    waveform = conventions["driver_waveform"]
    assert waveform["name"] == "ramp"
    assert waveform["normalized_voltage"] == [0.0, 0.5, 1.0]
    assert waveform["time_per_transition"][-1] == pytest.approx(1 / 0.6, rel=1e-6)


def test_load_index(conventions):
    loads = conventions["kit_load_index"][INPUTISO]
    assert len(loads) == 7
    assert loads[0] == pytest.approx(0.0005)
    assert loads[-1] == pytest.approx(0.0961404)
    assert conventions["index_shape"]["load_ratio"][INPUTISO] == pytest.approx(0.0961404 / 0.0005)


def test_geometric_index():
    values = geometric_index(0.2, 100.0, 7)
    assert values[0] == 0.2 and values[-1] == 100.0
    ratios = [b / a for a, b in zip(values, values[1:])]
    assert all(math.isclose(ratio, 500 ** (1 / 6)) for ratio in ratios)


def test_write_round_trip(conventions, tmp_path):
    path = write_conventions(conventions, tmp_path / "build" / "conventions.json")
    assert path.read_text().startswith("{")


def test_small_library_reads(shipped_text, tmp_path):
    path = tmp_path / "small.lib"
    path.write_text(header_with_cell(shipped_text))
    assert INPUTISO in read_conventions(path, [INPUTISO])["kit_load_index"]


def test_missing_file(tmp_path):
    with pytest.raises(ConventionsError, match="nokit.lib"):
        read_conventions(tmp_path / "nokit.lib", [INPUTISO])


@pytest.mark.parametrize("old, new, message", [
    ('time_unit : "1ns";', 'time_unit : : "1ns";', "header does not parse"),
    ('time_unit : "1ns";', 'time_unit : "1ns" {', "brace depth 2"),
    ('index_2("0.0000000000, 0.5000000000, 1.0000000000");',
     'index_2("0.0000000000, 0.4000000000, 1.0000000000");', "not a straight ramp"),
    ('is_isolation_cell : "true";', 'is_isolation_cell : : "true";', f"cell {INPUTISO} does not parse"),
    ('pin ("SLEEP")', 'pin ("A")', "more than one pin group A"),
    ('is_isolation_cell : "true";', 'is_isolation_cell : "true"; is_isolation_cell : "false";',
     "more than one attribute is_isolation_cell"),
])
def test_garbled_file(shipped_text, tmp_path, old, new, message):
    path = tmp_path / "garbled.lib"
    text = header_with_cell(shipped_text)
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ConventionsError, match=f"garbled.lib.*{message}"):
        read_conventions(path, [INPUTISO])


def test_missing_attribute(shipped_text, tmp_path):
    path = tmp_path / "short.lib"
    text = header_with_cell(shipped_text)
    start = text.index("    slew_upper_threshold_pct_rise")
    path.write_text(text[:start] + text[text.index("\n", start) + 1:])
    with pytest.raises(ConventionsError, match="slew_upper_threshold_pct_rise"):
        read_conventions(path, [INPUTISO])


def test_missing_cell():
    with pytest.raises(ConventionsError, match="sky130_fd_sc_hd__nokit_1"):
        read_conventions(SHIPPED, ["nokit_1"])


@pytest.mark.parametrize("cell", SIX_CELLS)
def test_cell_attributes(six_cells, cell):
    assert six_cells["attributes"][f"sky130_fd_sc_hd__lpflow_{cell}"] == KIT_ATTRIBUTES[cell]


def test_attributes_by_rule(shipped_text, tmp_path):
    # A simple attribute is copied when its value is not a number, quoted or not
    path = tmp_path / "extra.lib"
    text = header_with_cell(shipped_text)
    old = 'is_isolation_cell : "true";'
    assert old in text
    extra = ' dont_touch : "true"; user_flag : yes; max_fanout : 10; user_scale : "2.5";'
    path.write_text(text.replace(old, old + extra, 1))
    found = read_conventions(path, [INPUTISO])["attributes"][INPUTISO]["cell"]
    assert found == {"cell_footprint": '"sky130_fd_sc_hd__inputiso1p"', "dont_touch": '"true"',
                     "is_isolation_cell": '"true"', "user_flag": "yes"}
