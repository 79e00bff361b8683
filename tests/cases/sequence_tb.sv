`timescale 1ps/1fs

// Directed run of gismon_logic against a toy oscillator: band b runs 4% a band slower than b-1,
// band `target` (fractional) is exactly at the reference, and only `lock_band` can lock.
module sequence_tb;

    logic       ref_clk = 1'b0;
    logic       fb_clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [4:0] reg_addr = '0;
    logic [7:0] reg_wdata = '0;
    logic       reg_we = 1'b0;

    wire [7:0] reg_rdata;
    wire [3:0] band;
    wire [3:0] code;
    wire [3:0] p;
    wire [1:0] s;
    wire       hold;
    wire       clear;
    wire       lock;
    wire       lol;
    wire       lor;
    wire       mon_flag;
    wire       cal_fail;
    wire       frac;

    gismon_logic dut (.*);

    real   target = 7.3;
    real   error = 0.0;
    real   period;
    int    lock_band = -1;
    string scenario = "cold";
    bit    reference_on = 1'b1;
    int    refs = 0;
    int    fbs = 0;
    logic [2:0] last_state = 3'd7;

    // reference
    always begin
        #2000;
        if (reference_on) begin
            ref_clk = 1'b1;
            refs++;
        end
        #2000 ref_clk = 1'b0;
    end

    // toy oscillator and divider
    always begin
        if (hold || band != lock_band)
            period = 4000.0 * (1.0 + 0.04 * (band - target));
        else
            period = 4000.0 * (1.0 + error);
        if (!hold && band != lock_band)
            period = 4000.0 * ((band > lock_band) ? 1.03 : 0.97);
        #(period / 2) fb_clk = 1'b1;
        fbs++;
        #(period / 2) fb_clk = 1'b0;
    end

    always @(posedge ref_clk) begin
        if (dut.seq_state != last_state)
            $display("state %0d band %0d ref %0d", dut.seq_state, band, refs);
        last_state = dut.seq_state;
    end

    always @(lock, lol, lor, mon_flag)
        $display("pins lock %b lol %b lor %b mon_flag %b ref %0d fb %0d", lock, lol, lor, mon_flag,
                 refs, fbs);

    task automatic write(input logic [4:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        reg_wdata = data;
        reg_we = 1'b1;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic read(input logic [4:0] address);
        @(negedge ref_clk);
        reg_addr = address;
        #1;
        $display("read %0d = %0d ref %0d", address, reg_rdata, refs);
    endtask

    initial begin
        void'($value$plusargs("target=%f", target));
        void'($value$plusargs("lock_band=%d", lock_band));
        void'($value$plusargs("scenario=%s", scenario));

        #10000 rst_n = 1'b1;
        wait (refs == 6000 || cal_fail || dut.seq_state == 3'd3);
        repeat (2) @(posedge ref_clk);
        $display("end of start band %0d ref %0d", band, refs);

        if (scenario == "reference") begin
            #100000;
            reference_on = 1'b0;
            $display("reference stopped ref %0d fb %0d", refs, fbs);
            #1000000;
            reference_on = 1'b1;
            $display("reference back ref %0d fb %0d", refs, fbs);
            wait (dut.seq_state == 3'd0);
            wait (dut.seq_state == 3'd3);
            read(5'h0C);
        end else if (scenario == "error") begin
            // past the 1024 locked cycles, so the error is reported and the band kept
            repeat (1100) @(posedge ref_clk);
            error = 0.01;
            $display("error ref %0d", refs);
            #10000000;
            read(5'h0C);
            write(5'h00, 8'h0C);
            read(5'h0D);
            read(5'h0E);
            read(5'h14);
        end else if (scenario == "early") begin
            error = 0.005;
            $display("error ref %0d", refs);
            wait (cal_fail);
            repeat (2) @(posedge ref_clk);
            read(5'h0C);
        end else if (scenario == "whole") begin
            write(5'h02, 8'd0);
            read(5'h02);
            write(5'h01, 8'd6);
            read(5'h01);
            read(5'h0C);
            write(5'h02, 8'd2);
            write(5'h01, 8'd6);
            read(5'h01);
            read(5'h02);
        end else if (scenario == "writes") begin
            write(5'h01, 8'd11);
            read(5'h01);
            read(5'h0C);
            write(5'h0C, 8'h20);
            read(5'h0C);
            write(5'h02, 8'd1);
            read(5'h02);
            #4000;
            read(5'h14);
        end
        $finish;
    end

endmodule
