"""Repository root and commit."""
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def shown(path):
    """A path relative to the repository when inside it, else absolute."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def commit():
    """The short commit of HEAD, with ' +changes' when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as err:
        raise SystemExit(f"repo: cannot read the commit: {err}")
    return head + (" +changes" if dirty else "")


def stamped(path, error=ValueError):
    """The commit that a build wrote into path (one line, as commit() gives it), or raise error naming path."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: not found (`make block` writes it)")
    found = path.read_text().strip()
    if not found or "\n" in found:
        raise error(f"{path}: expected one line naming a commit, found {found!r} (`make block` writes it)")
    return found
