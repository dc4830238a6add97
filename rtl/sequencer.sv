// Wake-up sequencer and gain-code register of the Mintide AGC.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       pd,          // asynchronous, high = power-down
    input  logic       freeze,      // high holds the present gain code
    input  logic [3:0] level,       // comparator outputs {h3, h2, h1, h0}
    output logic       bias_en,
    output logic       hold_clear,
    output logic       ready,
    output logic [3:0] gain         // applied code {k, d2, d1, d0}
);

    localparam logic [4:0] CLEAR_COUNT = 5'd8;
    localparam logic [4:0] READY_COUNT = 5'd24;

    // POWER-DOWN RELEASE
    logic [1:0] run_sync;
    logic [4:0] count;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) run_sync <= 2'b00;
        else    run_sync <= {run_sync[0], 1'b1};
    end

    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            count <= '0;
        else if (run_sync[1] && count != READY_COUNT)
            count <= count + 5'd1;
    end

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            bias_en    <= 1'b0;
            hold_clear <= 1'b1;
            ready      <= 1'b0;
        end else begin
            bias_en    <= run_sync[1];
            hold_clear <= count < CLEAR_COUNT;
            ready      <= count == READY_COUNT;
        end
    end

    // INPUT SYNCHRONISERS
    logic [1:0] freeze_sync;
    logic [3:0] level_meta, level_sync, level_last;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            freeze_sync <= '0;
            level_meta  <= '0;
            level_sync  <= '0;
            level_last  <= '0;
        end else begin
            freeze_sync <= {freeze_sync[0], freeze};
            level_meta  <= level;
            level_sync  <= level_meta;
            level_last  <= level_sync;
        end
    end

    // GAIN REGISTER
    // A coarse change re-points h3's reference, so the code can sit one
    // 3 dB step beyond its band for a sample. Two agreeing samples keep it off GAIN.
    logic [3:0] code;
    assign code = ~{level_sync[3], level_sync[0], level_sync[1], level_sync[2]};

    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            gain <= 4'b0000;
        else if (ready && !freeze_sync[1] && level_sync == level_last)
            gain <= code;
    end

endmodule
