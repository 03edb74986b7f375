module hanzet_logic #(
    parameter int COUNT_BITS = 12,
    parameter int LOST_CYCLES = 8,
    parameter int SEARCH_WAIT = 16,
    parameter int SEARCH_WINDOW = 64,
    parameter int PRESET_WAIT = 120,
    parameter int KVCO_WINDOW = 600,
    parameter int KVCO_FLOOR = 32,
    parameter int PRESET_LOW_MV = 210,
    parameter int PRESET_MID_MV = 350,
    parameter int PRESET_HIGH_MV = 490,
    parameter int WINDOW_LOW_MV = 150,
    parameter int WINDOW_HIGH_MV = 550,
    parameter int ROOM_BELOW_MV = 20,
    parameter int ROOM_ABOVE_MV = 20,
    parameter logic [15*16-1:0] TRIM_EDGES = {
        16'd673, 16'd744, 16'd831, 16'd933, 16'd1035, 16'd1144, 16'd1279, 16'd1430,
        16'd1582, 16'd1749, 16'd1955, 16'd2199, 16'd2445, 16'd2703, 16'd3022
    },
    parameter int LOCK_WINDOW = 128,
    parameter int LOCK_WINDOWS = 4,
    parameter int LOCK_TOLERANCE = 1,
    parameter int LOSS_WINDOWS = 2,
    parameter int LOSS_TOLERANCE = 2,
    parameter int STOP_TIMEOUT = 128
) (
    input  logic        ref_clk,
    input  logic        fb,
    input  logic        clk,
    input  logic        rst_n,

    input  logic        we,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    input  logic [7:0]  tile_k,
    input  logic [7:0]  tile_b,
    input  logic [8:0]  tile_m,
    input  logic        tile_we,

    output logic        pfd_en,
    output logic        bias_en,
    output logic [2:0]  band,
    output logic [3:0]  trim,
    output logic [1:0]  preset,
    output logic [1:0]  nsel,
    output logic [3:0]  sel,
    output logic [3:0]  cyc,
    output logic        out_en,
    output logic        locked,
    output logic        ref_lost
);

    // resets, asserted at once and released on each domain's own clock
    logic ref_rst_n;
    logic fb_rst_n;

    hanzet_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .d(1'b1), .q(ref_rst_n));
    hanzet_sync fb_reset (.clk(fb), .rst_n(rst_n), .d(1'b1), .q(fb_rst_n));

    // reference activity for the watchdog
    logic [1:0] ref_beat;

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_beat <= '0;
        else
            ref_beat <= ref_beat + 1'b1;
    end

    // fb domain
    logic [COUNT_BITS-1:0] count_gray;
    logic                  ref_lost_seen;

    hanzet_watch #(
        .COUNT_BITS(COUNT_BITS),
        .LOST_CYCLES(LOST_CYCLES)
    ) watch (
        .fb(fb),
        .rst_n(fb_rst_n),
        .ref_beat(ref_beat[1]),
        .ref_lost_seen(ref_lost_seen),
        .count_gray(count_gray),
        .ref_lost(ref_lost)
    );

    // into the ref domain
    logic [COUNT_BITS-1:0] count_seen;
    logic                  lost_seen;
    logic                  halted;
    logic                  halted_seen;
    logic                  close_ack;
    logic                  close_ack_seen;
    logic                  copy_request;
    logic                  copy_request_seen;
    logic                  copy_active;
    logic                  copy_active_seen;
    logic                  copy_unsent;
    logic                  copy_unsent_seen;
    logic                  port_error;
    logic                  port_error_seen;

    hanzet_sync #(.WIDTH(COUNT_BITS)) count_sync (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .d(count_gray),
        .q(count_seen)
    );

    hanzet_sync #(.WIDTH(7)) status_sync (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .d({ref_lost, halted, close_ack, copy_request, copy_active, copy_unsent, port_error}),
        .q({lost_seen, halted_seen, close_ack_seen, copy_request_seen, copy_active_seen, copy_unsent_seen,
            port_error_seen})
    );

    always_ff @(posedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n)
            ref_lost_seen <= 1'b0;
        else
            ref_lost_seen <= lost_seen;
    end

    // ref domain
    logic        enable;
    logic        out_request;
    logic        band_override;
    logic [2:0]  band_value;
    logic        trim_override;
    logic [3:0]  trim_value;
    logic [7:0]  idle_k;
    logic [7:0]  idle_b;
    logic [8:0]  idle_m;
    logic        word_fits;
    logic        seq_locked;
    logic        cal_done;
    logic        cal_fail;
    logic        lost_lock_event;
    logic        start_error_event;
    logic [15:0] kvco;
    logic        out_off;
    logic        seq_held;
    logic        restart_request;
    logic        n_busy;
    logic        close_request;
    logic        copy_ack;
    logic        port_error_ack;
    logic [7:0]  copy_k;
    logic [7:0]  copy_b;
    logic [8:0]  copy_m;
    logic        seq_pfd_en;
    logic        enable_out;
    logic        stop_request;

    hanzet_regs regs (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .we(we),
        .addr(addr),
        .wdata(wdata),
        .rdata(rdata),
        .enable(enable),
        .out_request(out_request),
        .band_override(band_override),
        .band_value(band_value),
        .trim_override(trim_override),
        .trim_value(trim_value),
        .nsel(nsel),
        .word_k(idle_k),
        .word_b(idle_b),
        .word_m(idle_m),
        .word_fits(word_fits),
        .locked(seq_locked),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .lost_lock_event(lost_lock_event),
        .start_error_event(start_error_event),
        .ref_lost(lost_seen),
        .band_in_use(band),
        .trim_in_use(trim),
        .kvco(kvco),
        .out_off(out_off),
        .seq_held(seq_held),
        .restart_request(restart_request),
        .n_busy(n_busy),
        .close_request(close_request),
        .close_ack(close_ack_seen),
        .copy_request(copy_request_seen),
        .copy_k(copy_k),
        .copy_b(copy_b),
        .copy_m(copy_m),
        .copy_ack(copy_ack),
        .copy_active(copy_active_seen),
        .port_error(port_error_seen),
        .port_error_ack(port_error_ack)
    );

    hanzet_seq #(
        .COUNT_BITS(COUNT_BITS),
        .SEARCH_WAIT(SEARCH_WAIT),
        .SEARCH_WINDOW(SEARCH_WINDOW),
        .PRESET_WAIT(PRESET_WAIT),
        .KVCO_WINDOW(KVCO_WINDOW),
        .KVCO_FLOOR(KVCO_FLOOR),
        .PRESET_LOW_MV(PRESET_LOW_MV),
        .PRESET_MID_MV(PRESET_MID_MV),
        .PRESET_HIGH_MV(PRESET_HIGH_MV),
        .WINDOW_LOW_MV(WINDOW_LOW_MV),
        .WINDOW_HIGH_MV(WINDOW_HIGH_MV),
        .ROOM_BELOW_MV(ROOM_BELOW_MV),
        .ROOM_ABOVE_MV(ROOM_ABOVE_MV),
        .TRIM_EDGES(TRIM_EDGES),
        .LOCK_WINDOW(LOCK_WINDOW),
        .LOCK_WINDOWS(LOCK_WINDOWS),
        .LOCK_TOLERANCE(LOCK_TOLERANCE),
        .LOSS_WINDOWS(LOSS_WINDOWS),
        .LOSS_TOLERANCE(LOSS_TOLERANCE),
        .STOP_TIMEOUT(STOP_TIMEOUT)
    ) seq (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .enable(enable),
        .out_request(out_request),
        .band_override(band_override),
        .band_value(band_value),
        .trim_override(trim_override),
        .trim_value(trim_value),
        .word_fits(word_fits),
        .copy_unsent(copy_unsent_seen),
        .restart_request(restart_request),
        .n_busy(n_busy),
        .count_gray(count_seen),
        .ref_lost(lost_seen),
        .halted(halted_seen),
        .bias_en(bias_en),
        .pfd_en(seq_pfd_en),
        .band(band),
        .trim(trim),
        .preset(preset),
        .enable_out(enable_out),
        .stop_request(stop_request),
        .locked(seq_locked),
        .cal_done(cal_done),
        .cal_fail(cal_fail),
        .kvco(kvco),
        .lost_lock_event(lost_lock_event),
        .start_error_event(start_error_event),
        .out_off(out_off),
        .seq_held(seq_held)
    );

    // out domain
    logic       acc_we;
    logic       acc_word_error;
    logic       acc_word_refused;
    logic [7:0] use_k;
    logic [7:0] use_b;
    logic [8:0] use_m;

    hanzet_port port (
        .clk(clk),
        .rst_n(rst_n),
        .enable_out(enable_out),
        .stop_request(stop_request),
        .close_request(close_request),
        .ref_lost(ref_lost),
        .copy_ack(copy_ack),
        .error_ack(port_error_ack),
        .word_we(tile_we),
        .acc_we(acc_we),
        .acc_word_error(acc_word_error),
        .acc_word_refused(acc_word_refused),
        .use_k(use_k),
        .use_b(use_b),
        .use_m(use_m),
        .halted(halted),
        .close_ack(close_ack),
        .copy_request(copy_request),
        .copy_k(copy_k),
        .copy_b(copy_b),
        .copy_m(copy_m),
        .copy_active(copy_active),
        .copy_unsent(copy_unsent),
        .port_error(port_error)
    );

    hanzet_acc acc (
        .clk(clk),
        .en(out_en),
        .nsel(nsel),
        .k(tile_k),
        .b(tile_b),
        .m(tile_m),
        .we(acc_we),
        .idle_k(idle_k),
        .idle_b(idle_b),
        .idle_m(idle_m),
        .sel(sel),
        .cyc(cyc),
        .word_error(acc_word_error),
        .word_refused(acc_word_refused),
        .use_k(use_k),
        .use_b(use_b),
        .use_m(use_m)
    );

    // pins that must act without the reference clock
    assign out_en = enable_out && !halted;
    assign pfd_en = seq_pfd_en && !ref_lost;
    assign locked = seq_locked && !ref_lost;

endmodule
