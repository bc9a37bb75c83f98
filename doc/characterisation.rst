Characterisation
================

Every library cell is characterised on the netlist that ``signoff extract`` writes
(build/extracted/CELL.spice), with the kit's combined device models, because that is the netlist
signoff simulates again. One ngspice process runs every table of one cell at one corner in its
control loop, with one thread, in its own folder under build/char. The processes of all cells and
corners run together through the pool in char/ngspice.tcl. Each run writes its figures to
build/char/results/CELL/CORNER.tcl before any Liberty is written, so the Liberty writer
(char/liberty.tcl) can be run alone. The Verilog writer (char/verilog.tcl) then reads the
tt_027C_1v80 Liberty, so every specify delay, setup and hold in views/verilog is a Liberty figure.

``make`` runs all of it: ``make characterise`` for the flip-flop, ``make characterise-leaf`` for
zedet_sc_hd__clkinv_1 and zedet_sc_hd__tgmux2i_1, ``make characterise-kit`` for the two kit cells
described at the end, then ``make lib verilog kit-lib``. ``make views`` copies
build/lib and build/verilog into views/, and signoff's rebuilt check holds the committed files to
the rebuilt ones.

Corners
-------

=============  =======  ====  ===========  ============
corner         process  VDD   temperature  Liberty
=============  =======  ====  ===========  ============
ss_125C_1v60   ss       1.60  125 C        views/lib/zedet_sc_hd__ss_125C_1v60.lib
tt_027C_1v80   tt       1.80  27 C         views/lib/zedet_sc_hd__tt_027C_1v80.lib
ff_n40C_1v95   ff       1.95  -40 C        views/lib/zedet_sc_hd__ff_n40C_1v95.lib
=============  =======  ====  ===========  ============

The three corners do not bound the range. At 1.60 V slow silicon is slower at -40 C than at 125 C
(temperature inversion), and D that meets the ss_125C_1v60 setup or hold can be taken wrongly
there. That corner is not characterised, so the ss_125C_1v60 Liberty does not bound timing on cold
slow silicon.

Thresholds and units follow the kit's sky130_fd_sc_hd Liberty, so our figures line up with the
kit's. Delays run from 50% of the input to 50% of the output, a transition is the 20 to 80% time,
and an input of transition t is a straight ramp from rail to rail in t/0.6. The Liberty states
that ramp as its driver waveform. Times are in ns, capacitance in pF, leakage in nW and internal
energy in pJ.

Tables
------

========================  =========================================  ==========================
table                     grid                                       cells
========================  =========================================  ==========================
delay and transition      input 0.01, 0.05, 0.15, 0.4, 1.0 ns by     every cell, every arc
                          load 0.0005, 0.002, 0.005, 0.012, 0.03 pF
setup and hold            clock 0.01, 0.15, 1.0 ns by data           flip-flop, both clock edges
                          0.01, 0.15, 1.0 ns                         and both data senses
min_pulse_width           one figure for high and one for low        flip-flop
pin capacitance           rise and fall                              every input, and clkinv_1 Y
                                                                     with its driver off
internal energy           per arc over the delay grid, per input     every cell
                          edge over the input grid
leakage                   every legal state of the inputs and the    every cell
                          stored bit
========================  =========================================  ==========================

The flip-flop carries a rising_edge and a falling_edge arc from CLK to Q, both Q senses in each,
and setup_rising, hold_rising, setup_falling and hold_falling on D. Its state is a statetable
with one row for each clock edge, because Liberty's ff group with clocked_on_also describes a
master-slave flop, which is not what we built. OpenSTA and Yosys read it, and signoff's logic
check finds the transistors doing what the statetable says at every corner.

Topology B (zedet_sc_hd__detff_c2mos_1) goes through the same deck. Its storage nets SR and SF
hold the bit true, so the characteriser names the keepers' data nets SRB and SFB as the nets that
hold it inverted, and sets SR and SF to the opposite rail as well. Its output inverter is at the
template minimum, so at 0.03 pF Q had not settled within the 1.0 ns pace at tt_027C_1v80, and the
cell brings longer paces (2.4, 1.8 and 1.4 ns at ss, tt and ff). Its D path is slow too, and the
low pulse that takes a 0 at ss_125C_1v60 still failed at the end of the 1278 ps pulse bracket, so
it searches a bracket twice as wide. Those longer runs cost time: in the CI run below its three
corners took 160 to 216 s of ngspice each, over the 2 core-minutes that a cell and corner may take,
and the row zedet:budget:char_c2mos in signoff/pending holds the figures.

