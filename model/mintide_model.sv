// Real-number model of the Mintide AGC around its sequencer RTL.
`timescale 1ns / 1ps

module mintide_model #(
    parameter real H3_DELAY_NS = 0.0,  // h3 after its reference moves; 0 takes the measured delay
    parameter real STEP_NS = 1.0       // integration step of the detector
) (
    input  logic       clk,
    input  logic       pd,             // asynchronous, high = power-down
    input  logic       freeze,
    input  real        vin_vpp,        // differential source EMF at 71 MHz
    output real        vout_vpp,       // differential output amplitude
    output logic       ready,
    output logic [3:0] gain            // {k, d2, d1, d0}
);

    localparam real PI = 3.14159265358979;

    // FIGURES
    // Defaults are the typical corner, from the model bench's own block decks
    // (signoff sim signoff/mintide.toml model --corner typical, 2026-12-24,
    // pga_core extracted, every other block from its schematic). A run
    // replaces them with +figures=FILE, one "name value" a line. The default
    // bandwidths are that run's, 3 dB below each code's gain at 71 MHz; the
    // model bench's decks take them 3 dB below the passband gain at 10 MHz.
    real gain_db [0:7] = '{0.153, 3.162, 6.094, 9.102, 12.269, 15.276, 18.319, 21.323};
    real bandwidth_mhz [0:7] = '{808.5, 802.9, 388.0, 380.5, 229.3, 227.4, 191.4, 190.2};
    real coupling_db [0:7] = '{-0.522, -0.522, -0.540, -0.540, -0.579, -0.579, -0.664, -0.664};
    real input_noise_nv = 5.91;   // 21 dB code, source resistors noiseless

    // detector: held voltage against the differential amplitude at gp and gn
    localparam int POINTS = 11;
    real detector_in_vpp [0:POINTS-1] = '{0.02882, 0.03458, 0.04072, 0.05753, 0.08125, 0.11477,
                                           0.16210, 0.22891, 0.32328, 0.38381, 0.43163};
    real detector_out_v [0:POINTS-1] = '{0.06548, 0.07873, 0.09325, 0.13350, 0.18986, 0.26791,
                                          0.37695, 0.53062, 0.74789, 0.88868, 0.99796};
    real tau_attack_ns = 45.6;
    real tau_decay_ns = 45.6;
    real tau_filter_ns = 35.7;

    // thresholds: ladder taps, and each comparator's rising and falling trip
    // against its tap
    real tap_v [0:6] = '{0.08975, 0.12671, 0.17950, 0.25341, 0.35900, 0.50682, 0.71272};
    real trip_up_v [0:6] = '{0.00145, 0.00145, 0.00145, 0.00146, 0.00147, 0.00148, 0.00149};
    real trip_down_v [0:6] = '{-0.00097, -0.00098, -0.00098, -0.00099, -0.00099, -0.00101, -0.00102};
    real comparator_delay_ns = 16.0;

    initial load_figures();

    task automatic load_figures();
        string path, name;
        real value;
        int file, count;
        if (!$value$plusargs("figures=%s", path)) return;
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open figures file %s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %f\n", name, value);
            if (count == -1) break;
            if (count != 2) $fatal(1, "model: unreadable line in %s", path);
            if (!set_figure(name, value)) $fatal(1, "model: unknown figure %s", name);
        end
        $fclose(file);
    endtask

    function automatic bit set_figure(string name, real value);
        int index;
        string base, digits;
        index = -1;
        base = name;
        for (int i = 0; i < name.len(); i++)
            if (name[i] == "[") begin
                base = name.substr(0, i - 1);
                digits = name.substr(i + 1, name.len() - 2);
                index = digits.atoi();
            end
        if (base == "gain_db" && index >= 0 && index < 8)                  gain_db[index] = value;
        else if (base == "bandwidth_mhz" && index >= 0 && index < 8)       bandwidth_mhz[index] = value;
        else if (base == "coupling_db" && index >= 0 && index < 8)         coupling_db[index] = value;
        else if (base == "detector_in_vpp" && index >= 0 && index < POINTS) detector_in_vpp[index] = value;
        else if (base == "detector_out_v" && index >= 0 && index < POINTS)  detector_out_v[index] = value;
        else if (base == "tap_v" && index >= 0 && index < 7)               tap_v[index] = value;
        else if (base == "trip_up_v" && index >= 0 && index < 7)           trip_up_v[index] = value;
        else if (base == "trip_down_v" && index >= 0 && index < 7)         trip_down_v[index] = value;
        else if (name == "input_noise_nv")      input_noise_nv = value;
        else if (name == "tau_attack_ns")       tau_attack_ns = value;
        else if (name == "tau_decay_ns")        tau_decay_ns = value;
        else if (name == "tau_filter_ns")       tau_filter_ns = value;
        else if (name == "comparator_delay_ns") comparator_delay_ns = value;
        else return 0;
        return 1;
    endfunction

    // APPLIED CODE
    // Code n gives n times 3 dB: k is its low bit and d a thermometer count.
    logic bias_en, hold_clear;
    int code;
    assign code = $isunknown(gain) ? 0 : 2 * (gain[2] + gain[1] + gain[0]) + gain[3];

    // GAIN STAGE
    // gain_db is measured at 71 MHz, so the pole only sets how fast the
    // envelope follows a change of code.
    real output_target, output_v, tau_output_ns;

    // DETECTOR
    // The held voltage follows its measured transfer of the amplitude at gp
    // and gn through the hold pole (attack or decay) and the ripple filter.
    real detector_vpp, hold_target, hold_v, vhold, tau_hold_ns;

    function automatic real transfer(real amplitude);
        real position;
        if (amplitude <= 0.0) return 0.0;
        if (amplitude <= detector_in_vpp[0])
            return detector_out_v[0] * amplitude / detector_in_vpp[0];
        for (int i = 1; i < POINTS; i++)
            if (amplitude <= detector_in_vpp[i]) begin
                position = $ln(amplitude / detector_in_vpp[i-1])
                         / $ln(detector_in_vpp[i] / detector_in_vpp[i-1]);
                return detector_out_v[i-1]
                     * (detector_out_v[i] / detector_out_v[i-1]) ** position;
            end
        return detector_out_v[POINTS-1] * amplitude / detector_in_vpp[POINTS-1];
    endfunction

    // COMPARATORS
    // h0..h2 compare vhold with t1, t3 and t5; h3 takes the tap 3 dB above the
    // lower edge of the coarse band. Each trips on its own rising or falling
    // threshold, and its output follows after its delay.
    logic [3:0] decision, level;
    int h3_tap;

    assign h3_tap = level[2] ? 6 : level[1] ? 4 : level[0] ? 2 : 0;

    function automatic logic trip(logic state, real input_v, int tap);
        if (!state && input_v > tap_v[tap] + trip_up_v[tap]) return 1'b1;
        if (state && input_v < tap_v[tap] + trip_down_v[tap]) return 1'b0;
        return state;
    endfunction

    // INTEGRATION
    // Figures are read at time 0, so every derived value is formed in the loop.

    initial begin
        hold_v = 0.0;
        vhold = 0.0;
        output_v = 0.0;
        decision = 4'b0000;
        level = 4'b0000;
    end

    always #(STEP_NS) begin
        detector_vpp = vin_vpp * 10.0 ** (coupling_db[code] / 20.0);
        hold_target = transfer(detector_vpp);
        if (!bias_en || hold_clear)
            hold_v = 0.0;
        else begin
            tau_hold_ns = hold_target > hold_v ? tau_attack_ns : tau_decay_ns;
            hold_v += (hold_target - hold_v) * (1.0 - $exp(-STEP_NS / tau_hold_ns));
        end
        vhold += (hold_v - vhold) * (1.0 - $exp(-STEP_NS / tau_filter_ns));

        if (!bias_en)
            decision = 4'b0000;
        else begin
            decision[0] = trip(decision[0], vhold, 1);
            decision[1] = trip(decision[1], vhold, 3);
            decision[2] = trip(decision[2], vhold, 5);
            decision[3] = trip(decision[3], vhold, h3_tap);
        end

        output_target = bias_en ? vin_vpp * 10.0 ** (gain_db[code] / 20.0) : 0.0;
        tau_output_ns = 1.0e3 / (2.0 * PI * bandwidth_mhz[code]);
        output_v += (output_target - output_v) * (1.0 - $exp(-STEP_NS / tau_output_ns));
        vout_vpp = output_v;
    end

    always @(decision[0]) level[0] <= #(comparator_delay_ns) decision[0];
    always @(decision[1]) level[1] <= #(comparator_delay_ns) decision[1];
    always @(decision[2]) level[2] <= #(comparator_delay_ns) decision[2];
    always @(decision[3]) level[3] <= #(H3_DELAY_NS > 0.0 ? H3_DELAY_NS : comparator_delay_ns) decision[3];

    // SEQUENCER
    sequencer sequencer_inst (
        .clk,
        .pd,
        .freeze,
        .level,
        .bias_en,
        .hold_clear,
        .ready,
        .gain
    );

endmodule
