"""Run identifier."""
from __future__ import annotations

import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _git(*args: str) -> str | None:
    try:
        out = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return out.stdout.strip()


def run_id(now: float | None = None) -> str:
    """UTC date and time and the short commit, e.g. 20261222T0930Z-1a2b3c4."""
    # read time and commit
    stamp = time.strftime("%Y%m%dT%H%MZ", time.gmtime(time.time() if now is None else now))
    commit = _git("rev-parse", "--short=7", "HEAD") or "nocommit"

    # Mark a changed tree '-dirty' so that a figure never names a commit that did not make it.
    dirty = _git("status", "--porcelain", "--untracked-files=no")
    return f"{stamp}-{commit}" + ("-dirty" if dirty else "")
