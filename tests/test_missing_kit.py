"""Missing and garbled kit tests."""
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from inskew import kit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
REAL_KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
GARBLED = Path("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")

# stand-ins for the reads of build/ that come before the kit
# build/ is not committed, so these commands read hand inputs from the folder given first instead.
STAND_INS = {
    "inskew.match": """
import sys
from inskew import match
match.block_loads = lambda *args, **options: {}
sys.exit(match.main(sys.argv[2:]))
""",
    "inskew.tree_duty": """
import sys
from inskew import tree_duty
tree_duty.odb_check = lambda *args: None
sys.exit(tree_duty.main(sys.argv[2:]))
""",
    "inskew.characterise": """
import functools, sys
from pathlib import Path
from inskew import characterise
characterise.characterise = functools.partial(characterise.characterise, build=Path(sys.argv[1]))
sys.exit(characterise.main(sys.argv[2:]))
""",
    "inskew.parasitics": """
import functools, sys
from pathlib import Path
from inskew import parasitics
folder, written = Path(sys.argv[1]), parasitics.write_config

def write_config(build, mode, cells=None):
    path = written(build, mode, cells)
    path.write_text(path.read_text().replace('"build/gds/', f'"{folder}/').replace('"build/netlist/', f'"{folder}/'))
    return path

parasitics.write_config = write_config
parasitics.extract = functools.partial(parasitics.extract, build=folder / "build", cells=["isk_inv_1"])
sys.exit(parasitics.main(sys.argv[2:]))
""",
}


def commands(hand):
    """{module: (command name in its messages, arguments)} of every command that reads the kit."""
    return {
        "inskew.layout.inverter": ("gds", ["isk_inv_1"]),
        "inskew.layout.buffer": ("gds", ["isk_clkbuf_4"]),
        "inskew.netlists": ("netlists", ["isk_inv_1"]),
        "inskew.fo4": ("fo4", ["isk_clkbuf_4"]),
        "inskew.template": ("template", ["--out", str(hand / "template.toml")]),
        "inskew.pinphase": ("pinphase", [str(CASES / "pinphase_block.def")]),
        "inskew.chain_load": ("chain_load", ["--build", str(hand / "chain_load")]),
        "inskew.characterise": ("characterise", ["isk_inv_1", "--workers", "1"]),
        "inskew.match": ("match", ["isk_clkbuf_4", "--build", str(hand / "match"), "--workers", "1"]),
        "inskew.tree_duty": ("tree_duty", ["--work", str(hand / "work"), "--netlists", str(CASES / "tree_duty"),
                                           "--build",
                                           str(hand / "tree_duty"), "--workers", "1"]),
        "inskew.tree_loads": ("tree_loads", ["--workers", "1"]),
        "inskew.parasitics": ("parasitics", []),
        "inskew.study": ("study", ["--workers", "1"]),
    }


MODULES = list(commands(Path("hand")))


def environment(pdk_root):
    """The ground rules' environment with PDK_ROOT at another folder."""
    return dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", PYTHONPATH=str(ROOT))


def hand_inputs(folder):
    """Write the hand inputs that the stand-ins read in place of build/; return folder."""
    # a block for tree_duty: the hand SPEF and SDC and its commit file
    base = folder / "work" / "results" / "ihp-sg13g2" / "central" / "base"
    base.mkdir(parents=True)
    (base / "6_final.spef").write_text((CASES / "clock_nets" / "hand.spef.txt").read_text())
    (base / "6_final.sdc").write_text((CASES / "tree_duty" / "final.sdc").read_text())
    (folder / "work" / "commit").write_text("abc1234\n")

    # an extracted netlist for characterise
    (folder / "extracted").mkdir()
    (folder / "extracted" / "isk_inv_1.spice").write_text((CASES / "char_isk_inv_1.spice").read_text())

    # a layout and a schematic for signoff extract
    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell("isk_inv_1").shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(folder / "isk_inv_1.gds"))
    (folder / "isk_inv_1.spice").write_text(".subckt isk_inv_1 Y A VDD VSS\n.ends\n")
    return folder


def run(module, arguments, pdk_root, hand=None):
    """Run one command (through its stand-in where it has one) under pdk_root."""
    head = ["-c", STAND_INS[module], str(hand)] if module in STAND_INS and hand else ["-m", module]
    return subprocess.run([sys.executable, *head, *arguments], cwd=ROOT, env=environment(pdk_root),
                          capture_output=True, text=True, timeout=300, stdin=subprocess.DEVNULL)


