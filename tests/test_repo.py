"""Tests of inskew.repo."""
import subprocess

import pytest

from inskew import repo


def test_root_holds_the_package():
    assert (repo.ROOT / "inskew" / "repo.py").is_file()


def test_paths_inside_are_shown_from_the_root_and_others_whole(tmp_path, monkeypatch):
    assert repo.shown(repo.ROOT / "lef" / "isk_inv_1.lef") == "lef/isk_inv_1.lef"
    assert repo.shown(repo.ROOT / "build" / ".." / "doc") == "doc"
    assert repo.shown(tmp_path / "a.lef") == str(tmp_path.resolve() / "a.lef")
    monkeypatch.chdir(repo.ROOT)
    assert repo.shown("cells/cells.toml") == "cells/cells.toml"


def test_unreadable_commit_stops_the_run(monkeypatch):
    def fail(*args, **kwargs):
        raise subprocess.CalledProcessError(128, args[0])
    monkeypatch.setattr(repo.subprocess, "run", fail)
    with pytest.raises(SystemExit, match="cannot read the commit"):
        repo.commit()


def test_stamped_reads_one_commit_line_or_raises_the_given_error(tmp_path):
    stamp = tmp_path / "commit"
    stamp.write_text("abc1234 +changes\n")
    assert repo.stamped(stamp) == "abc1234 +changes"
    for text in ("", "\n", "abc1234\ndef5678\n"):
        stamp.write_text(text)
        with pytest.raises(KeyError, match="expected one line naming a commit"):
            repo.stamped(stamp, KeyError)
    stamp.unlink()
    with pytest.raises(ValueError, match=r"commit: not found"):
        repo.stamped(stamp)
