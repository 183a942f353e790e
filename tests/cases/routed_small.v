module tiny (A,
    CLK,
    Q,
    Y);
 input [1:0] A;
 input CLK;
 output Q;
 output Y;

 wire \mid[0] ;
 wire open_q;
 wire tie;

 sg13g2_nand2_1 u_gate (.A(A[0]),
    .B(A[1]),
    .Y(\mid[0] ));
 sg13g2_inv_1 u_inv (.A(\mid[0] ),
    .Y(Y));
 sg13g2_dfrbp_1 \q_reg$_DFF_  (.CLK(CLK),
    .D(Y),
    .Q(Q),
    .Q_N(open_q),
    .RESET_B(tie));
 sg13g2_tiehi u_tie (.L_HI(tie));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
