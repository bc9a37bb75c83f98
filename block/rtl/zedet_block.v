// Shift register and counter built from every Zedet library cell, with glue logic left to Yosys.
// Eight DETFF stages move a bit one stage per clock edge, on both edges, through Topologies A, B
// and C in turn; an inverting transmission-gate mux feeds the first stage from din or from the last
// stage. A 4-bit DETFF counter counts every clock edge and clears on the edge after load is high.
// The single-edge reference samples the last stage on rising edges only, and a clocked inverter
// drives the last stage inverted onto sout_n while oe is high.
module zedet_block (
    input  wire       clk,
    input  wire       din,
    input  wire       recirculate,
    input  wire       load,
    input  wire       oe,
    output wire [7:0] shift,
    output wire [3:0] count,
    output wire       sampled,
    output wire       sout_n
);

    // Shift register input: Y = !(recirculate ? shift[7] : din)
    wire recirculate_n = ~recirculate;
    wire shift_in;

    zedet_sc_hd__tgmux2i_1 feed (
        .A0(din), .A1(shift[7]), .S(recirculate), .S_N(recirculate_n), .Y(shift_in)
    );

    // Shift register, both edges
    zedet_sc_hd__detff_tg_1    stage0 (.CLK(clk), .D(shift_in), .Q(shift[0]));
    zedet_sc_hd__detff_c2mos_1 stage1 (.CLK(clk), .D(shift[0]), .Q(shift[1]));
    zedet_sc_hd__detff_aoi_1   stage2 (.CLK(clk), .D(shift[1]), .Q(shift[2]));
    zedet_sc_hd__detff_tg_1    stage3 (.CLK(clk), .D(shift[2]), .Q(shift[3]));
    zedet_sc_hd__detff_c2mos_1 stage4 (.CLK(clk), .D(shift[3]), .Q(shift[4]));
    zedet_sc_hd__detff_aoi_1   stage5 (.CLK(clk), .D(shift[4]), .Q(shift[5]));
    zedet_sc_hd__detff_tg_1    stage6 (.CLK(clk), .D(shift[5]), .Q(shift[6]));
    zedet_sc_hd__detff_c2mos_1 stage7 (.CLK(clk), .D(shift[6]), .Q(shift[7]));

    // Counter, both edges
    wire [3:0] count_next = load ? 4'd0 : count + 4'd1;

    zedet_sc_hd__detff_tg_1    count0 (.CLK(clk), .D(count_next[0]), .Q(count[0]));
    zedet_sc_hd__detff_c2mos_1 count1 (.CLK(clk), .D(count_next[1]), .Q(count[1]));
    zedet_sc_hd__detff_aoi_1   count2 (.CLK(clk), .D(count_next[2]), .Q(count[2]));
    zedet_sc_hd__detff_tg_1    count3 (.CLK(clk), .D(count_next[3]), .Q(count[3]));

    // Rising-edge sample of the last stage
    zedet_sc_hd__dff_ms_1 sample (.CLK(clk), .D(shift[7]), .Q(sampled));

    // Serial output, driven while oe is high
    wire oe_n = ~oe;

    zedet_sc_hd__clkinv_1 drive (.A(shift[7]), .CLK(oe), .CLK_N(oe_n), .Y(sout_n));

endmodule
