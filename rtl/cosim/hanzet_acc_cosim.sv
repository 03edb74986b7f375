`timescale 1ps / 1ps

// the cosimulation bridge carries at most 32 bits a port, so the word program
// is read here from the file named by +program<path>, one "time_ps k b m"
// line a write with the idle word first. ports are one input and one output
// vector because separate ports may be reordered, and the first node of a
// bridge list is the most significant bit.
module hanzet_acc_cosim (
    input  logic [3:0] inputs,
    output logic [7:0] outputs
);

    logic       clk;
    logic       en;
    logic [1:0] nsel;

    assign {clk, en, nsel} = inputs;

    // word program
    logic [7:0] k = '0;
    logic [7:0] b = '0;
    logic [8:0] m = '0;
    logic [7:0] idle_k = '0;
    logic [7:0] idle_b = '0;
    logic [8:0] idle_m = '0;
    logic       request = 1'b0;
    logic       served = 1'b0;

    string  path;
    integer file;
    integer count;
    integer moment;
    integer word_k;
    integer word_b;
    integer word_m;
    integer line;
    integer written;

    initial begin
        // ngspice goes on after a $fatal here, so each failure also prints
        // a line starting with error for the bench's log check
        if (!$value$plusargs("program%s", path)) begin
            $display("error: no +program<path> plusarg");
            $fatal(1);
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("error: cannot open word program %s", path);
            $fatal(1);
        end

        for (line = 0; !$feof(file); line++) begin
            count = $fscanf(file, "%d %d %d %d\n", moment, word_k, word_b, word_m);
            if (count != 4) begin
                $display("error: word program %s line %0d is not 'time_ps k b m'", path, line + 1);
                $fatal(1);
            end
            if (line == 0) begin
                idle_k = word_k[7:0];
                idle_b = word_b[7:0];
                idle_m = word_m[8:0];
                k = word_k[7:0];
                b = word_b[7:0];
                m = word_m[8:0];
            end else begin
                if (moment > $time)
                    #(moment - $time);

                // a second toggle before the clk edge would cancel both writes
                if (request != served) begin
                    $display("error: word program %s line %0d comes before the write on line %0d is sampled",
                             path, line + 1, written);
                    $fatal(1);
                end

                k = word_k[7:0];
                b = word_b[7:0];
                m = word_m[8:0];
                request = ~request;
                written = line + 1;
            end
        end
        $fclose(file);
    end

    // write strobe
    // each write toggles request, and we then stays high until the next clk
    // edge, so the accumulator samples every write exactly once
    logic we;

    assign we = request ^ served;

    always @(posedge clk)
        served <= request;

    logic [3:0] sel;
    logic [3:0] cyc;
    logic       word_error;
    logic [7:0] use_k;
    logic [7:0] use_b;
    logic [8:0] use_m;

    hanzet_acc accumulator (
        .clk(clk),
        .en(en),
        .nsel(nsel),
        .k(k),
        .b(b),
        .m(m),
        .we(we),
        .idle_k(idle_k),
        .idle_b(idle_b),
        .idle_m(idle_m),
        .sel(sel),
        .cyc(cyc),
        .word_error(word_error),
        .use_k(use_k),
        .use_b(use_b),
        .use_m(use_m)
    );

    assign outputs = {sel, cyc};

endmodule
