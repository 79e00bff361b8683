`timescale 1ps/1fs

// Spread-spectrum triangle in the fb domain. A 13-bit phase steps once an fb cycle and folds
// into t = 0..4095 and back, and the offset (t + 1) * step is kept in a register that adds or
// takes off one step a cycle, so no multiplier sits in the fb path. While the sequencer
// searches, the phase is held at 2048, half the depth, and it runs on from there. A new step
// that comes without a clear (a depth write in lock) is taken at the triangle's bottom, where the
// offset is one step, so the output moves by less than one step and the triangle runs on.
module spread (
    input  logic        clk,
    input  logic        reset_n,
    input  logic        clear,
    input  logic        search,
    input  logic [9:0]  step,
    output logic [12:0] phase,
    output logic [21:0] offset
);

    localparam logic [12:0] HALF = 13'd2048;

    logic        turning;
    logic        bottom;
    logic [9:0]  active;
    logic [21:0] half_offset;

    // t holds its value across 4095 to 4096 and 8191 to 0
    assign turning = phase[11:0] == 12'hFFF;
    assign bottom = turning && phase[12];

    // 2049 * step
    assign half_offset = {1'b0, step, 11'd0} + 22'(step);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase <= '0;
            offset <= '0;
            active <= '0;
        end else if (search) begin
            phase <= HALF;
            offset <= half_offset;
            active <= step;
        end else if (clear) begin
            phase <= '0;
            offset <= 22'(step);
            active <= step;
        end else begin
            phase <= phase + 13'd1;
            if (bottom) begin
                offset <= 22'(step);
                active <= step;
            end else if (!turning) begin
                offset <= phase[12] ? offset - 22'(active) : offset + 22'(active);
            end
        end
    end

endmodule
