// ============================================================================
// known_tb.sv -- testbench output with known figures
// ============================================================================

`timescale 1ns / 1ps

module known_tb;

    initial begin
        $display("INFO one note");
        $display("FAIL first check");
        $display("FAIL second check");
        $display("checks = 12");
        $display("failures = 2");
        $finish;
    end

endmodule
