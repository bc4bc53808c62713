module phasegen (clk,
    drain_l,
    drain_l_b,
    drain_r,
    drain_r_b,
    gate_l,
    gate_l_b,
    gate_r,
    gate_r_b,
    park_l,
    park_l_b,
    park_r,
    park_r_b,
    range,
    range_hi,
    rst_n,
    settle);
 input clk;
 output drain_l;
 output drain_l_b;
 output drain_r;
 output drain_r_b;
 output gate_l;
 output gate_l_b;
 output gate_r;
 output gate_r_b;
 output park_l;
 output park_l_b;
 output park_r;
 output park_r_b;
 input range;
 output range_hi;
 input rst_n;
 output settle;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire _10_;
 wire _11_;
 wire _12_;
 wire _13_;
 wire count_clk;
 wire count_enable;
 wire drain_l_decoded;
 wire drain_r_decoded;
 wire gate_l_decoded;
 wire gate_r_decoded;
 wire \line[1].node[0] ;
 wire \line[1].node[1] ;
 wire \line[1].node[2] ;
 wire \line[2].node[1] ;
 wire \line[2].node[2] ;
 wire \line[3].node[1] ;
 wire \line[3].node[2] ;
 wire \line[4].node[1] ;
 wire \line[4].node[2] ;
 wire \line[5].node[1] ;
 wire \line[5].node[2] ;
 wire park_l_decoded;
 wire park_r_decoded;
 wire range_meta;
 wire range_sync;
 wire reset_meta;
 wire reset_n;
 wire \settle_count[0] ;
 wire \settle_count[1] ;
 wire \settle_count[2] ;
 wire \settle_count[3] ;
 wire \settle_count[4] ;
 wire net;
 wire clk_regs;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;
 wire clknet_0_clk_regs;
 wire clknet_1_0__leaf_clk_regs;
 wire clknet_1_1__leaf_clk_regs;
 wire clknet_0_count_clk;
 wire clknet_1_0__leaf_count_clk;
 wire clknet_1_1__leaf_count_clk;
 wire delaynet_0_clk;
 wire delaynet_1_clk;
 wire delaynet_2_clk;
 wire delaynet_3_clk;
 wire delaynet_4_clk;
 wire delaynet_5_clk;
 wire delaynet_6_clk;
 wire delaynet_7_clk;
 wire delaynet_8_clk;

 sg13g2_xor2_1 _15_ (.B(range_meta),
    .A(range_sync),
    .X(_05_));
 sg13g2_nand3_1 _16_ (.B(\settle_count[1] ),
    .C(\settle_count[0] ),
    .A(\settle_count[2] ),
    .Y(_06_));
 sg13g2_xor2_1 _17_ (.B(_06_),
    .A(\settle_count[3] ),
    .X(_07_));
 sg13g2_nor2_1 _18_ (.A(_05_),
    .B(_07_),
    .Y(_03_));
 sg13g2_nand2_1 _19_ (.Y(_08_),
    .A(\settle_count[1] ),
    .B(\settle_count[0] ));
 sg13g2_xor2_1 _20_ (.B(_08_),
    .A(\settle_count[2] ),
    .X(_09_));
 sg13g2_nor2_1 _21_ (.A(_05_),
    .B(_09_),
    .Y(_02_));
 sg13g2_xnor2_1 _22_ (.Y(_10_),
    .A(\settle_count[1] ),
    .B(\settle_count[0] ));
 sg13g2_nor2_1 _23_ (.A(_05_),
    .B(_10_),
    .Y(_01_));
 sg13g2_nor2_1 _24_ (.A(\settle_count[0] ),
    .B(_05_),
    .Y(_00_));
 sg13g2_nor2_1 _25_ (.A(\line[1].node[0] ),
    .B(\line[5].node[2] ),
    .Y(park_r_decoded));
 sg13g2_and2_1 _26_ (.A(\line[1].node[0] ),
    .B(\line[5].node[2] ),
    .X(park_l_decoded));
 sg13g2_or2_1 _27_ (.X(gate_r_decoded),
    .B(\line[4].node[2] ),
    .A(\line[1].node[2] ));
 sg13g2_nand2_1 _28_ (.Y(gate_l_decoded),
    .A(\line[1].node[2] ),
    .B(\line[4].node[2] ));
 sg13g2_or2_1 _29_ (.X(drain_r_decoded),
    .B(\line[3].node[2] ),
    .A(\line[2].node[2] ));
 sg13g2_nand2_1 _30_ (.Y(drain_l_decoded),
    .A(\line[2].node[2] ),
    .B(\line[3].node[2] ));
 sg13g2_inv_1 _31_ (.Y(_11_),
    .A(_05_));
 sg13g2_nand2_1 _32_ (.Y(count_enable),
    .A(\settle_count[4] ),
    .B(_11_));
 sg13g2_nand4_1 _33_ (.B(\settle_count[2] ),
    .C(\settle_count[1] ),
    .A(\settle_count[3] ),
    .Y(_12_),
    .D(\settle_count[0] ));
 sg13g2_xor2_1 _34_ (.B(_12_),
    .A(\settle_count[4] ),
    .X(_13_));
 sg13g2_nor2_1 _35_ (.A(_05_),
    .B(_13_),
    .Y(_04_));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sg13g2_buf_2 clkbuf_0_clk_regs (.A(clk_regs),
    .X(clknet_0_clk_regs));
 sg13g2_buf_2 clkbuf_0_count_clk (.A(count_clk),
    .X(clknet_0_count_clk));
 sg13g2_buf_2 clkbuf_1_0__f_clk (.A(clknet_0_clk),
    .X(clknet_1_0__leaf_clk));
 sg13g2_buf_2 clkbuf_1_0__f_clk_regs (.A(clknet_0_clk_regs),
    .X(clknet_1_0__leaf_clk_regs));
 sg13g2_buf_2 clkbuf_1_0__f_count_clk (.A(clknet_0_count_clk),
    .X(clknet_1_0__leaf_count_clk));
 sg13g2_buf_2 clkbuf_1_1__f_clk (.A(delaynet_5_clk),
    .X(clknet_1_1__leaf_clk));
 sg13g2_buf_2 clkbuf_1_1__f_clk_regs (.A(clknet_0_clk_regs),
    .X(clknet_1_1__leaf_clk_regs));
 sg13g2_buf_2 clkbuf_1_1__f_count_clk (.A(clknet_0_count_clk),
    .X(clknet_1_1__leaf_count_clk));
 sg13g2_buf_2 clkbuf_regs_0_clk (.A(delaynet_8_clk),
    .X(clk_regs));
 sg13g2_buf_1 clkload0 (.A(clknet_1_1__leaf_clk));
 sg13g2_inv_1 clkload1 (.A(clknet_1_1__leaf_count_clk));
 sg13g2_lgcp_1 count_clock_gate (.GATE(count_enable),
    .CLK(clknet_1_0__leaf_clk),
    .GCLK(count_clk));
 sg13g2_buf_2 delaybuf_0_clk (.A(clknet_0_clk),
    .X(delaynet_0_clk));
 sg13g2_buf_2 delaybuf_1_clk (.A(delaynet_0_clk),
    .X(delaynet_1_clk));
 sg13g2_buf_2 delaybuf_2_clk (.A(delaynet_1_clk),
    .X(delaynet_2_clk));
 sg13g2_buf_2 delaybuf_3_clk (.A(delaynet_2_clk),
    .X(delaynet_3_clk));
 sg13g2_buf_2 delaybuf_4_clk (.A(delaynet_3_clk),
    .X(delaynet_4_clk));
 sg13g2_buf_2 delaybuf_5_clk (.A(delaynet_4_clk),
    .X(delaynet_5_clk));
 sg13g2_buf_2 delaybuf_6_clk (.A(clk),
    .X(delaynet_6_clk));
 sg13g2_buf_2 delaybuf_7_clk (.A(delaynet_6_clk),
    .X(delaynet_7_clk));
 sg13g2_buf_2 delaybuf_8_clk (.A(delaynet_7_clk),
    .X(delaynet_8_clk));
 sg13g2_inv_2 drain_l_b_driver (.Y(drain_l_b),
    .A(drain_l_decoded));
 sg13g2_buf_2 drain_l_driver (.A(drain_l_decoded),
    .X(drain_l));
 sg13g2_inv_2 drain_r_b_driver (.Y(drain_r_b),
    .A(drain_r_decoded));
 sg13g2_buf_2 drain_r_driver (.A(drain_r_decoded),
    .X(drain_r));
 sg13g2_inv_2 gate_l_b_driver (.Y(gate_l_b),
    .A(gate_l_decoded));
 sg13g2_buf_2 gate_l_driver (.A(gate_l_decoded),
    .X(gate_l));
 sg13g2_inv_2 gate_r_b_driver (.Y(gate_r_b),
    .A(gate_r_decoded));
 sg13g2_buf_2 gate_r_driver (.A(gate_r_decoded),
    .X(gate_r));
 sg13g2_dlygate4sd3_1 \line[1].stage[0].delay  (.A(\line[1].node[0] ),
    .X(\line[1].node[1] ));
 sg13g2_dlygate4sd3_1 \line[1].stage[1].delay  (.A(\line[1].node[1] ),
    .X(\line[1].node[2] ));
 sg13g2_dlygate4sd3_1 \line[2].stage[0].delay  (.A(\line[1].node[2] ),
    .X(\line[2].node[1] ));
 sg13g2_dlygate4sd3_1 \line[2].stage[1].delay  (.A(\line[2].node[1] ),
    .X(\line[2].node[2] ));
 sg13g2_dlygate4sd3_1 \line[3].stage[0].delay  (.A(\line[2].node[2] ),
    .X(\line[3].node[1] ));
 sg13g2_dlygate4sd3_1 \line[3].stage[1].delay  (.A(\line[3].node[1] ),
    .X(\line[3].node[2] ));
 sg13g2_dlygate4sd3_1 \line[4].stage[0].delay  (.A(\line[3].node[2] ),
    .X(\line[4].node[1] ));
 sg13g2_dlygate4sd3_1 \line[4].stage[1].delay  (.A(\line[4].node[1] ),
    .X(\line[4].node[2] ));
 sg13g2_dlygate4sd3_1 \line[5].stage[0].delay  (.A(\line[4].node[2] ),
    .X(\line[5].node[1] ));
 sg13g2_dlygate4sd3_1 \line[5].stage[1].delay  (.A(\line[5].node[1] ),
    .X(\line[5].node[2] ));
 sg13g2_inv_2 park_l_b_driver (.Y(park_l_b),
    .A(park_l_decoded));
 sg13g2_buf_2 park_l_driver (.A(park_l_decoded),
    .X(park_l));
 sg13g2_inv_2 park_r_b_driver (.Y(park_r_b),
    .A(park_r_decoded));
 sg13g2_buf_2 park_r_driver (.A(park_r_decoded),
    .X(park_r));
 sg13g2_buf_2 range_hi_driver (.A(range_sync),
    .X(range_hi));
 sg13g2_dfrbpq_1 \range_meta$_DFF_PN0_  (.RESET_B(rst_n),
    .D(range),
    .Q(range_meta),
    .CLK(clknet_1_0__leaf_clk_regs));
 sg13g2_dfrbpq_1 \range_sync$_DFF_PN0_  (.RESET_B(rst_n),
    .D(range_meta),
    .Q(range_sync),
    .CLK(clknet_1_0__leaf_clk_regs));
 sg13g2_dfrbpq_1 \reset_meta$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net),
    .Q(reset_meta),
    .CLK(clknet_1_1__leaf_clk_regs));
 sg13g2_tiehi \reset_meta$_DFF_PN0__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \reset_n$_DFF_PN0_  (.RESET_B(rst_n),
    .D(reset_meta),
    .Q(reset_n),
    .CLK(clknet_1_1__leaf_clk_regs));
 sg13g2_dfrbpq_1 \settle_count[0]$_DFF_PN0_  (.RESET_B(reset_n),
    .D(_00_),
    .Q(\settle_count[0] ),
    .CLK(clknet_1_1__leaf_count_clk));
 sg13g2_dfrbpq_1 \settle_count[1]$_DFF_PN0_  (.RESET_B(reset_n),
    .D(_01_),
    .Q(\settle_count[1] ),
    .CLK(clknet_1_1__leaf_count_clk));
 sg13g2_dfrbpq_1 \settle_count[2]$_DFF_PN0_  (.RESET_B(reset_n),
    .D(_02_),
    .Q(\settle_count[2] ),
    .CLK(clknet_1_0__leaf_count_clk));
 sg13g2_dfrbpq_1 \settle_count[3]$_DFF_PN0_  (.RESET_B(reset_n),
    .D(_03_),
    .Q(\settle_count[3] ),
    .CLK(clknet_1_0__leaf_count_clk));
 sg13g2_dfrbpq_1 \settle_count[4]$_DFF_PN0_  (.RESET_B(reset_n),
    .D(_04_),
    .Q(\settle_count[4] ),
    .CLK(clknet_1_0__leaf_count_clk));
 sg13g2_inv_2 settle_driver (.Y(settle),
    .A(\settle_count[4] ));
 sg13g2_and2_1 tap_0 (.A(clknet_1_1__leaf_clk),
    .B(reset_n),
    .X(\line[1].node[0] ));
endmodule
