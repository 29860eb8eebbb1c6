`timescale 1ns/1ps

// Tacvel wake-up sequencer
module sequencer #(
    parameter int SH_DELAY     = 4,   // en_bias to en_sh
    parameter int HPF_DELAY    = 4,   // en_sh to en_hpf, hpf_rst and hpf_fast
    parameter int RESET_CYCLES = 4,   // hpf_rst high time
    parameter int FAST_CYCLES  = 130, // hpf_rst fall to hpf_fast fall, 2.6 fast time constants
    parameter int LPF_DELAY    = 2,   // hpf_fast fall to en_lpf
    parameter int READY_DELAY  = 2    // en_lpf to ready
) (
    input  logic clk,
    input  logic rst_n,
    input  logic wake,
    output logic en_bias,
    output logic en_sh,
    output logic en_hpf,
    output logic hpf_rst,
    output logic hpf_fast,
    output logic en_lpf,
    output logic ready
);

    // cycle counts after en_bias rises
    localparam int SH_START    = SH_DELAY;
    localparam int HPF_START   = SH_START + HPF_DELAY;
    localparam int RESET_END   = HPF_START + RESET_CYCLES;
    localparam int FAST_END    = RESET_END + FAST_CYCLES;
    localparam int LPF_START   = FAST_END + LPF_DELAY;
    localparam int READY_START = LPF_START + READY_DELAY;
    localparam int WIDTH       = $clog2(READY_START + 1);

    logic             wake_meta;
    logic             wake_sync;
    logic [WIDTH-1:0] cycles;

    // synchronise wake
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            wake_meta <= 1'b0;
            wake_sync <= 1'b0;
        end else begin
            wake_meta <= wake;
            wake_sync <= wake_meta;
        end
    end

    // count cycles since wake, saturating at ready
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            cycles <= '0;
        else if (wake_sync) begin
            if (cycles != WIDTH'(READY_START))
                cycles <= cycles + 1'b1;
        end else
            cycles <= '0;
    end

    // decode the enables from the count
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_bias  <= 1'b0;
            en_sh    <= 1'b0;
            en_hpf   <= 1'b0;
            hpf_rst  <= 1'b0;
            hpf_fast <= 1'b0;
            en_lpf   <= 1'b0;
            ready    <= 1'b0;
        end else if (wake_sync) begin
            en_bias  <= 1'b1;
            en_sh    <= cycles >= WIDTH'(SH_START);
            en_hpf   <= cycles >= WIDTH'(HPF_START);
            hpf_rst  <= cycles >= WIDTH'(HPF_START) && cycles < WIDTH'(RESET_END);
            hpf_fast <= cycles >= WIDTH'(HPF_START) && cycles < WIDTH'(FAST_END);
            en_lpf   <= cycles >= WIDTH'(LPF_START);
            ready    <= cycles >= WIDTH'(READY_START);
        end else begin
            en_bias  <= 1'b0;
            en_sh    <= 1'b0;
            en_hpf   <= 1'b0;
            hpf_rst  <= 1'b0;
            hpf_fast <= 1'b0;
            en_lpf   <= 1'b0;
            ready    <= 1'b0;
        end
    end

endmodule
