// Self-checking Icarus testbench of the sequencer inside the Mintide model.
`timescale 1ns / 1ps

module logic_lane #(
    parameter string NAME = "lane",
    parameter real H3_DELAY_NS = 0.0,  // 0 takes the model's measured delay
    parameter bit CLOCK_AT_RAMP = 1'b1  // CLK runs while the supplies rise
);

    localparam real PERIOD_NS = 31.25;  // 32 MHz bench clock
    localparam real PD_KNOWN_NS = 40.0;
    localparam real SUPPLIES_VALID_NS = 200.0;
    localparam int PD_HOLD_EDGES = 3;
    localparam int READY_EDGE = 27;      // two synchroniser flops, 24 counts, the READY flop
    localparam real READY_MAX_NS = 1000.0;
    localparam real ATTACK_MAX_NS = 350.0;
    localparam real DECAY_MAX_NS = 2000.0;
    localparam real VOUT_MIN_VPP = 0.28;
    localparam real VOUT_MAX_VPP = 0.56;
    localparam int FREEZE_EDGES = 2;
    localparam int FOLLOW_EDGES = 3;

    logic clk = 1'b0;
    logic clock_on = CLOCK_AT_RAMP;
    logic pd = 1'bx;
    logic freeze = 1'b0;
    real vin_vpp = 0.0;
    real vout_vpp;
    logic ready;
    logic [3:0] gain;

    int passed = 0;
    int failed = 0;
    int transient_loads = 0;
    real transient_longest_ns = 0.0;

    always #(PERIOD_NS / 2.0) if (clock_on) clk = ~clk;

    mintide_model #(.H3_DELAY_NS(H3_DELAY_NS)) dut (.*);

    // CHECKS
    task automatic check(input string what, input bit condition);
        if (condition) passed++;
        else begin
            failed++;
            $display("FAIL %s: %s at %.2f ns (bias_en=%b hold_clear=%b ready=%b gain=%b level=%b)",
                     NAME, what, $realtime, dut.bias_en, dut.hold_clear, ready, gain, dut.level);
        end
    endtask

    function automatic bit outputs_known();
        return !$isunknown({dut.bias_en, dut.hold_clear, ready, gain});
    endfunction

    function automatic bit powered_down();
        return dut.bias_en === 1'b0 && dut.hold_clear === 1'b1 && ready === 1'b0 && gain === 4'b0000;
    endfunction

    // gain in 3 dB steps: k is the low bit and d a thermometer count
    function automatic int steps_of(logic [3:0] code);
        return 2 * (code[2] + code[1] + code[0]) + code[3];
    endfunction

    task automatic edge_after();
        @(posedge clk);
        #1;
    endtask

    // SUPPLIES RISE
    // PD follows VDDD up, so it is unknown until VDDD passes the logic threshold.
    task automatic power_up();
        #(PD_KNOWN_NS) pd = 1'b1;
        #1;
        check("outputs known once PD is high", outputs_known());
        check("power-down state while the supplies rise", powered_down());

        #(SUPPLIES_VALID_NS - $realtime);
        clock_on = 1'b1;
        repeat (PD_HOLD_EDGES) @(negedge clk);
        check("power-down state held after the supplies are valid", powered_down());
    endtask

    task automatic power_down(input int edges);
        @(negedge clk) pd = 1'b1;
        #1;
        check("power-down state on PD", powered_down());
        repeat (edges) @(negedge clk);
    endtask

    // WAKE-UP
    // PD is released now. READY must rise on the expected edge with the reset
    // code, and the code of the input's band must follow within two clocks.
    task automatic wake_up(input string what, input logic [3:0] code);
        realtime released, ready_at;
        int edges;
        bit reset_code_held;

        pd = 1'b0;
        released = $realtime;
        edges = 0;
        reset_code_held = 1'b1;
        while (ready !== 1'b1 && edges < 2 * READY_EDGE) begin
            @(posedge clk);
            ready_at = $realtime;
            #1;
            edges++;
            if (gain !== 4'b0000) reset_code_held = 1'b0;
        end
        check({what, ": READY on the expected clock edge after release"}, ready === 1'b1 && edges == READY_EDGE);
        check({what, ": release to READY under 1 us"}, ready === 1'b1 && ready_at - released < READY_MAX_NS);
        check({what, ": GAIN holds 0000 up to and on READY's rising edge"}, reset_code_held);
        check({what, ": bias on and hold released at READY"}, dut.bias_en === 1'b1 && dut.hold_clear === 1'b0);
        $display("%s %s: READY %.2f ns after release, on clock edge %0d", NAME, what, ready_at - released, edges);

        edges = 0;
        while (gain !== code && edges < 2) begin
            edge_after();
            edges++;
        end
        check({what, $sformatf(": GAIN %b within two clocks of READY", code)}, gain === code);
    endtask

    // INPUT STEP
    // GAIN must move only towards the new band's code and reach it in time,
    // and the output must sit in its window over the judged span.
    task automatic input_step(input string what, input real level, input logic [3:0] code,
                              input real settle_max_ns, input real judge_from_ns, input real judge_to_ns);
        realtime start, settled;
        int previous, direction;
        bit one_way;
        real low_vpp, high_vpp;

        @(posedge clk);
        #(PERIOD_NS / 4.0);
        start = $realtime;
        settled = start;
        vin_vpp = level;
        previous = steps_of(gain);
        direction = steps_of(code) - previous;
        one_way = 1'b1;
        low_vpp = 1.0e9;
        high_vpp = -1.0e9;
        while ($realtime - start < judge_to_ns) begin
            #1;
            if (steps_of(gain) != previous) begin
                if ((steps_of(gain) - previous) * direction <= 0) one_way = 1'b0;
                previous = steps_of(gain);
                settled = $realtime;
            end
            if ($realtime - start >= judge_from_ns) begin
                if (vout_vpp < low_vpp) low_vpp = vout_vpp;
                if (vout_vpp > high_vpp) high_vpp = vout_vpp;
            end
        end
        check({what, $sformatf(": GAIN reaches %b in under %.0f ns", code, settle_max_ns)},
              gain === code && settled - start < settle_max_ns);
        check({what, ": GAIN moves only towards the new band"}, one_way);
        check({what, $sformatf(": output within %.2f to %.2f Vpp from %.0f to %.0f ns", VOUT_MIN_VPP,
                               VOUT_MAX_VPP, judge_from_ns, judge_to_ns)},
              low_vpp >= VOUT_MIN_VPP && high_vpp <= VOUT_MAX_VPP);
        $display("%s %s: GAIN settled %.1f ns after the step, output %.3f to %.3f Vpp",
                 NAME, what, settled - start, low_vpp, high_vpp);
    endtask

    // FREEZE ACROSS A STEP
    // FREEZE passes two synchroniser flops, so GAIN can still load on the
    // second clock edge after FREEZE rises. From then on it must hold.
    task automatic freeze_across_step(input real level, input logic [3:0] code, input int hold_edges);
        logic [3:0] held;
        int changes, edges;

        @(posedge clk);
        #1 freeze = 1'b1;
        repeat (FREEZE_EDGES) edge_after();
        held = gain;
        vin_vpp = level;
        changes = 0;
        repeat (hold_edges) begin
            edge_after();
            if (gain !== held) changes++;
        end
        check("GAIN unchanged while FREEZE is high across a downward step", changes == 0);

        freeze = 1'b0;
        edges = 0;
        while (gain !== code && edges < 4 * FOLLOW_EDGES) begin
            edge_after();
            edges++;
        end
        check($sformatf("GAIN follows to %b within %0d clocks of FREEZE falling", code, FOLLOW_EDGES),
              gain === code && edges <= FOLLOW_EDGES);
    endtask

    // FREEZE AT A COARSE CROSSING
    // A 3 dB step across tap t3 flips h1. h3 follows its new reference only
    // after its own delay, and the comparators show a code 3 dB beyond
    // the new band meanwhile. FREEZE is asserted after the flip of h1 at the
    // given clock edge, and the input step starts at a given phase of CLK.
    task automatic freeze_at_crossing(input real to_vpp, input logic [3:0] from_code,
                                      input logic [3:0] to_code, input logic [3:0] transient_code,
                                      input int phase, input int phases, input int freeze_edge);
        string what;
        logic h1_before;
        logic [3:0] transient_level, frozen;
        realtime start, seen;
        real transient_ns;
        int changes;
        bit loaded;

        what = $sformatf("crossing %b to %b, step at phase %0d/%0d, FREEZE after edge %0d",
                         from_code, to_code, phase, phases, freeze_edge + 1);
        check({what, ": settled h1_before the step"}, gain === from_code);

        @(posedge clk);
        #(phase * PERIOD_NS / phases);
        h1_before = dut.level[1];
        start = $realtime;
        vin_vpp = to_vpp;
        while (dut.level[1] === h1_before && $realtime - start < 1000.0) #0.25;
        check({what, ": h1 flips"}, dut.level[1] === !h1_before);

        transient_level = {dut.level[3], dut.level[2:0]};
        seen = $realtime;
        fork
            begin
                while (dut.level === transient_level && $realtime - seen < 200.0) #0.25;
                transient_ns = $realtime - seen;
            end
            begin
                repeat (freeze_edge + 1) @(posedge clk);
                #1 freeze = 1'b1;
            end
        join
        if (transient_ns > transient_longest_ns) transient_longest_ns = transient_ns;
        check({what, ": comparators pass through the code beyond the band"},
              ~{transient_level[3], transient_level[0], transient_level[1], transient_level[2]}
              === transient_code && transient_ns > 0.0);

        loaded = gain === transient_code;
        repeat (FREEZE_EDGES) begin
            edge_after();
            if (gain === transient_code) loaded = 1'b1;
        end
        frozen = gain;
        check({what, ": frozen code is of a band next to the input"}, frozen === from_code || frozen === to_code);
        check({what, ": frozen code is not the one 3 dB beyond the band"}, frozen !== transient_code);

        changes = 0;
        repeat (16) begin
            edge_after();
            if (gain !== frozen) changes++;
        end
        check({what, ": GAIN unchanged while FREEZE is high"}, changes == 0);

        freeze = 1'b0;
        repeat (48) edge_after();
        check({what, ": GAIN follows to the new band after FREEZE"}, gain === to_code);
        if (loaded) transient_loads++;
    endtask

endmodule


module logic_tb;

    localparam real LOW_VPP = 0.036;
    localparam real HIGH_VPP = 0.400;
    localparam real BAND_9DB_VPP = 0.400 * 10.0 ** (-9.0 / 20.0);   // centre of the 9 dB band
    localparam real BAND_12DB_VPP = 0.400 * 10.0 ** (-12.0 / 20.0);
    localparam int PHASES = 8;
    localparam int FREEZE_DELAYS = 4;
    localparam real RUN_LIMIT_NS = 400.0e3;

    logic_lane #(.NAME("main"), .CLOCK_AT_RAMP(1'b0)) main_lane ();
    logic_lane #(.NAME("ramp"), .CLOCK_AT_RAMP(1'b1)) ramp_lane ();
    logic_lane #(.NAME("lag"), .H3_DELAY_NS(20.0)) lag_lane ();

    initial begin
        #(RUN_LIMIT_NS);
        $fatal(1, "logic_tb: run limit of %.0f ns reached", RUN_LIMIT_NS);
    end

    initial begin
        fork
            // CLOCK STOPPED WHILE THE SUPPLIES RISE, THEN EVERY CASE
            begin
                main_lane.power_up();
                @(negedge main_lane.clk);
                main_lane.wake_up("wake-up with no input", 4'b1111);

                main_lane.power_down(4);
                main_lane.vin_vpp = LOW_VPP;
                main_lane.wake_up("wake-up at 36 mVpp", 4'b1111);
                repeat (32) @(posedge main_lane.clk);

                main_lane.input_step("21 dB upward step", HIGH_VPP, 4'b0000,
                                     main_lane.ATTACK_MAX_NS, 400.0, 1000.0);
                main_lane.input_step("21 dB downward step", LOW_VPP, 4'b1111,
                                     main_lane.DECAY_MAX_NS, 2000.0, 2500.0);

                main_lane.input_step("return to 400 mVpp", HIGH_VPP, 4'b0000,
                                     main_lane.ATTACK_MAX_NS, 400.0, 1000.0);
                main_lane.freeze_across_step(LOW_VPP, 4'b1111, 80);

                main_lane.input_step("step to 142 mVpp", BAND_9DB_VPP, 4'b1001,
                                     main_lane.ATTACK_MAX_NS, 400.0, 1000.0);
                @(posedge main_lane.clk);
                #7 main_lane.pd = 1'b1;
                #1 main_lane.check("power-down state at once on a PD pulse", main_lane.powered_down());
                #18 main_lane.check("power-down state through the PD pulse", main_lane.powered_down());
                main_lane.wake_up("wake-up after a PD pulse at 142 mVpp", 4'b1001);
            end

            // CLOCK RUNNING WHILE THE SUPPLIES RISE
            begin
                ramp_lane.vin_vpp = LOW_VPP;
                ramp_lane.power_up();
                @(negedge ramp_lane.clk);
                ramp_lane.wake_up("wake-up at 36 mVpp, clock running at power-up", 4'b1111);
            end

            // FREEZE AT COARSE CROSSINGS, h3 20 ns BEHIND ITS REFERENCE
            begin
                lag_lane.vin_vpp = BAND_12DB_VPP;
                lag_lane.power_up();
                @(negedge lag_lane.clk);
                lag_lane.wake_up("wake-up at 101 mVpp, h3 late", 4'b0011);
                repeat (16) @(posedge lag_lane.clk);
                for (int freeze_edge = 0; freeze_edge < FREEZE_DELAYS; freeze_edge++)
                    for (int phase = 0; phase < PHASES; phase++) begin
                        lag_lane.freeze_at_crossing(BAND_9DB_VPP, 4'b0011, 4'b1001, 4'b0001,
                                                    phase, PHASES, freeze_edge);
                        lag_lane.freeze_at_crossing(BAND_12DB_VPP, 4'b1001, 4'b0011, 4'b1011,
                                                    phase, PHASES, freeze_edge);
                    end
                $display("lag: the code beyond the band reached GAIN in %0d of %0d crossings, longest %.2f ns at the comparators",
                         lag_lane.transient_loads, 2 * FREEZE_DELAYS * PHASES, lag_lane.transient_longest_ns);
            end
        join

        $display("%0d passed, %0d failed",
                 main_lane.passed + ramp_lane.passed + lag_lane.passed,
                 main_lane.failed + ramp_lane.failed + lag_lane.failed);
        $finish;
    end

endmodule
