// ============================================================================
// power_tb.sv -- switching activity of the gate-level logic
// ============================================================================

`timescale 1ns / 1ps

// The ring runs at +ring_ns from the start. Phase k rises k sixteenths of a
// period after phase[0] and falls half a period after its rise. The VCD
// covers +cycles clock periods from the tenth clock after the reset release.
module power_tb;

    real         ring_ns;
    int          cycles;
    string       vcd;
    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] phase = 16'hFF00;

    channel_logic dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .phase        (phase),
        .code         (),
        .code_valid   (),
        .sample       (),
        .sample_valid ()
    );

    always #20 clk = ~clk;

    initial begin
        if (!$value$plusargs("ring_ns=%f", ring_ns) || ring_ns <= 0.0)
            $fatal(1, "power_tb: +ring_ns=PERIOD is needed");
        if (!$value$plusargs("cycles=%d", cycles) || cycles <= 0)
            $fatal(1, "power_tb: +cycles=COUNT is needed");
        if (!$value$plusargs("vcd=%s", vcd))
            $fatal(1, "power_tb: +vcd=PATH is needed");

        // ring phases
        fork
            for (int edge_index = 0; ; edge_index++) begin
                phase[edge_index % 16]       = 1'b1;
                phase[(edge_index + 8) % 16] = 1'b0;
                #(ring_ns / 16.0);
            end
        join_none

        // reset, then the record
        #100 rst_n = 1'b1;
        repeat (10) @(posedge clk);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        repeat (cycles) @(posedge clk);
        $dumpflush;
        $finish;
    end

endmodule
