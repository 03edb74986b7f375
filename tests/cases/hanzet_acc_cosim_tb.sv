`timescale 1ps / 1ps

// drives the d_cosim wrapper as ngspice would. en falls at 1 ps and rises at
// 1 ns, clk rises at 2 ns and then every +period<ps> for +edges<count> edges,
// and after each edge the outputs are printed as "sel cyc".
module hanzet_acc_cosim_tb;

    logic       clk = 1'b0;
    logic       en = 1'b1;
    logic [7:0] outputs;

    hanzet_acc_cosim wrapper (
        .inputs({clk, en, 2'b01}),
        .outputs(outputs)
    );

    integer period;
    integer edges;
    integer edge_count;

    initial begin
        if (!$value$plusargs("period%d", period) || !$value$plusargs("edges%d", edges))
            $fatal(1, "no +period<ps> or +edges<count> plusarg");

        #1 en = 1'b0;
        #999 en = 1'b1;
        #1000;
        for (edge_count = 0; edge_count < edges; edge_count++) begin
            clk = 1'b1;
            #(period / 4) $display("%0d %0d", outputs[7:4], outputs[3:0]);
            #(period / 4) clk = 1'b0;
            #(period / 2);
        end
        $finish;
    end

endmodule
