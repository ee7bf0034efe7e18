"""The planted-fault patches still plant what they say on the committed files they touch."""
import shutil
import subprocess
from pathlib import Path

from inskew import liberty

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = "lib/central/inskew_central_typ_1p20V_25C.lib"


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