@pytest.fixture(scope="module")
def nokit(tmp_path_factory):
    """An empty folder as PDK_ROOT."""
    return tmp_path_factory.mktemp("nokit")


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    """The stand-ins' hand inputs."""
    return hand_inputs(tmp_path_factory.mktemp("hand"))


@pytest.mark.parametrize("module", MODULES)
def test_a_missing_kit_gives_one_line_naming_the_file_and_exit_2(module, nokit, hand):
    """Each command that reads the kit, under an empty PDK_ROOT, prints one line naming PDK_ROOT and the kit file
    that it missed first, and exits 2 without a traceback."""
    name, arguments = commands(hand)[module]
    done = run(module, arguments, nokit, hand)
    lines = done.stderr.splitlines()
    assert (done.returncode, len(lines)) == (2, 1), done.stderr
    assert lines[0].startswith(f"{name}: {nokit}/ihp-sg13g2") and lines[0].endswith(f"(PDK_ROOT={nokit})")
    missed = Path(re.match(rf"{name}: (\S+): not found ", lines[0]).group(1))
    assert missed.is_relative_to(nokit) and not missed.exists()


@pytest.mark.parametrize("module", MODULES)
def test_help_works_without_a_kit(module, nokit):
    """Importing a module reads no kit, so --help prints the usage and exits 0 under an empty PDK_ROOT."""
    done = run(module, ["--help"], nokit)
    assert (done.returncode, done.stderr) == (0, "")
    assert done.stdout.startswith("usage:")


def test_a_garbled_rule_file_gives_one_line_and_exit_2(tmp_path):
    """A kit of symlinks to the real one, its rule values replaced by garbage: the inverter generator prints the
    reader's message with PDK_ROOT on one line and exits 2."""
    root = tmp_path / "garbledkit"
    source, target = REAL_KIT, root / "ihp-sg13g2"
    for part in GARBLED.parts:
        target.mkdir(parents=True)
        for entry in source.iterdir():
            if entry.name != part:
                (target / entry.name).symlink_to(entry)
        source, target = source / part, target / part
    target.write_text("{ not json\n")

    done = run("inskew.layout.inverter", ["isk_inv_1"], root)
    lines = done.stderr.splitlines()
    assert (done.returncode, done.stdout, len(lines)) == (2, "", 1), done.stderr
    assert lines[0].startswith(f'gds: {target}: no "drc_rules" table read: Expecting ')
    assert lines[0].endswith(f"(PDK_ROOT={root})")


def test_an_error_met_before_the_kit_keeps_its_message_and_status(nokit):
    """A cell with no sizing row fails before the kit is read: its own line and exit 1, as with a kit."""
    done = run("inskew.layout.inverter", ["isk_buf_4"], nokit)
    assert (done.returncode, done.stderr) == (1, "isk_buf_4: no row of kind inv in cells/sizing.toml\n")


def test_only_a_missing_path_or_a_broken_file_inside_the_kit_is_a_kit_error(tmp_path, monkeypatch):
    """kit.failure names a missing path inside PDK_ROOT, or keeps a message that begins with a kit file; a
    message on an existing kit file further in, or on a path beside the kit (nokit2 for nokit), is another error."""
    root = tmp_path / "nokit"
    (root / "ihp-sg13g2").mkdir(parents=True)
    (root / "ihp-sg13g2" / "models.lib").write_text("")
    (tmp_path / "nokit2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(root))
    assert kit.failure(ValueError(f"kit 'x': no .spiceinit at {root}/ihp-sg13g2/.spiceinit")) == \
        f"{root}/ihp-sg13g2/.spiceinit: not found (PDK_ROOT={root})"
    assert kit.failure(ValueError(f"{root}/ihp-sg13g2/models.lib:3: not parsed\nmore")) == \
        f"{root}/ihp-sg13g2/models.lib:3: not parsed (PDK_ROOT={root})"
    assert kit.failure(ValueError(f"corner 'ff': no '.lib mos_ff' in {root}/ihp-sg13g2/models.lib")) is None
    assert kit.failure(ValueError(f"{tmp_path}/nokit2/missing.lib: not found")) is None
    assert kit.failure(ValueError(f"{tmp_path}/elsewhere.def: file not found")) is None
