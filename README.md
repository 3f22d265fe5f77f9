# Culm

Culm writes state-dependent leakage models of IHP SG13G2 sequential cells and of the input pad
of its IO library as Liberty files that OpenSTA and Yosys read. You use them to check a
design's leakage budget over supply and temperature. Every value in a written library comes
from this project's own ngspice 45 runs on the kit's PSP 103 models. No table is copied from
the kit's shipped libraries.

## Design

A cell's leakage depends on its state: the level of every input pin and the stored bit. For each
state, a reference run brings the cell's transistors into that state with a short write
transient in ngspice, lets the internal nodes settle, and measures the static power delivered by
all sources. That is the
supply times its current plus each driven input's voltage times its current. The library gives
each state as one `leakage_power` group, with `related_pg_pin : VDD`.

The stored bit IQ is free while nothing sets it. Clear sets it to 0, preset sets it to 1, and an
open latch sets it to its data. With clear and preset both active, IQ is the group's
`clear_preset_var1`. Where the bit is set, it drops out of the state.

| cell | kind | Liberty group | the bit is set | states |
|---|---|---|---|---|
| sg13g2_dfrbp_1, sg13g2_dfrbp_2 | flip-flop | `ff`, clocked_on `CLK`, next_state `D`, clear `!RESET_B` | to 0 while RESET_B is low | 12 |
| sg13g2_dlhq_1 | latch, open while GATE is high | `latch`, enable `GATE`, data_in `D` | to D while GATE is high | 6 |
| sg13g2_dllrq_1 | latch, open while GATE_N is low | `latch`, enable `!GATE_N`, data_in `D`, clear `!RESET_B` | to 0 while RESET_B is low, else to D while GATE_N is low | 10 |
| sg13g2_slgcp_1 | integrated clock gate, GCLK = CLK & IQ | `latch`, enable `!CLK`, data_in `GATE \| SCE` | to GATE \| SCE while CLK is low | 12 |
| sg13g2_sdfbbp_1 | scan flip-flop with set and reset | `ff`, clocked_on `CLK`, next_state `(SCE & SCD) \| (!SCE & D)`, clear `!RESET_B`, preset `!SET_B`, clear_preset_var1 `H`, clear_preset_var2 `L` | to 0 while only RESET_B is low, to 1 while SET_B is low | 80 |

A `when` string names the input pins and, where the stored bit is free, the bit through the
output that carries it. That is `Q` (function `IQ`) for the flip-flops and latches, and `GCLK`
for the clock gate, whose bit is free only while CLK is high, where GCLK equals IQ. Examples:
`"!CLK & D & RESET_B & Q"` and `"CLK & !GATE & !SCE & GCLK"`. Culm does not name `IQ` in a
when string, because OpenSTA 3.1's report_power counts both IQ states whenever the stored bit is
0. The when strings of a cell partition the space of its input pins and that output
completely, since OpenSTA charges any uncovered share at cell_leakage_power.

The clock gate carries `clock_gating_integrated_cell : "latch_posedge_precontrol"` and the
pin attributes `clock_gate_clock_pin` (CLK), `clock_gate_enable_pin` (GATE),
`clock_gate_test_pin` (SCE) and `clock_gate_out_pin` (GCLK). Without them Yosys's
`clockgate -liberty` selects no clock gate from the library.

The scan flip-flop sg13g2_sdfbbp_1 has an asynchronous clear and preset. Its `ff` group gives
the state with both active through `clear_preset_var1` and `clear_preset_var2`, and Culm takes
these from the transistors. In reference run 20261223T0007Z-26c35c3 at mos_tt, 1.2 V and 25 °C, all 16 states
with RESET_B and SET_B both low settled at Q = 1.2 V and Q_N = 54 nV. So IQ is H and IQN
is L. The kit's Verilog primitive `ihp_dff_sr_1` agrees, because its set wins over its reset.
Every reference run checks each output of these states against that, and the switch-level
resolver refuses a description that gives other values.

The library's units, operating conditions and cell_leakage_power rule come from the kit's own
shipped Liberty file of the same corner. The rule is inferred from the shipped cells that have
two or more leakage states (today it is the mean of the states).

Culm also writes a library at each skew corner of `cornerMOSlv.lib`, where a fast PMOS meets a
slow NMOS (mos_sf) or the reverse (mos_fs). The kit ships no Liberty file there. A skew library
takes its units, nom_* values and rule from the kit's typ_1p20V_25C file, and has its own
operating_conditions group named after the corner, with the typical file's process factor, 1.20 V
and 25 °C.

| library | process corner | V | T | header from |
|---|---|---|---|---|
| `culm_typ_1p20V_25C.lib` | mos_tt | 1.20 V | 25 °C | the kit's file of the corner |
| `culm_slow_1p08V_125C.lib` | mos_ss | 1.08 V | 125 °C | the kit's file of the corner |
| `culm_fast_1p32V_m40C.lib` | mos_ff | 1.32 V | -40 °C | the kit's file of the corner |
| `culm_typ_1p50V_25C.lib` | mos_tt | 1.50 V | 25 °C | the kit's file of the corner |
| `culm_slow_1p35V_125C.lib` | mos_ss | 1.35 V | 125 °C | the kit's file of the corner |
| `culm_fast_1p65V_m40C.lib` | mos_ff | 1.65 V | -40 °C | the kit's file of the corner |
| `culm_sf_1p20V_25C.lib` | mos_sf | 1.20 V | 25 °C | the kit's typ_1p20V_25C file |
| `culm_fs_1p20V_25C.lib` | mos_fs | 1.20 V | 25 °C | the kit's typ_1p20V_25C file |

### The surrogate

A full ngspice transient per state, supply and temperature is slow, so the library's values come
from a surrogate model solved in Python. It follows the switch-and-current-source model of the
talk "Ngspice: an Open Platform for Modeling and Simulation from Device to Board Level", section
"Static leakage in logic cells". Each transistor is a switch when on and a set of leakage
current sources when off. The direct runs are kept as the surrogate's reference.

For each state, the switch-level resolver replays the state's write sequence on the cell's
transistors. Nodes joined by conducting devices form groups. A group driven from a rail or an
input through devices that pass its level fully is strong. A group reached only through a device
of the wrong type (a PMOS passing VSS, an NMOS passing VDD) is weak, and sits a threshold off the
rail. A group that nothing drives is floating.

The DC network then has one element per leakage path, each a current that depends on the
voltage across it.

| element | where | measured in the sweep as |
|---|---|---|
| sub | channel of an off device between its rail and a node off it | `ids`, drain swept, gate, source and bulk on the rail |
| chain | a series chain of off devices through floating nodes, as one element; a link may hold devices in parallel | `ids` of the far link, far end swept |
| overlap | gate overlap of an off device, terminal to gate | `igd` of the off sweep |
| gidl | band-to-band current of an off device, terminal to bulk | `igidl` of the off sweep |
| junction | diffusion junction, terminal to bulk | `ijd` of the off sweep |
| gate | gate tunnelling of an on device into its channel | `ige`, gate swept, drain, source and bulk at 0 |
| weak | the device that passes a weak node its level | `ids` of a source follower, overdrive swept at every supply |

Each element but the weak link is I = A·V^B·e^(−C/V). The talk's form A·V^B alone leaves 77.6 %
on an NMOS's band-to-band current, 48.5 % on a PMOS's and 3.2 % on a PMOS channel over 1.0 to
1.8 V at mos_tt and 22.5 °C. With the factor e^(−C/V), the worst residuals are 0.09, 0.10 and
0.48 %. `tests/test_devices.py::test_talk_form_against_the_added_factor` measures and prints
these figures on every run. The weak link is
I = I0·e^(s·x + b·VDD)·(1 − e^(−x/v_T)), with x its overdrive. ln A, B and C are fitted with
lmfit on log residuals per device type, length, component, temperature and width, and kept in a
table on (T, ln W). The surrogate interpolates the table by a not-a-knot cubic spline in T and
linearly in ln W. Linear interpolation in T left -1.94 % on a junction current at the unseen
temperatures (QA run 20261222T1712Z-6c9bda7, mos_tt). The spline leaves at most +0.23 % over
mos_tt, mos_ss and mos_ff (QA run 20261222T1826Z-b1a3bf3). Outside -40 to 125 °C the surrogate
extends the last interval linearly and flags the point as extrapolated. A width outside the
table is refused. A length the table does not hold is swept on demand, never guessed.

The junction is one element, fitted on the drain's diffusion. With the factor e^(−C/V) its worst
fit residual is 0.02 % at mos_tt, mos_ss and mos_ff, so it is not split into diffusion and
band-to-band parts. A device whose source lies off the rail must have a source diffusion equal
to its drain's, or the surrogate stops with an error that names it.

The weak nodes are the unknowns of the network. Newton's method with the analytic Jacobian
solves their currents, vectorised over all (V, T) points at once. A solve that does not
converge, lands outside the rails or uses an element outside its fitted range is an error.
The state's power is the supply times the current that leaves the high rail and the high
inputs, as for the direct runs. A floating node that no chain covers, one that joins three or
more links or drives a gate, stops the surrogate with an error that names it. The element form
for such a node is not built yet (`part:floating-nodes`). No state of the six built cells has
such a node. In sg13g2_sdfbbp_1, net11 and net12 touch three channels, but two of them lie in
parallel, so each is the inner node of a chain whose far link holds two devices.

The solve is vectorised over elements as well as points. It looks up each table once per
distinct temperature and shares the result between the states of a cell. An element from VDD to
the low rail sees the supply in every state, so its current is taken once per grid, and Newton's
steps evaluate only the elements that touch a weak node. On a grid of many supplies, Newton
starts from a first solve at three supplies, interpolated in V. In the CI run of commit 8f018cc,
`make budget` solved its default grid of 1 301 520 state-points in 4.95 s of CPU, 3.80 µs a
state-point (budget run 20261223T0759Z-8f018cc). The cells took from 2.02 µs (sg13g2_slgcp_1 at
mos_ff) to 5.09 µs (sg13g2_sdfbbp_1 at mos_fs) a state-point. Row N4 of `doc/design_review.rst`
gives the figures before the change.

An off device whose channel lies between two nodes off its rail, bridged by an on device of its
own type, adds no channel element. Its source is the weak end, a weak level past its gate, so it
carries decades less than the on device beside it. In sg13g2_sdfbbp_1 with RESET_B and SET_B both
low, XN20 bridges XN18 and XN11 bridges XN9 in this way.

| sweep setting | value |
|---|---|
| fit temperatures | -40 to 122.5 °C in 12.5 °C steps, and 125 °C |
| drain and gate sweeps | 0 to 1.8 V in 50 mV steps |
| fit range | 0.85 to 1.7 V |
| follower sweep | overdrive 0 to 0.6 V in 10 mV steps, at supplies 1.0 to 1.8 V in 50 mV steps |
| follower fit | overdrive 0.08 to 0.32 V |
| solver options | gmin 1e-15 S, abstol 1e-16 A, reltol 1e-4, vntol 1e-9 |

### What this release builds

| item | built | source of the values |
|---|---|---|
| sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dlhq_1, sg13g2_dllrq_1, sg13g2_slgcp_1, sg13g2_sdfbbp_1 | yes | the surrogate, held against direct runs |
| kit corners typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C, typ_1p50V_25C, slow_1p35V_125C, fast_1p65V_m40C | yes | the surrogate at mos_tt, mos_ss and mos_ff |
| skew corners sf_1p20V_25C and fs_1p20V_25C | yes | the surrogate at mos_sf and mos_fs |
| input pin capacitance, rise and fall, at every written corner | yes | charge over swing from ngspice transients |
| `culm budget`, every state over supply, temperature and process corner | yes | the surrogate |
| the design check, OpenSTA's `report_power` on a mapped shift register against ngspice | yes | ngspice on the flattened transistor netlist |
| the input pad sg13g2_IOPadIn, per pg pin and the pad's own source, at the kit's six IO corners and two skew corners | yes | the surrogate with HV and diode elements, held against direct runs |
| the output, three-state and bidirectional pads | yes | the surrogate, with the capacitance of every input and of the three-state or bidirectional pad pin |

