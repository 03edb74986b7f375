module hanzet_watch #(
    parameter int COUNT_BITS = 12,
    parameter int LOST_CYCLES = 8
) (
    input  logic                  fb,
    input  logic                  rst_n,

    input  logic                  ref_beat,
    input  logic                  ref_lost_seen,

    output logic [COUNT_BITS-1:0] count_gray,
    output logic                  ref_lost
);

    // divider cycles, Gray coded for the ref domain
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;

    assign count_next = count + 1'b1;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            count_gray <= '0;
        end else begin
            count <= count_next;
            count_gray <= count_next ^ (count_next >> 1);
        end
    end

    // reference watchdog
    // ref_beat changes every second reference cycle, so a divider running
    // up to twice the reference rate still sees it move every few cycles
    logic [1:0] beat_sync;
    logic       beat_last;
    logic [1:0] seen_sync;
    logic       activity;
    logic [$clog2(LOST_CYCLES + 1)-1:0] quiet;

    assign activity = beat_sync[1] ^ beat_last;

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            beat_sync <= '0;
            beat_last <= 1'b0;
            seen_sync <= '0;
            quiet <= '0;
            ref_lost <= 1'b0;
        end else begin
            beat_sync <= {beat_sync[0], ref_beat};
            beat_last <= beat_sync[1];
            seen_sync <= {seen_sync[0], ref_lost_seen};

            if (activity)
                quiet <= '0;
            else if (32'(quiet) < LOST_CYCLES)
                quiet <= quiet + 1'b1;

            // held until the ref domain has seen it, so the sequencer always
            // restarts after an outage however short
            if (!activity && 32'(quiet) == LOST_CYCLES - 1)
                ref_lost <= 1'b1;
            else if (activity && seen_sync[1])
                ref_lost <= 1'b0;
        end
    end

endmodule
