// ============================================================================
// channel_logic_tb.sv -- self-checking ring-model testbench of channel_logic
// ============================================================================

`timescale 1ns / 1fs

module channel_logic_tb;

    localparam real CLK_PERIOD = 40.0;
    localparam int  SETTLE     = 6;     // clocks after rst_n with code_valid low
    localparam int  CHECKED    = 8;     // valid codes checked in each trial
    localparam int  OFFSETS    = 32;    // sample positions swept over a period

    // Liberty clock-to-output of sg13g2_dfrbpq_1 at light load (ns)
    localparam real FAST_PRESCALER = 0.13;
    localparam real FAST_RIPPLE    = 0.14;
    localparam real SLOW_PRESCALER = 0.28;
    localparam real SLOW_RIPPLE    = 0.39;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] phase = '0;

    logic [9:0] code  [3];
    logic       valid [3];

    int late_codes      = 0;
    int failures        = 0;
    int unknown_outputs = 0;
    int checked_codes   = 0;

    string dut_name [3] = '{"ideal", "fast", "slow"};

    // ------------------------------------------------------------------------
    // Devices under test
    // ------------------------------------------------------------------------

    // The kit's cell models carry no delays, so the gate-level copies are alike.
`ifdef GATE_LEVEL
    `define CLOCK_TO_Q(prescaler, ripple)
`else
    `define CLOCK_TO_Q(prescaler, ripple) #(.PRESCALER_DELAY(prescaler), .RIPPLE_DELAY(ripple))
`endif

    channel_logic u_ideal (
        .clk(clk), .rst_n(rst_n), .phase(phase), .code(code[0]), .code_valid(valid[0])
    );

    channel_logic `CLOCK_TO_Q(FAST_PRESCALER, FAST_RIPPLE) u_fast (
        .clk(clk), .rst_n(rst_n), .phase(phase), .code(code[1]), .code_valid(valid[1])
    );

    channel_logic `CLOCK_TO_Q(SLOW_PRESCALER, SLOW_RIPPLE) u_slow (
        .clk(clk), .rst_n(rst_n), .phase(phase), .code(code[2]), .code_valid(valid[2])
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Ring model
    // ------------------------------------------------------------------------

    // Edge i is at origin + i * period / 16. Phase i mod 16 rises on it and
    // phase (i + 8) mod 16 falls.
    task automatic run_ring(input real period, input real origin);
        longint edge_index = longint'($ceil(($realtime - origin) * 16.0 / period));
        for (longint i = edge_index - 8; i < edge_index; i++)
            phase[int'(i % 16)] = 1'b1;
        for (longint i = edge_index - 16; i < edge_index - 8; i++)
            phase[int'(i % 16)] = 1'b0;
        forever begin
            #(origin + edge_index * period / 16.0 - $realtime);
            phase[int'(edge_index % 16)]       = 1'b1;
            phase[int'((edge_index + 8) % 16)] = 1'b0;
            edge_index++;
        end
    endtask

    // ------------------------------------------------------------------------
    // One trial: reset, then check code_valid and every valid code
    // ------------------------------------------------------------------------

    // The clk edge of the trial's second sample sees ring phase 'position'
    // (fraction of a period after a phase[0] rise).
    task automatic run_trial(input real frequency_mhz, input real position);
        real period   = 1000.0 / frequency_mhz;
        real advance  = 16.0 * frequency_mhz * CLK_PERIOD / 1000.0;
        int  low      = int'($floor(advance));
        real sample;
        real origin;

        @(negedge clk);
        sample = $realtime + CLK_PERIOD * (4 + SETTLE - 1) - CLK_PERIOD / 2;
        origin = sample - position * period - $ceil(sample / period + 2.0) * period;

        fork
            run_ring(period, origin);
            begin
                rst_n = 1'b0;
                repeat (3) @(negedge clk);
                check_known();
                rst_n = 1'b1;
                for (int n = 1; n <= SETTLE + CHECKED; n++) begin
                    @(negedge clk);
                    check_known();
                    for (int d = 0; d < 3; d++)
                        if (n <= SETTLE && valid[d] !== 1'b0) begin
                            failures++;
                            $display("FAIL %s %0.1f MHz at %0.4f: code_valid high %0d clocks after reset",
                                     dut_name[d], frequency_mhz, position, n);
                        end else if (n > SETTLE && valid[d] !== 1'b1) begin
                            failures++;
                            $display("FAIL %s %0.1f MHz at %0.4f: code_valid low %0d clocks after reset",
                                     dut_name[d], frequency_mhz, position, n);
                        end else if (n > SETTLE && code[d] != low && code[d] != low + 1) begin
                            failures++;
                            $display("FAIL %s %0.1f MHz at %0.4f: code %0d, expected %0d or %0d",
                                     dut_name[d], frequency_mhz, position, code[d], low, low + 1);
                        end else if (n > SETTLE) begin
                            checked_codes++;
                        end
                end
            end
        join_any
        disable fork;
    endtask

    // ------------------------------------------------------------------------
    // Late and interrupted ring
    // ------------------------------------------------------------------------

    // The ring sits in its latched common-mode state (p(k) = p(k + 8), even
    // and odd phases apart) until start, runs until stop, stands still until
    // restart and then runs on from where it stopped. Edge i comes after i
    // sixteenths of a period of running time.
    task automatic late_ring(input real period, input real start, input real stop, input real restart);
        real when;
        phase = 16'hAAAA;
        #(start - $realtime);
        phase = 16'hFF00;
        for (longint i = 0; ; i++) begin
            when = start + i * period / 16.0;
            if (when >= stop)
                when = restart + (when - stop);
            #(when - $realtime);
            phase[int'(i % 16)]       = 1'b1;
            phase[int'((i + 8) % 16)] = 1'b0;
        end
    endtask

    // Each stop and start falls in the middle of a clock period, so the code
    // of that period is a part of a full one. No such code may be valid, the
    // flag must stay low while the ring is silent, and it must come back
    // once the ring runs.
    task automatic run_late_trial(input real frequency_mhz);
        real advance = 16.0 * frequency_mhz * CLK_PERIOD / 1000.0;
        int  low     = int'($floor(advance));
        real release_time;
        real start;
        real stop;
        real restart;
        real finish;
        real now;

        @(negedge clk);
        rst_n = 1'b0;
        phase = 16'hAAAA;
        repeat (3) @(negedge clk);
        check_known();
        rst_n = 1'b1;
        release_time = $realtime;
        start   = release_time + 500.0 + 0.45 * CLK_PERIOD;
        stop    = start + 30.3 * CLK_PERIOD;
        restart = stop + 15.4 * CLK_PERIOD;
        finish  = restart + 25.0 * CLK_PERIOD;

        fork
            late_ring(1000.0 / frequency_mhz, start, stop, restart);
            while ($realtime < finish) begin
                @(negedge clk);
                now = $realtime;
                check_known();
                for (int d = 0; d < 3; d++) begin
                    if (valid[d] === 1'b1 && code[d] != low && code[d] != low + 1) begin
                        failures++;
                        $display("FAIL %s late ring %0.1f MHz at %0.1f ns: code %0d flagged valid, expected %0d or %0d",
                                 dut_name[d], frequency_mhz, now - release_time, code[d], low, low + 1);
                    end else if (valid[d] === 1'b1) begin
                        late_codes++;
                    end
                    if (valid[d] !== 1'b0 && (now < start + 2 * CLK_PERIOD
                                              || now > stop + 4 * CLK_PERIOD && now < restart + 2 * CLK_PERIOD)) begin
                        failures++;
                        $display("FAIL %s late ring %0.1f MHz at %0.1f ns: code_valid high while the ring is silent",
                                 dut_name[d], frequency_mhz, now - release_time);
                    end
                    if (valid[d] !== 1'b1 && (now > start + 12 * CLK_PERIOD && now < stop
                                              || now > restart + 8 * CLK_PERIOD)) begin
                        failures++;
                        $display("FAIL %s late ring %0.1f MHz at %0.1f ns: code_valid low while the ring runs",
                                 dut_name[d], frequency_mhz, now - release_time);
                    end
                end
            end
        join_any
        disable fork;
    endtask

    task automatic check_known();
        for (int d = 0; d < 3; d++)
            if ($isunknown(valid[d]) || $isunknown(code[d])) begin
                unknown_outputs++;
                $display("FAIL %s: unknown output at %0.3f ns", dut_name[d], $realtime);
            end
    endtask

    // ------------------------------------------------------------------------
    // Sweep
    // ------------------------------------------------------------------------

    // At 100 and 800 MHz every sample sees the same ring phase, so 799 MHz
    // is added to let the sample walk through a phase[0] edge at full speed.
    real frequencies [4] = '{100.0, 333.0, 799.0, 800.0};

    // sample 10 ps, 50 ps and 90 ps after a phase[0] edge, and 50 ps before
    real near_edge [4] = '{0.01, 0.05, 0.09, -0.05};

    initial begin
        foreach (frequencies[i]) begin
            for (int j = 0; j < OFFSETS; j++)
                run_trial(frequencies[i], (j + 0.5) / OFFSETS);
            foreach (near_edge[k])
                run_trial(frequencies[i], near_edge[k] * frequencies[i] / 1000.0
                                          + (near_edge[k] < 0.0 ? 1.0 : 0.0));
        end
        foreach (frequencies[i])
            run_late_trial(frequencies[i]);

        $display("checked_codes = %0d", checked_codes);
        $display("late_codes = %0d", late_codes);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        if (failures != 0 || unknown_outputs != 0 || checked_codes == 0 || late_codes == 0)
            $fatal(1, "channel_logic_tb failed");
        $finish;
    end

endmodule
