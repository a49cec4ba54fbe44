// ----------------------------------------------------------------------
// fifo_stub.v    one stage of a black-box cell that no Liberty defines
// ----------------------------------------------------------------------

(* blackbox *)
module c2xx_1 (input A, input B, output Z);
endmodule

module fifo (
    input  wire reset_b0,
    input  wire in_req0,
    output wire in_ack0,
    output wire out_req0,
    input  wire out_ack0
);

    wire z, ack_b;

    c2xx_1       s1 (.Z(z), .A(in_req0), .B(ack_b));
    sg13g2_inv_1 ia (.Y(ack_b), .A(out_ack0));

    assign in_ack0  = z;
    assign out_req0 = z;

endmodule
