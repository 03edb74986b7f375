module hanzet_acc (
    input  logic       clk,
    input  logic       en,
    input  logic [1:0] nsel,

    input  logic [7:0] k,
    input  logic [7:0] b,
    input  logic [8:0] m,
    input  logic       we,

    input  logic [7:0] idle_k,
    input  logic [7:0] idle_b,
    input  logic [8:0] idle_m,

    output logic [3:0] sel,
    output logic [3:0] cyc,
    output logic       word_error,
    output logic       word_refused,

    output logic [7:0] use_k,
    output logic [7:0] use_b,
    output logic [8:0] use_m
);

    localparam logic [7:0] K_MIN = 8'd64;
    localparam logic [7:0] K_MAX = 8'd205;

    // position 32 less 8, so sel 0 and cyc 1
    localparam logic [7:0] START_EARLY = 8'd24;

    function automatic logic refused(input logic [7:0] word_k, input logic [7:0] word_b,
                                     input logic [8:0] word_m, input logic [7:0] floor);
        return (word_k < K_MIN) || (word_k > K_MAX) || (word_m == 9'd0) || (word_m > 9'd256)
               || ({1'b0, word_b} >= word_m) || (word_k < floor);
    endfunction

    logic       running;
    logic [7:0] held_k;
    logic [7:0] held_b;
    logic [8:0] held_m;
    logic [7:0] held_long;
    logic [8:0] held_gap;
    logic [7:0] held_down;
    logic [7:0] residue;

    // word checks
    logic [7:0] shortest;
    logic       idle_bad;
    logic       word_bad;
    logic       accept;

    assign shortest = 8'd56 + {3'b000, nsel, 3'b000};
    assign idle_bad = refused(idle_k, idle_b, idle_m, shortest);
    assign word_bad = refused(k, b, m, shortest);
    assign accept = we && !word_bad;

    // a refused idle word gives way to 8N + 0/1, raised to the least K, so
    // that the tile still gets a clock on which to write a legal word
    logic [7:0] fallback_k;
    logic [7:0] start_k;
    logic [7:0] start_b;
    logic [8:0] start_m;

    always_comb begin
        case (nsel)
            2'd2: fallback_k = 8'd72;
            2'd3: fallback_k = 8'd80;
            default: fallback_k = K_MIN;
        endcase
    end

    assign start_k = idle_bad ? fallback_k : idle_k;
    assign start_b = idle_bad ? 8'd0 : idle_b;
    assign start_m = idle_bad ? 9'd1 : idle_m;

    // word in use
    assign use_k = running ? held_k : start_k;
    assign use_b = running ? held_b : start_b;
    assign use_m = running ? held_m : start_m;

    // selects between sums are written as and-or, not as muxes, because
    // synthesis turns a mux of two sums that share an operand into one adder
    // behind the mux and so puts a whole add after the select

    // terms of each word
    // long (K + 1), gap (M - B) and down (B - M modulo 256) are registered
    // with the word so that no add comes ahead of the carry. down has its own
    // register because synthesis folds a compare and a subtract of the same
    // operands into one ripple adder.
    logic [7:0] port_long;
    logic [8:0] port_gap;
    logic [7:0] port_down;
    logic [7:0] start_long;
    logic [8:0] start_gap;
    logic [7:0] start_down;
    logic [7:0] start_early;

    assign port_long = k + 8'd1;
    assign port_gap = m - {1'b0, b};
    assign port_down = b - m[7:0];

    assign start_long = ({8{idle_bad}} & (fallback_k + 8'd1)) | ({8{!idle_bad}} & (idle_k + 8'd1));
    assign start_gap = idle_bad ? 9'd1 : idle_m - {1'b0, idle_b};
    assign start_down = idle_bad ? 8'd255 : idle_b - idle_m[7:0];
    assign start_early = ({8{idle_bad}} & (fallback_k + START_EARLY)) | ({8{!idle_bad}} & (idle_k + START_EARLY));

    // held word
    logic       from_port;
    logic       from_start;
    logic       from_held;
    logic [7:0] long_next;
    logic [8:0] gap_next;
    logic [7:0] down_next;

    assign from_port = accept;
    assign from_start = !accept && !running;
    assign from_held = !accept && running;

    assign long_next = ({8{from_port}} & port_long) | ({8{from_start}} & start_long)
                       | ({8{from_held}} & held_long);
    assign gap_next = ({9{from_port}} & port_gap) | ({9{from_start}} & start_gap)
                      | ({9{from_held}} & held_gap);
    assign down_next = ({8{from_port}} & port_down) | ({8{from_start}} & start_down)
                       | ({8{from_held}} & held_down);

    // modulus correction
    logic       carry;
    logic [7:0] down;
    logic [7:0] up;
    logic [7:0] residue_next;

    assign carry = {1'b0, residue} >= held_gap;
    assign down = residue + held_down;
    assign up = residue + held_b;
    assign residue_next = ({8{carry}} & down) | ({8{!carry}} & up);

    // position, kept as position - 8 in {cyc, sel}
    // the first edge after en starts from position 32 with no residue and a
    // legal word, so it needs no carry
    logic [7:0] early;
    logic [7:0] early_step;
    logic [7:0] early_long;
    logic [7:0] early_next;

    assign early = {cyc, ~sel[3], sel[2:0]};
    assign early_step = early + held_k;
    assign early_long = early + held_long;
    assign early_next = ({8{running && carry}} & early_long) | ({8{running && !carry}} & early_step)
                        | ({8{!running}} & start_early);

    // en is released while clk is stopped, and the first clk edge comes
    // several ring cycles later, so no release synchroniser is needed here
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            running <= 1'b0;
            held_k <= '0;
            held_b <= '0;
            held_m <= '0;
            held_long <= '0;
            held_gap <= '0;
            held_down <= '0;
            residue <= '0;
            sel <= '0;
            cyc <= 4'd1;
            word_error <= 1'b0;
            word_refused <= 1'b0;
        end else begin
            running <= 1'b1;
            sel <= {~early_next[3], early_next[2:0]};
            cyc <= early_next[7:4];

            if (accept) begin
                held_k <= k;
                held_b <= b;
                held_m <= m;
            end else if (!running) begin
                held_k <= start_k;
                held_b <= start_b;
                held_m <= start_m;
            end
            held_long <= long_next;
            held_gap <= gap_next;
            held_down <= down_next;

            if (accept && m != use_m)
                residue <= '0;
            else if (!running)
                residue <= start_b;
            else
                residue <= residue_next;

            // word_error holds, so each refusal also pulses word_refused
            word_refused <= we && word_bad;
            if ((we && word_bad) || (!running && idle_bad))
                word_error <= 1'b1;
        end
    end

endmodule
