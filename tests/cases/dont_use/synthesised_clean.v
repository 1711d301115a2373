// A flat netlist of kit cells as Yosys writes it.
module probe(clock, data, enable, result);
  input clock;
  wire clock;
  input data;
  wire data;
  input [1:0] enable;
  wire [1:0] enable;
  output [1:0] result;
  wire [1:0] result;
  wire _000_;
  wire _001_;
  wire \source_q ;
  sg13g2_dfrbpq_1 \source_q$_DFF_P_  (
    .CLK(clock),
    .D(data),
    .Q(\source_q ),
    .RESET_B(_001_)
  );
  sg13g2_buf_1 _002_ (
    .A(\source_q ),
    .X(_000_)
  );
  sg13g2_nand2_1 _003_ (
    .A(_000_),
    .B(enable[0]),
    .Y(result[0])
  );
  sg13g2_nand2_1 _004_ (
    .A(_000_),
    .B(enable[1]),
    .Y(result[1])
  );
  sg13g2_tiehi _005_ (
    .L_HI(_001_)
  );
endmodule
