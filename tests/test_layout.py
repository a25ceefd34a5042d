# Bias core layout matching rules

import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def klayout_python():
    """The Python that has the klayout module, as the Makefile finds it."""
    python = os.environ.get("PYTHON_EXE", "python3")
    if shutil.which(python) is None:
        pytest.fail(f"{python} is not installed")
    return python


def run(python, *arguments):
    result = subprocess.run([python, *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result


def test_drawn_core_keeps_its_matching_rules(tmp_path):
    python = klayout_python()
    gds = tmp_path / "bias_core.gds"

    # Draw the core, then check well margins and PNP rings
    print(f"drawing the bias core into {gds}")
    assert run(python, "layout/bias_core.py", gds).returncode == 0
    result = run(python, "layout/rules.py", gds)
    assert result.returncode == 0
    assert "rules: PASS" in result.stdout


SPOILS = {
    "pnp_on_the_array_edge": ("(CTAT_PNP, 3, [(1, 1)])", "(CTAT_PNP, 3, [(1, 1), (0, 0)])", "neighbours missing"),
    "well_edge_near": ("WELL_MARGIN = 3.0", "WELL_MARGIN = 1.5", "inside its well"),
}


@pytest.mark.parametrize("spoil", SPOILS)
def test_rules_refuse_a_spoiled_core(tmp_path, spoil):
    python = klayout_python()
    gds = tmp_path / "bias_core.gds"
    spoiled = tmp_path / "bias_core_spoiled.py"
    old, new, complaint = SPOILS[spoil]

    # Draw the core with one rule broken
    script = (ROOT / "layout" / "bias_core.py").read_text()
    assert old in script
    spoiled.write_text(script.replace(old, new))
    print(f"drawing a core with its {spoil.replace('_', ' ')} into {gds}")
    assert run(python, spoiled, gds).returncode == 0
    result = run(python, "layout/rules.py", gds)
    assert result.returncode == 1
    assert complaint in result.stdout
