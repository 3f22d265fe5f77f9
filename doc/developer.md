# Culm for developers

This page is for you if you change Culm's build or its CI. The README is the user guide.

## CI's steps and their time

`.ci/run` builds afresh and must end within 50 minutes on 2 cores. The tables give each step's
time in the CI run of commit 46054b2 (`taskset -c 2,3` on an eight-core machine with nothing else
running, an empty HOME, a fresh clone), and the time allotted to it. That run passed in 2410 s.
The CI run of commit 18082ab on the same machine, with the same build and the budget after the
design check, took 2890 s, and every allotment holds that run's time as well. The allotments
hold six cells and ten IO pads at all five process corners, with pin capacitance, the budget,
the design check, the short benchmark, thirteen faults and the IO sign-off without its logic
check, in 49.75 minutes.

CI runs the one-core steps in pairs, so that both cores stay busy. `make qa` followed by `make
io-qa` runs beside `make design` on one job, and the short benchmark followed by `make budget`
beside `make test`. Each pair writes its two logs to `build/ci/` and prints them, with each one's
exit status and time, when both have ended. A pair fails if either side fails.

| step | measured | allotment |
|---|---|---|
| set-up: apt packages, tools, `.venv`, pending check | 31 s | 0.75 min |
| build, `make -j2` | 1619 s | 33.5 min |
| `make qa` and `make io-qa` (106 s), beside `make design` on one job (105 s) | 106 s | 2.25 min |
| `make bench`, the short run on one core, and `make budget` (155 s, the budget 49 s of CPU), beside `make test` (162 s) | 162 s | 3.75 min |
| `signoff run signoff/culm.toml` | 378 s | 7.25 min |
| `signoff run signoff/culm_io.toml`, every check but logic | 114 s | 2.25 min |
| all | 2410 s | 49.75 min |

The build runs two jobs at a time, so its parts below are given in the time of one core, and
the build's allotment is half the sum of its parts'. A reference session costs about 0.13 s a
point for sg13g2_sdfbbp_1 and 0.03 to 0.09 s for the other cells.

| part | measured, one core | allotment, one core |
|---|---|---|
| device sweeps at mos_tt, mos_ss, mos_ff, mos_sf, mos_fs | 12.3, 11.4, 11.6, 12.9 and 13.8 s | 1.25 min |
| pad device sweeps and stack sweeps at the five process corners | 6.1, 5.3, 6.1, 6.1 and 5.7 s | 0.75 min |
| reference runs at mos_tt, 132 states at 32 points | 426 s | 9 min |
| reference runs at mos_ss | 431 s | 9.5 min |
| reference runs at mos_ff | 441 s | 8.5 min |
| reference runs at mos_sf, 132 states at 31 points | 414 s | 9 min |
| reference runs at mos_fs | 430 s | 8 min |
| pad reference runs, ten pads at mos_tt, mos_ss, mos_ff, mos_sf, mos_fs | 74.9, 80.6, 71.6, 75.5 and 62.7 s | 8 min |
| pin capacitance of the cells, 30 sessions | 135 s | 2.75 min |
| pin capacitance of the pads, 50 runs of one or two sessions | 132 s | 2.5 min |
| the writes, the IO libraries, the merges and the cores' idle time | 373 s | 7.5 min |

The line for the writes is the build's two cores of wall time less the sessions above it. The
pads' capacitance runs take the pad pin on the whole pad (quasi-static, 73 steps a point) and
each core input on its input stage (two edges a point, under 1.5 s a session).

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
| signoff logic | 118 s | 3 min |
| signoff arcs | 144 s | 3.5 min |
| signoff reference and rebuilt | 0 s | 0.25 min |
| signoff faults, in all | 233 s | 5 min |
| faults, the clean copy's `make qa` | 34 s | 0.75 min |
| faults, the clean copies' `make test TESTS=...` | 5, 4 and 6 s | 0.5 min |
| faults, the clean copy's `make design` | 7 s | 0.25 min |
| fault `nw_as_pw` | 50 s | 1.25 min |
| fault `q_swap` | 55 s | 1.25 min |
| fault `gclk_swap` | 61 s | 1.25 min |
| fault `l_doubled` | 117 s | 2.5 min |
| fault `kit_q_sense` | 7 s | 0.25 min |
| fault `cap_half_swing` | 71 s | 1.75 min |
| fault `worst_least` | 5 s | 0.25 min |
| fault `no_annotation` | 6 s | 0.25 min |
| fault `ratio_inverted` | 5 s | 0.25 min |
| IO signoff liberty and arcs | 1 and 18 s | 0.5 min |
| IO signoff faults, in all | 97 s | 2 min |
| IO faults, the clean copies' `make io-lib` and `make io-qa` | 7 and 35 s | 1 min |
| fault `rails_swapped` | 42 s | 1 min |
| fault `diode_left_out` | 34 s | 0.75 min |
| fault `enable_inverted` | 4 s | 0.25 min |
| fault `cap_driver_on` | 11 s | 0.25 min |

CI leaves out the logic check of `signoff/culm_io.toml`. Its transient of sg13g2_IOPadIn had not
finished after 30 minutes at the six IO corners at 25 and 125 °C, and on 2 cores the six
time-outs would take 90 minutes. The output clamps' gate diodes stall the other pads' transients
the same way. `signoff/pending` holds the item as `culm_io:logic`.