Topology C (zedet_sc_hd__detff_aoi_1) goes through the same deck with Topology A's storage nets
SR and SF, which hold the bit inverted. A latch opens at its clock edge while the AOI22 still
selects it, until the other select has risen and its own has fallen, so D must hold well past the
edge. At tt_027C_1v80 the falling-edge hold search needed a trial at 424 ps, outside the window of
the 1.0 ns pace, and in the Liberty the falling-edge hold reaches 0.688 ns there and 1.256 ns at
ss_125C_1v60, at the slowest slews. The cell brings Topology B's paces at tt and ff (1.8 and
1.4 ns), 3.0 ns at ss, and Topology B's wider pulse bracket. Its three corners took 266, 164 and
139 s of ngspice (layout of commit 02d5354, tt and ff with the bench entries of commit 4a0a12a
and ss with those of commit 29a2ca5), over the 2 core-minutes that a cell and corner may take,
and the row zedet:budget:char_aoi in signoff/pending holds the figures. Past 1 ns, ngspice logs a
trial's offset to six digits and the deck halves between logged offsets, so a trial can sit
0.011 ps from the exact midpoint. The search replay therefore allows 2e-5 of the offset there.

The single-edge reference zedet_sc_hd__dff_ms_1 is characterised the way the kit's dfxtp_1 is
below: only the rising edge, setup_rising and hold_rising, and an ff group with Q = IQ, which the
Verilog writer turns into ``always @(posedge CLK)``. Its master net SM and the slave's inverted
net SSB are the storage nets. It has no pulse width, because our pulse search follows the
dual-edge capture rule. The table in "Single-edge reference beside dfxtp_1" below sets it beside
dfxtp_1, both run through the same deck at the study corners.

Leakage is read in every state of CLK, D and the stored bit at the end of a 1 ns transient, with
the closed latch held by ``.ic`` on its storage nets through the initial operating point. An
operating point with ``.nodeset`` was used before, but at ff_n40C_1v95 it often did not converge
from the nodesets, and ngspice's gmin stepping then dropped them and could settle the latch in
the other state. That happened to dff_ms_1 (Q at 0 V for a stored 1) and to Topology B, and
Topology A's ff log showed the same fallback in 3 of its 8 states without a wrong state.