In QA run 20261223T0307Z-ab8b3c0, every state of the six built cells passed the accuracy gate
at all 28 unseen points at all five process corners (18480 items, worst -0.26 %). Every written
value lay within 0.18 % of its direct run at the eight written corners, and within 0.08 % at the
two skew corners.

| process corner | worst error at an unseen point | cell and state |
|---|---|---|
| mos_tt | -0.21 % | sg13g2_dllrq_1 `!D & !GATE_N & RESET_B`, 1.425 V, -34 °C |
| mos_ss | -0.19 % | sg13g2_slgcp_1 `CLK & !GATE & SCE & !GCLK`, 1.425 V, -34 °C |
| mos_ff | -0.24 % | sg13g2_dllrq_1 `!D & GATE_N & RESET_B & !Q`, 1.425 V, -34 °C |
| mos_sf | +0.23 % | sg13g2_slgcp_1 `CLK & GATE & !SCE & !GCLK`, 1.425 V, 91 °C |
| mos_fs | -0.26 % | sg13g2_sdfbbp_1 `!CLK & D & RESET_B & SCD & SCE & SET_B & Q`, 1.425 V, -34 °C |

Against the kit's shipped tables, the written values of the six cells at the six kit corners
make 384 pairs, with a median |error| of 3.06 % (QA run 20261223T0307Z-ab8b3c0). The median of
each cell and corner lies between 0.91 % and 6.88 %. The short report,
`reports/20261223T0307Z-ab8b3c0.md`, gives the table of each kit corner.

Everything not built, and every figure not met, stands as a row in `signoff/pending`.

## Set-up

You need Python 3.11 (`python3.11`), GNU make, patch, ngspice 45, Yosys 0.69, OpenSTA 3.1 (`sta`)
and the sign-off command `signoff` on your PATH. The kit `ihp-sg13g2` must lie under
`$PDK_ROOT`. On a fresh machine, two commands set everything up:

    apt-get install -y make patch     # the two packages the build needs beyond the tools
    make venv                         # .venv with numpy, scipy, lmfit, liberty-parser, pytest

## Use

One command builds the libraries, and one runs the tests:

    make           # device sweeps, reference and capacitance runs, per-cell Liberty, merged libraries
    make test      # unit tests, which read the built tree

`make` writes one library per written corner, `build/lib/culm_<corner>.lib`, and one IO library
per IO corner, `build/io/lib/culm_io_<corner>.lib`, and prints the path of each. Run it as `make -j$(nproc)` to share every core between the ngspice sessions. Long
sessions print how many points are done out of the points to run. Run `make`, `make qa` and
`make design` before `make test`. One test copies the built tree with the check sweeps that
`make qa` stores, plants a fault and checks that `make lib` and `make qa` start no ngspice
session, and the design check's tests read the mapped netlists. Then, as you need them:

| command | what it does |
|---|---|
| `make qa` | the accuracy gate at unseen points, and each written value against its direct run |
| `make io-qa` | the same for the pads, per source, with each term and the kit comparison |
| `signoff run signoff/culm.toml` | the project's sign-off (minutes, writes `build/signoff/culm/`) |
| `signoff run signoff/culm_io.toml` | the sign-off of the IO libraries (writes `build/signoff/culm_io/`) |
| `make pending-check` | reads `signoff/pending` and fails on an unknown key or an accuracy gate |
| `make budget` | every state's leakage over supply, temperature and process corner, from the surrogate |
| `make design` | maps the shift register with Yosys and holds OpenSTA's leakage against ngspice's |
| `make bench` | times the surrogate against direct ngspice runs on one core (20 to 25 minutes) |
| `make report` | writes `reports/<run>.md` from `build/` |
| `make lib SOURCE=direct` | writes the libraries from the direct runs in place of the surrogate |
| `make io-lib` | writes every IO library again from the built pad tables |
| `.ci/run` | what CI runs, from a fresh build |

### Culm's library beside the kit's

A design of real size mixes the kit's combinational cells with Culm's sequential ones. Read
the kit's library first and Culm's second in the same OpenSTA session:

    read_liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    read_liberty build/lib/culm_typ_1p20V_25C.lib

OpenSTA links each cell to the library read first and takes its power from the library read
last. In this order every cell links to the kit's library, so timing is the kit's, and the
cells that Culm also holds take their leakage from Culm. Culm writes no internal power, so
`report_power` gives those cells none. Take their internal power from a session with the
kit's library alone. OpenSTA warns as it reads Culm's library, once for each pin or arc that
the two libraries do not share:

| warning | what it means |
|---|---|
| 1110 | a pg pin of Culm's cell (VDD, VSS) is not in the kit's cell, which declares none |
| 1111 | a timing group of the kit's cell is not in Culm's cell, which carries no timing arcs |

Do not read Culm's library first. Then a cell held in one state takes the kit's leakage, and a
cell whose data pins are left free takes a weighted leakage that is neither library's value.
`tests/test_mixed_libraries.py` reads both orders on sg13g2_inv_1 driving sg13g2_dfrbp_1 at
typ_1p20V_25C. It printed these figures at commit 3981d6d, on Culm's library of write run
20261224T1048Z-ad931ab-dirty:

| flip-flop held in | Culm's alone | kit's alone | kit's first | Culm's first |
|---|---|---|---|---|
| `!CLK & D & RESET_B & Q` | 586.32 pW | 630.51 pW | 586.32 pW | 630.51 pW |
| CLK at 0 and RESET_B at 1 by case analysis | 509.28 pW | 567.01 pW | 509.28 pW | 542.53 pW |

### The leakage budget

`culm budget` gives every state's leakage over a grid of supplies and temperatures at each
process corner. It solves the surrogate on the device tables that `make` built, and
characterises a geometry only when a cell needs one the tables lack. It prints which tables and
which sweep run it used. `make budget` runs it for the six cells at the defaults, and passes
`BUDGET` on as options.

    make budget BUDGET="--limit 5nW --csv build/budget.csv --plot build/budget.png"
    .venv/bin/culm budget sg13g2_dfrbp_1 --process tt ss --vdd 1.1:1.3:0.05 --temp -40:125:15

| option | default | meaning |
|---|---|---|
| cells | the six built cells | cells to budget, by full name |
| `--process` | `tt ss ff sf fs` | process corners |
| `--vdd` | `1.08:1.65:0.01` | supplies in V, as start:stop:step with the stop included, or one value |
| `--temp` | `-40:125:5` | temperatures in °C, in the same form |
| `--limit` | none | a power with its unit (fW, pW, nW, uW, mW or W), such as `5nW` |
| `--csv` | none | writes every state at every point to this file |
| `--plot` | none | writes heat maps of the worst state to this PNG file |

A grid holds at most 20 000 points, supplies times temperatures.

For each cell and process corner, the command prints the worst state's leakage over V × T in
the library's unit. Each value carries a letter, and the legend below the table gives each
letter's `when` string. A grid larger than 12 temperatures by 8 supplies is shown at 12 and 8
values spread over it, both ends included. The CSV holds every point. A temperature outside
-40 to 125 °C is marked `*` in the table, `yes` in the CSV's `extrapolated` column and
`(extrapolated)` in a limit line. The last line of each table names the greatest value of the
grid, with its point and state.

In the CI run of commit 8f018cc, `make budget` (budget run 20261223T0759Z-8f018cc) printed this
table for sg13g2_dfrbp_1 at mos_tt.

    sg13g2_dfrbp_1 at mos_tt: worst state's leakage in pW (23664 state-points in 0.07 s of CPU, 2.93 us each)
      (12 of 34 temperatures and 8 of 58 supplies shown; --csv writes every point)
      degC \ V          1.080         1.160         1.240         1.320         1.410         1.490         1.570         1.650
          -40         90.11 b       137.2 b       207.1 b         310 b       483.1 b       710.5 b        1037 b        1504 b
          -25         110.9 b       165.3 b       245.7 b       363.7 b       561.8 b       822.1 b        1196 b        1731 b
          -10         147.1 b       211.5 b       305.4 b       441.9 b       669.9 b       968.5 b        1397 b        2008 b
            5         215.8 b       295.1 b       408.1 b       569.8 b       836.2 b        1182 b        1676 b        2378 b
           20           354 a       455.3 a         596 b       794.8 b        1115 b        1524 b        2102 b        2918 b
           35         629.9 a       776.3 a         967 a        1220 a        1610 a        2105 b        2798 b        3763 b
           50          1154 a        1380 a        1662 a        2019 a        2546 a        3173 a        4012 a        5152 b
           65          2119 a        2488 a        2928 a        3462 a        4217 a        5077 a        6188 a        7647 a
           80          3848 a        4463 a        5175 a        6010 a        7143 a        8384 a        9926 a   1.188e+04 a
           95          6866 a        7900 a        9072 a   1.041e+04 a   1.217e+04 a   1.403e+04 a   1.626e+04 a     1.9e+04 a
          110     1.202e+04 a   1.375e+04 a   1.569e+04 a   1.787e+04 a   2.065e+04 a   2.352e+04 a   2.686e+04 a   3.082e+04 a
          125     2.065e+04 a   2.355e+04 a   2.675e+04 a   3.028e+04 a   3.474e+04 a   3.922e+04 a   4.432e+04 a   5.021e+04 a
      a: !CLK & !D & RESET_B & Q
      b: CLK & D & RESET_B & Q
      greatest: 5.021e+04 pW at 1.65 V, 125 degC, !CLK & !D & RESET_B & Q

| CSV column | holds |
|---|---|
| `cell`, `process`, `when` | the cell, the process corner (tt, ss, ff, sf or fs) and the state's `when` string |
| `supply_V`, `temperature_degC` | the point |
| `leakage_pW` | the state's leakage, in the library's unit (the column name carries it) |
| `extrapolated` | `yes` outside -40 to 125 °C, else `no` |

The PNG has one row per cell and one panel per process corner. Each panel is a heat map of the
worst state's leakage on a log colour scale shared along the row, with contour lines at each
decade and at three times each decade. Extrapolated temperatures are hatched.

With `--limit`, the command lists every cell, process corner, state, supply and temperature
whose leakage lies over the limit, and exits with status 1 when there is one. A garbled range,
limit, cell or process corner fails with status 2 and a message that quotes it. A cell with no
description under `cells/` is not built, and the command names it.

The surrogate serves a supply only where every element of every state stays inside its fit.
When `culm sweep` builds a process corner's tables, it scans every state of the six cells in
10 mV steps over -55 to 150 °C in 5 °C steps, refines each end of the served range to 1 mV and
keeps the range in the tables, with the rule it was found by. The scan runs from 1.0 V, the
lowest supply of the follower fit, to 1.7 V, the top of the fit range. A junction that faces a
weak node sees the supply less the node's distance from its rail, and must see at least 0.85 V,
the bottom of the fit range. So the lowest served supply lies above 1.0 V, and furthest above it
at mos_ss. `culm budget` refuses a supply or temperature outside the served range before any
solve, and the message gives the range. The default range of 1.08 to 1.65 V over -40 to 125 °C
is served at all five process corners, so no fit was widened for it.

