`timescale 1ps/1fs

// The sequencer holds the pump at vdd/2 for a settle wait, then finds the band by four binary
// steps and a fifth count of the kept band's neighbour, each counting fb edges over 128 reference
// cycles. It then releases the pump and waits for the lock detector. A band that does not lock
// within 500 cycles, or that loses lock within its first 1024 cycles in LOCKED, is retried on its
// neighbour toward the slip error, then on the other neighbour, before the sequencer gives up in
// FAIL.
module sequencer (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        restart,
    input  logic        lost,
    input  logic        force_band,
    input  logic [3:0]  forced_band,
    input  logic [11:0] fb_count,
    input  logic [11:0] slip,
    input  logic        lock,
    output logic [2:0]  state,
    output logic [3:0]  band,
    output logic        acquire_entry,
    output logic        enter_locked,
    output logic        hold,
    output logic        clear,
    output logic        cal_fail
);

    localparam logic [2:0] SETTLE = 3'd0;
    localparam logic [2:0] SEARCH = 3'd1;
    localparam logic [2:0] ACQUIRE = 3'd2;
    localparam logic [2:0] LOCKED = 3'd3;
    localparam logic [2:0] FAIL = 3'd4;

    localparam logic [9:0] BIAS_CYCLES = 10'd192;
    localparam logic [9:0] STEP_WAIT = 10'd16;
    localparam logic [9:0] STEP_CYCLES = STEP_WAIT + 10'd128;
    localparam logic [9:0] ACQUIRE_CYCLES = 10'd500;
    localparam logic [9:0] QUALIFY_LAST = 10'd1023;
    localparam logic [11:0] TARGET = 12'd128;

    logic [9:0]  timer;
    logic [2:0]  step;
    logic [3:0]  kept;
    logic [11:0] kept_count;
    logic [11:0] last_count;
    logic [11:0] start_count;
    logic [3:0]  found;
    logic [1:0]  attempt;
    logic        first_down;
    logic [11:0] slip_base;
    logic        qualified;
    logic        slower_seen;

    logic [11:0] count;
    logic        keep;
    logic [3:0]  kept_now;
    logic [11:0] error_count;
    logic [11:0] error_kept;
    logic [11:0] error_last;
    logic [11:0] error_slip;
    logic        slower;
    logic        slow_now;
    logic [3:0]  chosen;
    logic        retry;
    logic [3:0]  retry_band;
    logic [1:0]  retry_attempt;
    logic        missed;

    function automatic logic [11:0] distance(input logic [11:0] value);
        return (value >= TARGET) ? value - TARGET : TARGET - value;
    endfunction

    // search arithmetic
    assign count = fb_count - start_count;
    assign keep = count >= TARGET;
    assign kept_now = keep ? band : kept;
    assign error_count = distance(count);
    assign error_kept = distance(kept_count);
    assign error_last = distance(last_count);

    // band 0 against band 1 when every bit was rejected
    assign chosen = (kept == 4'd0) ? ((error_last < error_count) ? 4'd1 : 4'd0)
                                   : ((error_count < error_kept) ? kept + 4'd1 : kept);

    // A positive slip change means the reference gained on fb, so fb runs slow.
    assign error_slip = slip - slip_base;
    assign slower = !error_slip[11] && (error_slip != 12'd0);

    // In LOCKED the slip base is the slip at entry, and the direction is taken from the edge that
    // the lock detector judged, since the slip can step back by one on the edge after.
    assign slow_now = (state == LOCKED) ? slower_seen : slower;

    // A missed attempt: the acquisition ran out of time, or lock was lost in the first 1024
    // locked cycles (a 256-cycle lock passes a steady error under 0.78%). Either steps the band
    // while a neighbour is left, and ends in FAIL once none is.
    assign missed = ((state == ACQUIRE) && !enter_locked && (timer == ACQUIRE_CYCLES - 10'd1))
                  || ((state == LOCKED) && !qualified && !lock);

    // retry band
    always_comb begin
        retry = 1'b0;
        retry_band = found;
        retry_attempt = 2'd2;
        if (force_band || attempt == 2'd2) begin
            retry = 1'b0;
        end else if (attempt == 2'd0) begin
            retry = 1'b1;
            if (slow_now && found != 4'd0) begin
                retry_band = found - 4'd1;
                retry_attempt = 2'd1;
            end else if (!slow_now && found != 4'd15) begin
                retry_band = found + 4'd1;
                retry_attempt = 2'd1;
            end else begin
                // The first neighbour is off the end of the bank and counts as missed.
                retry_band = slow_now ? found + 4'd1 : found - 4'd1;
            end
        end else if (first_down && found != 4'd15) begin
            retry = 1'b1;
            retry_band = found + 4'd1;
        end else if (!first_down && found != 4'd0) begin
            retry = 1'b1;
            retry_band = found - 4'd1;
        end
    end

    assign enter_locked = (state == ACQUIRE) && lock && !acquire_entry && !restart && !lost;

    // Codes 0, 1 and 4 hold the pump and 4 alone is FAIL, so each of these outputs is one state
    // bit and cannot glitch when the state changes.
    assign hold = !state[1];
    assign clear = !state[1];
    assign cal_fail = state[2];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= SETTLE;
            // Band 8, the first trial, keeps the ring near mid range while it settles. Band 0 would
            // run it above the 10 GHz that the divider is held to, and the loss-of-reference
            // detector counts fb edges from reset on.
            band <= 4'b1000;
            timer <= '0;
            step <= '0;
            kept <= '0;
            kept_count <= '0;
            last_count <= '0;
            start_count <= '0;
            found <= '0;
            attempt <= '0;
            first_down <= 1'b0;
            slip_base <= '0;
            qualified <= 1'b0;
            slower_seen <= 1'b0;
            acquire_entry <= 1'b0;
        end else begin
            acquire_entry <= 1'b0;
            slower_seen <= slower;

            if (lost || restart) begin
                state <= SETTLE;
                timer <= '0;
            end else if (missed && retry) begin
                state <= ACQUIRE;
                timer <= '0;
                band <= retry_band;
                attempt <= retry_attempt;
                if (attempt == 2'd0)
                    first_down <= slow_now;
                slip_base <= slip;
                acquire_entry <= 1'b1;
            end else if (missed) begin
                state <= FAIL;
                timer <= '0;
            end else begin
                case (state)
                    SETTLE: begin
                        if (timer == BIAS_CYCLES - 10'd1) begin
                            timer <= '0;
                            if (force_band) begin
                                state <= ACQUIRE;
                                band <= forced_band;
                                found <= forced_band;
                                attempt <= '0;
                                slip_base <= slip;
                                acquire_entry <= 1'b1;
                            end else begin
                                state <= SEARCH;
                                band <= 4'b1000;
                                step <= '0;
                                kept <= '0;
                            end
                        end else begin
                            timer <= timer + 10'd1;
                        end
                    end

                    SEARCH: begin
                        if (timer == STEP_WAIT - 10'd1)
                            start_count <= fb_count;

                        if (timer != STEP_CYCLES - 10'd1) begin
                            timer <= timer + 10'd1;
                        end else begin
                            timer <= '0;
                            if (step != 3'd4) begin
                                // binary step
                                last_count <= count;
                                kept <= kept_now;
                                if (keep)
                                    kept_count <= count;
                                if (step != 3'd3) begin
                                    band <= kept_now | (4'b0100 >> step);
                                    step <= step + 3'd1;
                                end else if (kept_now == 4'd15) begin
                                    state <= ACQUIRE;
                                    found <= 4'd15;
                                    attempt <= '0;
                                    slip_base <= slip;
                                    acquire_entry <= 1'b1;
                                end else begin
                                    // Every bit rejected leaves band 0 uncounted, so it is the
                                    // fifth count and band 1 from the last step is its rival.
                                    band <= (kept_now == 4'd0) ? 4'd0 : kept_now + 4'd1;
                                    step <= 3'd4;
                                end
                            end else begin
                                // neighbour step
                                state <= ACQUIRE;
                                attempt <= '0;
                                slip_base <= slip;
                                acquire_entry <= 1'b1;
                                band <= chosen;
                                found <= chosen;
                            end
                        end
                    end

                    ACQUIRE: begin
                        if (enter_locked) begin
                            state <= LOCKED;
                            timer <= '0;
                            qualified <= 1'b0;
                            slip_base <= slip;
                        end else begin
                            timer <= timer + 10'd1;
                        end
                    end

                    // a loss of lock before qualification is a missed attempt, taken above
                    LOCKED: begin
                        if (!qualified) begin
                            if (timer == QUALIFY_LAST) begin
                                qualified <= 1'b1;
                            end else begin
                                timer <= timer + 10'd1;
                            end
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
