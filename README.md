# Zedet

Zedet is a small SKY130 standard-cell library and the study behind it. We compare
dual-edge-triggered flip-flop (DETFF) topologies, size their stages by logical effort with gate
parameters fitted on extracted layouts, draw each cell in the sky130_fd_sc_hd template with Magic,
and characterise it after extraction at three corners between -40 and 125 C. The library is for a
maintainer who must pick one DETFF and one 2-bit bank for the next release.

Everything we write is Tcl: Magic scripts paint each layout, the sizer and characteriser are Tcl
packages, ngspice decks are written by Tcl, and the tests are tcltest. Make drives the flow.

## Commands

| command | what it does |
|---|---|
| `make` | builds every view into build/: GDS and LEF from the Magic scripts, schematics from topology and sizes, the fits at all three corners, Liberty and Verilog from the characterisation results, and the routed block in build/block |
| `make test` | builds what `make` builds, then runs the tcltest suites, the h = 5 fit check, the second simulation of the tt Liberty (`make second-check`), the block's testbench (`make block-tb`), `signoff run signoff/cells.toml` and `signoff run signoff/kit_reference.toml` |
| `make sizes` | sizes each cell by logical effort from its topology paths and views/fits at ss_125C_1v60 into build/sizes (`make views` copies them to views/sizes, which the layouts are drawn from) |
| `make clkq` | runs the clock-to-Q bench on every sized flip-flop and on the kit's dfxtp_1 at all three corners, one ngspice process per cell and corner |
| `make select-overlap` | runs the select-overlap bench on Topology C's extracted cell at all three corners: how long both AOI22 selects stay above VDD/2 at each clock edge, failing when they do not overlap or are both below it |
| `make lib` | writes build/lib/zedet_sc_hd__CORNER.lib for each study corner from the results in build/char/results/CELL/CORNER.tcl |
| `make verilog` | writes build/verilog/CELL.v for each cell from the tt_027C_1v80 Liberty |
| `make second` | runs our second simulation of the Liberty figures that signoff compares only loosely (setup, hold, pulse width, pin capacitance, internal energy) on the extracted DETFF at tt_027C_1v80, one ngspice process per deck, into build/second/tt_027C_1v80.tcl |
| `make second-check` | compares views/lib/zedet_sc_hd__tt_027C_1v80.lib (or SECOND_LIB) with those figures and runs the pulse deck at the Liberty's widths; doc/second.rst gives the method and the bounds |
| `make characterise` | characterises the flip-flops at all three corners for the Liberty writer (clock-to-Q, setup and hold on each capturing edge, pulse widths of the DETFF, pin capacitance, energy and leakage) into build/char/results, one ngspice process per cell and corner, and prints each run's time |
| `make characterise-leaf` | characterises zedet_sc_hd__clkinv_1 and zedet_sc_hd__tgmux2i_1 at all three corners into build/char/results, one ngspice process per cell and corner |
| `make char-doc` | writes the figure tables of doc/characterisation.rst and the second check's comparison from the stored results |
| `make characterise-dfxtp` | characterises the kit's dfxtp_1 at the three study corners beside zedet_sc_hd__dff_ms_1 and writes the table of both into doc/single_edge_figures.rst |
| `make characterise-kit` | characterises the kit's inv_1 and dfxtp_1 at ss_100C_1v60, tt_025C_1v80 and ff_n40C_1v95 on the kit's grids, and `make kit-lib` writes build/lib/kit_reference/zedet_kit_reference__CORNER.lib from them |
| `make kit-reference-report` | runs signoff's reference check on that Liberty with every corner kept and writes the medians into doc/kit_reference_figures.rst |
| `make margins` | prints the setup and hold margins of Topology A at each corner at the block's 5 ns period from views/lib, and names the worst corner |
| `make sizing-doc` | writes doc/sizing.rst, the sizer's paths and predicted delays beside `make clkq` on the extracted cell, remaking the sizes and the clock-to-Q results first where they are stale |
| `make block` | places and routes the block (block/rtl/zedet_block.v, every library cell) with OpenROAD-flow-scripts on sky130hd into build/block, from the LEF, GDS and tt Liberty just built |
| `make block-doc` | writes doc/block_figures.rst, the block's slack, area, cell count and utilisation from the flow's final report |
| `make block-tb` | runs the Icarus Verilog testbench of the routed block against block/tb/expected.mem over 256 clock edges (`make block-tb-rtl` on the RTL, `make block-tb-sdf` with an SDF from OpenSTA, `make block-tb-mem` remakes the stimulus and expected outputs) |

