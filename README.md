# Ebbwatt

Ebbwatt characterises sky130_fd_sc_hd cells with ngspice and writes a Liberty library for OpenSTA and Yosys. One ngspice process per cell loads the kit's combined sky130 models once, finds the cell's logic from DC operating points, and runs every input event at nine fit points of the kit's index grid on a metered copy of the cell. The internal_power tables come from one of two forms chosen per class of events on selection points: a surrogate fitted to those nine runs per event, or a stage model that integrates the output node's charge balance over one DC table of the output stage and fits a remainder to eight runs. The kit's subcircuit is then run as it is at the other grid points, whose edges complete the timing tables, and at held-out points. Every edge of the timing tables starts from the DC state of its starting vector, so each point's run of both toggles is followed by a short run in which the input falls from the DC state of its high level. A verify step checks the written library against those direct runs at points that no fit used, leaving out any event that misses. Units, thresholds, the driver waveform and the index grids are read from the kit's Liberty header and tables of the same corner, and every table value comes from the project's own ngspice runs.

The method and its measured results are given in doc/datasheet.md, and the review of the plan in doc/design_review.rst.

## 1 Commands

Two commands do all the work on a fresh machine of the project's kind.

| Command | Does |
|---------|------|
| `make lib` | builds the tool, characterises the default cells at tt_025C_1v80 from `$PDK_ROOT` (default /opt/pdk) and verifies them, writing build/lib/tt_025C_1v80/ebbwatt_tt_025C_1v80.lib and the reports in build/reports/tt_025C_1v80/ |
| `make check` | runs `make lib`, the mapping check `ebbwatt map`, the timed-paths gate `ebbwatt paths`, `make lib-nine`, the Rust tests (which run the report_power check `ebbwatt power` on the mapped demo), the pending-list check, the comparison of the two libraries, and `signoff run` on signoff/ebbwatt.toml and signoff/ebbwatt-nine.toml |

CI runs .ci/run, which installs what is missing and calls `make check`.

`ebbwatt map --library FILE` maps tests/cases/power_demo.v (an inverting multiplexer bank, a parity tree, AND-OR-invert terms, a 2-bit ripple-carry adder and a two-bit three-state bus) onto a written library with Yosys and synth/map.ys. The library must hold the mapping cells inv_1, buf_1, nand2_1 and nor2_1, and synthesis stops with the name of each one that is missing. `extract_fa -fa` turns each bit of the adder into a full adder cell, which synth/fa_1_map.v maps onto fa_1, and abc maps the rest onto the given library and no other. A SAT miter proves the mapped netlist equal to the RTL. The adder stands behind the define DEMO_ADDER, and a library that lacks fa_1 or holds no internal power for it drops the adder part, which the output and mapping.md name with the reason. A kept adder must map onto exactly two fa_1. The bus is mapped onto ebufn_4 by synth/three_state_map.v behind the define THREE_STATE_BUS, and it is dropped in the same way where the library holds no ebufn_4 with its internal power; a kept bus must map onto exactly two ebufn_4. The check fails on any warning or error in the Yosys log, on a mapped cell that the library does not hold, on a proof that failed or was left undecided, and on a missing output. It prints the cell count, the area and the cells of each type, and writes the mapped netlist, the log and mapping.md to build/mapping/CORNER/.

