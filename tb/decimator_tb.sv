// ============================================================================
// decimator_tb.sv -- self-checking testbench of sinc2_decimator
// ============================================================================

`timescale 1ns / 1ps

module decimator_tb;

    localparam real CLK_PERIOD = 40.0;
    localparam real CLOCK_HZ   = 25.0e6;
    localparam int  RATIO      = 125;
    localparam int  SPAN       = 2 * RATIO - 1;
    localparam int  GAIN       = RATIO * RATIO;
    localparam real PI         = 3.14159265358979;

    // Largest relative error of a tone's fitted amplitude against the
    // sinc-squared response. The codes are whole numbers, and their rounding
    // moves the fitted amplitude by up to about 0.2% at the weakest tone.
    localparam real TONE_TOLERANCE = 0.01;
    localparam int  TONE_SAMPLES   = 40;
    localparam real TONE_AMPLITUDE = 500.0;

    logic        clk        = 1'b0;
    logic        rst_n;
    logic [9:0]  code       = '0;
    logic        code_valid = 1'b0;
    logic [23:0] sample;
    logic        sample_valid;

    int checks   = 0;
    int failures = 0;
    int seed     = 11;

    // rising edges since the release of rst_n, the first one being 0
    int edge_index = -1;

    sinc2_decimator u_decimator (
        .clk          (clk),
        .rst_n        (rst_n),
        .code         (code),
        .code_valid   (code_valid),
        .sample       (sample),
        .sample_valid (sample_valid)
    );

    decimator_check #(.NAME("decimator"), .LATENCY(1)) u_check (
        .clk          (clk),
        .rst_n        (rst_n),
        .code         (code),
        .code_valid   (code_valid),
        .sample       (sample),
        .sample_valid (sample_valid)
    );

    always #(CLK_PERIOD / 2) clk = ~clk;

    always @(posedge clk)
        edge_index = rst_n === 1'b1 ? edge_index + 1 : -1;

    // ------------------------------------------------------------------------
    // Stimulus and output helpers
    // ------------------------------------------------------------------------

    // Inputs change at the falling edge, so the one driven after edge n is
    // taken at edge n + 1.
    task automatic restart();
        @(negedge clk);
        rst_n      = 1'b0;
        code       = '0;
        code_valid = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic drive(input int value, input bit valid);
        code       = 10'(value);
        code_valid = valid;
        @(negedge clk);
    endtask

    // The sample of output edge k is taken at edge 125 k + 124.
    function automatic int next_output(input int last);
        return ((last + 1) / RATIO) * RATIO + RATIO - 1;
    endfunction

    // drives one value until the falling edge after edge 'last'
    task automatic hold_until(input int value, input bit valid, input int last);
        while (edge_index < last)
            drive(value, valid);
    endtask

    task automatic expect_sample(input string what, input longint expected, input bit expected_valid);
        checks++;
        if (sample_valid !== expected_valid || (expected_valid && longint'(sample) != expected)) begin
            failures++;
            $display("FAIL %s: sample %0d valid %b, expected %0d valid %b",
                     what, sample, sample_valid, expected, expected_valid);
        end
    endtask

    // ------------------------------------------------------------------------
    // DC gain
    // ------------------------------------------------------------------------

    int dc_codes [4] = '{1, 2, 300, 1023};

    task automatic run_dc(input int value);
        restart();
        for (int k = 0; k < 4; k++) begin
            hold_until(value, 1'b1, k * RATIO + RATIO - 2);
            drive(value, 1'b1);
            expect_sample($sformatf("DC %0d, output %0d", value, k), longint'(value) * GAIN, k >= 1);
        end
    endtask

    // ------------------------------------------------------------------------
    // Steps
    // ------------------------------------------------------------------------

    // A step whose first new code is taken just after an output edge
    // (offset 0) leaves one mixed sample and settles in the second. Any other
    // offset inside the output period leaves two mixed samples and settles
    // in the third. With the first new code taken s edges late, the mixed
    // samples weigh it by (124 - s)(125 - s)/2 and 15625 - s(s + 1)/2.
    task automatic run_step(input int old_code, input int new_code, input int offset);
        int     boundary;
        longint first_weight  = (124 - offset) * (125 - offset) / 2;
        longint second_weight = GAIN - offset * (offset + 1) / 2;
        longint expected [3];

        if (offset == 0) begin
            expected[0] = 7875 * longint'(old_code) + 7750 * longint'(new_code);
            expected[1] = longint'(new_code) * GAIN;
        end else begin
            expected[0] = first_weight * new_code + (GAIN - first_weight) * old_code;
            expected[1] = second_weight * new_code + (GAIN - second_weight) * old_code;
        end
        expected[2] = longint'(new_code) * GAIN;

        restart();
        boundary = 3 * RATIO - 1;
        hold_until(old_code, 1'b1, boundary - 1);
        drive(old_code, 1'b1);
        expect_sample($sformatf("step %0d to %0d, old_code", old_code, new_code), longint'(old_code) * GAIN, 1'b1);
        hold_until(old_code, 1'b1, boundary + offset);

        for (int k = 0; k < 3; k++) begin
            hold_until(new_code, 1'b1, boundary + (k + 1) * RATIO - 1);
            drive(new_code, 1'b1);
            expect_sample($sformatf("step %0d to %0d at offset %0d, output %0d", old_code, new_code, offset, k + 1),
                          expected[k], 1'b1);
        end
    endtask

    // ------------------------------------------------------------------------
    // Tones
    // ------------------------------------------------------------------------

    function automatic real sinc2_gain(input real frequency);
        real x = PI * frequency / CLOCK_HZ;
        real ratio = $sin(RATIO * x) / (RATIO * $sin(x));
        return ratio * ratio;
    endfunction

    // Fits the valid samples to a sine at the tone's frequency over a
    // whole number of output periods, so the cosine and sine terms are
    // orthogonal and the mean drops out.
    task automatic run_tone(input real frequency);
        real in_phase   = 0.0;
        real quadrature = 0.0;
        real amplitude;
        real expected   = TONE_AMPLITUDE * sinc2_gain(frequency);
        real angle;
        int  fitted     = 0;

        restart();
        while (fitted < TONE_SAMPLES) begin
            angle = 2.0 * PI * frequency * (edge_index + 1) / CLOCK_HZ;
            drive(int'($floor(512.0 + TONE_AMPLITUDE * $sin(angle + 0.3) + 0.5)), 1'b1);
            if (sample_valid === 1'b1) begin
                angle      = 2.0 * PI * frequency * edge_index / CLOCK_HZ;
                in_phase   += ($itor(sample) / GAIN - 512.0) * $cos(angle);
                quadrature += ($itor(sample) / GAIN - 512.0) * $sin(angle);
                fitted++;
            end
        end
        amplitude = 2.0 / TONE_SAMPLES * $sqrt(in_phase * in_phase + quadrature * quadrature);

        checks++;
        $display("INFO tone %0.0f kHz: amplitude %0.4f, expected %0.4f (%0.2f dB), error %0.3f%%",
                 frequency / 1.0e3, amplitude, expected, 20.0 * $log10(sinc2_gain(frequency)),
                 100.0 * (amplitude / expected - 1.0));
        if (amplitude > expected * (1.0 + TONE_TOLERANCE) || amplitude < expected * (1.0 - TONE_TOLERANCE)) begin
            failures++;
            $display("FAIL tone %0.0f kHz: amplitude %0.4f, expected %0.4f", frequency / 1.0e3, amplitude,
                     expected);
        end
    endtask

    // 50 kHz is the band edge and 150 kHz its first alias. 20 kHz and 180 kHz
    // are another tone and its alias (200 kHz - f).
    real tones [4] = '{50.0e3, 150.0e3, 20.0e3, 180.0e3};

    // ------------------------------------------------------------------------
    // Valid flag
    // ------------------------------------------------------------------------

    int invalid_offsets [4] = '{0, 1, 60, 124};

    // With valid codes from the release on, output edge 0 (124) is invalid
    // and output edge 1 (249) is the first valid one. One invalid code
    // removes the two samples whose windows hold it, or only one when it is
    // taken at an output edge, because the windows overlap by 124 codes.
    task automatic run_valid_rules();
        int lost;
        int expected_lost;

        restart();
        hold_until(77, 1'b1, RATIO - 2);
        drive(77, 1'b1);
        expect_sample("first output edge after release", 0, 1'b0);
        hold_until(77, 1'b1, 2 * RATIO - 2);
        drive(77, 1'b1);
        expect_sample("second output edge after release", 77 * GAIN, 1'b1);

        foreach (invalid_offsets[i]) begin
            hold_until(77, 1'b1, edge_index + invalid_offsets[i]);
            drive(900, 1'b0);
            expected_lost = edge_index % RATIO == RATIO - 1 ? 1 : 2;
            lost = 0;
            for (int k = 0; k < 3; k++) begin
                hold_until(77, 1'b1, next_output(edge_index) - 1);
                drive(77, 1'b1);
                lost += sample_valid !== 1'b1;
            end
            checks++;
            if (lost != expected_lost) begin
                failures++;
                $display("FAIL one invalid code %0d edges ahead removed %0d samples, expected %0d",
                         invalid_offsets[i], lost, expected_lost);
            end
        end

        // valid and invalid codes at random
        for (int n = 0; n < 12 * RATIO; n++)
            drive($dist_uniform(seed, 0, 1023), $dist_uniform(seed, 0, 99) != 0);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        rst_n = 1'b1;
        #1 rst_n = 1'b0;

        foreach (dc_codes[i])
            run_dc(dc_codes[i]);

        run_step(200, 700, 0);
        run_step(700, 200, 0);
        run_step(200, 700, 60);
        run_step(1023, 0, 1);

        foreach (tones[i])
            run_tone(tones[i]);

        run_valid_rules();

        $display("checks = %0d", checks + u_check.checks);
        $display("valid_samples = %0d", u_check.valid_samples);
        $display("failures = %0d", failures + u_check.failures);
        $finish;
    end

endmodule
