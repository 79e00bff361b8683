`timescale 1ps/1fs

// The modulator on one fixed word from its clear: the sum of N over the run and the state that
// the run leaves, from which the mean of N is exact
module dither_mean_tb;

    logic        clk = 1'b0;
    logic        reset_n = 1'b0;
    logic        clear = 1'b0;
    logic [29:0] word = '0;
    wire  [5:0]  n;

    int     cycles = 1 << 18;
    longint total = 0;

    modulator dut (.clk(clk), .reset_n(reset_n), .clear(clear), .word(word), .dither(1'b1),
                   .n(n));

    initial begin
        if (!$value$plusargs("word=%h", word)) begin
            $fatal(1, "no +word=HEX");
        end
        void'($value$plusargs("cycles=%d", cycles));

        #10 reset_n = 1'b1;
        clear = 1'b1;
        #5 clk = 1'b1;
        #5 clk = 1'b0;
        clear = 1'b0;
        repeat (cycles) begin
            #5 clk = 1'b1;
            #1 total += n;
            #4 clk = 1'b0;
        end
        $display("sum %0d", total);
        $display("state %0d %0d %0d %0d", dut.acc1, dut.carry2_last, dut.carry3_last,
                 dut.carry3_before);
        $display("done");
        $finish(0);
    end

endmodule
