// ----------------------------------------------------------------------
// fifo_naive.v    one lane with c2asp_1 in stage 1, acknowledged by stage 2
// ----------------------------------------------------------------------

module fifo (
    input  wire reset_b0,
    input  wire in_req0,
    output wire in_ack0,
    output wire out_req0,
    input  wire out_ack0
);

    // Z1 falls as soon as in_req falls, whether stage 2 has taken the
    // token or not
    wire z1, z2, z3, z4;
    wire z2_b, z3_b, z4_b, ack_b;

    c2asp_1      s1 (.Z(z1), .A(in_req0), .B(z2_b));
    c2wfr_1      s2 (.Z(z2), .A(z1),      .B(z3_b), .RESET_B(reset_b0));
    c2wfr_1      s3 (.Z(z3), .A(z2),      .B(z4_b), .RESET_B(reset_b0));
    c2wf_1       s4 (.Z(z4), .A(z3),      .B(ack_b));
    sg13g2_inv_1 i2 (.Y(z2_b),  .A(z2));
    sg13g2_inv_1 i3 (.Y(z3_b),  .A(z3));
    sg13g2_inv_1 i4 (.Y(z4_b),  .A(z4));
    sg13g2_inv_1 ia (.Y(ack_b), .A(out_ack0));

    assign in_ack0  = z1;
    assign out_req0 = z4;

endmodule
