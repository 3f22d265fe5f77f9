"""Stored ngspice runs in a fault copy."""
import re
import shutil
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

def built_tree() -> list[Path]:
    """The files of a built tree that the fault copy needs, each of which must exist: reference
    results, capacitance results, device tables and the stored check sweeps of make qa."""
    processes = sorted({parse_corner(k).process for k in grids.CORNERS})
    need = [BUILD / "ref" / c / f"{p}.json" for c in grids.CELLS for p in processes]
    need += [BUILD / "cap" / c / f"{p}.json" for c in grids.CELLS for p in processes]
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
            return {"runs", "qa", "lib", "signoff", "bench", "ci"} & set(names)
        return {"__pycache__"} & set(names)
    print(f"\ncopying the project and its built tree to {copy}")
    shutil.copytree(ROOT, copy, ignore=skip, copy_function=shutil.copy2)
    (copy / ".venv").symlink_to(ROOT / ".venv")

    # apply the fault
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=copy, check=True, capture_output=True)

    # write the libraries, then run qa, which must catch the fault
    print("make lib in the copy")
    lib = subprocess.run(["make", "lib"], cwd=copy, capture_output=True, text=True)
    assert lib.returncode == 0, lib.stdout[-2000:] + lib.stderr[-2000:]
    print("make qa in the copy")
    qa = subprocess.run(["make", "qa"], cwd=copy, capture_output=True, text=True)
    reused = [line for line in qa.stdout.splitlines() if line.startswith("reused the ngspice run")]
    print("\n".join(reused))

    # Find no deck in the copy's run folders. A session writes its deck there, and a reused one
    # writes back only the data files it kept.
    decks = sorted((copy / "build" / "runs").rglob("deck.sp"))
    assert decks == [], f"ngspice sessions were started: {decks}"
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
    assert (tmp_path / "a" / "deck.sp").is_file() and (tmp_path / "a" / "ngspice.log").is_file()
    assert not (tmp_path / "b" / "deck.sp").exists() and not (tmp_path / "b" / "ngspice.log").exists()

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
                 '{"run": "x", "seconds": 1, "values": {"r_two": 1}, "files": {}}',
                 '{"run": "x", "seconds": 1, "values": {"r_one": 1}, "files": ["out.dat"]}',
                 '{"seconds": 1, "values": {"r_one": 1}, "files": {}}'):
        entry.write_text(text)
        with pytest.raises(NgspiceError, match="stored"):
            run_deck(deck, tmp_path / "d", ("r_",), {"r_one"}, root, cache=cache)


@pytest.mark.parametrize("change", ["deck", "prefixes", "expected", "keep", "program", "environment", "rules"])
def test_each_input_of_the_key_changes_it(root, monkeypatch, change):
    # change one input at a time and see a new key
    from culm import ngspice
    args = {"deck": "a deck\n", "prefixes": ("r_",), "expected": {"r_one"}, "keep": ()}
    before = cache_key(*args.values(), root)
    if change == "deck":
        args["deck"] = "a deck \n"
    elif change == "prefixes":
        args["prefixes"] = ("r_", "s_")
    elif change == "expected":
        args["expected"] = {"r_one", "r_two"}
    elif change == "keep":
        args["keep"] = ("*.dat",)
    elif change == "program":
        monkeypatch.setattr(ngspice, "program_fingerprint", lambda: "another build")
    elif change == "rules":
        monkeypatch.setattr(ngspice, "_UNCONVERGED", re.compile("another failure"))
    else:
        monkeypatch.setenv("SPICE_SCRIPTS", "/nowhere")
    after = cache_key(*args.values(), root)
    print(f"\n{change}: {before[:12]} -> {after[:12]}")
    assert after != before


def test_kept_files_come_back(root, tmp_path):
    # write a data file in the first run and find it again where the run is reused
    deck = ("kept file check\n.control\nlet r_one = 1.5\nprint r_one\nwrdata out.dat r_one\nquit\n"
            ".endc\n.end\n")
    cache = tmp_path / "cache"
    first = run_deck(deck, tmp_path / "a", ("r_",), {"r_one"}, root, cache=cache, keep=("*.dat",))
    again = run_deck(deck, tmp_path / "b", ("r_",), {"r_one"}, root, cache=cache, keep=("*.dat",))
    print(f"\nreused {again.reused}, out.dat {(tmp_path / 'b' / 'out.dat').is_file()}")
    assert again.reused and not first.reused
    assert (tmp_path / "b" / "out.dat").read_text() == (tmp_path / "a" / "out.dat").read_text() != ""


def test_ngspice_without_a_version_fails(monkeypatch, tmp_path):
    # stand in an ngspice whose --version names none
    from culm import ngspice
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho hello\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(tmp_path))
    ngspice.ngspice_version.cache_clear()
    try:
        with pytest.raises(NgspiceError, match="names no version"):
            ngspice.ngspice_version()
    finally:
        ngspice.ngspice_version.cache_clear()
