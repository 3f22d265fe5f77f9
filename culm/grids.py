"""Default build and reference grid."""
from __future__ import annotations

# Build only these cells and kit corners by default. The rest wait in signoff/pending.
CELLS = ("sg13g2_dfrbp_1",)
CORNERS = ("typ_1p20V_25C",)

# Run every process corner on this grid, plus the V and T of each corner written from it.
REFERENCE_SUPPLIES = (1.08, 1.20, 1.32)   # V
REFERENCE_TEMPS = (-40.0, 25.0, 125.0)     # degC
