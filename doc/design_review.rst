Design review of the plan
=========================

The design review of the plan lists nine findings, and its review of the block-level additions seven more (12 to 18). This table is the project's own record of them, made by reading each finding and, where a run is named, simulating it here. For each finding it gives the case that fails, how bad it is, what we changed, and the test or run that covers it now. A finding whose test does not exist yet says so, and names the use case that builds it. Finding 10 was found here, while building the cells, and finding 11 comes from a second review of the plan, which was made by reading and then simulated here. The review of the offset, trim and layout stages adds seven more (19 to 25), of which 24 and 25 come from a trimmed run of the SG13G2 block made after that review. Three of them (19, 20 and 21) are built by later use cases, and their rows say which.

The covering item is one of three kinds. A pytest case runs in CI. A signoff row or fault runs in CI inside ``signoff run``. A run is a measurement made once outside CI and written up in ``doc/``.

.. list-table::
   :header-rows: 1
   :widths: 4 18 6 24 24 24

   * - #
     - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1
     - The SG13G2 core cannot reach 1.15 V at zero TC
     - high
     - npn13G2 with n = 24 and an ideal op-amp has its lowest box TC (22 ppm/°C) at V(T) = 1.049 V. Raising the gain to reach 1.155 V costs 342 ppm/°C, so vref_untrimmed and the TC rows cannot both hold.
     - The op-amp output is VREF and the core hangs from a divider tap, VREF = V(T)/k with k near 0.87 for 1.20 V. The sizer solves k and counts the divider current.
     - ``tests/test_sizing_acceptance.py``: the characterised SG13G2 zero-TC core voltage lies within 1.03 to 1.06 V (1.043 V), and the sized SG13G2 core at tt gives VREF ≥ 1.15 V with a box TC ≤ 40 ppm/°C (1.195 V and 9.6 ppm/°C in ``doc/sizing.md``). ``tests/test_size.py`` checks the divider plan. The SG13G2 temp_sweep bench of the whole block is still open (``kunrefsizer:sg13g2:*``).
   * - 2
     - A typed target VREF breaks the trimmed TC
     - high
     - SKY130's zero-TC VREF is about 1.22 to 1.23 V. Trimming every sample to 1.20 V gives about 82 ppm/°C.
     - The trim target is the simulated zero-TC VREF at tt. The sizer refuses a target more than 5 mV from the value it can reach and names that value.
     - ``tests/test_sizing_acceptance.py``: ``--vref 1.20`` on sky130 exits non-zero naming the reachable value (1.2297 V), and the reachable value plus 4 mV passes. ``tests/test_size.py`` holds the 5 mV window just inside and just past on both sides. The trim bench that uses the target comes with use case 3.
   * - 3
     - The R2/R3 one-unit fault may not break TC
     - high
     - With R3 of 10 or more units, or with a trim-size unit, one unit more or less on R2 gives 24 to 39 ppm/°C, under the limit of 40, so the fault passes. A patch upstream of the refinement is optimised away.
     - The fault removes one coarse unit from R3 in the generator parameters, after refinement. The sizer asserts a predicted faulted TC of 60 ppm/°C or more. The first estimate has R3 = 10 coarse units plus the string's share, so one unit is about 9% of R3.
     - ``tests/test_sizing_acceptance.py``: the sizer's predicted TC with one R3 unit removed is 60 ppm/°C or more on both kits (156.5 on SKY130, 129.5 on SG13G2) and a simulation of that case agrees within 10 ppm/°C. ``tests/test_size.py`` holds the 60 ppm/°C check just inside and just past. The ``[[fault]]`` entry needs the temp_sweep bench of the whole block and stays open as ``kunrefsizer:fault:r2r3_unit``.
   * - 4
     - The trim segment is smaller than any resistor body
     - high
     - A 0.25% step at about 3 µA a branch needs a 123 to 143 Ω segment, while the smallest res_xhigh_po body is 787 Ω at 1.41 µm.
     - A coarse unit for R1, R2 and R3 and a separate fine segment, about 1 µA a branch, segment at least the kit's smallest body at its width.
     - ``tests/test_params.py``: a segment of 795 Ω at 1.41 µm (L = 0.505 µm) is refused, 0.51 and 0.515 µm pass, and a 143 Ω segment at 1.41 µm is refused. The kit's smallest body is L = 0.51 µm, not the 0.5 µm of the model card, because Magic's generator draws the body 0.16 µm short and its DRC wants 0.35 µm (found when the first resistor array failed DRC at 0.5 µm). ``tests/test_kit_resistor.py`` holds the kit file's resistance equation against ngspice within 1%. The sizer refuses a worst step over 0.3% of VREF (``tests/test_size.py``, just inside and just past) and picks the segment width and branch current by it (2.85 µm, 0.9 µA and 0.281% on SKY130). ``tests/test_size_figures.py`` holds the predicted step of codes 0, 15 and 30 within 3% of a simulation of every code, which found the first step equation 8% low. The trim bench's largest step comes with use case 3.
   * - 5
     - The supply ramp starts a block with no start-up device
     - high
     - A bare beta multiplier with 100 fF on its gate line starts by itself during a 10 µs ramp at every CI corner, and stays off from the zero-current state.
     - The start-up bench also starts from the zero-current state at full supply and prints both times.
     - The ``startup`` bench in ``signoff run`` starts the block both ways at tt, slow_cold and fast_hot and at 2.7 and 3.6 V, and the ``startup_removed`` fault (the bias kick MSB left out of the start-up schematic) must fail ``spec:startup_time``. The figures are in ``doc/bandgap_sky130.md``.
   * - 6
     - ngspice Monte Carlo in a persistent worker is silently wrong
     - high
     - ``reset`` draws new mismatch, ``.option seed`` makes all ``mc_source`` samples equal, and a failed ``alterparam`` leaves the old value while ngspice exits 0.
     - ``setseed`` with the sample's seed before every ``reset`` and ``mc_source``, never ``.option seed``, and any ngspice error text fails the point.
     - ``tests/test_spice.py``: the same seed twice gives identical sample vectors and six seeds give six distinct ones, one sample is unchanged across an ``alterparam`` and ``reset`` that change nothing, an out-of-bin length in the middle of a sweep fails naming the point, ``.option seed`` is refused, and a crashed or quitting worker names its point and is replaced. ``tests/test_size.py``: a failed ngspice run of ``kunrefsizer size`` exits non-zero naming the deck's error and writes no output folder.
   * - 7
     - The CI time budget does not close
     - high
     - About 140 SKY130 model loads of 6 to 29 s, and 190 to 315 ms a closed-loop DC point, make a full 32-code sweep at every temperature take hours.
     - Pick the code at 27 °C first, then one temperature sweep at 15 °C steps, with one model load a sample. CI prints the time of every stage.
     - The run in ``doc/ci_budget.md`` (stand-in trim bench, 40 samples at three corners under ``taskset -c 0,1``). ``.ci/run`` prints the wall time of each stage.
   * - 8
     - The VBE slope is taken from the wrong device and bias
     - medium
     - One unit at a constant 3 µA gives -1.82 mV/K where Qn at I/n a unit with the core's PTAT current gives -1.97 mV/K. The wrong slope predicts a gain of 6.65, which simulates to 107 ppm/°C.
     - Characterise Qn at the core's own bias with the kit's resistor model, and predict box TC with a curvature term.
     - ``tests/test_sizing_acceptance.py``: the characterised VBE slope of Qn matches the ideal-amplifier core within 0.02 mV/K on both kits, and the prediction, curvature included, agrees with the core within 2 mV and 5 ppm/°C for the refined and the unrefined sizing.
   * - 9
     - The current budget does not close, and ngspice hides the resistor TC
     - medium
     - R1 = R2 = 150 kΩ draws about 14 to 15 µA in the block at tt. ngspice keeps res_xhigh_po flat over temperature, while the model card's -2.47e-3 per K would raise the fast_hot current.
     - A core near 2 µA, a budget of 8 µA at tt and 16 µA at fast_hot with the card's TC. The kit file ``kunrefsizer/kits/sky130.toml`` records that ngspice drops this TC.
     - The ``supply_current`` row in ``signoff run`` at every CI corner and supply. The sizer budgets 8 µA at tt and predicts 7.56 µA (7.60 µA simulated) and 12.0 µA at fast_hot and 3.6 V (12.27 µA simulated), held within 10 % by ``tests/test_block_figures.py::test_supply_current_at_tt_and_fast_hot``. With the card's resistor TC a hand calculation gives 14.8 µA at fast_hot and 3.6 V and a one-off ngspice run with the body's TC put back 15.94 µA, under the 16 µA budget. The sizer reports 15.99 µA (``doc/bandgap_sky130.md``, supply current with the card's resistor TC).
   * - 10
     - The plan's trim step does not hold at its own first estimate
     - medium
     - A 790 Ω segment (1.41 µm) with R3 near 80 kΩ and R2/R3 near 6.1 gives ΔVBE·Rs·(R2+R3)/R3² of about 5.7 mV, or 0.47% of VREF, over the 0.3% step.
     - The first estimate keeps about 1 µA a branch and R3 near 80 kΩ (10 coarse units of 8.0 kΩ plus the string's share), and draws the segment at 2.85 µm and the smallest length, 412 Ω. By the step equation the largest step is 0.27% at code 0 and 0.23% at the mid code.
     - The sizer's step check (``tests/test_size.py``). The sized unit is 1.41 × 5.705 µm at 0.9 µA a branch, and the worst step is 0.281% at 2.85 µm (``doc/sizing.md``). ``tests/test_size_figures.py`` compares the step equation with the ideal-amplifier core. The trim bench's printed step comes with use case 3.
   * - 11
     - A SKY130 part that follows the resistor's model card drifts after a trim to the simulated target
     - high
     - ngspice holds the res_xhigh_po body flat, but the core current is ΔVBE/R3, so a body that follows the card's −2.47e-3 per K moves VBE by VT·ln(R27/R(T)). The refined SKY130 core with card TCs, trimmed at 27 °C to the simulation target, gives 41.7 ppm/°C, over the limit of 40, while every simulated row passes. The case said about 60 ppm/°C and 23 mV. Simulated, it is smaller but still over the limit.
     - The sizer refines a second time with the card's TCs on every body and head and publishes that zero-TC VREF as the silicon trim target (1.2215 V, 8.2 mV below the simulation target of 1.2297 V), and refuses a sizing whose trim range does not reach both.
     - ``tests/test_sizing_acceptance.py``: the card-TC core trimmed to the simulation target gives more than 40 ppm/°C and the refined card-TC core less than 20 ppm/°C, and the silicon target lies below the simulation target with both inside the trim range. The card-TC core's prediction agrees with its simulation in the sizing table (``doc/sizing.md``). The trim logic that offers the silicon target comes with use case 3 (``kunrefsizer:trim_search_logic``), and the trimmed block with card TCs stays open as ``kunrefsizer:case:card_tc_trim``.
   * - 12
     - Temperature sweeps from 27 °C outward never reach −40 or 125 °C
     - high
     - ``dc temp 27 125 5`` stops at 122 °C and ``dc temp 27 -40 -5`` at −38 °C, so the TC rows read low and the supply current at 125 °C is never simulated.
     - Each half of a sweep uses a step that divides its half exactly, and the bench fails unless −40 and 125 °C are among the temperatures it simulated.
     - ``temp_sweep`` in ``signoff run`` (both ends among the printed ``temp_c``). ``tests/test_benches.py``: ``test_plan_whose_step_does_not_divide_the_range_fails``, ``test_ends_are_found_and_a_missing_end_is_named`` and ``test_ngspice_stops_a_sweep_at_its_last_whole_step``. The trim bench comes with use case 3.
   * - 13
     - The loop-gain budget came from a measurement with the op-amp's load removed
     - medium
     - The stand-in gives 51 dB at 1 kHz unloaded but 38.6 to 40.5 dB with the core's resistance and 2 pF kept on the output.
     - The sizer's loop model puts the core's own resistance and 2 pF on the op-amp output, and every loop figure is measured with the real load.
     - The ``loop`` bench in ``signoff run`` at every CI corner and supply breaks the loop at the op-amp output by voltage and current injection, which keeps every load, and prints the loop gain at 1 kHz (38.8 to 43.4 dB). ``tests/test_block_figures.py::test_loop_figures_do_not_depend_on_the_side_of_the_load`` moves the 2 pF across the break and gets the same figures, and ``test_phase_margin_and_loop_gain_in_the_loop_at_tt`` holds 41.4 dB at tt against 41.7 dB predicted (``doc/bandgap_sky130.md``, loop stability).
   * - 14
     - The input pair that the offset budget needs pulls phase margin below 45°
     - high
     - σ(VOS) ≤ 0.4 mV needs 1800 to 3200 µm² a device, and in the stand-in a 300/6 pair gave 36 to 43° and a 400/8 pair 22 to 30°.
     - The sizer's pole model carries the pair's gate capacitance from the gm/ID tables and the tree's on-resistance, and picks the Miller capacitor and zero resistor that reach 60° at every characterised corner with the crossover an octave below the tap's pole. Where the Miller capacitor alone cannot, it widens the trim switches to lower the tap impedance, and then sizes the core again with a collector ratio of 2 or 4, and the report says which remedy it took. It exits non-zero naming the phase margin where nothing closes.
     - The own row ``phase_margin`` (``loop.pm_deg`` at least 45°) in ``signoff run`` at every CI corner and supply with the offset-sized 428/6 pair: 72.0 to 80.9°. ``tests/test_block_figures.py::test_phase_margin_and_loop_gain_in_the_loop_at_tt`` holds the predicted margin within 10° (76.7° simulated, 81.4° predicted), and ``test_loop_against_steps_in_a_transient_at_tt`` holds the bench against a second method. ``tests/test_block.py`` holds the pole model against hand figures and the order of the remedies on made-up margins, ``tests/test_size.py`` the choice among collector ratios, and ``tests/test_loop_remedies.py`` runs the remedies on the SKY130 tables (wider switches close a loop that four Miller units leave at 78.4°, and a least margin of 90° ends the sizing naming the phase margin).
   * - 15
     - The zero-current start silently becomes an ordinary start
     - high
     - ngspice ignores an ``.ic`` on a name that is not a node, the stand-in then starts from its operating point with 2.1 to 3.8 µA at t = 0, and the start-up-removed fault passes.
     - The zero-current run prints its supply current at t = 0 and reports the whole run length unless it is below 10 nA. The start-up kicks the bias through a device on the bias lines only, so the block draws no supply current at t = 0 from that state.
     - ``startup`` in ``signoff run`` at every CI corner and supply, and the ``startup_removed`` fault, which must fail ``spec:startup_time``. ``tests/test_benches.py::test_zero_current_rule`` and ``test_startup_leak_at_t0_against_the_10_na_rule``.
   * - 16
     - The loop rows cannot break the loop in the extracted top cell
     - medium
     - After extraction the op-amp output, the feedback network and VREF are one net inside ``bandgap``.
     - The loop bench instantiates the sub-cells with the break between the op-amp and the resistor array.
     - The ``loop`` bench rebuilds the block from its sub-cells and takes them from their own netlists with ``--cells``, which ``tests/test_benches_small_signal.py::test_loop_takes_sub_cells_from_their_own_files`` runs on a stand-in, and it refuses a flat netlist (``test_flat_netlist_cannot_serve_the_loop``). The run on the extracted sub-cells comes with use case 4 (pending ``bandgap_sky130:spec:phase_margin``).
   * - 17
     - The offset-sized pair couples VDD into X and Y
     - high
     - A 300/6 PMOS pair with its n-well on VDD gives 48 to 51 dB of PSRR at 1 kHz in the stand-in.
     - The pair sits in its own n-well tied to its common source (MP1 and MP2 have their body on ``tail`` in ``bandgap_opamp``).
     - ``tests/test_schematics.py`` holds the op-amp's netlist, body pins included, against a reference built from the parameter file. The ``psrr_1khz`` row in ``signoff run`` at every CI corner and supply gives 65.1 to 67.5 dB at 1 kHz, and ``tests/test_block_figures.py::test_psrr_against_a_ripple_in_a_transient_at_tt`` holds the AC figure against a 10 mV ripple in a transient (66.34 dB both).
   * - 18
     - A DC temperature sweep can settle in a spurious solution
     - high
     - In one stand-in sample the sweep read 1.230 V at 22 °C and −0.90 V from 17 °C down, a box TC of 10491 ppm/°C.
     - A VREF outside the row's window of 1.15 to 1.30 V, or a point that ngspice reports as failed, is solved again, and the run fails naming the temperature if it persists. The window came in after the crossing run, where a sweep at fast_hot_highrc read 0.716 V with the start-up still on (``doc/crossings_sky130.md``). Since finding 22 the point is solved again from the 27 °C solution as nodeset rather than from a fresh operating point, and the check of every node replaces the bound of 0 V to VDD on VREF.
     - ``temp_sweep`` in ``signoff run``. ``tests/test_benches.py``: ``test_out_of_range_point_mended_from_the_27_c_solution``, ``test_vref_outside_the_window_is_solved_again``, ``test_out_of_range_point_that_persists_fails_naming_its_temperature_and_node`` and ``test_temp_sweep_names_the_temperature_that_stays_wrong``.
   * - 19
     - The trim bench breaks the 60-minute CI budget
     - high
     - Searching 32 codes by ``alter`` and sweeping 36 temperatures costs 45 to 50 s a sample, because most operating points fall back to gmin stepping, so the 120 SKY130 samples alone take about 50 minutes on 2 cores.
     - One model load a sample. The code is picked from two measured codes by interpolation and then the pick and both neighbours, and the sweep has 12 temperatures that land on both ends, each started from the 27 °C solution. Only a point that failed is solved again, and the bench counts its points, steppings and retries.
     - The first form of the ``trim`` bench (one load, code 16 at 27 °C) prints ``points``, ``fallbacks`` and ``retries``, and ``tests/test_trim_bench.py::test_stand_in_code_16_against_a_hand_value_and_the_counts`` holds the counts of a stand-in. ``doc/ci_budget.md`` times the 240 samples of both kits. The code pick, the repeat and the sweep come with use case 3, part 1, which must bound the counts of a fixed sample in a test and time the whole bench again.
   * - 20
     - The R3 and start-up faults stop being caught once the top cell has a layout
     - high
     - Both faults build with ``make netlists`` alone, so once the block is extracted the extraction still holds every R3 unit and the kick device, and LVS cannot see a resistor body.
     - Every fault build regenerates the layouts from the patched parameters and extracts again, and the start-up removal is planted where both the schematic and the layout generator read it.
     - Not built yet. The block has no layout, so both faults still act on the schematic, where they are caught today (``r3_unit_removed`` and ``startup_removed`` in ``signoff run``). Use case 4, part 3 builds the layout faults.
   * - 21
     - After extraction the second phase-margin method reads nothing
     - medium
     - At 72 to 81° of margin the extracted top cell's step response has no overshoot to read, and the flat top cell has no place for a break.
     - The second method is the break-injection transient on the assembly of extracted sub-cells. A small code step on the extracted top cell only checks that its settling agrees with the loop gain.
     - Not built yet. On the schematic the loop bench is held against steps in a transient (``tests/test_block_figures.py::test_loop_against_steps_in_a_transient_at_tt``). Use case 4, part 3 builds the extracted form.
   * - 22
     - A spurious DC solution inside the VREF window passes unseen
     - high
     - In a 120-sample trimmed run of the committed SKY130 block, one sweep moved at 17 °C to a branch with PB at −0.77 V and NB at 1.89 V and VREF at 1.2436 V, inside the window, and stayed there to −40 °C.
     - At every DC point of temp_sweep and trim every node of the block must lie between VSS − 0.3 V and VDD + 0.3 V and the start-up's st must be at 0.1 V or below. A point that fails is solved again on a new worker from a good solution of the same run as nodeset (the 27 °C one in temp_sweep), and the run fails naming the temperature, code, seed and node if it persists.
     - ``tests/test_trim_bench.py``: the bounds just inside and just past, the stand-ins ``tests/cases/trim_pb_below_vss.spice`` (persists and fails naming ``xdut.pb`` at −0.77 V) and ``tests/cases/trim_pb_bistable.spice`` (mended from code 15), and a nodeset worker that draws the same SG13G2 sample. ``tests/test_benches.py::test_in_window_point_with_pb_below_vss_is_caught`` plants the case in a sweep. No sample of the 240 trim runs of ``doc/ci_budget.md`` failed the check.
   * - 23
     - Two figures of the trim sit near their bounds
     - low
     - The largest step between adjacent codes is 0.256 to 0.295 % near codes 0 to 4, against 0.3 %, and the kit draws the PNP's current mismatch into its temperature exponent too, which leaves a tilt that a 27 °C trim cannot remove.
     - The trim bench reports each sample's local step, and the spread prediction includes the bipolar part that does not trim out.
     - ``kunrefsizer/spread.py`` derives the XTI part as −VT·δXTI·ln(T/Tnom): 6.44 ppm/°C a sigma on SKY130 (not the review's estimate of about 5), held in ``tests/test_spread.py::test_xti_tilt_against_a_trimmed_core`` against a copy of the kit's PNP with IS and XTI drawn 1 % high (29.4 ppm/°C simulated and predicted). The sizer prints the predicted worst trimmed TC of 40 samples (``doc/offset_and_spread.md``). The bench's ``step_pct`` comes with use case 3, part 1.
   * - 24
     - The SG13G2 trim range does not cover its untrimmed spread
     - high
     - The untrimmed σ of VREF is 14 to 16 mV, while codes 0 to 31 span about 97 mV, and one sample stayed 13 mV above the target at code 31. The kit draws a 10 % area factor for each npn13G2 instance whatever its emitter count.
     - The spread prediction feeds the sizing: Q1 is built from m parallel instances and the array from m·n, with m chosen from the prediction, and the trim range covers at least ±4.5σ plus the process shift with a code to spare at each end.
     - Seen, not mended. ``tests/test_matching.py::test_sg13g2_area_factor_does_not_fall_with_the_emitter_count`` shows that Nx = 8 matches no better than Nx = 1, and the sizer's spread prediction names Q1 as 94.5 % of the variance of the SG13G2 VREF (``doc/offset_and_spread.md``). Choosing m and the trim range from the prediction is use case 2, part 2.
   * - 25
     - Some mismatch samples do not converge on SG13G2
     - high
     - In 120 samples of 32 codes, 45 operating points failed after gmin and source stepping, with NaN at the op-amp's mirror node.
     - A point that ngspice cannot solve is tried once more from a converged solution of the same sample as nodeset (one solved already, else code 15 or 17, else the end of a supply ramp) and counted in ``retries``. The sample fails, naming its seed and code, only if that fails too.
     - ``tests/test_trim_bench.py``: ``tests/cases/trim_newton_fails.spice`` (mended from code 15), ``tests/cases/trim_no_solution.spice`` (fails naming the seed and code) and SG13G2 tt seed 35, which needs the retry. The trim rows in ``signoff run``: 3 of 120 SG13G2 samples needed it (``doc/ci_budget.md``).
