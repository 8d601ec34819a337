// Burst sequencer

`timescale 1ns / 1ps

module sequencer #(
    parameter int N_BIAS = 40,
    parameter int N_SETTLE = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [5:0] burst_len,
    output logic       pd,
    output logic       int_reset,
    output logic       data_valid
);

    // Phase lengths in ticks of the divided clock, rounded up to whole ticks
    localparam int BIAS_TICKS = (N_BIAS + 7) / 8;
    localparam int SETTLE_TICKS = (N_SETTLE + 7) / 8;
    localparam logic [8:0] BIAS_LOAD = 9'(BIAS_TICKS - 1);
    localparam logic [8:0] SETTLE_LOAD = 9'(SETTLE_TICKS - 1);

    logic       pin_reset_n;
    logic       run_clk;
    logic       sync_stage;
    logic       sync_reset_n;
    logic [2:0] prescale;
    logic       pd_q;
    logic       int_reset_q;
    logic       valid_q;
    logic       tick_enable;
    logic       count_clk;
    logic [8:0] count;
    logic [8:0] count_load;
    logic       expire;

    // Combine the reset pins
    assign pin_reset_n = rst_n & enable;

    // Stop the clock of every flop while the pins hold the reset
    // The gate's latch samples the pins while CLK is low, so a rising enable
    // can at worst give one short first pulse, which the two synchroniser
    // flops below absorb. In power-down only this latch sees CLK.
    sg13g2_lgcp_1 run_clock_gate (
        .CLK (clk),
        .GATE(pin_reset_n),
        .GCLK(run_clk)
    );

    // Release the reset through two flops
    always_ff @(posedge run_clk or negedge pin_reset_n) begin
        if (!pin_reset_n) begin
            sync_stage <= 1'b0;
            sync_reset_n <= 1'b0;
        end else begin
            sync_stage <= 1'b1;
            sync_reset_n <= sync_stage;
        end
    end

    // Count CLK/8 at full rate
    always_ff @(posedge run_clk or negedge sync_reset_n) begin
        if (!sync_reset_n) prescale <= 3'd0;
        else prescale <= prescale + 3'd1;
    end

    // Gate the counter clock on every eighth edge
    // The divided edges land on prescale 7 -> 0, one CLK ahead of the phase
    // register, so the counter never samples a phase that changes on its own edge.
    assign tick_enable = !pd_q && (prescale == 3'd7);

    sg13g2_lgcp_1 counter_clock_gate (
        .CLK (run_clk),
        .GATE(tick_enable),
        .GCLK(count_clk)
    );

    // Pick the length of the phase that has just begun
    // burst_len is read on the first tick of the burst, eight CLK edges after
    // data_valid rises, so it must hold still from enable until then.
    assign count_load = valid_q ? {burst_len, 3'b111} : (int_reset_q ? BIAS_LOAD : SETTLE_LOAD);

    // Load or step the phase counter
    always_ff @(posedge count_clk or negedge sync_reset_n) begin
        if (!sync_reset_n) count <= 9'd0;
        else if (count != 9'd0) count <= count - 9'd1;
        else count <= count_load;
    end

    // Flag the end of a phase one CLK after the last tick
    assign expire = (prescale == 3'd0) && (count == 9'd0);

    // Step the phase register
    // Power-down after a burst is coded as pd_q high with int_reset_q low, which
    // tells it apart from the state after reset and saves a flop.
    always_ff @(posedge run_clk or negedge sync_reset_n) begin
        if (!sync_reset_n) begin
            pd_q <= 1'b1;
            int_reset_q <= 1'b1;
            valid_q <= 1'b0;
        end else if (pd_q && int_reset_q) begin
            pd_q <= 1'b0;
        end else if (expire && !pd_q) begin
            if (int_reset_q) begin
                int_reset_q <= 1'b0;
            end else if (!valid_q) begin
                valid_q <= 1'b1;
            end else begin
                pd_q <= 1'b1;
                valid_q <= 1'b0;
            end
        end
    end

    // Gate the outputs with the pins
    assign pd = pd_q || !pin_reset_n;
    assign int_reset = pd || int_reset_q;
    assign data_valid = valid_q && pin_reset_n;

endmodule
