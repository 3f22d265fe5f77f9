"""Stored ngspice runs in a fault copy."""
import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

from culm import grids, kit
from culm.cells import load_cell
from culm.cli import CACHE
from culm.corners import parse_corner
from culm.devices import VSTEP, render_sweeps
from culm.ngspice import NgspiceError, Values, cache_key, run_deck
from culm.surrogate import cell_model, needs

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
FAULT = ROOT / "tests" / "faults" / "q_swap.patch"
SAYS = "miss sg13g2_dfrbp_1/typ_1p20V_25C/!CLK & !D & RESET_B & Q"

# Stand in for ngspice: pass --version to the real one and mark any other start.
FAKE = '''#!/bin/sh
if [ "$1" = "--version" ]; then exec "{real}" "$@"; fi
touch "{marker}"
echo "fake ngspice: a session was started" >&2
exit 1
'''


def built_tree() -> list[Path]:
    """The files of a built tree that the fault copy needs, each of which must exist: reference
    results, device tables and the stored check sweeps of make qa."""
    processes = sorted({parse_corner(k).process for k in grids.CORNERS})
    need = [BUILD / "ref" / c / f"{p}.json" for c in grids.CELLS for p in processes]
    need += [BUILD / "devices" / f"{p}.npz" for p in processes]

    # name the stored check sweep of each process corner by its hash
    root = kit.kit_root()
    geometries, chains = needs([cell_model(load_cell(c), root) for c in grids.CELLS])
    temps = list(grids.unseen_grid().temperatures)
    for process in processes:
        text, expected = render_sweeps(process, geometries, [c for _, c in chains], temps, VSTEP / 2)
        need.append(CACHE / f"{cache_key(text, ('sweeps_',), expected, ('*.dat',), root)}.json")
    missing = [p for p in need if not p.is_file()]
    if missing:
        pytest.fail(f"no built tree: {missing[0]} is missing; run make and make qa first")
    return need


def test_fault_copy_starts_no_ngspice(tmp_path):
    built_tree()

    # copy the project with its file times, as signoff does, leaving out run folders
    copy = tmp_path / "copy"
    def skip(folder, names):
        here = Path(folder)
        if here == ROOT:
            return {".git", ".venv"} & set(names)
        if here == BUILD:
            return {"runs", "qa", "lib", "signoff"} & set(names)
        return {"__pycache__"} & set(names)
    print(f"\ncopying the project and its built tree to {copy}")
    shutil.copytree(ROOT, copy, ignore=skip, copy_function=shutil.copy2)
    (copy / ".venv").symlink_to(ROOT / ".venv")

    # apply the fault
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)

    # put the stand-in first on PATH
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    marker = tmp_path / "ngspice-started"
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(FAKE.format(real=real, marker=marker))
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    env = {**os.environ, "PATH": f"{fake.parent}{os.pathsep}{os.environ['PATH']}"}

    # write the libraries, then run qa, which must catch the fault
    print("make lib in the copy")
    lib = subprocess.run(["make", "lib"], cwd=copy, env=env, capture_output=True, text=True)
    assert lib.returncode == 0, lib.stdout[-2000:] + lib.stderr[-2000:]
    print("make qa in the copy")
    qa = subprocess.run(["make", "qa"], cwd=copy, env=env, capture_output=True, text=True)
    reused = [line for line in qa.stdout.splitlines() if line.startswith("reused the ngspice run")]
    print("\n".join(reused))
    assert not marker.exists(), "an ngspice session was started"
    assert qa.returncode != 0 and SAYS in qa.stdout, qa.stdout[-3000:]
    assert "NgspiceError" not in qa.stdout and "error:" not in qa.stdout, qa.stdout[-3000:]
    assert len(reused) == len({parse_corner(k).process for k in grids.CORNERS})


def test_stored_run_is_reused_and_a_changed_deck_is_not(root, tmp_path):
    deck = "stored run check\n.control\nlet r_one = 1.5\nprint r_one\nquit\n.endc\n.end\n"
    cache = tmp_path / "cache"
    first = run_deck(deck, tmp_path / "a", ("r_",), {"r_one"}, root, cache=cache)
    again = run_deck(deck, tmp_path / "b", ("r_",), {"r_one"}, root, cache=cache)
    print(f"\nfirst run {first.run}, reused {again.reused}")
    assert isinstance(again, Values) and again.reused and not first.reused
    assert dict(again) == dict(first) == {"r_one": 1.5} and again.run == first.run
    assert not (tmp_path / "b" / "ngspice.log").exists()

    # change one character of the deck
    other = run_deck(deck.replace("1.5", "2.5"), tmp_path / "c", ("r_",), {"r_one"}, root, cache=cache)
    assert not other.reused and other["r_one"] == 2.5
    assert len(list(cache.glob("*.json"))) == 2


def test_garbled_stored_run_fails(root, tmp_path):
    deck = "stored run check\n.control\nlet r_one = 1.5\nprint r_one\nquit\n.endc\n.end\n"
    cache = tmp_path / "cache"
    cache.mkdir()
    entry = cache / f"{cache_key(deck, ('r_',), {'r_one'}, (), root)}.json"
    for text in ("{", '{"run": "x", "seconds": 1, "values": {"r_one": "abc"}, "files": {}}',
                 '{"run": "x", "seconds": 1, "values": {"r_two": 1}, "files": {}}'):
        entry.write_text(text)
        with pytest.raises(NgspiceError, match="stored"):
            run_deck(deck, tmp_path / "d", ("r_",), {"r_one"}, root, cache=cache)
