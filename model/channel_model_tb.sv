// ============================================================================
// channel_model_tb.sv -- transfer and tone runs of the channel model
// ============================================================================

`timescale 1ns / 1fs

// +mode=transfer reads bridge midpoints (V), one a line, from +inputs=PATH
// and writes each with the model's ring frequency (Hz) to +output=PATH.
// +mode=tone drives a sine of +amplitude=FRACTION of VDD at +tone=HZ around
// VDD/2 and writes +samples=N decimated samples, one a line, to +output=PATH.
module channel_model_tb;

    localparam real CLOCK_NS = 40.0;
    localparam real PI       = 3.14159265358979;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        ring_ready = 1'b0;
    real         bridge;
    logic [9:0]  total;
    real         frequency;
    logic [9:0]  code;
    logic        code_valid;
    logic [23:0] sample;
    logic        sample_valid;

    string mode;
    string output_path;
    real   tone;
    real   amplitude;
    int    samples;
    int    written;
    int    output_file;

    channel_model model (
        .clk       (clk),
        .bridge    (bridge),
        .total     (total),
        .frequency (frequency)
    );

    first_difference difference (
        .clk        (clk),
        .rst_n      (rst_n),
        .ring_ready (ring_ready),
        .total      (total),
        .code       (code),
        .code_valid (code_valid)
    );

    sinc2_decimator decimator (
        .clk          (clk),
        .rst_n        (rst_n),
        .code         (code),
        .code_valid   (code_valid),
        .sample       (sample),
        .sample_valid (sample_valid)
    );

    // ------------------------------------------------------------------------
    // Transfer at listed midpoints
    // ------------------------------------------------------------------------

    task automatic transfer;
        string inputs_path;
        int    inputs_file;
        real   midpoint;
        int    count;
        if (!$value$plusargs("inputs=%s", inputs_path)) begin
            $display("channel_model_tb: no +inputs=PATH");
            $fatal(1);
        end
        inputs_file = $fopen(inputs_path, "r");
        if (inputs_file == 0) begin
            $display("channel_model_tb: cannot open %s", inputs_path);
            $fatal(1);
        end
        count = 0;
        while ($fscanf(inputs_file, "%f", midpoint) == 1) begin
            $fdisplay(output_file, "%.9e %.9e", midpoint, model.frequency_at(midpoint));
            count++;
        end
        $fclose(inputs_file);
        if (count == 0) begin
            $display("channel_model_tb: no inputs in %s", inputs_path);
            $fatal(1);
        end
    endtask

    // ------------------------------------------------------------------------
    // Tone through the difference and the decimator
    // ------------------------------------------------------------------------

    always #(CLOCK_NS / 2.0) if (mode == "tone") clk = ~clk;

    // midpoint at the middle of the clock that the model integrates next
    always @(negedge clk)
        bridge = model.vdd / 2.0 + amplitude * model.vdd * $sin(2.0 * PI * tone * $realtime * 1.0e-9);

    always @(posedge clk)
        if (sample_valid && written < samples) begin
            $fdisplay(output_file, "%0d", sample);
            written++;
            if (written == samples) begin
                $fclose(output_file);
                $finish;
            end
        end

    initial begin
        if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("output=%s", output_path)) begin
            $display("channel_model_tb: +mode and +output are needed");
            $fatal(1);
        end
        output_file = $fopen(output_path, "w");
        if (output_file == 0) begin
            $display("channel_model_tb: cannot write %s", output_path);
            $fatal(1);
        end
        written = 0;
        #1;

        if (mode == "transfer") begin
            transfer();
            $fclose(output_file);
            $finish;
        end else if (mode == "tone") begin
            if (!$value$plusargs("tone=%f", tone) || !$value$plusargs("amplitude=%f", amplitude)
                || !$value$plusargs("samples=%d", samples)) begin
                $display("channel_model_tb: +tone, +amplitude and +samples are needed");
                $fatal(1);
            end
            bridge = model.vdd / 2.0;
            repeat (3) @(posedge clk);
            rst_n = 1'b1;
            repeat (2) @(posedge clk);
            ring_ready = 1'b1;

            // every sample due, with room for the decimator to fill
            repeat ((samples + 4) * 125 + 300) @(posedge clk);
            $display("channel_model_tb: %0d of %0d samples", written, samples);
            $fatal(1);
        end else begin
            $display("channel_model_tb: unknown mode %s", mode);
            $fatal(1);
        end
    end

endmodule
