# Ebbwatt Datasheet

## 1 Design

Ebbwatt characterises sky130_fd_sc_hd cells at transistor level and writes a Liberty library of corner tt_025C_1v80. Each cell is simulated by one ngspice process in pipe mode, which loads the kit's combined sky130 models (section tt) and the cell's plain subcircuit once, with `.option scale=1e-6`. The driver sends each block of commands followed by an echoed marker, reads the printed `name = value` lines up to it, and fails the point on any error text, failed `meas` or missing value. No value is ever defaulted.

The logic step runs four DC operating points per input vector: the outputs under a 1 Mohm pull to ground, under a 1 Mohm pull to VDD, the supply current with the pulls removed, and the leakage point of Section 11. An output within 10% of the same rail under both pulls is driven, and one that follows the pull is three-state. The truth table gives each output's function as a minimal sum of products, and the input events. An input event is one input pin and one assignment of the other inputs under which toggling the pin toggles an output. Its `when` is that assignment. A pin that enables and disables a three-state output gives a three-state event under each assignment of the other inputs, with one toggle that enables the output and one that disables it (Section 12).

Each input event is run at the nine fit points of the kit's grid (slew and load indices 0, 3 and 6) on the metered split copy of Section 5, which give the energy forms of Section 6 their data. A second ngspice process of the cell's worker then runs the kit's subcircuit as it is at the other 40 grid points, at the held-out and selection points of Section 6, and at the grid's centre once more. The delay and transition tables take their values from the split copy at the nine fit points and from the direct runs at the other 40, so no separate sweep is run. The direct runs keep only their edges for the tables, and their energies reach only the held-out gate. The timing probes of Section 6 run in the same process as the direct runs.

Tables that mix the two netlists are sound only while the two agree. The split agreement gate therefore requires every delay, slew and internal energy of each event's grid centre to agree on both netlists within 0.1% of the larger value, or 0.05 ps and 0.05 fJ where those are larger. The direct run of the centre uses the split copy's window, so both are integrated over the same time steps. Run in a window sized from another point, the same two netlists differed by up to 0.43 ps in delay and 0.08 fJ in energy on xnor2_1 (2.2 times the bound). A run may also spend at most one settle retry per 50 transients, counted over every kind of run of every event, and a run that spends more fails with the events named.

## 2 Testbench

Each fit and direct point takes two transients. The energy run covers both toggles of an event: the input ramps up over slew/0.6, the cell settles, the input ramps down and the cell settles again. The energies of both toggles come from it. Internal nodes keep their history, so its falling toggle does not start from the DC state of the high input. The node between xnor2_1's two series PMOS starts B's falling toggle (A high) at 0.772 V after the rising toggle, but at 1.800 V from the DC state, and at slew index 1 and load index 2 the delay is 73.73 ps against 76.08 ps (tests/history.rs measures this pair on every run). The edge run therefore starts from the DC state with the input high, lets the input fall ten time steps in, and reads only delay, transition and each output's level at the window's end. Delay and transition of the rising toggle come from the energy run, which starts from the DC state of the low input, and those of the falling toggle from the edge run, so every edge of the timing tables starts from the DC state of its starting vector, as signoff's arcs runs and the held-out timing gate do. The energy run's own falling edges size the windows of later points and give the energy forms their output slew. A point that serves only the timing tables (a probe or an added point of Section 6) runs no energy run and takes two edge runs, one for each direction of the input, each measuring only the group's output. The direct runs of the held-out gates use the same runs. The settle current is read as a mean over four steps because a single sample of a well current rings from step to step at the 5 ps cap (fa_1's VNB by about 1% of its peak), and the two-step guard keeps the next toggle's ramp out of it. The bench parameters are listed in the following table.

| Parameter | Value |
|-----------|-------|
| Input ramp, full swing | slew / 0.6, from the 20% and 80% slew thresholds of the kit's header |
| Settling time after each ramp | 5 × expected output slew + 0.5 ns |
| Expected output slew | the largest output slew of the previous load at the same slew, scaled by the load ratio, or the input slew at the first load |
| Settle rule | the current of each of VPWR, VPB, VGND and VNB, as its mean over four time steps that end two steps before the window's end, lies within 1% of its own largest excursion from its DC current in the new state |
| Residual rule | at the window's end V_dd·C·\|V_end − rail\| summed over the switching outputs is at most a tenth of the toggle's held-out bound (5% or 1 fJ, whichever is larger) |
| Settle retries | at most 3, each doubling the settling time, for a window that misses either rule |
| Edge run window after the ramp | 1.25·(d⁺ + s) + 0.05 ns, with d⁺ the largest positive delay and s the largest output slew of the same toggle in the energy run, or, at a timing-only point, of the event's edges of that direction at the corners of its cell (5 × expected output slew + 0.5 ns where none is known) |
| Edge run rail rule | every measured output ends within 10% of the supply of its rail, or the window is doubled as a settle retry. Delay and slew are read only where the output has passed its far slew threshold, so a short window is retried and never fails a `meas` |
| Maximum time step | the smaller of slew/20 and 5 ps |
| Simulator options | reltol=1e-4 and scale=1e-6, set once in the deck template |
| Supplies | VPWR, VPB, VGND and VNB from separate ideal sources |
| Output pull in transients | 1e15 ohm to its own source |

Delay is measured from the input's 50% crossing to the output's, and slew between the output's 20% and 80% crossings. Supply energy is V_dd times the charge drawn from VPWR and VPB over the toggle's window. It is measured a second way by the RC power meter of Yacoub and Ku (Section II-A), with r_x of 1 mohm, C_Y of 1 pF, R_Y of 1e12 ohm and g_m = (V_dd/T)(C_Y/r_x), T being the transient's length. The meter's energy over a window is the change of V_Y times T. The testbench holds the split copy of the cell of Section 5, so one meter sits on each supply pin and one on each stage's own VPWR and VGND port, and the meters of one supply add up to its source current. A point fails when the two methods differ on internal energy by more than 0.5% of the larger or 0.05 fJ, whichever is larger. The internal energy of a toggle is the supply energy less V_dd·C·(V_end − V_start) for each output that rises, with the output's levels taken at the two ends of the window, and less leakage, which is V_dd times the DC supply current of the new state times the window length. An output that has not quite reached its rail is thus charged only for the swing that the supply delivered. Where a toggle switches two outputs (six events of fa_1), its internal energy is split equally between their groups. OpenSTA averages every group of an arc whose function holds the related pin, whatever its `when`, so the split is exact for side inputs that toggle independently and uniformly, and a toggle under one held state can read up to 4.2% low (Section 9 of the design review). Input capacitance is the charge drawn from the input source over the swing, at the grid's middle point (slew and load index 3), averaged over the pin's events.

## 3 Liberty Output

The library repeats the kit header's units, thresholds, operating conditions, voltage_map and driver waveform. Each cell has its area from the kit's LEF, cell_leakage_power and one leakage_power group per input vector (Section 11), pg_pin groups VPWR, VGND, VPB and VNB, and pins with related_power_pin and related_ground_pin. There is one timing group per input, output and timing sense, holding the largest delay and slew over the events of that sense, and a three-state output adds a three_state_enable and a three_state_disable group from its enable pin (Section 12). There is one internal_power group per event and output, with related_pin and `when`, unless the event missed the held-out energy gate of Section 6 and was left out. Its rise_power and fall_power tables are the form that models/forms.txt names for the event's class (Section 6), the surrogate of Section 5.1 of the plan or the stage model of its Section 5.4, evaluated on the kit's power index. Geometric midpoints are added where the form at an interval's centre differs from the bilinear value of its corners by more than a quarter of the bound, in at most two rounds. The kit's index points are always kept, and the swept energies are not written.

## 4 Results at tt_025C_1v80

The figures in this section come from `make sample` (the command `ebbwatt lib --corner tt_025C_1v80 --pending signoff/pending`) on 2026-12-23, ten cells, run on the tree of commit 7bb5e64, and from the `signoff run signoff/ebbwatt.toml` of the `make check` that followed it, unless a paragraph names another run. The testbench held the split copies and the unmodified subcircuits of the kit's plain netlists. The cells are listed in the following table with their transients and their worst held-out errors as shares of the bounds of Section 6.