Setup and hold are the data-to-clock offsets at which clock-to-Q grows 10% over its settled value.
Each of the 36 searches of a cell and corner is seeded from its neighbour on the grid, with a
64 ps bracket and six halvings (1 ps). When the seed does not bracket the answer the bracket is
doubled and one halving added, at most three times, and the point then fails the run. Ten
halvings of a 1 ns bracket at every point would cost about 4 core-minutes, twice our budget of 2
core-minutes a cell and corner (the design review's DR12). Every trial is logged, and Tcl judges
each trial again and replays each search, so a disagreement with ngspice fails the run.

The pulse widths use the one capture rule in char/capture.tcl, which the capture bench shares
and the duty bench will share. Consecutive edges take opposite bits in both senses. At each
capturing edge Q must still be within 10% of the previous bit's rail, and it must come within 10% of the new bit's rail
before the next edge, at 0.005 pF. The narrowest clock high and low that still capture are found
by ten halvings. signoff's own pulse check moves only CLK, so both edges take the same bit and the
cell still works well short of our figure (the design review's DR10). The pulse width is therefore
declared in [models] differs in signoff/cells.toml and proven by our second simulation below.

Three-state arcs
----------------

clkinv_1 drives Y only while CLK is high and CLK_N low. Its three_state_enable arcs start with Y
at the other rail, held there while the cell is disabled by a 1 mS conductance that lets go 20 ps
before the enabling edge, as another driver on the net would. With Y left floating, the disable
edge and the A edge coupled it up to 0.19 V past its rail, and the enable tables came out 2 to
6 ps slow at the smallest slews and loads. A trial signoff run of the models checks on the leaf
results of commit 49ddb4e caught that, and probe decks found the cause (neither is committed). The three_state_disable
arc is timed to the moment the device holding Y is down to 10% of its conductance before the
edge. A released output has no edge of its own, so the Liberty gives a disable arc scalar zero
transitions, as the kit does for its own three-state cells. signoff does not simulate disable
arcs.

Where several side states are legal for an arc, the table holds the slowest, and the results
record which state won. The clkinv_1 data arc holds only while the cell is enabled, so it carries
``when : "CLK&!CLK_N"``. The tgmux2i_1 select arc has one sense for each level of the data inputs,
so it is written as two arcs with their own conditions, and its Verilog path takes the slower of
the two.

Checks on the figures
---------------------

signoff's logic, liberty and arcs checks pass for all five cells at all three corners. arcs holds
every delay and slew table to ngspice within 5% or 2 ps at a grid point and at sharp bends, and
checks that the cell works at each setup and hold and fails 30% short of it. It compares pin
capacitance and energy only within a factor of 1.35, and pulse width not at all, so each of those
figures, and setup and hold, is simulated a second time by plain decks of our own
(char/second, described in "Second simulation of the Liberty figures"). ``make second-check``
compares the tt_027C_1v80 Liberty with them at one grid point, and it is part of ``make test``.

.. include:: second_check.rst

The high pulse width is a listed miss. At the Liberty's 442 ps the second deck does not capture,
and it first captures at 445 ps, on its 5 ps step. The two decks place the D edge differently (the
characteriser moves D in the middle of the pulse, the second deck halfway between the edges) and
step differently, and the 1% between them is the row zedet:char:pulse_high_tt in signoff/pending.

Rising and falling edges traded
-------------------------------

The planted fault tests/faults/lib_edges_traded.patch makes the Liberty writer swap the two clock
edges. tests/liberty.test catches it, because its hand-written results have unequal edges in both
orders for clock-to-Q, setup and hold, and signoff replays the fault with that test. On the real
cell signoff's arcs check would also catch the clock-to-Q swap by a wide margin: at tt_027C_1v80
and the middle grid point the falling edge is 33% slower than the rising edge with Q rising
(544 and 409 ps), against the 5% that arcs allows. It would not catch the constraint swap. The
two setups with D falling differ by 6% (141 and 150 ps), and signoff only checks that the cell
works at the stated setup and fails 30% short of it. The second check does catch that swap,
because it compares each constraint with a separate simulation within 10% or 10 ps.

The kit's own cells
-------------------

The characteriser also runs on two kit cells, sky130_fd_sc_hd__inv_1 and sky130_fd_sc_hd__dfxtp_1,
at three of the kit's own Liberty corners. signoff/kit_reference.toml then holds our Liberty of
them to the kit's tables through signoff's reference check, which allows a median error of 10% in
the delays and slews at each corner. Nobody here wrote those tables, so this is the one outside
test of the characteriser. Nothing in it is tuned toward the kit's figures.

=============  =======  ====  ===========
corner         process  VDD   temperature
=============  =======  ====  ===========
ss_100C_1v60   ss       1.60  100 C
tt_025C_1v80   tt       1.80  25 C
ff_n40C_1v95   ff       1.95  -40 C
=============  =======  ====  ===========

The netlists are the kit layouts as ``signoff extract`` extracts them (capacitance only), the same
files that signoff simulates with ``parasitics = "c"``. inv_1 goes through the leaf-gate deck on
the kit's 7 by 7 grid (0.01 to 1.5 ns, 0.5 to 181 fF). dfxtp_1 goes through the flip-flop deck
with only the rising edge. Its delay runs take 1 1 0 0 on rise, fall, rise, fall, and each
constraint trial is prepared by a rising edge and a falling edge that opens the master again
before the tested edge. It has setup_rising and hold_rising, no pulse width (our pulse search
follows the dual-edge capture rule), and an ff group with Q = IQ as the kit writes it. Its grid is
the kit's with 0.5 ns and 5 fF added, because the kit's constraint slews (0.01, 0.5 and 1.5 ns) and
our constraint load must lie on the delay grid. The Liberty goes to
views/lib/kit_reference/zedet_kit_reference__CORNER.lib. signoff's arcs check passed every item of
both cells at all three corners, including its points between the grid points, so no further
index points were needed.

Each kit cell and corner is one ngspice process, as for our own cells. When
``make kit-reference-report`` remade them at commit 27c29ac, inv_1 took 15 to 17 s of ngspice per
corner and dfxtp_1 51 to 68 s, the three corners of each cell in parallel on 8 cores. That is
within the 2 core-minutes that each cell and corner may take.

``make kit-reference-report`` runs the reference check with every corner kept and writes the
medians below. At tt_025C_1v80 and ff_n40C_1v95 the rising-output tables miss the most, as the
probe of the kit's inv_1 in the design review had suggested. At ss_100C_1v60 both output senses
miss.

.. include:: kit_reference_figures.rst

A corner whose median misses cannot stand as an open item in a models configuration. Its lib is
therefore left out of signoff/kit_reference.toml, which CI runs after the library's own run, and
the corner is listed in signoff/pending as kit_reference:liberty:CORNER/present with its median.

Capture bench
-------------

The capture bench runs the flip-flop at the block's 5 ns clock period, so consecutive edges are
2.5 ns apart, and takes one bit at every edge. The bits are one full period of PRBS7
(x^7 + x^6 + 1) from the fixed register state 0x7f, 127 judged edges after two lead edges that set
the stored bit. That pattern holds a run of seven equal bits, a run of six, and alternating
stretches, so both clock edges take a new 0, a new 1 and a kept bit many times. D moves halfway
between edges. CLK and D reach the cell through the kit's sky130_fd_sc_hd__inv_1 as
``signoff extract`` writes it, and Q carries 10 fF. signoff runs the bench once per corner as a
command (``tclsh char/main.tcl capture zedet_sc_hd__detff_tg_1 zedet_sc_hd__detff_c2mos_1``),
one ngspice process per DETFF side by side, and a failed run exits non-zero. signoff hands over
the netlist of the bench's own cell only, so the other cells' netlists are read from
build/extracted, where ``signoff extract`` writes the same files, and the bench refuses one that
is older than its layout. Each cell prints its own line and the three figures are the sums, so the
rows hold every DETFF.

The single-edge reference has its own bench, capture_single, and three rows of ours in
signoff/cells.toml (capture_single_rising, _falling and _glitch, at most 0). It takes one PRBS7 bit
per 5 ns period at the rising edge (128 rising edges, 254 judged edges in all), and D moves to
the next bit between the rising and the falling edge. At each falling edge Q must still hold the
bit taken at the rise, so a cell that also took the falling edge fails there. Run on Topology A
as if it were single-edge, at tt_027C_1v80 on the tree of commit a05a5a5, the bench counted 64
rising and 63 falling errors.

Every edge is judged on the sampled Q by the same rule as the pulse widths (char/capture.tcl). An
edge that takes a new bit must find Q still at the old bit's rail and bring it within 10% of the
new rail before the next edge. An edge that keeps the bit must leave Q in its band up to the next
edge. Q out of the band at the next edge is a wrong capture on that clock edge
(capture.rising_errors or capture.falling_errors), and Q that only left the band and came back
is a glitch (capture.glitch_errors). Note that a Q which moves early fails the edge before it as
well as its own. The run is void, and fails, when CLK at the cell does not show exactly the
expected edges or D is not at the pattern's bit at an edge.

The CI run of commit a31eb89 (``make test`` on a clean clone, 8 cores) gave these figures, each
cell's line from the bench's log at each corner. Every figure of both benches was 0 at every corner.

=============================  ============  ============  ============
ngspice time of the bench, s   ss_125C_1v60  tt_027C_1v80  ff_n40C_1v95
=============================  ============  ============  ============
zedet_sc_hd__detff_tg_1        40.5          36.4          37.3
zedet_sc_hd__detff_c2mos_1     44.3          43.0          44.8
zedet_sc_hd__dff_ms_1          60.1          52.5          57.3
=============================  ============  ============  ============

Topology C joined the bench at commit 5d66ae8. ``signoff sim signoff/cells.toml capture --corner
CORNER`` there gave 0 in every figure for every DETFF at every corner, and Topology C's own run
took 45.3, 41.1 and 31.0 s of ngspice at ss_125C_1v60, tt_027C_1v80 and ff_n40C_1v95.

Before Topology B joined the bench, ``signoff sim signoff/cells.toml capture --corner CORNER``
on the tree of commit a2239ce took 28 to 33 s a corner for Topology A alone, and reading the
66,000 samples of a run took 200 s until the waveform reader built its columns with lappend, and
now takes under a second.

Margins at the block's period
-----------------------------

``make margins`` (here at commit ed21a4b) reads Topology A's setup, hold and clock-to-Q from each
corner's Liberty at 0.15 ns on CLK and D and 0.005 pF on Q, and prints the margins at a 5 ns
period (char/margins.tcl). A path runs from one edge to the opposite edge 2.5 ns later, so the
setup margin is 2.5 ns less clock-to-Q of the launching edge and setup of the capturing edge, each
with the same data sense. The hold margin at an edge is clock-to-Q less hold at that edge. A
missing corner fails the command.

=============  ===============  ===============  =========  =========
corner         setup rise>fall  setup fall>rise  hold rise  hold fall
=============  ===============  ===============  =========  =========
ss_125C_1v60   1590.6 ps        1493.9 ps        744.4 ps   722.1 ps
tt_027C_1v80   1939.0 ps        1881.9 ps        453.9 ps   411.1 ps
ff_n40C_1v95   2121.5 ps        2062.3 ps        308.7 ps   269.6 ps
=============  ===============  ===============  =========  =========

Of the three corners, Topology A's worst setup corner is ss_125C_1v60 and its worst hold corner
ff_n40C_1v95, which also has the least margin overall.

One corner failing
------------------

The planted fault tests/faults/capture_period_short.patch cuts the bench's half-period to 0.8 ns.
The half-period was chosen from the margins above. The slowest clock-to-Q plus setup is
1.006 ns at ss_125C_1v60, 0.618 ns at tt_027C_1v80 and 0.438 ns at ff_n40C_1v95, and 0.8 ns lies
between the ss and tt needs. signoff counts a fault as caught when any item under its key fails,
which would pass just as well if tt failed too. So the [[fault]] entry is the command
``tclsh tests/faults/capture_one_corner.tcl``, which runs the bench with ``signoff sim`` at each
corner and prints "capture misses at ss_125C_1v60 alone" only when ss fails and both other corners
capture. On a clean copy every corner captures and the command passes.

==========================  =============  ==============  ==============  =============  ========
cell                        corner         rising_errors   falling_errors  glitch_errors  outcome
==========================  =============  ==============  ==============  =============  ========
zedet_sc_hd__detff_tg_1     ss_125C_1v60   26              22              16             misses
zedet_sc_hd__detff_tg_1     tt_027C_1v80   0               0               0              captures
zedet_sc_hd__detff_tg_1     ff_n40C_1v95   0               0               0              captures
zedet_sc_hd__detff_c2mos_1  ss_125C_1v60   36              27              32             misses
zedet_sc_hd__detff_c2mos_1  tt_027C_1v80   0               0               0              captures
zedet_sc_hd__detff_c2mos_1  ff_n40C_1v95   0               0               0              captures
zedet_sc_hd__detff_aoi_1    ss_125C_1v60   24              27              22             misses
zedet_sc_hd__detff_aoi_1    tt_027C_1v80   0               0               0              captures
zedet_sc_hd__detff_aoi_1    ff_n40C_1v95   0               0               0              captures
==========================  =============  ==============  ==============  =============  ========

The command judges each cell of the bench on its own line and prints the verdict only when every
DETFF misses at ss_125C_1v60 alone, so a half-period that also failed Topology B at tt would no
longer be caught. The rows of Topologies A and B are from the fault's replay in the CI run of
commit a31eb89. Those of Topology C are from ``tclsh tests/faults/capture_one_corner.tcl`` on a
scratch clone of commit 5d66ae8 with the patch applied, which printed "capture misses at
ss_125C_1v60 alone" and gave the same figures for the other two cells.
Topology B at 0.8 ns was also run alone at tt_027C_1v80 outside signoff, on the netlist of that
tree, and captured every edge.

We also ran the bench's own procedures outside signoff at other half-periods, on the header and
netlist of the last signoff run before commit dc2454b. At ss_125C_1v60 it misses at 0.9 ns (3, 9 and 6 errors) and
captures from 0.95 ns up, and at tt_027C_1v80 it captures at every half-period tried from 0.6 to
1.1 ns. So 0.8 ns sits 0.15 ns below the ss edge and 0.2 ns above the shortest tt point tried.
That sweep is not part of CI. It did find that ngspice can end a femtosecond short of its stop
time, which the bench now allows for (tests/capture_bench.test, capture-run-end-rounded).

For Topology A alone the same outcomes came from the command in a patched copy of the tree at
commit a2239ce, and the CI run of commit 9e12194 found the fault caught again. In ``signoff run`` the fault took
55 s on the patched copy and 113 s on the clean one, most of the 168 s of the faults check.

Figures of the flip-flops and the leaf gates
--------------------------------------------

.. include:: characterisation_figures.rst

.. include:: single_edge_figures.rst