`ebbwatt power --library FILE --netlist FILE` compares OpenSTA's report_power of the mapped demo with a transistor-level ngspice run of the same netlist. OpenSTA runs sta/report_power.tcl through a small wrapper that the tool writes, which sets the library, the netlist, the clock period, the input slew, the output load and the activities. ngspice runs the kit's subcircuits of the mapped cells with the same load of 5 fF on each output, and its inputs are linear ramps of the same slew. OpenSTA reads set_input_transition against the library's slew thresholds (20% and 80%, with a derate of 1), so a slew of 0.1 ns is a full swing of 0.1/0.6 ns. Internal nets have no load of their own, so OpenSTA loads them with the library's pin capacitances and ngspice with the gates of the next cells. The inputs toggle one at a time, 2 ns apart, in an order drawn from a fixed seed, and every input toggles once per clock period with duty 0.5, so the period is one round of the sequence (54 ns on the demo without its adder, 64 ns with it). Every net that a cell drives, each output of fa_1 included, is given its own toggle count per period, and the run fails when a transistor-level net toggles a different number of times. report_power.md lists the toggles that switch both outputs of an fa_1. The dynamic power of report_power (internal plus switching) must agree within 2% with ngspice's supply energy less leakage, per period. Leakage is the DC supply current of every state that the sequence visits, over the time that the state holds, and report_power's leakage may differ from it by at most 0.2% of ngspice's dynamic power, a tenth of the dynamic tolerance. Each step in which a three-state output rises, driven by its data input while it stays enabled, must draw within ½·C_Z·V_dd² of the written rise_power plus C·V_dd² of its net, so a pin capacitance counted twice misses. Any warning or error of OpenSTA, and a missing or garbled report_power row, fail the check. It writes the runs and report_power.md to build/power/CORNER/. On a library with every cell's energy, where the adder maps onto two fa_1 and eight toggles switch both outputs of one and the bus maps onto two ebufn_4, the check misses by -9.19%, and signoff/pending lists it.

`ebbwatt paths --library FILE` is the timed-paths gate. OpenSTA times tests/cases/path_chain.v with sta/path.tcl, a chain from the input port `in` through clkinv_8, xnor2_1, a221oi_1, mux2i_2 and fa_1 to `out`, and ngspice runs its transistor twin tests/cases/path_chain.sp on the kit's unmodified subcircuits. The tool writes both from one stage table in src/verification/paths.rs into build/paths/CORNER/, and a cell that the library does not hold drops its stage, which the report names. The committed files are the full chain, and a test holds them equal to the tool's output. Side inputs come from tie ports that set_case_analysis holds constant and sit at the rails in the twin. Each stage is held in the side state whose rising and falling delays in the chain sum largest, because a written table holds the largest delay over the side states. Every internal net carries the next stage's input and 2 fF of wire, `out` carries 5 fF, and the input is an ideal ramp of 100 ps between the slew thresholds. For a rising and a falling launch, OpenSTA's arrival at `out` must be within 10% of ngspice's. The gate fails on any OpenSTA warning or error, a missing arrival or garbled report line, a missing ngspice measurement and a stage that does not end its launch at the rail of its edge. It prints both arrivals with their errors and the delay of every stage from both tools, and writes paths.md beside the runs.

`make lib-nine` (`ebbwatt lib --nine-runs`) writes the nine-run library for a user who needs the energy tables without the held-out runs. Each event runs its nine fit points, and a timing group's other grid points are run only by the events that are the largest at one of its fit points. Its internal_power tables equal the verified library's to every printed digit. It writes build/nine/lib/tt_025C_1v80/ebbwatt_tt_025C_1v80.lib and build/nine/reports/, shares the answers in build/raw/ with the verified flow, and leaves out every event and cell that the pending list names as left out. Its header and its report nine_runs.md say that no held-out run verified it. `ebbwatt compare VERIFIED NINE` requires both libraries to hold the same groups and equal power tables, and every delay and slew of the verified library within half of 5% or 2 ps of the nine-run table.

## 2 Sign-off

The library is judged by `signoff`, the sign-off command installed on the machine, which the project needs and does not contain. It re-reads the library with OpenSTA and Yosys, re-simulates delays and slews against ngspice, compares them with the kit's tables and compares energies and capacitances roughly. Only a last line of `SIGNOFF PASS` is signed off, for each of the two configurations. Parts of the specification that are not built yet, and figures not met yet, stand in signoff/pending, which CI prints. An accuracy gate never stands there.

## 3 Tools

The following tools are used where the machine image installs them.

