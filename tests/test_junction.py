"""The models' junction fallback, the extracted netlist with junction geometry, and the floor share."""

import pytest

from palsub import characterise, junction, spice

FLOOR = 1e-14

# Off nfet_01v8 devices with their drains at the supply, each with its own bulk source, with or without
# diffusion geometry
OFF_DEVICES = """\
* off nfet_01v8, drain junctions reverse biased
.lib "{models}" tt
.temp {temp}
.option gmin=1e-18

vdrain drain 0 1.28
vgate gate 0 0
vsource source 0 0
{devices}

.control
set num_threads=1
op
{prints}
.endc
.end
"""


def geometry(width):
    """Diffusion area and perimeter of a minimum-length device, 0.29 um of diffusion either side."""
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


@pytest.mark.parametrize("temp", [-40, 25])
def test_fallback_floor(ci_kit, ngspice, tmp_path, temp):
    # Without geometry the bulk current is the fixed 1e-14 A at both widths. With it both lie far below,
    # and at 25 C the wide device's follows its larger junction. At -40 C the junction current is too
    # small to tell from the channel's.
    cases = [(width, given) for width in (0.42, 4.2) for given in (False, True)]
    devices, prints = [], []
    for number, (width, given) in enumerate(cases):
        devices += [f"vbulk{number} bulk{number} 0 0",
                    f"xdevice{number} drain gate source bulk{number} sky130_fd_pr__nfet_01v8 w={width} l=0.15 "
                    + (geometry(width) if given else "")]
        prints += [f"let bulk_current{number} = i(vbulk{number})", f"print bulk_current{number}"]
    printed = ngspice(OFF_DEVICES.format(models=ci_kit.models, temp=temp, devices="\n".join(devices),
                                         prints="\n".join(prints)), tmp_path)
    found = {case: printed[f"bulk_current{number}"] for number, case in enumerate(cases)}
    assert found[(0.42, False)] == pytest.approx(FLOOR, rel=0.01)
    assert found[(4.2, False)] == pytest.approx(FLOOR, rel=0.01)
    assert 0 < found[(0.42, True)] < 0.1 * FLOOR
    assert 0 < found[(4.2, True)] < 0.5 * FLOOR
    if temp == 25:
        assert found[(4.2, True)] > 5 * found[(0.42, True)]


# Extraction

@pytest.fixture(scope="module")
def extracted(ci_kit, tmp_path_factory):
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    return cell, junction.extract(cell, ci_kit, tmp_path_factory.mktemp("junction"))


def test_extract(extracted, ci_kit):
    cell, netlist = extracted
    ports, devices = junction.subckt(netlist.read_text(), cell.full)
    assert ports == cell.ports == ["A", "SLEEP", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert len(devices) == 6
    for line in devices:
        assert set(junction.JUNCTION) <= set(junction.parameters(line)[1]), line
    plain = junction.subckt(ci_kit.netlist.read_text(), cell.full)[1]
    assert junction.devices_of(devices) == junction.devices_of(plain)


def test_extract_into_relative_folder(ci_kit, monkeypatch, tmp_path):
    # Magic runs inside the folder, so a folder named relative to the caller's must still work
    monkeypatch.chdir(tmp_path)
    netlist = junction.extract(ci_kit.cell("lpflow_clkbufkapwr_2"), ci_kit, "relative/clkbufkapwr")
    assert netlist.is_file() and netlist.parent == tmp_path / "relative" / "clkbufkapwr"


def test_extract_needs_magic(ci_kit, monkeypatch, tmp_path):
    monkeypatch.setattr(junction.shutil, "which", lambda name: None)
    with pytest.raises(junction.JunctionError, match="magic is not on PATH"):
        junction.extract(ci_kit.cell("lpflow_inputiso1p_1"), ci_kit, tmp_path)


PLAIN = """\
.subckt cell A Y VGND VNB VPB VPWR
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
"""


@pytest.mark.parametrize("text, same", [
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n"
     "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15", True),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.64 l=0.15\n"
     "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2 as=0.2 ps=2 w=1 l=0.15", False),
    ("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15", False),
])
def test_devices_compared(text, same):
    # Devices match by model, width and length whatever their order and naming
    plain = junction.devices_of(junction.subckt(PLAIN, "cell")[1])
    extracted = junction.devices_of(junction.subckt(f".subckt cell A Y\n{text}\n.ends\n", "cell")[1])
    assert (plain == extracted) == same


