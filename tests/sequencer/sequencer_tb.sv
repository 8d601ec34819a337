// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 4.0;
    localparam int POWER_UP = 3;
    localparam int BIAS_CYCLES = 40;
    localparam int SETTLE_CYCLES = 32;
    localparam int WAKE = POWER_UP + BIAS_CYCLES + SETTLE_CYCLES;
    localparam int LENGTH_READ = 8;

    localparam bit RUNNING = 1'b0;
    localparam bit STOPPED = 1'b1;
    localparam bit BY_ENABLE = 1'b0;
    localparam bit BY_RESET = 1'b1;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic rst_n;
    logic enable;
    logic [5:0] burst_len = 6'd0;
    wire pd, int_reset, data_valid;
    wire expect_pd, expect_int_reset, expect_data_valid;
    int expect_edges;

    int cycle = 0;
    int checks = 0;
    int failures = 0;
    string scenario = "power-on reset";
    logic [2:0] reported = 3'b000;

    int pd_fall, pd_rise, int_reset_fall, valid_rise, valid_fall, valid_rises;

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .burst_len(burst_len),
        .pd(pd),
        .int_reset(int_reset),
        .data_valid(data_valid)
    );

    // Loop model on the same pins, with a small positive input
    wire model_dout, model_data_valid;

    skashunt_model model (
        .inp(0.01),
        .inn(0.0),
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .burst_len(burst_len),
        .iref(2e-6),
        .dout(model_dout),
        .data_valid(model_data_valid),
        .vdd(1.2),
        .vss(0.0)
    );

    sequencer_expect #(
        .POWER_UP(POWER_UP),
        .BIAS_CYCLES(BIAS_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .LENGTH_READ(LENGTH_READ)
    ) reference (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .burst_len(burst_len),
        .pd(expect_pd),
        .int_reset(expect_int_reset),
        .data_valid(expect_data_valid),
        .edges(expect_edges)
    );

    // Clock that can stop at either level
    // Toggles stay on a 2 ns grid, so CLK rises at 2 + 4k ns whenever it runs.
    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    always @(posedge clk) cycle++;

    // Record the cycle of each output edge
    always @(negedge pd) pd_fall = cycle;
    always @(posedge pd) pd_rise = cycle;
    always @(negedge int_reset) int_reset_fall = cycle;
    always @(negedge data_valid) valid_fall = cycle;
    always @(posedge data_valid) begin
        valid_rise = cycle;
        valid_rises++;
    end

    task automatic fail(input string name, input string detail);
        failures++;
        $display("FAIL %s: %s: %s", scenario, name, detail);
    endtask

    task automatic check(input string name, input bit passed, input string detail);
        checks++;
        if (!passed) fail(name, detail);
    endtask

    // Compare the outputs with the reference
    // Each output is reported once a scenario, so one slip does not flood the log.
    function automatic string output_name(input int index);
        if (index == 2) return "pd";
        if (index == 1) return "int_reset";
        return "data_valid";
    endfunction

    task automatic compare(input string moment);
        logic [2:0] found, wanted;
        found = {pd, int_reset, data_valid};
        wanted = {expect_pd, expect_int_reset, expect_data_valid};
        checks++;
        for (int index = 0; index < 3; index++)
            if (found[index] !== wanted[index] && !reported[index]) begin
                reported[index] = 1'b1;
                fail({output_name(index), " against the reference"},
                     $sformatf("%b where %b is due %s, cycle %0d, edge %0d since the pins released",
                               found[index], wanted[index], moment, cycle, expect_edges));
            end
    endtask

    // Compare the model's pins with the RTL's
    logic model_reported = 1'b0;

    task automatic compare_model(input string moment);
        checks++;
        if (model_reported) return;
        if (model_data_valid !== data_valid) begin
            model_reported = 1'b1;
            fail("model data_valid against the RTL",
                 $sformatf("%b where the RTL gives %b %s, cycle %0d", model_data_valid, data_valid, moment, cycle));
        end else if (model_data_valid === 1'b1 && $isunknown(model_dout)) begin
            model_reported = 1'b1;
            fail("model dout", $sformatf("unknown while data_valid is high %s, cycle %0d", moment, cycle));
        end
    endtask

    always @(posedge clk) #0.05 compare_model("after CLK rise");
    always @(rst_n, enable) #0.05 compare_model("after a pin change");

    always @(posedge clk) #0.05 compare("after CLK rise");
    always @(negedge clk) #0.05 compare("after CLK fall");
    always @(rst_n, enable) #0.05 compare("after a pin change");

    int scenario_failures = 0;

    task automatic begin_scenario(input string name);
        $display("done: %s, %0d failures", scenario, failures - scenario_failures);
        scenario_failures = failures;
        scenario = name;
        reported = 3'b000;
        model_reported = 1'b0;
        $display("scenario: %s", name);
    endtask

    task automatic clear_record();
        pd_fall = -1;
        pd_rise = -1;
        int_reset_fall = -1;
        valid_rise = -1;
        valid_fall = -1;
        valid_rises = 0;
    endtask

    function automatic bit outputs_off();
        return pd === 1'b1 && int_reset === 1'b1 && data_valid === 1'b0;
    endfunction

    // Stop the clock at a level, from within 1.5 ns after a CLK rise
    task automatic stop_clock(input logic level);
        #(level ? 0.2 : 2.2) clock_running = 1'b0;
        #2;
    endtask

    task automatic start_clock();
        clock_running = 1'b1;
    endtask

    // Run one burst and check its phases
    // The burst starts at a rising enable, or at the release of rst_n with
    // enable high. burst_len changes just after the edge that reads it, and
    // enable falls hold cycles after data_valid falls.
    task automatic burst(input int length, input real offset, input int hold, input bit same_cycle = 1'b0,
                         input bit start_pin = BY_ENABLE, input bit quiet = 1'b0);
        int start;
        string name;
        name = $sformatf("burst_len %0d", length);
        burst_len = 6'(length);
        clear_record();

        // Release the sequencer
        if (same_cycle) #0.6;
        else begin
            @(posedge clk);
            #(offset);
        end
        if (start_pin == BY_RESET) rst_n = 1'b1;
        else enable = 1'b1;
        start = cycle;

        // Change burst_len once it has been read
        repeat (WAKE + LENGTH_READ) @(posedge clk);
        #0.5 burst_len = 6'(length) ^ 6'b101101;

        // Hold enable past the end
        repeat (64 * (length + 1) - LENGTH_READ + hold) @(posedge clk);
        #0.3;
        check({name, ", power-up"}, pd_fall - start == POWER_UP,
              $sformatf("pd fell %0d cycles after the release, %0d due", pd_fall - start, POWER_UP));
        check({name, ", bias phase"}, int_reset_fall - pd_fall == BIAS_CYCLES,
              $sformatf("%0d cycles, %0d due", int_reset_fall - pd_fall, BIAS_CYCLES));
        check({name, ", settle phase"}, valid_rise - int_reset_fall == SETTLE_CYCLES,
              $sformatf("%0d cycles, %0d due", valid_rise - int_reset_fall, SETTLE_CYCLES));
        check({name, ", wake"}, valid_rise - start == WAKE,
              $sformatf("data_valid rose %0d cycles after the release, %0d due", valid_rise - start, WAKE));
        check({name, ", data-valid length"}, valid_fall - valid_rise == 64 * (length + 1),
              $sformatf("%0d cycles, %0d due", valid_fall - valid_rise, 64 * (length + 1)));
        check({name, ", power-down at the end"}, pd_rise == valid_fall && outputs_off(),
              $sformatf("pd rose at cycle %0d, data_valid fell at %0d, now pd %b int_reset %b data_valid %b",
                        pd_rise, valid_fall, pd, int_reset, data_valid));
        check({name, ", one burst for one enable"}, valid_rises == 1,
              $sformatf("data_valid rose %0d times", valid_rises));
        if (!quiet)
            $display("  %s: wake %0d, bias %0d, settle %0d, data valid %0d cycles, enable held %0d more",
                     name, valid_rise - start, int_reset_fall - pd_fall, valid_rise - int_reset_fall,
                     valid_fall - valid_rise, hold);

        enable = 1'b0;
    endtask

    // Name the phase that a burst of burst_len 0 is in after some edges
    function automatic string phase_name(input int edges);
        if (edges < POWER_UP) return "synchroniser";
        if (edges < WAKE - SETTLE_CYCLES) return "bias";
        if (edges < WAKE) return "settle";
        if (edges < WAKE + 64) return "data valid";
        return "power-down after the burst";
    endfunction

    // Pull a pin low some edges into a burst, then check a full burst after it
    task automatic interrupt(input int edges, input bit pin, input bit clock, input logic level,
                             input bit restart_by_reset);
        string name;
        string pin_name, level_name;
        pin_name = "enable";
        if (pin == BY_RESET) pin_name = "rst_n";
        level_name = "low";
        if (level) level_name = "high";
        name = $sformatf("%s low after edge %0d (%s)", pin_name, edges, phase_name(edges));
        if (clock == STOPPED) name = {name, ", CLK stopped ", level_name};
        burst_len = 6'd0;

        // Release and wait
        @(posedge clk);
        #1.3 enable = 1'b1;
        repeat (edges) @(posedge clk);
        if (clock == STOPPED) stop_clock(level);
        else #0.4;

        // Pull the pin and check at once
        if (pin == BY_RESET) rst_n = 1'b0;
        else enable = 1'b0;
        #0.05;
        check({name, ", outputs off at once"}, outputs_off(),
              $sformatf("pd %b int_reset %b data_valid %b", pd, int_reset, data_valid));

        // Stay off while stopped or held
        if (clock == STOPPED) begin
            #100;
            if (pin == BY_ENABLE) begin
                enable = 1'b1;
                #50;
                enable = 1'b0;
            end
            check({name, ", still off without a clock"}, outputs_off(),
                  $sformatf("pd %b int_reset %b data_valid %b", pd, int_reset, data_valid));
            start_clock();
        end
        repeat (20) @(posedge clk);
        #0.3;
        check({name, ", still off"}, outputs_off(),
              $sformatf("pd %b int_reset %b data_valid %b", pd, int_reset, data_valid));

        // Restart and check a whole burst
        if (pin == BY_RESET && restart_by_reset) burst(2, 2.9, 3, .start_pin(BY_RESET), .quiet(1'b1));
        else begin
            enable = 1'b0;
            #1 rst_n = 1'b1;
            burst(2, 2.9, 3, .quiet(1'b1));
        end
        $display("  %s: outputs off, next burst whole", name);
        repeat (3) @(posedge clk);
    endtask

    // Watchdog in simulated time
    initial begin
        #20_000_000;
        $fatal(1, "the testbench did not finish within 20 ms of simulated time");
    end

    int drops[16] = '{0, 1, 2, 3, 4, 20, 42, 43, 44, 60, 74, 75, 83, 100, 138, 139};
    real offsets[6] = '{0.3, 1.1, 1.7, 2.4, 3.1, 3.7};

    int steps;
    int soak_start;
    real phase;
    real next_phase;
    int choice;
    int seed;
    string level_name;

    initial begin
        // Drive the pins from unknown, as at power-on
        $display("scenario: %s", scenario);
        #1 rst_n = 1'b0;
        enable = 1'b0;
        #4 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #0.3;
        check("outputs off after reset", outputs_off(),
              $sformatf("pd %b int_reset %b data_valid %b", pd, int_reset, data_valid));

        begin_scenario("every burst length");
        for (int length = 0; length < 64; length++) begin
            burst(length, offsets[length % 6], 4);
            repeat (2) @(posedge clk);
        end

        begin_scenario("enable held high across a burst's end");
        burst(0, 1.1, 1000);
        repeat (2) @(posedge clk);
        burst(63, 3.1, 1000);
        repeat (2) @(posedge clk);

        // Drop enable on the edge that ends a burst, raise it again in the same
        // cycle or one to three cycles later
        begin_scenario("back-to-back bursts");
        burst(63, 0.4, 0);
        burst(0, 0, 0, .same_cycle(1'b1));
        burst(0, 0.4, 0);
        burst(63, 0, 0, .same_cycle(1'b1));
        burst(1, 2.5, 1);
        repeat (2) @(posedge clk);
        burst(62, 3.7, 0);
        repeat (2) @(posedge clk);

        begin_scenario("enable low in every phase, CLK running");
        foreach (drops[index]) interrupt(drops[index], BY_ENABLE, RUNNING, 1'b0, 1'b0);

        begin_scenario("enable low in every phase, CLK stopped");
        foreach (drops[index]) interrupt(drops[index], BY_ENABLE, STOPPED, index % 2, 1'b0);

        begin_scenario("rst_n low in every phase, CLK running");
        foreach (drops[index]) interrupt(drops[index], BY_RESET, RUNNING, 1'b0, index % 2);

        begin_scenario("rst_n low in every phase, CLK stopped");
        foreach (drops[index]) interrupt(drops[index], BY_RESET, STOPPED, index % 2, index % 2 == 0);

        // Raise enable with the clock stopped, then start the clock
        begin_scenario("enable rising with CLK stopped");
        for (int level = 0; level < 2; level++) begin
            level_name = "low";
            if (level) level_name = "high";
            @(posedge clk);
            stop_clock(level);
            burst_len = 6'd3;
            enable = 1'b1;
            #200;
            check({"CLK stopped ", level_name, ", no start without a clock"}, outputs_off(),
                  $sformatf("pd %b int_reset %b data_valid %b", pd, int_reset, data_valid));
            enable = 1'b0;
            #1 start_clock();
            burst(3, 1.7, 2, .quiet(1'b1));
            $display("  CLK stopped %s: no start until the clock runs", level_name);
        end

        // rst_n pulses while asleep and after a burst
        begin_scenario("rst_n pulses in power-down");
        repeat (3) @(posedge clk);
        #0.9 rst_n = 1'b0;
        #3 rst_n = 1'b1;
        repeat (10) @(posedge clk);
        #2.6 rst_n = 1'b0;
        repeat (10) @(posedge clk);
        #1.0 rst_n = 1'b1;
        burst(4, 0.7, 20);
        repeat (2) @(posedge clk);

        // Random pin events against the reference, from a fixed seed
        begin_scenario("random pin events");
        seed = 1234;
        void'($urandom(seed));
        soak_start = cycle;
        @(posedge clk);
        #0.7 phase = 0.7;
        for (int event_index = 0; event_index < 3000; event_index++) begin
            choice = $urandom_range(0, 99);
            steps = $urandom_range(0, 3) == 0 ? $urandom_range(0, 900) : $urandom_range(0, 90);
            next_phase = offsets[$urandom_range(0, 5)];
            #(steps * PERIOD + next_phase - phase + (next_phase <= phase ? PERIOD : 0.0));
            phase = next_phase;
            if (choice < 60) enable = !enable;
            else if (choice < 72) rst_n = !rst_n;
            else if (choice < 82) begin
                if (!enable || !rst_n || expect_edges > WAKE + LENGTH_READ) burst_len = 6'($urandom_range(0, 63));
            end
            else clock_running = !clock_running;
        end
        clock_running = 1'b1;
        $display("  3000 events over %0d cycles", cycle - soak_start);
        begin_scenario("end");

        $display("FINISHED: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