You can add IO pads to a budget with `--pads`, beside cells or in their place, for example
`culm budget --pads sg13g2_IOPadIn --iovdd 3.0:3.6:0.05`. A pad budget spans the core supply,
the IO supply and the temperature. Without `--iovdd` it runs from 3.0 to 3.6 V in 50 mV steps.
The command serves only the range the pad device tables hold (0.85 to 1.7 V core, 2.9 to 3.7 V
IO, -40 to 125 °C) and refuses any point outside it before solving. The printed table gives the
worst state at each point for vdd, iovdd and the total. The CSV has one row per state and point,
with a column for each rail, each pin a source drives and the total. A pin that a state leaves
undriven has an empty cell. The plot shows the worst state's total over core supply and
temperature at the lowest, the nominal and the highest IO supply. With cells and pads together,
the pads' CSV and plot are written beside the cells' with `-pads` added to the name. Name cells
before `--pads`, because every name after it is read as a pad. `make budget` adds the ten pads,
and CI runs it with `--iovdd 3.0:3.6:0.3`.

The tables of the CI run of commit 8f018cc (sweep runs 20261223T0729Z-8f018cc and
20261223T0730Z-8f018cc) serve these supplies over -55 to 150 °C.

| process corner | served supplies |
|---|---|
| mos_tt | 1.037 to 1.700 V |
| mos_ss | 1.075 to 1.700 V |
| mos_ff | 1.034 to 1.700 V |
| mos_sf | 1.045 to 1.700 V |
| mos_fs | 1.048 to 1.700 V |

### Sign-off

`signoff` is a tool the project needs. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. It is
not a sign-off. Every release cell is in every library. In the CI run of commit 77102f0, liberty
(176 items), logic (72), arcs (344, with 160 pin capacitances), rebuilt (2) and the nine
faults passed, and the verdict was `SIGNOFF PASS`. `signoff/pending` still holds rows of parts
not yet built and of unmet figures, which are the project's own and which signoff does not
judge. No release is made while the list holds a row, whatever the verdict.

The sign-off configuration is `signoff/culm.toml`. It includes `signoff/culm.limits.toml`, a
locked copy of the specification's part (the kit, its six corners and the six release cells),
and adds only what follows the build: the library of each built corner, the two skew corners
with their process, supply and temperature, the planted faults and the committed samples.
signoff simulates the skew corners as it does the kit's, at mos_sf and mos_fs. Never edit the locked copy. `signoff run` compares it with the
specification's original where that lies beside the project. In a clone elsewhere, as CI makes,
the lock check has nothing to compare and says N/A.

The IO libraries have a configuration of their own, `signoff/culm_io.toml`: the eight IO
libraries, the IO supply on iovdd as a corner parameter, the pad driven between 0 and the IO
supply, the flat pad netlist that the pad decks run, and the committed IO sample. Its verdict
is `SIGNOFF OPEN`, not a sign-off. In signoff's run of commit 11fba97, liberty (56 items) and
arcs (24 leakage items) passed, but signoff's logic transient of sg13g2_IOPadIn had not
finished after 30 minutes at the six corners at 25 and 125 °C. That item stands in
`signoff/pending` as `culm_io:logic`, with a reason that starts with `tool:`.

The cause is signoff's own option line, `.option noinit klu method=gear reltol=1e-3
chgtol=1e-16 trtol=0.5 abstol=1.2e-09`, on the secondary protection's diode `xsecondprot xdn`
(a dantenna of 0.64 by 3.1 µm from iovss to the resistor's pad-side node). On a copy of
signoff's deck at typ_1p2V_3p3V_25C, run at commit ad931ab, the transient had not finished
after 60 s as written. It finished in under half a second with chgtol or trtol taken out, or
with both kept and that diode left out. A `[spice] options` line of the configuration is
written before signoff's own line, so it cannot override either. Culm's own check stands in:
every pad reference point checks `p2c` against the pad's function. The six time-outs alone
would take 90 minutes on CI's 2 cores, so CI runs every check of `signoff/culm_io.toml` but
logic, and its verdict there is `SIGNOFF PARTIAL`, which is not a sign-off either. To run the
whole configuration, allow about 30 minutes on 8 cores. The logic item of the nine output,
three-state and bidirectional pads has not been run pad by pad.

With the ten pads, signoff's run of the working tree of commit 1f65e33 passed arcs (80 items)
and left liberty open on the sixteen pad and corner pairs that `signoff/pending` lists as left
out. signoff notes that its own operating point loses the states of the nine new pads, so it
compares no leakage of theirs. The configuration sets `differs` for the pin capacitance, which
signoff then prints as not compared: its ramp transient of the pad stalls like its logic
transient, and on sg13g2_IOPadIn at typ_1p2V_3p3V_25C it had written no result after 3 minutes.
Culm's own tests stand in: the pad capacitance against a hand integral, against linear
capacitors and against a junction's transient charge, and the core inputs' against linear
capacitors, the whole pad and the quasi-static charge.

### CI

`.ci/run` builds afresh and must end within 50 minutes on 2 cores. In the CI run of commit
46054b2 it took 2410 s. `doc/developer.md` gives the time of each step and part of that run.

### Outputs

| output | path | committed |
|---|---|---|
| device tables with their fit residuals and served supply range | `build/devices/<process>.npz` | no |
| reference results, with internal net voltages | `build/ref/<cell>/<process>.json` | no |
| pin capacitance results, charges and capacitances | `build/cap/<cell>/<process>.json` | no |
| stored ngspice runs, by hash | `build/cache/ngspice/<hash>.json` | no |
| one Liberty file per corner and cell | `build/lib/<corner>/<cell>.lib` | no |
| one library per corner, merged | `build/lib/culm_<corner>.lib` | samples of typ_1p20V_25C and sf_1p20V_25C under `liberty/` |
| QA report and its summary | `build/qa/<run>/report.md`, `summary.json` | no |
| misses list and error histograms | `build/qa/<run>/misses.csv`, `hist_<cell>.png` | no; the text histograms go in the short report |
| short report of a run | `reports/<run>.md` | yes |
| mapped netlists of the design | `build/design/shift_register.v`, `.json`, and the same with `_tied` | no |
| design check report | `build/design/<run>/report.md` | its copy under `reports/` |
| budget table and plot | where `--csv` and `--plot` name them; CI writes `build/budget/` | no |
| benchmark report and plot | `reports/<run>-bench.md`, `.png`; CI's short run writes `build/bench/` | yes, `make bench`'s |
| benchmark timings | `build/bench/<run>/timings.json` | no |
| pad device tables, reference results and flat netlists | `build/io/devices/<process>.npz`, `build/io/ref/<pad>/<process>.json`, `build/io/netlist/<pad>.sp` | no |
| pad capacitance results, per pin and IO corner | `build/io/cap/<pad>/<process>.json` | no |
| one IO library per IO corner | `build/io/lib/culm_io_<corner>.lib` | a sample of typ_1p2V_3p3V_25C under `liberty/` |
| pad QA report | `build/io/qa/<run>/report.md` | its copy under `reports/<run>-io.md` |

`<run>` names a run by its UTC date and time and the short commit, for example
`20261222T1537Z-d146e78`. A tree with uncommitted changes adds `-dirty`. Every figure in the
documents names the run that made it.

### Reading the QA report

`make qa` runs four checks and prints one line per item. A state value passes when its error is
within max(5 % of the direct value, 5 pW). A model term passes when its error against its own
sweep is within 1 %. A cell passes the kit comparison at a kit corner when the median of its
pairs' |error| is at most 50 % over at least 3 pairs. The last line is `culm qa: PASS` or
`culm qa: FAIL`.

| check | items | a line gives |
|---|---|---|
| library against direct runs | each state at each written corner's own V and T | `pass` or `miss`, `<cell>/<corner>/<when>`, both values, the error |
| accuracy gate | each state at each unseen point at mos_tt, mos_ss, mos_ff, mos_sf and mos_fs, and at the extrapolated points | `pass`, `miss` or `report`, `<cell>/mos_<process>/<when> at <V>, <T>`, both values, the signed error |
| term allotments | each term at each process corner | `pass` or `miss allotment <term> at mos_<process>`, the worst error and its point |
| kit comparison | each shipped `leakage_power` group of each cell at each kit corner | `kit <cell>/<corner>: <when>`, the shipped and written values and the error, or a finding; then the cell's pairs, median and worst pair |

The unseen points are the supplies 1.125, 1.275, 1.425 and 1.575 V at -34, -9, 16, 41, 66, 91
and 116 °C (`qa/points.toml`). They share no voltage and no temperature with the fit. Two points
outside -40 to 125 °C are extrapolated, marked `report` and gated on nothing. They are 1.125 V at
-55 °C and 1.275 V at 150 °C, one at each end. QA run 20261222T2308Z-34ac0cf-dirty, on the
working tree before this release's first commit, ran all four unseen supplies at both ends. Its
report is not committed. Its
extrapolated error was largest at 1.125 V at -55 °C at every process corner (+1.88 % at mos_ff).
At 150 °C the error at 1.275 V lay within 0.03 percentage points of the largest at every process
corner, and was the largest at mos_ss (+7.70 %).

The terms are the elements of the surrogate. Each table is compared with its own sweep at the
unseen temperatures and supplies, half a step off the fit's voltages (`term` lines). The weak
links set a node's voltage rather than carry a leakage, so they are judged by the weak-node
figure. That is the surrogate's weak-node voltage against the settled transistor-level voltage,
times the sensitivity of the leakage the node feeds.

The run writes these files to `build/qa/<run>/`.

| file | holds |
|---|---|
| `report.md` | every line the run printed |
| `summary.json` | the figures that `make report` reads |
| `misses.csv` | one row per state and point past its bound, with its measured error; the header alone when there is none |
| `hist_<cell>.png` | the cell's signed error over every state and unseen point, 1 % bins, one colour per process corner |

The kit comparison reads the kit's shipped Liberty file of each kit corner in place. It
evaluates each shipped `when` on the project's states, with every output given by its function
(Q = IQ, Q_N = !IQ, GCLK = CLK & IQ). The parser takes the kit's operators as the kit mixes
them: `&` and `*` (and), `|` and `+` (or), `!` and a trailing `'` (not), and parentheses. A
`when` true on exactly one state pairs the shipped value with the written value of that state,
and the error is the written value less the shipped one, over the shipped one. A `when` true on
no state or on several, or one that does not parse, makes no pair and is printed as a finding.
For example, sg13g2_slgcp_1's `!GATE&SCE&!GCLK` holds with CLK low and with CLK high and the
stored bit 0, two states. The skew corners have no shipped file and are not compared.

The printed lines also give the worst-leaking state of each cell at each corner, with its written
and direct values, and the time of the surrogate against the direct runs.

A state miss that no row of `signoff/pending` lists fails the run and prints the row to commit,
for each library written from that process corner. A term past its allotment that no row lists
fails the same way. A listed cell or term that now passes fails as a stale row.

## Reference runs

One ngspice session per cell and process corner runs every state at every (V, T) point: the
unseen grid, its two extrapolated points and each written corner's own V and T. That makes 32
points at mos_tt, mos_ss and mos_ff, which each have two written corners, and 31 at mos_sf and
mos_fs, which have one. A session holds at most 4000 points. Each point is a
10 ms transient with the write sequence at its start. The run also prints every internal net's
voltage at the end, which the QA compares with the surrogate's weak nodes.

| setting | value |
|---|---|
| transient per point | 10 ms, maximum step 1 ms (a tenth of the transient at most), print step 1 ns |
| integration | gear, gmin 1e-15 S, abstol 1e-16 A |
| input edges | 20 ps |
| gap between input changes | 1 ns in the write, 100 ps in the final settling of the inputs |

