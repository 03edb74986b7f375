`timescale 1ns / 1ps

// hanzet_regs alone, with the sequencer's and the out domain's signals set
// by hand. Steps from +steps<path>, one a line:
//   write A D | read A | set NAME VALUE | step CYCLES | show
module hanzet_regs_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        we = 1'b0;
    logic [2:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic [15:0] rdata;

    logic        enable;
    logic        out_request;
    logic        band_override;
    logic [2:0]  band_value;
    logic        trim_override;
    logic [3:0]  trim_value;
    logic [1:0]  nsel;
    logic [7:0]  word_k;
    logic [7:0]  word_b;
    logic [8:0]  word_m;
    logic        word_fits;

    logic        locked = 1'b0;
    logic        cal_done = 1'b0;
    logic        cal_fail = 1'b0;
    logic        lost_lock_event = 1'b0;
    logic        start_error_event = 1'b0;
    logic        ref_lost = 1'b0;
    logic [2:0]  band_in_use = '0;
    logic [3:0]  trim_in_use = '0;
    logic [15:0] kvco = '0;
    logic        out_off = 1'b1;
    logic        seq_held = 1'b0;
    logic        restart_request;
    logic        n_busy;
    logic        close_request;
    logic        close_ack = 1'b0;
    logic        copy_request = 1'b0;
    logic [7:0]  copy_k = '0;
    logic [7:0]  copy_b = '0;
    logic [8:0]  copy_m = '0;
    logic        copy_ack;
    logic        copy_active = 1'b0;
    logic        port_error = 1'b0;
    logic        port_error_ack;

    hanzet_regs dut (.*);

    always #1.25 clk = ~clk;

    string  path;
    string  action;
    string  name;
    integer file;
    integer line;
    integer values[2];

    initial begin
        if (!$value$plusargs("steps%s", path))
            $fatal(1, "no +steps<path> plusarg");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        #0.5 rst_n = 1'b0;
        #3 rst_n = 1'b1;
        for (line = 1; !$feof(file); line++) begin
            if ($fscanf(file, "%s", action) != 1)
                break;
            @(negedge clk);
            if (action == "write") begin
                if ($fscanf(file, "%d %d\n", values[0], values[1]) != 2)
                    $fatal(1, "%s line %0d: bad write", path, line);
                addr = 3'(values[0]);
                wdata = 16'(values[1]);
                we = 1'b1;
                @(negedge clk);
                we = 1'b0;
            end else if (action == "read") begin
                if ($fscanf(file, "%d\n", values[0]) != 1)
                    $fatal(1, "%s line %0d: bad read", path, line);
                addr = 3'(values[0]);
                #0.1 $display("read %0d %0d", values[0], rdata);
            end else if (action == "step") begin
                if ($fscanf(file, "%d\n", values[0]) != 1)
                    $fatal(1, "%s line %0d: bad step", path, line);
                repeat (values[0]) @(negedge clk);
            end else if (action == "show") begin
                $display("show %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", nsel, close_request,
                         restart_request, n_busy, copy_ack, port_error_ack, word_k, word_b, word_m, word_fits,
                         enable, out_request);
            end else if (action == "set") begin
                if ($fscanf(file, "%s %d\n", name, values[0]) != 2)
                    $fatal(1, "%s line %0d: bad set", path, line);
                if (name == "out_off") out_off = values[0][0];
                else if (name == "seq_held") seq_held = values[0][0];
                else if (name == "close_ack") close_ack = values[0][0];
                else if (name == "copy_request") copy_request = values[0][0];
                else if (name == "copy_k") copy_k = 8'(values[0]);
                else if (name == "copy_b") copy_b = 8'(values[0]);
                else if (name == "copy_m") copy_m = 9'(values[0]);
                else if (name == "copy_active") copy_active = values[0][0];
                else if (name == "port_error") port_error = values[0][0];
                else if (name == "locked") locked = values[0][0];
                else if (name == "lost_lock_event") lost_lock_event = values[0][0];
                else if (name == "start_error_event") start_error_event = values[0][0];
                else if (name == "kvco") kvco = 16'(values[0]);
                else $fatal(1, "%s line %0d: unknown signal %s", path, line, name);
            end else begin
                $fatal(1, "%s line %0d: unknown step %s", path, line, action);
            end
        end
        $fclose(file);
        $display("done");
        $finish;
    end

endmodule