| Cell | Events | Transients | Retries | Held-out energy | Held-out timing | Energy written |
|------|--------|------------|---------|-----------------|-----------------|----------------|
| a221oi_1 | 21 | 5952 | 30 | 0.67 | 0.30 | no, kit median (Section 8) |
| fa_1 | 12 | 5489 | 29 | 0.85 | 0.34 | no, kit median (Section 8) |
| ebufn_4 | 3 | 1390 | 0 | 1.80 | 0.56 | no, held-out gate and kit median (Section 12) |
| mux2i_2 | 6 | 3464 | 0 | 0.63 | 0.34 | yes |
| xnor2_1 | 4 | 2118 | 0 | 0.97 | 0.30 | no, kit median (Section 8) |
| clkinv_8 | 1 | 660 | 0 | 0.14 | 0.33 | yes |
| nand2_1 | 2 | 1276 | 2 | 0.20 | 0.31 | yes |
| nor2_1 | 2 | 1348 | 2 | 0.21 | 0.27 | yes |
| inv_1 | 1 | 687 | 1 | 0.07 | 0.40 | yes |
| buf_1 | 1 | 416 | 0 | 1.01 | 0.28 | no, held-out gate (Section 6) |

signoff's reference check gave a kit timing median of 14.8% over 14476 table entries (limit 25%), with ebufn_4 the furthest cell at 20.6%, and its arcs check passed 297 of 309 items. The twelve that it did not pass are ebufn_4's delays and slews, and they stand open under the two tool: rows of Section 12. The run spent 22800 transients with 64 settle retries (limit 456), and the worst meter disagreement over the fit points of every cell was 0.077 fJ on -26.74 fJ (clkinv_8, A rising, slew index 3, load index 0), 57% of its bound. The edge runs and the probes of all four edges (Sections 2 and 6) left every internal_power, leakage_power and capacitance entry of the library equal to the printed digit. Every timing group of a221oi_1 and mux2i_2 holds several events, whose probes and added points are run only by the events that are the largest at one of the group's grid points (Section 6). One cell runs in one ngspice process, so the slowest worker sets the run's wall time. Run alone on one core each, at the same time and from empty build folders, fa_1 took 3499 s of wall time and 5489 transients, against 2893 s and 1951 transients in the flow of commit a7d1110 (1.21 of its wall time), because the edge runs are short and a probe's two edge runs cost less than the one transient of both toggles that it ran before.

The transients of the flow without a separate sweep were compared with the flow before it in the run of `make sample` at commit 9bc0135 on 2026-12-23, which held clkinv_8 and xnor2_1 only. The following table lists them per event, with those of commit b7bd7f7, which swept all 49 grid points on the split copy and then ran the direct points again.

| Cell | Event | Fit | Direct and centre | Probes | Refinement | Total | Before |
|------|-------|-----|-------------------|--------|------------|-------|--------|
| clkinv_8 | A | 9 | 48 | 104 | 107 | 268 | 307 |
| xnor2_1 | A when !B | 9 | 48 | 92 | 68 | 217 | 256 |
| xnor2_1 | A when B | 9 | 49 | 66 | 39 | 163 | 202 |
| xnor2_1 | B when !A | 9 | 48 | 98 | 94 | 249 | 288 |
| xnor2_1 | B when A | 10 | 49 | 60 | 33 | 152 | 191 |

The run spent 1049 transients, against 1244 before (0.84), with 5 settle retries (limit 20). Every group of these two cells holds one event, so the probes cost the same in both flows. From empty build folders on the same two cores in the same hour, two runs of each gave a median wall time of 242.0 s against 267.9 s (ratio 0.90 pair by pair) and 397 CPU seconds against 414 (0.96), and the largest process held 104 MB. The split agreement gate's largest difference was below 0.01 of its bound on both cells (clkinv_8 63.8534 ps in both fall delays, xnor2_1 51.9232 against 51.9231 ps in a fall slew). Against the library of commit b7bd7f7, compared at its own index points, the largest change of a delay was 0.29 ps (0.15%, xnor2_1 A to Y cell_rise), of a slew 0.06 ps, and of an energy 1.03 fJ (6.1%, xnor2_1 A when B fall_power at 0.651 ns and 69.6 fF). The energies moved because the fit points are now run one after another, so each point's window is sized from another point than in the full sweep, and the steep cut-off of that event's form follows small changes in its nine energies.

In that two-cell run five transients were retries, each a point run again with a doubled settling window after the first window missed the settle or residual rule. Answers are kept in build/raw/ keyed on the ngspice version, the deck, every model file that the deck loads and the exact block sent, so a rerun simulates only changed blocks and the stage model's DC tables (Section 6). An `ebbwatt lib --corner tt_025C_1v80 --pending signoff/pending` into an empty build folder, which simulated every block afresh, took 198.6 s of wall time on six cores on 2026-12-22, with one ngspice process per cell at a time, and xnor2_1's worker set that time. The commit before the stage model (295054e) took 174.5 s on the same cores in the same hour, so the stage model costs 1.14 times the wall time, and xnor2_1's four DC tables took 30 s in another run of this build. Wall times on this machine vary from run to run: that other run of the same command took 254 s on eight cores. Each cell's device sizes were also swept in DC, 73 points per size, two sizes per cell.

A probe program outside the repository, which reran every point of both cells through the flow's own testbench and reading code with four times the settle time, found that the longer windows moved xnor2_1's internal energies by up to 0.157 fJ (event A when !B, falling input) and clkinv_8's by up to 0.057 fJ. The xnor2_1 part comes from a slow drift of an internal node that neither settle rule sees, and it stands on signoff/pending as measure:settle_rule.

The comparison of delays and slews with the kit's shipped tables, from signoff's reference check, is listed in the following table.

| Cell | Table entries | Median error |
|------|---------------|--------------|
| clkinv_8 | 196 | 18.3% |
| xnor2_1 | 784 | 13.0% |
| Library | 980 | 14.5% (limit 25%) |

The cross-check tests (tests/cross_check.rs and tests/a221oi_1.rs) run second ngspice decks, written independently of the testbench template with fixed windows, and compare them with the written library read back and interpolated. Their cases gave the results in the following table, in a run of both tests after the `make lib` of this section on 2026-12-23. The clkinv_8 case is event A at 0.1224745 ns and 0.0262825 pF, between grid points, where the written table holds the stage model's prediction. The xnor2_1 case is event A when B at slew index 2 and load index 4 (0.0531329 ns, 0.0134283 pF), a grid point that no fit uses, where the table holds the surrogate of Section 5.1. The a221oi_1 case is C1 with the side state A1&!A2&B1&!B2, the slowest of C1's nine at 0.122474 ns and 2.39486 fF (slew index 4, load index 2), 190.31 ps against 161.09 ps for the next two. Its delay is compared with the written cell_rise of C1 to Y, which holds the largest over the nine states. The verified library leaves the energy of xnor2_1 and a221oi_1 out (Section 8), so those two cases read the library that `ebbwatt merge` writes from the same characterised cells.

| Case | Value | Written library | Second deck |
|------|-------|-----------------|-------------|
| clkinv_8 A | A rises, Y falls (fall_power) | -24.726 fJ | -24.782 fJ |
| clkinv_8 A | A falls, Y rises (rise_power) | 47.288 fJ | 47.327 fJ |
| xnor2_1 A when B | A falls, Y falls (fall_power) | 16.307 fJ | 16.448 fJ |
| xnor2_1 A when B | A rises, Y rises (rise_power) | 1.192 fJ | 1.230 fJ |
| a221oi_1 C1 when A1&!A2&B1&!B2 | C1 falls, Y rises (cell_rise) | 190.309 ps | 190.309 ps |
| a221oi_1 C1 when A1&!A2&B1&!B2 | C1 rises, Y falls (fall_power) | -1.599 fJ | -1.649 fJ |
| a221oi_1 C1 when A1&!A2&B1&!B2 | C1 falls, Y rises (rise_power) | 11.358 fJ | 11.427 fJ |

The clkinv_8 case allows 2% or 0.2 fJ, the bound it had when its table held the swept energies. The other energies allow the held-out bound of 5% or 1 fJ, because the written values are predictions, and the delay 5% or 2 ps. The a221oi_1 delay agrees to the printed digit because the written value at a grid point that no fit uses is a direct run of the same subcircuit, so that case checks the stimulus, thresholds, units and the choice of the slowest state rather than interpolation. Copies of the library with rise_power and fall_power exchanged, or with the values scaled by 1e-3, fail every energy case, and a copy with the a221oi_1 delay doubled fails its delay.

