`timescale 1ps/1fs

// Asynchronous assert, two-flop release on clk
module reset_sync (
    input  logic clk,
    input  logic async_reset_n,
    output logic sync_reset_n
);

    logic stage;

    always_ff @(posedge clk or negedge async_reset_n) begin
        if (!async_reset_n) begin
            stage <= 1'b0;
            sync_reset_n <= 1'b0;
        end else begin
            stage <= 1'b1;
            sync_reset_n <= stage;
        end
    end

endmodule