@pytest.mark.parametrize("text, message", [
    (".subckt cell A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", "no whole .subckt cell"),
    (".subckt cell A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.4x2 l=0.15\n.ends\n", "not a number"),
    (".subckt cell A Y\nX0 Y A VGND VNB nfet w=0.42 l=0.15\n.ends\n", "without a kit model"),
])
def test_garbled_netlist(text, message):
    with pytest.raises(junction.JunctionError, match=message):
        junction.devices_of(junction.subckt(text, "cell")[1])


# Floor share

def state(when, **currents):
    return {"when": when, "measured": currents}


@pytest.fixture
def buffer(ci_kit):
    return ci_kit.cell("lpflow_clkbufkapwr_2")


def test_share_by_hand(buffer):
    # KAPWR 4e-14 A plain and 1e-14 A with geometry: three quarters floor. VPB 2e-14 and 1.5e-14: a quarter.
    # The state's total is 6e-14 and 2.5e-14, so 3.5 / 6 = 0.5833 of it is floor. VPWR draws nothing.
    nominal = {"leakage": [state("!A", KAPWR=4e-14, VPB=2e-14, VPWR=0.0)]}
    rows = junction.compare(nominal, [state("!A", KAPWR=1e-14, VPB=1.5e-14, VPWR=0.0)], buffer)
    [row] = rows
    assert row["pins"]["KAPWR"]["share"] == pytest.approx(0.75)
    assert row["pins"]["VPB"]["share"] == pytest.approx(0.25)
    assert row["pins"]["VPWR"]["share"] is None
    assert row["share"] == pytest.approx(3.5 / 6)
    assert row["marked"]


@pytest.mark.parametrize("geometry, marked", [(2.999e-14, True), (3.001e-14, False)])
@pytest.mark.parametrize("order", [1, -1])
def test_marked_past_half(buffer, geometry, marked, order):
    # Just past half floor is marked and just short of it is not, whichever pin carries the geometry's current
    pins = [("KAPWR", geometry), ("VPB", 0.0)][::order]
    nominal = {"leakage": [state("A", **{pins[0][0]: 6e-14, pins[1][0]: 0.0, "VPWR": 0.0})]}
    row = junction.compare(nominal, [state("A", **dict(pins), VPWR=0.0)], buffer)[0]
    assert row["marked"] == marked


def test_missing_second_simulation(buffer):
    # A state that the second simulation missed keeps its plain figures and is neither measured nor marked
    nominal = {"leakage": [state("!A", KAPWR=4e-14, VPB=2e-14, VPWR=0.0), state("A", KAPWR=4e-14, VPB=2e-14,
                                                                                 VPWR=0.0)]}
    rows = junction.compare(nominal, [state("!A", KAPWR=1e-14, VPB=1e-14, VPWR=0.0)], buffer)
    assert [(row["when"], row["measured"], row["marked"]) for row in rows] == [("!A", True, True), ("A", False, False)]
    assert rows[1]["pins"]["KAPWR"] == {"plain": 4e-14, "geometry": None, "share": None}
    text = junction.report({("ss_n40C_1v28", buffer.full): rows}, "palsub run of configuration test")
    assert "1 of 2 states are more than 50% floor" in text and "1 of the 2 states have no second simulation" in text
    assert "| A | KAPWR | 4e-14 | n/a | n/a | n/a | no |" in text


# One reported figure against a deck of our own

@pytest.mark.long
def test_share_against_own_deck(extracted, ci_kit, slow, own_nwell_current, tmp_path):
    # The VPB floor share of one state at ss and -40 C, from the product's decks and readers, against two
    # operating points of our own on the plain and the extracted netlist
    cell, netlist = extracted
    corner = slow("ss")
    found = []
    for name, source in (("plain", None), ("extracted", str(netlist))):
        result = spice.run(spice.Job(name, characterise.leakage_deck(cell, corner, netlist=source)), tmp_path)
        assert result.errors == []
        states, misses = characterise.read_leakage(result, cell, corner.vdd)
        assert misses == []
        found.append(states)
    row = next(row for row in junction.compare({"leakage": found[0]}, found[1], cell) if row["when"] == "!A&!SLEEP")

    own = [own_nwell_current(path) for path in (ci_kit.netlist, netlist)]
    assert row["pins"]["VPB"]["share"] == pytest.approx((own[0] - own[1]) / own[0], rel=0.01)
