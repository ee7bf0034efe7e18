"""ngspice runner."""
import math
import os
import re
import shutil
import subprocess
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

PDK = "ihp-sg13g2"
SAFETY_TIMEOUT = 1800  # s: a run this long has hung, so it raises
MAX_RUNS = 200  # runs one call of run_many may start; more raise before any starts
MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)")
ERROR_LINE = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted", re.IGNORECASE)
FAILED_LINE = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+([A-Za-z_][A-Za-z0-9_]*)\b.*\bfailed!", re.IGNORECASE)


class SpiceError(Exception):
    """An ngspice run that did not give every expected measure as a number."""


def spiceinit(pdk=PDK, pdk_root=None):
    """Path of the kit's .spiceinit, or raise SpiceError."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpiceError("PDK_ROOT is not set; it must name the folder that holds the kit")
    path = Path(pdk_root) / pdk / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise SpiceError(f"kit {pdk!r}: no .spiceinit at {path}")
    return path


def ngspice_path(ngspice="ngspice", env=None):
    """Absolute path of the ngspice executable on PATH, or raise SpiceError."""
    found = shutil.which(ngspice, path=(env or os.environ).get("PATH", ""))
    if not found:
        raise SpiceError(f"ngspice not found: {ngspice!r} is not on PATH; install ngspice to run any bench")
    return found


def run_folder(build_dir, name):
    """A fresh, empty run folder build_dir/name, cleared if it exists."""
    if not re.fullmatch(r"[A-Za-z0-9_.+-]+", name) or name in (".", ".."):
        raise SpiceError(f"run name {name!r}: use letters, digits and _ . + - only")
    folder = Path(build_dir).resolve() / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def parse_measures(text, expected, where):
    """{name: float} of every expected measure in ngspice output, or raise SpiceError naming it."""

    # read failures, errors and values
    failed, errors, values = set(), [], {}
    wanted = {name.lower(): name for name in expected}
    for line in text.splitlines():
        fail = FAILED_LINE.match(line)
        if fail:
            failed.add(fail.group(1).lower())
            continue
        if ERROR_LINE.search(line):
            errors.append(line.strip())
            continue
        match = MEASURE_LINE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name, raw = wanted[match.group(1).lower()], match.group(2)
        if raw.lower().startswith("failed"):
            failed.add(name.lower())
            continue
        try:
            value = float(raw)
        except ValueError:
            raise SpiceError(f"{where}: measure {name} = {raw!r} is not a number") from None
        if not math.isfinite(value):
            raise SpiceError(f"{where}: measure {name} = {raw!r} is not finite")
        if name in values and values[name] != value:
            raise SpiceError(f"{where}: measure {name} given twice ({values[name]!r}, {value!r})")
        values[name] = value

    # require every expected measure
    # ngspice exits 0 when a .measure fails, so a failed or missing measure must raise here.
    bad = sorted(wanted.get(n, n) for n in failed)
    if bad:
        raise SpiceError(f"{where}: measure failed: {', '.join(bad)}")
    if errors:
        raise SpiceError(f"{where}: ngspice error: {errors[0]} (measures not taken: {', '.join(expected)})")
    missing = [name for name in expected if name not in values]
    if missing:
        raise SpiceError(f"{where}: measure missing from the output: {', '.join(missing)}")
    return values


POINT_ERROR = re.compile(r"^\s*(error\b|fatal\b)|timestep too small|simulation\(s\) aborted|\bfailed!", re.IGNORECASE)


def parse_points(text, expected, where, prefix, value, error=SpiceError):
    """{point: {name: float}} from a .control loop that prints 'PREFIX point NAME' before each point's values."""

    # split the output at the point lines
    marker = re.compile(rf"^{re.escape(prefix)} point (\S+)\s*$")
    blocks, current = {}, None
    for line in text.splitlines():
        m = marker.match(line)
        if m:
            current = m.group(1)
            if current in blocks:
                raise error(f"{where}: point {current} printed twice")
            blocks[current] = []
        elif current is not None:
            blocks[current].append(line)

    # require every expected value of every point
    # ngspice exits 0 when a measure fails, so a point that lacks a number raises here.
    found = {}
    for point, names in expected.items():
        if point not in blocks:
            raise error(f"{where}: point {point}: not run (no '{prefix} point {point}' line)")
        errors = [line.strip() for line in blocks[point] if POINT_ERROR.search(line)]
        if errors:
            raise error(f"{where}: point {point}: {errors[0]}")
        values = {}
        for line in blocks[point]:
            m = value.match(line)
            if m and m.group(1) in names:
                try:
                    number = float(m.group(2))
                except ValueError:
                    raise error(f"{where}: point {point}: {m.group(1)} = {m.group(2)!r} is not a number") from None
                if m.group(1) in values:
                    raise error(f"{where}: point {point}: {m.group(1)} printed twice")
                values[m.group(1)] = number
        missing = [n for n in names if n not in values]
        if missing:
            raise error(f"{where}: point {point}: missing {', '.join(missing)}")
        found[point] = {n: values[n] for n in names}
    unexpected = sorted(set(blocks) - set(expected))
    if unexpected:
        raise error(f"{where}: points printed that the deck does not run: {', '.join(unexpected)}")
    return found


