// ============================================================================
// logic_silent_tb.sv    State bench that ends without a summary
// ============================================================================

`timescale 1ns / 1ps

module state_tb;

    initial begin
        #10.0;
        $finish;
    end

endmodule
