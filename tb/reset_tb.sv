// ============================================================================
// reset_tb.sv    Known outputs, state 0 and no standby after rst_n
// ============================================================================

`timescale 1ns / 1ps

module reset_tb;

    // sclk and timing
    localparam real PERIOD_NS   = 10.0;
    localparam real SAMPLE_NS   = 1.0;
    localparam real MARGIN_NS   = 0.01;
    localparam real WATCHDOG_NS = 100000.0;

    // control and model
    logic       sclk;
    logic       rst_n;
    logic       sdi;
    logic       load;
    logic       sdo;
    logic [2:0] state;
    logic       phase_bit;
    logic       standby;
    real        frequency_hz = 5.0e9;
    logic       applied_state;
    logic       awake;
    real        gain_db;
    real        phase_deg;

    phase_ctrl control (
        .sclk      (sclk),
        .rst_n     (rst_n),
        .sdi       (sdi),
        .load      (load),
        .sdo       (sdo),
        .state     (state),
        .phase_bit (phase_bit),
        .standby   (standby)
    );

    narvik_model dut (
        .state         (phase_bit),
        .standby       (standby),
        .frequency_hz  (frequency_hz),
        .applied_state (applied_state),
        .awake         (awake),
        .gain_db       (gain_db),
        .phase_deg     (phase_deg)
    );

    // tallies
    int  checks          = 0;
    int  failures        = 0;
    int  unknown_outputs = 0;
    bit  control_armed   = 1'b0;
    bit  model_armed     = 1'b0;
    bit  expect_zero     = 1'b0;
    bit  clock_on        = 1'b0;
    bit  released        = 1'b0;
    int  cycle           = 0;
    real latency_ns;

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL reset %0.3f ns: %s", $realtime, what);
        end
    endtask

    // unknown outputs
    // Outputs are sampled every nanosecond and at every change once rst_n has
    // fallen, and applied_state from one latency later, since the model
    // follows state by one latency.
    task automatic look(input string when);
        if (control_armed) begin
            if ($isunknown(sdo)) begin
                unknown_outputs++;
                $display("UNKNOWN reset %0.3f ns: sdo is %b %s", $realtime, sdo, when);
            end
            if ($isunknown(state)) begin
                unknown_outputs++;
                $display("UNKNOWN reset %0.3f ns: state is %b %s", $realtime, state, when);
            end
            if ($isunknown(phase_bit)) begin
                unknown_outputs++;
                $display("UNKNOWN reset %0.3f ns: phase_bit is %b %s", $realtime, phase_bit, when);
            end
            if ($isunknown(standby)) begin
                unknown_outputs++;
                $display("UNKNOWN reset %0.3f ns: standby is %b %s", $realtime, standby, when);
            end
        end
        if (model_armed && $isunknown(applied_state)) begin
            unknown_outputs++;
            $display("UNKNOWN reset %0.3f ns: applied_state is %b %s", $realtime, applied_state, when);
        end
    endtask

    always #(SAMPLE_NS) begin
        look("at a sample");
        if (expect_zero) begin
            check(state === 3'b000 && phase_bit === 1'b0 && standby === 1'b0,
                  $sformatf("state %b, phase_bit %b, standby %b, not 0", state, phase_bit, standby));
        end
    end

    always @(sdo or state or phase_bit or standby or applied_state) begin
        look("at a change");
    end

    // sclk, unknown until started
    always #(PERIOD_NS / 2.0) begin
        if (clock_on) begin
            sclk = (sclk === 1'b1) ? 1'b0 : 1'b1;
        end
    end

    // inputs unknown or toggling until released
    // On each falling edge sdi steps through 1, 0 and x, and load through 1,
    // z, 0 and x.
    always @(negedge sclk) begin
        cycle++;
        if (!released) begin
            case (cycle % 3)
                0:       sdi = 1'bx;
                1:       sdi = 1'b1;
                default: sdi = 1'b0;
            endcase
            case (cycle % 4)
                0:       load = 1'bx;
                1:       load = 1'b1;
                2:       load = 1'bz;
                default: load = 1'b0;
            endcase
        end
    end

    // watchdog
    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "reset bench ran past its watchdog");
    end

    // reset sequence
    initial begin
        // everything unknown
        sclk  = 1'bx;
        rst_n = 1'bx;
        sdi   = 1'bx;
        load  = 1'bx;
        #(1.2 * PERIOD_NS);

        // sclk toggling, rst_n still unknown
        clock_on = 1'b1;
        #(2.55 * PERIOD_NS);

        // rst_n asserted between edges
        latency_ns = dut.latency_ns;
        if (!(latency_ns > MARGIN_NS)) begin
            $fatal(1, "model latency of %0.4f ns cannot be timed", latency_ns);
        end
        rst_n = 1'b0;
        #(MARGIN_NS);
        control_armed = 1'b1;
        expect_zero   = 1'b1;
        look("just after rst_n fell");
        check(state === 3'b000 && phase_bit === 1'b0 && standby === 1'b0 && sdo === 1'b0,
              $sformatf("rst_n fell and left state %b, phase_bit %b, standby %b, sdo %b",
                        state, phase_bit, standby, sdo));
        #(latency_ns);
        model_armed = 1'b1;
        check(applied_state === 1'b0,
              $sformatf("applied_state is %b one latency after rst_n fell", applied_state));

        // held in reset with inputs toggling
        repeat (6) @(posedge sclk);

        // known inputs, then release between edges
        @(negedge sclk);
        released = 1'b1;
        sdi      = 1'b0;
        load     = 1'b0;
        @(posedge sclk);
        #(0.25 * PERIOD_NS);
        rst_n = 1'b1;

        // idle after release
        repeat (5) @(posedge sclk);

        // first word after reset, standby and state 1
        expect_zero = 1'b0;
        load_pattern(4'b1101);
        #(MARGIN_NS);
        check(state === 3'b101 && phase_bit === 1'b1 && standby === 1'b1,
              $sformatf("state %b, phase_bit %b, standby %b after loading 1101 out of reset",
                        state, phase_bit, standby));
        #(latency_ns);
        check(applied_state === 1'b1,
              $sformatf("applied_state %b one latency after loading 1101", applied_state));

        // reset again while sclk is high
        @(posedge sclk);
        #(0.25 * PERIOD_NS);
        rst_n       = 1'b0;
        #(MARGIN_NS);
        expect_zero = 1'b1;
        check(state === 3'b000 && phase_bit === 1'b0 && standby === 1'b0 && sdo === 1'b0,
              $sformatf("second reset left state %b, phase_bit %b, standby %b, sdo %b",
                        state, phase_bit, standby, sdo));
        #(latency_ns);
        check(applied_state === 1'b0,
              $sformatf("applied_state %b one latency after the second reset", applied_state));
        repeat (3) @(posedge sclk);

        $display("SUMMARY reset checks %0d failures %0d unknown_outputs %0d",
                 checks, failures, unknown_outputs);
        $finish;
    end

    // shift and load, ending on the load edge
    task automatic load_pattern(input logic [3:0] pattern);
        for (int position = 3; position >= 0; position--) begin
            @(negedge sclk);
            sdi  = pattern[position];
            load = 1'b0;
        end
        @(negedge sclk);
        load = 1'b1;
        @(posedge sclk);
        fork
            begin
                @(negedge sclk);
                load = 1'b0;
            end
        join_none
    endtask

endmodule
