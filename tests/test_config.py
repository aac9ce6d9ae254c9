# ---------------------------------------------------------------------------
#  test_config.py          configuration schema and one-line errors
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from zevar import cli, config, jobs

import test_propagate

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "config" / "library.toml"


def changed(tmp_path, old, new):
    text = CONFIG.read_text()
    assert old in text
    path = tmp_path / "library.toml"
    path.write_text(text.replace(old, new, 1))
    return path


# ===========================================================================
#  Schema
# ===========================================================================

def test_the_committed_configuration_passes():
    assert config.load(CONFIG)["cells"]["slews"] == 7


@pytest.mark.parametrize("old, new, message", [
    ("slews           = 7", 'slews           = "seven"',
     r"cells\.slews must be a whole number, not the string 'seven'"),
    ("vdd              = 1.8\n", "", r"key vdd is missing, it must be a number"),
    ("instances       = 1000", "instances       = 1000.0",
     r"devices\.instances must be a whole number, not 1000\.0"),
    ("full_grid       = true", 'full_grid       = "yes"',
     r"device\[2\]\.full_grid must be true or false, not the string 'yes'"),
    ("drain_v         = [0.1, 0.9, 1.8]", 'drain_v         = [0.1, "0.9", 1.8]',
     r"devices\.drain_v\[1\] must be a number, not the string '0\.9'"),
    ("bound_ps     = 1.0", "bound_ps     = true", r"proof\.bound_ps must be a number, not true"),
    ("bound_ps     = 1.0", "bound_ps     = 1.0\nbound_pct    = 10",
     r"key proof\.bound_pct is not a key of the configuration"),
])
def test_a_bad_key_fails_in_one_line(tmp_path, old, new, message):
    path = changed(tmp_path, old, new)
    with pytest.raises(config.ConfigError, match=f"{path}: {message}$"):
        config.load(path)


def test_an_optional_key_may_be_left_out(tmp_path):
    path = changed(tmp_path, "full_grid       = true", "")
    assert "full_grid" not in config.device(config.load(path),
                                            "sky130_fd_pr__special_nfet_01v8")


def test_garbled_or_missing_configuration_fails(tmp_path):
    path = changed(tmp_path, "[proof]", "[proof")
    with pytest.raises(config.ConfigError, match="cannot be read"):
        config.load(path)
    with pytest.raises(config.ConfigError, match="nothing.toml is missing"):
        config.load(tmp_path / "nothing.toml")


# ===========================================================================
#  Command errors
# ===========================================================================

def run(capsys, *arguments):
    code = cli.main(list(arguments))
    captured = capsys.readouterr()
    return code, captured.err.strip().splitlines()


@pytest.mark.parametrize("old, new, command, message", [
    ("vdd              = 1.8\n", "", "liberty", "key vdd is missing, it must be a number"),
    ("slews           = 7", 'slews           = "seven"', "cells",
     "cells.slews must be a whole number, not the string 'seven'"),
    ('kit              = "sky130A"', 'kit              = "nokit"', "liberty",
     "unknown kit 'nokit'"),
])
def test_a_bad_configuration_gives_one_line(tmp_path, capsys, old, new, command, message):
    code, lines = run(capsys, "--config", str(changed(tmp_path, old, new)), command)
    assert code == 2 and len(lines) == 1
    assert lines[0].startswith(f"zevar {command}: ") and message in lines[0]


def test_a_truncated_netlist_line_gives_one_line(tmp_path, capsys):
    netlists = tmp_path / "netlists"
    netlists.mkdir()
    source = ROOT / "netlists" / "sky130_fd_sc_hd__dfxtp_1.spice"
    text = "".join(line[:20] + "\n" if line.startswith("X4 ") else line
                   for line in source.read_text().splitlines(keepends=True))
    (netlists / source.name).write_text(text)
    path = changed(tmp_path, '"netlists/{cell}.spice"', f'"{netlists}/{{cell}}.spice"')
    code, lines = run(capsys, "--config", str(path), "cells", "--cells", str(tmp_path / "cells"))
    assert code == 2 and len(lines) == 1
    assert "cannot read line of sky130_fd_sc_hd__dfxtp_1: X4 Q" in lines[0]


