// A routed netlist in the flow's style, written for the replay's tests: a two-stage ripple counter, a latch and
// a clock-load buffer with its output open
module stackcap_core (clk,
    en,
    reset_n,
    ready,
    phase);
 input clk;
 input en;
 input reset_n;
 output ready;
 output [1:0] phase;

 wire _0_;
 wire _1_;
 wire _4_;
 wire \count[0] ;
 wire \count[1] ;
 wire \gate.latched ;

 sg13g2_inv_1 _2_ (.Y(_0_),
    .A(clk));
 sg13g2_dfrbpq_1 \count[0]$_DFF_NN0_  (.RESET_B(reset_n),
    .D(_1_),
    .Q(\count[0] ),
    .CLK(_0_));
 sg13g2_inv_1 _3_ (.Y(_1_),
    .A(\count[0] ));
 sg13g2_dfrbpq_1 \count[1]$_DFF_NN0_  (.RESET_B(reset_n),
    .D(_4_),
    .Q(\count[1] ),
    .CLK(_1_));
 sg13g2_inv_1 _5_ (.Y(_4_),
    .A(\count[1] ));
 sg13g2_dlhq_1 \gate.latched$_DLATCH_P_  (.D(en),
    .GATE(clk),
    .Q(\gate.latched ));
 sg13g2_buf_1 _6_ (.X(ready),
    .A(\gate.latched ));
 sg13g2_buf_1 _7_ (.X(phase[0]),
    .A(\count[0] ));
 sg13g2_buf_1 _8_ (.X(phase[1]),
    .A(\count[1] ));
 sg13g2_buf_1 clkload0 (.A(_0_));
endmodule
