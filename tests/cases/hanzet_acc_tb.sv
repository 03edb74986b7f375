`timescale 1ns / 1ps

// steps come from the file named by +steps<path>, one a line:
//   hold nsel idle_k idle_b idle_m      en low with this idle word
//   edge nsel we k b m                  en high and one clk rising edge
// after each step the outputs are printed as "sel cyc word_error use_k use_b use_m"
module hanzet_acc_tb;

    logic       clk = 1'b0;
    logic       en = 1'b1;
    logic [1:0] nsel = '0;
    logic [7:0] k = '0;
    logic [7:0] b = '0;
    logic [8:0] m = '0;
    logic       we = 1'b0;
    logic [7:0] idle_k = '0;
    logic [7:0] idle_b = '0;
    logic [8:0] idle_m = '0;

    logic [3:0] sel;
    logic [3:0] cyc;
    logic       word_error;
    logic       word_refused;
    logic [7:0] use_k;
    logic [7:0] use_b;
    logic [8:0] use_m;

    hanzet_acc accumulator (.*);

    string  path;
    string  action;
    integer file;
    integer count;
    integer line;
    integer values[5];

    initial begin
        if (!$value$plusargs("steps%s", path))
            $fatal(1, "no +steps<path> plusarg");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        for (line = 1; !$feof(file); line++) begin
            count = $fscanf(file, "%s", action);
            if (action == "hold") begin
                count += $fscanf(file, "%d %d %d %d\n", values[0], values[1], values[2], values[3]);
                if (count != 5)
                    $fatal(1, "%s line %0d: bad hold step", path, line);
                nsel = values[0][1:0];
                idle_k = values[1][7:0];
                idle_b = values[2][7:0];
                idle_m = values[3][8:0];
                we = 1'b0;
                #1 en = 1'b0;
                #1;
            end else if (action == "edge") begin
                count += $fscanf(file, "%d %d %d %d %d\n", values[0], values[1], values[2], values[3], values[4]);
                if (count != 6)
                    $fatal(1, "%s line %0d: bad edge step", path, line);
                nsel = values[0][1:0];
                we = values[1][0];
                k = values[2][7:0];
                b = values[3][7:0];
                m = values[4][8:0];
                en = 1'b1;
                #1 clk = 1'b1;
                #1 clk = 1'b0;
                we = 1'b0;
            end else begin
                $fatal(1, "%s line %0d: unknown step %s", path, line, action);
            end
            $display("%0d %0d %0d %0d %0d %0d", sel, cyc, word_error, use_k, use_b, use_m);
        end
        $fclose(file);
        $finish;
    end

endmodule