The maximum step is the largest tried that moves no point by 1e-4 or more. Every session of the
six cells at the five process corners was run again at 1 ms and at 2 ms and compared with the
sessions of build run 20261224T0853Z-89316c7 at 0.1 ms. At 1 ms every point lay within 6.6e-5 of
its value, the settle rule held, and the same three points needed a rerun as before. At 2 ms one
point moved by 1.06e-4 and 13 needed a rerun. Without a maximum step, ngspice holds its steps
small and the session runs far longer. `tests/test_max_step.py` holds the point that moved most,
sg13g2_sdfbbp_1 `CLK & !D & RESET_B & !SCD & SCE & !SET_B` at mos_ss, 1.125 V and -55 °C,
against its value at 0.1 ms.

A point is settled when the static power at the end and at half the time differ by at most
0.1 % or 0.01 pW. A point that is not settled runs again with a transient ten times longer, at
most twice. A point that still does not settle is an error named by cell, state, corner, V and
T. `tests/test_settle.py` runs the slowest latch state, sg13g2_dllrq_1
`!D & !GATE_N & !RESET_B` at mos_ss, 1.08 V and -40 °C. It must settle at 10 ms, and a run
from a 5 µs transient must still fail after both reruns. Each output must end within 10 % of
the supply of its expected level, or the run fails. A
failed ngspice run, a missing result line or a line that does not parse is an error. No value
is ever defaulted.

Every ngspice session that Culm starts, of any deck, fails on a line of its `ngspice.log` that
reports an error or a point that did not converge. Such a point shows as a singular matrix, a
failed gmin or source stepping, or a fallback to a transient operating point
(`Note: Transient op started`). The error names the run folder and the line. A dynamic gmin
stepping that completes is a converged point and passes.

The write sequence for a state starts with the clock or enable inactive and clear active. A
preset starts inactive where the cell has a clear, and active where it has none. The sequence
releases clear or preset, sets every data pin to the bit, pulses the clock or opens and closes
the latch, then sets the remaining inputs to the state's levels one at a time, clock or
enable first and data last. The clock gate's data pins are GATE and SCE, and its latch opens
while CLK is low. The scan flip-flop's data pins are D, SCD and SCE, so a write of 1 sets all
three high and a write of 0 all three low.

### Stored ngspice runs

Every ngspice session that `make` and `make qa` start is stored in `build/cache/ngspice/` under
a SHA-256 hash of what its results depend on. That is the rendered deck with its vectors and
points, the result names read back, the files kept, the kit's model files, compiled device
models, cell netlist and `.spiceinit`, the ngspice executable with its version line and
`spinit`, the environment variables whose names start with SPICE or NGSPICE, and the patterns of
the log lines that fail a session. A session
whose hash is stored does not run again. Its values come from the store, and the reference results name the
run that made them. So a change of code that leaves every deck as it was, such as a planted
fault, starts no ngspice session. File times play no part. `make clean` removes the store.

## Pin capacitance

Each input pin's `capacitance`, `rise_capacitance` and `fall_capacitance` come from the project's
own ngspice runs, as charge over swing. One session per cell and process corner runs one
transient at each written corner of that process. The deck, `decks/pin_capacitance.sp`, places
one copy of the cell per input pin, each on its own sources, so that one pin's edges never
disturb another pin's measurement.

Each copy is written into the cell's held state by the reference runs' write sequence and held
for 10 ns. Then its pin makes an edge away from its held level, holds for 5 ns, and returns with
a second edge. A pin held at 1, such as RESET_B, falls first. The charge that the pin's source
delivers over each 5 ns window, less the window's end current times the window, over the
supply, is that edge's capacitance. `capacitance` is the mean of the rise and fall values. The
writer prints them in the header's `capacitive_load_unit` to 6 significant digits, and the
cell's comment names the run and the held state.

| setting | value |
|---|---|
| held state | storage closed (clock or enable inactive), clear and preset inactive, every other input 0, stored bit 0 |
| input edges | 100 ps, 0 to 100 % |
| hold before the first edge | 10 ns |
| window per edge | 5 ns from the edge's start |
| maximum step | 10 ps |
| settled window | the pin current's change over the last quarter of the window, times the window, is at most 1 % of the window's charge |
| transients per session | at most 8 |

A node that an edge leaves floating keeps leaking after the window, with a current that falls
off slowly, so the settle rule allows 1 % of the window's charge.

| cell | held state |
|---|---|
| sg13g2_dfrbp_1, sg13g2_dfrbp_2 | `!CLK & !D & RESET_B & !Q` |
| sg13g2_dlhq_1 | `!D & !GATE & !Q` |
| sg13g2_dllrq_1 | `!D & GATE_N & RESET_B & !Q` |
| sg13g2_slgcp_1 | `CLK & !GATE & !SCE & !GCLK` |
| sg13g2_sdfbbp_1 | `!CLK & !D & RESET_B & !SCD & !SCE & SET_B & !Q` |

The clock gate's latch is closed while CLK is high, so its held state has CLK high and its CLK
falls first. In sg13g2_sdfbbp_1 the fall of SET_B sets the stored bit, so its rise and fall
values differ more than any other pin's.

In the CI run of commit 8f018cc, the sessions at mos_tt (capacitance run 20261223T0746Z-8f018cc)
measured these values at typ_1p20V_25C.

| cell | pin | held at | rise (fF) | fall (fF) | capacitance (fF) |
|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | CLK | 0 | 3.702 | 3.718 | 3.710 |
| sg13g2_dfrbp_1 | D | 0 | 1.711 | 1.717 | 1.714 |
| sg13g2_dfrbp_1 | RESET_B | 1 | 3.796 | 3.796 | 3.796 |
| sg13g2_dfrbp_2 | CLK | 0 | 3.702 | 3.718 | 3.710 |
| sg13g2_dfrbp_2 | D | 0 | 1.711 | 1.717 | 1.714 |
| sg13g2_dfrbp_2 | RESET_B | 1 | 3.796 | 3.796 | 3.796 |
| sg13g2_dlhq_1 | D | 0 | 2.751 | 2.767 | 2.759 |
| sg13g2_dlhq_1 | GATE | 0 | 3.160 | 3.194 | 3.177 |
| sg13g2_dllrq_1 | D | 0 | 2.771 | 2.765 | 2.768 |
| sg13g2_dllrq_1 | GATE_N | 1 | 3.178 | 3.194 | 3.186 |
| sg13g2_dllrq_1 | RESET_B | 1 | 2.612 | 2.610 | 2.611 |
| sg13g2_slgcp_1 | CLK | 1 | 5.411 | 5.376 | 5.394 |
| sg13g2_slgcp_1 | GATE | 0 | 2.763 | 2.786 | 2.775 |
| sg13g2_slgcp_1 | SCE | 0 | 2.637 | 2.698 | 2.667 |
| sg13g2_sdfbbp_1 | CLK | 0 | 3.707 | 3.715 | 3.711 |
| sg13g2_sdfbbp_1 | D | 0 | 2.133 | 2.134 | 2.134 |
| sg13g2_sdfbbp_1 | RESET_B | 1 | 2.120 | 2.124 | 2.122 |
| sg13g2_sdfbbp_1 | SCD | 0 | 1.584 | 1.538 | 1.561 |
| sg13g2_sdfbbp_1 | SCE | 0 | 3.378 | 3.461 | 3.420 |
| sg13g2_sdfbbp_1 | SET_B | 1 | 5.553 | 5.944 | 5.748 |

signoff's `arcs` check simulates each pin's charge over swing again and allows a factor of 1.35.
It is the accuracy check of these values, and the project does not repeat it. The fault
`cap_half_swing` writes every capacitance at twice its measured value, and the `arcs` check's
item of sg13g2_dfrbp_1's CLK at typ_1p20V_25C must fail on it. A three-state or bidirectional
pin would take its capacitance with the driver off. No release cell has one, and the writer
refuses such a pin.

## IO pads

Culm writes the kit's ten signal pads into a second family of libraries, one per IO corner. A
pad works on two supplies, the core supply on vdd and the IO supply on iovdd, and it holds the
kit's high-voltage devices. Each pad's description is `cells/io/<pad>.toml`. Culm flattens the
pad from the kit's `sg13g2_io.spi` through its hierarchy (the guard rings hold no device) and
checks its name against the IO library's cell list.

| pads | inputs | the pad pin | states |
|---|---|---|---|
| sg13g2_IOPadIn | `pad`, driven from outside | input, read through LevelDown to `p2c` | 2 |
| sg13g2_IOPadOut4mA, 16mA, 30mA | `c2p` | output, `function : "c2p"` | 2 |
| sg13g2_IOPadTriOut4mA, 16mA, 30mA | `c2p`, `c2p_en` | three-state output, `three_state : "!c2p_en"` | 6 |
| sg13g2_IOPadInOut4mA, 16mA, 30mA | `c2p`, `c2p_en` | `inout`, `three_state : "!c2p_en"`, read to `p2c` | 6 |

| pin | direction | swings to | ground | Liberty |
|---|---|---|---|---|
| `pad` | input, output or inout | iovdd | iovss | `is_pad : true`, the `pad` voltage groups |
| `c2p`, `c2p_en` | input, driven by a core cell | vdd | vss | `input_voltage : core` |
| `p2c` | output, function `pad` | vdd | vss | `output_voltage : core` |
| `vdd`, `iovdd` | power | | | `pg_pin`, `primary_power` |
| `vss`, `iovss` | ground | | | `pg_pin`, `primary_ground` |

With the driver on, the pad is an output of the network at the level of `c2p`. With `c2p_en`
low, the driver is off, the pad is a state variable, and an ideal source holds it at 0 or at
the IO supply. So a three-state or bidirectional pad has four states with the driver off and
two with it on, and their when strings name the pad only where its source drives it, for
example `!c2p_en & c2p & pad` and `c2p_en & c2p`. The writer checks each when against the pad's
`three_state` condition and refuses a library where they disagree.

| devices | where | element |
|---|---|---|
| 2 dantenna and 2 dpantenna, 27.78/1.26 µm, at the pad | ESD diodes DCNDiode and DCPDiode | reverse current |
| 1 dantenna, 1 dpantenna and 1 rppd, 1/2 µm | SecondaryProtection of LevelDown | as the ESD diodes; the resistor a short, its drop checked |
| HV NMOS 2.65/0.45 µm, HV PMOS 4.65/0.45 µm | LevelDown's input inverter | the gate sees the pad, up to the IO supply |
| HV NMOS 4.4/0.6 µm, 2, 8 or 15 fingers | Clamp_N2N2D, N8N8D, N15N15D | an output clamp, its gate from the level shifter |
| HV PMOS 6.66/0.6 µm, 4, 16 or 30 fingers | Clamp_P2N2D, P8N8D, P15N15D | an output clamp |
| dantenna and dpantenna, 0.48/0.64 µm | each clamp's gate | reverse current |
| HV NMOS 1.9/0.45 µm, HV PMOS 0.3 and 3.9/0.45 µm | sg13g2_LevelUp and LevelUpInv | the level shifters to the IO supply |
| LV devices 2.75 to 4.75/0.13 µm | LevelDown, LevelUp, and GateDecode's inverter, NAND and NOR | as in the core cells |

The 4 mA, 16 mA and 30 mA pads differ only in the count of clamp fingers. The decks write the
fingers that are alike and on the same four nets as one instance with their count as `m`,
taken from the netlist. Against one instance per finger, sg13g2_IOPadTriOut16mA's reference
run at mos_tt moved no source by more than 0.18 pW and no total by more than 0.044 %, and took
45 s in place of 73 s.

### Elements of the pad

