# Ebbwatt

Ebbwatt characterises sky130_fd_sc_hd cells with ngspice and writes a Liberty library for OpenSTA and Yosys. One ngspice process per cell loads the kit's combined sky130 models once, finds the cell's logic from DC operating points, and runs every input event at nine fit points of the kit's index grid on a metered copy of the cell. The internal_power tables come from one of two forms chosen per class of events on selection points: a surrogate fitted to those nine runs per event, or a stage model that integrates the output node's charge balance over one DC table of the output stage and fits a remainder to eight runs. The kit's subcircuit is then run as it is at the other grid points, whose edges complete the timing tables, and at held-out points. A verify step checks the written library against those direct runs at points that no fit used, leaving out any event that misses. Units, thresholds, the driver waveform and the index grids are read from the kit's Liberty header and tables of the same corner, and every table value comes from the project's own ngspice runs.

The method and its measured results are given in doc/datasheet.md, and the review of the plan in doc/design_review.rst.

## 1 Commands

Two commands do all the work on a fresh machine of the project's kind.

| Command | Does |
|---------|------|
| `make lib` | builds the tool, characterises the default cells at tt_025C_1v80 from `$PDK_ROOT` (default /opt/pdk) and verifies them, writing build/lib/tt_025C_1v80/ebbwatt_tt_025C_1v80.lib and the reports in build/reports/tt_025C_1v80/ |
| `make check` | runs `make lib`, the mapping check `ebbwatt map`, `make lib-nine`, the Rust tests, the pending-list check, the comparison of the two libraries, and `signoff run` on signoff/ebbwatt.toml and signoff/ebbwatt-nine.toml |

CI runs .ci/run, which installs what is missing and calls `make check`.

`ebbwatt map --library FILE` maps tests/cases/power_demo.v (an inverting multiplexer bank, a parity tree and AND-OR-invert terms) onto a written library with Yosys and synth/map.ys. The library must hold the mapping cells inv_1, buf_1, nand2_1 and nor2_1, and synthesis stops with the name of each one that is missing. abc maps the design onto the given library and no other, and a SAT miter proves the mapped netlist equal to the RTL. The check fails on any warning or error in the Yosys log, on a mapped cell that the library does not hold, on a proof that failed or was left undecided, and on a missing output. It prints the cell count, the area and the cells of each type, and writes the mapped netlist, the log and mapping.md to build/mapping/CORNER/.

`make lib-nine` (`ebbwatt lib --nine-runs`) writes the nine-run library for a user who needs the energy tables without the held-out runs. Each event runs its nine fit points, and a timing group's other grid points are run only by the events that are the largest at one of its fit points. Its internal_power tables equal the verified library's to every printed digit. It writes build/nine/lib/tt_025C_1v80/ebbwatt_tt_025C_1v80.lib and build/nine/reports/, shares the answers in build/raw/ with the verified flow, and leaves out every event and cell that the pending list names as left out. Its header and its report nine_runs.md say that no held-out run verified it. `ebbwatt compare VERIFIED NINE` requires both libraries to hold the same groups and equal power tables, and every delay and slew of the verified library within half of 5% or 2 ps of the nine-run table.

## 2 Sign-off

The library is judged by `signoff`, the sign-off command installed on the machine, which the project needs and does not contain. It re-reads the library with OpenSTA and Yosys, re-simulates delays and slews against ngspice, compares them with the kit's tables and compares energies and capacitances roughly. Only a last line of `SIGNOFF PASS` is signed off, for each of the two configurations. Parts of the specification that are not built yet, and figures not met yet, stand in signoff/pending, which CI prints. An accuracy gate never stands there.

## 3 Tools

The following tools are used where the machine image installs them.

| Tool | Use |
|------|-----|
| ngspice 45 | every simulation |
| OpenSTA (sta), Yosys | read the written library inside `signoff`, and Yosys maps the demo design in `ebbwatt map` |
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
| src/verification/ | the held-out, split agreement, retry and kit energy median gates, the written library read back, the leakage states against the kit's, the comparison of the two libraries, the Yosys mapping check, the pending list, and the reports with their histograms |
| decks/ | SPICE deck templates |
| synth/ | map.ys, the Yosys script of `ebbwatt map`, with the library path filled in by the tool |
| models/ | forms.txt, the form chosen for each class of input events, with its evidence |
| signoff/ | ebbwatt.toml, the locked ebbwatt.limits.toml and ebbwatt-nine.limits.toml, and pending |
| tests/ | Rust tests, tests/cases/ (the project's own inputs), tests/fixtures/ (files from elsewhere) |
| lib/ | the written library of the default cells, copied from build/lib/ by `make sample` and held equal to the fresh build by signoff's rebuilt check |
| reports/ | run summaries of the default cells, copied from build/reports/ by `make sample` and held equal to the fresh build by signoff's rebuilt check. The wall time of each cell is written beside them to build/reports/wall_times_CORNER.md on every run and not committed, because it changes from run to run |
| doc/ | datasheet and design review |

The folders of src/ are listed in the order of the steps. A module uses only modules of its own folder or of the folders listed above it, and no module imports one that imports it back.

A cell can be characterised as a job of its own with `ebbwatt characterize --cell NAME`. That job runs every simulation of the cell: the fit points on the split copy, the stage model's DC tables, the direct runs of the kit's subcircuit, whose edges fill the timing tables at the grid points that no fit uses, and the timing probes. `ebbwatt merge --cells A,B` joins the results into an unverified library. `ebbwatt verify --cells A,B` simulates nothing. It judges the split agreement, the retry budget and the held-out gates on the characterised cells and writes the library again without the events that miss. `--events PIN:WHEN` limits a job to named events of each cell (such as `--events 'B:!A'`), which the planted faults use to stay short.
