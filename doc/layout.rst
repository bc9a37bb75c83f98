How the cells are drawn
=======================

Every cell is painted by a Magic Tcl script, cells/layout/CELL.tcl, from the widths in
views/sizes/CELL.tcl. cells/draw.tcl loads the template procedures in cells/hd.tcl and the fold
rules of the schematic writer, runs the script, and writes build/gds/CELL.gds and
build/lef/CELL.lef. The schematic is written separately by cells/schematic.tcl from the topology
file and the same sizes, and LVS in signoff compares the two. The layout is never the source of
the schematic.

The flip-flop is described as a row of columns, and a small engine in cells/hd.tcl places them.
The script says what each column carries (a diffusion contact, or a gate with its devices and
where its poly contact must reach). The engine works out the diffusion widths and contact heights
from the sizes, then packs each column as close to the ones before it as the spacing rules allow.
A wider device therefore moves its own contacts and pushes its neighbours apart, and no position
is written by hand. The leaf gates zedet_sc_hd__clkinv_1 and zedet_sc_hd__tgmux2i_1 are small
enough to keep the older fixed-position procedures (hd::wall, hd::gate_column, hd::split_column).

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

Columns and packing
-------------------

There are three kinds of column. A slot is a diffusion contact, named by the net it contacts in
each row. A slot with the same net in both rows is a wall, joined by li1 from the n contact to the
p contact (DB, SR or M, for example), and a slot on VGND and VPWR is tied to the rails. A gate
column holds an n device, a p device or both, each given as device name, gate net and width. A
break ends the diffusion of both rows.

Each device's diffusion runs from the nearest slot on its left to the nearest slot on its right.
Gates with no slot between them are a series stack over unbroken diffusion (the keeper's clocked
and data gates, for example), and stacked devices must have equal widths. Where devices of
different widths meet at a slot, the contact takes the narrower width and the wider diffusion
still runs 0.25 um past its own gate. A row may also be empty under a gate column, as in a
staggered gate or where one row of a stage has fewer fingers than the other.

The engine gives every column a list of shapes in its own coordinates (li1, contacts, poly, poly
over the field, diffusion, mcon and met1 pads) and places column k at the smallest x at which
none of them comes too close to a shape of the eight columns before it. The spacings used are the
kit's li1 0.17, licon 0.17, poly 0.21, mcon 0.19 and met1 0.14 um, diffusion contact to gate
0.055 um, poly contact to n and p diffusion 0.19 and 0.235 um, field poly to diffusion 0.075 um,
and 0.27 um between separate diffusion strips. Two shapes closer than their spacing along y must
be that far apart along x. Column positions are rounded up to the 0.005 um grid and the cell
width up to whole sites. So a slot next to a gate whose poly contact is high above it needs only
the 0.215 um that licon.11 asks, while a wall next to the same gate keeps 0.345 um for li1.

Poly contacts
-------------

A poly contact must be 0.19 um from n diffusion and 0.235 um from p diffusion. Over an nfet of
width wn and a pfet of width wp its centre can therefore lie between

* y_low = wn + 0.51 um (0.87 um for the 0.36 um minimum), and
* y_high = 2.165 - wp um (1.745 um for the 0.42 um minimum).

A column with one contact (an inverter, or one gate of a staggered pair) has room while
wn + wp <= 1.655 um, which every finger within the single-finger limits meets. Its contact goes
to the height the script asks for, clamped into that range. Where it can, the engine also keeps
the contact clear of the diffusion of the neighbouring gates, which lets the columns pack closer.

A split column carries an n gate and a p gate on different nets, as in a transmission gate. Its n
contact sits at y_low and its p contact at y_high, and the two poly pads need 0.54 um between
centres. A split column therefore takes wn + wp <= 1.115 um. Past that, hd::col_tgate draws the
n and p gates as a staggered pair, in two stacked columns with one contact each. In a staggered
pair the n row's diffusion runs on under the p gate's column, and the p row's under the n gate's,
so the two devices keep their own source and drain nets. Latch F's transmission gate is always
staggered, for the reason given under Routing.

Contacts reach their met1 lines or li1 buses with li1 stubs over their own gate. In a split
column the n contact's stub goes down and the p contact's goes up, so the two never cross.

Folding
-------

A device wider than the single-finger limit (0.65 um n, 1.00 um p) is folded. The layout calls
zedet::cells::fold, the schematic writer's procedure, through hd::fingers, so both views have the
same finger count and finger width (0.70 um n becomes 2 x 0.36 um, 1.52 um p becomes
2 x 0.76 um). Fingers are named NAME_f1, NAME_f2 and so on, as in the schematic.