Each state's network holds the same kinds of element as a core cell, with their currents
fitted as I = A·V^B·e^(−C/V) per temperature. The diodes are elements of their own, fitted on
their reverse current. With the pad high, the HV PMOS has its gate at the IO supply, above its
source and bulk on vdd. Its GIDL then depends on the gate-drain and the source-drain voltage
together, and Culm fits it as ln I = ln A + B·ln Vg − (C − E·Vs)/Vg + D·ln Vs. The HV devices
carry no gate current in the kit's models, and the overdriven PMOS's channel current is exactly
zero at most points of its sweep. A component with exact zeros in its fit range and nothing
above 1e-16 A at any temperature is kept as zero. Its power at 3.7 V is below 1e-4 of the
gate's 5 pW floor.

| fit range | elements |
|---|---|
| 0.85 to 1.7 V | every element across the core supply |
| 2.9 to 3.7 V | every element across the IO supply: the diodes and the on HV NMOS's gate |
| 2.9 to 3.7 V by 0.85 to 1.7 V | the overdriven HV PMOS, gate-drain by source-drain voltage |

An element whose voltage lies outside its fit range stops the model with an error. The pad's
device tables are swept in one session per process corner by `decks/pad_sweeps.sp`, which loads
the same corner name from `cornerMOSlv.lib` and `cornerMOShv.lib`, and the diodes from
`diodes.lib`. The diode sweep starts at 1 V, below the IO fit range, because the clamps' small
dantenna steps from 4 fA at 0.05 V to 0.3 nA at 0.15 V at 110 °C and its operating point at 0 and
0.1 V fails every stepping there.

GateDecode's NAND and NOR put two core transistors in series. Where the node between them is
held by no source, the pair is a stack: one element from its far end to its rail end, with the
gate current of each device that is on. An on NMOS passes vdd only a threshold short, so a node
it reaches that way belongs to a stack too. `decks/pad_stacks.sp` sweeps each stack's far end
over the core range in a session of its own with KLU, since the default solver fails the
operating point of a PMOS stack whose top device is on at -40 °C. A net held by no source that
joins other than two channels of one type, or drives a gate, stops the model with an error.

The rppd resistor's body terminal `sub!` is a local node that nothing drives. Left floating, the
operating point is singular and falls back to a wrong solution, so the pad decks tie it to
iovss. The pad decks run with gmin 1e-22 S, because gmin takes a share of a diode's attoampere
current. Each of a dpantenna's three diode elements takes its own gmin, so at 1e-20 S gmin adds
3.7 % to an ESD dpantenna's 2.7 aA at 3.3 V and 25 °C (by hand). A test measures the move when
gmin falls from 1e-22 to 1e-23 S: 0.033 %.

Each pad's description sets the abstol of its reference decks from the least current it must
resolve.

| pads | abstol | why |
|---|---|---|
| sg13g2_IOPadIn | 1e-18 A | a diode's attoampere current matters to the pad's power |
| the 4 mA and 16 mA pads | 1e-15 A | 0.07 % of the 1.4 pA that carries the gate's 5 pW floor at 3.6 V; sg13g2_IOPadTriOut16mA fails its gmin stepping at 1e-16 A at mos_ss |
| the 30 mA pads | 1e-14 A | 0.7 % of that current; their transient's operating point fails its gmin stepping at 1e-16 A at mos_tt |

Each reference run repeats its last point at an abstol ten times lower. A state whose total
moves by more than the settle rule there is a miss.

### Reference runs of a pad

A reference point of a pad is the operating point of its final inputs. A 10 ms transient hold
from it checks each state at the points of the process's written corners and at the coldest
unseen temperature, -34 °C, where the leakage is least and settles slowest. The other points
take the operating point alone, since the holds cost as much again as their operating points.
The hold's power at its end must agree with the operating point and with its own value at half
time, each by the settle rule (0.1 % or 0.01 pW). A hold stops after 2000 time points, and one
that stops short of its end is a miss by name. A hold that ends but disagrees runs again ten
times longer, at most twice, and one that still fails is a miss by name, with no value. The run
also checks every output the pad drives (`pad` with its driver on, and `p2c`) against its
function within 10 % of its swing, and the power lost in the rppd resistor, which the network
takes as a short, against the settle rule. A pad's states run in one session per set of driven
pins, so a three-state pad runs two.

The rppd resistor's model prints `WARNING: V(i1,c) voltage is greater than specified by vmax`
while the operating point of a bidirectional pad with its driver on tries its first Newton
steps. The reader counts these warnings, reports them, and accepts the run, because every
resistor of every point then passes the short check. Any other warning line is an error of
the run.

The reference runs cover 4 core supplies (1.125 to 1.575 V), 3 IO supplies (3.075, 3.325 and
3.575 V, between the diodes' 50 mV sweep steps) and 7 temperatures, 84 unseen points, and the
point of each IO corner, at all five process corners.

### Power by source

Each state's power is split by the source that delivers it: vdd, iovdd, each input pin's
source and the pad's own source, which drives the pad from outside where no driver does. The
accuracy gate holds each source apart. In the library, the power of `c2p` and `c2p_en` is added
to the vdd group, because a core cell drives these pins from vdd. It flows through the gates of
GateDecode's 4 µm inverter, NAND and NOR. The library writes the vdd and iovdd parts as
`leakage_power` groups with `related_pg_pin`. The pad's source carries no pg pin, yet with the
pad high its ESD diode draws most of the state's power from it (4 475 pW at mos_tt, 1.2 V,
3.3 V, 25 °C against 204 pW on vdd, QA run 20261224T0016Z-11fba97). Culm writes it per state
in a group of its own, declared in the library header:

    culm_pad_source_power () {
      when : "pad";
      value : 4472.1936;
    }

OpenSTA 3.1 reads this group without a warning and leaves it out of `report_power`, so
`report_power` gives vdd plus iovdd, the chip's own supplies. A `leakage_power` group without
`related_pg_pin` would also read cleanly but would add the driver's power to the chip's. The
accuracy gate holds every source and the total.

The IO files carry no `cell_leakage_power`. Per pg pin, a cell holds one `leakage_power`
group without a `when`, the mean of that pin's states, and the header holds
`default_cell_leakage_power : 0`. Culm infers that rule from the kit's file of each corner and
writes the same form. A header that gives neither this form nor the core form is an error.

### IO libraries

| library | process corner | core | IO | T | header from |
|---|---|---|---|---|---|
| `culm_io_typ_1p2V_3p3V_25C.lib` | mos_tt | 1.2 V | 3.3 V | 25 °C | the kit's file of the corner |
| `culm_io_typ_1p5V_3p3V_25C.lib` | mos_tt | 1.5 V | 3.3 V | 25 °C | the kit's file of the corner |
| `culm_io_slow_1p08V_3p0V_125C.lib` | mos_ss | 1.08 V | 3.0 V | 125 °C | the kit's file of the corner |
| `culm_io_slow_1p35V_3p0V_125C.lib` | mos_ss | 1.35 V | 3.0 V | 125 °C | the kit's file of the corner |
| `culm_io_fast_1p32V_3p6V_m40C.lib` | mos_ff | 1.32 V | 3.6 V | -40 °C | the kit's file of the corner |
| `culm_io_fast_1p65V_3p6V_m40C.lib` | mos_ff | 1.65 V | 3.6 V | -40 °C | the kit's file of the corner |
| `culm_io_sf_1p2V_3p3V_25C.lib` | mos_sf | 1.2 V | 3.3 V | 25 °C | the kit's typ_1p2V_3p3V_25C file |
| `culm_io_fs_1p2V_3p3V_25C.lib` | mos_fs | 1.2 V | 3.3 V | 25 °C | the kit's typ_1p2V_3p3V_25C file |

`make` writes them to `build/io/lib/`, with the flat pad netlist that signoff simulates,
`build/io/netlist/sg13g2_IOPadIn.sp`.

The IO libraries carry no timing arcs, so OpenSTA carries no activity from the pad to `p2c`.
With the pad held at 1 by `set_power_activity`, OpenSTA 3.1 still gives `p2c` its default
input activity, a duty of 0.5, and passes that on to the core cells behind it. Set `p2c`
yourself to the level the pad holds:

    set_power_activity -input_port pad_in -duty 1 -density 0
    set_power_activity -pins u_pad/p2c -duty 1 -density 0

### Results of the pads

In pad QA run 20261224T2141Z-1f65e33-dirty (`culm pad-qa` on the working tree of commit
1f65e33), every source and the total of every state of the ten pads passed the accuracy gate,
max(5 %, 5 pW), at all 84 unseen points at all five process corners: 0 misses. The item nearest
its limit was sg13g2_IOPadTriOut4mA at mos_sf, `c2p_en & c2p`, the power of `c2p`, -4.95 % at
1.125 V, 3.075 V and 116 °C. Every written value lay within the gate of its direct run at the
eight IO corners (1056 items, 0 misses). The terms that miss their 1 % allotment against their
own sweeps stand in `signoff/pending`: the stacks (up to +20.1 %), the stacks' on gates (up to
-2.43 %) and the clamps' small dpantenna (+4.87 % on 0.3 fA).

The kit comparison pairs a shipped when only where it holds on exactly one of Culm's states,
and only on a rail that the pad's netlist connects to an element. The kit's when strings name
`p2c` as well, so `c2p_en&c2p&pad&!p2c` holds on no state and is a finding, as is a shipped 0.
sg13g2_IOPadOut4mA, sg13g2_IOPadOut16mA, sg13g2_IOPadTriOut4mA and sg13g2_IOPadTriOut16mA miss
the median limit of 50 % at the four typical and slow corners, so they are left out of those
libraries and stand in `signoff/pending` with their errors. For a pad left out of a library, take
its leakage at that corner from `culm budget --pads`, not from the kit's file, whose iovdd values
for these pads lie far below a direct run (table below). With the driver on and the pad high,
the ESD diode from iovss to the pad draws its reverse current from iovdd through the on PMOS
clamp. For sg13g2_IOPadOut4mA at typ_1p2V_3p3V_25C Culm writes 2989.645 pW on iovdd in `c2p`, where the kit ships 118.795 pW. The vdd groups agree within
about 2.5 %. This table gives every pair at typ_1p2V_3p3V_25C from pad QA run
20261224T2134Z-1f65e33-dirty, the run before the four pads were left out.

