module link (clk,
    en,
    d,
    q);
 input clk;
 input en;
 input [1:0] d;
 output [1:0] q;

 wire _0_;
 wire _1_;
 wire net4;
 wire net5;
 wire \launch[0] ;
 wire \launch[1] ;
 wire \line[0] ;
 wire \line[1] ;
 wire net6;
 wire net7;
 wire \rx_n[0] ;
 wire \rx_n[1] ;
 wire net;
 wire net1;
 wire net2;
 wire net3;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;

 sg13g2_inv_2 _3_ (.Y(_0_),
    .A(\rx_n[0] ));
 sg13g2_inv_2 _4_ (.Y(_1_),
    .A(\rx_n[1] ));
 sg13g2_dfrbpq_1 \capture[0]$_DFF_P_  (.RESET_B(net),
    .D(_0_),
    .Q(net6),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi \capture[0]$_DFF_P__1  (.L_HI(net));
 sg13g2_dfrbpq_1 \capture[1]$_DFF_P_  (.RESET_B(net1),
    .D(_1_),
    .Q(net7),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_tiehi \capture[1]$_DFF_P__2  (.L_HI(net1));
 sg13g2_buf_16 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_16 clkbuf_1_0__f_clk (.X(clknet_1_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_16 clkbuf_1_1__f_clk (.X(clknet_1_1__leaf_clk),
    .A(clknet_0_clk));
 fitswing_ddcd_4 driver_0 (.A(\launch[0] ),
    .X(\line[0] ));
 fitswing_ddcd_4 driver_1 (.A(\launch[1] ),
    .X(\line[1] ));
 sg13g2_buf_1 input5 (.A(d[0]),
    .X(net4));
 sg13g2_buf_1 input6 (.A(d[1]),
    .X(net5));
 sg13g2_dfrbpq_1 \launch[0]$_DFF_P_  (.RESET_B(net2),
    .D(net4),
    .Q(\launch[0] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \launch[0]$_DFF_P__3  (.L_HI(net2));
 sg13g2_dfrbpq_1 \launch[1]$_DFF_P_  (.RESET_B(net3),
    .D(net5),
    .Q(\launch[1] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_tiehi \launch[1]$_DFF_P__4  (.L_HI(net3));
 sg13g2_buf_1 output7 (.A(net6),
    .X(q[0]));
 sg13g2_buf_1 output8 (.A(net7),
    .X(q[1]));
 fitswing_rxen_1 receiver_0 (.A(\line[0] ),
    .EN(en),
    .Y(\rx_n[0] ));
 fitswing_rxen_1 receiver_1 (.A(\line[1] ),
    .EN(en),
    .Y(\rx_n[1] ));
endmodule