On a fresh clone `make test` alone is enough, and it prints the wall time of each part. `make
views` copies the rebuilt LEF, schematics, fits, Liberty and Verilog into views/ for commit. CI
runs `.ci/run`, which installs what the flow needs, runs `make test` and nothing else, and prints
the stage times and the pending list.

## Sign-off

The project needs the `signoff` command installed on the machine (`signoff help` describes it).
It is our sign-off: DRC, abutment, LVS, extraction, LEF, originality, the routed block, the
Verilog and Liberty models and the specification rows are all judged by it, and we write no checks
of our own for what it checks. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means
every failing item is listed in signoff/pending with its reason, so the library is not yet
released.

## Layout

| folder | contents |
|---|---|
| cells/ | hd.tcl (template constants and Magic painting procedures), draw.tcl (the Magic batch driver), schematic.tcl, topology/, layout/ |
| le/ | the logical-effort sizer (zedet::le) and `tclsh le/size.tcl PATHFILE` |
| char/ | fanout sweeps and fits (zedet::char), the characteriser, the Liberty writer liberty.tcl and the Verilog writer verilog.tcl, the capture bench that signoff runs (capture_bench.tcl, zedet::capture) and the margin reader margins.tcl, and in char/second/ the decks and runner of the second simulation (zedet::second) |
| views/ | generated and committed views: sizes/, spice/, lef/, fits/, lib/ and verilog/ (each names its generator in its first line) |
| block/ | rtl/ (the block), flow/ (config.mk and block.sdc for OpenROAD-flow-scripts), tb/ (the testbench and its expected-sequence model), the flow's make rules and the report reader |
| signoff/ | cells.toml, the locked cells.limits.toml, pending |
| tests/ | tcltest suites, cases/ (inputs we write), fixtures/ (files from elsewhere), faults/ (planted bugs) |
| doc/ | design review and reports |
| build/ | ignored; every generated GDS, Magic database, extraction and simulation run |

## Liberty and Verilog

Each study corner gets one Liberty file holding every cell. The writer reads only the stored
results (build/char/results/CELL/CORNER.tcl), so it can run again without ngspice, and it stops
with the file and key named when a figure is missing or a table has the wrong shape. Delays are
timed from 50% to 50% and slews from 20% to 80%, and the library's driver waveform is the straight
rail-to-rail ramp of the characteriser. max_transition and max_capacitance are the last slew and
load of the delay tables, so a timer reports a slew or load past the simulated grid rather than
extrapolating quietly.

The single-edge reference is an ff group clocked on CLK, like the kit's dfxtp_1. The DETFF is a
statetable rather than an ff group, because clocked_on_also describes a master-slave flop. D is taken at a rising and at a falling CLK edge, and the state holds
otherwise:

| CLK | D | next state |
|---|---|---|
| R | L or H | D |
| F | L or H | D |
| L or H | - | held |

Q carries a rising_edge and a falling_edge arc, D carries setup and hold against both edges, and
CLK carries min_pulse_width high (rise_constraint) and low (fall_constraint). clkinv_1's Y is
three-state on !CLK with its capacitance measured with the driver off.

The Verilog models are written from the tt_027C_1v80 Liberty. Every path delay, setup and hold is
the centre entry of its table (0.15 ns and 0.005 pF on the present grid), and the DETFF model
changes Q on both CLK edges with a $setuphold for each clock and data edge. A select path with
one arc for each level of the data inputs takes the slower of them. Power pins are ports
only under USE_POWER_PINS, as in the kit's models.

## Cells

| cell | state |
|---|---|
| zedet_sc_hd__detff_tg_1 | Topology A: transmission-gate latch pair merged by a transmission-gate mux, sized by logical effort at ss_125C_1v60 (28 sites) |
| zedet_sc_hd__detff_c2mos_1 | Topology B: C2MOS clocked-inverter latch pair merged by two clocked inverters onto one output inverter, sized by logical effort at ss_125C_1v60 (36 sites) |
| zedet_sc_hd__clkinv_1 | clocked inverter with a three-state output, drawn at unit size for the fits (5 sites) |
| zedet_sc_hd__tgmux2i_1 | inverting transmission-gate mux, drawn at unit size for the fits (9 sites) |
| zedet_sc_hd__dff_ms_1 | single-edge reference: a rising-edge master-slave flip-flop of Topology A's latches, sized by the same rules (22 sites, against 16 for sky130_fd_sc_hd__dfxtp_1) |

The other cells of the plan are listed in signoff/pending under the zedet: prefix until they are
drawn.
