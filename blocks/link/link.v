// Two low-swing lanes across the die, each launched and captured by kit flip-flops.
module link (
    input  wire       clk,
    input  wire       en,
    input  wire [1:0] d,
    output wire [1:0] q
);

    reg  [1:0] launch;
    reg  [1:0] capture;
    wire [1:0] line;
    wire [1:0] rx_n;

    always @(posedge clk) launch <= d;

    fitswing_ddcd_4 driver_0 (.A(launch[0]), .X(line[0]));
    fitswing_ddcd_4 driver_1 (.A(launch[1]), .X(line[1]));

    fitswing_rxen_1 receiver_0 (.A(line[0]), .EN(en), .Y(rx_n[0]));
    fitswing_rxen_1 receiver_1 (.A(line[1]), .EN(en), .Y(rx_n[1]));

    always @(posedge clk) capture <= ~rx_n;

    assign q = capture;

endmodule
