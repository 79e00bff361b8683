`timescale 1ps/1fs

// Fractional mode in the fb domain. The reference domain sends the whole word, the spread step
// and the mode bits as one bundle with a toggled request, which we sample through two flops
// before taking the bundle and returning the request level as the acknowledge. Each fb cycle the
// word less the spread offset goes to the MASH modulator, and its count N is split into P and S
// on the next rising edge and launched on the falling edge after it, once the counters have read
// s1 for the second time. A bundle that brings only a new step clears nothing.
module fractional (
    input  logic        fb_clk,
    input  logic        reset_n,
    input  logic        request,
    input  logic [29:0] word_in,
    input  logic [9:0]  step_in,
    input  logic        spread_in,
    input  logic        dither_in,
    input  logic        modulating_in,
    input  logic        renew_in,
    input  logic        search,
    output logic        acknowledge,
    output logic [3:0]  p,
    output logic [1:0]  s,
    output logic        modulating
);

    logic        request_seen;
    logic        search_seen;
    logic        capture;
    logic [29:0] word_set;
    logic [9:0]  step;
    logic        spread_on;
    logic        dither;
    logic        running;
    logic        renew;
    logic [2:0]  fresh;
    logic        restarting;
    logic [12:0] phase;
    logic [21:0] offset;
    logic [29:0] word;
    logic [5:0]  n;
    logic [3:0]  p_next;
    logic [1:0]  s_next;

    // request and search level from the ref domain
    sync_bits #(.WIDTH(1)) request_sync (
        .clk(fb_clk), .reset_n(reset_n), .in(request), .out(request_seen)
    );

    sync_bits #(.WIDTH(1)) search_sync (
        .clk(fb_clk), .reset_n(reset_n), .in(search), .out(search_seen)
    );

    assign capture = request_seen != acknowledge;

    // The bundle is held still from the request's toggle until the acknowledge is back, so it is
    // taken without synchronisers once the request has come through its two flops.
    always_ff @(posedge fb_clk or negedge reset_n) begin
        if (!reset_n) begin
            acknowledge <= 1'b0;
            word_set <= '0;
            step <= '0;
            spread_on <= 1'b0;
            dither <= 1'b0;
            running <= 1'b0;
            renew <= 1'b0;
        end else if (capture) begin
            acknowledge <= request_seen;
            word_set <= word_in;
            step <= step_in;
            spread_on <= spread_in;
            dither <= dither_in;
            running <= modulating_in;
            renew <= renew_in;
        end
    end

    // The clear follows the new bundle down the pipeline: the triangle restarts on the edge after
    // the capture and the word is whole one edge later, so the modulator is held clear for three
    // edges and starts from its seed on a word that belongs wholly to the new bundle. The renew
    // bit is taken with the bundle and holds through those edges, because the next capture is a
    // whole handshake away.
    always_ff @(posedge fb_clk or negedge reset_n) begin
        if (!reset_n)
            fresh <= '0;
        else
            fresh <= {fresh[1:0], capture};
    end

    assign restarting = renew && (fresh != 3'd0);

    spread triangle (
        .clk(fb_clk), .reset_n(reset_n), .clear(renew && fresh[0]), .search(search_seen),
        .step(step), .phase(phase), .offset(offset)
    );

    // word for the modulator, borrowing into the integer part
    always_ff @(posedge fb_clk or negedge reset_n) begin
        if (!reset_n)
            word <= '0;
        else
            word <= word_set - (spread_on ? 30'(offset) : 30'd0);
    end

    modulator mash (
        .clk(fb_clk), .reset_n(reset_n), .clear(!running || restarting), .word(word),
        .dither(dither), .n(n)
    );

    // N = 16 to 35 into P and S. The split gets a rising-edge register of its own, because the
    // 300 ps from fb's rise to its fall at 10 GHz is too short for it behind the modulator's
    // flops. In that range bit 4 is the inverse of bit 5 and N over 31 is 32 to 35, so the table
    // is taken on five bits and above 31 on the two lowest.
    function automatic logic [191:0] split_table();
        logic [191:0] entries;
        for (int index = 0; index < 32; index++) begin
            int count;
            count = (index >= 16) ? 32 + (index % 4) : 16 + index;
            entries[6 * index +: 6] = {4'(count / 3), 2'(count % 3)};
        end
        return entries;
    endfunction

    localparam logic [191:0] SPLIT = split_table();

    always_ff @(posedge fb_clk or negedge reset_n) begin
        if (!reset_n)
            {p_next, s_next} <= {4'd10, 2'd2};
        else
            {p_next, s_next} <= SPLIT[6 * {n[5], n[3:0]} +: 6];
    end

    // falling-edge launch, with the port select moved on the same edge
    always_ff @(negedge fb_clk or negedge reset_n) begin
        if (!reset_n) begin
            p <= 4'd10;
            s <= 2'd2;
            modulating <= 1'b0;
        end else begin
            p <= p_next;
            s <= s_next;
            modulating <= running;
        end
    end

endmodule
