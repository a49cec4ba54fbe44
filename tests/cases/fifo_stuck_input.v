// ----------------------------------------------------------------------
// fifo_stuck_input.v    a first stage that never rises, beside a ring
// ----------------------------------------------------------------------

module fifo (
    input  wire reset_b0,
    input  wire in_req0,
    output wire in_ack0,
    output wire out_req0,
    input  wire out_ack0
);

    // B of s1 is tied low, so Z never rises, while the ring keeps a gate
    // excited in every state and no deadlock is seen
    wire z;
    wire ring, ring_b;

    c2wfr_1      s1 (.Z(z), .A(in_req0), .B(1'b0), .RESET_B(reset_b0));
    c2wfr_1      r1 (.Z(ring), .A(ring_b), .B(ring_b), .RESET_B(reset_b0));
    sg13g2_inv_1 ri (.Y(ring_b), .A(ring));

    assign in_ack0  = z;
    assign out_req0 = z;

endmodule
