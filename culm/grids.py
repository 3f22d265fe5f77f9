"""Build defaults, fit grid and unseen grid."""
from __future__ import annotations

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
POINTS = ROOT / "qa" / "points.toml"

# Build only these cells, kit corners and pads by default. The rest wait in signoff/pending.
CELLS = ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_slgcp_1",
         "sg13g2_sdfbbp_1")
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C",
           "typ_1p50V_25C", "slow_1p35V_125C", "fast_1p65V_m40C", "sf_1p20V_25C", "fs_1p20V_25C")
PADS = ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut16mA", "sg13g2_IOPadOut30mA",
        "sg13g2_IOPadTriOut4mA", "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadTriOut30mA",
        "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut16mA", "sg13g2_IOPadInOut30mA")

# fit the device tables on these temperatures and drain voltages
FIT_TEMPS = tuple(-40.0 + 12.5 * k for k in range(14)) + (125.0,)   # degC
FIT_VOLTS = tuple(round(0.05 * k, 2) for k in range(37))            # V, 0 to 1.8
TEMP_RANGE = (-40.0, 125.0)                                         # degC, outside is extrapolated


class GridError(Exception):
    pass


@dataclass(frozen=True)
class UnseenGrid:
    supplies: tuple[float, ...]
    temperatures: tuple[float, ...]
    extrapolated: tuple[tuple[float, float], ...]   # (V, T) points

    @property
    def gated(self) -> list[tuple[float, float]]:
        return [(v, t) for t in self.temperatures for v in self.supplies]

    @property
    def reported(self) -> list[tuple[float, float]]:
        return list(self.extrapolated)


def unseen_grid(path: Path = POINTS) -> UnseenGrid:
    try:
        raw = tomllib.loads(path.read_text())
        supplies, temperatures = (tuple(float(x) for x in raw[k]) for k in ("supplies", "temperatures"))
        points = []
        for pair in raw["extrapolated"]:
            if len(pair) != 2:
                raise ValueError(f"extrapolated point {pair!r} is not [V, T]")
            points.append((float(pair[0]), float(pair[1])))
        grid = UnseenGrid(supplies, temperatures, tuple(points))
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as exc:
        raise GridError(f"{path}: garbled unseen grid ({exc!r})") from None
    if not grid.supplies or not grid.temperatures:
        raise GridError(f"{path}: no supplies or no temperatures")
    if len(set(grid.extrapolated)) != len(grid.extrapolated):
        raise GridError(f"{path}: an extrapolated point is given twice")

    # keep gated points inside the fit range and extrapolated ones outside it
    low, high = TEMP_RANGE
    inside = [t for _, t in grid.extrapolated if low <= t <= high]
    outside = [t for t in grid.temperatures if not low <= t <= high]
    if inside or outside:
        raise GridError(f"{path}: gated temperatures {outside} lie outside {low} to {high} degC, "
                        f"or extrapolated ones {inside} inside")
    return grid


def extrapolated(temp: float) -> bool:
    return not TEMP_RANGE[0] <= temp <= TEMP_RANGE[1]
