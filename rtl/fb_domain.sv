`timescale 1ps/1fs

// Feedback-clock side of the logic: the fb edge counter and the loss-of-reference detector.
// The edge count leaves as a 12-bit Gray code from flops, so the reference domain can sample it
// through two flops. The reference domain's 4-bit Gray count comes back the same way, and we call
// the reference lost when it has not changed for 16 fb cycles. We release lost only after the
// reference count moves again and the reference domain has acknowledged the loss.
module fb_domain (
    input  logic        fb_clk,
    input  logic        reset_n,
    input  logic [3:0]  ref_gray,
    input  logic        ack,
    output logic [11:0] fb_gray,
    output logic        lost
);

    localparam logic [4:0] IDLE_LIMIT = 5'd16;

    logic [11:0] fb_count;
    logic [11:0] fb_next;
    logic [3:0]  ref_seen;
    logic [3:0]  ref_last;
    logic        ack_seen;
    logic [4:0]  idle;
    logic        moved;
    logic        changed;

    // fb edge counter
    assign fb_next = fb_count + 12'd1;

    always_ff @(posedge fb_clk or negedge reset_n) begin
        if (!reset_n) begin
            fb_count <= '0;
            fb_gray <= '0;
        end else begin
            fb_count <= fb_next;
            fb_gray <= fb_next ^ (fb_next >> 1);
        end
    end

    // reference count and acknowledge from the ref domain
    sync_bits #(.WIDTH(4)) ref_sync (
        .clk(fb_clk), .reset_n(reset_n), .in(ref_gray), .out(ref_seen)
    );

    sync_bits #(.WIDTH(1)) ack_sync (
        .clk(fb_clk), .reset_n(reset_n), .in(ack), .out(ack_seen)
    );

    assign changed = ref_seen != ref_last;

    // loss detect and release
    always_ff @(posedge fb_clk or negedge reset_n) begin
        if (!reset_n) begin
            ref_last <= '0;
            idle <= '0;
            moved <= 1'b0;
            lost <= 1'b0;
        end else begin
            ref_last <= ref_seen;
            if (!lost) begin
                moved <= 1'b0;
                if (changed) begin
                    idle <= '0;
                end else if (idle == IDLE_LIMIT - 5'd1) begin
                    idle <= '0;
                    lost <= 1'b1;
                end else begin
                    idle <= idle + 5'd1;
                end
            end else begin
                if (changed)
                    moved <= 1'b1;
                if ((moved || changed) && ack_seen)
                    lost <= 1'b0;
            end
        end
    end

endmodule