| pad | state | rail | kit (pW) | Culm (pW) | error |
|---|---|---|---|---|---|
| sg13g2_IOPadIn | `pad` | vdd | 209.155 | 203.949 | -2.49 % |
| sg13g2_IOPadIn | `!pad` | vdd | 306.047 | 300.928 | -1.67 % |
| sg13g2_IOPadOut4mA | `!c2p` | iovdd | 172.828 | 1510.779 | +774.15 % |
| sg13g2_IOPadOut4mA | `!c2p` | vdd | 413.228 | 407.329 | -1.43 % |
| sg13g2_IOPadOut4mA | `c2p` | iovdd | 118.795 | 2989.645 | +2416.64 % |
| sg13g2_IOPadOut4mA | `c2p` | vdd | 607.207 | 601.604 | -0.92 % |
| sg13g2_IOPadOut16mA | `!c2p` | iovdd | 438.841 | 1561.008 | +255.71 % |
| sg13g2_IOPadOut16mA | `!c2p` | vdd | 413.931 | 407.329 | -1.60 % |
| sg13g2_IOPadOut16mA | `c2p` | iovdd | 201.682 | 2990.861 | +1382.96 % |
| sg13g2_IOPadOut16mA | `c2p` | vdd | 607.193 | 601.604 | -0.92 % |
| sg13g2_IOPadOut30mA | `!c2p` | iovdd | 851.687 | 1619.608 | +90.16 % |
| sg13g2_IOPadOut30mA | `!c2p` | vdd | 413.269 | 407.329 | -1.44 % |
| sg13g2_IOPadOut30mA | `c2p` | iovdd | 406.782 | 2992.281 | +635.60 % |
| sg13g2_IOPadOut30mA | `c2p` | vdd | 607.122 | 601.604 | -0.91 % |
| sg13g2_IOPadTriOut4mA | `c2p_en & c2p` | iovdd | 62.715 | 2989.645 | +4667.06 % |
| sg13g2_IOPadTriOut4mA | `c2p_en & c2p` | vdd | 1755.430 | 1736.525 | -1.08 % |
| sg13g2_IOPadTriOut4mA | `c2p_en & !c2p` | iovdd | 117.701 | 1510.779 | +1183.57 % |
| sg13g2_IOPadTriOut4mA | `c2p_en & !c2p` | vdd | 1734.810 | 1715.858 | -1.09 % |
| sg13g2_IOPadTriOut16mA | `c2p_en & c2p` | iovdd | 262.209 | 2990.861 | +1040.64 % |
| sg13g2_IOPadTriOut16mA | `c2p_en & c2p` | vdd | 1755.200 | 1736.525 | -1.06 % |
| sg13g2_IOPadTriOut16mA | `c2p_en & !c2p` | iovdd | 479.337 | 1561.008 | +225.66 % |
| sg13g2_IOPadTriOut16mA | `c2p_en & !c2p` | vdd | 1734.570 | 1715.858 | -1.08 % |
| sg13g2_IOPadTriOut30mA | `c2p_en & c2p` | iovdd | 420.062 | 2992.281 | +612.34 % |
| sg13g2_IOPadTriOut30mA | `c2p_en & c2p` | vdd | 1755.530 | 1736.525 | -1.08 % |
| sg13g2_IOPadTriOut30mA | `c2p_en & !c2p` | iovdd | 864.978 | 1619.608 | +87.24 % |
| sg13g2_IOPadTriOut30mA | `c2p_en & !c2p` | vdd | 1735.070 | 1715.858 | -1.11 % |
| sg13g2_IOPadInOut4mA | `!c2p_en & !c2p & !pad` | iovdd | 189.750 | 22.446 | -88.17 % |
| sg13g2_IOPadInOut4mA | `!c2p_en & !c2p & !pad` | vdd | 1735.460 | 1714.950 | -1.18 % |
| sg13g2_IOPadInOut4mA | `!c2p_en & c2p & !pad` | iovdd | 189.499 | 22.446 | -88.16 % |
| sg13g2_IOPadInOut4mA | `!c2p_en & c2p & !pad` | vdd | 1889.620 | 1868.417 | -1.12 % |
| sg13g2_IOPadInOut4mA | `!c2p_en & !c2p & pad` | vdd | 1638.600 | 1617.971 | -1.26 % |
| sg13g2_IOPadInOut4mA | `!c2p_en & c2p & pad` | vdd | 1793.180 | 1771.438 | -1.21 % |
| sg13g2_IOPadInOut4mA | `c2p_en & c2p` | vdd | 1966.540 | 1940.474 | -1.33 % |
| sg13g2_IOPadInOut4mA | `c2p_en & !c2p` | iovdd | 187.530 | 1510.779 | +705.62 % |
| sg13g2_IOPadInOut4mA | `c2p_en & !c2p` | vdd | 2042.790 | 2016.786 | -1.27 % |
| sg13g2_IOPadInOut16mA | `!c2p_en & !c2p & !pad` | iovdd | 527.669 | 72.675 | -86.23 % |
| sg13g2_IOPadInOut16mA | `!c2p_en & !c2p & !pad` | vdd | 1735.070 | 1714.950 | -1.16 % |
| sg13g2_IOPadInOut16mA | `!c2p_en & c2p & !pad` | iovdd | 527.669 | 72.675 | -86.23 % |
| sg13g2_IOPadInOut16mA | `!c2p_en & c2p & !pad` | vdd | 1889.280 | 1868.417 | -1.10 % |
| sg13g2_IOPadInOut16mA | `!c2p_en & !c2p & pad` | iovdd | 4.740 | 5.703 | +20.30 % |
| sg13g2_IOPadInOut16mA | `!c2p_en & !c2p & pad` | vdd | 1637.780 | 1617.971 | -1.21 % |
| sg13g2_IOPadInOut16mA | `!c2p_en & c2p & pad` | iovdd | 4.740 | 5.703 | +20.30 % |
| sg13g2_IOPadInOut16mA | `!c2p_en & c2p & pad` | vdd | 1792.350 | 1771.438 | -1.17 % |
| sg13g2_IOPadInOut16mA | `c2p_en & c2p` | iovdd | 8.094 | 4481.555 | +55268.24 % |
| sg13g2_IOPadInOut16mA | `c2p_en & c2p` | vdd | 1965.720 | 1940.474 | -1.28 % |
| sg13g2_IOPadInOut16mA | `c2p_en & !c2p` | iovdd | 525.668 | 1561.008 | +196.96 % |
| sg13g2_IOPadInOut16mA | `c2p_en & !c2p` | vdd | 2042.390 | 2016.786 | -1.25 % |
| sg13g2_IOPadInOut30mA | `!c2p_en & !c2p & !pad` | iovdd | 825.168 | 131.275 | -84.09 % |
| sg13g2_IOPadInOut30mA | `!c2p_en & !c2p & !pad` | vdd | 1734.690 | 1714.950 | -1.14 % |
| sg13g2_IOPadInOut30mA | `!c2p_en & c2p & !pad` | iovdd | 825.168 | 131.275 | -84.09 % |
| sg13g2_IOPadInOut30mA | `!c2p_en & c2p & !pad` | vdd | 1888.820 | 1868.417 | -1.08 % |
| sg13g2_IOPadInOut30mA | `!c2p_en & !c2p & pad` | vdd | 1637.480 | 1617.971 | -1.19 % |
| sg13g2_IOPadInOut30mA | `!c2p_en & c2p & pad` | vdd | 1792.060 | 1771.438 | -1.15 % |
| sg13g2_IOPadInOut30mA | `c2p_en & c2p` | vdd | 1965.430 | 1940.474 | -1.27 % |
| sg13g2_IOPadInOut30mA | `c2p_en & !c2p` | iovdd | 823.195 | 1619.608 | +96.75 % |
| sg13g2_IOPadInOut30mA | `c2p_en & !c2p` | vdd | 2042.020 | 2016.786 | -1.24 % |

Culm measures the pad pin's capacitance with the driver off as charge over swing: it steps the
pad's source from 0 to the IO supply in 72 steps, takes the small-signal capacitance at 1 MHz at
each step, and integrates it. The leakage lies in the real part and drops out. 1 MHz and 100 kHz
differ by 0.03 % on sg13g2_IOPadIn. The output pads' pad pin is an output and carries none.

The inputs on the core supply, `c2p` and `c2p_en`, are measured by transient edges, as the
core cells' inputs are: a 100 ps rising edge and a 100 ps falling edge 5 ns apart, each edge's
charge over the core supply. Culm runs each on its input stage alone, the channel-connected
devices that its gates belong to and those that drive their other gates. The devices left out
touch the stage by their gates only, so no charge of the pin flows through them. With the whole
pad, the operating point fails a few millivolts below the level shifter's trip and the
transient stalls on the output clamps' gate diodes. The stages are small:

| pads | pin | stage | devices |
|---|---|---|---|
| sg13g2_IOPadOut4mA, 16mA, 30mA | `c2p` | the two level shifters of GateLevelUpInv | 12 |
| TriOut and InOut pads | `c2p` | the enable's inverter, the NOR and the NAND of GateDecode | 10 |
| TriOut and InOut pads | `c2p_en` | the enable's inverter and the NAND of GateDecode | 6 |

`c2p` is measured with `c2p_en` high, so that the driver follows it, and `c2p_en` with `c2p` low.
The tests compare the stage with the whole pad by small-signal capacitance at 0, 0.3, 0.9 and
1.2 V, within 0.1 %, and the edges of `c2p` of sg13g2_IOPadTriOut4mA with the quasi-static
charge of the same stage, within 2 %.

The values below come from the capacitance runs 20261225T0500Z-29f805a-dirty to
20261225T0503Z-29f805a-dirty (the working tree of commit 29f805a) at typ_1p2V_3p3V_25C. At the
kit's six IO corners, Culm's pad pins lie at 0.49 to 0.71 of the kit's and its core inputs at
0.99 to 1.24. The netlist holds the devices only, so the pad's own metal and bond pad are not in
it. The written library gives each pin's `capacitance`, the mean, with its `rise_capacitance` and
`fall_capacitance`, which are equal on the pad pin.

| pad | pin | Culm (pF) | rise (pF) | fall (pF) | kit (pF) | ratio |
|---|---|---|---|---|---|---|
| sg13g2_IOPadIn | `pad` | 0.1122 | 0.1122 | 0.1122 | 0.2207 | 0.509 |
| sg13g2_IOPadOut4mA | `c2p` | 0.0409 | 0.0412 | 0.0406 | 0.0392 | 1.043 |
| sg13g2_IOPadOut16mA | `c2p` | 0.0409 | 0.0412 | 0.0406 | 0.0392 | 1.043 |
| sg13g2_IOPadOut30mA | `c2p` | 0.0409 | 0.0412 | 0.0406 | 0.0392 | 1.043 |
| sg13g2_IOPadTriOut4mA | `c2p_en` | 0.0272 | 0.0267 | 0.0277 | 0.0259 | 1.049 |
| sg13g2_IOPadTriOut4mA | `c2p` | 0.0332 | 0.0336 | 0.0328 | 0.0274 | 1.210 |
| sg13g2_IOPadTriOut4mA | `pad` | 0.1101 | 0.1101 | 0.1101 | 0.1632 | 0.675 |
| sg13g2_IOPadTriOut16mA | `c2p_en` | 0.0272 | 0.0267 | 0.0277 | 0.0259 | 1.050 |
| sg13g2_IOPadTriOut16mA | `c2p` | 0.0332 | 0.0336 | 0.0328 | 0.0274 | 1.210 |
| sg13g2_IOPadTriOut16mA | `pad` | 0.1600 | 0.1600 | 0.1600 | 0.2411 | 0.664 |
| sg13g2_IOPadTriOut30mA | `c2p_en` | 0.0272 | 0.0267 | 0.0277 | 0.0259 | 1.050 |
| sg13g2_IOPadTriOut30mA | `c2p` | 0.0332 | 0.0336 | 0.0328 | 0.0274 | 1.210 |
| sg13g2_IOPadTriOut30mA | `pad` | 0.2181 | 0.2181 | 0.2181 | 0.3317 | 0.658 |
| sg13g2_IOPadInOut4mA | `c2p_en` | 0.0272 | 0.0267 | 0.0277 | 0.0253 | 1.077 |
| sg13g2_IOPadInOut4mA | `c2p` | 0.0332 | 0.0336 | 0.0328 | 0.0276 | 1.204 |
| sg13g2_IOPadInOut4mA | `pad` | 0.1288 | 0.1288 | 0.1288 | 0.1886 | 0.683 |
| sg13g2_IOPadInOut16mA | `c2p_en` | 0.0272 | 0.0267 | 0.0277 | 0.0253 | 1.077 |
| sg13g2_IOPadInOut16mA | `c2p` | 0.0332 | 0.0336 | 0.0328 | 0.0276 | 1.204 |
| sg13g2_IOPadInOut16mA | `pad` | 0.1786 | 0.1786 | 0.1786 | 0.2651 | 0.674 |
| sg13g2_IOPadInOut30mA | `c2p_en` | 0.0272 | 0.0267 | 0.0277 | 0.0253 | 1.077 |
| sg13g2_IOPadInOut30mA | `c2p` | 0.0332 | 0.0336 | 0.0328 | 0.0276 | 1.204 |
| sg13g2_IOPadInOut30mA | `pad` | 0.2368 | 0.2368 | 0.2368 | 0.3542 | 0.668 |

