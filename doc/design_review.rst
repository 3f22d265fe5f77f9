Design review
=============

Each failing case found by the two reviews of the design, with its severity, the fix in this
repository or the reason for none, and the test or run that covers it. Rows R1 to R14 are the
first review, rows C1 to C3 the second, rows N1 to N5 the review of the next steps, rows L1 to L5
the review of the later release, rows M1 to M3 the review after the input pad, rows P2 to P5
the review of the pads and the ageing plan. A case
whose fix is not built yet names the row of
``signoff/pending`` that holds it. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 32

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A miss of the accuracy gate wrote its own pending row, so ``culm qa`` passed, signoff said
       OPEN and a planted fault went uncaught.
     - high
     - Cells are left out only by committed rows. ``culm qa`` fails on an unlisted miss, on a stale
       row and on any error. A run never edits the list.
     - ``tests/test_qa.py`` (``test_run_qa``, ``test_judge_cell``), ``tests/test_gate.py``
       (an unlisted miss fails for every library of its process corner, a listed miss passes,
       a stale row fails). Fault ``l_doubled`` is caught by the gate on an unlisted cell.
   * - R2
     - The cell_leakage_power rule could not be inferred. Tie and fill cells have no states, and
       sdfrbpq_1 at slow_1p35V_125C prints 5239.25 pW against a mean of 5239.2447 pW.
     - medium
     - Infer the rule from cells with two or more states, within one unit in the last printed
       place.
     - ``tests/test_header.py`` (``test_sdfrbpq_1_slow_holds_mean``,
       ``test_two_units_off_holds_no_rule``, ``test_one_unit_in_last_place_is_the_limit``,
       ``test_equal_states_are_ambiguous``).
   * - R3
     - The kit comparison found no pairs for slgcp_1, whose shipped when strings name GCLK.
     - medium
     - Evaluate every output by its function. An ambiguous or unmatched shipped state is a
       finding, and fewer than 3 pairs fails naming the cell.
     - ``tests/test_states.py::test_shipped_clock_gate_whens_by_output_function`` evaluates the
       kit's six slgcp_1 when strings on the project's states with GCLK = CLK & IQ. Four match one
       state each and two match two states each. ``culm/qa/kit.py`` pairs them in every
       ``make qa``, and ``tests/test_kit_compare.py`` covers the median, the rule of 3 pairs, the
       worst pair in both orders, findings and a hand check against the shipped
       sg13g2_dfrbp_1 value. Fault ``kit_q_sense`` is caught by that hand check. ``make qa`` alone
       passes under that fault, because its swapped pairs lie 20 to 26 % off, inside the 50 % median.
   * - R4
     - The library-against-direct check had no direct point at any written corner, so a swapped
       state would pass.
     - high
     - Every state at each written corner's own V and T is a reference point.
     - ``culm qa`` in CI (12 of 12 states within max(5 %, 5 pW) in run 20261222T1537Z-d146e78),
       ``tests/test_qa.py``, fault ``q_swap``.
   * - R5
     - OpenSTA 3.1 takes a control pin tied to a constant as duty 0.5, and Yosys ties RESET_B and
       SCE. A design total reads low with no warning.
     - high
     - Bring every control pin to a port, fail on a tied cell input, annotate Q and gated-clock
       pins with ``set_power_activity -pins``.
     - ``make design`` in CI. In design run 20261223T1644Z-03ee30a (CI run of commit 03ee30a),
       the shift register, every control pin on a port, read OpenSTA's total within +0.03 to
       +0.04 % of ngspice at typ_1p20V_25C and +0.09 to +0.11 % at slow_1p35V_125C in all four
       vectors. ``culm design`` requires every pin of every instance at its vector's level in
       OpenSTA and prints the per-instance table. ``tests/test_design.py`` (``test_mapping``:
       no input tied, SCE on ``scan_en``; ``test_activities``; ``test_limit_each_side``). Fault
       ``no_annotation`` (stored outputs and gated-clock pins left to OpenSTA's propagation) is
       caught by the pin check. The tied design: row C3.
   * - R6
     - OpenSTA 3.1 counts both IQ states in report_power when a when string names IQ and the bit
       is 0.
     - high
     - Name the stored bit through Q for flip-flops and latches, through CLK and GCLK for the
       clock gate.
     - ``tests/test_states.py`` (``test_when_strings_name_the_bit_through_q``,
       ``test_when_strings_partition_the_space``, ``test_when_strings_partition_each_cell`` for
       the six built cells). ``tests/test_clock_gate_when.py``: OpenSTA with CLK high, GATE and
       SCE low and GCLK at duty 1 reads the value of the state whose stored enable is 1, at duty
       0 that of the other, and the library with GCLK and !GCLK swapped fails the check. Fault
       ``gclk_swap``. Probe ``sta/tied_reset_probe.tcl`` reads the state
       ``!CLK & D & RESET_B & Q`` (586.1048 pW) exactly.
   * - R7
     - Yosys selected no integrated clock gate for slgcp_1 written as a plain latch.
     - medium
     - Write ``clock_gating_integrated_cell`` and the ``clock_gate_*_pin`` attributes.
     - ``tests/test_mapping.py``: with the written library, ``clockgate -liberty`` selects
       sg13g2_slgcp_1 for a gated register and no ``$_`` cell remains, ``dfflibmap`` maps a
       positive-level latch to sg13g2_dlhq_1, and the same library without the attributes
       selects no clock gate and leaves ``$_MUX_`` cells.
       ``tests/test_liberty.py::test_clock_gate_attributes_written``. In the design check,
       ``clockgate -liberty`` maps the shift register's enable to sg13g2_slgcp_1 and no ``$_``
       cell remains (``tests/test_design.py::test_mapping``, design run
       20261223T1644Z-03ee30a).
   * - R8
     - The talk's A·V^B element alone reads a two-high off stack 40 to 81 % low.
     - high
     - Fit one element per off chain, and use a form valid down to 0 V on any other floating
       node. Hold two-high NMOS and PMOS stacks within 1 % of ngspice.
     - ``tests/test_surrogate.py::test_two_high_stack_within_one_percent``, which prints both
       figures on every run. At mos_tt and 1.2 V it read NMOS 2.1423 against 2.1431 pA at 25 °C
       and 139.2259 against 139.2269 pA at 125 °C, PMOS 5.7594 against 5.7602 pA and 395.5238
       against 395.5133 pA. Each chain table against its own sweep, QA run 20261224T0111Z-e410e90: -0.09 % at
       mos_tt, -0.03 % at mos_ff, +0.04 % at mos_fs. At mos_ss an NMOS chain of 2 misses by
       +130.64 % at -34 °C on a current of 5.36e-18 A (``figure:term-chain/mos_ss``), and at
       mos_sf an NMOS chain of 3 misses by -2.90 % on 2.18e-15 A (``figure:term-chain/mos_sf``).
       Every sweep point converges, but below about 1 fA at -40 and -27.5 °C the far link's
       channel current falls as V rises, a shape the power law does not follow. Every state
       passes the gate there. The review's case, dllrq_1 ``!D & GATE_N & !RESET_B``, passes the gate at
       every unseen point, worst -0.23 % at mos_ff, -0.16 % at mos_ss and -0.20 % at mos_tt. The form valid down to 0 V is not built (``part:floating-nodes``). No
       state of the six built cells has a floating node outside a chain. A chain's link may hold
       devices in parallel, as at sg13g2_sdfbbp_1 net11 and net12:
       ``tests/test_switchlevel.py`` (``test_parallel_link_chain``,
       ``test_floating_node_in_three_links_fails``),
       ``tests/test_devices.py::test_chain_with_a_parallel_link_in_the_deck``.
   * - R9
     - A node passed by a device of the wrong type sits a threshold off its rail. Set to the rail,
       its neighbour reads 14 to 18 % high.
     - medium
     - Mark such groups weak and solve them as unknowns with a near-threshold element.
     - ``tests/test_switchlevel.py`` (levels against the settled voltages of every state of the
       six built cells, weak nodes 0.19 V and 1.03 V at 1.2 V, 25 °C, among them dlhq_1 net4 and
       dllrq_1 net92), ``tests/test_surrogate.py``,
       ``tests/test_terms.py::test_weak_node_sensitivity_by_finite_difference``. QA run 20261222T1826Z-b1a3bf3,
       both flip-flops over the unseen grid: worst weak node -0.39 mV at mos_tt, +1.48 mV at
       mos_ss and -0.47 mV at mos_ff against the transistor level, which moves the leakage it
       feeds by -0.11, +0.63 and -0.08 %.
   * - R10
     - No error allotment per term, fit temperatures 25 °C apart, and the junction as one power
       law, summing to about -4.2 % at one state.
     - medium
     - Allot 1 % per term, measure each against its own sweep and judge it in ``culm qa``, fit
       every 12.5 °C, interpolate in T by a cubic spline. The junction stays one element with a
       factor e^(−C/V) on A·V^B, whose worst fit residual is 0.02 %, so it is not split into
       diffusion and band-to-band parts.
     - QA run 20261222T1712Z-6c9bda7 with linear interpolation in T: chain -1.30 %, junction
       -1.94 %. QA run 20261222T1826Z-b1a3bf3 with the spline, worst over mos_tt, mos_ss and mos_ff: sub +0.40 %,
       gate -0.48 %, overlap -0.29 %, band-to-band +0.08 %, junction +0.23 %, chain -0.11 %
       (mos_tt) and -0.03 % (mos_ff), weak node +0.63 %. The mos_ss chain misses
       (``figure:term-chain/mos_ss``, see R8). ``tests/test_terms.py``
       (``test_term_allotment_each_side``), ``tests/test_table.py`` (the spline off the grid in
       both axes and in the last interval).
   * - R11
     - A Q-swap pair only 7.7 % apart lets the swap fault through when the model is 3 % off.
     - medium
     - Choose the pair from measured values, at least 10 % apart plus the measured error.
     - Fault ``q_swap`` on ``!CLK & !D & RESET_B``, 481.8893 and 610.5836 pW in run
       20261222T1537Z-d146e78, caught by ``culm qa`` in signoff's faults check.
   * - R12
     - The first step of the work needed nearly every part before its faults could run.
     - low
     - None in the code. The work was split into smaller steps, each with its own faults.
     - No test applies.
   * - R13
     - Extrapolated points cannot be held to the gate (+7.7 % at 150 °C for one NMOS).
     - medium
     - Flag points outside -40 to 125 °C as extrapolated and report them, ungated.
     - QA run 20261223T0014Z-26c35c3: one point at each end, 1.125 V at -55 °C and 1.275 V at
       150 °C, is marked ``report`` and gates nothing. Worst at 150 °C: +4.62 % (mos_tt),
       +7.70 % (mos_ss), +3.29 % (mos_ff), all sg13g2_slgcp_1; worst at -55 °C +1.88 %
       (mos_ff, sg13g2_slgcp_1).
       ``tests/test_table.py::test_extension_past_each_end``, ``tests/test_gate.py``.
   * - R14
     - The device that dominates a state's leakage can be a tie, and doubling L moves a PMOS and
       an NMOS in opposite senses.
     - medium
     - Choose a state where one device clearly dominates, and name the device and the expected
       sense in the patch.
     - Fault ``l_doubled`` (XP3 in ``!CLK & !D & !RESET_B``, expected to fall) is caught by the
       gate. No state of sg13g2_dfrbp_1 has a single dominant device: the largest share is
       always two or three tied 1.12 um PMOS (55.1 pW each at 1.2 V, 25 °C).
   * - C1
     - CI judged the accuracy gate on a sample of points, so a miss outside it would make a
       committed row look stale.
     - high
     - CI runs the whole unseen grid at every process corner built, and only a whole-grid run may
       call a row stale.
     - ``.ci/run`` runs every state of the six built cells at all 28 unseen points and 2
       extrapolated points at all five process corners (18480 gated items in QA run
       20261223T0307Z-ab8b3c0), and every state at each written corner's own V and T. ``tests/test_gate.py`` (a listed cell that passes the whole grid is
       a stale row).
   * - C2
     - A miss row keyed by the process corner would be missed by the writer and accepted by QA.
     - high
     - Key miss rows by the written library's corner name, and map a process corner to every
       library written from it.
     - ``tests/test_pending.py`` (``test_library_is_a_kit_corner``, ``test_libraries_of_process``,
       ``test_unknown_key_fails``).
   * - C3
     - OpenSTA on a tied control pin, measured on this repository's library.
     - medium
     - A design case with tied pins stands as a miss while it fails, and the README warns.
     - Probe ``sta/tied_reset_probe.tcl`` (run 20261222T1537Z-d146e78: -11.3 % tied,
       ``set_case_analysis`` no change, ``set_power_activity -pins`` right). The design with
       RESET_B and SCE tied (``synth/map_tied.ys``), design run 20261223T1644Z-03ee30a: worst
       -8.88 % at typ_1p20V_25C and -8.77 % at slow_1p35V_125C, inside 10 %, so no row
       ``figure:tied-pins/<corner>`` stands. Each flip-flop with a tied RESET_B reads 1.96 to
       13.63 % low. ``tests/test_design.py::test_judge_design_and_tied_rows`` (a listed miss
       passes, an unlisted one fails, a listed pass is stale).
   * - N1
     - Fault copies would rebuild the whole reference grid. signoff copies the project keeping
       file times, and ``patch`` touches ``culm/states.py`` for ``q_swap`` and ``gclk_swap``, so
       a make rule over every ``culm/*.py`` would rerun every reference point, about 2200 s a
       copy with sg13g2_sdfbbp_1.
     - high
     - Store every ngspice session under a SHA-256 hash of its rendered deck, the names read
       back, the files kept, the kit's model files, compiled device models, netlist and
       ``.spiceinit``, the ngspice executable, its version and ``spinit``, and its environment
       variables. A stored session does not run again, and file
       times play no part. ``make lib`` writes every cell at every corner in one process.
     - ``tests/test_reuse.py``: ``test_fault_copy_starts_no_ngspice`` applies ``q_swap.patch``
       to a copy of the built tree, where ``make lib`` and ``make qa`` start no ngspice
       session, reuse the three check sweeps and catch the fault;
       ``test_stored_run_is_reused_and_a_changed_deck_is_not``, ``test_garbled_stored_run_fails``.
       CI run of commit 26c35c3: signoff's faults check took 287 s for its four faults, run two
       at a time, against 898 s in the CI run of commit 34ac0cf.
   * - N2
     - The whole grid at five process corners overruns CI unless each step is budgeted. 132
       states at 38 points at five corners is about 25 000 points, 30 minutes on 2 cores.
     - high
     - Keep the whole unseen grid at every built process corner (C1). Take one extrapolated
       point at each end in place of four, so a state runs 32 points, not 38. Print every
       1 ns in place of every 10 ps, which takes fewer solver steps. Store runs for the faults (N1), start the longest sessions first, and build on every
       core. Give each CI step a measured time and an allotment in the README.
     - CI run of commit ab8b3c0 on 2 cores: 2110 s in all, the build 1342 s, 132 states at 32
       points at three process corners and 31 at mos_sf and mos_fs. The README's table of CI's
       steps gives each step's time and allotment, 47.5 minutes in all.
   * - N3
     - ``clockgate -liberty`` always ties the clock gate's test pin SCE low, so the tie check
       would fail on every run, and OpenSTA would take SCE at duty 0.5 where ngspice holds 0.
     - medium
     - ``synth/map.ys`` connects each clock gate's SCE to the ``scan_en`` port after
       ``clockgate``, then fails on any input tied to a constant and on any ``$_`` cell.
     - ``tests/test_design.py::test_mapping`` asserts SCE on ``scan_en`` and no tied input. In
       design run 20261223T1644Z-03ee30a, the tied design, whose clock gate keeps SCE tied,
       reads ``clock_gate_0`` at -5.10 to +6.54 % of ngspice at typ_1p20V_25C and -4.72 to
       +20.01 % at slow_1p35V_125C, where the design with SCE on ``scan_en`` reads it within
       0.12 %.
   * - N4
     - ``culm budget`` over its defaults could not finish in a minute. Its 1.3 million
       state-points, at the 52 µs a state-point measured at review on sg13g2_dfrbp_1, take 67 s
       before sg13g2_sdfbbp_1's larger networks.
     - high
     - Profiled on sg13g2_sdfbbp_1 at mos_tt, the solve spent 53 % of its time in the table
       look-up, which evaluated each element's spline at every point, and most of the rest in
       element currents taken one element at a time. Look each table up once per distinct
       temperature and share it between the states of a cell. Take the elements from VDD to the
       low rail once per grid, and evaluate only the elements that touch a weak node as arrays
       in Newton's steps. On a grid of many supplies, start Newton from a first solve at three
       supplies.
     - ``tests/test_budget.py`` (``test_vector_solve_against_element_sums``,
       ``test_warm_start_reads_as_a_cold_start``,
       ``test_lookup_rows_follow_their_temperatures``, ``test_budget_against_direct``).
       CI run of commit 8f018cc: ``make budget`` over the defaults solved 1 301 520 state-points
       in 4.95 s of CPU, 3.80 µs a state-point, and took 13.2 s of CPU in all with its CSV and
       plot (budget run 20261223T0759Z-8f018cc). ``make bench`` times every state of
       sg13g2_dlhq_1, sg13g2_dfrbp_1 and sg13g2_sdfbbp_1 on a grid of 16384 points: 1.76, 1.75
       and 4.25 µs a state-point at mos_tt (bench run 20261223T2020Z-df5c0f7).
   * - N5
     - A range check on the tables could not refuse what the solve refuses. At 1.0 V, XP11's
       junction faces a weak node 0.176 V off its rail and sees 0.824 V, below the 0.85 V fit,
       while 1.0 V lies inside every table's range.
     - medium
     - ``culm sweep`` finds each process corner's served supply range when it builds the
       tables: every state of the six cells, 10 mV steps over -55 to 150 °C in 5 °C steps, each
       end refined to 1 mV. The tables keep it, and ``culm budget`` refuses a supply or
       temperature outside it before any solve, with the range in the message. The range 1.08
       to 1.65 V is served at all five process corners, so no fit was widened.
     - ``tests/test_budget.py`` (``test_refusal_just_past_each_end``,
       ``test_budget_refuses_before_any_solve``, ``test_budget_solves_just_inside``,
       ``test_served_ends_solve_and_just_past_them_fail``,
       ``test_search_refines_each_end_to_a_millivolt``,
       ``test_search_refuses_a_gap_and_an_empty_range``). The tables of the CI run of commit
       8f018cc serve from 1.037 V (mos_tt), 1.075 V (mos_ss), 1.034 V (mos_ff), 1.045 V (mos_sf)
       and 1.048 V (mos_fs) to 1.700 V.
   * - L1
     - The pad's resistor body node floats and the operating point falls back silently. In
       sg13g2_IOPadIn with the pad high at 1.2 V, 3.3 V and 25 °C, SecondaryProtection's rppd
       body terminal ``sub!`` is driven by nothing. ``op`` warns of a singular matrix, gmin and
       source stepping fail, and ngspice ends successfully with 3.523 nW on vdd against
       0.2039 nW from a 10 ms hold.
     - high
     - ``cells/io/sg13g2_IOPadIn.toml`` ties ``sub!`` to iovss in every pad deck and in the
       netlist signoff simulates. Culm's ngspice reader fails a run on a singular-matrix
       warning, a gmin or source stepping failure and an operating-point fallback, in every
       deck. Each pad point is an operating point checked by a hold from it.
     - ``tests/test_reference.py`` (``test_floating_node_fails``,
       ``test_convergence_failure_in_log_fails``, ``test_completed_gmin_stepping_passes``),
       ``tests/test_pads_reference.py`` (``test_source_split_against_hand_sum``,
       ``test_hold_agrees_at_the_settle_limit``), ``tests/test_pads_netlist.py``
       (``test_tie_to_no_net_is_refused``). Reference runs 20261224T0015Z-11fba97: 856 pad
       points at five process corners, each hold within the settle rule of its operating point.
   * - L2
     - A pad could never pass the kit comparison. sg13g2_IOPadIn has 2 states, so 2 pairs
       against the 3 asked for, and its iovdd groups ship 0 at all six corners, so a relative
       error divides by zero.
     - medium
     - Pair per state and ``related_pg_pin`` where the shipped value is not 0, report a shipped
       0 as a finding, and pass a pad on min(3, its possible pairs) pairs at the same 50 %
       median. The pairs compare the vdd source's power alone.
     - ``tests/test_pads_kit.py`` (``test_iovdd_shipped_zero_passes_on_two_pairs``,
       ``test_shipped_zero_is_a_finding``, ``test_median_just_past_the_limit_fails``,
       ``test_against_the_kit``). QA run 20261224T0016Z-11fba97: 2 of 2 pairs at each of the
       six IO corners, medians 0.31 to 2.08 %, 12 shipped zeros reported.
   * - L3
     - The IO libraries carry no cell_leakage_power to infer a rule from. Each cell has per pg
       pin an unconditional ``leakage_power`` group holding that rail's mean, and
       ``default_cell_leakage_power : 0``.
     - medium
     - Infer the rule from those groups, within one unit in the last place of the coarsest
       value printed on the pin, and write the same form. A header where neither this form nor
       the core form holds, or both hold, is an error.
     - ``tests/test_pads_liberty.py`` (``test_six_kit_headers``, ``test_bad_header_fails``,
       ``test_unconditional_group_is_the_mean_in_the_last_place``,
       ``test_opensta_reads_the_written_library``).
   * - L4
     - One ageing condition on the whole grid takes CI past 60 minutes.
     - high
     - Planned with the ageing derate (``part:ageing-derate``): CI runs a fixed aged sample and
       ``make release`` runs the whole aged grid.
     - Not built yet.
   * - L5
     - The delay budget counted the written corners, not the fit's points.
     - high
     - Planned with clock-to-Q delay (``part:clock-to-q``): each written corner from direct
       runs at that corner, the V, T fit gated on a named sample.
     - Not built yet.
   * - M1
     - Culm's library read before the kit's in one OpenSTA session gives a flip-flop the kit's
       leakage, and with its data pins free a leakage that is neither library's, with no
       message that says so. sg13g2_dfrbp_1 with CLK at 0 and RESET_B at 1 read 542.53 pW,
       where Culm's library alone gives 509.28 pW and the kit's 567.01 pW.
     - medium
     - The README gives the read order, the kit's library first and Culm's second, and what
       OpenSTA's warnings 1110 and 1111 mean. It tells you to set ``p2c``'s activity, since the
       IO libraries carry no arc that would pass the pad's on.
     - ``tests/test_mixed_libraries.py``, both orders on a held state and with the data pins
       free, each against each library alone.
   * - M2
     - CI left less than seven of its 60 minutes: a fresh clone of commit 89316c7 took 3198 s on
       2 cores under load.
     - medium
     - The reference and design holds run at a maximum step of 1 ms in place of 0.1 ms, every
       cell of a corner is written in one process, each Liberty text is parsed once a process,
       and ``make lib`` merges every corner in one process. CI runs its one-core steps in pairs,
       and the faults ``nw_as_pw`` and ``cap_half_swing`` name the arcs item that must fail, so
       that signoff simulates that item alone in their copies.
     - ``tests/test_max_step.py`` (the point that moved most, against its value at 0.1 ms).
       The CI run of commit 6748249 passed in 2909 s, with its faults taking 717 s. With the
       pairs, the CI run of commit b295fbe passed in 2774 s, and with the named items too, the
       CI run of commit c013a88 passed in 2278 s, its faults taking 286 s.
   * - M3
     - The benchmark report's first paragraph printed its supply range as the literal text
       ``{SUPPLY_RANGE[0]:g}``, in the reports of bench runs 20261223T2020Z-df5c0f7 and
       20261224T1052Z-3981d6d.
     - low
     - ``culm bench`` formats the range. The report of bench run 20261223T2020Z-df5c0f7 is
       kept as it was written, and the README's figures now come from bench run
       20261224T1515Z-2dcdefe, whose report reads 1.08 to 1.65 V.
     - ``tests/test_bench.py::test_report_and_plot_name_the_run``, which reads the range as
       1.08 to 1.65 V.
   * - P2
     - The pads' operating points cannot all converge at abstol 1e-18 A. At mos_tt the
       transient's operating point of sg13g2_IOPadTriOut30mA and sg13g2_IOPadInOut30mA fails its
       gmin stepping at 1e-18 and at 1e-16 A, and sg13g2_IOPadTriOut16mA fails at 1e-16 A at
       mos_ss.
     - high
     - Each pad's description sets its abstol: 1e-18 A for sg13g2_IOPadIn, whose diodes' aA
       currents matter, 1e-15 A for the 4 mA and 16 mA pads and 1e-14 A for the 30 mA pads.
       Each reference run repeats its last point at an abstol ten times lower, and a state whose
       total moves by more than the settle rule is a miss.
     - ``abstol_check`` of every pad's reference results, read by ``culm pad-qa``;
       ``tests/test_pads_reference.py``.
   * - P3
     - A pad hold had no bound, so one slow hold could outrun CI.
     - high
     - Each hold stops after 2000 time points and prints where it ended, and a hold short of
       its end is a miss by name. Each state is held at the written corners' points and at the
       coldest unseen temperature, and takes the operating point alone elsewhere.
     - ``tests/test_pads_reference.py`` (a hold one part in 1e8 short of its end, and one
       stopped at 4.6 ms).
   * - P4
     - The kit comparison failed the supply pads by construction or passed a pad on no pair.
     - medium
     - A pair is made only on a pg pin that the pad's netlist connects to an element, and only
       where a shipped when holds on exactly one state. A shipped value on an unconnected rail,
       a shipped 0 and a when on no or several states are findings, and a pad with no pair is
       reported as not compared.
     - ``tests/test_pads_kit.py``.
   * - P5
     - ``c2p`` and ``c2p_en`` had no capacitance. With the whole pad the operating point fails
       near the level shifter's trip, and the transient stalls on the output clamps' gate diodes.
     - medium
     - Each core input is measured by transient edges on its input stage alone, the devices
       that fix the operating point of the gates it reaches.
     - ``tests/test_pads_input_capacitance.py`` (stage against the whole pad at four levels,
       edges against the quasi-static charge).
