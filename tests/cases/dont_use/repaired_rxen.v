// The flat netlist after repair, with one NAND2 resized to the receiver.
module probe (clock,
    data,
    enable,
    result);
 input clock;
 input data;
 input [1:0] enable;
 output [1:0] result;

 wire _000_;
 wire _001_;
 wire \source_q ;
 wire net1;

 sg13g2_dfrbpq_1 \source_q$_DFF_P_  (.CLK(clock),
    .D(data),
    .Q(\source_q ),
    .RESET_B(_001_));
 sg13g2_buf_4 _002_ (.A(\source_q ),
    .X(_000_));
 fitswing_rxen_1 _003_ (.A(_000_),
    .EN(enable[0]),
    .Y(result[0]));
 sg13g2_nand2_1 _004_ (.A(net1),
    .B(enable[1]),
    .Y(result[1]));
 sg13g2_tiehi _005_ (.L_HI(_001_));
 sg13g2_buf_2 rebuffer1 (.A(_000_),
    .X(net1));
endmodule