## The design check

The design check tells you whether the written libraries give a design's leakage in a real
flow. Yosys maps a small shift register with the written library, OpenSTA's `report_power`
gives its leakage in a fixed state, and ngspice simulates the same design at transistor level
in the same state. For every vector at typ_1p20V_25C and slow_1p35V_125C, the two totals must
agree within 10 % of the ngspice value, or `make design` fails. This is an accuracy gate, and it
never stands in `signoff/pending`.

### The design

`designs/shift_register.v` chains eight stages with an asynchronous clear. Two stages take the
one before through Q_N, so a pattern held in the chain is not uniform. A latch pair sits behind
the last stage, and two stages on an enable take a gated clock. Every control pin of every cell
comes from a port.

| port | direction | drives |
|---|---|---|
| `clk` | input | CLK of every stage and of the clock gate, GATE of `la_reg`, GATE_N of `lb_reg` |
| `rst_n` | input | RESET_B of every flip-flop and of `lb_reg` |
| `set_n` | input | SET_B of `u_s7` |
| `din` | input | D of `s0_reg` and of `g0_reg` |
| `en` | input | GATE of `clock_gate_0` |
| `scan_en` | input | SCE of `u_s7` and of `clock_gate_0` |
| `scan_in` | input | SCD of `u_s7` |
| `dout` | output | Q of `u_s7` |
| `gated_out` | output | Q of `g1_reg` |
| `latch_out` | output | Q of `lb_reg` |

| instance | cell | placed by | D or data |
|---|---|---|---|
| `s0_reg`, `s1_reg`, `s2_reg` | sg13g2_dfrbp_1 | `dfflibmap` | `din`, then the stage before |
| `u_s3` | sg13g2_dfrbp_1 | the Verilog | `s2` |
| `u_s4` | sg13g2_dfrbp_2 | the Verilog | Q_N of `u_s3` |
| `s5_reg`, `s6_reg` | sg13g2_dfrbp_1 | `dfflibmap` | Q_N of `u_s4`, then `s5` |
| `u_s7` | sg13g2_sdfbbp_1 | the Verilog | `s6`, or `scan_in` while `scan_en` is high |
| `la_reg` | sg13g2_dlhq_1 | `dfflibmap` | `dout`, open while `clk` is high |
| `lb_reg` | sg13g2_dllrq_1 | `dfflibmap` | `la`, open while `clk` is low |
| `clock_gate_0` | sg13g2_slgcp_1 | `clockgate` | `en`, or `scan_en` |
| `g0_reg`, `g1_reg` | sg13g2_dfrbp_1 | `dfflibmap` | `din`, then `g0`, on the gated clock |

The gated stages take `din`, not an ungated stage, because the gated clock rises after the
clock, and a gated stage that took an ungated one would race it.

`synth/map.ys` maps the design with `build/lib/culm_typ_1p20V_25C.lib`. Every written library
holds the same cells and pins, so one mapping serves every corner. The script runs `synth`,
names each register after the net it drives, then runs `clockgate -liberty` and
`dfflibmap -liberty`. `clockgate` always ties the clock gate's test pin SCE low, and OpenSTA
takes a tied pin at duty 0.5, so the script connects SCE to `scan_en`. It then fails if any `$_`
cell remains or any cell input is tied to a constant. It writes `build/design/shift_register.v`
for OpenSTA and `build/design/shift_register.json` for ngspice.

### The vectors

`designs/vectors.toml` gives the ports' levels at the start, with the clear active, and while a
pattern is clocked in. Each vector clocks its bits in through `din`, one a period of 10 ns,
then moves every input to its hold level, one every nanosecond, the clock first and `din` last.

| vector | bits clocked in | held | the registers hold |
|---|---|---|---|
| `ones` | `11101111` | `clk` low, `en` high | 1 in every register |
| `alternating` | `01000101` | `clk` low, `en` high | 1 and 0 in turn along the chain, from `s0_reg` |
| `clock_high` | `1101001110`, `en` low for the last two | `clk` high, `en` low, `scan_en` high | a mixed pattern, taken one stage further by the clock's rise |
| `cleared` | `10110010` | `rst_n` and `set_n` low | 0 in every flip-flop but `u_s7`, whose clear and preset are both active |

### How the check runs

For each vector, `culm design` does three things.

1. It simulates the mapped netlist at logic level, with each cell's function from
   `cells/<cell>.toml`, to find every instance's state at the hold. A flip-flop takes its data
   as it stood before its clock edge. Data that moves in the same step as the edge is a race,
   and so is a stored bit still unknown at the hold. Either fails the run.
2. It runs `decks/design_state.sp` in ngspice on the flattened transistor netlist. Each
   instance is the kit's subcircuit, with its ports in the order of its `.subckt` line, on a VDD
   source of its own, and each of its signal pins sits behind a 0 V ammeter. The inputs have the
   reference runs' 20 ps edges, the transient holds to 10 ms, and the settle rule is the
   reference runs' (see Reference runs). Every pin of every instance must end within 10 % of the
   supply of its level. The design's power is the sum over all sources, the instances' VDD
   sources, the input ports and any tied level. An instance's power is its VDD source's power
   plus each signal pin's voltage times the current into the pin, which is the definition of a
   state's leakage in the library. The instances' powers must add up to the design's within the
   settle rule's tolerance.
3. It runs `sta/leakage.tcl` in OpenSTA 3.1 on the library of the corner and the mapped netlist.
   The script sets each input port with `set_power_activity -input_port -duty 0|1 -density 0`
   and creates no clock. OpenSTA propagates D's level to a register's Q and takes a gated
   flip-flop's CLK at duty 0.5, so the script annotates each stored output (Q, Q_N, GCLK) and
   each gated-clock pin with `set_power_activity -pins` wherever OpenSTA's level differs from
   the vector's, and looks again until none differs. `culm design` then requires every pin of
   every instance at its vector's level with density 0, and reads the Leakage column of
   `report_power`'s Total row and of each instance's row.

`make design` writes `build/design/<run>/report.md`. For each corner it gives each vector's
totals and error, and for each vector a table of the instances.

| column | holds |
|---|---|
| state | the instance's state as a `when` string |
| library | the written `leakage_power` value of that state |
| OpenSTA | OpenSTA's leakage of the instance |
| ngspice VDD | the power of the instance's VDD source |
| ngspice | the instance's power, VDD and pins |
| OpenSTA against ngspice | the difference over the ngspice value |

### Results

In the CI run of commit 03ee30a (design run 20261223T1644Z-03ee30a), every vector passed at
both corners. The short report, `reports/20261223T1644Z-03ee30a.md`, gives every instance's
table.

| corner | vector | OpenSTA (pW) | ngspice (pW) | error | pins annotated |
|---|---|---|---|---|---|
| typ_1p20V_25C | `ones` | 7274.93 | 7272.28 | +0.04 % | 12 |
| typ_1p20V_25C | `alternating` | 7245.18 | 7242.89 | +0.03 % | 24 |
| typ_1p20V_25C | `clock_high` | 7008.38 | 7006.13 | +0.03 % | 17 |
| typ_1p20V_25C | `cleared` | 5844.09 | 5842.43 | +0.03 % | 24 |
| slow_1p35V_125C | `ones` | 56853.15 | 56790.72 | +0.11 % | 12 |
| slow_1p35V_125C | `alternating` | 57371.31 | 57313.70 | +0.10 % | 24 |
| slow_1p35V_125C | `clock_high` | 55071.36 | 55019.57 | +0.09 % | 17 |
| slow_1p35V_125C | `cleared` | 45152.93 | 45113.71 | +0.09 % | 24 |

In every vector OpenSTA gave each instance the written value of the state that the logic
simulation found, to the seven digits it prints. Each instance's OpenSTA leakage lay within
0.05 % of its ngspice power at typ_1p20V_25C and within +0.05 to +0.12 % at slow_1p35V_125C,
over 52 instance rows at each corner. The ngspice runs took 5.3 to 9.7 s each.

### The design with tied pins

A synthesis that has no clear or scan enable leaves RESET_B tied 1'b1 and SCE tied 0, and
OpenSTA 3.1 takes a tied pin at duty 0.5 without a warning. `synth/map_tied.ys` maps the same
design with the parameter `TIED_PINS` set, which ties RESET_B of every flip-flop and SCE of
`u_s7`, and leaves the clock gate's SCE as `clockgate` ties it. The second latch keeps its
clear on `rst_n`, because without one `dfflibmap` maps it to sg13g2_dlhq_1 behind an
inverter, and the library holds no inverter. `culm design` runs the same vectors on it. It lists
the duty OpenSTA gives each tied pin, and judges the other pins as for the design.

In the same run, the tied design's totals lay within 10 % at both corners, so no row stands in
`signoff/pending`. Each instance with a tied pin still reads off, most of all the flip-flops,
whose tied RESET_B OpenSTA weighs at duty 0.5.

| corner | worst vector | OpenSTA (pW) | ngspice (pW) | error | flip-flops with RESET_B tied | `clock_gate_0` | `u_s7` |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | `alternating` | 6599.64 | 7242.89 | -8.88 % | -12.77 to -2.68 % | -5.10 to +6.54 % | -3.76 to +0.71 % |
| slow_1p35V_125C | `alternating` | 52286.51 | 57313.70 | -8.77 % | -13.63 to -1.96 % | -4.72 to +20.01 % | -1.77 to +8.62 % |

The totals pass because the latches carry no tied pin and the instances' errors partly cancel.
A design of tied flip-flops alone would read as they do, up to 13.63 % low at slow_1p35V_125C.
Drive RESET_B and SCE from ports, or set each tied pin's level with `set_power_activity -pins`.

If the worst vector at a corner misses 10 %, that corner stands in `signoff/pending` as
`figure:tied-pins/<corner>` with its figure. `culm design` fails on a miss that no row lists
and on a listed corner that passes.

## Performance

The surrogate replaces one ngspice operating point per state, supply and temperature. `make
bench` measures what that buys you. In one run on one core, it times direct ngspice sessions of
every state against the surrogate at the same points, and the device sweeps that the surrogate
needs once. It also gives the surrogate's error at the points it timed, so that no speed is read
without its accuracy. The benchmark gates nothing.

### How the benchmark runs

`make bench` runs `culm bench` and passes `BENCH` on as options. It takes 20 to 25 minutes of
one core and keeps itself and every process it starts on the lowest core it may use. Start it
under `taskset -c N` to choose the core.

    make bench
    make bench BENCH="--direct 1 4 --dense 64 1024 --out-dir build/bench"

| option | default | meaning |
|---|---|---|
| `--cells` | sg13g2_dlhq_1 sg13g2_dfrbp_1 sg13g2_sdfbbp_1 | cells to time, at least two |
| `--process` | `tt` | process corner |
| `--direct` | `4 16 64` | points a state for both methods, at least two counts |
| `--dense` | `64 1024 16384` | points a state for the surrogate alone, at least two counts |
| `--out-dir` | `reports` | where the report and its plot go |

Each count N is a square grid of supplies by temperatures. The points lie at the middles of
equal parts of 1.08 to 1.65 V and -40 to 125 °C, so none of them falls on a fit temperature.

