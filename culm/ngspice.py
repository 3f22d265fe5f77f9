"""One ngspice run in its own folder."""
from __future__ import annotations

import functools
import hashlib
import json
import os
import re
import shutil
import subprocess
import tempfile
import time
from pathlib import Path

from . import kit
from .runid import run_id


class NgspiceError(Exception):
    pass


class Values(dict):
    """Result values of one run, with the run id that made them, its wall time in s, whether
    they were reused and ngspice's peak resident set size in bytes (None when reused)."""

    def __init__(self, values: dict[str, float], run: str, seconds: float, reused: bool,
                 peak: int | None = None):
        super().__init__(values)
        self.run = run
        self.seconds = seconds
        self.reused = reused
        self.peak = peak


def parse_peak(text: str) -> int:
    """Bytes of the VmHWM line of a /proc status file, which gives kB."""
    m = re.search(r"^VmHWM:\s+(\d+) kB$", text, re.MULTILINE)
    if not m:
        raise NgspiceError("no VmHWM line in the process status")
    return int(m.group(1)) * 1024


def resident_peak(pid: int | str = "self") -> int | None:
    """Peak resident set size of a live process, bytes; None once it has exited.

    Read VmHWM, not ru_maxrss, since a child's ru_maxrss counts its parent's memory from
    before the exec.
    """
    try:
        text = Path(f"/proc/{pid}/status").read_text()
    except OSError:
        return None
    # A zombie's status holds no memory lines.
    return parse_peak(text) if "VmHWM:" in text else None


def fill_template(template: Path, fields: dict[str, str], error: type[Exception]) -> str:
    """A deck template with each @FIELD@ replaced. A field left unfilled raises `error`."""
    text = template.read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise error(f"{template}: field {left[0]} is left unfilled")
    return text


@functools.lru_cache(maxsize=None)
def ngspice_version() -> str:
    """The first line of `ngspice --version` that names ngspice."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice is not on PATH")
    out = subprocess.run([exe, "--version"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
    for line in out.stdout.splitlines():
        if "ngspice" in line.lower() and re.search(r"\d", line):
            return line.strip()
    raise NgspiceError(f"`ngspice --version` names no version: {out.stdout.strip()!r}")


@functools.lru_cache(maxsize=None)
def program_fingerprint() -> str:
    """A hash over the ngspice program: its executable, its version line and the spinit it reads."""
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice is not on PATH")
    binary = Path(exe).resolve()
    digest = hashlib.sha256(binary.read_bytes() + b"\0" + ngspice_version().encode() + b"\0")
    spinit = binary.parent.parent / "share" / "ngspice" / "scripts" / "spinit"
    if spinit.is_file():
        digest.update(spinit.read_bytes())
    return digest.hexdigest()


def spice_environment() -> str:
    """The environment variables that ngspice reads, SPICE* and NGSPICE*, one per line."""
    return "\n".join(f"{k}={v}" for k, v in sorted(os.environ.items()) if k.startswith(("SPICE", "NGSPICE")))


@functools.lru_cache(maxsize=None)
def kit_fingerprint(root: Path) -> str:
    """A hash over the files a deck reads from the kit: models, compiled devices, cell netlist, .spiceinit."""
    digest = hashlib.sha256()
    files = [kit.spiceinit_path(root), kit.netlist_path(root)]
    for folder in ("libs.tech/ngspice/models", "libs.tech/ngspice/osdi"):
        files += sorted(p for p in (root / folder).iterdir() if p.is_file())
    for path in files:
        digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()


def cache_key(deck: str, prefixes: tuple[str, ...], expected: set[str], keep: tuple[str, ...], root: Path) -> str:
    """A hash over all that a run's results depend on: the deck, what is read back, the kit, the
    ngspice program and its environment, and the log lines that fail a run."""
    parts = [deck, "\n".join(prefixes), "\n".join(sorted(expected)), "\n".join(keep),
             kit_fingerprint(root), program_fingerprint(), spice_environment(), _ERROR.pattern,
             _UNCONVERGED.pattern]
    return hashlib.sha256("\0".join(parts).encode()).hexdigest()


_RESULT = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# Fail on "ignored" as well, since that is how ngspice reports a deck line it dropped.
_ERROR = re.compile(r"(^|\s)(error|fatal)\b|\bignored\b", re.IGNORECASE)
# Fail on a singular matrix and on a point that Newton and dynamic gmin stepping did not converge.
# ngspice goes on to true gmin stepping, source stepping and a transient, and prints the point's
# values as if nothing had happened.
_UNCONVERGED = re.compile(r"singular matrix|gmin stepping failed|source stepping failed|transient op started",
                          re.IGNORECASE)


def run_env(root: Path) -> dict[str, str]:
    """The run's environment, with PDK and PDK_ROOT naming the kit and OMP_NUM_THREADS=1."""
    env = dict(os.environ)
    env.update(PDK_ROOT=str(root.parent), PDK=root.name, OMP_NUM_THREADS="1")
    return env


def parse_results(text: str, prefixes: tuple[str, ...], expected: set[str], where: Path) -> dict[str, float]:
    """Result lines are those whose name starts with one of the prefixes. Each must parse, each
    expected name must come once, and no other name may come."""
    out: dict[str, float] = {}
    for n, line in enumerate(text.splitlines(), 1):
        s = line.strip()
        if not s.startswith(prefixes):
            continue
        m = _RESULT.match(s)
        if not m:
            raise NgspiceError(f"{where}: output line {n} does not parse: {s!r}")
        name, value = m.group(1), float(m.group(2))
        if name in out:
            raise NgspiceError(f"{where}: {name} printed twice")
        out[name] = value
    missing = sorted(expected - set(out))
    if missing:
        raise NgspiceError(f"{where}: {len(missing)} expected results missing, first {missing[0]}")
    extra = sorted(set(out) - expected)
    if extra:
        raise NgspiceError(f"{where}: unexpected result {extra[0]}")
    return out


