Design review
=============

Before any design work the plan was reviewed by reviewers who had no part in it. They got only the
requirements and the plan, worked concrete cases through it, and reported only faults they could
show with a failing case. The plan was then changed for each finding. The full cases are kept in
"Design review of the architecture", and the table below lists each finding with what covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With N = round(log4 PE), Example 1 (PE = 125/9) gets EF = 3.73 instead of 1.93, Example 2
       (PE = 128) gets 3.36 instead of 5, and the branching case (PE = 36) 3.30 instead of 6.
     - high
     - N is the number of stages the path lists, with log4 PE printed beside it. Only an output
       driver chain takes its length from log4 PE, rounded half up.
     - tests/le.test (the three worked examples and the driver-chain rule at PE = 128), and the
       le_stage_count fault, which signoff replays.
   * - DR2
     - clkinv_1 and tgmux2i_1 are row cells. In a configuration of their own they need a routed
       block, Liberty and Verilog, and a limits file of their own, so every run fails.
     - high
     - Both are library cells with Liberty and Verilog (legal pairs CLK and CLK_N, S and S_N, Y's
       capacitance with the driver off), and the block places one of each.
     - Both are drawn and listed in signoff/cells.toml, where drc, abutment, lvs, pex, lef,
       original and rebuilt pass, and both are fitted in views/fits. Their Liberty and Verilog pass
       signoff's logic, liberty and arcs checks, and the block (``make block``) places one of each,
       with signoff's routed check passing on it.
   * - DR3
     - Behind an off minimum transmission gate with D opposite, a held 0 drifted 15 mV in 10 us
       and a held 1 still read 1.21 V after 1 ms at ss_125C_1v60. A copy with its feedback cut
       passes a 10 us stopped-clock bench at every corner.
     - high
     - The retention bench puts a stated disturbance charge on the held storage net, which is
       labelled at the top level, and requires that net and Q back within 10% of the rails.
     - The retention bench (not built yet, open in signoff/pending).
   * - DR4
     - The narrowest modelled keeper (0.36 um) gives about 10 uA at ss_125C_1v60 against about
       10 pA of leakage, and a narrower one stops ngspice with no model bin, a crash and no catch.
     - high
     - The disturbance bench of DR3 makes keeper strength count. The patch narrows the keeper in
       the copy's layout script and schematic, and if no modelled width fails at that corner alone
       the fault stays a listed miss with its figures.
     - The retention bench (not built yet, open in signoff/pending).
   * - DR5
     - Clock stopped 10 us high and 10 us low with D toggling every 1 ns costs about 1,000 s per
       cell and corner, 400 core-minutes for eight cells at three corners, and one deck holding
       every cell runs past the 30-minute limit for a bench run.
     - high
     - The disturbance bench is a short transient, one ngspice process per cell, with its
       measured time in the budget.
     - The retention bench (not built yet, open in signoff/pending).
   * - DR6
     - Magic extracts a standard-cell nfet under 0.42 um as special_nfet_01v8, so nfet_01v8 at
       w = 0.36 fails LVS on device kind. A 0.70 um nfet folded in two has 0.35 um fingers.
     - high
     - The schematic writer names each device and finger as Magic extracts it. Folding keeps every
       finger at or above the minimum by rounding the total up, and the sizer prints it.
     - tests/schematic.test (nfet widths 0.36, 0.415, 0.42, 0.70 and 0.78 um) and signoff's lvs
       check on zedet_sc_hd__detff_tg_1.
   * - DR7
     - With one clock inverter, Topology A's CLK pin at minimum widths carries 3.1 um of gate
       (4.3 fF) against a 1.97 fF limit and Topology B's D pin 2.2 fF against 1.85 fF. The merge
       stages were fitted from data inputs, though the clock edge enters at S or CLK.
     - medium
     - CLK enters through a local pair of inverters and D through one input inverter in every
       flip-flop. The leaf gates are also fitted from CLK and S, and the sizer stops with an
       error when the clamped minimum breaks a pin limit.
     - The local clock inverter pair and input inverter in cells/topology/detff_tg.tcl, and the
       sizer's pin-limit cases in tests/le.test (le-pin-exceeded, le-pin-met). clkinv_1 is fitted
       from A and CLK and tgmux2i_1 from A0 and S in views/fits, each checked at h = 5 by
       make check-fits.
   * - DR8
     - One ngspice process per table means at least 12 processes per flip-flop and corner, which
       is 84 to 118 s of model loading against a 90 s budget, and each point costs 0.3 s.
     - high
     - One process per cell and corner runs every table over fixed grids (5 x 5 delay, 3 clock
       slews for constraints, 10 halvings), about 350 transients or 2 core-minutes.
     - The fanout sweep follows it: make fits runs every gate at ss_125C_1v60 and tt_027C_1v80
       in one ngspice process with one circuit per corner (60 to 79 s on 8 cores), and make ff
       one process for ff_n40C_1v95. make characterise runs one process per cell and corner with
       every table, and tests/characterise.test checks the deck (one source line, one thread).
       The constraint searches are seeded from their neighbours with a 64 ps bracket and 6
       halvings. For zedet_sc_hd__detff_tg_1 at commit c660f97 the three corners took 98, 80 and
       75 s of ngspice each (ss, tt, ff), run together on 8 cores beside other jobs.
   * - DR9
     - The stages sum to 32 minutes on 8 cores but about 87 on 2, over the specification's 60,
       and the sign-off checks, benches and fault replays had no line in the budget.
     - high
     - The budget has a row per stage for both core counts, and a full run on two cores is timed
       when the first bench exists. If that figure holds, the flow changes, never the checks.
     - .ci/run prints each stage's wall time. Under taskset -c 0,1 it took 3 min 55 s at commit
       a4bb6f7 (8 cores: 3 min 49 s), before any characterisation, bench or block, and 11 min 44 s
       at commit 2579be9 with the characteriser, the Liberty and the second simulation. The run is
       repeated when the first bench lands.

