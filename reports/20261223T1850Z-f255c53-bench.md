# Benchmark 20261223T1850Z-f255c53

Bench run 20261223T1850Z-f255c53 times, on one core, direct ngspice sessions of every state against the surrogate at the same points, at mos_tt. Times are s of CPU of the process and its children. A point grid of N points is a square V x T grid over 1.08 to 1.65 V and -40 to 125 degC. Each surrogate time is the least of 3 solves and includes the look-up of the tables at the points. Peak memory is the resident set size of the ngspice process for direct runs and of the Python process for the surrogate.

## Device sweeps

The sweeps that the surrogate needs, run once for 3 cells: 8 geometries and 10 chains. They took 15.3 s of CPU (12.1 s in ngspice, 1.4 s fitting, 1.9 s finding the served range), with ngspice's peak at 17 MiB.

## Time per state-point

| cell | states | N | direct (s) | direct per state-point (ms) | surrogate (s) | surrogate per state-point (us) | ratio | worst error (%) | direct peak (MiB) | surrogate peak (MiB) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 6 | 4 | 1.18 | 49.0 | 0.0123 | 511.14 | 96 | -0.210 | 17 | 151 |
| sg13g2_dlhq_1 | 6 | 16 | 4.35 | 45.3 | 0.0138 | 143.44 | 316 | -0.207 | 17 | 151 |
| sg13g2_dlhq_1 | 6 | 64 | 17.38 | 45.3 | 0.0422 | 109.78 | 412 | -0.251 | 17 | 151 |
| sg13g2_dlhq_1 | 6 | 1024 | not run | not run | 0.0307 | 5.00 |  |  |  | 152 |
| sg13g2_dlhq_1 | 6 | 16384 | not run | not run | 0.1687 | 1.72 |  |  |  | 188 |
| sg13g2_dfrbp_1 | 12 | 4 | 5.80 | 120.9 | 0.0176 | 365.73 | 330 | -0.211 | 17 | 152 |
| sg13g2_dfrbp_1 | 12 | 16 | 21.39 | 111.4 | 0.0194 | 101.05 | 1 102 | -0.204 | 17 | 152 |
| sg13g2_dfrbp_1 | 12 | 64 | 81.68 | 106.4 | 0.0326 | 42.39 | 2 509 | -0.245 | 17 | 152 |
| sg13g2_dfrbp_1 | 12 | 1024 | not run | not run | 0.0558 | 4.54 |  |  |  | 153 |
| sg13g2_dfrbp_1 | 12 | 16384 | not run | not run | 0.3293 | 1.68 |  |  |  | 194 |
| sg13g2_sdfbbp_1 | 80 | 4 | 49.93 | 156.0 | 0.1187 | 370.87 | 421 | -0.211 | 19 | 154 |
| sg13g2_sdfbbp_1 | 80 | 16 | 221.72 | 173.2 | 0.1339 | 104.58 | 1 656 | -0.203 | 19 | 154 |
| sg13g2_sdfbbp_1 | 80 | 64 | 896.33 | 175.1 | 0.2559 | 49.98 | 3 502 | -0.246 | 21 | 154 |
| sg13g2_sdfbbp_1 | 80 | 1024 | not run | not run | 0.9251 | 11.29 |  |  |  | 161 |
| sg13g2_sdfbbp_1 | 80 | 16384 | not run | not run | 6.5886 | 5.03 |  |  |  | 284 |

## Growth, break-even and accuracy

Slopes are of log time against log N. The one-off cost is the sweeps and the cell's networks. The break-even count is the state-points at which that cost and the surrogate equal direct runs, at N = 64. The error is the surrogate against every direct point timed.

| cell | states | slope, direct, N 4 to 64 | slope, surrogate, N 4 to 64 | slope, surrogate, N 64 to 16384 | one-off (s) | break-even (state-points) | worst error (%) | median error (%) | surrogate at N 16384 (us a state-point) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 6 | 0.97 | 0.45 | 0.25 | 15.4 | 341 | -0.251 | 0.061 | 1.72 |
| sg13g2_dfrbp_1 | 12 | 0.95 | 0.22 | 0.42 | 15.4 | 145 | -0.245 | 0.065 | 1.68 |
| sg13g2_sdfbbp_1 | 80 | 1.04 | 0.28 | 0.59 | 15.6 | 90 | -0.246 | 0.058 | 5.03 |

Slope of log time against log states, over the cells:

| method | N | slope against states |
|---|---|---|
| direct | 4 | 1.38 |
| direct | 16 | 1.46 |
| direct | 64 | 1.47 |
| surrogate | 4 | 0.90 |
| surrogate | 16 | 0.91 |
| surrogate | 64 | 0.78 |
| surrogate | 1024 | 1.35 |
| surrogate | 16384 | 1.45 |

## The surrogate on the dense grid

The target is 10 us of CPU a state-point at N = 16384.

The last column names the 3 functions that took most of one more solve, run under Python's profiler, with their own time and their share of that solve's.

| cell | us a state-point | target | where the time goes |
|---|---|---|---|
| sg13g2_dlhq_1 | 1.72 | holds | power_law_current (surrogate.py:203) 0.06 s (23 %); solve (_linalg.py:362) 0.03 s (14 %); solve (surrogate.py:349) 0.02 s (7 %) |
| sg13g2_dfrbp_1 | 1.68 | holds | power_law_current (surrogate.py:203) 0.11 s (22 %); solve (_linalg.py:362) 0.08 s (14 %); solve (surrogate.py:349) 0.05 s (9 %) |
| sg13g2_sdfbbp_1 | 5.03 | holds | power_law_current (surrogate.py:203) 2.38 s (30 %); solve (_linalg.py:362) 1.31 s (17 %); solve (surrogate.py:349) 0.80 s (10 %) |

![time against state-points, bench run 20261223T1850Z-f255c53](20261223T1850Z-f255c53-bench.png)
