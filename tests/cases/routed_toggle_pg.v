// A routed netlist as the flow writes it with supply pins: ports in alphabetical order, then the supplies
module sequencer (clk,
    enable,
    rst_p,
    state,
    vss,
    vdd_logic);
 input clk;
 input enable;
 output rst_p;
 output state;
 inout vss;
 inout vdd_logic;

 wire net1;
 wire state_q;
 wire tie;

 sg13g2_dfrbpq_1 \state$_DFF_PN0_  (.RESET_B(tie),
    .VSS(vss),
    .VDD(vdd_logic),
    .D(net1),
    .Q(state_q),
    .CLK(clk));
 sg13g2_inv_1 _1_ (.VSS(vss),
    .VDD(vdd_logic),
    .A(state_q),
    .Y(net1));
 sg13g2_tiehi _2_ (.VSS(vss),
    .VDD(vdd_logic),
    .L_HI(tie));
 sg13g2_buf_2 output1 (.VSS(vss),
    .VDD(vdd_logic),
    .A(state_q),
    .X(state));
 sg13g2_buf_4 output2 (.VSS(vss),
    .VDD(vdd_logic),
    .A(net1),
    .X(rst_p));
 sg13g2_fill_2 FILLER_0_0 (.VDD(vdd_logic),
    .VSS(vss));
endmodule
