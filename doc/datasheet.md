# Ebbwatt Datasheet

## 1 Design

Ebbwatt characterises sky130_fd_sc_hd cells at transistor level and writes a Liberty library of corner tt_025C_1v80. Each cell is simulated by one ngspice process in pipe mode, which loads the kit's combined sky130 models (section tt) and the cell's plain subcircuit once, with `.option scale=1e-6`. The driver sends each block of commands followed by an echoed marker, reads the printed `name = value` lines up to it, and fails the point on any error text, failed `meas` or missing value. No value is ever defaulted.

The logic step runs three DC operating points per input vector: the outputs under a 1 Mohm pull to ground, under a 1 Mohm pull to VDD, and the supply current with the pulls removed. An output within 10% of the same rail under both pulls is driven, and one that follows the pull is three-state. The truth table gives each output's function as a minimal sum of products, and the input events. An input event is one input pin and one assignment of the other inputs under which toggling the pin toggles an output. Its `when` is that assignment.

## 2 Testbench

One transient per grid point covers both toggles of an event. The input ramps up over slew/0.6, the cell settles, the input ramps down and the cell settles again. The falling toggle therefore always follows the rising one, and it is never started from a DC state. This matters because internal nodes keep their history. The node between xnor2_1's two series PMOS starts B's falling toggle (A high) at 0.772 V after the rising toggle, but at 1.800 V from the DC state, and at slew index 1 and load index 2 the delay is 73.73 ps against 76.08 ps (2.36 ps, 3.2%). The test tests/history.rs measures this pair on every run. Every direct run of the held-out gates must use the same sequence. The bench parameters are listed in the following table.

| Parameter | Value |
|-----------|-------|
| Input ramp, full swing | slew / 0.6, from the 20% and 80% slew thresholds of the kit's header |
| Settling time after each ramp | 5 × expected output slew + 0.5 ns |
| Expected output slew | the largest output slew of the previous load at the same slew, scaled by the load ratio, or the input slew at the first load |
| Settle rule | at the window's end the current of each of VPWR, VPB, VGND and VNB lies within 1% of its own largest excursion from its DC current in the new state |
| Residual rule | at the window's end V_dd·C·\|V_end − rail\| summed over the switching outputs is at most a tenth of the toggle's held-out bound (5% or 1 fJ, whichever is larger) |
| Settle retries | at most 3, each doubling the settling time, for a window that misses either rule |
| Maximum time step | the smaller of slew/20 and 5 ps |
| Simulator options | reltol=1e-4 and scale=1e-6, set once in the deck template |
| Supplies | VPWR, VPB, VGND and VNB from separate ideal sources |
| Output pull in transients | 1e15 ohm to its own source |

Delay is measured from the input's 50% crossing to the output's, and slew between the output's 20% and 80% crossings. Supply energy is V_dd times the charge drawn from VPWR and VPB over the toggle's window. It is measured a second way by the RC power meter of Yacoub and Ku (Section II-A), one per supply pin, with r_x of 1 mohm, C_Y of 1 pF, R_Y of 1e12 ohm and g_m = (V_dd/T)(C_Y/r_x), T being the transient's length. The meter's energy over a window is the change of V_Y times T. A point fails when the two methods differ on internal energy by more than 0.5% of the larger or 0.05 fJ, whichever is larger. The internal energy of a toggle is the supply energy less V_dd·C·(V_end − V_start) for each output that rises, with the output's levels taken at the two ends of the window, and less leakage, which is V_dd times the DC supply current of the new state times the window length. An output that has not quite reached its rail is thus charged only for the swing that the supply delivered. Where a toggle switches two outputs, its internal energy is split equally between their groups. Input capacitance is the charge drawn from the input source over the swing, at the grid's middle point (slew and load index 3), averaged over the pin's events.

## 3 Liberty Output

The library repeats the kit header's units, thresholds, operating conditions, voltage_map and driver waveform. Each cell has its area from the kit's LEF, pg_pin groups VPWR, VGND, VPB and VNB, and pins with related_power_pin and related_ground_pin. There is one timing group per input, output and timing sense, holding the largest delay and slew over the events of that sense. There is one internal_power group per event and output, with related_pin and `when`. In this release the internal_power tables hold the swept energies, and the surrogate is not built yet.

## 4 Results at tt_025C_1v80

The figures in this section come from one `make check` on 2026-12-22, that is its `make lib` (the command `ebbwatt lib --corner tt_025C_1v80`) and the `signoff run signoff/ebbwatt.toml` that followed, on the plain netlists. The simulation counts are listed in the following table.

| Cell | Events | Transients | Retries | DC operating points |
|------|--------|------------|---------|---------------------|
| clkinv_8 | 1 | 49 | 0 | 6 |
| xnor2_1 | 4 | 197 | 1 | 12 |

One point needed a longer settling window. On xnor2_1's event B when A at slew index 3 and load index 0, VNB still carried 1.3% of its excursion at the end of the first toggle, and the doubled window passed. The worst meter disagreement was 0.074 fJ on -22.73 fJ (clkinv_8, A rising, slew index 2, load index 3), 65% of its bound. Answers are kept in build/raw/ keyed on the ngspice version, the deck and the exact block sent, so a rerun simulates only changed blocks. The `make lib` before that run, which simulated every block afresh after the deck template changed, took 72 s of wall time on 8 cores, with one ngspice process per cell.

A probe program outside the repository, which reran every point of both cells through the flow's own testbench and reading code with four times the settle time, found that the longer windows moved xnor2_1's internal energies by up to 0.157 fJ (event A when !B, falling input) and clkinv_8's by up to 0.057 fJ. The xnor2_1 part comes from a slow drift of an internal node that neither settle rule sees, and it stands on signoff/pending as measure:settle_rule.

The comparison of delays and slews with the kit's shipped tables, from signoff's reference check, is listed in the following table.

| Cell | Table entries | Median error |
|------|---------------|--------------|
| clkinv_8 | 196 | 18.3% |
| xnor2_1 | 784 | 13.0% |
| Library | 980 | 14.5% (limit 25%) |

The cross-check test (tests/cross_check.rs) runs a second ngspice deck of clkinv_8 at slew and load index 3 (0.1224745 ns, 0.0262825 pF), written independently of the testbench template, with fixed 5 ns windows. Its results are listed in the following table.

| Toggle | Written library | Second deck |
|--------|-----------------|-------------|
| A rises, Y falls (fall_power) | -24.786 fJ | -24.782 fJ |
| A falls, Y rises (rise_power) | 47.275 fJ | 47.327 fJ |

The test reads the values from the written library with the project's Liberty reader and converts them with the library header's units. Copies of the library with rise_power and fall_power exchanged, or with the values scaled by 1e-3, fail it.

Plain netlists carry no junction capacitance, so their energies run below the kit's. At the lightest point (10 ps, 0.5 fF) the written rise_power plus fall_power of clkinv_8 is 22.6 fJ, against 40.1 fJ in the kit's table. The kit energy median gate is not built yet.

## 5 Not Built Yet

The stage split of the netlist step is built and tested (clkinv_8 1 stage, xnor2_1 2, ebufn_4 3, fa_1 4), but the meter-pair readings are not. Every part of the specification that is not built yet stands on signoff/pending, among them the meter pairs, the surrogate, the held-out gates, the kit energy median, the histograms, report_power, timed paths, the planted faults, four target cells, the four mapping cells and the later release's leakage by state, input power and ss and ff corners.
