// Self-checking Icarus testbench of the sequencer's wake-up and gain register.
`timescale 1ns / 1ps

module sequencer_tb;

    logic       clk = 1'b0;
    logic       pd = 1'b1;
    logic       freeze = 1'b0;
    logic [3:0] level = 4'b0000;
    logic       bias_en, hold_clear, ready;
    logic [3:0] gain;

    int passed = 0;
    int failed = 0;

    sequencer dut (.*);

    always #15.625 clk = ~clk;   // 32 MHz

    task automatic check(input string what, input logic condition);
        if (condition === 1'b1) passed++;
        else begin
            failed++;
            $display("FAIL %s at %0t ns: bias_en=%b hold_clear=%b ready=%b gain=%b",
                     what, $time, bias_en, hold_clear, ready, gain);
        end
    endtask

    task automatic clocks(input int n);
        repeat (n) @(posedge clk);
        #1;
    endtask

    int edges;
    realtime released;

    initial begin
        // POWER-DOWN STATE
        clocks(3);
        check("power-down outputs", !bias_en && hold_clear && !ready && gain == 4'b0000);

        // WAKE-UP, NO INPUT (code 1111 at the comparators)
        @(negedge clk);
        pd = 1'b0;
        released = $realtime;
        edges = 0;
        while (!ready && edges < 40) begin
            @(posedge clk);
            #1;
            edges++;
            if (edges == 3) check("bias released", bias_en);
            if (edges == 9) check("hold clear still high at count 7", hold_clear);
            if (edges == 11) check("hold clear released", !hold_clear);
            check("gain held before ready", gain == 4'b0000 || ready);
        end
        check("ready within 27 clocks", ready && edges <= 27);
        check("release to ready under 1 us", $realtime - released < 1000.0);
        check("reset code on ready's edge", gain == 4'b0000);
        clocks(1);
        check("code loads after ready", gain == 4'b1111);

        // 400 mVpp: every comparator high, 0 dB
        level = 4'b1111;
        clocks(2);
        check("no load before two agreeing samples", gain == 4'b1111);
        clocks(2);
        check("0 dB code", gain == 4'b0000);

        // coarse crossing with a one-sample excursion of h3
        level = 4'b0011;            // band -7.5 to -10.5 dB for one sample
        clocks(1);
        level = 4'b1011;            // settles in the 6 dB band
        clocks(6);
        check("6 dB code, excursion kept off", gain == 4'b0001);

        // FREEZE holds through a level change
        freeze = 1'b1;
        clocks(3);
        level = 4'b0000;
        clocks(6);
        check("frozen code held", gain == 4'b0001);
        freeze = 1'b0;
        clocks(6);
        check("code follows after freeze", gain == 4'b1111);

        // code table spot checks
        level = 4'b1001;            // between -10.5 and -13.5 dB
        clocks(5);
        check("12 dB code", gain == 4'b0011);
        level = 4'b0001;            // between -13.5 and -16.5 dB
        clocks(5);
        check("15 dB code", gain == 4'b1011);

        // asynchronous power-down
        #3;
        pd = 1'b1;
        #1;
        check("asynchronous power-down", !bias_en && hold_clear && !ready && gain == 4'b0000);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
