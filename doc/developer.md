# Culm for developers

This page is for you if you change Culm's build or its CI. The README is the user guide.

## CI's steps and their time

`.ci/run` builds afresh and must end within 60 minutes on 2 cores. The tables give each step's
time in the CI run of commit fffe2e9 (`taskset -c 2,3`, an empty HOME, a fresh clone), and the
time allotted to it. That run took 3010 s. It failed at one planted fault, `l_doubled`, whose
term-check sweep of the doubled length did not converge under the strict ngspice reader; the
device sweeps' reltol of 1e-4 that mends it changes no step's time by more than seconds. The
allotments hold six cells and the input pad at all five process corners, with pin
capacitance, the budget, the design check, the short benchmark, eleven faults and the IO
sign-off without its logic check, in 58 minutes.

| step | measured | allotment |
|---|---|---|
| set-up: apt packages, tools, `.venv`, pending check | 35 s | 0.75 min |
| build, `make -j2` | 1673 s | 31.5 min |
| `make qa` | 72 s | 1.5 min |
| `make io-qa` | 13 s | 0.5 min |
| `make design` | 80 s | 1.5 min |
| `make budget`, with its CSV and plot | 17 s | 0.5 min |
| `make bench`, the short run on one core | 125 s | 2.5 min |
| `make test` | 158 s | 3 min |
| `signoff run signoff/culm.toml` | 805 s | 15 min |
| `signoff run signoff/culm_io.toml`, every check but logic | 32 s | 1.25 min |
| all | 3010 s | 58 min |

The build, the design check and signoff run two jobs at a time, so their parts below are given
in the time of one core, and each step's allotment is half the sum of its parts'. A reference
session of the core cells costs 0.17 s a point for sg13g2_sdfbbp_1 and 0.04 to 0.12 s
for the other cells; a pad point, an operating point and its hold, costs about 0.01 s. The
faults `cap_half_swing` and `nw_as_pw` each run signoff's `arcs` check on their copy, which
simulates every pin's capacitance. The fault `l_doubled` sweeps the doubled length, a geometry
the tables lack, at every process corner. The fault `no_annotation` and the clean copy's
`make design` reuse the stored ngspice runs of the design check.

| part | measured, one core | allotment, one core |
|---|---|---|
| device sweeps and served ranges at mos_tt, mos_ss, mos_ff, mos_sf, mos_fs | sweeps of 14, 15, 15, 14 and 12 s | 1.5 min |
| pad device sweeps at the five process corners | 2.5, 2.4, 2.7, 2.8 and 3.0 s | 0.25 min |
| reference runs at mos_tt, 132 states at 32 points | 572 s | 10.25 min |
| reference runs at mos_ss | 564 s | 10.25 min |
| reference runs at mos_ff | 574 s | 10.25 min |
| reference runs at mos_sf, 132 states at 31 points | 541 s | 9.75 min |
| reference runs at mos_fs | 540 s | 9.75 min |
| pad reference runs at the five process corners, 2 states at 85 or 86 points | 7.8 s in all | 0.25 min |
| pin capacitance, 30 sessions | 134 s | 2.5 min |
| per-cell writes, the IO libraries, merges and the cores' idle time | 329 s | 6 min |
| design check, 16 ngspice transients | 145 s | 2.75 min |
| design check, mapping, 16 OpenSTA runs and the cores' idle time | 15 s | 0.25 min |
| signoff lock | N/A in a clone | 0.25 min |
| signoff liberty | 2 s | 0.25 min |
| signoff logic | 131 s | 2.5 min |
| signoff arcs | 154 s | 3 min |
| signoff reference | 1 s | 0.25 min |
| signoff rebuilt | 0 s | 0.25 min |
| signoff faults, the clean copy's `make qa` | 38 s | 0.75 min |
| signoff faults, the clean copies' `make test TESTS=...` | 4, 5 and 7 s | 0.5 min |
| signoff faults, the clean copy's `make design` | 12 s | 0.25 min |
| fault `nw_as_pw` | 162 s | 3 min |
| fault `q_swap` | 83 s | 1.5 min |
| fault `gclk_swap` | 82 s | 1.5 min |
| fault `l_doubled` | 160 s, to its failure | 3.5 min |
| fault `kit_q_sense` | 7 s | 0.25 min |
| fault `cap_half_swing` | 423 s | 7.5 min |
| fault `worst_least` | 5 s | 0.25 min |
| fault `no_annotation` | 6 s | 0.25 min |
| fault `ratio_inverted` | 5 s | 0.25 min |
| IO signoff liberty and arcs | 1 and 3 s | 0.25 min |
| IO signoff faults, the clean copy's `make io-qa` | 9 s | 0.25 min |
| fault `rails_swapped` | 14 s | 0.5 min |
| fault `diode_left_out` | 7 s | 0.25 min |

The measured fault times run from each copy's patch to the end of its command. The line for
the writes is the build's two cores of wall time less the sessions above it, and the design
check's second line is its two cores of wall time less its transients.

CI leaves out the logic check of `signoff/culm_io.toml`. Its transient of sg13g2_IOPadIn had not
finished after 30 minutes at the six IO corners at 25 and 125 °C, and on 2 cores the six
time-outs would take 90 minutes. `signoff/pending` holds the item as `culm_io:logic`.
