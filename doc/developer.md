# Culm for developers

This page is for you if you change Culm's build or its CI. The README is the user guide.

## CI's steps and their time

`.ci/run` builds afresh and must end within 60 minutes on 2 cores. The tables give each step's
time in the CI run of commit 77102f0 (`taskset -c 2,3`, an empty HOME, a fresh clone), and the
time allotted to it. The allotments hold six cells at all five process corners, with their pin
capacitance, the budget, the design check, the short benchmark and nine faults, in 58 minutes.
That CI run took 3379 s. The machine ran slower that evening than in the CI run of commit
03ee30a, which took 2750 s with a build of 1621 s against 1984 s here, so the allotments leave
little slack.

| step | measured | allotment |
|---|---|---|
| set-up: apt packages, tools, `.venv`, pending check | 38 s | 0.75 min |
| build, `make -j2` | 1984 s | 33.75 min |
| `make qa` | 101 s | 1.75 min |
| `make design` | 85 s | 1.75 min |
| `make budget`, with its CSV and plot | 19 s | 0.5 min |
| `make bench`, the short run on one core | 148 s | 2.5 min |
| `make test` | 162 s | 2.75 min |
| `signoff run signoff/culm.toml` | 842 s | 14.25 min |
| all | 3379 s | 58 min |

The build, the design check and signoff run two jobs at a time, so their parts below are given
in the time of one core, and each step's allotment is half the sum of its parts'. A reference
session costs 0.15 to 0.19 s a point for sg13g2_sdfbbp_1 and 0.05 to 0.14 s for the other
cells. The faults `cap_half_swing` and `nw_as_pw` each run signoff's `arcs` check on their copy,
which simulates every pin's capacitance. The fault `l_doubled` sweeps the doubled length, a
geometry the tables lack, at every process corner. The fault `no_annotation` and the clean
copy's `make design` reuse the stored ngspice runs of the design check.

| part | measured, one core | allotment, one core |
|---|---|---|
| device sweeps and served ranges at mos_tt, mos_ss, mos_ff, mos_sf, mos_fs | sweeps of 22, 46, 17, 17 and 21 s | 2.25 min |
| reference runs at mos_tt, 132 states at 32 points | 658 s | 11 min |
| reference runs at mos_ss | 693 s | 11.75 min |
| reference runs at mos_ff | 662 s | 11.25 min |
| reference runs at mos_sf, 132 states at 31 points | 640 s | 10.75 min |
| reference runs at mos_fs | 683 s | 11.5 min |
| pin capacitance, 30 sessions | 165 s | 3 min |
| per-cell writes, merges and the cores' idle time | 344 s | 6 min |
| design check, 16 ngspice transients | 150 s | 3 min |
| design check, mapping, 16 OpenSTA runs and the cores' idle time | 20 s | 0.5 min |
| signoff lock | N/A in a clone | 0.25 min |
| signoff liberty | 2 s | 0.25 min |
| signoff logic | 148 s | 2.5 min |
| signoff arcs | 173 s | 3 min |
| signoff reference | N/A | 0.25 min |
| signoff rebuilt | 0 s | 0.25 min |
| signoff faults, the clean copy's `make qa` | 40 s | 0.75 min |
| signoff faults, the clean copies' `make test TESTS=...` | 5, 5 and 7 s | 0.5 min |
| signoff faults, the clean copy's `make design` | 12 s | 0.25 min |
| fault `nw_as_pw` | 191 s | 3.25 min |
| fault `q_swap` | 94 s | 1.75 min |
| fault `gclk_swap` | 99 s | 1.75 min |
| fault `l_doubled` | 308 s | 5.25 min |
| fault `kit_q_sense` | 7 s | 0.25 min |
| fault `cap_half_swing` | 411 s | 7.5 min |
| fault `worst_least` | 5 s | 0.25 min |
| fault `no_annotation` | 6 s | 0.25 min |
| fault `ratio_inverted` | 5 s | 0.25 min |

The measured fault times run from each copy's patch to the end of its command. The line for
the writes is the build's two cores of wall time less the sessions above it, and the design
check's second line is its two cores of wall time less its transients.
