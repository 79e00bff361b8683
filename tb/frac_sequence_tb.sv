`timescale 1ps/1fs

// The modulator on one fixed word, cleared as on a new bundle; prints N after every fb edge
module frac_sequence_tb;

    logic        fb_clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        clear = 1'b0;
    logic [29:0] word = '0;
    logic        dither = 1'b1;
    wire  [5:0]  n;

    int cycles = 256;

    modulator dut (.clk(fb_clk), .reset_n(reset_n), .clear(clear), .word(word), .dither(dither),
                   .n(n));

    // 250 MHz fb
    always #2000 fb_clk = !fb_clk;

    initial begin
        if (!$value$plusargs("word=%h", word)) begin
            $fatal(1, "no +word=HEX");
        end
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("dither=%d", dither));

        // clear on the first edge after reset, as the fb domain does on a captured bundle
        #1000 reset_n = 1'b1;
        clear = 1'b1;
        @(posedge fb_clk);
        #100 clear = 1'b0;
        $display("N %0d", n);
        repeat (cycles - 1) begin
            @(posedge fb_clk);
            #100 $display("N %0d", n);
        end
        $display("done");
        $finish(0);
    end

endmodule
