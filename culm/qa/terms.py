"""Each model term against its own sweep at unseen points."""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..devices import (GATE_COMPONENTS, OFF_COMPONENTS, VSTEP, Geometry, Link, Tables, chain_key, chain_label,
                       physical, run_sweeps, table_key)
from ..pending import figure_key
from ..surrogate import Element, element_current
from .direct import QAError

WEAK_CHECK = (0.1, 0.3)   # V, overdrive where weak nodes sit

ALLOTMENT = 0.01          # of a term's own current at unseen points


@dataclass(frozen=True)
class TermError:
    component: str
    worst: float      # relative error of the table against the sweep
    where: str        # geometry or chain, T and V of the worst
    points: int       # points compared
    fit: float        # worst fit residual over the fit temperatures
    current: float    # A, swept current at the worst point


def _evaluate(tables: Tables, component: str, key: str, width: float, temp: float,
              volts: np.ndarray, supply: np.ndarray) -> np.ndarray:
    params, _ = tables.params(key, [temp], width)
    p = np.repeat(params, len(volts), axis=0)
    element = Element(component, ("check",), key, width, 0, 0)
    current, _ = element_current(element, p, volts, supply, np.full(len(volts), temp))
    return current


def _compare(errors: dict, component: str, label: str, temp: float, swept: np.ndarray,
             model: np.ndarray, shown: np.ndarray) -> None:
    if len(swept) == 0 or np.any(swept <= 0) or not np.all(np.isfinite(model)):
        raise QAError(f"{label} {component} at {temp:g} degC: no points, a swept current not "
                      "forward, or a model current not finite")
    rel = model / swept - 1
    k = int(np.argmax(np.abs(rel)))
    worst, where, count, current = errors.get(component, (0.0, "", 0, 0.0))
    if abs(rel[k]) >= abs(worst):
        worst, where, current = float(rel[k]), f"{label}, {temp:g} degC, {shown[k]:.3f} V", float(swept[k])
    errors[component] = (worst, where, count + len(rel), current)


def check_terms(process: str, tables: Tables, geometries: list[Geometry],
                chains: list[tuple[str, tuple[Link, ...]]], supplies: tuple[float, ...],
                temps: tuple[float, ...], run_dir: Path, cache: Path | None = None) -> list[TermError]:
    """Sweep every geometry and chain at the unseen temperatures, half a step off the fit's
    voltages, and compare each table with its sweep at the unseen supplies."""
    data = run_sweeps(process, geometries, [c for _, c in chains], list(temps), run_dir, offset=VSTEP / 2,
                      cache=cache)
    errors: dict[str, tuple[float, str, int]] = {}
    for i, t in enumerate(temps):
        sweep = data["sweeps"][i]
        v = np.abs(sweep["off"]["vsweep"])
        pick = np.array([np.any(np.isclose(x, supplies, atol=1e-9)) for x in v])
        if pick.sum() != len(supplies):
            raise QAError(f"check sweep at {t:g} degC holds {pick.sum()} of {len(supplies)} unseen supplies")
        for k, g in enumerate(geometries):
            label = f"{'NMOS' if g.kind == 'n' else 'PMOS'} L={g.l * 1e9:.0f} nm W={g.w * 1e6:.3g} um"
            for component in (*OFF_COMPONENTS, *GATE_COMPONENTS):
                part, prefix = ("off", "o") if component in OFF_COMPONENTS else ("gate", "g")
                vv = np.abs(sweep[part]["vsweep"])[pick]
                swept = physical(component, sweep[part][f"{prefix}{k}_{component}"])[pick]
                model = _evaluate(tables, component, table_key(g.family, component), g.w, t, vv, vv)
                _compare(errors, component, label, t, swept, model, vv)

            # compare the follower at the unseen supplies where weak nodes sit
            weak = sweep["weak"]
            x, supply = np.abs(weak["xsweep"]), weak["supply"]
            keep = (x >= WEAK_CHECK[0]) & (x <= WEAK_CHECK[1]) & \
                np.array([np.any(np.isclose(s, supplies, atol=1e-9)) for s in supply])
            swept = physical("weak", weak[f"w{k}_weak"])[keep]
            model = _evaluate(tables, "weak", table_key(g.family, "weak"), g.w, t, x[keep], supply[keep])
            _compare(errors, "weak", label, t, swept, model, x[keep])
        for j, (kind, chain) in enumerate(chains):
            key = chain_key(kind, chain)
            vv = v[pick]
            swept = physical("chain", sweep["off"][f"c{j}_chain"])[pick]
            model = _evaluate(tables, "chain", key, chain[0][0].w, t, vv, vv)
            _compare(errors, "chain", chain_label(kind, chain), t, swept, model, vv)

    # give each term's worst fit residual too
    return [TermError(component, worst, where, count, worst_fit(tables.entries, component), current)
            for component, (worst, where, count, current) in sorted(errors.items())]


def worst_fit(entries: dict, component: str) -> float:
    """The largest fit residual over the table entries of one term, NaN where it has none.
    A chain's key names the term first, every other key last."""
    fits = [float(f.residual.max()) for key, f in entries.items()
            if key.split("|")[-1 if component != "chain" else 0] == component]
    return max(fits) if fits else float("nan")


def judge_terms(figures: dict[str, tuple[float, str]], process: str, listed: set[str],
                run: str) -> tuple[list[str], list[str]]:
    """(failures, lines) of the term allotments at one process corner.

    figures maps a term to its worst relative error and where it occurs. A term past the
    allotment must stand in signoff/pending, and a listed term that now meets it is a stale row.
    """
    fails, lines = [], []
    for term, (error, where) in figures.items():
        if not math.isfinite(error):
            raise QAError(f"term {term} at mos_{process}: error {error!r} is not finite")
        key = figure_key(term, process)
        over = abs(error) > ALLOTMENT
        verdict = ("listed " if key in listed else "") + ("miss" if over else "pass")
        lines.append(f"{verdict} allotment {term} at mos_{process}: {error * 100:+.2f} % at {where}, "
                     f"allotment {ALLOTMENT * 100:g} %")
        if over and key not in listed:
            fails.append(f"term {term} at mos_{process} misses its allotment and no row lists it; "
                         f"row to commit:\n  {key}  misses: worst {error * 100:+.2f} % at {where} (run {run})")
        if not over and key in listed:
            fails.append(f"{key}: listed in signoff/pending but within {ALLOTMENT * 100:g} %: "
                         "stale row, remove it")
    return fails, lines