Second review
-------------

Two further cases were found by reading the plan, with nothing simulated. We then ran the shortest
simulation that could show the first, and Topology C now carries the rule of the first. The duty
bench is not built yet, and the characteriser applies the second rule to its pulse-width search.

.. list-table::
   :header-rows: 1
   :widths: 26 46 28

   * - Case
     - Run and result
     - Rule
   * - Topology C merges its latches with an AOI22 selected by CLK_N and CLK_P. When CLK rises,
       CLK_N falls one loaded inverter delay before CLK_P rises, so both selects are low for a
       moment. With both latches and Q at 1, the AOI22 output can rise and Q can dip before it
       recovers.
     - Topology C is not built yet, so tests/cases/review/aoi22_gap.sp (run by aoi22_gap.tcl beside
       it) uses the kit's inv_1 clock pair, a22oi_1 and inv_1 output stage, a 100 ps CLK edge, 3 fF
       on each select net and 10 fF on Q. Both selects were below VDD/2 for 92 ps at ss_125C_1v60
       and 64 ps at tt_027C_1v80. The AOI22 output rose to 0.354 V and 0.398 V (22% of VDD), and Q
       dipped 6.4 mV and 7.7 mV (0.40% and 0.43% of VDD), so at 3 fF Q stayed on its rail. The same
       deck kept Q within 10% at 6 and 12 fF per select net, and at 16 fF Q dipped 12.2% of VDD at
       ss_125C_1v60 and 16.0% at tt_027C_1v80. At the falling edge, where the selects overlap high,
       Q moved by at most 1.4 mV. The kit netlists carry no wiring parasitics, and the kit inv_1
       input (2.30 fF in its tt Liberty) is above the CLK pin limit, so the cell's own first clock
       inverter must be smaller than this deck's and is not covered by these figures.

       zedet_sc_hd__detff_aoi_1 takes its selects from a cross-coupled NAND2 pair, so the select
       that turns on rises before the other falls. ``signoff sim signoff/cells.toml capture
       --corner CORNER`` at commit 5d66ae8 gave it 0 glitch errors (and 0 rising and falling
       errors) over 127 judged edges at ss_125C_1v60, tt_027C_1v80 and ff_n40C_1v95.
       make select-overlap at commit bed5196 found both selects above VDD/2 for at least 484.9,
       223.3 and 132.3 ps at the rising edges and 268.3, 119.5 and 69.4 ps at the falling edges at
       ss, tt and ff, and never both below it.
     - The AOI22 of Topology C is driven by local selects that overlap high at both clock edges.
       A capture row fails if Q leaves its rail when consecutive captured bits are equal.
   * - The minimum pulse width can pass although the bit captured at the pulse's first edge never
       reaches Q, for example when only the second edge's bit is checked or both edges take the
       same bit.
     - make characterise searches the narrowest clock high and low with the rule in
       char/capture.tcl, at edges taking opposite bits in both senses and 5 fF on Q, and checks
       each trial's recorded Q against it. tests/capture.test covers a wrong bit on each edge, a
       late Q, a Q that moves before its edge, and dips just past and just inside 10%. The duty
       bench is not built yet.
     - Capture is defined once for the pulse-width search and the duty bench. Consecutive edges
       take opposite bits in both senses, and Q must reach within 10% of the rail for each bit
       at the stated load.

