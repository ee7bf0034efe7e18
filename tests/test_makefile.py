"""Tests of the Makefile's messages"""
import shutil
import subprocess
import sys

from inskew.repo import ROOT

RECORD = '\n[isk_inv_9]\nkind = "inv"\ndrive = 9\nports = "Y A VDD VSS"\noutput = "Y"\nfunction = "!A"\nfootprint = "inv"\n'


def copy_tree(tmp_path):
    """A copy of what the Makefile reads to list and export the cells."""
    for name in ("inskew", "cells", "xschem"):
        shutil.copytree(ROOT / name, tmp_path / name)
    shutil.copy(ROOT / "Makefile", tmp_path)
    return tmp_path


def make(tree, *targets):
    return subprocess.run(["make", "--no-print-directory", "-C", str(tree), f"PYTHON={sys.executable}", *targets],
                          capture_output=True, text=True, timeout=60)


def test_a_cell_without_schematic_names_the_missing_file(tmp_path):
    tree = copy_tree(tmp_path)
    with open(tree / "cells" / "cells.toml", "a") as cells:
        cells.write(RECORD)
    result = make(tree, "build/netlist/isk_inv_9.spice")
    assert result.returncode != 0
    assert "netlists: xschem/isk_inv_9.sch not found" in result.stdout
    assert "No rule to make target" not in result.stderr


def test_a_cell_with_its_schematic_is_not_refused(tmp_path):
    result = make(copy_tree(tmp_path), "-n", "netlists")
    assert result.returncode == 0, result.stderr
    assert "not found" not in result.stdout
    assert "inskew.netlists isk_inv_1" in result.stdout
