`timescale 1ns / 1ps

// each output is printed as "output PHASE.NAME BITS", in %b so that x and z show
module reset_tb;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        we = 1'b0;
    logic [2:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic [7:0]  tile_k = 8'd128;
    logic [7:0]  tile_b = '0;
    logic [8:0]  tile_m = 9'd1;
    logic        tile_we = 1'b0;

    logic [15:0] rdata;
    logic        pfd_en;
    logic        bias_en;
    logic [2:0]  band;
    logic [3:0]  trim;
    logic [1:0]  preset;
    logic [1:0]  nsel;
    logic [3:0]  sel;
    logic [3:0]  cyc;
    logic        out_en;
    logic        locked;
    logic        ref_lost;

    hanzet_logic dut (.*);

    always #1.25 ref_clk = ~ref_clk;
    always #1.3 fb = ~fb;
    always #0.7 clk = ~clk;

    task automatic report(input string phase);
        for (int address = 0; address < 8; address++) begin
            addr = 3'(address);
            #0.1 $display("output %s.rdata%0d %b", phase, address, rdata);
        end
        $display("output %s.pfd_en %b", phase, pfd_en);
        $display("output %s.bias_en %b", phase, bias_en);
        $display("output %s.band %b", phase, band);
        $display("output %s.trim %b", phase, trim);
        $display("output %s.preset %b", phase, preset);
        $display("output %s.nsel %b", phase, nsel);
        $display("output %s.sel %b", phase, sel);
        $display("output %s.cyc %b", phase, cyc);
        $display("output %s.out_en %b", phase, out_en);
        $display("output %s.locked %b", phase, locked);
        $display("output %s.ref_lost %b", phase, ref_lost);
    endtask

    initial begin
        #1 rst_n = 1'b0;
        #20 report("held");
        rst_n = 1'b1;
        #200 report("released");
        $display("done");
        $finish;
    end

endmodule
