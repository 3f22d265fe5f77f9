# Review table

Each finding of the design review of the architecture (round 1, 2026-12-22), R1 to R14, with
the test or run that covers it in this repository, or "not built yet" with the entry of the
architecture's issue order that will cover it. Figures name the run that made them;
20261222T1537Z-d146e78 is the reference run of `make` reported in `reports/20261222T1537Z-d146e78.md`.

| # | finding | covered by |
|---|---|---|
| R1 | The accuracy gate could never fail | Part built here: which cells are left out is decided by committed rows of `signoff/pending`, never by the run. `tests/test_qa.py` (an unlisted miss fails and prints the row; a listed cell that passes fails as stale; a listed cell present in the merged library fails); `tests/test_pending.py`. The accuracy gate at unseen points: not built yet (issue order 2). |
| R2 | The cell_leakage_power rule could not be inferred | `tests/test_header.py`: `test_sdfrbpq_1_slow_holds_mean` (5239.25 pW against a mean of 5239.2447 pW, excerpt in tests/fixtures/), `test_two_units_off_holds_no_rule`, `test_one_unit_in_last_place_is_the_limit`, `test_equal_states_are_ambiguous`. |
| R3 | The kit comparison had no pairs for slgcp_1 | Not built yet (issue order 6; slgcp_1 in issue order 4). `signoff/pending`: `culm-plan:part5:kit-comparison`. |
| R4 | Library-against-direct had no reference point | The reference run holds every state at the written corner's own V and T (1.2 V, 25 degC); `culm qa` compares each written `leakage_power` value with it (run 20261222T1537Z-d146e78: 12 of 12 states within max(5 %, 5 pW)); `tests/test_qa.py`; fault `q_swap` (signoff `faults` item, run of `.ci/run`). |
| R5 | Tied pins mislead OpenSTA in the design check | Design check not built yet (issue order 7). Probe `sta/tied_reset_probe.tcl` on the library of run 20261222T1537Z-d146e78: 586.1048 pW with RESET_B from a port, 519.7122 pW with RESET_B tied 1'b1 (0.5 x 586.1048 + 0.5 x 453.3197 pW = 519.7122 pW), unchanged by `set_case_analysis`, right with `set_power_activity -pins`. README warns; `signoff/pending`: `culm-plan:part6:tied-pins`. |
| R6 | OpenSTA 3.1 misreads IQ in when strings | `tests/test_states.py::test_when_strings_name_the_bit_through_q`, `test_when_strings_partition_the_space`; probe `sta/tied_reset_probe.tcl`: `leakage_port` equals the state `!CLK & D & RESET_B & Q` (586.1048 pW) exactly. |
| R7 | The clock gate was no ICG to Yosys | Not built yet (writer attributes: issue order 4; mapping test: issue order 7). |
| R8 | The talk's A·V^B alone breaks 5 % on stacks | Not built yet (issue order 2). |
| R9 | Threshold-dropped nodes were set to the rail | Not built yet (issue order 2). |
| R10 | No error allotment; coarse T grid; junction as one power law | Not built yet (issue orders 2 and 3). |
| R11 | The Q-swap pair rule could let the fault through | Pair `!CLK & !D & RESET_B` chosen from run 20261222T1537Z-d146e78: 481.8893 and 610.5836 pW, 26.7 % apart (of the lower), against a library-against-direct error of 0.0000 pW at this corner (values from the direct runs themselves); fault `tests/faults/q_swap.patch`, caught by `culm qa` in signoff's `faults` check. |
| R12 | Issue 1 was far over three hours | The issue order itself: this repository is issue order 1 (reference runs, writer, two faults). |
| R13 | Extrapolated points cannot be gated | Not built yet (issue order 2); `culm-plan:part5:extrapolation`. |
| R14 | The L-doubled fault's target can be ambiguous | Not built yet (issue order 2); `culm-plan:fault:l-doubled`. |

Checked by the review and seen again here: `!CLK & D & RESET_B & Q` at tt, 1.2 V, 25 degC is
586.1048 pW in run 20261222T1537Z-d146e78 (review: 586.1 pW); signoff's `arcs` check re-simulated three states of
the written library (452.6, 610.6, 594.2 pW) and gave the same values to 0.1 pW.
