// ----------------------------------------------------------------------
// fifo_oscillator.v    one stage whose B input is a C-element ring
// ----------------------------------------------------------------------

module fifo (
    input  wire reset_b0,
    input  wire in_req0,
    output wire in_ack0,
    output wire out_req0,
    input  wire out_ack0
);

    // s2 reads its own output through an inverter on both inputs, so it
    // never settles, in reset or after it
    wire z, ring, ring_b;

    c2wfr_1      s1 (.Z(z),    .A(in_req0), .B(ring),   .RESET_B(reset_b0));
    c2wf_1       s2 (.Z(ring), .A(ring_b),  .B(ring_b));
    sg13g2_inv_1 i2 (.Y(ring_b), .A(ring));

    assign in_ack0  = z;
    assign out_req0 = z;

endmodule
