module hanzet_seq #(
    parameter int COUNT_BITS = 12,

    // band search at the middle preset
    parameter int SEARCH_WAIT = 16,
    parameter int SEARCH_WINDOW = 64,

    // Kvco counts, each after the preset has settled
    parameter int PRESET_WAIT = 120,
    parameter int KVCO_WINDOW = 600,
    parameter int KVCO_FLOOR = 32,

    // preset levels and the control window, in mV
    parameter int PRESET_LOW_MV = 210,
    parameter int PRESET_MID_MV = 350,
    parameter int PRESET_HIGH_MV = 490,
    parameter int WINDOW_LOW_MV = 150,
    parameter int WINDOW_HIGH_MV = 550,
    parameter int ROOM_BELOW_MV = 20,
    parameter int ROOM_ABOVE_MV = 20,

    // upper edge of each trim code as a KVCO difference, in sixteenths of a count
    parameter logic [15*16-1:0] TRIM_EDGES = {
        16'd673, 16'd744, 16'd831, 16'd933, 16'd1035, 16'd1144, 16'd1279, 16'd1430,
        16'd1582, 16'd1749, 16'd1955, 16'd2199, 16'd2445, 16'd2703, 16'd3022
    },

    // lock detection
    parameter int LOCK_WINDOW = 128,
    parameter int LOCK_WINDOWS = 4,
    parameter int LOCK_TOLERANCE = 1,
    parameter int LOSS_WINDOWS = 2,
    parameter int LOSS_TOLERANCE = 2,

    parameter int STOP_TIMEOUT = 128
) (
    input  logic                  clk,
    input  logic                  rst_n,

    input  logic                  enable,
    input  logic                  out_request,
    input  logic                  band_override,
    input  logic [2:0]            band_value,
    input  logic                  trim_override,
    input  logic [3:0]            trim_value,
    input  logic                  word_fits,
    input  logic                  copy_unsent,
    input  logic                  restart_request,
    input  logic                  n_busy,

    input  logic [COUNT_BITS-1:0] count_gray,
    input  logic                  ref_lost,
    input  logic                  halted,

    output logic                  bias_en,
    output logic                  pfd_en,
    output logic [2:0]            band,
    output logic [3:0]            trim,
    output logic [1:0]            preset,
    output logic                  enable_out,
    output logic                  stop_request,

    output logic                  locked,
    output logic                  cal_done,
    output logic                  cal_fail,
    output logic [15:0]           kvco,
    output logic                  lost_lock_event,
    output logic                  start_error_event,
    output logic                  out_off,
    output logic                  seq_held
);

    localparam logic [1:0] RELEASED = 2'd0;
    localparam logic [1:0] LOW = 2'd1;
    localparam logic [1:0] MID = 2'd2;
    localparam logic [1:0] HIGH = 2'd3;

    localparam int SPAN_MV = PRESET_HIGH_MV - PRESET_LOW_MV;
    localparam int FLOOR_MV = WINDOW_LOW_MV + ROOM_BELOW_MV - PRESET_LOW_MV;
    localparam int CEILING_MV = WINDOW_HIGH_MV - ROOM_ABOVE_MV - PRESET_LOW_MV;
    localparam int LOW_MID_MV = PRESET_MID_MV - PRESET_LOW_MV;
    localparam int LOW_HIGH_MV = PRESET_MID_MV + PRESET_HIGH_MV - 2 * PRESET_LOW_MV;

    typedef enum logic [3:0] {
        S_OFF,
        S_START,
        S_SEARCH,
        S_LOW,
        S_HIGH,
        S_DECIDE,
        S_PRESET,
        S_TRACK,
        S_FAIL,
        S_STOP,
        S_HOLD,
        S_WAIT_REF
    } state_t;

    typedef enum logic [1:0] {
        O_OFF,
        O_RUN,
        O_STOP
    } out_state_t;

    // a count must not wrap with the divider at twice the reference
    if (2 * KVCO_WINDOW >= 1 << COUNT_BITS || 2 * LOCK_WINDOW >= 1 << COUNT_BITS) begin : count_check
        $error("COUNT_BITS is too narrow for the count windows");
    end

    // divider count from its Gray code
    function automatic logic [COUNT_BITS-1:0] binary(input logic [COUNT_BITS-1:0] gray);
        logic [COUNT_BITS-1:0] value;
        value[COUNT_BITS-1] = gray[COUNT_BITS-1];
        for (int index = COUNT_BITS - 2; index >= 0; index--)
            value[index] = value[index+1] ^ gray[index];
        return value;
    endfunction

    state_t                state;
    state_t                after_stop;
    out_state_t            out_state;
    logic [15:0]           timer;
    logic                  counting;
    logic [COUNT_BITS-1:0] start_count;
    logic [COUNT_BITS-1:0] fb_count;
    logic [COUNT_BITS-1:0] window_count;
    logic                  window_end;
    logic [1:0]            search_bit;
    logic                  neighbour_tried;
    logic [COUNT_BITS-1:0] count_low;
    logic [COUNT_BITS-1:0] count_high;
    logic [7:0]            good_windows;
    logic [7:0]            bad_windows;
    logic [7:0]            stop_timer;

    logic        counts_here;
    logic [15:0] window_length;

    assign fb_count = binary(count_gray);
    assign counts_here = state == S_SEARCH || state == S_LOW || state == S_HIGH || state == S_TRACK;

    always_comb begin
        case (state)
            S_SEARCH: window_length = 16'(SEARCH_WINDOW - 1);
            S_TRACK: window_length = 16'(LOCK_WINDOW - 1);
            default: window_length = 16'(KVCO_WINDOW - 1);
        endcase
    end

    assign window_count = fb_count - start_count;
    assign window_end = counting && timer == '0;

    // lock voltage from the two counts, as x / d of the span above the low
    // preset; every test is multiplied out so that no divider is needed
    logic signed [31:0] offset;
    logic signed [31:0] difference;
    logic signed [31:0] scaled;
    logic               too_fast;
    logic               too_slow;
    logic               gain_low;
    logic [1:0]         nearest;

    assign offset = KVCO_WINDOW - $signed(32'(count_low));
    assign difference = $signed(32'(count_high)) - $signed(32'(count_low));
    assign scaled = offset * SPAN_MV;
    assign gain_low = difference < KVCO_FLOOR;
    assign too_fast = scaled < FLOOR_MV * difference;
    assign too_slow = scaled > CEILING_MV * difference;

    always_comb begin
        if (2 * scaled < LOW_MID_MV * difference)
            nearest = LOW;
        else if (2 * scaled < LOW_HIGH_MV * difference)
            nearest = MID;
        else
            nearest = HIGH;
    end

    // pump trim nearest the loop-gain target
    logic [3:0] trim_code;

    always_comb begin
        trim_code = '0;
        for (int code = 0; code < 15; code++)
            if (difference * 16 < $signed({16'd0, TRIM_EDGES[code*16 +: 16]}))
                trim_code = trim_code + 1'b1;
    end

    // lock windows
    logic [COUNT_BITS-1:0] lock_error;
    logic                  window_good;
    logic                  window_bad;

    assign lock_error = window_count >= COUNT_BITS'(LOCK_WINDOW) ? window_count - COUNT_BITS'(LOCK_WINDOW)
                                                                  : COUNT_BITS'(LOCK_WINDOW) - window_count;
    assign window_good = 32'(lock_error) <= LOCK_TOLERANCE;
    assign window_bad = 32'(lock_error) > LOSS_TOLERANCE;

    // output requests
    logic running;
    logic keep;
    logic wanted;
    logic interrupt;
    logic lock_lost;

    assign running = state != S_OFF && state != S_STOP && state != S_HOLD && state != S_WAIT_REF;
    // a change of N in progress holds a start back but stops nothing, since
    // it may yet be refused
    assign keep = state == S_TRACK && locked && out_request && !ref_lost;
    assign wanted = keep && !n_busy;
    assign lock_lost = state == S_TRACK && locked && window_end && window_bad
                       && 32'(bad_windows) == LOSS_WINDOWS - 1;
    assign lost_lock_event = lock_lost;
    assign interrupt = ref_lost || !enable || restart_request || lock_lost;
    assign out_off = out_state == O_OFF;
    assign seq_held = state == S_OFF || state == S_HOLD;
    assign kvco = 16'($unsigned(difference));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= S_OFF;
            after_stop <= S_OFF;
            timer <= '0;
            counting <= 1'b0;
            start_count <= '0;
            search_bit <= '0;
            neighbour_tried <= 1'b0;
            count_low <= '0;
            count_high <= '0;
            good_windows <= '0;
            bad_windows <= '0;
            bias_en <= 1'b0;
            pfd_en <= 1'b0;
            band <= '0;
            trim <= '0;
            preset <= MID;
            locked <= 1'b0;
            cal_done <= 1'b0;
            cal_fail <= 1'b0;
        end else begin
            if (timer != '0)
                timer <= timer - 1'b1;

            // a count starts where its wait ends
            if (counts_here && !counting && timer == '0) begin
                start_count <= fb_count;
                counting <= 1'b1;
                timer <= window_length;
            end

            if (running && interrupt) begin
                pfd_en <= pfd_en && !ref_lost;
                locked <= 1'b0;
                cal_done <= 1'b0;
                state <= S_STOP;
                if (ref_lost)
                    after_stop <= S_WAIT_REF;
                else if (!enable)
                    after_stop <= S_OFF;
                else if (restart_request)
                    after_stop <= S_HOLD;
                else
                    after_stop <= S_START;
            end else begin
                case (state)
                    S_OFF: begin
                        bias_en <= 1'b0;
                        pfd_en <= 1'b0;
                        preset <= MID;
                        // a stale ref_lost does not hold the start back, because
                        // the watchdog can clear it only once the ring runs
                        if (enable && !restart_request) begin
                            bias_en <= 1'b1;
                            state <= S_START;
                            timer <= 16'(PRESET_WAIT - 1);
                            counting <= 1'b0;
                        end
                    end

                    S_START: begin
                        pfd_en <= 1'b0;
                        preset <= MID;
                        cal_done <= 1'b0;
                        cal_fail <= 1'b0;
                        neighbour_tried <= band_override;
                        if (timer == '0) begin
                            if (band_override) begin
                                band <= band_value;
                                preset <= LOW;
                                state <= S_LOW;
                                timer <= 16'(PRESET_WAIT - 1);
                            end else begin
                                band <= 3'b100;
                                search_bit <= 2'd2;
                                state <= S_SEARCH;
                                timer <= 16'(SEARCH_WAIT - 1);
                            end
                        end
                    end

                    // keep each trial bit while the divided ring still beats the reference
                    S_SEARCH:
                        if (window_end) begin
                            counting <= 1'b0;
                            if (window_count <= COUNT_BITS'(SEARCH_WINDOW))
                                band[search_bit] <= 1'b0;
                            if (search_bit != 2'd0) begin
                                band[search_bit - 1'b1] <= 1'b1;
                                search_bit <= search_bit - 1'b1;
                                timer <= 16'(SEARCH_WAIT - 1);
                            end else begin
                                preset <= LOW;
                                state <= S_LOW;
                                timer <= 16'(PRESET_WAIT - 1);
                            end
                        end

                    S_LOW:
                        if (window_end) begin
                            count_low <= window_count;
                            counting <= 1'b0;
                            preset <= HIGH;
                            state <= S_HIGH;
                            timer <= 16'(PRESET_WAIT - 1);
                        end

                    S_HIGH:
                        if (window_end) begin
                            count_high <= window_count;
                            state <= S_DECIDE;
                        end

                    // a lock voltage too low means the band is too fast, so
                    // the next slower band (one code up) is tried once
                    S_DECIDE: begin
                        counting <= 1'b0;
                        timer <= 16'(PRESET_WAIT - 1);
                        if (gain_low) begin
                            state <= S_FAIL;
                        end else if (too_fast) begin
                            if (neighbour_tried || band == 3'd7) begin
                                state <= S_FAIL;
                            end else begin
                                band <= band + 1'b1;
                                neighbour_tried <= 1'b1;
                                preset <= LOW;
                                state <= S_LOW;
                            end
                        end else if (too_slow) begin
                            if (neighbour_tried || band == 3'd0) begin
                                state <= S_FAIL;
                            end else begin
                                band <= band - 1'b1;
                                neighbour_tried <= 1'b1;
                                preset <= LOW;
                                state <= S_LOW;
                            end
                        end else begin
                            trim <= trim_override ? trim_value : trim_code;
                            preset <= nearest;
                            state <= S_PRESET;
                        end
                    end

                    S_PRESET:
                        if (timer == '0) begin
                            preset <= RELEASED;
                            pfd_en <= 1'b1;
                            cal_done <= 1'b1;
                            good_windows <= '0;
                            bad_windows <= '0;
                            counting <= 1'b0;
                            state <= S_TRACK;
                        end

                    S_TRACK:
                        if (window_end) begin
                            start_count <= fb_count;
                            timer <= 16'(LOCK_WINDOW - 1);
                            good_windows <= window_good ? good_windows + {7'd0, !locked} : '0;
                            bad_windows <= window_bad ? bad_windows + {7'd0, bad_windows != '1} : '0;
                            if (window_good && 32'(good_windows) == LOCK_WINDOWS - 1)
                                locked <= 1'b1;
                        end

                    S_FAIL: begin
                        cal_fail <= 1'b1;
                        pfd_en <= 1'b0;
                        preset <= MID;
                    end

                    S_STOP:
                        if (out_off) begin
                            pfd_en <= 1'b0;
                            state <= after_stop;
                            timer <= 16'(PRESET_WAIT - 1);
                            counting <= 1'b0;
                            if (after_stop == S_START)
                                preset <= MID;
                        end

                    S_HOLD: begin
                        pfd_en <= 1'b0;
                        if (!restart_request) begin
                            if (enable)
                                state <= S_START;
                            else
                                state <= S_OFF;
                            timer <= 16'(PRESET_WAIT - 1);
                            counting <= 1'b0;
                        end
                    end

                    S_WAIT_REF: begin
                        pfd_en <= 1'b0;
                        if (!ref_lost) begin
                            state <= S_START;
                            timer <= 16'(PRESET_WAIT - 1);
                            counting <= 1'b0;
                        end
                    end

                    default:
                        state <= S_OFF;
                endcase
            end
        end
    end

    // output enable, started at a period boundary because the clock is
    // stopped, and stopped by the out domain at a rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            out_state <= O_OFF;
            enable_out <= 1'b0;
            stop_request <= 1'b0;
            stop_timer <= '0;
            start_error_event <= 1'b0;
        end else begin
            start_error_event <= 1'b0;
            case (out_state)
                O_OFF:
                    if (wanted && !halted) begin
                        start_error_event <= !word_fits || copy_unsent;
                        enable_out <= 1'b1;
                        out_state <= O_RUN;
                    end
                O_RUN:
                    if (!keep) begin
                        stop_request <= 1'b1;
                        stop_timer <= '0;
                        out_state <= O_STOP;
                    end
                O_STOP: begin
                    stop_timer <= stop_timer + 1'b1;
                    // the out clock may never have started, so a stop that
                    // is not acknowledged gives way after STOP_TIMEOUT cycles
                    if (halted || 32'(stop_timer) == STOP_TIMEOUT - 1) begin
                        enable_out <= 1'b0;
                        stop_request <= 1'b0;
                        out_state <= O_OFF;
                    end
                end
                default:
                    out_state <= O_OFF;
            endcase
        end
    end

endmodule
