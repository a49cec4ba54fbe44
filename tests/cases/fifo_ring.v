// ----------------------------------------------------------------------
// fifo_ring.v    one stage beside a ring that reset starts
// ----------------------------------------------------------------------

module fifo (
    input  wire reset_b0,
    input  wire in_req0,
    output wire in_ack0,
    output wire out_req0,
    input  wire out_ack0
);

    wire z, ack_b;
    wire ring, ring_b;

    c2wfr_1      s1 (.Z(z), .A(in_req0), .B(ack_b), .RESET_B(reset_b0));
    sg13g2_inv_1 ia (.Y(ack_b), .A(out_ack0));

    // reset clears the ring, which then toggles for as long as it runs
    c2wfr_1      r1 (.Z(ring), .A(ring_b), .B(ring_b), .RESET_B(reset_b0));
    sg13g2_inv_1 ri (.Y(ring_b), .A(ring));

    assign in_ack0  = z;
    assign out_req0 = z;

endmodule