The fingers of a stage alternate between its two diffusion nets. For example, out2 at
0.985/1.52 um is drawn as

::

    [rail] out2 [Q] out2 [rail]

with the two gates joined by a poly bridge at the contact height, so the stage has one contact.
When the n and p rows fold into different counts, the row with fewer fingers is placed towards
the side where the diffusion continues into the next stage, and its other columns are left
empty. A stage whose finger count ends on the wrong net for the next stage (an even count in the
middle of the chain) is followed by a diffusion break, and the repeated walls are joined by their
met1 line or li1 bus. The tests check that every finger in the drawn columns matches the
schematic's device list, by name and width.

Flip-flop floorplan
-------------------

zedet_sc_hd__detff_tg_1 is three diffusion chains, shown here with one finger per device::

    [CKP] clk2 [rail] clk1 [CKN]
    [rail] in [DB] tgr [SR] fbr_c fbr_d [rail] ir [SRB] mr [M] mf [SFB] if [rail] fbf_d fbf_c [SF] tgf [DB]
    [MN] out1 [rail] out2 [Q]

The keeper stacks (fbr_c over fbr_d, fbf_c over fbf_d) have an internal node with no contact, so
their gates sit side by side over unbroken diffusion. The data gate's contact is offset 0.06 um
away from the clocked gate, which lets the pair sit at a 0.42 um pitch.

zedet_sc_hd__detff_c2mos_1 (Topology B) uses the same clock and input inverters. Every
clocked inverter is a two-gate stack drawn by ``clocked`` in cells/chain.tcl, with the data gate
next to the rail and the clocked gate next to the output, so the latch input stacks, the merge
and the keepers (kr, kf) share rail contacts. The chains are shown as drawn, with the latch input
stacks (lr, lf) folded in two::

    [CKP] clk2 [rail] clk1 [CKN]
    [rail] in [DB]
    [SRB] ir [rail] kr_d kr_c [SR] lr_c lr_d [rail] lr_d lr_c [SR]
    [rail] mr_d mr_c [M] mf_c mf_d [rail]
    [SF] lf_c lf_d [rail] lf_d lf_c [SF] kf_c kf_d [rail] if [SFB]
    [rail] out [Q]

Where two data gates face each other across a rail slot they share one poly contact, because two
contacts there failed signoff's npc.1 rule on the first drawing. Stacks with CKP on the n gate
cannot take a split column at these widths and are staggered, which puts the clocks on the outer
met1 lines and leaves the middle lines for DB, SR, SF and M. A folded stack draws each finger pair
as its own stack, so the schematic writer gives each pair its own internal net.

zedet_sc_hd__dff_ms_1 is Topology A's latch R twice, the master open while CLK is low and the
slave while it is high, and one output inverter from SSB (one finger per device)::

    [CKP] clk2 [rail] clk1 [CKN]
    [rail] in [DB] tgm [SM] fbm_c fbm_d [rail] im [SMB] tgs [SS] fbs_c fbs_d [rail] is [SSB]
    [rail] out [Q]

SM and SS share a met1 line, as do SMB and SSB, and SM, SS and SSB are labelled at the top level.

zedet_sc_hd__detff_aoi_1 (Topology C) keeps Topology A's clock and input inverters and latches,
with latch F mirrored straight after latch R. The select NAND2 pair and the AOI22 follow, so that
the clocks and DB end before the merge (one finger per device, the AOI22 and output folded in
two as drawn)::

    [CKP] clk2 [rail] clk1 [CKN]
    [rail] in [DB] tgr [SR] fbr_c fbr_d [rail] ir [SRB]
    [SFB] if [rail] fbf_d fbf_c [SF] tgf [DB]
    [rail] sr_nb [sr_x|VPWR] sr_a [SELR] sr_pb [rail] sf_nb [sf_x|VPWR] sf_a [SELF] sf_pb
        [rail] ar_d [ar_x|P] ar_s [Y|VPWR] ar_s [ar_x|P] ar_d [rail]
    [VGND|Y] af_d [af_x|P] af_s [Y] af_s [af_x|P] af_d [VGND|Y]
    [rail] out [Q] out [rail]

