import os
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from palsub import characterise, config, conventions, kit

ROOT = Path(__file__).parents[1]
CI_CONFIG = ROOT / "configs" / "ci.toml"

# The report writers and CI tools in tools/ are scripts, imported by the tests from there
sys.path.insert(0, str(ROOT / "tools"))


def pytest_collection_modifyitems(items):
    """Long tests first, each in a group of its own, and the others grouped by file, so that pytest -n with
    --dist loadgroup starts the long ones at once and runs a file's shared fixtures once."""
    for item in items:
        long = item.get_closest_marker("long") is not None
        item.add_marker(pytest.mark.xdist_group(item.nodeid if long else item.path.name))
    items.sort(key=lambda item: item.get_closest_marker("long") is None)


@pytest.fixture(scope="session")
def ci_kit():
    """Kit paths as configs/ci.toml names them."""
    return kit.open_kit(tomllib.loads(CI_CONFIG.read_text())["kit"])


@pytest.fixture(scope="session")
def ci_limits():
    """The arc bounds that palsub reads from the limits file of configs/ci.toml."""
    return config.load(CI_CONFIG)["limits"]


@pytest.fixture(scope="session")
def kit_conventions(ci_kit):
    cells = [kit.PREFIX + name for name in ("lpflow_inputiso1p_1", "lpflow_clkbufkapwr_2")]
    return conventions.read_conventions(str(ci_kit.shipped), cells)


@pytest.fixture(scope="session")
def typical(ci_kit):
    """The tt corner at 25 C and 0.6 V, with the model section asked for."""
    def corner(section):
        return characterise.Corner("tt_025C_0v60", "tt", 25, 0.6, str(ci_kit.models), str(ci_kit.netlist),
                                   section)
    return corner


@pytest.fixture(scope="session")
def slow(ci_kit):
    """The ss corner at -40 C and 1.28 V, with the model section asked for."""
    def corner(section):
        return characterise.Corner("ss_n40C_1v28", "ss", -40, 1.28, str(ci_kit.models), str(ci_kit.netlist),
                                   section)
    return corner


# inputiso1p_1 with A and SLEEP low at ss and -40 C, at a gmin far below where the ladder settles
OWN_SLOW_STATE = """\
* inputiso1p_1 with A and SLEEP low, each supply and well pin on its own source
.lib "{models}" ss
.include "{netlist}"
.temp -40
.option gmin=1e-20

vvpwr vpwr 0 1.28
vvpb vpb 0 1.28
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 0
vsleep sleep 0 0
xcell a sleep vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_inputiso1p_1

.control
set num_threads=1
op
let vpb_current = -i(vvpb)
print vpb_current
.endc
.end
"""


@pytest.fixture(scope="session")
def own_nwell_current(ci_kit, ngspice, tmp_path_factory):
    """The n-well current of OWN_SLOW_STATE on a netlist, from an operating point of our own.

    ngbehavior=hsa moves these currents by about 1%, so the deck takes it as the product's decks do."""
    def run(netlist):
        deck = OWN_SLOW_STATE.format(models=ci_kit.models, netlist=netlist)
        folder = tmp_path_factory.mktemp("own_nwell")
        return ngspice(deck, folder, "set num_threads=1\nset ngbehavior=hsa\n")["vpb_current"]
    return run


@pytest.fixture(scope="session")
def ngspice():
    """Run a deck of our own in a folder and read its printed "name = value" lines.

    The reader is written here, apart from palsub.spice, so that a hand check does not share
    the parser of the code it checks."""
    def run(deck, folder, init="set num_threads=1\n"):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "check.sp").write_text(deck)
        (folder / ".spiceinit").write_text(init)
        done = subprocess.run(["ngspice", "-b", "check.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder)))
        assert done.returncode == 0, done.stdout + done.stderr
        values = {}
        for line in done.stdout.splitlines():
            name, equals, rest = line.partition("=")
            if not equals or len(name.split()) != 1 or not rest.split():
                continue
            try:
                values[name.strip().lower()] = float(rest.split()[0])
            except ValueError:
                continue
        return values
    return run
