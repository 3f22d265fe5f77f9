# Culm for developers

This page is for you if you change Culm's build or its CI. The README is the user guide.

## CI's steps and their time

`.ci/run` builds afresh and must end within 60 minutes on 2 cores. The tables give each step's
time in the CI run of commit c013a88 (`taskset -c 2,3` on an eight-core machine with other runs
on four of its cores, an empty HOME, a fresh clone), and the time allotted to it. That run
passed in 2278 s. The allotments hold six cells and the input pad at all five process corners,
with pin capacitance, the budget, the design check, the short benchmark, eleven faults and the
IO sign-off without its logic check, in 44.75 minutes.

CI runs the one-core steps in pairs, so that both cores stay busy. `make qa` runs beside `make
io-qa` followed by `make budget`, and the short benchmark beside `make test`. Each pair writes
its two logs to `build/ci/` and prints them, with each one's exit status and time, when both have
ended. A pair fails if either side fails.

| step | measured | allotment |
|---|---|---|
| set-up: apt packages, tools, `.venv`, pending check | 37 s | 0.75 min |
| build, `make -j2` | 1509 s | 28 min |
| `make qa` (69 s), beside `make io-qa` and `make budget` (27 s) | 69 s | 1.5 min |
| `make design` | 56 s | 1.25 min |
| `make bench`, the short run on one core (110 s), beside `make test` (125 s) | 125 s | 2.5 min |
| `signoff run signoff/culm.toml` | 457 s | 10 min |
| `signoff run signoff/culm_io.toml`, every check but logic | 25 s | 0.75 min |
| all | 2278 s | 44.75 min |

The build and the design check run two jobs at a time, so their parts below are given in the
time of one core, and each step's allotment is half the sum of its parts'. A reference session
costs 0.16 s a point for sg13g2_sdfbbp_1 and 0.03 to 0.09 s for the other cells. A pad point,
an operating point and its hold, costs about 0.01 s.

| part | measured, one core | allotment, one core |
|---|---|---|
| device sweeps at mos_tt, mos_ss, mos_ff, mos_sf, mos_fs | 12.8, 13.2, 15.4, 15.2 and 15.2 s | 1.5 min |
| pad device sweeps at the five process corners | 2.4, 2.1, 2.5, 2.4 and 2.2 s | 0.25 min |
| reference runs at mos_tt, 132 states at 32 points | 502 s | 9.25 min |
| reference runs at mos_ss | 532 s | 9.75 min |
| reference runs at mos_ff | 534 s | 9.75 min |
| reference runs at mos_sf, 132 states at 31 points | 515 s | 9.5 min |
| reference runs at mos_fs | 481 s | 9 min |
| pad reference runs at the five process corners, 2 states at 85 or 86 points | 7.7 s in all | 0.25 min |
| pin capacitance, 30 sessions | 146 s | 2.75 min |
| the writes, the IO libraries, the merges and the cores' idle time | 217 s | 4 min |
| design check, 16 ngspice transients | 104 s | 2.25 min |
| design check, mapping, 16 OpenSTA runs and the cores' idle time | 8 s | 0.25 min |

The line for the writes is the build's two cores of wall time less the sessions above it, and
the design check's second line is its two cores of wall time less its transients.

signoff runs its checks and its faults side by side on the two cores. The next table gives each check's time as
signoff prints it and each fault's time from its copy's patch to the end of its command, so
that the parts overlap and add up to more than the step's wall time. The faults `nw_as_pw` and
`cap_half_swing` name the arcs item that must fail, so that signoff simulates that item alone
in their copies. `l_doubled` sweeps the doubled length, a geometry the tables lack, at every
process corner. The fault `no_annotation` and the clean copy's `make design` reuse the stored
ngspice runs of the design check.

| part | measured | allotment |
|---|---|---|
| signoff lock | N/A in a clone | 0.25 min |
| signoff liberty | 2 s | 0.25 min |
| signoff logic | 141 s | 3 min |
| signoff arcs | 170 s | 3.5 min |
| signoff reference and rebuilt | 0 s | 0.25 min |
| signoff faults, in all | 286 s | 6 min |
| faults, the clean copy's `make qa` | 43 s | 1 min |
| faults, the clean copies' `make test TESTS=...` | 6, 6 and 7 s | 0.5 min |
| faults, the clean copy's `make design` | 10 s | 0.25 min |
| fault `nw_as_pw` | 57 s | 1.25 min |
| fault `q_swap` | 70 s | 1.5 min |
| fault `gclk_swap` | 76 s | 1.5 min |
| fault `l_doubled` | 151 s | 3 min |
| fault `kit_q_sense` | 8 s | 0.25 min |
| fault `cap_half_swing` | 92 s | 2 min |
| fault `worst_least` | 6 s | 0.25 min |
| fault `no_annotation` | 6 s | 0.25 min |
| fault `ratio_inverted` | 6 s | 0.25 min |
| IO signoff liberty and arcs | 1 and 2 s | 0.25 min |
| IO signoff faults, the clean copy's `make io-qa` | 6 s | 0.25 min |
| fault `rails_swapped` | 13 s | 0.5 min |
| fault `diode_left_out` | 7 s | 0.25 min |

CI leaves out the logic check of `signoff/culm_io.toml`. Its transient of sg13g2_IOPadIn had not
finished after 30 minutes at the six IO corners at 25 and 125 °C, and on 2 cores the six
time-outs would take 90 minutes. `signoff/pending` holds the item as `culm_io:logic`.
