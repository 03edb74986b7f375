// hanzet_acc as it was before its next-state path was shortened, renamed to
// hanzet_acc_previous. it is kept only as the reference of the equivalence test.

module hanzet_acc_previous (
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

    output logic [7:0] use_k,
    output logic [7:0] use_b,
    output logic [8:0] use_m
);

    localparam logic [7:0] START_POSITION = 8'd32;
    localparam logic [3:0] START_CYC = 4'd1;
    localparam logic [7:0] K_MIN = 8'd64;
    localparam logic [7:0] K_MAX = 8'd205;

    logic       running;
    logic [7:0] held_k;
    logic [7:0] held_b;
    logic [8:0] held_m;
    logic [7:0] position;
    logic [7:0] residue;

    // word in use
    assign use_k = running ? held_k : idle_k;
    assign use_b = running ? held_b : idle_b;
    assign use_m = running ? held_m : idle_m;

    // word check
    logic [7:0] shortest;
    logic       word_bad;
    logic       accept;

    assign shortest = 8'd56 + {3'b000, nsel, 3'b000};
    assign word_bad = (k < K_MIN) || (k > K_MAX) || (m == 9'd0) || (m > 9'd256)
                      || ({1'b0, b} >= m) || (k < shortest);
    assign accept = we && !word_bad;

    // modulus correction
    logic [8:0] sum;
    logic       carry;
    logic [7:0] residue_next;
    logic [7:0] position_next;
    logic [3:0] cyc_next;

    assign sum = {1'b0, residue} + {1'b0, use_b};
    assign carry = sum >= use_m;
    assign residue_next = carry ? 8'(sum - use_m) : sum[7:0];
    assign position_next = position + use_k + {7'd0, carry};

    // cyc is (position - 8) div 16, so it borrows one when bit 3 is clear
    assign cyc_next = position_next[7:4] - {3'b000, ~position_next[3]};

    // en is released while clk is stopped, and the first clk edge comes
    // several ring cycles later, so no release synchroniser is needed here
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            running <= 1'b0;
            held_k <= '0;
            held_b <= '0;
            held_m <= '0;
            position <= START_POSITION;
            residue <= '0;
            cyc <= START_CYC;
            word_error <= 1'b0;
        end else begin
            running <= 1'b1;
            position <= position_next;
            cyc <= cyc_next;

            if (accept) begin
                held_k <= k;
                held_b <= b;
                held_m <= m;
            end else begin
                held_k <= use_k;
                held_b <= use_b;
                held_m <= use_m;
            end

            if (accept && m != use_m)
                residue <= '0;
            else
                residue <= residue_next;

            if (we && word_bad)
                word_error <= 1'b1;
        end
    end

    assign sel = position[3:0];

endmodule
