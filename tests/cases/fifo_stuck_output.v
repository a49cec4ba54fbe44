// ----------------------------------------------------------------------
// fifo_stuck_output.v    a last stage that never falls, beside a ring
// ----------------------------------------------------------------------

module fifo (
    input  wire reset_b0,
    input  wire in_req0,
    output wire in_ack0,
    output wire out_req0,
    input  wire out_ack0
);

    // B of s2 is tied high, so Z2 rises with the first token and stays
    // high, and out_ack never falls again
    wire z1, z2, ack_b;
    wire ring, ring_b;

    c2wfr_1      s1 (.Z(z1), .A(in_req0), .B(ack_b), .RESET_B(reset_b0));
    c2wfr_1      s2 (.Z(z2), .A(z1),      .B(1'b1),  .RESET_B(reset_b0));
    sg13g2_inv_1 ia (.Y(ack_b), .A(out_ack0));
    c2wfr_1      r1 (.Z(ring), .A(ring_b), .B(ring_b), .RESET_B(reset_b0));
    sg13g2_inv_1 ri (.Y(ring_b), .A(ring));

    assign in_ack0  = z1;
    assign out_req0 = z2;

endmodule