def check_log(log: str, where: Path) -> None:
    """Raise NgspiceError at the first line of an ngspice log that reports an error or a
    convergence failure, naming the run folder and the line."""
    for n, line in enumerate(log.splitlines(), 1):
        if _ERROR.search(line):
            raise NgspiceError(f"{where}: ngspice error (ngspice.log line {n}): {line.strip()}")
        if _UNCONVERGED.search(line):
            raise NgspiceError(f"{where}: ngspice convergence failure (ngspice.log line {n}): {line.strip()}")


class Progress:
    """Prints points done out of points to run, from the result lines as ngspice prints them.

    Each line that starts with `marker` finishes `per_line` points. A line goes out at every
    tenth of the run and at its end.
    """

    def __init__(self, label: str, marker: str, total: int, per_line: int = 1):
        if total <= 0 or per_line <= 0:
            raise NgspiceError(f"{label}: {total} points to run, {per_line} a line")
        self.label, self.marker, self.total, self.per_line = label, marker, total, per_line
        self.done, self.shown = 0, 0

    def line(self, text: str) -> str | None:
        """The progress line this output line gives, if any."""
        if not text.lstrip().startswith(self.marker):
            return None
        self.done += self.per_line
        if self.done > self.total:
            raise NgspiceError(f"{self.label}: {self.done} points done, more than the {self.total} to run")
        tenth = self.done * 10 // self.total
        if tenth == self.shown and self.done != self.total:
            return None
        self.shown = tenth
        return f"{self.label}: {self.done} of {self.total} points done"


def run_deck(deck: str, run_dir: Path, prefixes: tuple[str, ...], expected: set[str],
             root: Path | None = None, progress: Progress | None = None,
             cache: Path | None = None, keep: tuple[str, ...] = (), peak: bool = False) -> Values:
    """Every expected `name = value` line of the run, as floats. ngspice.log and the deck stay
    in run_dir. Any error or convergence failure raises NgspiceError naming run_dir, and nothing
    is defaulted.

    With peak, ngspice's peak memory is sampled at each line it prints, which costs this
    process some 5 % of a reference session's time. With a cache folder, a run whose key is stored is not run again. Its
    values come from the store, and the files it wrote that match `keep` are put back in run_dir.
    """
    root = kit.kit_root() if root is None else root
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice is not on PATH")

    # reuse a stored run
    entry = None
    if cache is not None:
        entry = cache / f"{cache_key(deck, prefixes, expected, keep, root)}.json"
        if entry.is_file():
            return _restore(entry, run_dir, expected)
    run = run_id()
    start = time.perf_counter()

    # lay out the deck beside the kit's .spiceinit
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit_path(root), run_dir / ".spiceinit")
    (run_dir / "deck.sp").write_text(deck)

    # Run with no time limit. Callers bound the work by their count of points. Keep stderr in a
    # file while stdout streams, so that neither pipe can fill and stall ngspice.
    out, most = [], None
    with open(run_dir / "stderr.txt", "w+") as err:
        with subprocess.Popen([exe, "-b", "deck.sp"], cwd=run_dir, env=run_env(root), text=True,
                              stdin=subprocess.DEVNULL, stdout=subprocess.PIPE, stderr=err) as proc:
            for text in proc.stdout:
                out.append(text)
                sample = resident_peak(proc.pid) if peak else None
                if sample is not None:
                    most = max(most or 0, sample)
                shown = progress.line(text) if progress else None
                if shown:
                    print(shown, flush=True)
        err.seek(0)
        stderr = err.read()
    stdout = "".join(out)
    log = stdout + "\n--- stderr ---\n" + stderr
    (run_dir / "ngspice.log").write_text(log)

    # fail on any error line, unconverged point or exit status
    check_log(log, run_dir)
    if proc.returncode != 0:
        raise NgspiceError(f"{run_dir}: ngspice exit status {proc.returncode}")

    # read the results and store them with the files kept
    values = Values(parse_results(stdout, prefixes, expected, run_dir), run, time.perf_counter() - start, False,
                    most)
    if entry is not None:
        files = {p.name: p.read_text() for pattern in keep for p in sorted(run_dir.glob(pattern))}
        # Write to a file of this process's own, then rename, so that two jobs storing the same
        # run never interleave and no reader sees half an entry.
        entry.parent.mkdir(parents=True, exist_ok=True)
        handle, temporary = tempfile.mkstemp(suffix=".part", dir=entry.parent)
        with os.fdopen(handle, "w") as out:
            out.write(json.dumps({"run": run, "seconds": values.seconds, "values": values, "files": files}))
        os.replace(temporary, entry)
    return values


def _restore(entry: Path, run_dir: Path, expected: set[str]) -> Values:
    """A stored run's values, its kept files written back to run_dir."""
    try:
        raw = json.loads(entry.read_text())
        values = {str(k): float(v) for k, v in raw["values"].items()}
        files = {str(k): str(v) for k, v in raw["files"].items()}
        run = str(raw["run"])
        seconds = float(raw["seconds"])
    except (OSError, KeyError, TypeError, ValueError, AttributeError) as exc:
        raise NgspiceError(f"{entry}: garbled stored run ({exc!r})") from None
    if set(values) != expected:
        raise NgspiceError(f"{entry}: stored values differ from the names expected")
    run_dir.mkdir(parents=True, exist_ok=True)
    for name, text in files.items():
        (run_dir / name).write_text(text)
    print(f"reused the ngspice run of {run} for {run_dir} ({entry.name[:12]})", flush=True)
    return Values(values, run, seconds, True)
