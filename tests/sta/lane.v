module lane (A, Y);
  input A;
  output Y;
  wire line;

  fitswing_ddcd_4 driver (.A(A), .X(line));
  fitswing_rxen_1 receiver (.A(line), .EN(1'b1), .Y(Y));
endmodule