| measurement | how it is taken |
|---|---|
| direct | one ngspice session of every state at N points a cell, with the reference runs' settle and state checks and no stored runs |
| surrogate | the least of three solves of every state at N points, the table look-up included, in a fresh Python process |
| device sweeps | one ngspice session of every geometry and chain of the cells, then the fits and the served supply range |
| time | s of CPU: of the ngspice processes for direct runs, settle reruns included; of the Python process for the surrogate; of both for the sweeps |
| peak memory | the peak resident set size (VmHWM) of the ngspice process, sampled at each line it prints, and of the surrogate's Python process |
| error | the surrogate against the direct run at every point timed |
| one-off cost | the device sweeps and the cell's networks |
| break-even | the state-points at which the one-off cost and the surrogate equal direct runs, at the largest direct N |
| slope | of log time against log N per cell, and against log states over the cells at each N |

`culm bench` writes `reports/<run>-bench.md` and a plot of time against state-points per cell,
`reports/<run>-bench.png`. It keeps every timing in `build/bench/<run>/timings.json`. A run
fails on a crash and on any missing timing, peak or figure.

### Results

The committed report of bench run 20261224T1515Z-2dcdefe gives these figures. It ran at mos_tt
on one core of an eight-core machine, in about 21 minutes, while a CI run used two of the other
cores throughout and a second CI run two more for its last 13 minutes. Its direct sessions hold
each point with the reference runs' maximum step of 1 ms. The device sweeps for the three cells,
8 geometries and 10 chains, took 15.3 s of CPU, 11.5 s of it in ngspice, with ngspice's peak at
17 MiB.

| cell | states | N | direct (s) | direct a state-point (ms) | surrogate (s) | surrogate a state-point (µs) | ratio | worst error | peak, direct (MiB) | peak, surrogate (MiB) |
|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 6 | 4 | 0.86 | 35.8 | 0.0122 | 507.91 | 70 | -0.210 % | 17 | 151 |
| sg13g2_dlhq_1 | 6 | 16 | 3.81 | 39.7 | 0.0129 | 134.21 | 296 | -0.207 % | 17 | 151 |
| sg13g2_dlhq_1 | 6 | 64 | 11.57 | 30.1 | 0.0214 | 55.75 | 540 | -0.251 % | 17 | 152 |
| sg13g2_dlhq_1 | 6 | 1024 | | | 0.0298 | 4.85 | | | | 152 |
| sg13g2_dlhq_1 | 6 | 16384 | | | 0.1793 | 1.82 | | | | 188 |
| sg13g2_dfrbp_1 | 12 | 4 | 3.73 | 77.8 | 0.0322 | 670.40 | 116 | -0.211 % | 17 | 152 |
| sg13g2_dfrbp_1 | 12 | 16 | 16.42 | 85.5 | 0.0343 | 178.57 | 479 | -0.204 % | 17 | 152 |
| sg13g2_dfrbp_1 | 12 | 64 | 82.68 | 107.7 | 0.0362 | 47.09 | 2 286 | -0.245 % | 17 | 152 |
| sg13g2_dfrbp_1 | 12 | 1024 | | | 0.0602 | 4.90 | | | | 153 |
| sg13g2_dfrbp_1 | 12 | 16384 | | | 0.3723 | 1.89 | | | | 196 |
| sg13g2_sdfbbp_1 | 80 | 4 | 41.34 | 129.2 | 0.1250 | 390.77 | 331 | -0.211 % | 19 | 154 |
| sg13g2_sdfbbp_1 | 80 | 16 | 177.08 | 138.3 | 0.2158 | 168.63 | 820 | -0.203 % | 20 | 154 |
| sg13g2_sdfbbp_1 | 80 | 64 | 761.47 | 148.7 | 0.3371 | 65.84 | 2 259 | -0.246 % | 22 | 154 |
| sg13g2_sdfbbp_1 | 80 | 1024 | | | 0.7865 | 9.60 | | | | 161 |
| sg13g2_sdfbbp_1 | 80 | 16384 | | | 7.0871 | 5.41 | | | | 279 |

The ratio is the direct run's time a state-point over the surrogate's at the same N. The
direct runs stop at N = 64, where sg13g2_sdfbbp_1 already takes 761 s.

| cell | slope against N, direct, 4 to 64 | slope against N, surrogate, 4 to 64 | slope against N, surrogate, 64 to 16384 | one-off (s) | break-even (state-points) | worst error | median error |
|---|---|---|---|---|---|---|---|
| sg13g2_dlhq_1 | 0.94 | 0.20 | 0.38 | 15.3 | 509 | -0.251 % | 0.061 % |
| sg13g2_dfrbp_1 | 1.12 | 0.04 | 0.42 | 15.3 | 143 | -0.245 % | 0.065 % |
| sg13g2_sdfbbp_1 | 1.05 | 0.36 | 0.55 | 15.6 | 106 | -0.246 % | 0.058 % |

The errors are over every direct point that the run timed, 84 points a state. Against the
number of states over the three cells, the direct time grows with a slope of 1.43 to 1.52,
since a larger cell costs more a state-point. The surrogate's grows with 0.86 to 1.09 up to
N = 64, 1.28 at N = 1024 and 1.45 at N = 16384.

Read the figures as follows.

- A direct session costs about the same for each state-point whatever N, 30 to 40 ms for
  sg13g2_dlhq_1 and 129 to 149 ms for sg13g2_sdfbbp_1. Its time grows as N, and its peak memory
  stays at 17 to 22 MiB.
- The machine's speed varies with its load. Bench run 20261223T2020Z-df5c0f7, made with little
  else running but at the earlier maximum step of 0.1 ms, took 187.9 ms a state-point for
  sg13g2_sdfbbp_1 at N = 64, against 148.7 ms here. Read a direct time as this machine's on
  that day, to within some 40 %.
- Up to N = 64 the surrogate's time is mostly a fixed cost for each state, and it grows slowly
  with N.
- On the dense grid, N = 16384, the surrogate takes 1.82 to 5.41 µs a state-point, inside the
  target of 10 µs for all three cells. That is 16 000 (sg13g2_dlhq_1) to 57 000
  (sg13g2_dfrbp_1) times below the direct run's time a state-point at N = 64.
- The sweeps pay for themselves after 106 to 509 state-points, a little over one point a state
  for sg13g2_sdfbbp_1. The sweeps serve all three cells, so together they pay back sooner.

Python's profiler, on one more solve of the dense grid, puts most of the surrogate's time in the
power-law element currents (21 to 31 %), then in NumPy's linear solve of Newton's steps (14 to
20 %).

Two published results give figures for the same kind of work. "Efficient techniques for gate
leakage estimation" (ISLPED 2003, abstract) reports 500 to 50 000 times the speed of SPICE
within 5 % on ISCAS circuits. "Characterization of Fast, Accurate Leakage Power Models for IEEE
P2416" (ISQED 2019, abstract) reports over 15 000 times, with 1.8 % mean and 16.6 % worst error
over supply and temperature, on a four-gate circuit. Only their abstracts were read here, and
their circuits, SPICE runs and what they time differ from these. The surrogate's speed on the
dense grid lies in the top of the first range or past it, and past the second, at a worst error
of 0.25 %.

## Special cases

### Mapping a flip-flop with set and reset

Yosys 0.69's `dfflibmap` does not use sg13g2_sdfbbp_1 for a flip-flop with asynchronous set and
reset. It lists `$_DFFSR_PNP_` as unmapped and builds one from two sg13g2_dfrbp_1, one
sg13g2_dllrq_1 and a multiplexer. The same cell stripped of SCD and SCE, with next_state `D`,
does map, so the scan multiplexer keeps it out.
`tests/test_mapping.py::test_dfflibmap_on_set_and_reset` shows both on
`tests/cases/set_reset_register.v`, so that a change in Yosys shows. Instantiate
sg13g2_sdfbbp_1 by name where you need it, and drive SCE and SCD from ports, since OpenSTA takes a
tied pin at duty 0.5 (see below).

### Tied control pins

OpenSTA 3.1 gives a control pin tied to a constant in the netlist the weight of duty 0.5 in
report_power. This holds for RESET_B tied 1'b1, and for SCE tied 0 as Yosys's `clockgate`
leaves it. `sta/tied_reset_probe.tcl` on the library of reference run 20261222T1537Z-d146e78
shows it for one dfrbp_1 holding Q = 1.

| RESET_B | leakage |
|---|---|
| from a port at duty 1 | 586.1048 pW |
| tied 1'b1 | 519.7122 pW (-11.3 %) |
| tied, with `set_case_analysis 1` | 519.7122 pW |
| tied, with `set_power_activity -pins u0/RESET_B -duty 1` | 586.1048 pW |

The tool gives no warning. Bring each control pin to a port, or set its level with
`set_power_activity -pins`. The design check measures the same on a whole design (see The
design with tied pins).

### The pending list

`signoff/pending` holds every figure not yet met and every cell, corner, part and fault not yet
built, one row a line: the key, two spaces, the reason. No release is made while it holds a row.

| key | meaning |
|---|---|
| `culm:liberty:<cell>/*/present` | a release cell not built at any corner |
| `culm:liberty:<cell>/<corner>/present` | a cell left out of one library, with its measured error |
| `culm:liberty:<corner>/present` | a written corner with no library |
| `figure:term-<term>/mos_<process>` | a model term past its 1 % allotment, with its measured error |
| `figure:tied-pins/<corner>` | the design with tied pins past 10 % at a design corner, with its measured error |
| `culm:<check>:<item>`, `culm_io:<check>:<item>` | a fault of signoff itself; the reason starts with `tool:` |
| `part:<name>` | an unbuilt part, from the list in `culm/pending.py` |

A cell listed for a corner is left out of that corner's merged library, and `make qa` fails if
it is there. `make qa` also fails on a miss that no row lists, and on a listed cell that now
passes. No run ever edits the list. An accuracy gate never stands on it: `make pending-check`
fails on an unknown key and on any gate key (`gate:unseen-points`, `gate:kit-median`,
`gate:design-power`, `culm:reference`, `culm:goals:kit_median`).

## Inputs

| input | where |
|---|---|
| cell list, SPICE netlist, LEF, shipped Liberty | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/` |
| `.spiceinit`, `cornerMOSlv.lib` | `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/` |
| pins, functions, the `ff` or `latch` group and the clock-gate attributes | `cells/<cell>.toml`, written from the kit's Verilog model |
| cell list, SPICE netlist, LEF, shipped Liberty of the IO pads | `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_io/` |
| `cornerMOShv.lib`, `diodes.lib`, `cornerRES.lib` | `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/` |
| a pad's pins, rails and ties | `cells/io/<pad>.toml`, written from the kit's Verilog model |
| unseen IO supplies of the pads | `qa/pad_points.toml` |
| deck templates of the pads' sweeps, reference runs and capacitance runs | `decks/pad_sweeps.sp`, `decks/pad_stacks.sp`, `decks/pad_states.sp`, `decks/pad_capacitance.sp`, `decks/pad_input_capacitance.sp` |
| deck template of the reference runs | `decks/cell_states.sp` |
| deck template of the pin capacitance runs | `decks/pin_capacitance.sp` |
| the design, its vectors and its mapping | `designs/shift_register.v`, `designs/vectors.toml`, `synth/map.ys`, `synth/map_tied.ys` |
| deck template of the design check | `decks/design_state.sp` |
| OpenSTA's script of the design check | `sta/leakage.tcl` |

Every run sets `PDK=ihp-sg13g2` itself. Nothing of the kit is copied into the repository.

## Design review

`doc/design_review.rst` lists each failing case found by the design reviews, its severity, its
fix and the test or run that covers it.
