`timescale 1ps/1fs

// Register file on the 8-bit bus. Writes are taken on the reference edge and reads are
// combinational. A write of P, S, a byte of F or the mode is judged on the whole setting it would
// leave, 20 <= 3P + S and 3P + S + F / 2^24 <= 32, where F counts only while the fractional bit
// is set or being set. An accepted write that changes P, S, F or a mode bit, or a 1 written to
// start, restarts the sequencer on the same edge. The monitor count is read from a shadow that a
// 1 written to capture fills.
module registers
    import pump_table_pkg::*;
(
    input  logic        clk,
    input  logic        reset_n,
    input  logic [4:0]  address,
    input  logic [7:0]  write_data,
    input  logic        write_enable,
    output logic [7:0]  read_data,

    input  logic        lock,
    input  logic        lol_event,
    input  logic        lost,
    input  logic        mon_event,
    input  logic        cal_fail,
    input  logic [2:0]  state,
    input  logic [3:0]  band,
    input  logic [10:0] mon_count,

    output logic [3:0]  p,
    output logic [1:0]  s,
    output logic [23:0] fraction,
    output logic        fractional,
    output logic        spread,
    output logic        dither,
    output logic [7:0]  depth,
    output logic        force_band,
    output logic        monitor_enable,
    output logic [3:0]  forced_band,
    output logic [63:0] pump_table,
    output logic [63:0] fractional_table,
    output logic        restart
);

    localparam logic [4:0] CONTROL = 5'h00;
    localparam logic [4:0] P_REGISTER = 5'h01;
    localparam logic [4:0] S_REGISTER = 5'h02;
    localparam logic [4:0] BAND = 5'h03;
    localparam logic [4:0] TABLE_FIRST = 5'h04;
    localparam logic [4:0] TABLE_LAST = 5'h0B;
    localparam logic [4:0] STATUS = 5'h0C;
    localparam logic [4:0] COUNT_LOW = 5'h0D;
    localparam logic [4:0] COUNT_HIGH = 5'h0E;
    localparam logic [4:0] FRACTION_LOW = 5'h0F;
    localparam logic [4:0] FRACTION_MIDDLE = 5'h10;
    localparam logic [4:0] FRACTION_HIGH = 5'h11;
    localparam logic [4:0] MODE = 5'h12;
    localparam logic [4:0] DEPTH = 5'h13;
    localparam logic [4:0] SEQUENCER = 5'h14;
    localparam logic [4:0] FRACTIONAL_FIRST = 5'h15;
    localparam logic [4:0] FRACTIONAL_LAST = 5'h1C;

    localparam logic [5:0] N_LOWEST = 6'd20;
    localparam logic [5:0] N_HIGHEST = 6'd32;
    localparam logic [7:0] DEPTH_HIGHEST = 8'd163;

    logic        p_valid;
    logic        s_valid;
    logic        fraction_valid;
    logic        mode_valid;
    logic        depth_valid;
    logic [5:0]  n_with_p;
    logic [5:0]  n_with_s;
    logic [23:0] fraction_written;
    logic [23:0] fraction_counted;
    logic        write_p;
    logic        write_s;
    logic        write_fraction;
    logic        write_mode;
    logic        write_depth;
    logic        refused;
    logic        changed;
    logic       start;
    logic       capture;
    logic       status_write;
    logic [2:0] table_index;
    logic [2:0] fractional_index;
    logic       sticky_lol;
    logic       sticky_lor;
    logic       sticky_mon;
    logic       sticky_error;
    logic [10:0] count_shadow;

    // Judged on the setting a write would leave, with the other registers as they stand. P = 6
    // with S = 0 or 1 gives 18 or 19, and N = 32 takes only F = 0. F is left out in integer mode,
    // where the loop never sees it, so that N = 32 stays reachable after fractional use.
    function automatic logic setting_valid(input logic [5:0] n, input logic [23:0] f);
        return (n >= N_LOWEST) && ((n < N_HIGHEST) || ((n == N_HIGHEST) && (f == '0)));
    endfunction

    always_comb begin
        fraction_written = fraction;
        case (address)
            FRACTION_LOW: fraction_written[7:0] = write_data;
            FRACTION_MIDDLE: fraction_written[15:8] = write_data;
            FRACTION_HIGH: fraction_written[23:16] = write_data;
            default: ;
        endcase
    end

    assign n_with_p = 6'd3 * 6'(write_data[3:0]) + 6'(s);
    assign n_with_s = 6'd3 * 6'(p) + 6'(write_data[1:0]);
    assign fraction_counted = fractional ? fraction : 24'd0;
    assign p_valid = (write_data >= 8'd6) && (write_data <= 8'd10)
                  && setting_valid(n_with_p, fraction_counted);
    assign s_valid = (write_data <= 8'd2) && setting_valid(n_with_s, fraction_counted);
    assign fraction_valid = !fractional || setting_valid(6'd3 * 6'(p) + 6'(s), fraction_written);
    assign mode_valid = !write_data[0] || setting_valid(6'd3 * 6'(p) + 6'(s), fraction);
    assign depth_valid = write_data <= DEPTH_HIGHEST;

    // write decode
    assign write_p = write_enable && (address == P_REGISTER);
    assign write_s = write_enable && (address == S_REGISTER);
    assign write_fraction = write_enable
                         && (address >= FRACTION_LOW) && (address <= FRACTION_HIGH);
    assign write_mode = write_enable && (address == MODE);
    assign write_depth = write_enable && (address == DEPTH);
    assign start = write_enable && (address == CONTROL) && write_data[0];
    assign capture = write_enable && (address == CONTROL) && write_data[3];
    assign status_write = write_enable && (address == STATUS);
    assign table_index = 3'(address - TABLE_FIRST);
    assign fractional_index = 3'(address - FRACTIONAL_FIRST);

    assign refused = (write_p && !p_valid) || (write_s && !s_valid)
                  || (write_fraction && !fraction_valid) || (write_mode && !mode_valid)
                  || (write_depth && !depth_valid);

    // Rewriting a value restarts nothing, and a depth write reaches the loop through the word's
    // handshake alone.
    assign changed = (write_p && p_valid && (write_data[3:0] != p))
                  || (write_s && s_valid && (write_data[1:0] != s))
                  || (write_fraction && fraction_valid && (fraction_written != fraction))
                  || (write_mode && mode_valid
                      && (write_data[2:0] != {dither, spread, fractional}));
    assign restart = start || changed;

    // configuration
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            force_band <= 1'b0;
            monitor_enable <= 1'b1;
            p <= 4'd10;
            s <= 2'd2;
            fraction <= '0;
            fractional <= 1'b0;
            spread <= 1'b0;
            dither <= 1'b1;
            depth <= 8'd157;
            forced_band <= '0;
            pump_table <= PUMP_TABLE_RESET;
            fractional_table <= FRACTIONAL_TABLE_RESET;
        end else if (write_enable) begin
            case (address)
                CONTROL: begin
                    force_band <= write_data[1];
                    monitor_enable <= write_data[2];
                end
                P_REGISTER: if (p_valid) p <= write_data[3:0];
                S_REGISTER: if (s_valid) s <= write_data[1:0];
                BAND: forced_band <= write_data[3:0];
                FRACTION_LOW, FRACTION_MIDDLE, FRACTION_HIGH:
                    if (fraction_valid) fraction <= fraction_written;
                MODE: if (mode_valid) {dither, spread, fractional} <= write_data[2:0];
                DEPTH: if (depth_valid) depth <= write_data;
                default: begin
                    if (address >= TABLE_FIRST && address <= TABLE_LAST)
                        pump_table[8 * table_index +: 8] <= write_data;
                    if (address >= FRACTIONAL_FIRST && address <= FRACTIONAL_LAST)
                        fractional_table[8 * fractional_index +: 8] <= write_data;
                end
            endcase
        end
    end

    // Sticky status bits. A new event wins over a write of 1 on the same edge.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            sticky_lol <= 1'b0;
            sticky_lor <= 1'b0;
            sticky_mon <= 1'b0;
            sticky_error <= 1'b0;
        end else begin
            sticky_lol <= lol_event || (sticky_lol && !(status_write && write_data[1]));
            sticky_lor <= lost || (sticky_lor && !(status_write && write_data[2]));
            sticky_mon <= mon_event || (sticky_mon && !(status_write && write_data[3]));
            sticky_error <= refused || (sticky_error && !(status_write && write_data[5]));
        end
    end

    // Count shadow. Both count addresses read it, so two byte reads always belong to one window.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            count_shadow <= '0;
        else if (capture)
            count_shadow <= mon_count;
    end

    // read mux
    always_comb begin
        read_data = '0;
        case (address)
            CONTROL: read_data = {5'd0, monitor_enable, force_band, 1'b0};
            P_REGISTER: read_data = {4'd0, p};
            S_REGISTER: read_data = {6'd0, s};
            BAND: read_data = {4'd0, band};
            STATUS: read_data = {2'd0, sticky_error, cal_fail, sticky_mon, sticky_lor, sticky_lol, lock};
            COUNT_LOW: read_data = count_shadow[7:0];
            COUNT_HIGH: read_data = {5'd0, count_shadow[10:8]};
            FRACTION_LOW: read_data = fraction[7:0];
            FRACTION_MIDDLE: read_data = fraction[15:8];
            FRACTION_HIGH: read_data = fraction[23:16];
            MODE: read_data = {5'd0, dither, spread, fractional};
            DEPTH: read_data = depth;
            SEQUENCER: read_data = {5'd0, state};
            default: begin
                if (address >= TABLE_FIRST && address <= TABLE_LAST)
                    read_data = pump_table[8 * table_index +: 8];
                if (address >= FRACTIONAL_FIRST && address <= FRACTIONAL_LAST)
                    read_data = fractional_table[8 * fractional_index +: 8];
            end
        endcase
    end

endmodule
