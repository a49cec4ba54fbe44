// ----------------------------------------------------------------------
// fifo_tb.v    token test of the two-lane FIFO
// ----------------------------------------------------------------------

`timescale 1ns/100fs

module fifo_tb;

    localparam integer PHASES = 3;

    parameter integer TOKENS          = 10000;
    parameter integer PRODUCER_TOKENS = TOKENS;
    parameter integer CONSUMER_TOKENS = TOKENS;
    parameter integer SEED            = 13;
    parameter integer DELAY_PS        = 1000;
    parameter integer STAGES          = 4;
    parameter integer RESET_PS        = 10000;
    parameter integer SETTLE_PS       = 20000;
    parameter integer LIMIT_PS        = 20000 * TOKENS * PHASES;

    reg  [1:0] reset_b;
    reg  [1:0] in_req;
    reg  [1:0] out_ack;
    wire [1:0] in_ack;
    wire [1:0] out_req;

    reg        armed;
    reg        finished;
    reg  [1:0] running;
    reg  [1:0] pulsing;
    reg  [1:0] done;
    integer    phase;
    integer    tokens_in  [0:1];
    integer    tokens_out [0:1];
    real       done_ns    [0:1];
    real       start_ns;
    real       finish_ns;

    fifo dut (
        .reset_b0 (reset_b[0]), .in_req0 (in_req[0]), .in_ack0 (in_ack[0]),
        .out_req0 (out_req[0]), .out_ack0 (out_ack[0]),
        .reset_b1 (reset_b[1]), .in_req1 (in_req[1]), .in_ack1 (in_ack[1]),
        .out_req1 (out_req[1]), .out_ack1 (out_ack[1])
    );

    task stop_failed;
        $finish_and_return(1);
    endtask

    // ------------------------------------------------------------------
    // phases
    // ------------------------------------------------------------------
    task check_cleared(input integer lane);
        if (in_ack[lane] !== 1'b0 || out_req[lane] !== 1'b0) begin
            if (^{in_ack[lane], out_req[lane]} === 1'bx)
                $display("fifo_tb: FAIL lane %0d: X after reset in phase %0d, in_ack%0d is %b and out_req%0d is %b",
                    lane, phase, lane, in_ack[lane], lane, out_req[lane]);
            else
                $display("fifo_tb: FAIL lane %0d: not cleared by reset in phase %0d, in_ack%0d is %b and out_req%0d is %b",
                    lane, phase, lane, in_ack[lane], lane, out_req[lane]);
            stop_failed;
        end
    endtask

    // The lanes in CARRY each carry TOKENS tokens while the lanes in
    // PULSE are pulsed in and out of reset with their inputs held at the
    // reset levels.
    task run_phase(input integer number, input [1:0] carry, input [1:0] pulse);
        integer lane;
        begin
            phase = number;
            for (lane = 0; lane < 2; lane = lane + 1) begin
                tokens_in[lane]  = 0;
                tokens_out[lane] = 0;
            end
            done     = ~carry;
            start_ns = $realtime;
            running  = carry;
            pulsing  = pulse;
            wait (done == 2'b11);
            running  = 2'b00;
            pulsing  = 2'b00;
            wait (reset_b == 2'b11);
            if (number == PHASES) begin
                finish_ns = $realtime;
                finished  = 1;
            end
            #(SETTLE_PS * 1.0e-3);

            for (lane = 0; lane < 2; lane = lane + 1)
                if (carry[lane])
                    $display("fifo_tb: phase %0d lane %0d: %0d tokens in, %0d out, started at %0.3f ns, done at %0.3f ns",
                        number, lane, tokens_in[lane], tokens_out[lane], start_ns, done_ns[lane]);
            for (lane = 0; lane < 2; lane = lane + 1)
                if (carry[lane] && (tokens_in[lane] != TOKENS || tokens_out[lane] != TOKENS)) begin
                    $display("fifo_tb: FAIL lane %0d: token count in phase %0d, %0d in and %0d out of %0d",
                        lane, number, tokens_in[lane], tokens_out[lane], TOKENS);
                    stop_failed;
                end
            for (lane = 0; lane < 2; lane = lane + 1)
                if (pulse[lane])
                    check_cleared(lane);
        end
    endtask

    integer lane;

    initial begin
        armed    = 0;
        finished = 0;
        running  = 2'b00;
        pulsing  = 2'b00;
        done     = 2'b00;
        phase    = 1;

        reset_b = 2'b00;
        in_req  = 2'b00;
        out_ack = 2'b11;
        #(RESET_PS * 1.0e-3) reset_b = 2'b11;
        #(SETTLE_PS * 1.0e-3);
        for (lane = 0; lane < 2; lane = lane + 1)
            check_cleared(lane);
        armed = 1;

        run_phase(1, 2'b11, 2'b00);
        run_phase(2, 2'b10, 2'b01);
        run_phase(3, 2'b01, 2'b10);

        $display("fifo_tb: all phases done at %0.3f ns", finish_ns);
        $display("fifo_tb: PASS %0d tokens on each lane in each of %0d phases, seed %0d, delays 0 to %0d ps, limit %0.3f ns",
            TOKENS, PHASES, SEED, DELAY_PS, LIMIT_PS * 1.0e-3);
        $finish_and_return(0);
    end

    // Every model and environment delay is a whole picosecond, so the
    // watchdog fires half a picosecond after the limit. A run that ends
    // exactly at the limit then passes without a race.
    initial begin
        #(LIMIT_PS * 1.0e-3 + 0.0005);
        if (!finished) begin
            $display("fifo_tb: FAIL time limit: phase %0d not done after %0.3f ns, lane 0 at %0d in and %0d out, lane 1 at %0d in and %0d out of %0d",
                phase, LIMIT_PS * 1.0e-3, tokens_in[0], tokens_out[0], tokens_in[1], tokens_out[1], TOKENS);
            stop_failed;
        end
    end

    // ------------------------------------------------------------------
    // one producer, consumer, reset pulser and monitor a lane
    // ------------------------------------------------------------------
    genvar index;
    generate
        for (index = 0; index < 2; index = index + 1) begin : lanes
            integer producer_seed;
            integer consumer_seed;
            integer reset_seed;
            reg     produced;
            reg     consumed;

            initial begin : producer
                integer token;
                produced      = 0;
                producer_seed = SEED * 4 + index * 2;
                forever begin
                    wait (running[index]);
                    for (token = 0; token < PRODUCER_TOKENS; token = token + 1) begin
                        #({$random(producer_seed)} % (DELAY_PS + 1) * 1.0e-3) in_req[index] = 1'b1;
                        wait (in_ack[index] === 1'b1);
                        #({$random(producer_seed)} % (DELAY_PS + 1) * 1.0e-3) in_req[index] = 1'b0;
                        wait (in_ack[index] === 1'b0);
                    end
                    produced = 1;
                    wait (!running[index]);
                    produced = 0;
                end
            end

            // The consumer leaves the reset state by lowering out_ack, and
            // it returns to it after its last token by leaving out_ack high.
            initial begin : consumer
                integer token;
                consumed      = 0;
                consumer_seed = SEED * 4 + index * 2 + 1;
                forever begin
                    wait (running[index]);
                    for (token = 0; token < CONSUMER_TOKENS; token = token + 1) begin
                        #({$random(consumer_seed)} % (DELAY_PS + 1) * 1.0e-3) out_ack[index] = 1'b0;
                        wait (out_req[index] === 1'b1);
                        #({$random(consumer_seed)} % (DELAY_PS + 1) * 1.0e-3) out_ack[index] = 1'b1;
                        wait (out_req[index] === 1'b0);
                    end
                    consumed = 1;
                    wait (!running[index]);
                    consumed = 0;
                end
            end

            // Pulses and the gaps between them last 1 ps to DELAY_PS. No
            // pulse starts once pulsing has ended, and one under way is
            // completed.
            initial begin : pulser
                reset_seed = SEED * 4 + 4 + index;
                forever begin
                    wait (pulsing[index]);
                    #((1 + {$random(reset_seed)} % DELAY_PS) * 1.0e-3);
                    if (pulsing[index]) begin
                        reset_b[index] = 1'b0;
                        #((1 + {$random(reset_seed)} % DELAY_PS) * 1.0e-3) reset_b[index] = 1'b1;
                    end
                end
            end

            always @(produced or consumed)
                if (produced && consumed) begin
                    done_ns[index] = $realtime;
                    done[index]    = 1'b1;
                end

            always @(in_ack[index]) if (armed) begin
                if (in_ack[index] === 1'b1) begin
                    if (in_req[index] !== 1'b1) begin
                        $display("fifo_tb: FAIL lane %0d: in_ack%0d rose with in_req%0d low at %0.3f ns",
                            index, index, index, $realtime);
                        stop_failed;
                    end
                    tokens_in[index] = tokens_in[index] + 1;
                    if (tokens_in[index] - tokens_out[index] > STAGES) begin
                        $display("fifo_tb: FAIL lane %0d: token absorbed in phase %0d, %0d in and %0d out with %0d stages at %0.3f ns",
                            index, phase, tokens_in[index], tokens_out[index], STAGES, $realtime);
                        stop_failed;
                    end
                end else if (in_ack[index] === 1'b0) begin
                    if (in_req[index] !== 1'b0) begin
                        $display("fifo_tb: FAIL lane %0d: in_ack%0d fell with in_req%0d high at %0.3f ns",
                            index, index, index, $realtime);
                        stop_failed;
                    end
                end else begin
                    $display("fifo_tb: FAIL lane %0d: in_ack%0d is %b at %0.3f ns after %0d tokens in",
                        index, index, in_ack[index], $realtime, tokens_in[index]);
                    stop_failed;
                end
            end

            always @(out_req[index]) if (armed) begin
                if (out_req[index] === 1'b1) begin
                    if (out_ack[index] !== 1'b0) begin
                        $display("fifo_tb: FAIL lane %0d: out_req%0d rose with out_ack%0d high at %0.3f ns",
                            index, index, index, $realtime);
                        stop_failed;
                    end
                    tokens_out[index] = tokens_out[index] + 1;
                    if (tokens_out[index] > tokens_in[index]) begin
                        $display("fifo_tb: FAIL lane %0d: token created in phase %0d, %0d out after %0d in at %0.3f ns",
                            index, phase, tokens_out[index], tokens_in[index], $realtime);
                        stop_failed;
                    end
                end else if (out_req[index] === 1'b0) begin
                    if (out_ack[index] !== 1'b1) begin
                        $display("fifo_tb: FAIL lane %0d: out_req%0d fell with out_ack%0d low at %0.3f ns",
                            index, index, index, $realtime);
                        stop_failed;
                    end
                end else begin
                    $display("fifo_tb: FAIL lane %0d: out_req%0d is %b at %0.3f ns after %0d tokens out",
                        index, index, out_req[index], $realtime, tokens_out[index]);
                    stop_failed;
                end
            end
        end
    endgenerate

endmodule
