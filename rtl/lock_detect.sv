`timescale 1ps/1fs

// Cycle-slip lock detector. The input is the running difference between reference edges and
// synchronised fb edges, 8 bits wrapping. We declare lock once it has stayed within 1 of an anchor
// for 256 reference cycles, and report loss of lock when it moves 2 or more from its value at lock,
// after which qualification starts again from the present difference.
module lock_detect (
    input  logic       clk,
    input  logic       reset_n,
    input  logic       clear,
    input  logic       start,
    input  logic [7:0] difference,
    output logic       lock,
    output logic       lol,
    output logic       lol_event
);

    logic [7:0] anchor;
    logic [7:0] lock_value;
    logic [7:0] stable;
    logic [7:0] from_anchor;
    logic [7:0] from_lock;
    logic       near_anchor;
    logic       near_lock;

    assign from_anchor = difference - anchor;
    assign from_lock = difference - lock_value;
    assign near_anchor = (from_anchor == 8'd0) || (from_anchor == 8'd1) || (from_anchor == 8'hFF);
    assign near_lock = (from_lock == 8'd0) || (from_lock == 8'd1) || (from_lock == 8'hFF);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            anchor <= '0;
            lock_value <= '0;
            stable <= '0;
            lock <= 1'b0;
            lol <= 1'b0;
            lol_event <= 1'b0;
        end else begin
            lol_event <= 1'b0;

            if (clear || start) begin
                anchor <= difference;
                stable <= '0;
                lock <= 1'b0;
                lol <= 1'b0;
            end else if (lock) begin
                if (!near_lock) begin
                    lock <= 1'b0;
                    lol <= 1'b1;
                    lol_event <= 1'b1;
                    anchor <= difference;
                    stable <= '0;
                end
            end else if (!near_anchor) begin
                anchor <= difference;
                stable <= '0;
            end else if (stable == 8'd255) begin
                lock <= 1'b1;
                lol <= 1'b0;
                lock_value <= anchor;
                stable <= '0;
            end else begin
                stable <= stable + 8'd1;
            end
        end
    end

endmodule
