`timescale 1ps/1fs

// Frequency monitor for the locked loop. Each window counts synchronised fb edges over 1024
// reference cycles, the first one starting on the edge that enters LOCKED and each next one at
// once. A count 3 or more away from 1024 raises the flag. A window that is cut short by a restart
// or by loss of reference reports nothing.
module monitor (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        count_reset_n,
    input  logic        enable,
    input  logic        restart,
    input  logic        enter_locked,
    input  logic        locked,
    input  logic [11:0] fb_count,
    output logic        flag,
    output logic        flag_event,
    output logic [10:0] last_count
);

    localparam logic [10:0] WINDOW = 11'd1024;
    localparam logic [10:0] TOLERANCE = 11'd3;

    logic        active;
    logic        running;
    logic [9:0]  timer;
    logic [11:0] start_count;
    logic [11:0] count;
    logic [10:0] saturated;
    logic        window_end;
    logic        flagged;

    assign active = enable && !restart && (enter_locked || locked);
    assign window_end = active && running && (timer == 10'(WINDOW - 11'd1));
    assign count = fb_count - start_count;
    assign saturated = count[11] ? 11'd2047 : count[10:0];
    assign flagged = (saturated >= WINDOW + TOLERANCE) || (saturated <= WINDOW - TOLERANCE);

    // window
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            running <= 1'b0;
            timer <= '0;
            start_count <= '0;
            flag <= 1'b0;
            flag_event <= 1'b0;
        end else begin
            flag_event <= 1'b0;
            if (restart)
                flag <= 1'b0;

            if (!active) begin
                running <= 1'b0;
                timer <= '0;
            end else if (!running || window_end) begin
                running <= 1'b1;
                timer <= '0;
                start_count <= fb_count;
            end else begin
                timer <= timer + 10'd1;
            end

            if (window_end) begin
                flag <= flagged;
                flag_event <= flagged;
            end
        end
    end

    // Kept through loss of reference, which only aborts the window.
    always_ff @(posedge clk or negedge count_reset_n) begin
        if (!count_reset_n)
            last_count <= '0;
        else if (window_end)
            last_count <= saturated;
    end

endmodule
