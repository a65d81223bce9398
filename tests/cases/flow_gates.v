// Hand-written gate-level netlist for the converter's tests
module small (clk,
    rst_n,
    d,
    q,
    y,
    z);
 input clk;
 input rst_n;
 input [1:0] d;
 output q;
 output y;
 output z;

 wire _1_;
 wire _2_;
 wire low;
 wire \stage[0] ;

 sg13g2_nand2_1 _5_ (.B(1'b1),
    .Y(_1_),
    .A(d[1]));
 sg13g2_nand2_1 _6_ (.A(d[0]), .B(low), .Y(_2_));
 sg13g2_tielo tie (.L_LO(low));
 sg13g2_dfrbpq_1 \stage[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_1_),
    .Q(\stage[0] ),
    .CLK(clk));
 sg13g2_fill_2 FILLER_0_1 ();
 assign q = \stage[0] ;
 assign y = q;
 assign z = 1'b0;
endmodule
