"""One ngspice run in its own folder."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

from . import kit


class NgspiceError(Exception):
    pass


_RESULT = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# Fail on "ignored" as well, since that is how ngspice reports a deck line it dropped.
_ERROR = re.compile(r"(^|\s)(error|fatal)\b|\bignored\b", re.IGNORECASE)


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


def run_deck(deck: str, run_dir: Path, prefixes: tuple[str, ...], expected: set[str],
             root: Path | None = None) -> dict[str, float]:
    """Every expected `name = value` line of the run, as floats. ngspice.log and the deck stay
    in run_dir. Any error raises NgspiceError naming run_dir, and nothing is defaulted."""
    root = kit.kit_root() if root is None else root
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice is not on PATH")

    # lay out the deck beside the kit's .spiceinit
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(kit.spiceinit_path(root), run_dir / ".spiceinit")
    (run_dir / "deck.sp").write_text(deck)

    # Run with no time limit. Callers bound the work by their count of points.
    proc = subprocess.run([exe, "-b", "deck.sp"], cwd=run_dir, env=run_env(root),
                          stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = proc.stdout + "\n--- stderr ---\n" + proc.stderr
    (run_dir / "ngspice.log").write_text(log)

    # fail on any error line or exit status
    for n, line in enumerate(log.splitlines(), 1):
        if _ERROR.search(line):
            raise NgspiceError(f"{run_dir}: ngspice error (ngspice.log line {n}): {line.strip()}")
    if proc.returncode != 0:
        raise NgspiceError(f"{run_dir}: ngspice exit status {proc.returncode}")

    # read the results
    return parse_results(proc.stdout, prefixes, expected, run_dir)
