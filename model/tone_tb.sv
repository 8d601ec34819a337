// Model tone testbench

`timescale 1ns / 1ps

module tone_tb;

    // Record and tone, from plusargs
    int cycles = 32768;
    int tone_bin = 31;
    real amplitude = 70.8e-3;
    real vin_cm = 0.1;
    string bits_path = "model_bits.txt";

    localparam real PERIOD = 4.0;

    real inp;
    real inn;
    logic clk = 1'b0;
    logic rst_n;
    logic enable;
    logic dout;
    logic data_valid;

    skashunt_model model (
        .inp       (inp),
        .inn       (inn),
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (enable),
        .burst_len (6'd63),
        .iref      (2e-6),
        .dout      (dout),
        .data_valid(data_valid),
        .vdd       (1.2),
        .vss       (0.0)
    );

    // Clock at 250 MHz
    always #(PERIOD / 2) clk = !clk;

    // Shunt tone, updated every 100 ps
    always begin
        real phase;
        phase = 6.283185307179586 * tone_bin * $realtime / (cycles * PERIOD);
        inp = vin_cm + amplitude / 2 * $sin(phase);
        inn = vin_cm - amplitude / 2 * $sin(phase);
        #0.1;
    end

    initial begin
        int file;
        int count;
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("tone_bin=%d", tone_bin));
        void'($value$plusargs("amplitude=%f", amplitude));
        void'($value$plusargs("bits=%s", bits_path));
        file = $fopen(bits_path, "w");
        if (file == 0) $fatal(1, "tone_tb: cannot write %s", bits_path);

        // Drive the pins from unknown, so the flops see the reset edge
        #1 rst_n = 1'b0;
        enable = 1'b0;

        // Wake the IP
        #4 rst_n = 1'b1;
        #15 enable = 1'b1;
        @(posedge data_valid);
        $display("tone_tb: data_valid at %.1f ns", $realtime);

        // Hold the loop awake past the burst's 4096 cycles, so the record is
        // one continuous conversion
        force model.pd = 1'b0;
        force model.int_reset = 1'b0;

        // Record dout between clock rises
        count = 0;
        while (count < cycles) begin
            @(negedge clk);
            $fwrite(file, "%0d\n", dout);
            count++;
            if (count % 8192 == 0) $display("tone_tb: %0d of %0d bits", count, cycles);
        end
        $fclose(file);
        $finish;
    end

endmodule
