module oramp_speed (allow,
    auto_mode,
    clk,
    en,
    fire,
    mode,
    slow);
 output allow;
 input auto_mode;
 input clk;
 input en;
 input fire;
 output mode;
 input slow;

 wire _0_;
 wire \state[0] ;
 wire [1:0] count;
 wire net1;

 sky130_fd_sc_hd__dfrtn_1 \state[0]$_DFF_NN0_  (.D(_0_),
    .Q(\state[0] ),
    .RESET_B(en),
    .CLK_N(clk));
 sky130_fd_sc_hd__nand2_1 _1_ (.Y(_0_),
    .B(slow),
    .A(fire));
 /* carry and sum */
 sky130_fd_sc_hd__ha_1 _2_ (.A(\state[0] ),
    .B(auto_mode),
    .COUT(count[1]),
    .SUM(count[0]));
 sky130_fd_sc_hd__inv_1 _3_ (.A(count[1]),
    .Y(allow));
 sky130_fd_sc_hd__conb_1 _4_ (.HI(net1),
    .LO());
 sky130_fd_sc_hd__lpflow_isobufsrc_1 _5_ (.A(net1),
    .SLEEP(_0_),
    .X());
 assign mode = count[0];
endmodule