Review of the next stretch
--------------------------

One reviewer read the specification, the updated plan and the next work items, from sizing to the
routed block, and reported five faults with a failing case each. The plan was fixed for each. The
rows for the characteriser are below, and the others follow with the issues that build their parts.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - By the opposite-bits rule, Topology A needs a clock high of about 0.5 to 0.6 ns at tt,
       because the bit taken at the rising edge must reach Q before the falling edge. signoff's
       pulse check moves only CLK, so both edges take the same bit, latch F needs only about
       0.15 ns, the cell still works 30% short of the figure, and the arcs item fails as too long
       at every corner for every DETFF.
     - high
     - We keep the opposite-bits rule, declare pulse in [models] differs with that reason, and
       prove the width with our own deck (capture at the Liberty width, failure 10% below it) and
       the duty bench.
     - The characteriser's pulse-width search uses the opposite-bits rule in char/capture.tcl
       (tests/capture.test). signoff/cells.toml declares pulse in [models] differs with that
       reason, and make second-check, part of make test, captures at the tt Liberty's low width
       and fails 10% below both widths. At the high width it fails to capture by one 5 ps step,
       the listed miss zedet:char:pulse_high_tt. The duty bench is not built yet.
   * - DR11
     - In a models configuration a missed median cannot be an open item, so a median over 10% ends
       signoff in FAIL and CI fails on every landing. A miss is likely: on the kit's own inv_1
       table at tt_025C_1v80, ngspice gave 211.3 ps against 162.9 ps on the rising output, which
       is half of the entries.
     - high
     - We take signoff's own route. A corner that misses has its lib left out of the CI
       configuration and is listed as kit_reference:liberty:CORNER/present with the median that a
       make target measures with every corner kept. Where an arc misses 5% between the kit's grid
       points, index points are added rather than the arc dropped.
     - signoff/kit_reference.toml, run by make test, and make kit-reference-report, whose medians
       are in doc/characterisation.rst. tt_025C_1v80 passes. ss_100C_1v60 and ff_n40C_1v95 miss
       and stand in signoff/pending. The arcs check passed at every corner with no added points
       beyond the two that the constraint grid needs.
   * - DR12
     - Four constraints over 3 clock by 3 data transitions and both data senses are 36 searches.
       Ten halvings of a 1 ns bracket each are 720 transients, about 4 core-minutes per cell and
       corner, and 27 minutes on 2 cores for characterisation alone.
     - high
     - Each search is seeded from its neighbour with a 64 ps bracket and six halvings (the same
       1 ps step), widened a fixed number of times when the seed misses, and the point fails when
       it still does.
     - char/search.tcl and tests/characterise.test (a bracket that ends just inside and just
       past, widening and then failing). make characterise at commit dce7eee took 125, 100 and
       107 s of ngspice for zedet_sc_hd__detff_tg_1 at ss, tt and ff, all three in parallel on 8
       cores beside the leaf gates' six runs.
   * - DR13
     - Swap the AOI22 merge inputs and Q is taken from whichever latch is transparent, so it
       follows D. With D moving 1.25 ns after each edge at tt, every bit is at its rail before the
       next edge and equal bits leave Q still, so a rule that only asks for the new bit before
       the next edge counts no error at all.
     - high
     - At each capturing edge Q must still be within 10% of the previous bit's rail, so a Q that
       moves before its edge fails.
     - capture_judge in char/capture.tcl (tests/capture.test, capture-early) and the capture
       bench's count (tests/capture_bench.test, capture-count-transparent and
       capture-run-transparent, where Q follows D and every edge fails).
   * - DR14
     - signoff counts a fault as caught when any item under its key fails. A half-period of
       0.5 ns fails tt too (Topology A's tt clock-to-Q is 443 to 658 ps at 10 fF) and is still
       counted as caught, and a half-period chosen for Topology A can later fail B or C at tt
       with nothing turning red.
     - high
     - The capture_period_short fault is a command that runs the patched bench at each corner
       with ``signoff sim`` and prints its text only when ss_125C_1v60 fails and both other
       corners capture. It passes on a clean copy.
     - tests/faults/capture_one_corner.tcl as the [[fault]] entry in signoff/cells.toml. At the
       patch's 0.8 ns half-period ss misses (26, 22 and 16 errors) while tt and ff capture. Only
       Topology A exists, so the other DETFFs are not in it yet.
