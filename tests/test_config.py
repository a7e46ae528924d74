"""Configuration checks: every fault is refused with the key or file it concerns."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from palsub import config, kit

ROOT = Path(__file__).parents[1]
CI = ROOT / "configs" / "ci.toml"
ERRORS = (config.ConfigError, kit.KitError)


def edited(tmp_path, old, new):
    """A copy of configs/ci.toml with one text replaced; the text must occur once."""
    text = CI.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "edited.toml"
    path.write_text(text.replace(old, new))
    return path


def test_ci_loads():
    setup = config.load(CI)
    assert setup["name"] == "ci"
    assert [cell.name for cell in setup["cells"]] == ["lpflow_clkbufkapwr_2", "lpflow_inputiso1p_1",
                                                     "lpflow_inputisolatch_1"]
    assert setup["corners"] == [{"process": "ss", "temp": -40, "vdd": 1.28, "lists": 3},
                                {"process": "tt", "temp": 25, "k": 0.8}]
    assert setup["montecarlo"]["seeds"] == [1001, 1002]
    assert setup["levels"] == [3.0]
    assert setup["kit"].models.is_file()


@pytest.mark.parametrize("old, new, message", [
    # Unknown keys
    ('name = "ci"', 'name = "ci"\ncolour = "red"', "colour: unknown key"),
    ("instances = 50", "instances = 50\nthreads = 2", "montecarlo.threads: unknown key"),
    ("temp = 25", "temp = 25\nvoltage = 0.6", r"corner\[1\].voltage: unknown key"),

    # Missing keys
    ('name = "ci"\n', "", "name: missing"),
    ("pilot_seed = 901\n", "", "montecarlo.pilot_seed: missing"),
    ('models = "libs.tech/combined/sky130.lib.spice"\n', "", "kit.models: missing"),
    ('magicrc = "libs.tech/magic/sky130A.magicrc"\n', "", "kit.magicrc: missing"),
    ('limits = "signoff/ci.limits.toml"\n', "", "limits: missing"),
    ("temp = 25\n", "", r"corner\[1\].temp: missing"),
    ("[levels]\nn = [3.0]\n", "", "levels: missing"),

    # Wrong types
    ("instances = 50", 'instances = "50"', "montecarlo.instances: wrong type str"),
    ("instances = 50", "instances = true", "montecarlo.instances: wrong type bool"),
    ("temp = 25", 'temp = "25"', r"corner\[1\].temp: wrong type str"),
    ("k = [0.8]", "k = 0.8", r"corner\[1\].k: wrong type float"),
    ("k = [0.8]", 'k = ["0.8"]', r"corner\[1\].k: '0.8' is not a positive number"),
    ("[[corner]]\nprocess = \"ss\"", "[[corner]]\nprocess = \"xx\"", r"corner\[0\].process: unknown process xx"),

    # A corner with both vdd and k, or with neither
    ("k = [0.8]", "vdd = 0.6\nk = [0.8]", r"corner\[1\]: give either vdd or k"),
    ("k = [0.8]\n", "", r"corner\[1\]: give either vdd or k"),

    # Seeds
    ("seeds = [1001, 1002]", "seeds = [1001, 1001]", "montecarlo.seeds: seeds repeat"),
    ("seeds = [1001, 1002]", "seeds = [1001, 901]", "montecarlo.seeds: seeds repeat .*pilot"),
    ("seeds = [1001, 1002]", "seeds = []", "montecarlo.seeds: a list of positive integers"),
    ("extra_seeds = [1011, 1012]", "extra_seeds = [1011, 1001]", "montecarlo.seeds: seeds repeat"),
    ("extra_seeds = [1011, 1012]", "extra_seeds = [1011, 901]", "montecarlo.seeds: seeds repeat"),
    ("extra_seeds = [1011, 1012]", 'extra_seeds = ["1011"]', "montecarlo.extra_seeds: a list of positive"),
    ("lattice_rounds = 3\n", "", "montecarlo.lattice_rounds: missing"),
    ("list_samples = 200\n", "", "checks.list_samples: missing"),
    ('cell = "lpflow_inputisolatch_1"\ncorner = "ss', 'cell = "lpflow_inputiso0n_1"\ncorner = "ss',
     r"leave_out\[0\].cell: lpflow_inputiso0n_1 is not"),
    ('corner = "ss_n40C_1v28"\n', "", r"leave_out\[0\].corner: missing"),
    ('corner = "ss_n40C_1v28"\nreason', 'corner = "ss_n40C_1v28"\nlibraries = ["n4"]\nreason',
     r"leave_out\[0\].libraries: \['n4'\] not among"),
    ('corner = "ss_n40C_1v28"\nreason', 'corner = "ss_n40C_1v28"\nlibraries = []\nreason',
     r"leave_out\[0\].libraries: none not among"),
    ('cell = "lpflow_inputisolatch_1"\ncorner = "tt', 'cell = "lpflow_inputiso0n_1"\ncorner = "tt',
     r"unsampled\[0\].cell: lpflow_inputiso0n_1 is not"),
    ('isolatch_1"\ncorner = "tt_025C_0v60"\n', 'isolatch_1"\n', r"unsampled\[0\].corner: missing"),
    ('isolatch_1"\ncorner = "tt_025C_0v60"\n', 'isolatch_1"\ncorner = "ss_n40C_1v28"\n',
     "unsampled: lpflow_inputisolatch_1 at ss_n40C_1v28 is also left out"),
    ('[[unsampled]]\ncell = "lpflow_inputisolatch_1"\n', '[[unsampled]]\ncell = "lpflow_inputisolatch_1"\n'
     'corner = "tt_025C_0v60"\nreason = "twice"\n\n[[unsampled]]\ncell = "lpflow_inputisolatch_1"\n',
     r"unsampled\[1\]: lpflow_inputisolatch_1 at tt_025C_0v60 is named twice"),
    ("[jobs]\nworkers = 8", "[jobs]\nworkers = 0", "jobs.workers: must be at least 1"),
    ("deck_slews = 4", "deck_slews = 0", "grid.deck_slews: must be at least 1"),
    ("quantile_seeds = [1101, ", "quantile_seeds = [1001, ", "montecarlo.seeds: seeds repeat"),
    ("1115, 1116]", "1115]", "checks.list_samples: .* the quantile seeds whole lists"),
    ("bootstrap_seed = 4001\n", "", "montecarlo.bootstrap_seed: missing"),

    # A cell that the kit does not have
    ('"lpflow_inputisolatch_1"]', '"lpflow_inputisolatch_1", "nokit"]', "cell nokit"),

    # Garbled TOML
    ('name = "ci"', 'name = "ci', "edited.toml"),

    # A limits file or kit folder that does not exist
    ('limits = "signoff/ci.limits.toml"', 'limits = "signoff/absent.limits.toml"', "absent.limits.toml does not exist"),
    ('layout = "libs.ref/sky130_fd_sc_hd/mag"', 'layout = "libs.ref/sky130_fd_sc_hd/absent"',
     "kit.layout: folder .*absent does not exist"),
])
def test_refused(tmp_path, old, new, message):
    with pytest.raises(ERRORS, match=message):
        config.load(edited(tmp_path, old, new))


@pytest.mark.parametrize("old, accepted, refused, message", [
    ("instances = 50", "instances = 100", "instances = 0", "montecarlo.instances: must be at least 1"),
    ("list_samples = 200", "list_samples = 100", "list_samples = 210", "checks.list_samples: 210 samples a list"),
    ("most_lists = 32", "most_lists = 1", "most_lists = 0", "checks.most_lists: must be at least 1"),
    ("pilot_instances = 10", "pilot_instances = 1", "pilot_instances = 0",
     "montecarlo.pilot_instances: must be at least 1"),
    ("window_doublings = 4", "window_doublings = 1", "window_doublings = 0",
     "montecarlo.window_doublings: must be at least 1"),
    ("seeds = [1001, 1002]", "seeds = [1, 1002]", "seeds = [0, 1002]", "montecarlo.seeds"),
    ("extra_seeds = [1011, 1012]", "extra_seeds = []", "extra_seeds = [0]", "montecarlo.extra_seeds"),
    ("lattice_rounds = 3", "lattice_rounds = 0", "lattice_rounds = -1",
     "montecarlo.lattice_rounds: must not be negative"),
    ("transients_per_deck = 8", "transients_per_deck = 1", "transients_per_deck = 0",
     "montecarlo.transients_per_deck: must be at least 1"),
    ("bootstrap_draws = 2000", "bootstrap_draws = 1", "bootstrap_draws = 0",
     "montecarlo.bootstrap_draws: must be at least 1"),
    ("vdd = 1.28", "vdd = 0.001", "vdd = 0.0", r"corner\[0\].vdd: must be positive"),
    ("k = [0.8]", "k = [0.001]", "k = [0.0]", r"corner\[1\].k: 0.0 is not a positive number"),
    ("n = [3.0]", "n = [0.001]", "n = [0.0]", "levels.n"),
])
def test_limits(tmp_path, old, accepted, refused, message):
    config.load(edited(tmp_path, old, accepted))
    with pytest.raises(ERRORS, match=message):
        config.load(edited(tmp_path, old, refused))


def limits_file(tmp_path, text):
    path = tmp_path / "edited.limits.toml"
    path.write_text(text)
    return edited(tmp_path, 'limits = "signoff/ci.limits.toml"', f'limits = "{path}"')


@pytest.mark.parametrize("text, message", [
    ("[limits]\narc_error_pct = 5\n", "limits.arc_error_ps is None"),
    ("[limits]\narc_error_pct = 5\narc_error_ps = 0\n", "limits.arc_error_ps is 0"),
    ("[limits]\narc_error_pct = true\narc_error_ps = 2\n", "limits.arc_error_pct is True"),
    ("[limits]\narc_error_pct = 5\narc_error_ps = 2", None),
    ("[limits]\narc_error_pct = 0.001\narc_error_ps = 0.001", None),
    ("[limits\narc_error_pct = 5\n", "edited.limits.toml"),
])
def test_limits_file(tmp_path, text, message):
    path = limits_file(tmp_path, text)
    if message is None:
        assert set(config.load(path)["limits"]) == {"arc_error_pct", "arc_error_ps"}
        return
    with pytest.raises(config.ConfigError, match=message):
        config.load(path)


@pytest.mark.parametrize("usable, configured, expected", [({0, 1}, 8, 2), ({0, 1, 2, 3, 4, 5, 6, 7, 8}, 8, 8),
                                                        ({3}, None, 1), ({0, 1, 2}, None, 3)])
def test_workers_follow_usable_cores(monkeypatch, usable, configured, expected):
    monkeypatch.setattr(config.os, "sched_getaffinity", lambda pid: usable)
    assert config.workers_of(configured) == expected


def test_ci_workers(monkeypatch):
    monkeypatch.setattr(config.os, "sched_getaffinity", lambda pid: {0, 1})
    assert config.load(CI)["workers"] == 2


def test_missing_config(tmp_path):
    with pytest.raises(config.ConfigError, match="absent.toml: configuration file does not exist"):
        config.load(tmp_path / "absent.toml")


def test_missing_kit_file(tmp_path):
    absent = tmp_path / "absent_kit"
    path = edited(tmp_path, 'root = "$PDK_ROOT/sky130A"', f'root = "{absent}"')
    with pytest.raises(kit.KitError, match=f"kit.netlist: file {absent}/libs.ref/.* does not exist"):
        config.load(path)


def test_unset_variable(tmp_path):
    path = edited(tmp_path, 'root = "$PDK_ROOT/sky130A"', 'root = "$PALSUB_NO_SUCH_ROOT/sky130A"')
    with pytest.raises(kit.KitError, match="PALSUB_NO_SUCH_ROOT"):
        config.load(path)


def test_cell_not_a_name(tmp_path):
    with pytest.raises(ERRORS, match="cells"):
        config.load(edited(tmp_path, '"lpflow_inputisolatch_1"]', '"lpflow_inputisolatch_1", 7]'))


def test_empty_k(tmp_path):
    with pytest.raises(ERRORS, match=r"corner\[1\].k"):
        config.load(edited(tmp_path, "k = [0.8]", "k = []"))


# The command line with a bad configuration

def palsub(*arguments):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "palsub", *map(str, arguments)], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


@pytest.fixture
def bad_config(tmp_path):
    return edited(tmp_path, "seeds = [1001, 1002]", "seeds = [1001, 1001]")


def test_command_refuses_bad_config(tmp_path, bad_config):
    build = tmp_path / "build"
    build.mkdir()
    done = palsub("--build", build, "run", bad_config)
    assert done.returncode != 0
    assert "montecarlo.seeds" in done.stderr
    assert list(build.iterdir()) == []


def test_command_refuses_bad_config_build_after(tmp_path, bad_config):
    build = tmp_path / "build"
    build.mkdir()
    done = palsub("run", bad_config, "--build", build)
    assert done.returncode != 0
    assert list(build.iterdir()) == []
    assert "montecarlo.seeds" in done.stderr


def test_latch_alone_keeps_the_ci_counts():
    # The latch's tt margins in reports/latch-margins.md come from this configuration, with CI's counts
    alone, sample = config.load(ROOT / "configs" / "latch-tt.toml"), config.load(CI)
    assert [cell.name for cell in alone["cells"]] == ["lpflow_inputisolatch_1"]
    assert alone["corners"] == [{"process": "tt", "temp": 25, "k": 0.8}]
    for table in ("margin", "grid", "montecarlo", "checks", "levels"):
        assert alone[table] == sample[table], table
    assert alone["unsampled"] == {} and alone["leave_out"] == {}


@pytest.mark.parametrize("lists, message", [(0, "lists: must be at least 1"),
                                            (5, "5 separate lists asked for, and checks.quantile_seeds make 4")])
def test_corner_lists_refused(tmp_path, lists, message):
    # Sixteen quantile seeds at 50 instances make four lists of 200, so four is the most a corner may take
    path = edited(tmp_path, "vdd = 1.28\nlists = 3", f"vdd = 1.28\nlists = {lists}")
    with pytest.raises(config.ConfigError, match=message):
        config.load(path)


def test_corner_lists_at_the_limit(tmp_path):
    assert config.load(edited(tmp_path, "vdd = 1.28\nlists = 3", "vdd = 1.28\nlists = 4"))["corners"][0]["lists"] == 4


def test_latch_monte_carlo_left_to_the_release():
    # The CI sample plans no lattice, lists or margins of the latch at either corner, and the release plans
    # them everywhere; clkbufkapwr_2 is sampled at the slow corner of CI only
    from palsub import cli
    sample, release = config.load(CI), config.load(ROOT / "configs" / "lpflow.toml")
    cells = {cell.name: cell for cell in sample["cells"]}
    latch, buffer, clock = (cells[name] for name in ("lpflow_inputisolatch_1", "lpflow_inputiso1p_1",
                                                     "lpflow_clkbufkapwr_2"))
    for corner in ("ss_n40C_1v28", "tt_025C_0v60"):
        assert not cli.sampled_at(sample, latch, corner) and not cli.margined_at(sample, latch, corner)
        assert cli.sampled_at(sample, buffer, corner)
    assert cli.sampled_at(sample, clock, "ss_n40C_1v28") and not cli.sampled_at(sample, clock, "tt_025C_0v60")
    assert release["unsampled"] == {} and release["leave_out"] == {}
    for cell in release["cells"]:
        for corner in ("ss_n40C_1v28", "tt_025C_0v52", "tt_025C_0v60", "tt_025C_0v89"):
            assert cli.sampled_at(release, cell, corner) and cli.margined_at(release, cell, corner)


def test_separate_seeds_per_corner(tmp_path):
    # Three lists of four seeds at the slow corner, all four lists at tt, in the order of the supply points
    import json
    from palsub import cli
    sample = config.load(CI)
    points = [{"corner": "ss_n40C_1v28"}, {"corner": "tt_025C_0v60"}]
    (tmp_path / "thresholds.json").write_text(json.dumps({"supplies": points}))
    seeds = cli.separate_seeds(sample, tmp_path)
    assert seeds == {"ss_n40C_1v28": list(range(1101, 1113)), "tt_025C_0v60": list(range(1101, 1117))}
    (tmp_path / "thresholds.json").write_text(json.dumps({"supplies": points[:1]}))
    with pytest.raises(ValueError, match="1 supply points for 2 corners"):
        cli.separate_seeds(sample, tmp_path)
