module hanzet_port (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable_out,

    input  logic       stop_request,
    input  logic       close_request,
    input  logic       ref_lost,
    input  logic       copy_ack,
    input  logic       error_ack,

    input  logic       word_we,
    output logic       acc_we,
    input  logic       acc_word_error,
    input  logic       acc_word_refused,
    input  logic [7:0] use_k,
    input  logic [7:0] use_b,
    input  logic [8:0] use_m,

    output logic       halted,
    output logic       close_ack,
    output logic       copy_request,
    output logic [7:0] copy_k,
    output logic [7:0] copy_b,
    output logic [8:0] copy_m,
    output logic       copy_active,
    output logic       copy_unsent,
    output logic       port_error
);

    // requests from the ref and fb domains, cleared while the output is
    // stopped so that a restart never sees what the last run left in them.
    // enable_out changes only while clk is stopped.
    logic run_rst_n;
    logic stopping;
    logic closing;
    logic lost;

    assign run_rst_n = rst_n && enable_out;

    hanzet_sync #(.WIDTH(3)) run_sync (
        .clk(clk),
        .rst_n(run_rst_n),
        .d({stop_request, close_request, ref_lost}),
        .q({stopping, closing, lost})
    );

    // acknowledges from the ref domain, kept through a stop
    logic ack_seen;
    logic error_ack_seen;

    hanzet_sync #(.WIDTH(2)) ack_sync (
        .clk(clk),
        .rst_n(rst_n),
        .d({copy_ack, error_ack}),
        .q({ack_seen, error_ack_seen})
    );

    // the port refuses words from the edge after a close or a stop is seen
    logic port_open;
    logic started;
    logic error_last;

    assign port_open = !(stopping || closing || lost);
    assign acc_we = word_we && port_open;

    // copy-back, a toggle handshake whose data stay still until it is
    // acknowledged. Every word the port takes, and the start word, is copied;
    // a word taken while a copy is in flight waits as dirty.
    logic dirty;
    logic busy;
    logic launch;
    logic dirty_next;
    logic request_next;
    logic idle_next;

    assign busy = copy_request != ack_seen;
    assign launch = dirty && !busy;
    assign dirty_next = acc_we || (run_rst_n && !started) || (dirty && !launch);
    assign request_next = copy_request ^ launch;
    assign idle_next = !dirty_next && request_next == ack_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dirty <= 1'b0;
            copy_request <= 1'b0;
            copy_k <= '0;
            copy_b <= '0;
            copy_m <= '0;
            copy_active <= 1'b0;
            copy_unsent <= 1'b0;
        end else begin
            dirty <= dirty_next;
            copy_request <= request_next;
            if (launch) begin
                copy_k <= use_k;
                copy_b <= use_b;
                copy_m <= use_m;
            end
            copy_active <= !idle_next;
            copy_unsent <= dirty_next;
        end
    end

    // a stop waits for the copies, so the ref domain holds the word in use
    // once the output is off; a lost reference cannot acknowledge, so it
    // stops the output at once
    always_ff @(posedge clk or negedge run_rst_n) begin
        if (!run_rst_n) begin
            started <= 1'b0;
            halted <= 1'b0;
            close_ack <= 1'b0;
            error_last <= 1'b0;
        end else begin
            started <= 1'b1;
            halted <= halted || (stopping && idle_next) || lost;
            close_ack <= closing && idle_next;
            error_last <= acc_word_error;
        end
    end

    // word errors, held until the ref domain acknowledges; one that comes
    // during the acknowledge waits for the next round
    logic error_event;
    logic error_waiting;
    logic raise;

    assign error_event = (word_we && !port_open) || (acc_word_error && !error_last) || acc_word_refused;
    assign raise = (error_event || error_waiting) && !error_ack_seen && !port_error;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            port_error <= 1'b0;
            error_waiting <= 1'b0;
        end else begin
            port_error <= port_error ? !error_ack_seen : raise;
            error_waiting <= (error_waiting || error_event) && !raise;
        end
    end

endmodule
