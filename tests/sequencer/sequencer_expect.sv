// Sequencer reference outputs

`timescale 1ns / 1ps

module sequencer_expect #(
    parameter int POWER_UP = 3,
    parameter int BIAS_CYCLES = 40,
    parameter int SETTLE_CYCLES = 32,
    parameter int LENGTH_READ = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [5:0] burst_len,
    output logic       pd,
    output logic       int_reset,
    output logic       data_valid,
    output int         edges
);

    localparam int BIAS_END = POWER_UP + BIAS_CYCLES;
    localparam int VALID_START = BIAS_END + SETTLE_CYCLES;

    logic pins_on;
    int length;

    assign pins_on = rst_n === 1'b1 && enable === 1'b1;

    initial begin
        edges = 0;
        length = 63;
    end

    // Count CLK edges since the pins released the sequencer
    always @(posedge clk)
        if (pins_on) begin
            edges = edges + 1;
            if (edges == VALID_START + LENGTH_READ) length = burst_len;
        end

    always @(pins_on)
        if (!pins_on) begin
            edges = 0;
            length = 63;
        end

    // Derive the phase from the edge count
    always_comb begin
        if (!pins_on || edges < POWER_UP) {pd, int_reset, data_valid} = 3'b110;
        else if (edges < BIAS_END) {pd, int_reset, data_valid} = 3'b010;
        else if (edges < VALID_START) {pd, int_reset, data_valid} = 3'b000;
        else if (edges < VALID_START + 64 * (length + 1)) {pd, int_reset, data_valid} = 3'b001;
        else {pd, int_reset, data_valid} = 3'b110;
    end

endmodule
