`timescale 1ns / 1ps

// whole logic around a counting stand-in for the loop. The ring runs at
// fmid - band * bandstep + kvco * (v - vdd / 2), v is the preset level, or
// once released with the pfd on the lock voltage clamped to the window.
// commands come from +steps<path>, one a line:
//   reset | write A D | read A | wait NS | tile K B M | tileat NS K B M
//   refstop | refstart PS | offset HZ | pins | waitfor NAME VALUE NS | clock 0/1
// tileat starts a tile write NS later and goes on at once, and clock 0 keeps
// the output clock from starting, as a dead ring would. A run stops with an
// error at +limit ns of simulated time (100 us unless given)
module hanzet_logic_tb;

    parameter int PRESET_WAIT = 120;
    parameter int KVCO_WINDOW = 600;
    parameter int KVCO_FLOOR = 32;
    parameter int LOCK_WINDOW = 128;
    parameter int ROOM_BELOW_MV = 20;
    parameter int ROOM_ABOVE_MV = 20;

    real fmid = 4.0e9;
    real bandstep = 0.25e9;
    real kvco = 1.45e9;
    real vdd = 0.7;
    real window_low = 0.15;
    real window_high = 0.55;
    real offset = 0.0;
    real vctrl;

    logic        ref_clk = 1'b0;
    logic        fb = 1'b0;
    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        we = 1'b0;
    logic [2:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic [15:0] rdata;
    logic [7:0]  tile_k = 8'd64;
    logic [7:0]  tile_b = '0;
    logic [8:0]  tile_m = 9'd1;
    logic        tile_we = 1'b0;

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

    hanzet_logic #(
        .PRESET_WAIT(PRESET_WAIT),
        .KVCO_WINDOW(KVCO_WINDOW),
        .KVCO_FLOOR(KVCO_FLOOR),
        .LOCK_WINDOW(LOCK_WINDOW),
        .ROOM_BELOW_MV(ROOM_BELOW_MV),
        .ROOM_ABOVE_MV(ROOM_ABOVE_MV)
    ) dut (.*);

    // reference
    logic ref_running = 1'b1;

    always begin
        if (ref_running) begin
            #1.25 ref_clk = 1'b1;
            #1.25 ref_clk = 1'b0;
        end else begin
            #0.001;
        end
    end

    // control voltage
    function automatic real ring_hz(input real v);
        return fmid - band * bandstep + kvco * (v - vdd / 2.0) + offset;
    endfunction

    real lock_v;

    always @* begin
        case (preset)
            2'd1: vctrl = 0.3 * vdd;
            2'd2: vctrl = 0.5 * vdd;
            2'd3: vctrl = 0.7 * vdd;
            default: ;
        endcase
    end

    always #0.5 begin
        if (preset == 2'd0 && pfd_en) begin
            if (ref_running) begin
                lock_v = vdd / 2.0 + ((7 + nsel) * 400.0e6 - (fmid - band * bandstep + offset)) / kvco;
                vctrl = lock_v < window_low ? window_low : lock_v > window_high ? window_high : lock_v;
            end else if (vctrl > 0.001) begin
                vctrl = vctrl - 0.001;
            end
        end
    end

    // divider
    always begin
        if (bias_en) begin
            #((7 + nsel) * 0.5e9 / ring_hz(vctrl)) fb = ~fb;
        end else begin
            #1 fb = 1'b0;
        end
    end

    // output: the first edge two ring cycles after out_en, then one edge a
    // position, high for two ring cycles
    integer position;
    integer next_position;
    integer steps;
    real    step_ns;
    real    last_rise;

    logic clock_alive = 1'b1;

    initial begin
        forever begin
            wait (out_en === 1'b1 && clock_alive);
            #(2.0e9 / ring_hz(vctrl));
            position = 32;
            last_rise = -1.0;
            while (out_en === 1'b1) begin
                clk = 1'b1;
                if (last_rise >= 0.0)
                    $display("period %0.3f %0.1f %0d %0d", $realtime, ($realtime - last_rise) * 1000.0, steps,
                             7 + nsel);
                last_rise = $realtime;
                #0.01;
                next_position = 16 * cyc + ((sel + 8) % 16) + 8;
                steps = (next_position - position + 256) % 256;
                position = next_position % 256;
                step_ns = 1.0e9 / (16.0 * ring_hz(vctrl));
                #(32 * step_ns - 0.01) clk = 1'b0;
                #((steps - 32) * step_ns);
            end
        end
    end

    // pin changes
    always @(locked) $display("event %0.3f locked %0d", $realtime, locked);
    always @(ref_lost) $display("event %0.3f ref_lost %0d", $realtime, ref_lost);
    always @(out_en) $display("event %0.3f out_en %0d", $realtime, out_en);
    always @(pfd_en) $display("event %0.3f pfd_en %0d", $realtime, pfd_en);

    // register port, driven away from the reference's rising edge
    task automatic write_register(input integer address, input integer data);
        @(negedge ref_clk);
        addr = 3'(address);
        wdata = 16'(data);
        we = 1'b1;
        @(negedge ref_clk);
        we = 1'b0;
    endtask

    task automatic read_register(input integer address);
        @(negedge ref_clk);
        addr = 3'(address);
        #0.1 $display("read %0.3f %0d %0d", $realtime, address, rdata);
    endtask

    // a tile write is presented after a rising edge of clk and taken at the next
    task automatic tile_write(input integer k, input integer b, input integer m);
        @(posedge clk);
        #0.05;
        tile_k = 8'(k);
        tile_b = 8'(b);
        tile_m = 9'(m);
        tile_we = 1'b1;
        @(posedge clk);
        #0.05 tile_we = 1'b0;
    endtask

    event   later;
    real    later_delay;
    integer later_word[3];

    always @(later) begin
        #(later_delay) tile_write(later_word[0], later_word[1], later_word[2]);
    end

    function automatic logic pin(input integer index);
        case (index)
            0: return locked;
            1: return out_en;
            2: return ref_lost;
            default: return pfd_en;
        endcase
    endfunction

    string  path;
    string  action;
    string  name;
    integer file;
    integer count;
    integer line;
    integer values[3];
    integer index;
    real    amount;
    real    limit;

    real time_limit = 100000.0;

    initial begin
        void'($value$plusargs("limit=%f", time_limit));
        #(time_limit) $fatal(1, "time limit of %0.0f ns reached", time_limit);
    end

    initial begin
        void'($value$plusargs("fmid=%f", fmid));
        void'($value$plusargs("bandstep=%f", bandstep));
        void'($value$plusargs("kvco=%f", kvco));
        void'($value$plusargs("vdd=%f", vdd));
        vctrl = 0.5 * vdd;
        if (!$value$plusargs("steps%s", path))
            $fatal(1, "no +steps<path> plusarg");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        for (line = 1; !$feof(file); line++) begin
            count = $fscanf(file, "%s", action);
            if (count != 1)
                break;
            if (action == "reset") begin
                rst_n = 1'b0;
                #20 rst_n = 1'b1;
            end else if (action == "write") begin
                if ($fscanf(file, "%d %d\n", values[0], values[1]) != 2)
                    $fatal(1, "%s line %0d: bad write", path, line);
                write_register(values[0], values[1]);
            end else if (action == "read") begin
                if ($fscanf(file, "%d\n", values[0]) != 1)
                    $fatal(1, "%s line %0d: bad read", path, line);
                read_register(values[0]);
            end else if (action == "wait") begin
                if ($fscanf(file, "%f\n", amount) != 1)
                    $fatal(1, "%s line %0d: bad wait", path, line);
                #(amount);
            end else if (action == "tile") begin
                if ($fscanf(file, "%d %d %d\n", values[0], values[1], values[2]) != 3)
                    $fatal(1, "%s line %0d: bad tile write", path, line);
                tile_write(values[0], values[1], values[2]);
            end else if (action == "tileat") begin
                if ($fscanf(file, "%f %d %d %d\n", amount, values[0], values[1], values[2]) != 4)
                    $fatal(1, "%s line %0d: bad tileat", path, line);
                later_delay = amount;
                later_word[0] = values[0];
                later_word[1] = values[1];
                later_word[2] = values[2];
                -> later;
            end else if (action == "refstop") begin
                @(negedge ref_clk);
                ref_running = 1'b0;
            end else if (action == "refstart") begin
                if ($fscanf(file, "%f\n", amount) != 1)
                    $fatal(1, "%s line %0d: bad refstart", path, line);
                #(amount / 1000.0) ref_running = 1'b1;
            end else if (action == "offset") begin
                if ($fscanf(file, "%f\n", offset) != 1)
                    $fatal(1, "%s line %0d: bad offset", path, line);
            end else if (action == "clock") begin
                if ($fscanf(file, "%d\n", values[0]) != 1)
                    $fatal(1, "%s line %0d: bad clock", path, line);
                clock_alive = values[0][0];
            end else if (action == "pins") begin
                $display("pins %0.3f %0d %0d %0d %0d %0d %0d %0d %0d %0d", $realtime, bias_en, pfd_en,
                         band, trim, preset, nsel, out_en, locked, ref_lost);
            end else if (action == "waitfor") begin
                if ($fscanf(file, "%s %d %f\n", name, values[0], limit) != 3)
                    $fatal(1, "%s line %0d: bad waitfor", path, line);
                if (name == "locked")
                    index = 0;
                else if (name == "out_en")
                    index = 1;
                else if (name == "ref_lost")
                    index = 2;
                else if (name == "pfd_en")
                    index = 3;
                else
                    $fatal(1, "%s line %0d: unknown pin %s", path, line, name);
                limit = $realtime + limit;
                while (pin(index) !== values[0][0] && $realtime < limit)
                    #1;
                if (pin(index) !== values[0][0])
                    $display("timeout %0.3f %s", $realtime, name);
            end else begin
                $fatal(1, "%s line %0d: unknown step %s", path, line, action);
            end
        end
        $fclose(file);
        $display("done %0.3f", $realtime);
        $finish;
    end

endmodule
