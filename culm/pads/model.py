"""Pad leakage from the fitted tables."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import kit
from ..table import NotCharacterised, TableError
from .netlist import (Pad, PadElement, PadNetwork, build_pad_network, load_pad, pad_netlist, pad_states,
                      pad_when)
from .tables import PadTables, over_form, power_form


class PadModelError(Exception):
    pass


@dataclass
class PadModel:
    pad: Pad
    networks: dict      # state index -> PadNetwork


def pad_model(name: str, root: Path | None = None) -> PadModel:
    """The networks of every state of a pad, from the kit's netlist."""
    root = kit.kit_root() if root is None else root
    pad = load_pad(name)
    flat = pad_netlist(pad, root)
    return PadModel(pad, {s.index: build_pad_network(pad, flat, s) for s in pad_states(pad)})


def span_of(element: PadElement) -> str:
    """core or io: the fit range of the element's first voltage."""
    return "io" if "iovdd" in element.across else "core"


@dataclass
class PadSolution:
    network: PadNetwork
    sources: dict           # source -> W delivered per point
    currents: list          # A per point of each element
    extrapolated: np.ndarray

    @property
    def total(self) -> np.ndarray:
        return sum(self.sources.values())


def evaluate_network(network: PadNetwork, tables: PadTables, vdd, iovdd, temps) -> PadSolution:
    """Each source's power at each (core, IO, T) point. An element outside its fit raises."""
    vdd, iovdd, temps = (np.atleast_1d(np.asarray(x, dtype=float)) for x in (vdd, iovdd, temps))
    if not vdd.shape == iovdd.shape == temps.shape:
        raise PadModelError("core supplies, IO supplies and temperatures differ in length")
    potential = {"0": np.zeros_like(vdd), "vdd": vdd, "iovdd": iovdd}
    where = f"{network.pad} state {network.state.index}"
    sources: dict[str, np.ndarray] = {}
    currents = []
    extrapolated = np.zeros(len(vdd), dtype=bool)

    for e in network.elements:
        # look up the element's table
        span = span_of(e)
        key = f"{e.key}|{span}"
        try:
            fit = tables.get(key)
        except NotCharacterised as exc:
            raise PadModelError(f"{where}: {exc}") from None
        volts = potential[e.across[0]] - potential[e.across[1]]
        low, high = fit.span
        if np.any(volts < low - 1e-9) or np.any(volts > high + 1e-9):
            raise PadModelError(f"{where}: {e.component} element of {e.device} at {volts.min():.3f} to "
                                f"{volts.max():.3f} V lies outside its fit {low:g} to {high:g} V")
        second = None
        if e.second is not None:
            second = potential[e.second[0]] - potential[e.second[1]]
            if fit.second is None or np.any(second < fit.second[0] - 1e-9) or np.any(second > fit.second[1] + 1e-9):
                raise PadModelError(f"{where}: {e.component} element of {e.device} at {second.min():.3f} to "
                                    f"{second.max():.3f} V lies outside its second fit range {fit.second}")

        # take the element's current
        if fit.table is None:
            current = np.zeros_like(vdd)
        else:
            try:
                params, outside = fit.table.at(temps, 1.0)
            except TableError as exc:
                raise PadModelError(f"{where}: {key}: {exc}") from None
            extrapolated |= outside
            form = over_form(params.T, volts, second) if second is not None else power_form(params.T, volts)
            current = np.exp(form)
        currents.append(current)

        # charge the power to the source that holds each end
        for node, sign in ((e.high, 1.0), (e.low, -1.0)):
            if node.source != "ground":
                sources[node.source] = sources.get(node.source, 0.0) + sign * potential[node.potential] * current
    return PadSolution(network, sources, currents, extrapolated)


def evaluate_pad(model: PadModel, tables: PadTables, vdd, iovdd, temps) -> dict[int, PadSolution]:
    """Every state of a pad at every (core, IO, T) point."""
    return {index: evaluate_network(net, tables, vdd, iovdd, temps) for index, net in model.networks.items()}


def state_sources(model: PadModel, index: int) -> tuple[str, ...]:
    """The sources of one state: the supply rails and each pin a source drives."""
    return tuple(r for r, role in model.pad.rails.items() if role != "ground") + model.networks[index].state.driven


def state_label(model: PadModel, index: int) -> str:
    return pad_when(model.pad, model.networks[index].state)