Plain netlists carry no junction capacitance, so their energies run below the kit's (Section 8).

## 5 Meter-Pair Split

The netlist step groups each cell's transistors into channel-connected stages (clkinv_8 has one, xnor2_1 two, ebufn_4 three and fa_1 four) and writes a copy of the subcircuit in which every stage has its own VPWR and VGND port. The testbench feeds each of these ports through its own meter. The tests in tests/netlist.rs run the kit's subcircuit and the split copy side by side in one deck. For clkinv_8 (slew index 2, load index 4) and xnor2_1 (0.1 ns, 10 fF) the two agree on delay, supply energy and ground charge to every digit that ngspice prints.

For each toggle and stage the split takes the meter that does not carry the stage's load charge. This is the power meter while the stage output falls and the ground meter while it rises, and over the two toggles of an event it is the pair sum P1(T) − P1(t1) + P2(t1) of Yacoub and Ku (Section II-B). The reading holds the crowbar energy and a signed coupling part, which is mostly the gate charge that the input ramp pushes through the turning-off devices into the rail. The coupling part is taken as the reading at the fastest slew of the same load, and the rest is the short-circuit part. At the heaviest load of clkinv_8 (1.38 pF) every pair reading stays within 20 fJ, against the 4.5 pJ of C·V_dd² that the other meter carries.

The short-circuit part is compared with the crowbar law. K' and |V_t| of every device size come from a DC sweep of that device alone with |V_ds| = V_dd/2, from the tangent to sqrt(I_d) at its steepest point. A stage's pull-down and pull-up gains are combined from K'·W/L of their devices, with 1/β adding in series and β in parallel, and a device whose gate is held off is dropped. With w = V_dd − V_tn − |V_tp| and the input's full ramp τ, the unloaded crowbar energy of one edge is the following.

E = τ · (w³/6) · β_n·β_p / (√β_n + √β_p)²

