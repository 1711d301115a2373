// One register drives a long, heavily loaded net into NAND2 gates at the far edge of the die.
module dont_use_probe (
    input  wire        clock,
    input  wire        data,
    input  wire [31:0] enable,
    output reg  [31:0] result
);

    reg source;
    reg [31:0] enable_q;

    always @(posedge clock) begin
        source   <= data;
        enable_q <= enable;
        result   <= ~({32{source}} & enable_q);
    end

endmodule