def run(deck, expected, build_dir, name, pdk=PDK, ngspice="ngspice", timeout=SAFETY_TIMEOUT, parse=parse_measures):
    """Run one deck with ngspice -b in build_dir/name; return parse(output, expected, folder)."""
    env = dict(os.environ, PDK=pdk)
    exe = ngspice_path(ngspice, env)
    init = spiceinit(pdk)
    folder = run_folder(build_dir, name)

    # write the deck beside the kit's settings, one thread a run
    (folder / ".spiceinit").write_text(init.read_text() + "\nset num_threads=1\n")
    (folder / "deck.cir").write_text(deck)

    # run and keep the output
    try:
        proc = subprocess.run([exe, "-b", "deck.cir"], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=timeout, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder}: ngspice still running after the {timeout} s safety time-out") from None
    (folder / "ngspice.out").write_text(proc.stdout)
    (folder / "ngspice.err").write_text(proc.stderr)
    text = proc.stdout + "\n" + proc.stderr

    # fail on a bad exit, else parse
    if proc.returncode != 0:
        errors = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
        first = errors[0] if errors else "no error line"
        raise SpiceError(f"{folder}: ngspice exited {proc.returncode} ({first}); "
                         f"measures not taken: {', '.join(expected)}")
    return parse(text, expected, str(folder))


def cores():
    """The cores this process may run on (its CPU affinity, as taskset sets it)."""
    return len(os.sched_getaffinity(0)) or 1


class Progress:
    """Print a line as each unit of work finishes: 'LABEL: NAME k/n done, t s'."""

    def __init__(self, label, total, start=None, clock=time.monotonic):
        self.label, self.total, self.count, self.clock = label, total, 0, clock
        self.start = clock() if start is None else start
        self.lock = threading.Lock()

    def say(self, what):
        """Print one line with the time since the start."""
        print(f"{self.label}: {what}, {self.clock() - self.start:.0f} s", flush=True)

    def done(self, name, failed=False):
        """Count one unit as finished and print its line."""
        with self.lock:
            self.count += 1
            self.say(f"{name} {self.count}/{self.total} {'failed' if failed else 'done'}")

    def ran(self, name, outcome):
        """Count one finished run, as run_many's done hook: its parsed result, or the error it raised."""
        self.done(name, isinstance(outcome, Exception))

    def hook(self, labels):
        """A done hook for run_many that names each run by labels[run name]."""
        return lambda name, outcome: self.ran(labels[name], outcome)


def run_many(jobs, build_dir, workers=None, max_runs=MAX_RUNS, pdk=PDK, ngspice="ngspice", parse=parse_measures,
             done=None):
    """{name: parsed} of [(name, deck, expected)] run on workers threads; raise naming each failure.

    done(name, outcome), if given, is called in the caller's thread as each run finishes, in the order they finish,
    with the run's parsed result or its SpiceError."""
    jobs = list(jobs)
    if len(jobs) > max_runs:
        raise SpiceError(f"{len(jobs)} runs asked for, more than the limit of {max_runs}")
    names = [job[0] for job in jobs]
    if len(set(names)) != len(names):
        raise SpiceError("run names must be unique within one call")
    workers = workers or cores()
    ngspice_path(ngspice, dict(os.environ))

    # run, reporting each run as it finishes
    outcomes = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run, deck, expected, build_dir, name, pdk, ngspice, SAFETY_TIMEOUT, parse): name
                   for name, deck, expected in jobs}
        for future in as_completed(futures):
            name = futures[future]
            try:
                outcomes[name] = future.result()
            except SpiceError as err:
                outcomes[name] = err
            if done:
                done(name, outcomes[name])

    # gather in job order
    failures = [str(outcomes[name]) for name in names if isinstance(outcomes[name], SpiceError)]
    if failures:
        raise SpiceError(f"{len(failures)} of {len(jobs)} runs failed:\n" + "\n".join(failures))
    return {name: outcomes[name] for name in names}


def version(ngspice="ngspice"):
    """The ngspice version string (e.g. 'ngspice-45'), or raise SpiceError."""
    exe = ngspice_path(ngspice)
    proc = subprocess.run([exe, "-v"], capture_output=True, text=True, timeout=60, stdin=subprocess.DEVNULL)
    match = re.search(r"\bngspice-(\S+)", proc.stdout + proc.stderr)
    if not match:
        raise SpiceError(f"{exe} -v: no version in its output")
    return f"ngspice-{match.group(1)}"