def test_a_garbled_model_gives_one_line(tmp_path, capsys):
    models = tmp_path / "models"
    shutil.copytree(ROOT / "models", models)
    path = models / "sky130_fd_pr__nfet_01v8.toml"
    text = path.read_text()
    path.write_text(text[:text.index("coefficient") + 5])
    test_propagate.write_cell(tmp_path / "cells")
    code, lines = run(capsys, "propagate", "--models", str(models), "--cells",
                      str(tmp_path / "cells"))
    assert code == 2 and len(lines) == 1
    assert "sky130_fd_pr__nfet_01v8.toml cannot be read" in lines[0]


def test_no_ngspice_gives_one_line(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(jobs, "BUILD", tmp_path / "build")
    monkeypatch.setenv("ZEVAR_WORKERS", "1")
    monkeypatch.setenv("PATH", str(tmp_path))
    code, lines = run(capsys, "devices", "--models", str(tmp_path / "models"),
                      "--reports", str(tmp_path / "reports"))
    assert (code, lines) == (2, ["zevar devices: ngspice is not on PATH"])


def test_debug_keeps_the_traceback(tmp_path):
    path = changed(tmp_path, "vdd              = 1.8\n", "")
    with pytest.raises(config.ConfigError, match="key vdd is missing"):
        cli.main(["--debug", "--config", str(path), "liberty"])


def test_pending_needs_no_kit(tmp_path, capsys):
    # the same configuration fails a command that reads the kit
    path = changed(tmp_path, 'kit              = "sky130A"', 'kit              = "nokit"')
    assert run(capsys, "--config", str(path), "pending")[0] == 0
    assert run(capsys, "--config", str(path), "propagate")[0] == 2


@pytest.mark.parametrize("old, new, message", [
    ("deck_instances  = 250", "deck_instances  = 0", r"devices\.deck_instances is 0, at least 1"),
    ("deck_instances  = 250", "deck_instances  = 300",
     r"devices\.instances 1000 does not fill decks of 300"),
    ("slews           = 7", "slews           = 1", r"cells\.slews is 1, at least 2"),
    ("copies       = 25", "copies       = 24", r"proof\.samples 200 is not proof\.decks 8 times"),
    ('built_corners = ["tt_025C_1v80"]', 'built_corners = ["tt_999C_1v80"]',
     r"corner tt_999C_1v80 is built or read but has no \[\[corner\]\] entry"),
    ("l_levels        = [0.15, 0.29, 4.0]\n", "l_levels        = [0.15, 4.0]\n",
     r"l_levels holds 2 levels, not 3"),
    ("sensitivity_related_ns     = [0.01, 0.12, 1.5]",
     "sensitivity_related_ns     = [0.01, 0.13, 1.5]",
     r"sensitivity_related_ns \[0\.01, 0\.13, 1\.5\] must be slews of related"),
    ("sensitivity_constrained_ns = [0.01, 0.146, 0.5, 1.5]",
     "sensitivity_constrained_ns = [0.01, 0.146, 0.5]",
     r"must be slews of constrained_slews_ns with its first and last"),
    ("slews_ns = [0.01, 0.13, 0.35, 0.65, 1.5]", "slews_ns = [0.01, 0.35, 0.13, 1.5]",
     r"cells\.pulse_width\.slews_ns must hold two or more slews that rise"),
    ("predicted_half_width_ps    = 20.0", "predicted_half_width_ps    = 0.0",
     r"predicted_half_width_ps is 0\.0, it must be above 0"),
    ("following_half_width_ps    = 5.0", "following_half_width_ps    = -5.0",
     r"following_half_width_ps is -5\.0, it must be above 0"),
    ("bound_ps             = 2.0", "bound_ps             = -2.0",
     r"proof\.between\.bound_ps is -2\.0, it must be above 0"),
    ("[0.8, 0.05]", "[0.8]", r"constraint_points_ns holds \[0\.8\], not a pair of slews"),
])
def test_a_value_past_its_rule_fails(tmp_path, old, new, message):
    with pytest.raises(config.ConfigError, match=message):
        config.load(changed(tmp_path, old, new))
