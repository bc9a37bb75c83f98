How the cells are drawn
=======================

Every cell is painted by a Magic Tcl script, cells/layout/CELL.tcl, from the widths in
views/sizes/CELL.tcl. cells/draw.tcl loads the template procedures in cells/hd.tcl, runs the
script, and writes build/gds/CELL.gds and build/lef/CELL.lef. The schematic is written separately
by cells/schematic.tcl from the topology file and the same sizes, and LVS in signoff compares the
two. The layout is never the source of the schematic.

Template
--------

The row template matches sky130_fd_sc_hd, so our cells abut kit cells in every flip. The values
were measured on the kit's inv_1 layout and live in the rule dict at the top of cells/hd.tcl.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Height and site
     - 2.72 um, widths in whole 0.46 um sites (unithd)
   * - Rails
     - met1 0.48 um wide on y = 0 (VGND) and y = 2.72 um (VPWR), li1 0.17 um under them, an mcon
       on every track
   * - nwell
     - y = 1.305 to 2.91 um, 0.19 um past each side
   * - Implants
     - nsdm y = -0.19 to 1.015 um, psdm 1.355 to 2.91 um, hvtp 1.25 to 2.72 um, all full width,
       given to Magic as mask hints so that abutting implants merge
   * - Diffusion
     - n devices from y = 0.235 um upwards, p devices from 2.485 um downwards
   * - Pins
     - li1, labelled on a track crossing (x = 0.23 + 0.46k, y = 0.17 + 0.34k um)

Columns
-------

A cell is a row of slots (diffusion contacts) and gates. A gate sits 0.345 um from the slot on
each side, which leaves 0.175 um between a poly contact's li1 and a slot's li1, so every column
can carry li1 from the bottom of the cell to the top. The gap grows to 0.46 um where an mcon in a
slot would face an mcon on the next met1 line, and to 0.575 um across a break in the diffusion.

.. list-table::
   :header-rows: 1

   * - Procedure
     - Draws
   * - hd::rail_slot
     - a slot tied to VGND below and VPWR above
   * - hd::wall
     - a slot contacted on both rows and joined by li1 (an output node such as DB, M or Q)
   * - hd::gate_column
     - one poly from the n endcap to the p endcap, with its poly contact at a chosen height
   * - hd::split_column
     - separate p and n gates, the p gate contacted high (1.745 um) and the n gate low (0.87 um),
       as transmission gates and clocked inverters need

A slot with no contact (the middle of a series stack) is simply left out. A poly contact must be
0.19 um from n diffusion and 0.235 um from p diffusion, so the low contact takes an nfet of at
most 0.36 um and the high contact a pfet of at most 0.42 um. hd::check_pc stops the script when a
sizes file asks for more than a column can take, rather than leaving it to DRC.

Routing
-------

li1 runs vertically in the columns and horizontally only where no wall stands in the way. In the
flip-flop, longer nets use six met1 lines at y = 0.495, 0.82, 1.145, 1.47, 1.795 and 2.12 um. The
lines at 0.82 and 1.795 meet the low and high poly contacts directly, and those at 0.495 and 2.12
run over the diffusion contacts. The two clocks take four lines because each split column has one
clock high and the other low. In zedet_sc_hd__detff_tg_1 the assignment is:

.. list-table::
   :header-rows: 1

   * - Line (um)
     - Net
   * - 0.495
     - CKN, reached from low contacts by li1 down over the n gate
   * - 0.82
     - CKP, stacked on low contacts
   * - 1.145
     - DB, from the input inverter to both transmission gates
   * - 1.47
     - M, from the mux to the output stage
   * - 1.795
     - CKN, stacked on high contacts
   * - 2.12
     - CKP, reached from high contacts by li1 up over the p gate

Inputs sit where no line crosses the 1.03 to 1.58 um band above their pin, so the router can drop
an mcon there.
