module link (clk, en, d, q);
  input clk;
  input en;
  fitswing_ddcd_4 driver_0 (.A(launch[0]), .X(line[0]));
  fitswing_ddcd_4 driver_1 (.A(launch[1]), .X(line[1]));
  fitswing_rxen_1 receiver_0 (.A(line[0]), .EN(en), .Y(rx_n[0]));
  fitswing_rxen_1 receiver_1 (.A(line[1]), .EN(en), .Y(rx_n[1]));
  sg13g2_dfrbpq_1 \launch[0]$_DFF_P_  (.CLK(clk), .D(d[0]), .Q(launch[0]));
  sg13g2_buf_1 probe (.A(line[1]), .X(tap));
endmodule
