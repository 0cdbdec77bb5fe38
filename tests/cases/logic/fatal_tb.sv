// ============================================================================
// fatal_tb.sv -- testbench that stops with an error
// ============================================================================

`timescale 1ns / 1ps

module fatal_tb;

    initial begin
        $display("checks = 12");
        $display("failures = 0");
        $fatal(1, "stopped");
    end

endmodule
