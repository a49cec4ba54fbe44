// ----------------------------------------------------------------------
// fifo_deadlock.v    one stage that reads out_ack without its inverter
// ----------------------------------------------------------------------

module fifo (
    input  wire reset_b0,
    input  wire in_req0,
    output wire in_ack0,
    output wire out_req0,
    input  wire out_ack0
);

    // the consumer lowers out_ack after reset, so Z never rises
    wire z;

    c2wfr_1 s1 (.Z(z), .A(in_req0), .B(out_ack0), .RESET_B(reset_b0));

    assign in_ack0  = z;
    assign out_req0 = z;

endmodule
