module zedet_block (clk, q);
 input clk;
 output q;
 wire n1;
 zedet_sc_hd__detff_tg_1 stage0 (.CLK(clk),
    .D(n1),
    .Q(q));
 zedet_sc_hd__detff_tg_1 stage1 (.CLK(clk), .D(q), .Q(n1));
 sky130_fd_sc_hd__inv_1 _1_ (.A(q), .Y(n1));
 zedet_sc_hd__clkinv_1 drive (.A(q), .CLK(clk), .CLK_N(n1), .Y());
endmodule
