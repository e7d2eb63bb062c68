=============
Design Review
=============

1 First Review of the Plan
==========================

The plan was reviewed before design work by reviewers who saw only the specification and the plan. They worked cases with short ngspice runs on the kit's plain netlists. The faults they showed, the fixes taken into revision 2 of the plan, and the test or run that covers each are listed in the following table. A row whose part is not built yet says so and stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The crowbar term of the surrogate is never negative, but clkinv_8's falling-output energy is about -25 fJ at 10 ps and 0.5 fF, because the input's gate charge returns to VPWR. A surrogate without a signed term misses every cell's held-out points.
     - high
     - The fit targets the signed internal energy of each toggle, with a signed gate-charge term started from the measured input charge. The meter-pair split becomes a report.
     - Not built yet (surrogate, held-out energy gate). The signed swept energies are in the library today, and the cross-check test compares clkinv_8's falling-output energy (-24.79 fJ) with a second deck.
   * - 2
     - With a 1 kohm disable pull, ebufn_4's output never reaches its disable threshold and the shared enable transient never settles, so the cell is dropped.
     - high
     - Enable and disable run in separate transients. Disable starts from the driven rail with a 10 kohm pull switched in at the enable edge, and its delay is taken at a 10% move. The logic step checks the 1 Mohm hold.
     - Enable and disable run in transients of their own, the disable twice, with the pull for its edge and without it for its energy (Section 11 of the datasheet). tests/ebufn_4.rs runs the logic step on the kit's ebufn_4 and checks the hold, the `when` of each group and three_state "(TE_B)".
   * - 3
     - With a maximum step of slew/20 the meter and the integral disagree by 17% on xnor2_1 at 1.5 ns and 0.5 fF.
     - high
     - The step is capped at the smaller of slew/20 and 5 ps, and the agreement bound applies to internal energy.
     - The step cap is built into every transient. The meter agreement gate runs at every point of every event, its bounds have unit tests, and the meter-gain [[fault]] entry is caught by it.
   * - 4
     - Plain-netlist energies give per-cell medians of 40% to 47% against the kit's output tables, because the kit puts input-stage energy on input pins, keeps half of C·V_dd² in three-state groups, and has junction capacitance that the plain netlist lacks.
     - high
     - The gate is the library median. The kit side adds the related pin's input internal power and drops the uncancelled half of C·V_dd² of three-state groups. Per-cell medians are reported.
     - Not built yet (kit energy median gate).
   * - 5
     - On fa_1 one toggle of A can switch COUT and SUM, and giving each group the whole supply energy counts the toggle twice.
     - high
     - Characterisation works on input events. C·V_dd² of every rising output is subtracted and the rest is split equally between the switching outputs.
     - The event split and the equal share are built. The logic test counts 12 fa_1 events, 6 of which switch both outputs. fa_1 itself is not characterised yet.
   * - 6
     - A raw cache keyed on deck and netlist text misses values sent by alterparam, so the meter-gain fault would reuse clean results.
     - medium
     - The key hashes the exact text sent to ngspice and the ngspice version.
     - The raw cache keys each answer on a hash of the ngspice version, the deck and the exact block sent. tests/raw_cache.rs changes one alterparam value and sees the block simulated again, and the meter-gain [[fault]] entry re-characterises its cell in a copy. Model files loaded by path are not in the key yet (row unbuilt:meter:raw_cache_models).
   * - 7
     - With ebufn_4 left out, the techmapped demo still instantiates it, and OpenSTA warns and finds no paths.
     - medium
     - The STA cases use only written cells and name what was dropped.
     - The mapping check reads the demo's three-state bus only where the library holds ebufn_4 with its energy, and otherwise drops it and names why in mapping.md (Section 9 of the datasheet). The timed-paths chain holds no ebufn_4.
   * - 8
     - The kit indexes ebufn_4's tables by total net capacitance. Loading the full index while writing Z's capacitance makes OpenSTA look up a point 5.2 fF heavier.
     - medium
     - A three-state output is loaded by the index less C_Z.
     - The bench capacitor is the index less the written C_Z, and the written tables of Z use the total-net index (Section 11 of the datasheet). signoff's arcs runs still load the whole index beside Z's own capacitance, which two tool: rows of signoff/pending name.
   * - 9
     - The long-PMOS fault on ebufn_4 could only be caught by signoff's arcs, which fail on ebufn_4 for the reasons of rows 2 and 8.
     - medium
     - Direct runs of the verify step use the kit's subcircuit unmodified.
     - The ebufn_4_long_pmos [[fault]] entry is caught by the split agreement gate, whose second run uses the unmodified netlist (rise delay 233.77 against 147.02 ps, 371 of the bound).