With equal gains and thresholds this is half the lecture's (K'/12)(W/L)(V_dd − 2V_t)³ (τ/T) times V_dd·T, the energy of one of its two transitions. The law applies only to a stage whose one switching gate is the input ramp, and the report names the reason where it does not (xnor2_1's output stage, whose input ramp and internal node switch together).

The figures below come from the `make lib` of the run in Section 4 and are reported in full in reports/tt_025C_1v80/meter_pairs.md. The extracted parameters are listed in the following table.

| Device | W/L (um) | K' (uA/V²) | \|V_t\| (V) |
|--------|----------|------------|-------------|
| sky130_fd_pr__nfet_01v8 | 0.42/0.15 | 158.0 | 0.659 |
| sky130_fd_pr__nfet_01v8 | 0.65/0.15 | 156.7 | 0.652 |
| sky130_fd_pr__pfet_01v8_hvt | 1.00/0.15 | 41.5 | 0.786 |

The short-circuit share of internal energy, each summed over an event's two toggles, is listed in the following table at the slowest slew (1.5 ns) with the lightest load, and at the grid's centre (slew and load index 3).

| Cell | Event | Slowest, lightest | Centre |
|------|-------|-------------------|--------|
| clkinv_8 | A | 65.8% | -46.1% |
| xnor2_1 | A when !B | 4.8% | -5.9% |
| xnor2_1 | A when B | 11.3% | -6.8% |
| xnor2_1 | B when !A | 18.5% | -10.4% |
| xnor2_1 | B when A | 10.4% | -9.2% |

At the slowest slew and lightest load clkinv_8's short-circuit part is 19.50 fJ with the input rising and 23.97 fJ with it falling, against 16.03 fJ from the law, ratios of 1.22 and 1.50. The test tests/meter_pairs.rs recomputes the law for the rising input by summing the lesser square-law current over the ramp, and requires the measured part within a factor of 1.5 either way of it, so a factor of 2 on either side fails. The same test requires every pair reading at the heaviest load to stay below a tenth of C·V_dd², which a swap of the two meters would break. On xnor2_1 the ratios range from 0.21 to 1.37, and they are lowest on the output stage, whose pull-up and pull-down each hold two devices in series.

The coupling part changes with slew, because the output moves during a slow input edge and not during a fast one. The remainder is therefore negative at mid slews (clkinv_8 at the grid's centre, -6.86 fJ with the input rising), and it is a crowbar estimate only at the slowest slews and light loads. This stands on signoff/pending as measure:pair_coupling. The split is a diagnostic, and the Liberty values come from the total.

## 6 Forms, Stage Model and Held-Out Gates

Each toggle series of an event (the input rising or falling) is predicted by one of two forms, which models/forms.txt fixes per class of events. An event is single-node when only its output stage switches and that stage has no node inside it, stack-node when only its output stage switches and it has series-stack nodes, and multi-stage when another stage's output switches too.

The first form is that of Section 5.1 of the plan, fitted to the event's nine fit points, the kit grid's slew and load indices 0, 3 and 6.

E(τ, C) = a + k·τ·g(α·τ/τ_o) + q/(1 + β·τ/τ_o), with g(x) = xⁿ/(1 + xⁿ)

Here τ is the full input ramp (slew/0.6) and τ_o the output slew, interpolated from the nine measured output slews as ln τ_o by a thin-plate spline in (ln τ, ln C). The fit is a least-squares problem (the levenberg-marquardt crate) weighted by the inverse of each point's bound. It starts from 81 fixed points, and k, n, α and β are fitted as logarithms so that they stay positive. k starts from the crowbar law of Section 5, summed over the stages that the input ramp drives. This form was chosen on the 40 grid points of clkinv_8 and xnor2_1 before the selection points existed, so the gate's result on those two cells is not free of that choice. The parameters of every series are listed in reports/tt_025C_1v80/summary.md. Several are not physical and should not be read as crowbar constants. On xnor2_1's event A when !B with the input falling, for example, k is 3.9e7 J/s with α at 8.4e-27, because only their product shapes the curve there, and n reaches 287 (B when A, input falling) where the cut-off acts as a step.

The second form is the stage model of Section 5.4 of the plan. One nested DC simulation per event forces the output through the bench's pull (1 µohm) from -0.6 V to 2.4 V in 25 mV steps and sweeps the event's input from 0 to 1.8 V in 12.5 mV steps, 17545 points, with the side inputs at the event's state. It reads the output current, the output stage's supply current through a zero-volt source in the stage's power meter, and for each group of identical devices the intrinsic charges qg, qd, qs and qb, the capacitances cgdo, cgso, capbd and capbs and the device's own vgs, vds and vbs. Each terminal's charge is rebuilt from the intrinsic charge, swapped between drain and source where vds is negative and signed by the device type, plus the integrals of the overlap and junction capacitances along the device's own voltages. The output node's charge balance dQ_o/dt + C·dV_o/dt = I_o is integrated in charge form by the trapezoidal rule over the window that the bench's rule gives, with the table read bilinearly. The supply energy is V_dd times the supply current integrated along the trajectory plus the change of the supply terminals' charge, less the leakage and load energy subtracted as in the direct runs. A remainder a + b·τ per toggle, the energy of earlier stages and any constant, is fitted by weighted least squares to eight transients of the sweep, at slew and load indices {0, 3, 6} less the centre: the DC table carries the shape over load, the remainder needs only the three slews, and the centre adds neither. The event therefore spends one DC simulation and eight transients. The DC tables of a cell run in a second ngspice process of the cell's worker, after its transients, in event order and never from the cache: a DC solution starts from the state that the process left, and within reltol=1e-4 that state moved clkinv_8's written energies in the sixth digit when the tables ran after cached rather than simulated transients. The tables are megabytes each, so build/raw/ does not keep them, and they take about 6 s per event to run again. Series-stack nodes are taken quasi-statically from the same DC run, their charge attributed to the rail whose network joins them, and another stage is taken quasi-statically too. A stage driven by an internal node as a second state with its own table is not built and stands on signoff/pending.

The rebuilt charges give clkinv_8's input-pin capacitance as 17.981 fF against 17.973 fF from the charge over swing of a transient at the grid's centre, and 12.712 fF when a copy of the DC table's vectors drops the overlap capacitances (tests/stage_model.rs). The charge tables and the decision to fit nothing but the remainder were settled, before this build, on all 49 grid points of clkinv_8 and inv_1, and the DC table's input step of 12.5 mV was chosen in this build on clkinv_8's 49 grid points (worst share 0.59 at 50 mV, 0.18 at 25 mV and 0.11 at 12.5 mV over the whole grid). The held-out results of clkinv_8 and inv_1 are therefore not free of those choices.

The two forms were compared on every series in `make lib` (`ebbwatt lib --corner tt_025C_1v80 --pending signoff/pending`) of 2026-12-22, reported in full in reports/tt_025C_1v80/stage_model.md. The worst error of each series as a share of the energy bound, at the selection points and at the held-out points (the 40 unused grid points and H1 to H3), is listed in the following table.

| Cell | Event | Input | Class | S1 to S3, 5.1 | S1 to S3, stage | Held-out, 5.1 | Held-out, stage |
|------|-------|-------|-------|---------------|-----------------|---------------|-----------------|
| clkinv_8 | A | rising | single-node | 0.70 at S1 | 0.07 at S2 | 1.47 at (6,1) | 0.08 at (2,3) |
| clkinv_8 | A | falling | single-node | 0.03 at S2 | 0.01 at S2 | 0.37 at (6,1) | 0.03 at (2,3) |
| xnor2_1 | A when !B | rising | stack-node | 0.09 at S3 | 0.23 at S2 | 0.15 at (5,0) | 0.55 at (5,0) |
| xnor2_1 | A when !B | falling | stack-node | 0.09 at S1 | 0.33 at S2 | 0.17 at (5,0) | 0.52 at (5,0) |
| xnor2_1 | A when B | rising | multi-stage | 0.16 at S1 | fails at all 3 | 0.28 at (5,6) | fails at all 43 |
| xnor2_1 | A when B | falling | multi-stage | 0.15 at S2 | fails at all 3 | 0.25 at (3,4) | fails at all 43 |
| xnor2_1 | B when !A | rising | stack-node | 0.06 at S1 | 0.15 at S2 | 0.15 at (0,1) | 0.36 at (5,0) |
| xnor2_1 | B when !A | falling | stack-node | 0.05 at S1 | 0.31 at S2 | 0.08 at (5,6) | 0.35 at (4,0) |
| xnor2_1 | B when A | rising | multi-stage | 0.19 at S1 | 0.65 at S3 | 0.93 at H3 | 0.66 at (4,2) |
| xnor2_1 | B when A | falling | multi-stage | 0.51 at S3 | 0.50 at S3 | 0.88 at (0,1) | 1.19 at (4,6) |

Nine of the ten series are within the bound at every held-out point under the form of Section 5.1, and seven under the stage model. The classes chose on S1 to S3 as follows: single-node takes the stage model (0.07 against 0.70), stack-node keeps the form of Section 5.1 (0.09 against 0.33), and so does multi-stage, whose stage model fails at every point of xnor2_1's A when B (the quasi-static first stage drives the output below the table's -0.6 V at 10 ps and 0.5 fF). With the stage model, clkinv_8's internal_power group is written again. The 5.1 column is the form itself at each direct point, and the held-out gate below reads the written tables instead, whose interpolation adds to the error.

The stage model's edges were compared with the same direct runs, and no gate reads them yet. On clkinv_8 the worst delay error is 0.10 ps with the input rising and 0.14 ps with it falling at the held-out points, and the worst slew error 3.0% and 2.0%. On xnor2_1's stack-node events the edges are off by up to 51.66 ps (13.0 times the timing bound) and 31.5% in slew, because the stack nodes' charge is attributed to the rail and not to the output's side. In a probe run of this build, attributing the stack nodes' charge to the output instead brought xnor2_1's A when !B delays within about 10 ps of the direct runs on its 49 grid points, with energy errors of the same size (0.64 of the bound at the fit points), but made B when !A overshoot the table at 10 ps and 0.5 fF. The product keeps the plan's rule.

The direct runs use the kit's subcircuit as it is, with no split and no meters, in the characterisation's energy and edge runs (Section 2). Each event is run at the 40 grid points that no fit uses, at the held-out points H1 (slew index 1.3, load index 1.7), H2 (3.7, 4.3), H3 (5.3, 5.7) and H4 (5.7, 1.3), and at the selection points S1 (0.7, 2.3), S2 (2.3, 0.7) and S3 (4.7, 3.3), where i.3 lies 0.3 of the way from index i to i+1 on a logarithmic axis. That is 47 transients per event, and one more runs the grid centre for the split agreement gate of Section 1. The written library is read back, each table is interpolated as OpenSTA does it, and the result is compared with the direct internal energy. The gate judges the grid points and H1 to H4 with a bound of 5% or 1 fJ, whichever is larger. An event that misses is left out of the written library and must stand in signoff/pending with its measured error, and the rest must then pass. The verify step also fails when a held-out point lies on an index of a written table.

The figures below come from the run of Section 4 and are reported in full in reports/tt_025C_1v80/held_out.md. The worst error of each event as a share of its bound is listed in the following table.

| Cell | Event | Form | Unused grid points | H1 to H4 | S1 to S3 | Written |
|------|-------|------|--------------------|----------|----------|---------|
| clkinv_8 | A | stage model | 0.08 at (2,3), input rising | 0.14 at H3 | 0.10 at S2 | yes |
| xnor2_1 | A when !B | 5.1 | 0.18 at (5,0) | 0.12 at H4 | 0.13 at S1 | yes |
| xnor2_1 | A when B | 5.1 | 0.97 at (5,6), input falling | 0.46 at H3 | 0.17 at S1 | yes |
| xnor2_1 | B when !A | 5.1 | 0.17 at (0,1) | 0.06 at H4 | 0.09 at S3 | yes |
| xnor2_1 | B when A | 5.1 | 0.87 at (0,1) | 0.57 at H2 | 0.49 at S3 | yes |

No event missed the gate, so every event's internal_power group is written. xnor2_1's event A when B passes with little margin. Its worst unused grid point moved from 0.97 of the bound to 0.28 when the sweeps were simulated again after the power meter gained its zero-volt sense source, and back to 0.97 (15.919 fJ written against 16.885 fJ direct at slew index 5 and load index 6) when the fit points came to be run without the sweep around them, which moves each point's window. The form's steep cut-off follows such small changes of its nine energies, and a refit of an earlier build moved its exponent n from 147.7 to 54.0 with a and k unchanged to the printed digits. The test tests/held_out.rs recomputes the error of xnor2_1's event A when B at H2 from the written table's own numbers, with bilinear arithmetic of its own rather than the product's lookup.

Delay and slew tables are measured on the kit's grid, at the fit points on the split copy and elsewhere by the direct runs, and then refined from probe points on the kit's subcircuit. Every timing group is probed at the centres of the cells in the kit's first and last slew intervals and first and last load intervals, of the cells inside the kit's diagonal cells, and of the intervals of the grid's four edges (the smallest and largest slew and the smallest and largest load), 48 probes on a 7 by 7 grid. Every event has run all 49 grid points by then, so the probes and the added points of a group are run only by the events that hold the largest value of one of its four delay and transition tables at one of the 49 points, an exact tie selecting all (Section 10 of the design review). Each probe is run by every such event that holds the largest value at one of the probe's corners, and each table is judged on the largest value of those runs (Section 8 of the design review shows why one event is not enough). A probe whose delay or transition differs from the bilinear value of the group's current table by more than half of 5% or 2 ps adds those of its coordinates that are not yet on their axis, worst first, and the same events are then run on the added rows and columns. The held-out timing gate runs every event at H1 to H4 and judges what the rule leaves between the nodes. A point of an added row or column sizes its window from the event's own largest output slew at the nodes around it where no earlier point of the round shares its slew, because the input slew alone gave ebufn_4's A when !TE_B a window of 0.55 ns at 10 ps and 176 fF, where its output had reached 0.67 V. A second round probes the cells that the additions created. Each axis gains at most as many points as the kit's axis has intervals (six), over both rounds. Every probe is then judged again on the final tables, and one that still misses the full bound leaves its cell out of the library, listed in signoff/pending as left-out:CELL with its error.

The cap of six replaced the cap of three of the plan's revision 4 after measurement, and the change was reviewed as Section 8 of the design review records. With three, clkinv_8 spent its loads on 2.5, 3.5 and 4.5, and the probe at slew index 6 and load index 5.5 still missed by 1.04 of the bound on the final tables (cell_fall 1023.7 ps direct against 970.3 ps interpolated), because at 1.5 ns its delay is concave in load. The figures below come from the run of Section 4, reported in full in reports/tt_025C_1v80/summary.md. The refinement of clkinv_8's and xnor2_1's groups and of three groups of other cells is listed in the following table.

| Cell | Arc | Sense | Probes (round 1 + 2) | Worst probe of round 1 | Added slews | Added loads | Worst probe, final tables | Transients |
|------|-----|-------|----------------------|------------------------|-------------|-------------|---------------------------|------------|
| clkinv_8 | A to Y | negative_unate | 48 + 118 | 2.04 at (5.5, 2.5) | 2.5, 3.5, 4.5, 5.5, 5.75 | 0.5, 1.5, 2.5, 3.5, 4.5, 5.5 | 0.48 at (5.25, 2.75), cell_fall | 546 |
| xnor2_1 | A to Y | positive_unate | 48 + 72 | 0.83 at (5.5, 0.5) | 4.5, 5.5 | 0.5, 1.5, 2.5, 3.5 | 0.39 at (3.5, 0), cell_rise | 340 |
| xnor2_1 | A to Y | negative_unate | 48 + 108 | 1.17 at (5.5, 0) | 3.5, 4.5, 5.5 | 0.5, 1.5, 2.5, 3.5, 4.5, 5.5 | 0.44 at (2.5, 0), rise_transition | 474 |
| xnor2_1 | B to Y | positive_unate | 48 + 62 | 0.83 at (5.5, 0.5) | 4.5, 5.5 | 0.5, 1.5, 2.5 | 0.41 at (3.5, 0), cell_rise | 302 |
| xnor2_1 | B to Y | negative_unate | 48 + 118 | 2.05 at (5.5, 0.5) | 2.5, 3.5, 4.5, 5.5, 5.75 | 0.5, 1.5, 2.5, 3.5, 4.5, 5.5 | 0.45 at (5.25, 0.25), cell_fall | 546 |
| a221oi_1 | A1 to Y | negative_unate | 48 + 118 | 0.93 at (5.5, 0.5) | 2.5, 3.5, 4.5, 5.5 | 0.5, 1.5, 2.5, 3.5, 4.5, 5.5 | 0.36 at (1.5, 1.25), fall_transition | 1040 |
| mux2i_2 | A0 to Y | negative_unate | 48 + 118 | 1.32 at (5.5, 0) | 2.5, 3.5, 4.5, 5.5 | 0.5, 1.5, 2.5, 3.5, 4.5, 5.5 | 0.43 at (5.75, 0), cell_fall | 1040 |
| fa_1 | B to COUT | positive_unate | 48 + 62 | 1.01 at (4.5, 0) | 4.5, 5.5 | 0.5, 1.5, 2.5 | 0.40 at (3.5, 0.25), cell_rise | 604 |

The probes and added points of the ten cells cost 16580 transients. No cell was left out. fa_1's B to COUT shows the probes of the lightest-load edge at work: the probe at (4.5, 0) missed the bilinear value of its kit interval by 1.01 of the bound, so slew index 4.5 was added, and the fixed case of that interval reads below.

The held-out timing gate compares the written delay and transition tables with the largest direct value over each group's events at H1 to H4, with a bound of 5% or 2 ps. The direct runs start every edge from the DC state, as the tables do. The worst of the groups of the previous table is listed in the following table, and reports/tt_025C_1v80/held_out.md lists every group.

| Cell | Arc | Sense | H1 to H4 | S1 to S3 |
|------|-----|-------|----------|----------|
| clkinv_8 | A to Y | negative_unate | 0.33 (fall_transition at H2) | 0.41 (cell_fall at S3) |
| xnor2_1 | A to Y | negative_unate | 0.30 (cell_fall at H4) | 0.22 (cell_fall at S2) |
| xnor2_1 | A to Y | positive_unate | 0.21 (cell_rise at H4) | 0.17 (cell_rise at S2) |
| xnor2_1 | B to Y | negative_unate | 0.20 (cell_fall at H4) | 0.24 (cell_fall at S3) |
| xnor2_1 | B to Y | positive_unate | 0.22 (cell_rise at H4) | 0.27 (cell_rise at S2) |
| a221oi_1 | A1 to Y | negative_unate | 0.24 (fall_transition at H1) | 0.19 (cell_fall at S3) |
| mux2i_2 | A0 to Y | negative_unate | 0.34 (cell_fall at H4) | 0.22 (cell_fall at S3) |
| fa_1 | B to COUT | positive_unate | 0.19 (cell_rise at H4) | 0.39 (fall_transition at S3) |

A fixed case, tests/cases/xnor2_1_off_grid.txt, holds xnor2_1's event B when !A at 1.1919008 ns and 0.0085546 pF (slew index 5.72, load index 3.46), where a direct run of the revision 3 library missed by 1.12 of the bound (199.204 ps written against 211.045 ps direct, cell_fall). The test tests/off_grid.rs runs the point through the characterisation's energy and edge runs on the kit's subcircuit and reads the committed library. It now gives 210.362 ps written against 211.045 ps direct, 0.06 of the bound. A second case, tests/cases/fa_1_off_grid.txt, holds fa_1's B to COUT fall_transition under !A&CIN at 0.47 ns and 0.5 fF on both outputs, on the lightest-load edge between slew indices 4 and 5. It gives 34.736 ps written against 34.246 ps direct, 0.25 of the bound. tests/from_dc.rs holds two edges from the DC state, a221oi_1's A1 to Y cell_rise under A2&B1&!B2&!C1 and mux2i_2's A0 to Y rise_transition under !A1&!S at 10 ps and 0.5 fF, with a deck of its own, and reads 131.608 ps direct against 131.607 ps written and 57.489 ps against 57.489 ps. A case that misses must stand in signoff/pending with its measured error, and one that meets its bound must not.

## 7 Nine-Run Library

`ebbwatt lib --nine-runs` (`make lib-nine`) writes a second library for a user who needs the energy tables without the held-out runs. Each event runs its nine fit points on the split copy and its stage model's DC table, exactly as the verified flow does, so the internal_power tables of both libraries are equal to every printed digit. Each timing group then runs its other 40 grid points only by the events that hold the largest value of one of its four delay and transition tables at one of its nine fit points, an exact tie selecting all, and its probes and added points only by those events. The grid centre of every event is still run on the kit's subcircuit for the split agreement gate, and the retry budget applies. The mode runs no held-out or selection point. It writes into build/nine/ and shares build/raw/ with the verified flow, whose answers it keeps, so after a verified run it simulates only the DC tables. Events and cells that the pending list names as left out are left out of it too, and its header and its report nine_runs.md say that no held-out run verified it, name the verified library whose gates its power tables share, and list the events that no verified run has judged.

CI writes both libraries, and `ebbwatt compare` requires them to hold the same groups, equal power tables, and every delay and slew of the verified library within half of 5% or 2 ps of the nine-run table read at the same point. A larger difference means that the selection dropped a slower event, and it fails CI with the group, the point and both values.

In the `make lib-nine` of the `make check` after the run of Section 4 the mode spent 20877 transients against the verified flow's 22800 (0.92). Most cells save only their held-out and selection points, 0.96 to 0.98 of the verified count, because every event of their groups is the largest at a fit point or is run on the probes by the verified flow's own selection as well. a221oi_1 spent 4508 against 5952 (0.76), because its events that are the largest at no fit point run neither the other 40 grid points nor the held-out points (C1 to Y keeps one of its nine side states). When the mode landed (the datasheet of commit 6bcbf53), two runs of each mode on clkinv_8 and xnor2_1 alone, from empty build folders on the same two cores in the same hour, gave a median wall time of 218.1 s against 227.1 s (0.96 pair by pair) and equal CPU time (1.00), because the DC tables and the probes, which both modes run, take most of it.

## 8 Energy Against the Kit's Tables

The written energy is compared with the kit's shipped tables of the same corner at every point of the kit's power index. Each point is one arc of the written library, an output and its related pin. The written side is rise_power plus fall_power, read back from the written library and averaged over the arc's side states. The kit side is the kit's rise_power plus fall_power of the same arc, averaged over its groups (the kit writes one group per arc for these cells, without `when`), plus the rise_power plus fall_power of the related pin's own internal_power groups at the same slew, because the kit keeps the energy of input stages on the input pin (a221oi_1, mux2i_2, nand2_1 and nor2_1 have such groups, clkinv_8, inv_1, buf_1 and xnor2_1 have none). The kit splits the load's energy as ½·C·V_dd² of opposite signs between the two edges, so only the sum of both edges is comparable, and the sum holds no load energy on either side. On a three-state output the pull moves one edge of each group of the enable pin, so the kit's sum keeps the half C·V_dd² of the enabling edge, with its sign, and it is taken out of the kit's side. The written tables of such an output index the total net, and they are read at the kit's external load plus the written pin capacitance (Section 12). The error of a point is the difference as a share of the kit's value, and the library median over the points of the cells written may be at most 40%. While it is past that, the cell with the largest own median has its internal_power groups left out and stands in signoff/pending with its median, and the rest are judged again. This definition is fixed and does not move with the result.

The plain netlists carry no junction or wiring capacitance, so the written energies run below the kit's, at 977 of the 1127 points, mostly by a third to a half (xnor2_1's A to Y at the fastest slew and lightest load, 13.95 fJ against 25.91 fJ). The medians of the run of Section 4 are listed in the following table, and reports/tt_025C_1v80/kit_energy.md holds them with a text histogram for the library and one for each cell, beside the SVG histogram kit_energy.svg.

