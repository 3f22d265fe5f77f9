"""Parameter tables on temperature and log width."""
from __future__ import annotations

from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy.interpolate import CubicSpline

from .grids import TEMP_RANGE


class TableError(Exception):
    pass


class NotCharacterised(TableError):
    """The table holds no entry for this key: characterise it, never guess."""


@dataclass(frozen=True)
class ParameterTable:
    temps: np.ndarray        # degC, ascending, shape (nT,)
    log_widths: np.ndarray   # ln(W / 1 m), ascending, shape (nW,)
    values: np.ndarray       # shape (nT, nW, nP)

    def __post_init__(self):
        t, w, v = self.temps, self.log_widths, self.values
        if t.ndim != 1 or len(t) < 2 or not np.all(np.isfinite(t)) or not np.all(np.diff(t) > 0):
            raise TableError(f"temperatures {t} are not ascending and finite, two or more")
        if w.ndim != 1 or len(w) < 1 or not np.all(np.isfinite(w)) or not np.all(np.diff(w) > 0):
            raise TableError(f"log widths {w} are not ascending and finite")
        if v.shape[:2] != (len(t), len(w)) or not np.all(np.isfinite(v)):
            raise TableError(f"values of shape {v.shape} do not fit {len(t)} T x {len(w)} W, or are not finite")

    def width_weights(self, width: float) -> tuple[int, int, float]:
        """Interval and fraction in ln W; a width outside the table is refused."""
        grid = self.log_widths
        positive = bool(np.isfinite(width) and width > 0)
        x = np.log(width) if positive else np.nan
        if len(grid) == 1:
            if not positive or abs(x - grid[0]) > 1e-9:
                raise TableError(f"W = {width:.4g} m is not the one width {np.exp(grid[0]):.4g} m of the table")
            return 0, 0, 0.0
        if not positive or not grid[0] - 1e-9 <= x <= grid[-1] + 1e-9:
            raise TableError(f"W = {width:.4g} m lies outside {np.exp(grid[0]):.4g} to "
                             f"{np.exp(grid[-1]):.4g} m; the table is not extrapolated in W")
        k = int(np.clip(np.searchsorted(grid, x) - 1, 0, len(grid) - 2))
        return k, k + 1, float((x - grid[k]) / (grid[k + 1] - grid[k]))

    @cached_property
    def spline(self) -> CubicSpline:
        """Not-a-knot cubic spline in T through every (W, parameter) column.

        Linear interpolation of ln I in T over 12.5 degC steps leaves about 2 % on a junction
        current; the spline follows the curvature of ln I in T.
        """
        return CubicSpline(self.temps, self.values, axis=0, bc_type="not-a-knot")

    def at(self, temps, width: float) -> tuple[np.ndarray, np.ndarray]:
        """Parameters at each temperature, shape (n, nP), and whether each is extrapolated in T."""
        temps = np.atleast_1d(np.asarray(temps, dtype=float))
        if not np.all(np.isfinite(temps)):
            raise TableError(f"temperature {temps} is not finite")

        # interpolate in T by the spline inside the grid
        grid = self.temps
        inside = np.clip(temps, grid[0], grid[-1])
        columns = self.spline(inside)

        # extend the first and last interval linearly outside it
        i = np.where(temps < grid[0], 0, len(grid) - 2)
        ft = (temps - grid[i]) / (grid[i + 1] - grid[i])
        line = (1 - ft)[:, None, None] * self.values[i] + ft[:, None, None] * self.values[i + 1]
        beyond = (temps < grid[0]) | (temps > grid[-1])
        columns = np.where(beyond[:, None, None], line, columns)

        # interpolate in ln W
        k0, k1, fw = self.width_weights(width)
        out = (1 - fw) * columns[:, k0, :] + fw * columns[:, k1, :]
        outside = (temps < TEMP_RANGE[0]) | (temps > TEMP_RANGE[1])
        return out, outside
