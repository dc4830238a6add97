// Stand-in for the macro model with one trip at a known input, for the sweep tests.
`timescale 1ns / 1ps

module mintide_model (
    input  logic       clk,
    input  logic       pd,
    input  logic       freeze,
    input  real        vin_vpp,
    output real        vout_vpp,
    output logic       ready,
    output logic [3:0] gain
);

    localparam real RISING_VPP = 0.1;
    localparam real FALLING_VPP = 0.095;
    localparam real HIGH_GAIN = 8.0;   // code 1111
    localparam real LOW_GAIN = 1.5;    // code 0000

    initial begin
        gain = 4'b1111;
        ready = 1'b0;
    end

    always #1 begin
        ready = !pd;
        if (gain == 4'b1111 && vin_vpp > RISING_VPP) gain = 4'b0000;
        else if (gain == 4'b0000 && vin_vpp < FALLING_VPP) gain = 4'b1111;
        vout_vpp = vin_vpp * (gain == 4'b1111 ? HIGH_GAIN : LOW_GAIN);
    end

endmodule