| Cell | Points | Median error | Energy written |
|------|--------|--------------|----------------|
| ebufn_4 | 49 | 66.7% | left out |
| fa_1 | 294 | 62.1% | left out |
| xnor2_1 | 98 | 47.6% | left out |
| a221oi_1 | 245 | 44.7% | left out |
| inv_1 | 49 | 44.5% | yes |
| mux2i_2 | 147 | 41.1% | yes |
| clkinv_8 | 49 | 34.4% | yes |
| nor2_1 | 98 | 32.8% | yes |
| nand2_1 | 98 | 29.7% | yes |
| Library of the cells written | 441 | 35.4% (limit 40%) | |

buf_1 has no internal_power group to compare, because the held-out energy gate left it out (Section 6), and ebufn_4 is compared on its one group that the held-out gate keeps, TE_B when A. With every compared cell the median was past the limit, so ebufn_4, fa_1, xnor2_1 and a221oi_1 were left out in that order, each the cell with the largest own median of those still written, and the five cells written give 35.4%. An independent probe of the ten cells of the specification on plain netlists had found 42.0% over 1176 points, and with drain and source areas assumed in the netlists, inv_1, nand2_1 and nor2_1 fell to 16%, 11% and 5%. A library characterised on the kit's extracted netlists is not built. The unit tests of src/verification/kit_energy.rs cover an even and an odd count, a median exactly at 40% and just past it, unequal cells in both orders and a case where every cell misses, and tests/held_out.rs the pending rows of the cells left out.

