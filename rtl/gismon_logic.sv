`timescale 1ps/1fs

// Control logic top: reset synchronisers, the reference-domain counters and the crossings
// between the ref_clk and fb_clk domains, with the sequencer, lock detector, monitor and
// registers on ref_clk. Loss of reference acts on hold, clear, lock and lor without ref_clk.
// In fractional mode or with spread spectrum, p and s come from the fb domain's modulator, and
// frac tells the analog and the pump table that the modulator runs.
module gismon_logic (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       rst_n,
    input  logic [4:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic [3:0] band,
    output logic [3:0] code,
    output logic [3:0] p,
    output logic [1:0] s,
    output logic       hold,
    output logic       clear,
    output logic       lock,
    output logic       lol,
    output logic       lor,
    output logic       mon_flag,
    output logic       cal_fail,
    output logic       frac
);

    logic        rst_ref_n;
    logic        rst_fb_n;
    logic        lost;
    logic        lost_ref_n;
    logic        lost_ref;
    logic        ref_clear_n;
    logic        ack;

    logic [11:0] ref_count;
    logic [11:0] ref_next;
    logic [3:0]  ref_gray;
    logic [11:0] fb_gray;
    logic [11:0] fb_gray_ref;
    logic [11:0] fb_count;
    logic [11:0] slip;

    logic [2:0]  seq_state;
    logic        acquire_entry;
    logic        enter_locked;
    logic        seq_hold;
    logic        seq_clear;
    logic        lock_flag;
    logic        lol_event;
    logic        mon_event;
    logic [10:0] mon_count;
    logic        restart;
    logic        force_band;
    logic        monitor_enable;
    logic [3:0]  forced_band;
    logic [63:0] pump_table;
    logic [63:0] fractional_table;
    logic        tracking;

    logic [3:0]  p_register;
    logic [1:0]  s_register;
    logic [23:0] fraction;
    logic        fractional;
    logic        spread;
    logic        dither;
    logic [7:0]  depth;
    logic        word_request;
    logic        word_acknowledge;
    logic [29:0] word;
    logic [9:0]  step;
    logic        word_spread;
    logic        word_dither;
    logic        word_modulating;
    logic        word_renew;
    logic        search;
    logic [3:0]  p_modulated;
    logic [1:0]  s_modulated;
    logic        modulating;

    // resets
    reset_sync ref_reset (.clk(ref_clk), .async_reset_n(rst_n), .sync_reset_n(rst_ref_n));
    reset_sync fb_reset (.clk(fb_clk), .async_reset_n(rst_n), .sync_reset_n(rst_fb_n));

    // The fb domain's lost flag clears the lock detector and monitor at once and lets them go on a
    // reference edge. This synchroniser has no rst_n of its own, but it fills with ones on the same
    // two reference edges that release rst_ref_n, so it is known before anything reads it.
    reset_sync lost_reset (.clk(ref_clk), .async_reset_n(!lost), .sync_reset_n(lost_ref_n));
    assign lost_ref = !lost_ref_n;
    assign ref_clear_n = rst_ref_n && lost_ref_n;

    // acknowledge, taken only on a real reference edge
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
            ack <= 1'b0;
        else
            ack <= lost_ref;
    end

    // reference edge counter
    assign ref_next = ref_count + 12'd1;

    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n) begin
            ref_count <= '0;
            ref_gray <= '0;
        end else begin
            ref_count <= ref_next;
            ref_gray <= ref_next[3:0] ^ (ref_next[3:0] >> 1);
        end
    end

    // fb domain
    fb_domain feedback (
        .fb_clk(fb_clk), .reset_n(rst_fb_n), .ref_gray(ref_gray), .ack(ack),
        .fb_gray(fb_gray), .lost(lost)
    );

    // fb count into the ref domain
    sync_bits #(.WIDTH(12)) fb_sync (
        .clk(ref_clk), .reset_n(rst_ref_n), .in(fb_gray), .out(fb_gray_ref)
    );

    function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
        logic [11:0] binary;
        binary[11] = gray[11];
        for (int i = 10; i >= 0; i--)
            binary[i] = binary[i + 1] ^ gray[i];
        return binary;
    endfunction

    assign fb_count = gray_to_binary(fb_gray_ref);

    assign slip = ref_count - fb_count;

    // control
    sequencer control (
        .clk(ref_clk), .reset_n(rst_ref_n), .restart(restart), .lost(lost_ref),
        .force_band(force_band), .forced_band(forced_band), .fb_count(fb_count), .slip(slip),
        .lock(lock_flag), .state(seq_state), .band(band), .acquire_entry(acquire_entry),
        .enter_locked(enter_locked), .hold(seq_hold), .clear(seq_clear), .cal_fail(cal_fail)
    );

    assign tracking = (seq_state == 3'd2) || (seq_state == 3'd3);

    lock_detect detector (
        .clk(ref_clk), .reset_n(ref_clear_n), .clear(restart || !tracking),
        .start(acquire_entry), .difference(slip[7:0]), .lock(lock_flag), .lol(lol),
        .lol_event(lol_event)
    );

    monitor frequency_monitor (
        .clk(ref_clk), .reset_n(ref_clear_n), .count_reset_n(rst_ref_n),
        .enable(monitor_enable), .restart(restart), .enter_locked(enter_locked),
        .locked(seq_state == 3'd3), .fb_count(fb_count), .flag(mon_flag),
        .flag_event(mon_event), .last_count(mon_count)
    );

    registers bus (
        .clk(ref_clk), .reset_n(rst_ref_n), .address(reg_addr), .write_data(reg_wdata),
        .write_enable(reg_we), .read_data(reg_rdata), .lock(lock_flag), .lol_event(lol_event),
        .lost(lost_ref), .mon_event(mon_event), .cal_fail(cal_fail), .state(seq_state),
        .band(band), .mon_count(mon_count), .p(p_register), .s(s_register),
        .fraction(fraction), .fractional(fractional), .spread(spread), .dither(dither),
        .depth(depth), .force_band(force_band), .monitor_enable(monitor_enable),
        .forced_band(forced_band), .pump_table(pump_table),
        .fractional_table(fractional_table), .restart(restart)
    );

    // word into the fb domain
    word_sender sender (
        .clk(ref_clk), .reset_n(rst_ref_n), .p(p_register), .s(s_register),
        .fraction(fraction), .fractional(fractional), .spread(spread), .dither(dither),
        .depth(depth), .acknowledge(word_acknowledge), .request(word_request), .word(word),
        .step(step), .spread_out(word_spread), .dither_out(word_dither),
        .modulating(word_modulating), .renew(word_renew)
    );

    // SETTLE and SEARCH, from a flop so that the level crosses clean
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
            search <= 1'b1;
        else
            search <= !seq_state[2] && !seq_state[1];
    end

    fractional modulation (
        .fb_clk(fb_clk), .reset_n(rst_fb_n), .request(word_request), .word_in(word),
        .step_in(step), .spread_in(word_spread), .dither_in(word_dither),
        .modulating_in(word_modulating), .renew_in(word_renew), .search(search),
        .acknowledge(word_acknowledge),
        .p(p_modulated), .s(s_modulated), .modulating(modulating)
    );

    // The modulating flag from a flop, so that a mode write from fractional to spread alone
    // leaves no glitch on the detector's stretch. The pump table is chosen by the same flop, so
    // code and frac change on the same edge.
    always_ff @(posedge ref_clk or negedge rst_ref_n) begin
        if (!rst_ref_n)
            frac <= 1'b0;
        else
            frac <= fractional || spread;
    end

    // outputs
    assign code = frac ? fractional_table[4 * band +: 4] : pump_table[4 * band +: 4];
    assign p = modulating ? p_modulated : p_register;
    assign s = modulating ? s_modulated : s_register;
    assign lock = lock_flag && !lost;
    assign lor = lost;
    assign hold = seq_hold || lost;
    assign clear = seq_clear || lost;

endmodule
