`timescale 1ps/1fs

// The fb domain's fractional logic as the loop bench's d_cosim instance: fb in, the counters'
// P and S out, one vector each. The word reaches rtl/fractional.sv through its handshake on a
// short clock of our own before the transistor fb takes over, so the modulator is past its
// clear when the counters start. At every fb rising edge we write the P and S on the pins with
// the time, which is the N that the count starting there uses.
module cosim_modulator #(
    parameter logic [29:0] WORD = 30'd0,
    parameter logic        DITHER = 1'b1
) (
    input  logic       fb,
    output logic [5:0] pins
);

    localparam logic [5:0] WHOLE = WORD[29:24];
    localparam int         PRIMING = 16;

    logic       reset_n;
    logic       priming;
    logic       local_clock;
    logic       clock;
    logic       request;
    logic       acknowledge;
    logic       modulating;
    logic [3:0] p;
    logic [1:0] s;
    integer     record;

    // The reset is asserted at 1 ps rather than at time zero, where the flops might not yet be
    // waiting for it. Icarus starts fb at 0, and its rise to the start level falls in the priming.
    initial begin
        record = $fopen("cosim_modulator.txt", "w");
        $fwrite(record, "# fb rise (ps), P, S\n");
        $fflush(record);
        reset_n = 1'b1;
        priming = 1'b1;
        local_clock = 1'b0;
        request = 1'b0;
        #1 reset_n = 1'b0;
        #9 reset_n = 1'b1;
        #10 request = 1'b1;
        repeat (PRIMING) begin
            #10 local_clock = 1'b1;
            #10 local_clock = 1'b0;
        end
        priming = 1'b0;
    end

    assign clock = priming ? local_clock : fb;

    fractional core (
        .fb_clk(clock), .reset_n(reset_n), .request(request), .word_in(WORD), .step_in(10'd0),
        .spread_in(1'b0), .dither_in(DITHER), .modulating_in(1'b1), .renew_in(1'b1), .search(1'b0),
        .acknowledge(acknowledge), .p(p), .s(s), .modulating(modulating)
    );

    // the register values until the fb domain has the word, as gismon_logic selects them
    assign pins = modulating ? {s, p} : {2'(WHOLE % 6'd3), 4'(WHOLE / 6'd3)};

    always @(posedge fb) begin
        if (!priming) begin
            $fwrite(record, "%0.3f %0d %0d\n", $realtime, p, s);
            $fflush(record);
        end
    end

endmodule