The cross-checks of Section 4 read the written library, or, for xnor2_1 and a221oi_1, whose energy it leaves out, a library that `ebbwatt merge` writes from the same characterised cells in a folder of the test's own, after checking that signoff/pending names the cell.

## 9 Mapping

`ebbwatt map` maps tests/cases/power_demo.v, a 4-bit inverting 2 to 1 multiplexer bank, an 8-input parity tree, two and-or-invert terms and a 2-bit ripple-carry adder with carry in and carry out, onto the written library with Yosys, and proves the mapped netlist equal to the RTL with a SAT miter on the cells' own `function` attributes. synth/map.ys runs `synth -flatten` and then `extract_fa -fa`, which turns each bit of the adder into a full adder cell. `techmap` with synth/fa_1_map.v maps every full adder onto fa_1, because abc maps no cell with two outputs, and `abc -liberty` maps the rest. Any line that Yosys marks as a warning or an error, a cell outside the written library, a constant left in the netlist or a proof that fails or times out fails the check. ABC prints "The network is combinational" as its own warning on every run of this design. It is not a Yosys warning, and the report lists it. Cells whose internal_power the written library leaves out are given to abc as `-dont_use`, so that report_power counts the energy of every mapped cell, except a mapping cell, because abc fails with no buffer in its library. A mapped netlist that then uses such a cell fails the check. A library without one of the mapping cells inv_1, buf_1, nand2_1 and nor2_1 stops the check before Yosys runs, with the cell named. The adder part (module power_demo_adder and its ports) stands behind the define DEMO_ADDER. It is synthesised and proved only when the library holds fa_1 with internal power, and must then map onto exactly two fa_1. Otherwise it is dropped, and the output and mapping.md name the part and the reason.

The demo also holds a two-bit three-state bus, two `bufif0` drivers with a shared active-low enable, which synth/three_state_map.v maps onto ebufn_4 before abc runs, with `opt_expr` cancelling the two inversions between the enable and TE_B. The SAT solver has no model of a floating output, so synth/three_state_level.v gives every disabled buffer a low output on both sides of the miter, and a wrong enable differs wherever the data is high. The bus is read only where the written library holds ebufn_4 with its internal power (`-DTHREE_STATE_BUS`), and otherwise it is dropped from the design and mapping.md says why. The check then requires exactly two ebufn_4 instances, or none where the bus is dropped.

The mapped cell counts on two libraries are listed in the following table. The library of Section 4 holds no internal power for fa_1, ebufn_4, xnor2_1, a221oi_1 and buf_1, so the adder part and the bus are dropped there and the rest maps as before. The merged library (`ebbwatt merge` on the same characterised cells, in tests/mapping.rs) holds every cell's energy. The proof passed on both.

| Library | Adder and bus | Cells | Area (µm²) | Cells by type |
|---------|---------------|-------|------------|---------------|
| Section 4 | dropped | 55 | 246.486 | 12 inv_1, 4 mux2i_2, 23 nand2_1, 16 nor2_1 |
| Merged | on fa_1 and ebufn_4 | 18 | 210.202 | 2 fa_1, 2 ebufn_4, 7 xnor2_1, 4 mux2i_2, 2 a221oi_1, 1 inv_1 |

## 10 Power Analysis of the Mapped Demo

`ebbwatt power` runs OpenSTA's report_power (sta/report_power.tcl) on the mapped demo of Section 9 and the written library, and ngspice on the same netlist at transistor level, with the kit's subcircuits of every instance and a supply source of its own for each. The inputs are linear ramps of 0.1 ns from 20% to 80% (0.1667 ns full swing), and each toggles once per round of 27 toggles 2 ns apart, in an order drawn from a fixed seed, for four rounds (216 ns). The clock of 54 ns is one round, so every input has an activity of 1 per period and a duty of 0.5, and every net that a cell drives is given its own toggle count and duty from the sequence. The run fails if a net's waveform in ngspice crosses the slew thresholds another number of times. Each output port is loaded with 5 fF. Internal nets carry no load of their own: OpenSTA loads them with the library's pin capacitances and ngspice with the gates of the next cells. Internal plus switching power from report_power must agree with the supply energy per period less leakage within 2%. ngspice's leakage is the DC supply current of every state that the sequence visits over the time each holds, and its bound is 0.2% of the dynamic power, a tenth of the dynamic tolerance, a margin against which report_power's own leakage, from the library's leakage_power groups of Section 11, is compared. Any OpenSTA warning or error fails the check.