2 Second Reading of the Plan
============================

A second reading of the plan raised four cases, found without simulation. Each held for the plan as written. The cases, their fixes and their state are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - Disabling ebufn_4 from a low output with 100 fF of load: the pull charges the load and the cell's supply delivers almost nothing, but C·V_dd² (324 fJ) is still subtracted, so the group holds about -324 fJ.
     - high
     - The pull is fed by its own source, never metered, and C·V_dd² is subtracted only where the cell's own driver charges the load.
     - The pull has its own source, and the load energy is taken out only where the cell's driver charges the load. tests/ebufn_4.rs compares a disable energy from low at 84.90 fF with a second deck in which the pull is metered on its own (-13.849 against -13.754 fJ, with the pull delivering 283.6 fJ), so C·V_dd² (275 fJ) taken out would miss.
   * - 11
     - The plan does not say which C is subtracted for a three-state output. With the bench capacitor, OpenSTA counts C_Z's switching power again, 5 fF × 3.24 V² = 16 fJ per rise against a 1 fJ bound.
     - high
     - C is the total-net index including C_Z. The report_power cross-check gets a numeric bound that a double count of C_Z would break.
     - Built. The report_power check judges every rise of a three-state output that its data input drives against rise_power plus C·V_dd² of the net within ½·C_Z·V_dd² (8.26 fJ), and tests/three_state_bus.rs plants a C_Z counted twice, which misses.
   * - 12
     - Every event needs a 49-point sweep, so a user of a221oi_1 spends 1029 transients where nine per event would be 189, and no gate counts the runs a user needs.
     - medium
     - An energy-only mode simulates just the nine fit points per event and writes the power tables. CI keeps the sweeps.
     - Built as the nine-run library of Section 6.2 of the plan (revision 4), which also runs the timing points of the events that its groups select. Its transients per event stand beside the verified flow's in the nine-run report, and CI compares the two libraries.
   * - 13
     - Refining the grid through a held-out point that missed turns it into a table point, which then compares with itself.
     - medium
     - Refinement is decided from separate probe points, and the held-out points are placed inside intervals of the final grid.
     - Not built yet. Row unbuilt:held-out-timing-gate carries the rule.

3 Changes Made While Building
=============================

Building the pipeline changed one measurement of the plan. Leakage energy of a toggle is taken from the DC supply current of the state after the toggle, found by the logic step's operating point, instead of from the transient's current at the end of the window. The settle rule allows that current to carry 1% of the peak, and over a whole window that tail was 0.38 fJ on clkinv_8 at slew and load index 3 against a true leakage below 1e-4 fJ. The same DC current is the steady value of the settle rule. The cross-check test compares the resulting energies with a second deck.

4 Review of the Changed Plan
============================

