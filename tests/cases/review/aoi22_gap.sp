* AOI22 select gap: kit inv_1 clock pair driving a22oi_1 and an inv_1 output stage, both data inputs at 1
* Run by tests/cases/review/aoi22_gap.tcl, which writes corner.sp (models, temperature, vdd, cload_select)
* and kit_cells.sp (the two kit subckts) into the run folder.

.include corner.sp
.include kit_cells.sp

* supplies
vpwr vpwr 0 {vdd}
vgnd vgnd 0 0

* clock, 100 ps edges, rising at 1 ns and falling at 4 ns
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 2.9n 8n)

* local clock pair as a Topology C flip-flop would have it
xclkn clk vgnd vgnd vpwr vpwr clk_n sky130_fd_sc_hd__inv_1
xclkp clk_n vgnd vgnd vpwr vpwr clk_p sky130_fd_sc_hd__inv_1

* latch gate load on each select net
cclkn clk_n 0 {cload_select}
cclkp clk_p 0 {cload_select}

* merge: A1 = data_R, A2 = CLK_P, B1 = data_F, B2 = CLK_N, both latches holding 1
xmerge vpwr clk_p vpwr clk_n vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__a22oi_1
xout y vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__inv_1
cq q 0 10f

.param vhalf={vdd/2}

* The step is capped at 1 ps to resolve the 100 ps edges and the select gap.
.tran 1p 7n 0 1p

* rising clock edge
.meas tran gap_low trig v(clk_n) val=vhalf fall=1 targ v(clk_p) val=vhalf rise=1
.meas tran y_max_rise max v(y) from=1n to=4n
.meas tran q_min_rise min v(q) from=1n to=4n

* falling clock edge
.meas tran overlap_high trig v(clk_n) val=vhalf rise=1 targ v(clk_p) val=vhalf fall=1
.meas tran y_max_fall max v(y) from=4n to=7n
.meas tran q_min_fall min v(q) from=4n to=7n

.meas tran vdd_run avg v(vpwr) from=0 to=7n

.control
set num_threads=1
.endc

.end
