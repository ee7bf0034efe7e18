"""Fault patch tests."""
import importlib.util
import re
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from inskew import liberty, sizing, template
from inskew.layout import buffer, row

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "lib/central/inskew_central_typ_1p20V_25C.lib"
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def targets(patch):
    """The repository paths a patch changes, from its +++ lines."""
    paths = re.findall(r"^\+\+\+ b/(\S+)", patch.read_text(), re.M)
    assert paths, f"{patch.name}: no +++ b/PATH line"
    return paths


def dry_run(patch, root):
    """patch's dry run on a tree, with the options signoff's faults check applies it with."""
    return subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(patch)], cwd=root,
                          capture_output=True, text=True)


def test_every_fault_patch_is_found():
    assert {p.name for p in PATCHES} >= {"buf4_inner_cut.patch", "clkbuf_tables_exchanged.patch"}


@pytest.mark.parametrize("patch", PATCHES, ids=[p.name for p in PATCHES])
def test_fault_patch_applies_to_a_copy(patch, tmp_path):
    """Each patch says first that it is a deliberate test bug, and applies cleanly (no fuzz) to a copy of the
    committed files it changes, so a generator edited under it fails here before central's faults check."""
    assert re.match(r"Deliberate test bug", patch.read_text()), f"{patch.name}: first line"
    for path in targets(patch):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, tmp_path / path)
    done = dry_run(patch, tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout and "FAILED" not in done.stdout, done.stdout


def test_dry_run_refuses_a_patch_whose_lines_moved(tmp_path):
    """The dry run fails where the generator no longer holds the lines the patch removes (the n1 wire rewritten)."""
    patch = ROOT / "tests" / "faults" / "buf4_inner_cut.patch"
    path = targets(patch)[0]
    (tmp_path / path).parent.mkdir(parents=True)
    text = (ROOT / path).read_text()
    wire = 'cell.rect("Metal1", first["drains"][-1][0], b0, second["pad"][2], b1)'
    assert wire in text
    (tmp_path / path).write_text(text.replace(wire, 'cell.rect("Metal1", first["drains"][-1][0], b0, second["pad"][2], b1 )'))
    assert dry_run(patch, tmp_path).returncode != 0


def test_buf4_inner_cut_patch_cuts_only_the_n1_wire():
    """The patch changes one drawing line of the buffer generator, the n1 wire, which then ends on the first
    stage's drain riser instead of reaching the output stage's input contact."""
    removed = [l[1:].strip() for l in (ROOT / "tests" / "faults" / "buf4_inner_cut.patch").read_text().splitlines()
               if l.startswith("-") and not l.startswith("---")]
    drawing = [l for l in removed if not l.startswith("#")]
    assert drawing == ['cell.rect("Metal1", first["drains"][-1][0], b0, second["pad"][2], b1)']


def n1_joined(cell):
    """Whether one Metal1 piece covers both the first stage's drain and the output stage's input contact."""
    layer = lambda name: cell.layout.layer(*cell.tpl["layers"][name])
    region = lambda name: db.Region(cell.top.begin_shapes_rec(layer(name)))
    metal = region("Metal1").merged()
    contacts = region("Cont") & (region("GatPoly") - region("Activ"))
    n1_contact = sorted((c.bbox() for c in contacts.each()), key=lambda b: b.left)[1]
    devices = [p.bbox() for p in region("Activ").merged().each()
               if p.bbox().bottom > 0 and p.bbox().top < row.um(cell.tpl["ntap_activ_y"][0])]
    drain = db.Point(min(b.left for b in devices) + row.um(row.SD_X0 + row.SD_PITCH + row.SD_W / 2),
                     n1_contact.center().y)
    return any(p.inside(n1_contact.center()) and p.inside(drain) for p in metal.each())


def test_buf4_inner_cut_patch_leaves_the_output_stage_open(tmp_path):
    """Applied to a copy of the buffer generator, the patch draws isk_buf_4 with n1 cut between the first stage's
    drain and the output stage's input contact."""
    patch = ROOT / "tests" / "faults" / "buf4_inner_cut.patch"
    path = targets(patch)[0]
    (tmp_path / path).parent.mkdir(parents=True)
    shutil.copy(ROOT / path, tmp_path / path)
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("cut_buffer", tmp_path / path)
    cut = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(cut)
    size, tpl = sizing.load()["isk_buf_4"], template.load()
    assert n1_joined(buffer.draw("isk_buf_4", size, tpl))
    assert not n1_joined(cut.draw("isk_buf_4", size, tpl))


def test_clkbuf_tables_exchanged_patch_swaps_isk_clkbuf_4s_tables_only(tmp_path):
    """Applied to a copy of the committed typical Liberty, the patch exchanges cell_rise with cell_fall and
    rise_transition with fall_transition of isk_clkbuf_4, and leaves every other cell's tables as they were."""
    patch = ROOT / "tests" / "faults" / "clkbuf_tables_exchanged.patch"
    assert patch.read_text().splitlines()[0].startswith("Deliberate test bug")
    (tmp_path / "lib" / "central").mkdir(parents=True)
    shutil.copy(ROOT / TYPICAL, tmp_path / TYPICAL)
    done = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    before, after = liberty.read(ROOT / TYPICAL), liberty.read(tmp_path / TYPICAL)
    for cell in [c.args[0] for c in before.get_groups("cell")]:
        old, new = liberty.cell_tables(before, cell), liberty.cell_tables(after, cell)
        if cell == "isk_clkbuf_4":
            for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
                assert new[a] == old[b] and new[b] == old[a] and old[a] != old[b]
        else:
            assert new == old, cell
