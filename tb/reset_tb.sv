`timescale 1ps/1fs

// Reset test: both clocks run, the bus is idle, and every output is written after the release
module reset_tb;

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

    string result;
    int    file;

    gismon_logic dut (.*);

    // 250 MHz reference, and fb a little slower with an unrelated phase
    always #2000 ref_clk = !ref_clk;

    initial begin
        #1370;
        forever #1953 fb_clk = !fb_clk;
    end

    initial begin
        if (!$value$plusargs("result=%s", result)) begin
            $display("reset_tb: no +result=FILE given");
            $fatal(1);
        end

        #21500 rst_n = 1'b1;
        #40000;

        file = $fopen(result, "w");
        if (file == 0) begin
            $display("reset_tb: cannot open %s", result);
            $fatal(1);
        end
        $fdisplay(file, "reg_rdata %b", reg_rdata);
        $fdisplay(file, "band %b", band);
        $fdisplay(file, "code %b", code);
        $fdisplay(file, "p %b", p);
        $fdisplay(file, "s %b", s);
        $fdisplay(file, "hold %b", hold);
        $fdisplay(file, "clear %b", clear);
        $fdisplay(file, "lock %b", lock);
        $fdisplay(file, "lol %b", lol);
        $fdisplay(file, "lor %b", lor);
        $fdisplay(file, "mon_flag %b", mon_flag);
        $fdisplay(file, "cal_fail %b", cal_fail);
        $fdisplay(file, "frac %b", frac);
        $fclose(file);
        $finish;
    end

endmodule
