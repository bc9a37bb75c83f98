The block
=========

The block is a small shift register and counter that uses every library cell, so signoff's
routed check can see each cell placed, routed and extracted in a real layout. The RTL is
block/rtl/zedet_block.v. Every library cell is instantiated by name, and the glue logic is plain
RTL that Yosys maps to sky130_fd_sc_hd.

======================  ==========  ===========================================================
port                    direction   use
======================  ==========  ===========================================================
clk                     in          5 ns clock, both edges used
din                     in          serial data into the shift register
recirculate             in          feeds the last stage back into the first instead of din
load                    in          clears the counter on the next clock edge
oe                      in          enables the serial output driver
shift[7:0]              out         the eight shift stages
count[3:0]              out         the counter
sampled                 out         the last stage sampled on rising edges only
sout_n                  out         the last stage inverted while oe is high, high impedance else
======================  ==========  ===========================================================

Eight DETFF stages move a bit one stage per clock edge, on both edges, through Topologies A, B and
C in turn (tg, c2mos, aoi). zedet_sc_hd__tgmux2i_1 feeds the first stage with
!(recirculate ? shift[7] : din), its S_N from an inverter of recirculate. The 4-bit counter is
built from the three DETFFs as well and counts every clock edge. With load high its next state is
0, which is how a testbench starts it from a known value until the reset cell exists.
zedet_sc_hd__dff_ms_1 samples the last stage on rising edges, and zedet_sc_hd__clkinv_1 drives
!shift[7] onto sout_n while oe is high, with CLK_N from an inverter of oe.

Flow
----

``make block`` runs OpenROAD-flow-scripts from $FLOW_HOME (/opt/orfs/flow) on the sky130hd
platform with block/flow/config.mk, and writes everything into build/block, which is emptied
first. ADDITIONAL_LEFS, ADDITIONAL_LIBS and ADDITIONAL_GDS name our LEF, tt_027C_1v80 Liberty
and GDS as ``make`` has just built them. The platform times with the kit's tt_025C_1v80 Liberty,
two degrees from ours. Rows take their taps from sky130_fd_sc_hd__tapvpwrvgnd_1, the platform's
tap cell. The detailed router runs with the fixed seed OR_SEED = 7. The flow's own ``make lvs`` is
not used, because signoff's routed check runs DRC and LVS on the final GDS
(build/block/results/sky130hd/zedet_block/base/6_final.gds and .odb, named under [routed] in
signoff/cells.toml). Nothing routed is committed.

block/flow/block.sdc sets a 5 ns clock with 0.1 ns of uncertainty. Every input has 1.0 ns of
external delay and every output 1.0 ns, against both clock edges, because the DETFFs launch and
capture on both. Outputs carry 10 fF.

Magic's LEF writer emits NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete and which OpenROAD
warns about. cells/draw.tcl drops that line from every LEF it writes, so the flow reads our LEF
with no warning. The flow log of the CI run of commit 48458a4 has no warning that names our cells
or a LEF parser message. Its remaining warnings are about the platform's technology LEF (LEF58
enclosure rules the router skips), the kit's decap_12 having no Liberty, and the GUI's images.
``make block`` fails when a warning of the flow log names one of our cells or comes from the LEF
parser (``tclsh block/report.tcl lef-warnings``).

The statetable DETFF goes through every step. In the CI run of commit 48458a4, whose figures are
below, the clock-tree builder counted 13 sinks, the eight
shift stages, four counter bits and the single-edge reference, and OpenSTA times each DETFF as a
rising- and a falling-edge flip-flop, so paths of half a period from one edge to the other are
checked. OpenROAD's instance report classes the DETFFs as multi-input combinational cells, because
its classes know only ff and latch groups, and the single-edge reference as the one sequential
cell. The resizer added 22 timing-repair buffers. Among them is a delay cell
(sky130_fd_sc_hd__dlygate4sd3_1) in front of each Topology C shift stage (stage2 and stage5),
whose falling-edge hold is 0.688 ns in the tt_027C_1v80 Liberty, while the shift stages of Topologies A and B
take the previous stage's Q directly. These counts are from the routed netlist of the run in the
table below.

Testbench
---------

block/tb/zedet_block_tb.v runs the routed netlist (build/block/.../6_final.v) under Icarus
Verilog with our cells' Verilog models, whose specify delays are the tt_027C_1v80 Liberty's
(``-gspecify``), and the kit's models, whose specify paths are all 0:0:0. So our cells switch
with their Liberty delays, while the kit's glue, the clock tree, the hold buffers and the wires
switch in zero time. Icarus does not run the $setuphold checks. ``make block-tb-sdf`` is an extra
run with an SDF that OpenSTA writes from the routed block, which adds the kit's and the wires'
delays. It is not the main run, because OpenSTA writes both DETFF clock arcs as one IOPATH
without an edge and Icarus then applies the rising-edge delay to both edges.

The testbench reads its stimulus and the expected outputs from block/tb/stimulus.mem and
block/tb/expected.mem. A separate model in Tcl (block/tb/expected.tcl, ``make block-tb-mem``)
writes both, from a fixed-seed xorshift32 stimulus (seed 2026) over 256 clock edges. The first
8 edges shift known bits in, since there is no reset, and load is high for the first 2. Inputs
change 1.25 ns after each edge and every output is compared 2.25 ns after it, exactly, so an x,
or a z where a level is expected, is a mismatch. sout_n must be z while oe is low. The run stops
at the first mismatch with a MISMATCH line and a non-zero exit, and prints PASS only when every
edge matched. Bits that the block cannot know yet in the first edges are x in the expected file
and are not compared (41 of 3584).

``make block-tb`` is part of ``make test``. tests/block_tb.test also applies the deliberate test
bug tests/faults/block_expected_stuck.patch to a copy, which holds count[2] at 0 in the expected
sequence, and requires that copy to stop with a MISMATCH while the clean copy passes.

Results
-------

.. include:: block_figures.rst

The worst setup path runs from oe, launched at the falling edge with 1.0 ns of input delay,
through the inverter of oe and the clocked inverter's enable to sout_n, required 1.0 ns before
the next rising edge. The minimum clocked inverter drives the 10 fF port with a 0.65 ns slew and
takes 0.47 ns in that run's final timing report, so the path misses by about 0.2 ns. The resizer cannot buffer a three-state net.
Every register-to-register path meets setup and hold. The miss is the row zedet:block:io_setup in
signoff/pending.
