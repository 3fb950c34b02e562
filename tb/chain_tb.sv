// ============================================================================
// chain_tb.sv    Two-element daisy chains with skewed sclk
// ============================================================================

`timescale 1ns / 1ps

module chain_tb;

    // sclk at 100 MHz
    localparam real PERIOD_NS   = 10.0;
    localparam real SKEW_NS     = 1.0;
    localparam real WATCHDOG_NS = 100000.0;

    // Three chains share the stimulus. In the late chain sclk reaches the
    // second element 1 ns late, which is the array's case. An sdo flop
    // clocked on the rising edge passes that chain in a zero-delay
    // simulation, because the late element takes the bit that the flop has
    // just launched. The aligned chain (no skew) and the early chain (sclk
    // 1 ns late at the first element) catch that slip.
    logic       sclk = 1'b0;
    logic       sclk_late;
    logic       rst_n;
    logic       sdi;
    logic       load;
    logic       late_link;
    logic       aligned_link;
    logic       early_link;
    logic [2:0] late_first;
    logic [2:0] late_second;
    logic [2:0] aligned_first;
    logic [2:0] aligned_second;
    logic [2:0] early_first;
    logic [2:0] early_second;
    logic       late_first_standby;
    logic       late_second_standby;
    logic       aligned_first_standby;
    logic       aligned_second_standby;
    logic       early_first_standby;
    logic       early_second_standby;

    always #(PERIOD_NS / 2.0) sclk = ~sclk;

    // A nonblocking assignment with an intra-assignment delay is a transport
    // delay, so every sclk edge arrives.
    always @(sclk) sclk_late <= #(SKEW_NS) sclk;

    // late chain
    phase_ctrl late_head (
        .sclk(sclk),      .rst_n(rst_n), .sdi(sdi),       .load(load),
        .sdo(late_link),  .state(late_first),  .phase_bit(), .standby(late_first_standby)
    );
    phase_ctrl late_tail (
        .sclk(sclk_late), .rst_n(rst_n), .sdi(late_link), .load(load),
        .sdo(),           .state(late_second), .phase_bit(), .standby(late_second_standby)
    );

    // aligned chain
    phase_ctrl aligned_head (
        .sclk(sclk),         .rst_n(rst_n), .sdi(sdi),          .load(load),
        .sdo(aligned_link),  .state(aligned_first),  .phase_bit(), .standby(aligned_first_standby)
    );
    phase_ctrl aligned_tail (
        .sclk(sclk),         .rst_n(rst_n), .sdi(aligned_link), .load(load),
        .sdo(),              .state(aligned_second), .phase_bit(), .standby(aligned_second_standby)
    );

    // early chain
    phase_ctrl early_head (
        .sclk(sclk_late), .rst_n(rst_n), .sdi(sdi),        .load(load),
        .sdo(early_link), .state(early_first),  .phase_bit(), .standby(early_first_standby)
    );
    phase_ctrl early_tail (
        .sclk(sclk),      .rst_n(rst_n), .sdi(early_link), .load(load),
        .sdo(),           .state(early_second), .phase_bit(), .standby(early_second_standby)
    );

    // tallies
    int checks   = 0;
    int failures = 0;

    task automatic check_chain(input string chain, input logic [7:0] landed,
                               input logic [7:0] pattern);
        for (int position = 0; position < 8; position++) begin
            checks++;
            if (landed[position] !== pattern[position]) begin
                failures++;
                $display("FAIL chain %0.3f ns %s chain, pattern %b: bit %0d landed %b",
                         $realtime, chain, pattern, position, landed[position]);
            end
        end
    endtask

    // watchdog
    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "chain bench ran past its watchdog");
    end

    // every 8-bit pattern, second element's word first
    // Each element's word lands as standby over its state.
    initial begin
        logic [7:0] pattern;

        rst_n = 1'b0;
        sdi   = 1'b0;
        load  = 1'b0;
        #(2.3 * PERIOD_NS);
        rst_n = 1'b1;

        for (int value = 0; value < 256; value++) begin
            pattern = value[7:0];

            // shift
            for (int position = 7; position >= 0; position--) begin
                @(negedge sclk);
                sdi  = pattern[position];
                load = 1'b0;
            end

            // load both elements
            @(negedge sclk);
            load = 1'b1;
            @(negedge sclk);
            load = 1'b0;

            // bit for bit
            check_chain("late",    {late_second_standby,    late_second,
                                    late_first_standby,     late_first},    pattern);
            check_chain("aligned", {aligned_second_standby, aligned_second,
                                    aligned_first_standby,  aligned_first}, pattern);
            check_chain("early",   {early_second_standby,   early_second,
                                    early_first_standby,    early_first},   pattern);
        end

        $display("SUMMARY chain checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
