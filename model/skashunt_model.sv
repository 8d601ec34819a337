// skashunt-delta loop model

`timescale 1ns / 1ps

module skashunt_model #(
    // Time steps in each half clock period
    parameter int STEPS = 16,
    // Seed of the jitter and noise sources
    parameter int SEED = 1
) (
    input  real        inp,
    input  real        inn,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [5:0] burst_len,
    input  real        iref,
    output logic       dout,
    output logic       data_valid,
    input  real        vdd,
    input  real        vss
);

    // Parameters, design values until a file overrides them
    real r_src = 100.0;            // shunt source, ohm a side
    real r_in = 1490.0;            // rppd input resistor, ohm a side
    real c_v1 = 182e-12;           // 2 Cd + Ccm, F
    real idac = 126.9e-6;          // DAC current, A
    real pulse_error = 0.0;        // pulse charge over Idac T/2, minus 1
    real pulse_skew = 0.0;         // charge into v1n over that into v1p, minus 1
    real pulse_memory = 0.0;       // charge after a change over one after a repeat, minus 1
    real gmc_wu = 2.155e8;         // Gm / C2 with its real load, rad/s
    real gmc_gain = 531.0;         // DC gain
    real gmc_cubic = 0.0;          // Gm falls by gmc_cubic v1^2, 1/V^2
    real gmc_offset = 0.0;         // at v1, V
    real v2_max = 0.95;            // output range, V differential
    real ff_weight = 2.84;         // Gff / gm_m, at v2 per V at v1
    real ff_corner = 50e3;         // Cac high-pass corner, Hz
    real trip_one = 4.4e-3;        // threshold at v2 after a one, V
    real trip_zero = -4.0e-3;      // threshold at v2 after a zero, V
    real cmp_offset = 0.0;         // at v2, V
    real regen_1mv = 0.80e-9;      // regeneration 1 mV beyond the trip point, s
    real regen_tau = 60e-12;       // latch time constant, s
    real regen_limit = 3.5e-9;     // latest decision that the hold latch takes, s
    real jitter = 1e-12;           // clock edge jitter, s rms
    real noise = 11.9e-9;          // front end at the shunt, V/rtHz (a .noise estimate)

    // Sequencer outputs
    logic pd;
    logic int_reset;

    sequencer sequencer (
        .clk       (clk),
        .rst_n     (rst_n),
        .enable    (enable),
        .burst_len (burst_len),
        .pd        (pd),
        .int_reset (int_reset),
        .data_valid(data_valid)
    );

    // Loop state, differential
    real v1 = 0.0;                 // passive integrator
    real v2 = 0.0;                 // Gm-C integrator
    real cac = 0.0;                // voltage held on the coupling capacitors
    real vin_last = 0.0;           // shunt voltage at the last edge
    real t_last = 0.0;             // time of the last edge, s
    real jitter_last = 0.0;        // jitter of the last edge, s
    logic decision = 1'b0;         // master-slave output at the last CLK rise
    logic held = 1'b0;             // hold latch, drives the DAC
    logic held_before = 1'b0;      // decision of the pulse before
    logic dac_on = 1'b0;           // RZ pulse flows while CLK is high

    // Random sources
    int unsigned state = 32'h9e3779b9 ^ SEED;

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 17;
        state ^= state << 5;
        return (real'(state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // Take a parameter file and a seed from +model_params=FILE and +model_seed=N
    initial begin
        string path;
        string key;
        real value;
        int file;
        int seed;
        if ($value$plusargs("model_seed=%d", seed)) state = 32'h9e3779b9 ^ seed;
        if ($value$plusargs("model_params=%s", path)) begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "model: cannot open %s", path);
            while ($fscanf(file, "%s %f\n", key, value) == 2) set_parameter(key, value);
            $fclose(file);
        end
    end

    task automatic set_parameter(input string key, input real value);
        if (key == "r_src") r_src = value;
        else if (key == "r_in") r_in = value;
        else if (key == "c_v1") c_v1 = value;
        else if (key == "idac") idac = value;
        else if (key == "pulse_error") pulse_error = value;
        else if (key == "pulse_skew") pulse_skew = value;
        else if (key == "pulse_memory") pulse_memory = value;
        else if (key == "gmc_wu") gmc_wu = value;
        else if (key == "gmc_gain") gmc_gain = value;
        else if (key == "gmc_cubic") gmc_cubic = value;
        else if (key == "gmc_offset") gmc_offset = value;
        else if (key == "v2_max") v2_max = value;
        else if (key == "ff_weight") ff_weight = value;
        else if (key == "ff_corner") ff_corner = value;
        else if (key == "trip_one") trip_one = value;
        else if (key == "trip_zero") trip_zero = value;
        else if (key == "cmp_offset") cmp_offset = value;
        else if (key == "regen_1mv") regen_1mv = value;
        else if (key == "regen_tau") regen_tau = value;
        else if (key == "regen_limit") regen_limit = value;
        else if (key == "jitter") jitter = value;
        else if (key == "noise") noise = value;
        else $fatal(1, "model: unknown parameter %s", key);
    endtask

    // Integrate the loop from the last edge to this one
    //   (2 Cd + Ccm) dv1/dt = (vin - v1) / (r_src + r_in) - i_dac
    //   dv2/dt = wu (v1 + offset) (1 - k3 v1^2) - (wu / A0) v2
    //   dcac/dt = 2 pi f_ac (v1 - cac)
    // The DAC current flows for the whole high phase; the jitter of both
    // edges is added afterwards as a charge.
    task automatic integrate(input real t_now);
        real span;
        real step;
        real vin_now;
        real vin;
        real i_dac;
        real v1_gmc;
        real sigma;
        span = t_now - t_last;
        step = span / STEPS;
        vin_now = inp - inn;
        sigma = noise / $sqrt(2.0 * step);
        i_dac = dac_on ? pulse_current() : 0.0;
        for (int k = 0; k < STEPS; k++) begin
            vin = vin_last + (vin_now - vin_last) * (k + 0.5) / STEPS + sigma * gaussian();
            v1 += step * ((vin - v1) / (r_src + r_in) - i_dac) / c_v1;
            v1_gmc = v1 + gmc_offset;
            v2 += step * (gmc_wu * v1_gmc * (1.0 - gmc_cubic * v1_gmc * v1_gmc) - gmc_wu / gmc_gain * v2);
            cac += step * 6.283185307179586 * ff_corner * (v1 - cac);
            if (v2 > v2_max) v2 = v2_max;
            if (v2 < -v2_max) v2 = -v2_max;
        end
        vin_last = vin_now;

        // Reset switches, and the feed-forward gates tied to their bias
        if (int_reset) begin
            v1 = 0.0;
            v2 = 0.0;
            cac = v1;
        end
    endtask

    // Signed DAC current: a one pulls v1 down
    function automatic real pulse_current();
        real size;
        size = idac * (1.0 + pulse_error);
        if (held != held_before) size *= 1.0 + pulse_memory / 2.0;
        else size *= 1.0 - pulse_memory / 2.0;
        return held ? size * (1.0 + pulse_skew / 2.0) : -size * (1.0 - pulse_skew / 2.0);
    endfunction

    // Decide with the ELD threshold of the last decision
    function automatic logic decide();
        real y;
        real threshold;
        real overdrive;
        real regeneration;
        y = v2 + ff_weight * (v1 - cac) + cmp_offset;
        threshold = decision ? trip_one : trip_zero;
        overdrive = y - threshold;
        regeneration = regen_1mv + regen_tau * $ln(1e-3 / ($abs(overdrive) + 1e-15));
        if (regeneration > regen_limit) return held;
        return overdrive > 0.0;
    endfunction

    // CLK rise: the pulse ends its low phase, the comparator decides, dout retimes
    always @(posedge clk) begin
        real edge_jitter;
        edge_jitter = jitter * gaussian();
        integrate($realtime * 1e-9);
        t_last = $realtime * 1e-9;
        jitter_last = edge_jitter;
        dout <= held;
        if (pd) begin
            decision = 1'b0;
        end else begin
            decision = decide();
        end
        dac_on = !pd;
    end

    // CLK fall: the pulse ends, the hold latch opens
    always @(negedge clk) begin
        real edge_jitter;
        edge_jitter = jitter * gaussian();
        integrate($realtime * 1e-9);
        if (dac_on) v1 -= pulse_current() * (edge_jitter - jitter_last) / c_v1;
        t_last = $realtime * 1e-9;
        dac_on = 1'b0;
        held_before = held;
        held = decision;
    end

endmodule
