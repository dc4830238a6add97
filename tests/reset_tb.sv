// Icarus reset test of the sequencer from unknown flops at power-up.
`timescale 1ns / 1ps

module reset_lane #(
    parameter string NAME = "lane",
    parameter bit CLOCK_AT_RAMP = 1'b1  // CLK runs while the supplies rise
);

    localparam real PERIOD_NS = 31.25;
    localparam real PD_KNOWN_NS = 40.0;
    localparam real SUPPLIES_VALID_NS = 200.0;
    localparam int PD_HOLD_EDGES = 3;
    localparam int WATCHED_EDGES = 60;

    // Inputs are unknown until the supplies are valid, and no flop is initialised.
    logic clk = 1'b0;
    logic clock_on = CLOCK_AT_RAMP;
    logic pd = 1'bx;
    logic freeze = 1'bx;
    logic [3:0] level = 4'bxxxx;
    logic bias_en, hold_clear, ready;
    logic [3:0] gain;

    int samples = 0;
    int unknowns = 0;
    bit started_unknown;

    always #(PERIOD_NS / 2.0) if (clock_on) clk = ~clk;

    sequencer dut (.*);

    function automatic int unknown_bits();
        logic [6:0] outputs;
        int count;
        outputs = {bias_en, hold_clear, ready, gain};
        count = 0;
        for (int i = 0; i < 7; i++)
            if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    task automatic sample(input string when);
        int count;
        count = unknown_bits();
        samples++;
        unknowns += count;
        if (count != 0)
            $display("UNKNOWN %s: %s at %.2f ns: bias_en=%b hold_clear=%b ready=%b gain=%b",
                     NAME, when, $realtime, bias_en, hold_clear, ready, gain);
    endtask

    task automatic run();
        #1 started_unknown = unknown_bits() == 7;

        // SUPPLIES RISE WITH PD HIGH
        #(PD_KNOWN_NS - $realtime) pd = 1'b1;
        #1 sample("once PD is high");

        #(SUPPLIES_VALID_NS - $realtime);
        freeze = 1'b0;
        level = 4'b0000;
        clock_on = 1'b1;
        repeat (PD_HOLD_EDGES) begin
            @(negedge clk);
            sample("PD held after the supplies are valid");
        end

        // RELEASE AND WAKE-UP
        // The code moves and FREEZE toggles after READY, so every output changes.
        pd = 1'b0;
        for (int edge_count = 1; edge_count <= WATCHED_EDGES; edge_count++) begin
            @(negedge clk);
            sample("after release");
            if (edge_count == 32) level = 4'b1011;
            if (edge_count == 40) freeze = 1'b1;
            if (edge_count == 44) level = 4'b0001;
            if (edge_count == 50) freeze = 1'b0;
        end
    endtask

endmodule


module reset_tb;

    reset_lane #(.NAME("clock running"), .CLOCK_AT_RAMP(1'b1)) clocked ();
    reset_lane #(.NAME("clock stopped"), .CLOCK_AT_RAMP(1'b0)) stopped ();

    initial begin
        #10.0e3;
        $fatal(1, "reset_tb: run limit reached");
    end

    initial begin
        fork
            clocked.run();
            stopped.run();
        join
        if (!clocked.started_unknown || !stopped.started_unknown)
            $fatal(1, "reset_tb: outputs were known before PD rose, so flops were not unknown at the start");
        $display("%0d outputs sampled, %0d unknown",
                 7 * (clocked.samples + stopped.samples), clocked.unknowns + stopped.unknowns);
        $finish;
    end

endmodule
