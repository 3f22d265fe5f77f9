# Benchmark 20261224T1515Z-2dcdefe

Bench run 20261224T1515Z-2dcdefe times, on one core, direct ngspice sessions of every state against the surrogate at the same points, at mos_tt. Times are s of CPU. A direct time is that of the ngspice processes, settle reruns included, without the Python process that writes the deck, reads the output and samples ngspice's memory. A point grid of N points is a square V x T grid over 1.08 to 1.65 V and -40 to 125 degC. Each surrogate time is the least of 3 solves and includes the look-up of the tables at the points. Peak memory is the resident set size of the ngspice process for direct runs and of the Python process for the surrogate.

## Device sweeps

The sweeps that the surrogate needs, run once for 3 cells: 8 geometries and 10 chains. They took 15.3 s of CPU (11.5 s in ngspice, 1.2 s fitting, 2.5 s finding the served range), with ngspice's peak at 17 MiB.

## Time per state-point

| cell | states | N | direct (s) | direct per state-point (ms) | surrogate (s) | surrogate per state-point (us) | ratio | worst error (%) | direct peak (MiB) | surrogate peak (MiB) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 6 | 4 | 0.86 | 35.8 | 0.0122 | 507.91 | 70 | -0.210 | 17 | 151 |
| sg13g2_dlhq_1 | 6 | 16 | 3.81 | 39.7 | 0.0129 | 134.21 | 296 | -0.207 | 17 | 151 |
| sg13g2_dlhq_1 | 6 | 64 | 11.57 | 30.1 | 0.0214 | 55.75 | 540 | -0.251 | 17 | 152 |
| sg13g2_dlhq_1 | 6 | 1024 | not run | not run | 0.0298 | 4.85 |  |  |  | 152 |
| sg13g2_dlhq_1 | 6 | 16384 | not run | not run | 0.1793 | 1.82 |  |  |  | 188 |
| sg13g2_dfrbp_1 | 12 | 4 | 3.73 | 77.8 | 0.0322 | 670.40 | 116 | -0.211 | 17 | 152 |
| sg13g2_dfrbp_1 | 12 | 16 | 16.42 | 85.5 | 0.0343 | 178.57 | 479 | -0.204 | 17 | 152 |
| sg13g2_dfrbp_1 | 12 | 64 | 82.68 | 107.7 | 0.0362 | 47.09 | 2 286 | -0.245 | 17 | 152 |
| sg13g2_dfrbp_1 | 12 | 1024 | not run | not run | 0.0602 | 4.90 |  |  |  | 153 |
| sg13g2_dfrbp_1 | 12 | 16384 | not run | not run | 0.3723 | 1.89 |  |  |  | 196 |
| sg13g2_sdfbbp_1 | 80 | 4 | 41.34 | 129.2 | 0.1250 | 390.77 | 331 | -0.211 | 19 | 154 |
| sg13g2_sdfbbp_1 | 80 | 16 | 177.08 | 138.3 | 0.2158 | 168.63 | 820 | -0.203 | 20 | 154 |
| sg13g2_sdfbbp_1 | 80 | 64 | 761.47 | 148.7 | 0.3371 | 65.84 | 2 259 | -0.246 | 22 | 154 |
| sg13g2_sdfbbp_1 | 80 | 1024 | not run | not run | 0.7865 | 9.60 |  |  |  | 161 |
| sg13g2_sdfbbp_1 | 80 | 16384 | not run | not run | 7.0871 | 5.41 |  |  |  | 279 |

## Growth, break-even and accuracy

Slopes are of log time against log N. The one-off cost is the sweeps and the cell's networks. The break-even count is the state-points at which that cost and the surrogate equal direct runs, at N = 64. The error is the surrogate against every direct point timed.

| cell | states | slope, direct, N 4 to 64 | slope, surrogate, N 4 to 64 | slope, surrogate, N 64 to 16384 | one-off (s) | break-even (state-points) | worst error (%) | median error (%) | surrogate at N 16384 (us a state-point) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 6 | 0.94 | 0.20 | 0.38 | 15.3 | 509 | -0.251 | 0.061 | 1.82 |
| sg13g2_dfrbp_1 | 12 | 1.12 | 0.04 | 0.42 | 15.3 | 143 | -0.245 | 0.065 | 1.89 |
| sg13g2_sdfbbp_1 | 80 | 1.05 | 0.36 | 0.55 | 15.6 | 106 | -0.246 | 0.058 | 5.41 |

Slope of log time against log states, over the cells:

| method | N | slope against states |
|---|---|---|
| direct | 4 | 1.45 |
| direct | 16 | 1.43 |
| direct | 64 | 1.52 |
| surrogate | 4 | 0.86 |
| surrogate | 16 | 1.06 |
| surrogate | 64 | 1.09 |
| surrogate | 1024 | 1.28 |
| surrogate | 16384 | 1.45 |

## The surrogate on the dense grid

The target is 10 us of CPU a state-point at N = 16384.

The last column names the 3 functions that took most of one more solve, run under Python's profiler, with their own time and their share of that solve's.

| cell | us a state-point | target | where the time goes |
|---|---|---|---|
| sg13g2_dlhq_1 | 1.82 | holds | power_law_current (surrogate.py:203) 0.06 s (21 %); solve (_linalg.py:362) 0.04 s (14 %); solve (surrogate.py:349) 0.02 s (8 %) |
| sg13g2_dfrbp_1 | 1.89 | holds | power_law_current (surrogate.py:203) 0.13 s (22 %); solve (_linalg.py:362) 0.08 s (15 %); solve (surrogate.py:349) 0.05 s (9 %) |
| sg13g2_sdfbbp_1 | 5.41 | holds | power_law_current (surrogate.py:203) 3.03 s (31 %); solve (_linalg.py:362) 2.03 s (20 %); follower_current (surrogate.py:211) 0.95 s (10 %) |

![time against state-points, bench run 20261224T1515Z-2dcdefe](20261224T1515Z-2dcdefe-bench.png)