A three-state net that is disabled keeps its charge, and its disable can kick it past the rail (2.27 V on the bus with 5 fF and Z's own capacitance), so such a net must only stay on its side of half the supply, and the sequence must start with every three-state output enabled. Each step in which a three-state output rises, driven by its data input while it stays enabled, is judged on its own. The instance's supply energy in that step, less leakage, must lie within ½·C_Z·V_dd² (8.26 fJ on ebufn_4) of the written rise_power at the input slew and the net's capacitance, plus C·V_dd² of that capacitance, which report_power counts as switching power. The net's capacitance holds the output load and the written C_Z, as OpenSTA counts it, so a C_Z counted twice moves the prediction by C_Z·V_dd² (16.5 fJ) and misses. A three-state instance with no such rise fails the check.

In the run of `ebbwatt power` on the library of Section 4 (2026-12-23), report_power gave 5.332 µW internal and 8.742 µW switching, 14.074 µW in all, against 14.153 µW from ngspice, -0.56% (760.0 fJ against 764.3 fJ per period). The measured leakage was 0.44 nW against a bound of 28.3 nW. The ngspice transient took 100 s. On the earlier demo of 14 cells, without the adder and on xnor2_1 and a221oi_1, the same check had missed by 5.27%. Its events that switch an output agreed within 0.42%, and the rest came from input toggles that leave an output as it is (mux2i_2's select while A0 equals A1, and a221oi_1's inputs under a low AND), which the library does not describe until input power is written. buf_1, whose energy is left out, is not in the mapped demo. The agreement is partly a cancellation. On the steps in which they toggle, the written output groups run above ngspice (nand2_1's four instances by 5% to 18%), and the quiet toggles that no group describes take about as much away. A build that writes the input-power groups of the later release, run through `make check` on 2026-12-23, passed every held-out slew of its groups (worst 0.04 of the bound), but report_power then read +2.03% against ngspice and missed the 2% gate, so those groups are not written yet and unbuilt:release:input_power stays on signoff/pending.

On the merged library of Section 9 the demo has 35 inputs, a clock of 70 ns and a run of 280 ns, which took 100 s in ngspice (`cargo test --release --locked --test power_check` after the `make sample` of Section 4). Each output of fa_1 is a net with its own activity, and an instance's energy counts as toggling in every step in which any of its outputs toggles. The sequence holds eight toggles that switch COUT and SUM of one fa_1 (adder_a[1] at steps 13 and 48, adder_carry_in at 18 and 53, adder_a[0] through both bits at 90 and 125). The test finds them in the logic of the sequence and again in ngspice's waveforms, where both outputs swing by more than 90% of V_dd across each of those steps and in no other step. report_power gave 4.151 µW internal and 4.379 µW switching, 8.530 µW in all, against 9.393 µW from ngspice, -9.19% (597.1 fJ against 657.5 fJ per period), so the check misses and stands on signoff/pending. Against the steps in which an output toggles it differs by -4.30%, and the steps in which no output of an instance toggles hold 5.12% of ngspice's dynamic energy, most of it in mux2i_2. The two ebufn_4 instances set most of the rest (Section 12). The two fa_1 instances differ from ngspice by -1.88% and -0.58% over their toggling steps.

## 11 Leakage by State

Every cell has one leakage_power group per input vector. Its `when` is the whole vector, the input pins in the kit's order joined by `&`, with `!` before a low pin. Its value is V_dd times the DC current drawn from VPWR and VPB, in the header's leakage_power_unit (nW), and cell_leakage_power is the mean over the vectors, each taken as equally likely. The groups follow area and cell_leakage_power in the cell, with `when` before `value`, and are written with ten decimals as the kit writes them.

The current comes from the fourth operating point of the logic step, the leakage point. The third point, which the toggle energies use for their leakage and the settle rule for its DC levels, is left as the transients see the bench. The leakage point differs from it in the three settings listed in the following table, each of which changed the written values.

| Setting | Third point | Leakage point | Reason |
|---------|-------------|---------------|--------|
| gmin | 1e-12 S (ngspice's default) | 1e-18 S | gmin sits across every junction and draws about 1.8 pA at 1.8 V, more than most states' own current |
| Meter sense resistors | 1 mohm, gain 1 | 100 ohm, gain 0 | one rounding step of a 1.8 V node over 1 mohm is 0.22 pA, so every current came in steps of 0.41 pW |
| Pull of a driven output | 1e15 ohm to ground | 1e15 ohm to the output's own level | a high output drew 1.8 fA through the pull, 5.6% of nand2_1's !A&!B |

With the default gmin and meters every state was 1.35 to 66 times larger (a221oi_1's A1&A2&!B1&!B2&!C1: 20.464 pW against 0.311 pW, nand2_1's !A&!B: 2.865 pW against 0.0586 pW), and the median error against the kit was 607%. Across 100 ohm the largest current of the default cells (clkinv_8's state A, 18 pA) drops 1.8 nV. At 1 kohm with the meters' gain left at 1, their reading nodes, at gain times sense voltage times R_Y, would reach kilovolts, and mux2i_2's point failed every gmin and source stepping. In a plain deck, nand2_1's !A&!B draws 5.7% more at 1e-15 S than at 1e-18 S, and 0.008% less at 1e-20 S. Each setting holds only for the leakage point's own block.

A three-state output that a vector leaves undriven has no level for its pull. Its vector is run twice instead, with the output held at ground and then at V_dd through a 1 mohm pull to the pull's own source, whose current is not counted, and the larger leakage is written. ebufn_4 gave the values in the following table (tests/leakage.rs, which runs the logic step alone on its split copy).

| when | Z held at ground | Z held at V_dd | Written |
|------|------------------|----------------|---------|
| !A&TE_B | 13.837 pW | 2.948 pW | 13.837 pW |
| A&TE_B | 6.132 pW | 5.450 pW | 6.132 pW |

The enabled states !A&!TE_B and A&!TE_B gave 11.342 pW and 3.834 pW. The kit writes 6.067 pW and 7.453 pW for the two disabled states.

A second deck (tests/cases/nand2_1_leakage.sp), written apart from the bench with the cell's open output, ideal supplies, no meters and the same gmin, gives nand2_1's state A&B as 5.449122 pW against 5.449191 pW written (+0.0013%). The test requires 1%, and a copy of the library with that value doubled fails it. The same test file writes and reads back a cell of one input and one of three with unequal states in both orders, and checks nand2_1's kit states, 2.1179647 pW on average, as the written mean. The unit tests of the logic step end a cell with an error that names the vector when its leakage point fails, prints a garbled current or omits one, and hold a three-state output at both rails with the larger hold in either order. signoff's arcs check, which compares three states per cell within a factor of 1.35, reported its own ngspice values at its configured gmin and at 1e-15 S (nand2_1 !A&!B: 3.359 pW and 0.062 pW against 0.0586 pW written) and passed every leakage item.

Each state is compared with the kit's leakage_power of the same `when`, both read back as conjunctions of pins, so the order and the spelling of the literals do not matter. A state on either side without a match fails the verify step. The specification sets no bound on the median error, so none is applied. The figures, reported with every state and the histograms in reports/tt_025C_1v80/leakage.md and leakage.svg, are listed in the following table.

| Cell | States | cell_leakage_power | Kit's cell_leakage_power | Median error |
|------|--------|--------------------|--------------------------|--------------|
| a221oi_1 | 32 | 1.587 pW | 1.778 pW | 25.4% |
| fa_1 | 8 | 8.877 pW | 7.299 pW | 28.6% |
| ebufn_4 | 4 | 8.787 pW | 5.939 pW | 81.1% |
| mux2i_2 | 8 | 6.000 pW | 4.231 pW | 37.9% |
| xnor2_1 | 4 | 3.720 pW | 2.065 pW | 64.6% |
| clkinv_8 | 2 | 16.637 pW | 6.892 pW | 166.2% |
| nand2_1 | 4 | 1.484 pW | 2.118 pW | 26.1% |
| nor2_1 | 4 | 1.516 pW | 1.970 pW | 64.9% |
| inv_1 | 2 | 1.473 pW | 5.327 pW | 43.6% |
| buf_1 | 2 | 2.784 pW | 1.181 pW | 135.8% |
| Library | 70 | | | 36.9% (no bound) |

The written leakage lies below the kit's in 44 of 70 states. On the plain netlists every off PMOS whose drain is at ground draws about 1.51 pA from VPB (2.72 pW), whatever the stack above it, so the states in which the kit's stacks cut the leakage (a221oi_1's A1&A2&B1&B2&C1, 0.188 pW in the kit against 2.723 pW written) run far above the kit's. That the others mostly run below it is consistent with the plain netlists' lack of drain and source areas, and so of junction leakage.

## 12 Three-State Outputs

ebufn_4's Z is three-state, with `three_state : "(TE_B)"`. Its events are A when !TE_B, which switches Z, and the three-state events TE_B when !A and TE_B when A (keys TE_B:!A:three_state and TE_B:A:three_state for `--events`, which must name both, because each enable and disable group takes its rising edge from one and its falling edge from the other). A three-state event's rising toggle of TE_B disables Z and its falling toggle enables it. Each point of a three-state event takes three transients of one toggle each, which are listed in the following table.

| Run | Output before the toggle | Output bench | Gives |
|-----|--------------------------|--------------|-------|
| Enabling | the other rail, held through 1 Mohm to a source of its own | hold in place | the enable edge and energy, delay at the output's 50% crossing |
| Disabling with the pull | the driven rail | 10 kohm to the other rail from a source of its own, switched in at TE_B's 50% crossing | the disable edge, delay at a 10% move of the swing |
| Disabling without the pull | the driven rail | nothing | the disable energy |

The pull's conductance follows TE_B through 0.5·(1 + tanh((V_TE_B − V_dd/2)/20 mV)), so it is switched in at the 50% crossing without a step. The disable window with the pull lasts 10·R_pull·C + 0.5 ns, C being the table's total-net load, and its residual is taken against the other rail. The other two runs use the settle time of Section 2. Before a three-state event runs, the logic step holds every enabled state with the pull at the other rail and requires Z within 1% of its rail (1.796127 V with A high). The enabling run's residual is taken against that held level, its settle rule against the supply currents with the hold, and its leakage against the DC current without the hold. The hold's own charge is taken out where the hold sits at ground, because VPWR then feeds it through the enabled driver. C·V_dd·ΔV is subtracted only where the cell's own driver charges the load, that is on the enabling run and on A's events, so the disable energy is the supply energy of the run without the pull less leakage. The run with the pull gives only the edge, its energy holds the pull's fight with the driver, and the meter agreement gate judges the two runs whose energy is kept. Z floats in the run without the pull and may be kicked past its rail (2.01 V at 10 ps and 0.6 fF), so no rail is required of it there.

The kit indexes ebufn_4's timing by the total net, which OpenSTA forms from the external load and Z's pin capacitance C_Z, and its power by the external load alone. The written tables of a three-state output, power included, use the timing index. The power index plus the kit's C_Z must equal it within 0.1% of C_Z, or the cell fails (the kit's values agree within 0.0005 fF). The bench capacitor is the index less the written C_Z, and the load energy taken out of an enabling or A toggle is that of the whole index, so report_power, which adds C_Z's switching power to the net, counts it once.

C_Z is measured with TE_B high, as the charge that a ramp of slew index 3 (0.1225 ns) draws through 1 mohm over the swing, under each state of A. It is 5.0993 fF rising and 5.0976 fF falling with A low, and 6.3479 and 5.9698 fF with A high, where the output pfets join a_320_309# to Z. The written capacitance is the state with the least mean, A low (5.0985 fF), because the bench capacitor at the first index, 5.7039 fF, must not go below zero, and with A high or the mean of both it would. With A high a disabled ebufn_4 therefore loads a bus 1.1 fF more than the library says. The kit writes 5.204 fF.

The figures below come from the run of Section 4, in which ebufn_4 spent 1390 transients with no retry. The transients of each event are listed in the following table. A three-state point runs its enable, pulled and released transients, each from the DC state, and takes no edge run.

| Event | Fit | Direct and centre | Probes | Refinement | Total |
|-------|-----|-------------------|--------|------------|-------|
| A when !TE_B | 18 | 96 | 220 | 122 | 456 |
| TE_B when !A | 27 | 144 | 214 | 82 | 467 |
| TE_B when A | 27 | 144 | 214 | 82 | 467 |

The split agreement gate's largest difference was 24.4877 against 24.4875 fJ, below 0.01 of its bound. The held-out results are listed in the following table, as shares of the bounds.

| Event or group | Held-out energy, worst | Held-out timing at H1 to H4 | Written |
|----------------|------------------------|-----------------------------|---------|
| A when !TE_B | 1.80 at (4,5), input falling (24.092 against 26.473 fJ) | A to Z: 0.18 (cell_rise at H4) | left out |
| TE_B when !A | 1.31 at (4,6), disabling (-12.752 against -14.064 fJ) | three_state_enable: 0.23 (rise_transition at H3) | left out |
| TE_B when A | 0.41 at (5,6), disabling | three_state_disable: 0.56 (cell_rise at H4) | by the held-out gate, then left out by the kit energy median |

A when !TE_B is multi-stage, and between the fit slews of index 3 and 6 its falling-input energy does not follow the form of Section 5.1 through the nine fit points. The disable energy of TE_B when !A follows slew and load only weakly, and the form takes the pull's slew as its output slew, which follows the load and not the cell. The stage model serves neither class (it misses A when !TE_B at its own fit points by 2.47 of the bound, and its balance holds neither the hold nor the pull). Both events stand on signoff/pending with their errors. The group that is left, TE_B when A, lies 66.7% from the kit's tables (median over 49 points). The kit's groups of TE_B keep the half C·V_dd² of the edge that the pull moves, with the sign of the enabling edge, and that half is taken out of the kit's side. That median is the largest of the library, so the kit energy median leaves ebufn_4's energy out, and the verified library holds its timing, Z's capacitance and no internal_power. The probes added 5.5 to the slews and up to five loads to A to Z and to the enable group, and nothing to the disable group, whose worst probe is 0.29 of the bound.

Two second decks check ebufn_4 in tests/ebufn_4.rs, which also runs the logic step on the kit's subcircuit. tests/cases/ebufn_4_capacitance.sp ramps Z with an ideal source and gives 5.1059 and 5.1078 fF with A low, within 2% of the measured 5.0993 and 5.0976 fF, and 575 fF with the driver left on. tests/cases/ebufn_4_disable.sp disables Z from low at 0.1225 ns and 84.90 fF. Without the pull VDD delivers -13.754 fJ, against -13.849 fJ from the tool's run. With a pull metered on its own source, the pull delivers 283.6 fJ, more than C·V_dd² (275 fJ), and VDD -24.8 fJ, so taking C·V_dd² out of the disable energy would be off by 275 fJ.

The planted fault tests/faults/ebufn_4_long_pmos.patch doubles L of every pfet of ebufn_4 in the split copy. Its [[fault]] entry runs `ebbwatt lib --nine-runs --cells ebufn_4 --events 'A:!TE_B'`, which runs the same split agreement gate as the verified flow. A verified run of that event alone cannot pass without the fault, because its held-out miss leaves it out and no energy is then left to judge. The clean command, run by hand on one core, took 78 s. In the `signoff run signoff/ebbwatt.toml` after the run of Section 4, the fault made the split agreement gate miss at the grid centre: rise delay 233.77 ps on the split copy against 147.02 ps on the kit's subcircuit (371 of the bound), rise slew 146.76 against 76.25 ps and internal energy 7.72 against 1.01 fJ.

signoff's arcs runs put the whole table index on Z as a capacitor and Z's own capacitance beside it, so they time a net C_Z heavier than the index (A to Z's rise at 10 ps and 11.89 fF: 113.8 ps, against 91.73 ps written and 113.61 ps written at 16.99 fF). In the `signoff run` of Section 4, arcs passed 9 of ebufn_4's 21 items. Read at the index plus C_Z, the written tables give each of the other 12 within 3.2% of signoff's ngspice, so they stand open under two tool: rows of signoff/pending, and the held-out timing gate stands in for them. signoff does not time three_state_disable, and it finds no input sequence that shows ebufn_4's energy.

On the demo with the bus alone and a library that holds ebufn_4's energy (the library sample of the branch that brought ebufn_4, with its ebufn_4 merged, before the adder and the bus shared the demo), the three bus rises agreed within 0.07 of their bound (33.25 against 32.65 fJ), and with C_Z counted twice in the A group's rise_power every rise missed. report_power gave each ebufn_4 instance 0.449 µW against 0.636 µW from ngspice, because OpenSTA weighs every group of Z by Z's own activity, which TE_B's toggles and A's toggles while Z is disabled do not change. The two drivers alone put the demo's total 4.0% low, and on that library, whose xnor2_1 and a221oi_1 add their own part, it missed by -8.4%. On the merged library of Section 9, whose demo holds the adder and the bus, the one bus rise of the sequence agreed within 0.07 of its bound (33.25 against 32.65 fJ), each ebufn_4 instance got 0.385 µW against 0.548 and 0.547 µW from ngspice, and the demo's total missed by -9.19% (Section 10). The verified library leaves ebufn_4's energy out, so `make check` drops the bus, and this stands on signoff/pending.

## 13 Not Built Yet

Every part of the specification that is not built yet stands on signoff/pending, among them the stage model's second state, and the later release's input power and ss and ff corners.