| Tool | Use |
|------|-----|
| ngspice 45 | every simulation |
| OpenSTA (sta), Yosys | read the written library inside `signoff`, Yosys maps the demo design in `ebbwatt map`, OpenSTA reports its power in `ebbwatt power` and times the chain of `ebbwatt paths` |
| signoff | sign-off of the written library |
| Rust (cargo) | the tool itself, with the crates anyhow, clap (the command line), serde, serde_json, sha2 (the raw cache key), levenberg-marquardt and nalgebra (the surrogate fit) and plotters (SVG histograms) |

The Liberty reader is the project's own. The liberty-parser crate (0.3.0) read the kit's tt file correctly, but its tree keeps no line numbers, it reports a malformed number such as `1.8.0` as a missing brace, and it stores a garbled index list as a string. Garbled kit files must fail with what and where, so the crate was not used.

## 4 Layout

The repository is laid out as listed in the following table.

| Path | Contents |
|------|----------|
| src/ | the Rust crate, with the command line in main.rs and one folder per group of steps |
| src/kit/ | the kit's files and cells, the units and thresholds of its Liberty header, the index grids of every arc, the Liberty reader and the table lookup that OpenSTA uses |
| src/simulation/ | the setup, the logic step's operating points, the fit, held-out and probe points, the testbenches, the ngspice sessions, the fit runs on the split copy, the direct runs of the kit's subcircuit, the device sweeps and the measurement of every point |
| src/models/ | the surrogate and its fit, the stage model with its DC table, the meter-pair split and the energy tables |
| src/library/ | the timing tables and their probes, the cell model, the run of one cell from kit to cell model and the Liberty writer |
| src/verification/ | the held-out, split agreement, retry and kit energy median gates, the written library read back, the leakage states against the kit's, the comparison of the two libraries, the Yosys mapping check, the report_power check with its reader of the mapped netlist, the timed-paths gate, the pending list, and the reports with their histograms |
| decks/ | SPICE deck templates |
| synth/ | map.ys, the Yosys script of `ebbwatt map`, with the library path and the defines filled in by the tool, fa_1_map.v, the techmap file of the full adders, three_state_map.v, which maps the demo's bus onto ebufn_4, and three_state_level.v, which gives disabled buffers a level for the equivalence proof |
| sta/ | report_power.tcl and path.tcl, the OpenSTA scripts of `ebbwatt power` and `ebbwatt paths`, each sourced by a wrapper that the tool writes with the library, the netlist and the constraints |
| models/ | forms.txt, the form chosen for each class of input events, with its evidence |
| signoff/ | ebbwatt.toml, the locked ebbwatt.limits.toml and ebbwatt-nine.limits.toml, and pending |
| tests/ | Rust tests, tests/cases/ (the project's own inputs), tests/fixtures/ (files from elsewhere) |
| lib/ | the written library of the default cells, copied from build/lib/ by `make sample` and held equal to the fresh build by signoff's rebuilt check |
| reports/ | run summaries of the default cells, copied from build/reports/ by `make sample` and held equal to the fresh build by signoff's rebuilt check. The wall time of each cell is written beside them to build/reports/wall_times_CORNER.md on every run and not committed, because it changes from run to run |
| doc/ | datasheet and design review |

The folders of src/ are listed in the order of the steps. A module uses only modules of its own folder or of the folders listed above it, and no module imports one that imports it back.

A cell can be characterised as a job of its own with `ebbwatt characterize --cell NAME`. That job runs every simulation of the cell: the fit points on the split copy, the stage model's DC tables, the direct runs of the kit's subcircuit, whose edges fill the timing tables at the grid points that no fit uses, and the timing probes. `ebbwatt merge --cells A,B` joins the results into an unverified library. `ebbwatt verify --cells A,B` simulates nothing. It judges the split agreement, the retry budget and the held-out gates on the characterised cells and writes the library again without the events that miss. `--events PIN:WHEN` limits a job to named events of each cell (such as `--events 'B:!A'`), which the planted faults use to stay short. An event that enables and disables a three-state output takes the key PIN:WHEN:three_state (such as `TE_B:A:three_state`), and the events of both levels of the output must be named together, because each enable and disable group takes its rising edge from one and its falling edge from the other.
