// ----------------------------------------------------------------------
// fifo.v    two-lane Muller pipeline FIFO of skelc cells
// ----------------------------------------------------------------------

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