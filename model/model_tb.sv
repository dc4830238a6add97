// Input sequences and 0.25 dB sweeps on the Mintide model.
`timescale 1ns / 1ps

module model_tb;

    localparam real RELEASE_NS = 20.0;
    localparam real WINDOW_NS = 250.0;   // judged end of each held level
    localparam real SETTLE_NS = 1500.0;  // about 15 detector time constants
    localparam real LOW_VPP = 0.036;
    localparam real HIGH_VPP = 0.400;
    localparam real STEP_DB = 0.25;
    localparam real RESOLUTION_DB = 0.01;

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic freeze = 1'b0;
    real vin_vpp = LOW_VPP;
    real vout_vpp;
    logic ready;
    logic [3:0] gain;

    always #15.625 clk = ~clk;   // 32 MHz

    mintide_model dut (.*);

    function automatic int code_of(logic [3:0] bits);
        return 2 * (bits[2] + bits[1] + bits[0]) + bits[3];
    endfunction

    function automatic real db(real ratio);
        return 20.0 * $log10(ratio);
    endfunction

    // HELD LEVELS
    // Each line of the file is a hold time in ns and an input in Vpp. The
    // output is averaged over the last WINDOW_NS of each hold.
    task automatic run_levels(string path);
        int file, count, index;
        real hold_ns, level_vpp, sum;
        int samples;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model_tb: cannot open %s", path);
        #(RELEASE_NS) pd = 1'b0;
        index = 0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%f %f\n", hold_ns, level_vpp);
            if (count == -1) break;
            if (count != 2 || hold_ns <= WINDOW_NS) $fatal(1, "model_tb: bad line in %s", path);
            vin_vpp = level_vpp;
            #(hold_ns - WINDOW_NS);
            sum = 0.0;
            samples = 0;
            repeat (int'(WINDOW_NS)) begin
                #1 sum += vout_vpp;
                samples++;
            end
            $display("level %0d %.6f %0d %.6f", index, level_vpp, code_of(gain), sum / samples);
            index++;
        end
        $fclose(file);
    endtask

    // SWEEP
    task automatic settle(real level);
        vin_vpp = level;
        #(SETTLE_NS);
    endtask

    task automatic point(string direction, real level);
        $display("point %s %.6f %0d %.6f", direction, level, code_of(gain), vout_vpp);
    endtask

    // Bisects between an input that keeps the old code and one that gives a
    // new one. Each trial starts from the end of the range that the sweep
    // came from, so the comparators carry the same history as in the sweep.
    task automatic bisect(string direction, real start, real kept, real changed);
        int old_code, kept_code;
        real middle, kept_vout;
        settle(start);
        settle(kept);
        old_code = code_of(gain);
        kept_vout = vout_vpp;
        while (db(changed / kept) > RESOLUTION_DB || db(kept / changed) > RESOLUTION_DB) begin
            middle = $sqrt(kept * changed);
            settle(start);
            settle(kept);
            if (code_of(gain) != old_code) $fatal(1, "model_tb: replay of %.6f gave another code", kept);
            settle(middle);
            point(direction, middle);
            if (code_of(gain) == old_code) begin
                kept = middle;
                kept_vout = vout_vpp;
            end else
                changed = middle;
        end
        $display("trip %s %.6f %.6f %0d %.6f", direction, kept, changed, old_code, kept_vout);
    endtask

    // One step of the sweep, bisected where the code changes
    task automatic sweep_step(string direction, real start, real level, inout real last);
        int previous;
        previous = code_of(gain);
        settle(level);
        point(direction, level);
        if (code_of(gain) != previous) begin
            bisect(direction, start, last, level);
            settle(level);
        end
        last = level;
    endtask

    task automatic run_sweep();
        int steps;
        real last;
        steps = $ceil(db(HIGH_VPP / LOW_VPP) / STEP_DB);
        #(RELEASE_NS) pd = 1'b0;

        settle(LOW_VPP);
        point("up", LOW_VPP);
        last = LOW_VPP;
        for (int i = 1; i <= steps; i++)
            sweep_step("up", LOW_VPP, i == steps ? HIGH_VPP : LOW_VPP * 10.0 ** (i * STEP_DB / 20.0), last);
        for (int i = steps - 1; i >= 0; i--)
            sweep_step("down", HIGH_VPP, LOW_VPP * 10.0 ** (i * STEP_DB / 20.0), last);
    endtask

    initial begin
        string path;
        if ($value$plusargs("levels=%s", path))
            run_levels(path);
        else if ($test$plusargs("sweep"))
            run_sweep();
        else
            $fatal(1, "model_tb: give +levels=FILE or +sweep");
        $display("done");
        $finish;
    end

endmodule