A slot written [n|p] contacts a different net in each row. Each NAND2 draws its n stack from the
rail to its output wall and puts the p device of its second input alone after the wall, so the
output is one wall and needs no second line. The R half of the AOI22 pulls P up from VPWR and the F
half pulls Y up from P, which makes the F half's middle slot a Y wall. The select fingers of each
half share one poly contact across the middle slot. SRB and SFB leave their latches on the met1
lines at 1.795 and 1.47 um, the selects run at 0.82 and 1.145 um, P at 2.12 um, and Y at 0.495 um
with a second line at 1.795 um in the F half, joined through the Y wall. The cell is 46 sites
(21.16 um) at its sized widths, against Topology A's 28. The select pair and the AOI22 take
10.4 um (about 23 sites) between latch F's transmission gate and the output inverter, because the
AOI22's eight devices fold in two and each NAND2 has a column of its own for its second p device.

Routing
-------

Longer nets use six met1 lines at y = 0.495, 0.82, 1.145, 1.47, 1.795 and 2.12 um. A net's line
runs from its first tap to its last, and two nets can share a line when their spans leave the
met1 spacing between them. The engine refuses a sharing that overlaps.

.. list-table::
   :header-rows: 1

   * - Line (um)
     - Nets, left to right
   * - 0.495
     - CKN, reached from low contacts of split columns
   * - 0.82
     - CKP up to the mux, then SF
   * - 1.145
     - DB, from the input inverter to both transmission gates
   * - 1.47
     - SR in latch R, then M from the mux to out1
   * - 1.795
     - CKN up to the mux, then MN in the output stage
   * - 2.12
     - CKP, then Q when out2 has more than one Q wall

The clocks take four lines because each split column has one clock on its low contact and the
other on its high one, and both kinds of column occur. Latch F's transmission gate is staggered so
that its clocks also use the outer lines, which frees the lines at 0.82 and 1.795 um after the
mux for SF and MN. SRB and SFB run on li1 buses from the keeper's data gate to the forward
inverter's output, above the forward inverter's contact and its stub. The rail slots they cross
keep one contact per row, so the middle of the cell stays free of li1. The SRB bus sits 0.255 um
above the top of ir's stub to the SR line (1.81 um), and the SFB bus 0.42 um above if's contact.

Pins are placed at the track crossing nearest to their gate or wall that li1 can reach at
y = 1.19 um without coming within 0.17 um of another net, and where no met1 of another net lies
over the 1.03 to 1.58 um band, so a router can drop an mcon there. When no such crossing exists,
the column is pushed onto the next track and the row is packed again. SR and SF are labelled on
their walls in the top level, so benches can reach them.

Limits and refusals
-------------------

The generator stops before any view is written, with the device and the limit named, when it
meets one of these.

.. list-table::
   :header-rows: 1

   * - Case
     - Limit
   * - Width under the template minimum
     - 0.36 um n, 0.42 um p (from zedet::cells::fold)
   * - Keeper device past one finger
     - keep_n 0.65 um, keep_p 1.00 um
   * - Mux device past one finger
     - mux_n 0.65 um, mux_p 1.00 um
   * - Split column given to hd::col_gate directly
     - wn + wp <= 1.115 um (hd::col_tgate staggers instead)
   * - Met1 line, li1 bus or pin that cannot be placed
     - named by net, line height or pin

The keeper and mux are drawn in one finger because a second finger would repeat SRB, M or SF on
walls that no free met1 line or li1 bus can reach in this floorplan. The expected widths (keeper
at the minimum, mux up to about 0.6/0.9 um) are well inside. Every other size key draws from its
template minimum up to twice the single-finger limit, alone or together, as checked by
hd-row-twice-the-limit and the wide sizes case.

hd::check_pc, used by the fixed-position procedures of the leaf gates, refuses a device past the
single-finger limit as well as a contact that does not clear its diffusion.

Cell width
----------

At the sized widths Topology A is 28 sites, Topology B 36 and the single-edge reference 22, against
sky130_fd_sc_hd__dfxtp_1's 16. The figures for Topology A at other widths follow.

.. list-table::
   :header-rows: 1

   * - Sizes
     - Width
   * - Hand widths (views/sizes)
     - 25 sites, 11.50 um
   * - Probe widths, fwd and mux at the hand widths
     - 27 sites, 12.42 um
   * - Probe widths with fwd and mux at 0.6/0.9 um (tests/cases/draw/probe_sizes.tcl)
     - 29 sites, 13.34 um
   * - Wide widths (tests/cases/draw/wide_sizes.tcl)
     - 42 sites, 19.32 um

The mux at 0.6/0.9 um no longer fits a split column and is staggered, which costs two sites.
