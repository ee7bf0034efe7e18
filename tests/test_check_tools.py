"""The CI tool check: each missing tool or Python module fails with a message naming it."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CHECK = ROOT / ".ci" / "check-tools"
TOOLS = ["make", "patch", "xschem", "ngspice", "magic", "netgen", "klayout", "signoff", "openroad", "yosys"]


def run_check(tmp_path, drop=None, python=sys.executable):
    """Run the tool check with a PATH holding links to every tool but drop; return (exit, stderr)."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    for tool in TOOLS + ["bash", "env", "dirname", "cat"]:
        found = shutil.which(tool)
        assert found, f"{tool} is not on this machine's PATH"
        if tool != drop:
            (bin_dir / tool).symlink_to(found)
    env = {"PATH": str(bin_dir), "PYTHON": python, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
           "FLOW_HOME": os.environ.get("FLOW_HOME", "/opt/orfs/flow")}
    done = subprocess.run([shutil.which("bash"), str(CHECK)], env=env, capture_output=True, text=True)
    return done.returncode, done.stderr


def test_all_present_passes(tmp_path):
    code, err = run_check(tmp_path)
    assert code == 0, err


@pytest.mark.parametrize("tool", ["xschem", "ngspice", "magic", "signoff", "openroad", "yosys"])
def test_missing_tool_fails_naming_it(tmp_path, tool):
    code, err = run_check(tmp_path, drop=tool)
    assert code == 1
    assert f"missing tool '{tool}'" in err


def test_python_without_klayout_fails(tmp_path):
    fake = tmp_path / "python-without-klayout"
    fake.write_text(f'#!{shutil.which("bash")}\ncase "$*" in *klayout*) exit 1;; esac\nexec {sys.executable} "$@"\n')
    fake.chmod(0o755)
    code, err = run_check(tmp_path, python=str(fake))
    assert code == 1
    assert "cannot import the Python module 'klayout.db'" in err


def test_kit_missing_fails(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    env = {"PATH": os.environ["PATH"], "PYTHON": sys.executable, "PDK_ROOT": str(tmp_path / "nokit")}
    done = subprocess.run(["bash", str(CHECK)], env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert "the kit ihp-sg13g2 is not under PDK_ROOT" in done.stderr


def test_flow_missing_fails(tmp_path):
    """A FLOW_HOME without OpenROAD-flow-scripts' ihp-sg13g2 platform fails, naming it."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    env = {"PATH": os.environ["PATH"], "PYTHON": sys.executable, "PDK_ROOT": os.environ.get("PDK_ROOT", "/opt/pdk"),
           "FLOW_HOME": str(tmp_path / "noflow")}
    done = subprocess.run(["bash", str(CHECK)], env=env, capture_output=True, text=True)
    assert done.returncode == 1
    assert "OpenROAD-flow-scripts with the ihp-sg13g2 platform not found" in done.stderr
