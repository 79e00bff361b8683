`timescale 1ps/1fs

// Reference side of the word's handshake. The bundle is the whole word
// W = (3P + S) * 2^24 + F (F only in fractional mode), the spread step (W * D) >> 27 (0 with
// spread off) and the mode bits. When the registers no longer match the bundle last sent and no
// request is in flight, we load the bundle and toggle the request, and the bundle then stays
// still until the fb domain's acknowledge comes back through two flops. The renew bit tells the
// fb domain whether anything but the step changed, because a new step alone must not clear the
// modulator.
module word_sender (
    input  logic        clk,
    input  logic        reset_n,
    input  logic [3:0]  p,
    input  logic [1:0]  s,
    input  logic [23:0] fraction,
    input  logic        fractional,
    input  logic        spread,
    input  logic        dither,
    input  logic [7:0]  depth,
    input  logic        acknowledge,
    output logic        request,
    output logic [29:0] word,
    output logic [9:0]  step,
    output logic        spread_out,
    output logic        dither_out,
    output logic        modulating,
    output logic        renew
);

    logic        acknowledge_seen;
    logic [5:0]  n;
    logic [29:0] word_now;
    logic [37:0] product;
    logic [9:0]  step_now;
    logic        modulating_now;
    logic        idle;
    logic        changed;
    logic        renewed;

    sync_bits #(.WIDTH(1)) acknowledge_sync (
        .clk(clk), .reset_n(reset_n), .in(acknowledge), .out(acknowledge_seen)
    );

    // bundle from the registers
    assign n = 6'd3 * 6'(p) + 6'(s);
    assign word_now = {n, fractional ? fraction : 24'd0};

    // D <= 163 keeps the step under 2^10 at W = 32.0
    assign product = 38'(word_now) * 38'(depth);
    assign step_now = spread ? product[36:27] : 10'd0;
    assign modulating_now = fractional || spread;

    assign idle = request == acknowledge_seen;
    assign renewed = {word_now, spread, dither, modulating_now}
                  != {word, spread_out, dither_out, modulating};
    assign changed = renewed || (step_now != step);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            request <= 1'b0;
            word <= '0;
            step <= '0;
            spread_out <= 1'b0;
            dither_out <= 1'b0;
            modulating <= 1'b0;
            renew <= 1'b0;
        end else if (idle && changed) begin
            request <= !request;
            word <= word_now;
            step <= step_now;
            spread_out <= spread;
            dither_out <= dither;
            modulating <= modulating_now;
            renew <= renewed;
        end
    end

endmodule
