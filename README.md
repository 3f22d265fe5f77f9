# Culm

State-dependent leakage models for IHP SG13G2 sequential cells, written as Liberty that OpenSTA
and Yosys read. Every value comes from the project's own ngspice 45 runs on the kit's PSP 103
models. Plan: "Culm — architecture"; the findings R1 to R14 of "Design review of the architecture,
round 1" and their cover: `docs/review.md`; cases of the second review: `doc/design_review.rst`.

This release builds one cell at one corner: sg13g2_dfrbp_1 at typ_1p20V_25C, with leakage_power
values from direct ngspice transients (Part 1). The surrogate (Part 2), the other five cells and
the other corners are not built yet; each stands as a row in `signoff/pending`.

## Set-up and use

Two commands, on a fresh machine, from the project's root:

    make          # builds .venv, runs the reference transients, writes build/lib/culm_typ_1p20V_25C.lib
    make test     # unit tests (pytest)

Then, as needed:

    make qa                          # culm qa: each written leakage_power value against the direct run
    signoff run signoff/culm.toml    # sign-off (minutes; writes build/signoff/culm/)
    make report                      # reports/<run>.md from build/
    .ci/run                          # what CI runs

## Inputs

- The kit `ihp-sg13g2` under `$PDK_ROOT` (cell list, SPICE netlist, LEF, shipped Liberty
  headers, `.spiceinit`, `cornerMOSlv.lib`). Every run sets `PDK=ihp-sg13g2` itself.
  Nothing of the kit is copied into the repository.
- `cells/<cell>.toml`: pins, functions and the `ff` group, from the kit's Verilog model.
- `decks/cell_states.sp`: the ngspice deck template of the reference runs.
- `signoff/pending`: cells left out of the libraries and every part not yet built.

## Outputs

- `build/lib/<corner>/<cell>.lib`, one per corner and cell; `build/lib/culm_<corner>.lib`, merged.
- `build/ref/<cell>/<process>.json`: the reference run (state x V x T, W, settle samples, times).
- `build/qa/<run>/report.md`: the library-against-direct items.
- Committed: a sample library under `liberty/` with the command that made it; short reports
  under `reports/`.

## Tools needed

Python 3.11 (`python3.11`), GNU make, patch, ngspice 45, Yosys 0.69, OpenSTA 3.1 (`sta`), and the
sign-off command `signoff`. `.ci/run` fails naming any that is missing.

Sign-off is `signoff run signoff/culm.toml`. Its last line is the verdict: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that what failed stands in `signoff/pending`; it is not a sign-off.

## Warning: tied control pins

OpenSTA 3.1 gives a control pin tied to a constant in the netlist (RESET_B tied 1'b1, or SCE tied
0 as Yosys's `clockgate` leaves it) the weight of duty 0.5 in report_power. `sta/tied_reset_probe.tcl`
on the library of reference run 20261222T1537Z-d146e78: one dfrbp_1 holding Q = 1 reads 519.7122 pW
with RESET_B tied 1'b1 against 586.1048 pW with RESET_B from a port (-11.3 %); `set_case_analysis`
does not change it. The leakage total of such a design is wrong, with no warning from the tool.
Bring each control pin to a port, or set its level with `set_power_activity -pins`, until the
design check (Part 6) handles tied pins; the case stands in `signoff/pending`
(`culm-plan:part6:tied-pins`).

## Invariants

- Leakage power of a state is the static power delivered by all sources (VDD and every driven
  input), attributed to `related_pg_pin : VDD`.
- Units, operating conditions and the cell_leakage_power rule (the mean) are read from the kit's
  shipped Liberty header of the corner, never assumed.
- The stored bit is named through `Q` in `when` strings, not `IQ` (design review R6).
- A failed ngspice run, a missing result line or a point that does not settle is an error; no
  value is defaulted. A cell whose model misses is left out of the library only by a committed
  row of `signoff/pending`.
