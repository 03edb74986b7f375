module hanzet_regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        we,
    input  logic [2:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,

    output logic        enable,
    output logic        out_request,
    output logic        band_override,
    output logic [2:0]  band_value,
    output logic        trim_override,
    output logic [3:0]  trim_value,
    output logic [1:0]  nsel,

    output logic [7:0]  word_k,
    output logic [7:0]  word_b,
    output logic [8:0]  word_m,
    output logic        word_fits,

    input  logic        locked,
    input  logic        cal_done,
    input  logic        cal_fail,
    input  logic        lost_lock_event,
    input  logic        start_error_event,
    input  logic        ref_lost,
    input  logic [2:0]  band_in_use,
    input  logic [3:0]  trim_in_use,
    input  logic [15:0] kvco,
    input  logic        out_off,
    input  logic        seq_held,
    output logic        restart_request,
    output logic        n_busy,

    output logic        close_request,
    input  logic        close_ack,
    input  logic        copy_request,
    input  logic [7:0]  copy_k,
    input  logic [7:0]  copy_b,
    input  logic [8:0]  copy_m,
    output logic        copy_ack,
    input  logic        copy_active,
    input  logic        port_error,
    output logic        port_error_ack
);

    localparam logic [2:0] CTRL = 3'd0;
    localparam logic [2:0] BAND = 3'd1;
    localparam logic [2:0] TRIM = 3'd2;
    localparam logic [2:0] WORD_K = 3'd3;
    localparam logic [2:0] WORD_B = 3'd4;
    localparam logic [2:0] WORD_M = 3'd5;
    localparam logic [2:0] STATUS = 3'd6;
    localparam logic [2:0] KVCO = 3'd7;

    function automatic logic legal(input logic [7:0] k, input logic [7:0] b, input logic [8:0] m,
                                   input logic [1:0] select);
        logic [7:0] shortest;
        shortest = 8'd56 + {3'b000, select, 3'b000};
        return k >= 8'd64 && k <= 8'd205 && m != 9'd0 && m <= 9'd256 && {1'b0, b} < m && k >= shortest;
    endfunction

    // N handshake
    typedef enum logic [1:0] {
        N_IDLE,
        N_CLOSING,
        N_CHECK,
        N_APPLY
    } n_state_t;

    n_state_t   n_state;
    logic [1:0] n_target;

    logic       lost_lock;
    logic       word_error;
    logic       refused;
    logic       port_error_seen;

    logic       copy_pending;
    logic       copy_arrives;

    assign copy_arrives = copy_request != copy_ack;
    // a stop that a lost reference forced leaves the out domain's flag set
    // until the output runs again, so it counts only while the output runs
    assign copy_pending = copy_arrives || (copy_active && !out_off);
    assign word_fits = legal(word_k, word_b, word_m, nsel);
    assign n_busy = n_state != N_IDLE;
    assign close_request = n_state != N_IDLE;
    assign restart_request = n_state == N_APPLY;
    assign port_error_ack = port_error_seen;

    // register writes
    logic [3:0]  write_n;
    logic        write_ctrl;
    logic        n_refused;
    logic        n_change;
    logic        word_closed;
    logic        word_refused;
    logic        value_refused;

    assign write_n = wdata[7:4];
    assign write_ctrl = we && addr == CTRL;
    assign n_change = write_ctrl && write_n != {2'b00, n_target} + 4'd7;
    assign n_refused = n_change && (write_n < 4'd7 || write_n > 4'd9 || n_busy);

    // the idle word is written only while the output is stopped and nothing
    // is in flight from the out port, so the copy-back cannot overtake it
    assign word_closed = !out_off || copy_pending || n_busy;

    logic high_bits;
    logic k_bad;
    logic b_bad;
    logic m_bad;

    assign k_bad = !legal(wdata[7:0], word_b, word_m, nsel);
    assign b_bad = !legal(word_k, wdata[7:0], word_m, nsel);
    assign m_bad = !legal(word_k, word_b, wdata[8:0], nsel);

    assign high_bits = addr == BAND ? wdata[15:3] != '0
                     : addr == TRIM ? wdata[15:4] != '0
                     : addr == WORD_M ? wdata[15:9] != '0
                     : wdata[15:8] != '0;

    always_comb begin
        word_refused = 1'b0;
        value_refused = 1'b0;
        if (we) begin
            case (addr)
                BAND, TRIM: value_refused = high_bits;
                WORD_K: word_refused = word_closed || high_bits || k_bad;
                WORD_B: word_refused = word_closed || high_bits || b_bad;
                WORD_M: word_refused = word_closed || high_bits || m_bad;
                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            out_request <= 1'b0;
            band_override <= 1'b0;
            trim_override <= 1'b0;
            band_value <= '0;
            trim_value <= '0;
            nsel <= 2'd1;
            n_target <= 2'd1;
            n_state <= N_IDLE;
            word_k <= 8'd128;
            word_b <= '0;
            word_m <= 9'd1;
            copy_ack <= 1'b0;
            port_error_seen <= 1'b0;
            lost_lock <= 1'b0;
            word_error <= 1'b0;
            refused <= 1'b0;
        end else begin
            // control fields
            if (write_ctrl) begin
                enable <= wdata[0];
                out_request <= wdata[1];
                band_override <= wdata[2];
                trim_override <= wdata[3];
            end
            if (we && addr == BAND && !value_refused)
                band_value <= wdata[2:0];
            if (we && addr == TRIM && !value_refused)
                trim_value <= wdata[3:0];

            // idle word, and the copy of each word the out port takes
            if (copy_arrives) begin
                word_k <= copy_k;
                word_b <= copy_b;
                word_m <= copy_m;
                copy_ack <= copy_request;
            end else if (we && !word_refused) begin
                case (addr)
                    WORD_K: word_k <= wdata[7:0];
                    WORD_B: word_b <= wdata[7:0];
                    WORD_M: word_m <= wdata[8:0];
                    default: ;
                endcase
            end

            // a change of N closes the out port, waits for the copy in
            // flight, checks the word against 8N, and is applied only once
            // the sequencer has stopped the output
            case (n_state)
                N_IDLE:
                    if (n_change && !n_refused) begin
                        n_target <= 2'(write_n - 4'd7);
                        n_state <= N_CLOSING;
                    end
                N_CLOSING:
                    if (close_ack || (out_off && !copy_arrives))
                        n_state <= N_CHECK;
                N_CHECK:
                    if (legal(word_k, word_b, word_m, n_target)) begin
                        n_state <= N_APPLY;
                    end else begin
                        n_target <= nsel;
                        n_state <= N_IDLE;
                    end
                N_APPLY:
                    if (seq_held) begin
                        nsel <= n_target;
                        n_state <= N_IDLE;
                    end
                default:
                    n_state <= N_IDLE;
            endcase

            // status
            port_error_seen <= port_error;
            if (lost_lock_event)
                lost_lock <= 1'b1;
            else if (we && addr == STATUS && wdata[1])
                lost_lock <= 1'b0;

            if ((port_error && !port_error_seen) || start_error_event || word_refused
                || (n_state == N_CHECK && !legal(word_k, word_b, word_m, n_target)))
                word_error <= 1'b1;
            else if (we && addr == STATUS && wdata[5])
                word_error <= 1'b0;

            if (n_refused || word_refused || value_refused
                || (n_state == N_CHECK && !legal(word_k, word_b, word_m, n_target)))
                refused <= 1'b1;
            else if (we && addr == STATUS && wdata[7])
                refused <= 1'b0;
        end
    end

    // reads
    always_comb begin
        case (addr)
            CTRL: rdata = {8'd0, {2'b00, nsel} + 4'd7, trim_override, band_override, out_request, enable};
            BAND: rdata = {5'd0, band_value, 5'd0, band_in_use};
            TRIM: rdata = {4'd0, trim_value, 4'd0, trim_in_use};
            WORD_K: rdata = {8'd0, word_k};
            WORD_B: rdata = {8'd0, word_b};
            WORD_M: rdata = {7'd0, word_m};
            STATUS: rdata = {6'd0, n_busy, !out_off, refused, copy_pending, word_error, ref_lost,
                             cal_fail, cal_done, lost_lock, locked};
            KVCO: rdata = kvco;
            default: rdata = '0;
        endcase
    end

endmodule
