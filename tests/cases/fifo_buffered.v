// fifo_buffered.v    block/fifo.v with a buffer added on in_ack0
module fifo (
    input  wire reset_b0,
    input  wire in_req0,
    output wire in_ack0,
    output wire out_req0,
    input  wire out_ack0,
    input  wire reset_b1,
    input  wire in_req1,
    output wire in_ack1,
    output wire out_req1,
    input  wire out_ack1
);

    // lane 0: stage 1 is acknowledged by stage 3, so Z1 falls only after
    // !Z3 has fallen, and c2asp_1 in stage 2 may leave B out of its
    // falling edge
    wire l0_z1, l0_z2, l0_z3, l0_z4;
    wire l0_z3_b, l0_z4_b, l0_ack_b;

    c2wfr_1      l0_s1 (.Z(l0_z1), .A(in_req0), .B(l0_z3_b), .RESET_B(reset_b0));
    c2asp_1      l0_s2 (.Z(l0_z2), .A(l0_z1),   .B(l0_z3_b));
    c2wfr_1      l0_s3 (.Z(l0_z3), .A(l0_z2),   .B(l0_z4_b), .RESET_B(reset_b0));
    c2wf_1       l0_s4 (.Z(l0_z4), .A(l0_z3),   .B(l0_ack_b));
    sg13g2_inv_1 l0_i3 (.Y(l0_z3_b),  .A(l0_z3));
    sg13g2_inv_1 l0_i4 (.Y(l0_z4_b),  .A(l0_z4));
    sg13g2_inv_1 l0_ia (.Y(l0_ack_b), .A(out_ack0));

    sg13g2_buf_1 l0_bf (.X(in_ack0), .A(l0_z1));
    assign out_req0 = l0_z4;

    // lane 1
    wire l1_z1, l1_z2, l1_z3, l1_z4;
    wire l1_z2_b, l1_z3_b, l1_z4_b, l1_ack_b;

    c2wfr_1      l1_s1 (.Z(l1_z1), .A(in_req1), .B(l1_z2_b), .RESET_B(reset_b1));
    c2wfr_1      l1_s2 (.Z(l1_z2), .A(l1_z1),   .B(l1_z3_b), .RESET_B(reset_b1));
    c2wfr_1      l1_s3 (.Z(l1_z3), .A(l1_z2),   .B(l1_z4_b), .RESET_B(reset_b1));
    c2cv_1       l1_s4 (.Z(l1_z4), .A(l1_z3),   .B(l1_ack_b));
    sg13g2_inv_1 l1_i2 (.Y(l1_z2_b),  .A(l1_z2));
    sg13g2_inv_1 l1_i3 (.Y(l1_z3_b),  .A(l1_z3));
    sg13g2_inv_1 l1_i4 (.Y(l1_z4_b),  .A(l1_z4));
    sg13g2_inv_1 l1_ia (.Y(l1_ack_b), .A(out_ack1));

    assign in_ack1  = l1_z1;
    assign out_req1 = l1_z4;

endmodule
