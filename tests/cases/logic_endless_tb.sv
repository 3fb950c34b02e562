// ============================================================================
// logic_endless_tb.sv    State bench that never finishes
// ============================================================================

`timescale 1ns / 1ps

module state_tb;

    logic sclk = 1'b0;

    always #5.0 sclk = ~sclk;

endmodule
