# Benchmark 20261223T2020Z-df5c0f7

Bench run 20261223T2020Z-df5c0f7 times, on one core, direct ngspice sessions of every state against the surrogate at the same points, at mos_tt. Times are s of CPU. A direct time is that of the ngspice processes, settle reruns included, without the Python process that writes the deck, reads the output and samples ngspice's memory. A point grid of N points is a square V x T grid over {SUPPLY_RANGE[0]:g} to 1.65 V and -40 to 125 degC. Each surrogate time is the least of 3 solves and includes the look-up of the tables at the points. Peak memory is the resident set size of the ngspice process for direct runs and of the Python process for the surrogate.

## Device sweeps

The sweeps that the surrogate needs, run once for 3 cells: 8 geometries and 10 chains. They took 16.7 s of CPU (13.2 s in ngspice, 1.3 s fitting, 2.2 s finding the served range), with ngspice's peak at 17 MiB.

## Time per state-point

| cell | states | N | direct (s) | direct per state-point (ms) | surrogate (s) | surrogate per state-point (us) | ratio | worst error (%) | direct peak (MiB) | surrogate peak (MiB) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 6 | 4 | 1.68 | 69.9 | 0.0123 | 511.08 | 137 | -0.210 | 17 | 151 |
| sg13g2_dlhq_1 | 6 | 16 | 4.31 | 44.9 | 0.0130 | 135.32 | 332 | -0.207 | 17 | 151 |
| sg13g2_dlhq_1 | 6 | 64 | 23.90 | 62.2 | 0.0210 | 54.79 | 1 136 | -0.251 | 17 | 151 |
| sg13g2_dlhq_1 | 6 | 1024 | not run | not run | 0.0304 | 4.95 |  |  |  | 152 |
| sg13g2_dlhq_1 | 6 | 16384 | not run | not run | 0.1729 | 1.76 |  |  |  | 188 |
| sg13g2_dfrbp_1 | 12 | 4 | 6.75 | 140.6 | 0.0181 | 376.77 | 373 | -0.211 | 17 | 151 |
| sg13g2_dfrbp_1 | 12 | 16 | 20.77 | 108.2 | 0.0190 | 99.09 | 1 092 | -0.204 | 17 | 152 |
| sg13g2_dfrbp_1 | 12 | 64 | 84.41 | 109.9 | 0.0343 | 44.66 | 2 461 | -0.245 | 17 | 152 |
| sg13g2_dfrbp_1 | 12 | 1024 | not run | not run | 0.0546 | 4.44 |  |  |  | 153 |
| sg13g2_dfrbp_1 | 12 | 16384 | not run | not run | 0.3435 | 1.75 |  |  |  | 196 |
| sg13g2_sdfbbp_1 | 80 | 4 | 59.43 | 185.7 | 0.2079 | 649.56 | 286 | -0.211 | 19 | 154 |
| sg13g2_sdfbbp_1 | 80 | 16 | 243.74 | 190.4 | 0.1863 | 145.56 | 1 308 | -0.203 | 19 | 154 |
| sg13g2_sdfbbp_1 | 80 | 64 | 962.08 | 187.9 | 0.2598 | 50.75 | 3 703 | -0.246 | 21 | 154 |
| sg13g2_sdfbbp_1 | 80 | 1024 | not run | not run | 0.6196 | 7.56 |  |  |  | 161 |
| sg13g2_sdfbbp_1 | 80 | 16384 | not run | not run | 5.5753 | 4.25 |  |  |  | 285 |

## Growth, break-even and accuracy

Slopes are of log time against log N. The one-off cost is the sweeps and the cell's networks. The break-even count is the state-points at which that cost and the surrogate equal direct runs, at N = 64. The error is the surrogate against every direct point timed.

| cell | states | slope, direct, N 4 to 64 | slope, surrogate, N 4 to 64 | slope, surrogate, N 64 to 16384 | one-off (s) | break-even (state-points) | worst error (%) | median error (%) | surrogate at N 16384 (us a state-point) |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 6 | 0.96 | 0.19 | 0.38 | 16.8 | 270 | -0.251 | 0.061 | 1.76 |
| sg13g2_dfrbp_1 | 12 | 0.91 | 0.23 | 0.42 | 16.8 | 153 | -0.245 | 0.065 | 1.75 |
| sg13g2_sdfbbp_1 | 80 | 1.00 | 0.08 | 0.55 | 17.1 | 91 | -0.246 | 0.058 | 4.25 |

Slope of log time against log states, over the cells:

| method | N | slope against states |
|---|---|---|
| direct | 4 | 1.33 |
| direct | 16 | 1.50 |
| direct | 64 | 1.40 |
| surrogate | 4 | 1.13 |
| surrogate | 16 | 1.07 |
| surrogate | 64 | 0.99 |
| surrogate | 1024 | 1.19 |
| surrogate | 16384 | 1.37 |

## The surrogate on the dense grid

The target is 10 us of CPU a state-point at N = 16384.

The last column names the 3 functions that took most of one more solve, run under Python's profiler, with their own time and their share of that solve's.

| cell | us a state-point | target | where the time goes |
|---|---|---|---|
| sg13g2_dlhq_1 | 1.76 | holds | power_law_current (surrogate.py:203) 0.05 s (21 %); solve (_linalg.py:362) 0.04 s (14 %); solve (surrogate.py:349) 0.02 s (8 %) |
| sg13g2_dfrbp_1 | 1.75 | holds | power_law_current (surrogate.py:203) 0.11 s (22 %); solve (_linalg.py:362) 0.08 s (15 %); solve (surrogate.py:349) 0.04 s (8 %) |
| sg13g2_sdfbbp_1 | 4.25 | holds | power_law_current (surrogate.py:203) 2.35 s (30 %); solve (_linalg.py:362) 1.47 s (19 %); solve (surrogate.py:349) 0.73 s (9 %) |

![time against state-points, bench run 20261223T2020Z-df5c0f7](20261223T2020Z-df5c0f7-bench.png)
