`timescale 1ns / 1ps

// hanzet_watch with the ref-domain synchroniser of the top. The divider runs
// at +ratio times the reference with a phase jitter of +jitter ps drawn from
// +seed; the reference stops after +cycles of its cycles. Printed:
//   sample N C   the ref domain's decoded count C and the true count N at that edge
//   lost T F     ref_lost rose at time T, F divider edges after the last beat seen
module hanzet_watch_tb;

    localparam int BITS = 12;

    real    ratio = 1.0;
    real    jitter = 0.0;
    integer seed = 1;
    integer cycles = 2000;

    logic            ref_clk = 1'b0;
    logic            fb = 1'b0;
    logic            rst_n = 1'b1;
    logic [1:0]      beat = '0;
    logic            seen = 1'b0;
    logic [BITS-1:0] count_gray;
    logic            ref_lost;
    logic [BITS-1:0] count_seen;

    hanzet_watch #(.COUNT_BITS(BITS)) dut (
        .fb(fb),
        .rst_n(rst_n),
        .ref_beat(beat[1]),
        .ref_lost_seen(seen),
        .count_gray(count_gray),
        .ref_lost(ref_lost)
    );

    hanzet_sync #(.WIDTH(BITS)) crossing (.clk(ref_clk), .rst_n(rst_n), .d(count_gray), .q(count_seen));

    function automatic integer decode(input logic [BITS-1:0] gray);
        logic [BITS-1:0] value;
        value[BITS-1] = gray[BITS-1];
        for (int index = BITS - 2; index >= 0; index--)
            value[index] = value[index+1] ^ gray[index];
        return value;
    endfunction

    integer fb_edges = 0;
    integer quiet_edges = 0;
    logic   ref_running = 1'b1;

    initial begin
        void'($value$plusargs("ratio=%f", ratio));
        void'($value$plusargs("jitter=%f", jitter));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        #1 rst_n = 1'b0;
        #5 rst_n = 1'b1;
        repeat (cycles) begin
            #1.25 ref_clk = 1'b1;
            #1.25 ref_clk = 1'b0;
        end
        ref_running = 1'b0;
        $display("stop %0.3f", $realtime);
        #200;
        $display("done %0.3f", $realtime);
        $finish;
    end

    // divider with a random phase wander, so edges meet the reference's at every phase
    initial begin
        #7;
        forever begin
            #(1.25 / ratio + $dist_uniform(seed, -1000, 1000) * jitter / 2.0e6) fb = 1'b1;
            fb_edges++;
            #(1.25 / ratio) fb = 1'b0;
        end
    end

    always @(posedge ref_clk) begin
        if (rst_n) begin
            beat <= beat + 1'b1;
            seen <= ref_lost;
            #0.01 $display("sample %0d %0d", fb_edges, decode(count_seen));
        end
    end

    always @(posedge fb) begin
        #0.01;
        if (dut.activity)
            quiet_edges = 0;
        else
            quiet_edges++;
    end

    always @(posedge ref_lost) $display("lost %0.3f %0d", $realtime, quiet_edges);

endmodule
