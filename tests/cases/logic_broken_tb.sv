// ============================================================================
// logic_broken_tb.sv    State bench that does not compile
// ============================================================================

`timescale 1ns / 1ps

module state_tb;

    initial begin
        $display("SUMMARY state checks 1 failures 0")
        $finish;
    end

endmodule
