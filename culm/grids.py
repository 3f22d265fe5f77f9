"""What the default build makes, and the reference grid of Part 1 (this issue's slice).

CELLS and CORNERS: the cells and kit corners built by `make`; the other release cells and
corners stand in signoff/pending until built.
Reference points: the states at V in {1.08, 1.20, 1.32} V x T in {-40, 25, 125} degC per process
corner, plus each written corner's own V and T.
"""
from __future__ import annotations

CELLS = ("sg13g2_dfrbp_1",)
CORNERS = ("typ_1p20V_25C",)
REFERENCE_SUPPLIES = (1.08, 1.20, 1.32)   # V
REFERENCE_TEMPS = (-40.0, 25.0, 125.0)     # degC
