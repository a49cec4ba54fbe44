// ----------------------------------------------------------------------
// fifo_openroad.v    block netlist in the form OpenROAD writes
// ----------------------------------------------------------------------

module fifo (in_ack0,
    in_ack1,
    in_req0,
    in_req1,
    out_ack0,
    out_ack1,
    out_req0,
    out_req1,
    reset_b0,
    reset_b1);
 output in_ack0;
 output in_ack1;
 input in_req0;
 input in_req1;
 input out_ack0;
 input out_ack1;
 output out_req0;
 output out_req1;
 input reset_b0;
 input reset_b1;

 wire \lane0/z1 ;
 wire \lane0/z2 ;
 wire \lane0/z3 ;
 wire \lane0/z4 ;
 wire \lane0/z3_b ;
 wire \lane0/z4_b ;
 wire \lane0/ack_b ;
 wire \lane1/z1 ;
 wire \lane1/z2 ;
 wire \lane1/z3 ;
 wire \lane1/z4 ;
 wire \lane1/z2_b ;
 wire \lane1/z3_b ;
 wire \lane1/z4_b ;
 wire \lane1/ack_b ;

 c2wfr_1 \lane0/s1  (.A(in_req0),
    .B(\lane0/z3_b ),
    .RESET_B(reset_b0),
    .Z(\lane0/z1 ));
 c2asp_1 \lane0/s2  (.A(\lane0/z1 ),
    .B(\lane0/z3_b ),
    .Z(\lane0/z2 ));
 c2wfr_1 \lane0/s3  (.A(\lane0/z2 ),
    .B(\lane0/z4_b ),
    .RESET_B(reset_b0),
    .Z(\lane0/z3 ));
 c2wf_1 \lane0/s4  (.A(\lane0/z3 ),
    .B(\lane0/ack_b ),
    .Z(\lane0/z4 ));
 (* dont_touch = "true" *) sg13g2_inv_1 \lane0/i3  (.A(\lane0/z3 ),
    .Y(\lane0/z3_b ));
 sg13g2_inv_1 \lane0/i4  (.A(\lane0/z4 ),
    .Y(\lane0/z4_b ));
 sg13g2_inv_1 \lane0/ia  (.A(out_ack0),
    .Y(\lane0/ack_b ));
 c2wfr_1 \lane1/s1  (.A(in_req1),
    .B(\lane1/z2_b ),
    .RESET_B(reset_b1),
    .Z(\lane1/z1 ));
 c2wfr_1 \lane1/s2  (.A(\lane1/z1 ),
    .B(\lane1/z3_b ),
    .RESET_B(reset_b1),
    .Z(\lane1/z2 ));
 c2wfr_1 \lane1/s3  (.A(\lane1/z2 ),
    .B(\lane1/z4_b ),
    .RESET_B(reset_b1),
    .Z(\lane1/z3 ));
 c2cv_1 \lane1/s4  (.A(\lane1/z3 ),
    .B(\lane1/ack_b ),
    .Z(\lane1/z4 ));
 (* dont_touch = "true" *) sg13g2_inv_1 \lane1/i2  (.A(\lane1/z2 ),
    .Y(\lane1/z2_b ));
 (* dont_touch = "true" *) sg13g2_inv_1 \lane1/i3  (.A(\lane1/z3 ),
    .Y(\lane1/z3_b ));
 sg13g2_inv_1 \lane1/i4  (.A(\lane1/z4 ),
    .Y(\lane1/z4_b ));
 sg13g2_inv_1 \lane1/ia  (.A(out_ack1),
    .Y(\lane1/ack_b ));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_2 ();
 assign in_ack0 = \lane0/z1 ;
 assign out_req0 = \lane0/z4 ;
 assign in_ack1 = \lane1/z1 ;
 assign out_req1 = \lane1/z4 ;
endmodule
