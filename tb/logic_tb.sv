// ============================================================================
// logic_tb.sv -- self-checking testbench of channel_logic on the ring model
// ============================================================================

`timescale 1ns / 1fs

module logic_tb;

    localparam real CLK_PERIOD = 40.0;
    localparam int  COPIES     = 3;
    localparam int  SHOWN      = 30;

    // ------------------------------------------------------------------------
    // Clock-to-output of the ring-rate flops
    // ------------------------------------------------------------------------

    // sg13g2_dfrbpq_1, CLK to Q, from the tables cell_rise and cell_fall of
    // the kit's sg13g2_stdcell_slow_1p08V_125C.lib (larger of the two) and
    // sg13g2_stdcell_fast_1p32V_m40C.lib (smaller of the two), in ns:
    //
    //   flop        corner  CLK transition  Q load    cell_rise  cell_fall  used
    //   prescaler   slow    0.0966 ns       0.039 pF  0.455922   0.432757   0.456
    //   ripple      slow    0.174 ns        0.0234 pF 0.422251   0.409041   0.422
    //   prescaler   fast    0.0966 ns       0.039 pF  0.205145   0.195283   0.195
    //   ripple      fast    0.0966 ns       0.0234 pF 0.177468   0.172001   0.172
    //
    // The prescaler's upper bit clocks about a dozen flops (0.039 pF). A
    // ripple stage drives the next stage and two holding registers
    // (0.0234 pF), and its clock is the previous stage's output, whose slow
    // transition (0.159 ns) is rounded up to the next table point.
    localparam real SLOW_PRESCALER = 0.456;
    localparam real SLOW_RIPPLE    = 0.422;
    localparam real FAST_PRESCALER = 0.195;
    localparam real FAST_RIPPLE    = 0.172;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b1;
    logic [15:0] phase;

    logic        ring_enable = 1'b0;
    real         ring_period = 1.25;

    logic [9:0]  code         [COPIES];
    logic        code_valid   [COPIES];
    logic [23:0] sample       [COPIES];
    logic        sample_valid [COPIES];

    string copy_name [COPIES] = '{"ideal", "fast", "slow"};

    int seed            = 29;
    int failures        = 0;
    int checked_codes   = 0;
    int checked_flags   = 0;
    int dropped_flags   = 0;
    int late_releases   = 0;

    // ------------------------------------------------------------------------
    // Ring model and devices under test
    // ------------------------------------------------------------------------

    ring #(.SEED(5)) u_ring (
        .enable (ring_enable),
        .period (ring_period),
        .phase  (phase)
    );

    channel_logic u_ideal (
        .clk(clk), .rst_n(rst_n), .phase(phase), .code(code[0]), .code_valid(code_valid[0]),
        .sample(sample[0]), .sample_valid(sample_valid[0])
    );

    channel_logic #(.PRESCALER_DELAY(FAST_PRESCALER), .RIPPLE_DELAY(FAST_RIPPLE)) u_fast (
        .clk(clk), .rst_n(rst_n), .phase(phase), .code(code[1]), .code_valid(code_valid[1]),
        .sample(sample[1]), .sample_valid(sample_valid[1])
    );

    channel_logic #(.PRESCALER_DELAY(SLOW_PRESCALER), .RIPPLE_DELAY(SLOW_RIPPLE)) u_slow (
        .clk(clk), .rst_n(rst_n), .phase(phase), .code(code[2]), .code_valid(code_valid[2]),
        .sample(sample[2]), .sample_valid(sample_valid[2])
    );

    // sample references
    decimator_check #(.NAME("ideal decimator"), .LATENCY(3)) u_ideal_check (
        .clk(clk), .rst_n(rst_n), .code(code[0]), .code_valid(code_valid[0]),
        .sample(sample[0]), .sample_valid(sample_valid[0])
    );

    decimator_check #(.NAME("fast decimator"), .LATENCY(3)) u_fast_check (
        .clk(clk), .rst_n(rst_n), .code(code[1]), .code_valid(code_valid[1]),
        .sample(sample[1]), .sample_valid(sample_valid[1])
    );

    decimator_check #(.NAME("slow decimator"), .LATENCY(3)) u_slow_check (
        .clk(clk), .rst_n(rst_n), .code(code[2]), .code_valid(code_valid[2]),
        .sample(sample[2]), .sample_valid(sample_valid[2])
    );

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    // A slip stretches one low phase, so the clock edge moves across the
    // ring period from one trial to the next.
    real slip = 0.0;

    initial forever begin
        #(CLK_PERIOD / 2) clk = 1'b1;
        #(CLK_PERIOD / 2) clk = 1'b0;
        if (slip > 0.0) begin
            #(slip);
            slip = 0.0;
        end
    end

    // ------------------------------------------------------------------------
    // Reference: ring edges and the code_valid rule
    // ------------------------------------------------------------------------

    // Each ring edge raises one phase. The phases that start high
    // count once at time 0, which no clock period spans.
    longint ring_edges = 0;

    for (genvar k = 0; k < 16; k++) begin : g_edge
        always @(posedge phase[k]) ring_edges++;
    end

    // The ring-side reset synchroniser releases on the second rise of
    // phase[0] after rst_n.
    int p0_rises      = 0;
    bit ring_released = 1'b0;

    always @(negedge rst_n) begin
        p0_rises      = 0;
        ring_released = 1'b0;
    end

    always @(posedge phase[0])
        if (rst_n === 1'b1) begin
            p0_rises++;
            if (p0_rises >= 2)
                ring_released = 1'b1;
        end

    // The clock-side synchroniser lets the phase sampler run from the third
    // rising edge after rst_n. The edge 'ready' is the first at which it
    // takes the released ring-side reset, and no code may be valid before
    // edge ready + 4. From there on, the code after edge n is the count of
    // ring edges between edges n - 3 and n - 2, and code_valid must be high
    // if and only if the ring moved between edges n - 4 and n - 3, n - 3 and
    // n - 2, and n - 2 and n - 1.
    int     clock_index   = 0;
    int     after_release = 0;
    int     ready         = -1;
    bit     reset_pulse   = 1'b1;
    bit     restarted     = 1'b1;
    bit     expect_valid  = 1'b0;
    bit     was_valid     = 1'b0;
    int     expect_code   = 0;
    longint counts [$];

    always @(negedge rst_n) reset_pulse = 1'b1;

    always @(posedge clk) begin
        clock_index++;
        counts.push_back(ring_edges);
        if (counts.size() > 5)
            void'(counts.pop_front());

        restarted = !rst_n || reset_pulse;
        if (restarted) begin
            after_release = rst_n ? 1 : 0;
            reset_pulse   = 1'b0;
            ready         = -1;
        end else begin
            after_release++;
        end

        if (ready < 0 && after_release >= 3 && ring_released) begin
            ready = clock_index;
            if (after_release > 3)
                late_releases++;
        end

        was_valid    = expect_valid;
        expect_valid = ready >= 0 && clock_index >= ready + 4 && counts.size() == 5
                       && counts[1] != counts[0] && counts[2] != counts[1] && counts[3] != counts[2];
        expect_code  = counts.size() == 5 ? int'((counts[2] - counts[1]) % 1024) : 0;
        if (was_valid && !expect_valid && !restarted)
            dropped_flags++;
    end

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN)
            $display("FAIL %s", message);
    endtask

    always @(negedge clk)
        for (int d = 0; d < COPIES; d++) begin
            checked_flags++;
            if (!rst_n || reset_pulse) begin
                if (code_valid[d] !== 1'b0)
                    fail($sformatf("%s at %0.3f ns: code_valid high in reset", copy_name[d], $realtime));
            end else if (code_valid[d] !== expect_valid) begin
                fail($sformatf("%s at %0.3f ns, ring period %0.4f ns: code_valid %b, expected %b",
                               copy_name[d], $realtime, ring_period, code_valid[d], expect_valid));
            end else if (expect_valid) begin
                checked_codes++;
                if (code[d] !== 10'(expect_code))
                    fail($sformatf("%s at %0.3f ns, ring period %0.4f ns: code %0d, expected %0d",
                                   copy_name[d], $realtime, ring_period, code[d], expect_code));
            end
        end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * $dist_uniform(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Two unequal sets of edge shares. The eight stages differ by up to 15%,
    // and the rising and falling halves of the period differ by 6%, one way
    // in the first set and the other way in the second.
    real stage_weight [8] = '{1.10, 0.92, 1.05, 0.85, 1.15, 0.97, 0.90, 1.06};

    task automatic set_shares(input int set);
        real total = 0.0;
        real asymmetry = set == 0 ? 0.06 : -0.06;
        real weight [16];
        for (int k = 0; k < 16; k++) begin
            weight[k] = stage_weight[k % 8] * (k < 8 ? 1.0 + asymmetry : 1.0 - asymmetry);
            total += weight[k];
        end
        for (int k = 0; k < 16; k++)
            u_ring.share[k] = weight[k] / total;
    endtask

    // rst_n low at a random point of the clock period, for 1 ns to 3 clocks
    task automatic pulse_reset();
        #(uniform(0.0, CLK_PERIOD));
        rst_n = 1'b0;
        #(uniform(1.0, 3.0 * CLK_PERIOD));
        rst_n = 1'b1;
    endtask

    task automatic clocks(input real count);
        #(count * CLK_PERIOD);
    endtask

    // ------------------------------------------------------------------------
    // Sweep of the ring period and the clock edge
    // ------------------------------------------------------------------------

    // 1.25 ns and 10 ns are the ends of the ring's range. Periods that divide
    // the clock period keep the ring's phase at the clock edge fixed within
    // a trial, so each trial slips the clock by a 32nd of the ring period.
    // The others let the phase walk.
    localparam int OFFSETS      = 32;
    localparam int TRIAL_CLOCKS = 10;

    real periods [8] = '{1.25, 1.2731, 1.6, 2.5, 3.317, 5.0, 7.13, 10.0};

    task automatic sweep();
        ring_enable = 1'b1;
        foreach (periods[i]) begin
            ring_period = periods[i];
            set_shares(i % 2);
            for (int j = 0; j < OFFSETS; j++) begin
                slip = periods[i] / OFFSETS + 0.0007;
                pulse_reset();
                repeat (TRIAL_CLOCKS) @(negedge clk);
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Late start, stops and resets of a stopped ring
    // ------------------------------------------------------------------------

    real stop_periods [3] = '{1.25, 3.317, 10.0};
    real stop_lengths [4] = '{0.3, 1.0, 2.5, 9.0};

    task automatic interruptions(input real period);
        ring_period = period;

        // ring starting late after the release
        ring_enable = 1'b0;
        pulse_reset();
        clocks(uniform(0.5, 8.0));
        ring_enable = 1'b1;
        clocks(12.0);

        // stops from a fraction of a clock to several clocks
        foreach (stop_lengths[i]) begin
            clocks(uniform(0.0, 1.0));
            ring_enable = 1'b0;
            clocks(stop_lengths[i] * uniform(0.8, 1.2));
            ring_enable = 1'b1;
            clocks(10.0);
        end

        // reset asserted and released while the ring stands still
        ring_enable = 1'b0;
        clocks(uniform(0.0, 2.0));
        pulse_reset();
        clocks(uniform(0.0, 4.0));
        ring_enable = 1'b1;
        clocks(12.0);

        // ring stopping before its reset is released, within two periods
        pulse_reset();
        #(uniform(0.0, 2.0 * period));
        ring_enable = 1'b0;
        clocks(uniform(1.0, 5.0));
        ring_enable = 1'b1;
        clocks(12.0);

        // reset asserted while the ring stands still and released after it
        // restarts
        ring_enable = 1'b0;
        clocks(uniform(0.5, 2.0));
        #(uniform(0.0, CLK_PERIOD));
        rst_n = 1'b0;
        clocks(uniform(0.2, 2.0));
        ring_enable = 1'b1;
        clocks(uniform(0.1, 2.0));
        rst_n = 1'b1;
        clocks(12.0);
    endtask

    // ------------------------------------------------------------------------
    // Long runs for the decimator
    // ------------------------------------------------------------------------

    // Each run holds rst_n high long enough for two or more valid samples.
    task automatic steady(input real period, input int count);
        ring_enable = 1'b1;
        ring_period = period;
        pulse_reset();
        clocks(count);
    endtask

    // The period jumps at random times between the ends of the range.
    task automatic wandering(input int count);
        ring_enable = 1'b1;
        pulse_reset();
        for (int n = 0; n < count; n++) begin
            #(uniform(0.0, 2.0 * CLK_PERIOD));
            ring_period = uniform(1.25, 10.0);
        end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    int checked_samples;

    initial begin
        set_shares(0);
        #1 rst_n = 1'b0;

        sweep();

        u_ring.jitter_rms = 0.001;
        foreach (stop_periods[i]) begin
            set_shares(i % 2);
            repeat (2)
                interruptions(stop_periods[i]);
        end

        u_ring.jitter_rms = 0.002;
        steady(1.25, 520);
        steady(10.0, 520);
        wandering(450);

        checked_samples = u_ideal_check.valid_samples + u_fast_check.valid_samples
                        + u_slow_check.valid_samples;
        if (checked_codes == 0 || checked_samples == 0 || dropped_flags == 0 || late_releases == 0)
            fail($sformatf("coverage: %0d codes, %0d samples, %0d drops of code_valid, %0d late releases",
                           checked_codes, checked_samples, dropped_flags, late_releases));

        $display("checked_codes = %0d", checked_codes);
        $display("checked_flags = %0d", checked_flags);
        $display("checked_samples = %0d", checked_samples);
        $display("dropped_flags = %0d", dropped_flags);
        $display("late_releases = %0d", late_releases);
        $display("failures = %0d", failures + u_ideal_check.failures + u_fast_check.failures
                                   + u_slow_check.failures);
        $finish;
    end

endmodule