The changes of Sections 2 and 3 (leakage from the DC state, the unmetered disable pull, the three-state load, an energy-only mode, refinement from probe points, and writing power on the kit's power index) were reviewed by a reviewer who saw only the specification, the plan and the changes. The reviewer ran about 2.5 minutes of ngspice on the plain netlists. The faults shown are listed in the following table. None of them is fixed yet, and each stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - ebufn_4's power index starts at 0.5 fF and its timing index at 5.7 fF (the pin's 5.2 fF more), so the check that the two indices agree within 1e-5 drops the cell on every run.
     - high
     - For a three-state pin, compare the power index plus the pin capacitance with the timing index, and state which index the written values use.
     - The kit's power index plus its C_Z must equal the timing index within 0.1% of C_Z, and the written values use the timing index. The unit tests of src/library/builder.rs cover a case exactly at the limit and just past it, a missing C_Z, and Z's capacitance with A high.
   * - 15
     - With the 10 kohm pull switched in, disabling ebufn_4 from high changes the VPWR and VPB energy by 9.5 fJ at 1.5 ns and 8.8 fJ at 10 ps, nine times the 1 fJ bound, because the pull draws current through the still-conducting driver.
     - medium
     - Take disable energy from a run without the pull, and disable delay from the pulled run.
     - The disable energy comes from the run without the pull, the disable edge from the run with it.
   * - 16
     - clkinv_8 at 1.38 pF and 10 ps: a window cut where the supply current first falls to 1% of its 2.52 mA peak passes the settle rule but leaves 22.1 fJ uncounted, so the rising internal energy reads 30.4 fJ against 52.5 fJ (-42%). The nominal window leaves 0.04 fJ, so only an expected slew that is too small by about two times exposes it.
     - medium
     - Subtract V_dd·C·ΔV_out with the measured output swing instead of C·V_dd², and bound the residual I_end·τ·V_dd below a tenth of the held-out bound. The residual is taken as V_dd·C·|V_end − rail| of each switching output, the load charge still owed, which equals I_end·τ·V_dd for an RC tail and needs no estimate of τ. The settle rule also covers VGND and VNB now.
     - tests/settle.rs cuts the row's clkinv_8 window where all four supply currents first pass the 1% rule (3.53 ns after the ramp starts) and the residual rule refuses it (19.3 fJ owed against 0.26 fJ). Unit tests in src/simulation/measure.rs cover both rules. A slow internal-node drift is still unseen, row measure:settle_rule.
   * - 17
     - C_Z of ebufn_4 is 5.13 fF with A low and 6.37 fF with A high, so the bench capacitor at index 0 would be negative. In the demo design a C_Z counted twice moves report_power by 8%, under a 10% bound.
     - medium
     - Define C_Z per state of A, never let the bench capacitor go below zero, and check report_power per instance.
     - C_Z is measured under each state of A and the least (A low, 5.0985 fF) is written, so the bench capacitor is never negative. The report_power check judges each rise of the bus on its own, because OpenSTA's total of a three-state driver differs by 29% from ngspice (row measure:report_power_three_state). tests/ebufn_4.rs compares C_Z with a second deck.
   * - 18
     - A library without timing arcs makes OpenSTA use zero slews, so a two-inverter chain's internal power fell from 2.73e-6 W to 1.64e-8 W with no warning.
     - medium
     - The energy-only mode writes 3 by 3 delay and slew tables from the nine fit runs and marks the library as ungated.
     - Replaced by the nine-run library, whose timing tables hold every grid point of the kit (run by the selected events) and the probes' added points, and whose header and report say that no held-out run verified it. CI compares its timing with the verified library's within half of 5% or 2 ps.
   * - 19
     - clkinv_8's falling-output energy misses 5.4% (1.07 fJ) at the interval centre (5.5, 3.5), off the diagonal, where probes on the diagonal and at (5.5, 5.5) see nothing. Two added points per axis also cost 1760 transients against the 200 budgeted.
     - medium
     - Probe the whole last row and last column and the diagonal (16 probes per event), list a probe that still misses, and budget about 5500 transients a corner.
     - Not built yet. Row unbuilt:held-out-timing-gate.

5 Review of the Settle Rules
============================

The repairs to the window of Section 2 of the datasheet changed three measurements of the plan: every supply current now takes part in the settle rule, a residual rule bounds the load energy still owed at the window's end, and the load energy removed from a toggle comes from the output's measured swing. The plan also fixes the order of the two toggles. A reviewer who saw only the specification and the changed plan worked cases through these changes with about 4 minutes of ngspice on the plain netlists, at the kit's grid points of clkinv_8, xnor2_1 and ebufn_4 (enable and disable benches built for the review). It did not run fa_1, a221oi_1, mux2i_2 or the meters. The faults shown are listed in the following table. The ebufn_4 benches were built later, with the fixes below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - ebufn_4 enable with A high at 219.7 fF: the 1 Mohm hold keeps Z at 1.796127 V in every window up to eight times the settle time, so the residual rule, taken against the rail, sees 1.53 fJ owed against 0.17 fJ allowed and both enable events fail at load index 6.
     - high
     - Take V_end against the bench's own DC level after the toggle, with the hold in place.
     - Built. The unit test of src/simulation/measure.rs takes the row's level, 1.796127 V, which owes nothing against the held level and is refused against the rail.
   * - 21
     - ebufn_4 disable with A low at 219.7 fF: the kit's disable transitions are scalar zero, so the window starts at 0.5 ns and reaches 4 ns after three doublings, while the pull's time constant is 2.26 ns. The output owes 120 fJ there and the event fails. The current rule alone passes at 3.1 ns while the energy still moves by 1.5 times the bound.
     - high
     - Give the disable bench its own settle time of about 10·R_pull·(C + C_Z) + 0.5 ns, and keep pulled outputs in the residual rule.
     - Built, with C the total-net index. The disable group of ebufn_4 ran without a retry in the run of Section 11 of the datasheet.
   * - 22
     - ebufn_4 enable with A high at 219.7 fF: the hold drew 22.8 fJ (10 ps) and 25.1 fJ (1.5 ns), but V_dd times a DC current that includes the hold removes 26.1 and 34.1 fJ, so the internal energy reads 9% and 27% low. Without the hold in the DC current, its dissipation stays in the internal energy.
     - medium
     - Remove the hold's own metered charge and the cell's DC leakage without the hold.
     - Built. The unit tests of src/simulation/measure.rs take out the hold's charge where the hold sits at ground and keep it where it sits at VDD.
   * - 23
     - signoff's arcs decks start every edge from the DC state, while the flow's falling toggle follows the rising one. On xnor2_1 B falling with A high the delays differ by up to 2.16 ps (3.7%) at slew and load index 0, 0.74 of the timing bound, and the slews by up to 3.7%.
     - medium
     - The energy run keeps its order, and the edges of every timing table and timing gate are taken from runs that start from the DC state of their starting vector (Section 2 of the datasheet).
     - tests/history.rs measures the pair at slew index 1 and load index 2 on every run (2.36 ps), and tests/from_dc.rs holds two edges from the DC state against the written tables.
   * - 24
     - The rules allow four times the transients of a point and fifteen times its settle time, and on ebufn_4 the review counted about 190 retried transients from rows 20 and 21, with windows up to 64 ns. Section 10 of the plan budgets no retries.
     - low
     - Count retries per event in the run summary, budget them, and cap them per run in CI.
     - The run summary counts retries per event (one on xnor2_1 in the run of Section 4 of the datasheet, where VNB had not settled). The budget row and the cap are not built yet, row unbuilt:budget:retries.

The reviewer found sound, in every ordinary toggle it ran, that the current rule passed at the first window with an end current at most 0.06% of the excursion, far above ngspice's 1e-12 A floor, and that the residual rule owed at most 0.002 fJ. With the measured swing removed, internal energy stayed within 0.003 fJ from one to eight times the window (52.4495 fJ on clkinv_8 at 10 ps and 1381.5 fF), and the removed load energy equals C·V_dd² when the output reaches its rail. The 1 fJ floor kept the residual bound from depending on the energy it judges in every case run.

6 Findings of Revision 3
========================

Revision 3 of the plan changed the surrogate after measurement, and its review raised the findings R3-1 to R3-10 of the design review of the plan. R3-1 to R3-5 bear on the surrogate, its points and the held-out gates, and R3-6 to R3-10 on the stage model of Section 5.4 and ebufn_4. Each is listed in the following table with the test or run that covers it. R3-8 waits for ebufn_4 and says so.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - No.
     - Finding
     - Fix as built
     - Covered by
   * - R3-1
     - A thin-plate spline of the output slew itself undershoots below zero at light loads of clkinv_8 (-74 ps at 10 ps and 7 fF), so the cut-off and coupling terms turn to NaN or a pole.
     - The spline interpolates ln τ_o in (ln τ, ln C), with each log axis scaled to the span of the fit points. A τ_o or energy that is not finite fails the event, and the table refinement fails on a value that is not finite.
     - tests/surrogate.rs on clkinv_8's nine fit slews (committed case from the project's own run): every light-load grid point within 1.27 of the swept slew. The refinement test of src/models/energy_tables.rs feeds a NaN.
   * - R3-2
     - The levenberg-marquardt crate has no bounds, so an unbounded fit can return a negative k or n and reproduce a wrong energy.
     - k is fitted as ln(k/k_start) and n, α and β as their logarithms, from 81 fixed starts.
     - tests/surrogate.rs gives data that falls steeply with τ and gets positive parameters back.
   * - R3-3
     - Held-out points at geometric midpoints become table nodes after refinement and then measure nothing.
     - H1 to H3 and S1 to S3 sit at 0.3 and 0.7 of logarithmic intervals. The verify step fails when a held-out point's slew or load equals an index of the written table it is judged on.
     - tests/held_out.rs moves H3 onto a written index and expects the failure. src/simulation/plan.rs tests the fractions of every off-grid point.
   * - R3-4
     - Forms and placements were judged on the gate's own points.
     - The gate judges the 40 unused grid points and H1 to H3. S1 to S3 choose between the form of Section 5.1 and the stage model per class of events, and the committed file models/forms.txt fixes the choice with its figures. Writing the library fails for an event whose class the file does not name or names with a form that is not built. The form of Section 5.1 was chosen on the 40 grid points of clkinv_8 and xnor2_1 before the selection points existed, so the gate on those two cells is not free of that choice.
     - reports/tt_025C_1v80/stage_model.md gives both forms at S1 to S3 and at the held-out points, and the choice per class. reports/tt_025C_1v80/held_out.md lists the selection results beside the gated ones. The tests of src/models/surrogate.rs read the committed forms file and refuse a missing class, a form that is not built and a garbled line.
   * - R3-5
     - Probes and refinement had no budget, and all corners of every cell do not fit CI.
     - Probes run only for the event that is slowest at the interval's corners, at most two points join each axis, and the run summary counts the probe and refinement transients (122 in the run of the datasheet). The direct runs cost 46 transients per event and are counted in the held-out report.
     - The CI wall time is given in each closing note.
   * - R3-6
     - Only clkinv_8 and inv_1 have no internal node. A three-axis table of nand2_1's stage needs 181 to 301 DC runs, and a221oi_1's stage six axes.
     - Every table has two axes, the event's input and the forced output. Series-stack nodes are taken quasi-statically from the same DC run, their charge attributed to the rail whose network joins them (VPWR through pfets). A stage driven by another stage is taken quasi-statically too, and the event is classed multi-stage. Events fall into three classes (single-node, stack-node, multi-stage), and the form is chosen per class on S1 to S3. A stage driven by an internal node as a second state with its own table is not built and stands on signoff/pending.
     - reports/tt_025C_1v80/stage_model.md, Sections 1 and 4: where the quasi-static treatment breaks and by how much, per event. On xnor2_1 the stack-node events reach 0.55 of the bound against 0.17 under the form of Section 5.1, and their edges are off by up to 51.7 ps, and the multi-stage event A when B fails at every point (the output leaves the table's -0.6 to 2.4 V), so both classes stay on the form of Section 5.1.
   * - R3-7
     - The stage model would be chosen as the timing source on H1 to H3 and then judged on them, and dropping the sweeps would shrink the energy gate to three points per event.
     - The stage model's delay and slew are reported at S1 to S3 and at the held-out points and gate nothing. The sweeps still run for timing, and the verify step runs its direct held-out runs whatever form writes the tables.
     - reports/tt_025C_1v80/stage_model.md, Section 3; the held-out gates of the verify step on every run.
   * - R3-8
     - ebufn_4's disable output is moved by the bench's pull, which the stage balance lacks.
     - Enable and disable events stay on the form of Section 5.1.
     - ebufn_4's three-state events form the class three-state, which models/forms.txt serves with the form of Section 5.1, and they run no DC table.
   * - R3-9
     - The model integrated rest to rest, while the direct runs stop at the window's end (0.12 fJ on inv_1 at 10 ps and 181 fF, up to about 2.9 fJ at the settle limit).
     - The model is integrated over the window that the bench's rule gives: the input ramp plus five times the larger of the input slew and the model's own largest output slew, plus 0.5 ns. It subtracts the stage's DC supply current at the final state over that window and C·V_dd times the output's move within it, as the direct runs do.
     - The unit tests of src/models/stage.rs (closed-form RC discharge, crowbar law); clkinv_8's heaviest-load points in reports/tt_025C_1v80/stage_model.md, within 0.08 of the bound at every held-out point.
   * - R3-10
     - The held-out results of clkinv_8 and inv_1 are not free of the stage-model choice, which was settled on their 49 grid points.
     - doc/datasheet.md says so for clkinv_8 and inv_1, and also that the DC table's input step (12.5 mV) was chosen on clkinv_8's 49 grid points. The choice per class was made on S1 to S3 of clkinv_8 and xnor2_1.
     - doc/datasheet.md, the stage-model section.

7 Findings of Revision 4
========================

Revision 4 of the plan takes the timing tables from the fit and direct runs, adds the nine-run library, changes the timing probes and plans leakage by state, input power and the ss and ff corners. Its review raised the findings R4-1 to R4-7 of the design review of the plan. Each is listed in the following table with the test or run that covers it, or with the issue that will build its part where that part is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 40 24 30

   * - No.
     - Finding
     - Fix as built
     - Covered by
   * - R4-1
     - With timing tables that mix the split copy and the unmodified subcircuit, the long-PMOS fault of ebufn_4 reaches only the fit points, and refinement from unmodified runs hides it from the held-out timing gate.
     - The split agreement gate runs each event's grid centre on the unmodified subcircuit too, in the split copy's window, and requires delay, slew and internal energy to agree within 0.1%, or 0.05 ps and 0.05 fJ.
     - tests/split_agreement.rs: cases just inside and past each limit, and a split copy of clkinv_8 with one nfet twice as wide, which misses by 68.8 of the bound (59.46 against 63.85 ps). The ebufn_4_long_pmos [[fault]] entry, caught at the grid centre of A when !TE_B (rise delay 233.77 against 147.02 ps, 371 of the bound).
   * - R4-2
     - An ss and ff sample of clkinv_8, xnor2_1 and ebufn_4 holds two cell classes, and abc refuses it.
     - Not built yet. The sample of the corners is clkinv_8, ebufn_4 and the four mapping cells.
     - synth/map.ys on the ss and ff libraries, when built. Rows unbuilt:release:ss_corner and unbuilt:release:ff_corner.
   * - R4-3
     - A tie margin in the nine-run selection selects nearly every side state of a221oi_1's C1.
     - An event is selected only where it holds the largest value of one of a group's four delay and transition tables at one of the nine fit points, an exact tie selecting all.
     - `ebbwatt compare` in CI between the verified and the nine-run library, and tests/nine_runs.rs, whose constructed library hides a slower event between the fit points (caught, 200 against 180 ps). The unit tests of src/library/timing.rs test the selection in both orders, a tie, a NaN and a missing point.
   * - R4-4
     - The nine-run mode had no rule for events that the verified run leaves out.
     - The nine-run mode leaves out every event and cell that the pending list names as left out, and its report lists the events that no verified run has judged.
     - tests/nine_runs.rs doubles one xnor2_1 event's direct energies in a copy: the verified library leaves the event out by its gate, the nine-run library by the pending row, and the two compare equal.
   * - R4-5
     - Input-power held-out slews at 1.3 and 4.7 never test the last interval.
     - Not built yet (input power issue). The held-out slews are 1.3 and 5.3.
     - The held-out input-power check at index 5.3, when built. Row unbuilt:release:input_power.
   * - R4-6
     - Probes on the outer edges and the diagonal only, triggered at the full bound, left misses at light loads in the last slew interval (xnor2_1 B to Y, 37.61 ps written against 41.11 ps at slew index 5.7 and load index 1) and at (5.72, 3.46), 1.12 of the bound.
     - 28 probes on a 7 by 7 grid, a trigger at half the bound, a second round on the new cells, and a probe past the full bound on the final tables leaves its cell out. H4 (5.7, 1.3) joins the held-out points. The cap of added points per axis was changed after measurement (Section 8).
     - tests/off_grid.rs runs the point (5.72, 3.46) directly and reads the committed library (210.36 ps written against 211.05 ps direct in the run of Section 8, 0.06 of the bound), and a miss must stand on signoff/pending. The held-out timing gate judges H4. The unit tests of src/simulation/refine.rs count the 28 probes and test the trigger exactly at half the bound and just past it.
   * - R4-7
     - Section 10 allowed 15 minutes for the faults, signoff and the nine-run build on ten cells, while two cells already took 12.5 to 14 minutes.
     - CI's time pinned to two cores is given in every closing note, and the ss and ff sample narrows first if a projection passes 50 minutes.
     - The closing note of each landing.

8 Review of the Refinement Cap
==============================

Measurement on clkinv_8 and xnor2_1 showed that the cap of three added points per axis of revision 4 could not serve clkinv_8 (Section 6 of the datasheet), so the cap became the number of intervals of the kit's axis, six on a 7 by 7 grid, over both rounds. A reviewer who had no part in the change received the specification, revision 4 of the plan and the changed text of its Sections 6.1 and 10, and read neither the source nor the datasheet. It built its own testbench and replayed the changed rule on 25 by 25 grids of quarter positions for clkinv_8, xnor2_1, a221oi_1 and mux2i_2 at tt and ss_100C_1v60, with eighth positions and the off-grid points on five of them. Its replay reproduced the change's own figures exactly. The faults it showed are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4A-1
     - A probe run by the one event that is slowest at its corners misses every table in which another event is the largest. In a221oi_1 A1 to Y, the side state B1=1, B2=0 holds the largest cell_rise and B1=B2=0 the largest cell_fall, and at (6, 0.25) the two differ by about 14% (cell_rise 461.5 against 404.8 ps, cell_fall 105.2 against 122.8 ps). As written, 25 probes end past the bound (worst 3.32) and a221oi_1 is left out, and mux2i_2 A0 to Y is left out with 61 (worst 31.6). Judged against the group's largest value, the worst is 0.46 and 0.43.
     - high
     - Each probe is run by every event that holds the largest value of one of the four delay and transition tables at one of its corners, an exact tie choosing all, and each table is judged on the largest value that the probe's runs give for it.
     - The unit tests of src/library/timing.rs take the review's a221oi_1 values at (6, 0.25) in both orders: both events are chosen, the side state with the larger cell_rise alone misses cell_fall by 3.35 of the bound, and both together miss by nothing. A tie chooses both, and a missing corner or a NaN fails. A tt run of a221oi_1 and mux2i_2 comes with the issue that characterises them.
   * - R4A-2
     - Section 10's totals and its projection of 45 minutes no longer hold. a221oi_1's C1 group (nine events) costs 104 + 9 × 107 = 1067 transients at tt, so a221oi_1's worker gains 2100 to 2760 transients, and every ss group measured fills both caps (110 probes and 230 transients for clkinv_8), about 990 to 1870 CPU seconds per ss corner against 730.
     - high
     - The budget is restated per group from measured counts in the datasheet as cells are added, and CI's cell sample at each corner is chosen under the rule that a projection past 50 minutes narrows the sample first. The run summary counts the fit, direct, probe and refinement transients of every event.
     - CI's time pinned to two cores in every closing note. Rows unbuilt:cell:a221oi_1, unbuilt:release:ss_corner and unbuilt:release:ff_corner stand until those parts are built and counted.
   * - R4A-3
     - "Until an axis holds its cap" can be read as stopping every addition once one axis is full, which gives other tables than the change's own figures.
     - An axis that holds its cap takes no more points, and the other axis still does.
     - The unit test of src/simulation/refine.rs in which the slew axis has one place left and a load is still added.

The reviewer found sound that probe and added positions (quarters) never meet H1 to H4 or S1 to S3 (tenths), that the cells split by round-two additions and never probed stay within 0.49 of the bound at tt and 0.77 at ss, that the kit cells never probed reach at most 0.58 after refinement, that six points per axis served every group it measured at tt (worst 0.43 to 0.48) and at ss (0.27 to 0.75, with no spare on a221oi_1's C1), that the nine-run library's selection picks exactly the events that R4A-1 needs, and that the fixed case of xnor2_1 at (5.72, 3.46) reads 0.06 of the bound on its own replay.

9 Review of the Settle Mean and of Two-Output Events
====================================================

fa_1 brought two changes. The settle current became the mean of four time steps ending two steps before the window's end, because a single sample of fa_1's well currents rang by about 1% of their peak at the 5 ps step cap and fa_1 spent 258 settle retries in 2179 transients. Events that switch two outputs became a class of their own (multi-output), fitted by the form of Section 5.1 to the toggle's whole internal energy and split equally between the two output groups. A reviewer who had no part in either change received the specification, revision 4 of the plan and the text of both changes, and read neither the source nor the datasheet. It ran about 260 transients of the plain fa_1 netlist with a deck and a fit of its own, and OpenSTA on small libraries of its own. The faults it showed are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4B-1
     - OpenSTA 3.1.0 does not add the half of each output's group that the split assumes. Where an output's function holds the related pin, it ignores `when` and averages every group of that pin equally, so on SUM the two half-energy groups of A are averaged with the two whole-energy groups of the events that switch SUM alone. With measured fa_1 energies in the tables, CIN toggling under A=0 and B=1 gives 15.597 fJ per toggle from report_power against 16.244 fJ direct (-4.0%), and -4.2% at 1.5 ns with COUT at load index 0 and SUM at 6.
     - medium
     - The equal split stays. It is exact when the side inputs toggle independently and uniformly, which the report_power cross-check drives (every input once per round in an order from a fixed seed), and a toggle in one held state can be off by the measured 4.2%. The datasheet says so, and the same averaging applies to every cell with several events on one arc.
     - The report_power cross-check on the library that holds fa_1's energy, whose demo maps its adder onto two fa_1 with eight toggles that switch COUT and SUM together. It missed by -5.57% at the landing of fa_1, and by -9.19% once the demo's bus mapped onto ebufn_4 as well, mostly for energy of input toggles that switch no output and for the three-state weighing of Section 12 of the datasheet, and stands in signoff/pending as miss:case:report_power_adder_demo. In the later run the two fa_1 instances differ from ngspice by -1.88% and -0.58% over their toggling steps.
   * - R4B-2
     - The change did not name the output whose slew is τ_o in the form of Section 5.1. COUT's and SUM's slews differ by a factor that changes over the fit points (19.1 against 26.4 ps at slew index 3 and load index 0, 1.647 against 0.671 ns at 6 and 6), and the reviewer's own fit of A with B=1 and CIN=0 missed the unused grid points by 0.72 to 0.91 of the bound depending on the choice.
     - low
     - None yet. The flow takes the larger of the two slews, which was not chosen on S1 to S3. The held-out energy gate judges the result on every event.
     - The held-out energy gate on fa_1's events.
   * - R4B-3
     - No gate point loads the two outputs unequally, because the held-out points put both at the same index. At the extremes the equal split's own error reached 0.35 fJ (0.33 of the bound: CIN with A=0 and B=1 at slew index 6, COUT at load index 6 and SUM at 0, 21.35 fJ predicted against 21.00 fJ).
     - low
     - None yet. Twelve direct runs with reversed unequal loads would hold the split to the same bound.
     - Not covered. Named in the closing note of the landing.

The reviewer found the settle mean sound. At slew index 3 and load index 0 the single sample of VNB alternated in sign at every step (8.0e-8 to 8.5e-8 A after a peak of 8.25e-6 A), while the mean read -1.66e-10 A. Over all 49 grid points of two events, the sample passed 1% in 21 of 196 windows (worst 5.97%) and the mean in none (worst 0.24%). In windows cut to 0.05 to 0.5 of their length on real tails, the mean failed wherever the sample did, and slightly earlier. At the smallest slews the two-step guard kept the next ramp's first step (-6.08e-7 A on VPB at load index 6) out of the mean. The ringing moved internal energy by at most 0.0105 fJ against runs with a step ten times smaller, and the meter agreement by at most 0.18 of its bound. The gear method removed the ringing at the same cost but moved COUT's slew by 0.58 ps against 0.19 ps and worsened the meter agreement, so trapezoidal integration stays. The reviewer also found that exactly one C·V_dd² is subtracted per two-output toggle, because COUT follows the input and SUM goes the other way in all six such events, and that fitting at the larger of the two loads moves SUM's half by at most 0.0032 fJ.

10 Review of the Refinement Events
==================================

In the verified flow every event of a timing group runs all 49 grid points before refinement, so the probes and the added rows and columns of a group became the work of the events that hold the largest value of one of its four delay and transition tables at one or more of the 49 points, an exact tie selecting all. This is the selection of the nine-run library applied with all 49 points known. It took a221oi_1 from 3803 to 2474 transients. A reviewer who had no part in the change received the specification, revision 4 of the plan and the text of the change, and read neither the source nor the datasheet. It ran 5446 transients of the plain a221oi_1 and mux2i_2 netlists with a bench of its own (fixed settle windows, no meters): every event of both cells on a 13 by 13 grid that holds the 49 nodes and every geometric midpoint, and eight a221oi_1 events at 110 further points in the last slew interval and along the largest loads. It simulated neither xnor2_1 nor fa_1, nor H1 to H4, nor an extracted netlist. The findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4C-1
     - No case was found in which an event that the rule drops is the largest between the nodes. The rule removes a safeguard, though. An event that neither library selects is no longer run anywhere off the nodes, the nine-run comparison selects a subset of the verified events, and H1 to H4 miss the largest-load edge between slew index 4 and 5.5, where every thin margin lay. The closest approach was a221oi_1's C1 with A1=0, A2=1, B1=1, B2=0 in cell_fall at slew index 4.25 and load index 6, 295.025 ps against 295.371 ps written, 0.0234 of the bound below it (B1 with A1=0 and A2=1: 0.030 below at (4.75, 6)).
     - low
     - None yet. Running each unselected event at the probes that triggered an addition, and adding it to the selection where it exceeds the largest, would restore the safeguard at no more than 392 transients on a221oi_1.
     - Not covered by a gate. Listed in signoff/pending as measure:refinement_events with the measured margin.
   * - R4C-2
     - The text of the change can be read as running every probe by every selected event, in place of the amended rule that runs each probe by the events that are the largest at one of its corners.
     - low
     - The per-corner rule stands, and the selection limits who runs the probes and the added rows and columns. Section 6 of the datasheet and the run summary say so.
     - The unit tests of src/library/timing.rs that choose events largest in different tables, in both orders, and judge each table on the largest run of a probe.

The reviewer found the selection counts of the change on its own bench (C1 1 of 9, A1 2 of 3, A2 2 of 3, B1 1 of 3, B2 1 of 3, every mux2i_2 event largest somewhere), and on the 13 by 13 grids and the 110 further points no dropped event was the largest anywhere, so both rules write the same tables at every point it ran. C1's nine states spread by 0.81 to 2.96 ps in cell_fall at load index 6. Mirror states of C1 agreed at 658 of 676 entries and within 0.001 ps elsewhere, so the tie rule costs at most 0.0005 of the bound. Events that are the largest in a transition table and not in a delay table exist (mux2i_2's A0 with A1=0 holds rise_transition at all 49 nodes), but each such event also held a delay table somewhere, and the rule keeps all four tables.

11 Review of the Edge Runs and the Edge Probes
==============================================

The edges of the timing tables now come from runs that start from the DC state, and the probes cover all four edges of the grid (Sections 2 and 6 of the datasheet). A reviewer who saw only the specification and the text of the change worked 51 edge runs and the fa_1 case below on the plain netlists with a bench of its own. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R5-1
     - Edge windows of 2·(d⁺ + s) + 0.1 ns with 48 probes projected 62 to 73 minutes of CI on two cores.
     - high
     - Windows of 1.25·(d⁺ + s) + 0.05 ns, whose crossings are read only past the far threshold, so a short one is retried.
     - tests/settle.rs, and the timed CI run.
   * - R5-2
     - fa_1 B to COUT fall_transition under !A&CIN at 0.47 ns and 0.5 fF overshot by 1.07 of the bound.
     - medium
     - Probes on the first intervals and on the smallest-slew and smallest-load edges.
     - tests/off_grid.rs.
