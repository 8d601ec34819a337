// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 4.0;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic rst_n;
    logic enable;
    logic [5:0] burst_len = 6'd0;
    wire pd, int_reset, data_valid;

    logic armed = 1'b0;
    int checks = 0;
    int unknown_outputs = 0;
    int pin_events = 0;
    string last_event = "power-on";

    sequencer dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .burst_len(burst_len),
        .pd(pd),
        .int_reset(int_reset),
        .data_valid(data_valid)
    );

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    function automatic string output_name(input int index);
        if (index == 2) return "pd";
        if (index == 1) return "int_reset";
        return "data_valid";
    endfunction

    // Count every unknown output from the first reset on
    task automatic inspect(input string moment);
        logic [2:0] found;
        if (!armed) return;
        found = {pd, int_reset, data_valid};
        checks++;
        for (int index = 0; index < 3; index++)
            if ($isunknown(found[index])) begin
                unknown_outputs++;
                if (unknown_outputs <= 20)
                    $display("UNKNOWN %s %b %s at %0.2f ns, after %s",
                             output_name(index),
                             found[index], moment, $realtime, last_event);
            end
    endtask

    always @(posedge clk) #0.05 inspect("after CLK rise");
    always @(negedge clk) #0.05 inspect("after CLK fall");
    always @(rst_n, enable, burst_len) #0.05 inspect("after a pin event");
    always @(pd, int_reset, data_valid) #0 inspect("on an output change");

    // Apply one pin event and name it
    task automatic apply(input int kind);
        pin_events++;
        case (kind)
            0: begin
                enable = !enable;
                last_event = "enable falling";
                if (enable) last_event = "enable rising";
            end
            1: begin
                rst_n = !rst_n;
                last_event = "rst_n falling";
                if (rst_n) last_event = "rst_n rising";
            end
            2: begin
                burst_len = 6'($urandom_range(0, 63));
                last_event = "a burst_len change";
            end
            default: begin
                clock_running = !clock_running;
                last_event = "CLK stopping";
                if (clock_running) last_event = "CLK starting";
            end
        endcase
    endtask

    // Step to a point in the cycle clear of both CLK edges
    task automatic settle_in_cycle(input int cycles);
        if (clock_running) begin
            repeat (cycles) @(posedge clk);
            #0.7;
        end
        else #(cycles * PERIOD);
    endtask

    int points[12] = '{0, 1, 2, 3, 20, 43, 60, 75, 83, 100, 138, 160};
    int seed;
    int kind;

    initial begin
        #20_000_000;
        $fatal(1, "the reset test did not finish within 20 ms of simulated time");
    end

    initial begin
        // Drive the pins from unknown, as at power-on
        $display("power-on: pins from unknown to low, rst_n released");
        #1 rst_n = 1'b0;
        enable = 1'b0;
        armed = 1'b1;
        last_event = "reset";
        #0.05 inspect("after reset");
        #4 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // Apply each pin event in every phase of a burst
        for (int event_kind = 0; event_kind < 6; event_kind++) begin
            $display("each phase: event kind %0d", event_kind);
            foreach (points[index]) begin
                burst_len = 6'd0;
                @(posedge clk);
                #1.3 enable = 1'b1;
                pin_events++;
                last_event = "enable rising";
                settle_in_cycle(points[index]);
                case (event_kind)
                    0: apply(0);
                    1: apply(1);
                    2: apply(2);
                    3: begin
                        apply(3);
                        #3 apply(0);
                    end
                    4: begin
                        apply(3);
                        #3 apply(1);
                    end
                    default: begin
                        apply(1);
                        #3 apply(1);
                    end
                endcase
                #40;
                clock_running = 1'b1;
                settle_in_cycle(100);
                enable = 1'b0;
                rst_n = 1'b1;
                settle_in_cycle(3);
            end
        end

        // Random pin events from a fixed seed
        $display("random pin events");
        seed = 99;
        void'($urandom(seed));
        for (int event_index = 0; event_index < 3000; event_index++) begin
            kind = $urandom_range(0, 9);
            settle_in_cycle($urandom_range(0, 3) == 0 ? $urandom_range(0, 700) : $urandom_range(0, 60));
            #($urandom_range(0, 2) * 0.8);
            apply(kind < 5 ? 0 : kind < 7 ? 1 : kind < 9 ? 2 : 3);
        end
        clock_running = 1'b1;
        settle_in_cycle(10);

        $display("FINISHED: %0d checks after %0d pin events, %0d unknown outputs", checks, pin_events, unknown_outputs);
        $finish;
    end

endmodule
