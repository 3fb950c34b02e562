// ============================================================================
// state_tb.sv    Loaded word against the chain model's phase
// ============================================================================

`timescale 1ns / 1ps

module state_tb;

    // sclk
    localparam real PERIOD_NS   = 10.0;
    localparam real WATCHDOG_NS = 100000.0;

    // Samples are taken 10 ps either side of an edge. That is ten steps of
    // the 1 ps precision and far inside the model's latency.
    localparam real MARGIN_NS = 0.01;

    // The model of an ideal lattice turns by exactly 180 degrees, so these
    // tolerances cover rounding only. They are a hundredth of the 1 degree
    // drawn-asymmetry budget, and a missed or wrong state moves the phase by
    // 180 degrees.
    localparam real PHASE_TOLERANCE_DEG = 0.01;
    localparam real GAIN_TOLERANCE_DB   = 0.001;

    // Load order, first pattern in the top bits
    // Bits 3 and 2 together take each of their 16 steps once, from 00 to 00,
    // so standby and the 180-degree bit rise and fall alone, together and
    // against each other, and hold. Bits 0 and 1 change alone, together and
    // not at all, and one load repeats the pattern before it.
    localparam int          LOADS = 16;
    localparam logic [63:0] ORDER = {
        4'b0001, 4'b0101, 4'b0111, 4'b1011, 4'b1010, 4'b1110, 4'b1110, 4'b0000,
        4'b1000, 4'b0000, 4'b1101, 4'b0101, 4'b1101, 4'b1011, 4'b0100, 4'b0011
    };

    // control and model
    logic       sclk = 1'b0;
    logic       rst_n;
    logic       sdi;
    logic       load;
    logic       sdo;
    logic [2:0] state;
    logic       phase_bit;
    logic       standby;
    real        frequency_hz;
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

    always #(PERIOD_NS / 2.0) sclk = ~sclk;

    // tallies
    int    checks   = 0;
    int    failures = 0;
    string label  = "";
    real   latency_ns;
    real   frequencies [0:2];

    task automatic check(input bit good, input string what);
        checks++;
        if (!good) begin
            failures++;
            $display("FAIL state %0.3f ns %s: %s", $realtime, label, what);
        end
    endtask

    function automatic real wrapped(input real degrees);
        return degrees - 360.0 * $floor((degrees + 180.0) / 360.0);
    endfunction

    function automatic bit same(input real before_deg, input real after_deg,
                                input real before_db, input real after_db);
        return $abs(wrapped(after_deg - before_deg)) <= PHASE_TOLERANCE_DEG
            && $abs(after_db - before_db) <= GAIN_TOLERANCE_DB;
    endfunction

    // register outputs against one word
    function automatic bit holds(input logic [3:0] pattern);
        return state === pattern[2:0] && phase_bit === pattern[2] && standby === pattern[3];
    endfunction

    // narvik after one load edge
    task automatic follow(input logic [3:0] pattern, input logic [3:0] previous,
                          input real before_deg, input real before_db,
                          output real after_deg, output real after_db);
        real turn_deg;

        #(MARGIN_NS);
        check(holds(pattern),
              $sformatf("register holds standby %b, phase_bit %b, state %b, loaded %b",
                        standby, phase_bit, state, pattern));

        // The model sleeps at once on a standby word and wakes only one
        // wake-up time after standby falls, which model_sweep times.
        if (pattern[3] === 1'b1) begin
            check(awake === 1'b0, "standby loaded and the model is awake");
        end

        // just before one latency
        #(latency_ns - 2.0 * MARGIN_NS);
        check(applied_state === previous[2] && same(before_deg, phase_deg, before_db, gain_db),
              $sformatf("narvik moved before one latency (state %b, %0.4f to %0.4f degrees)",
                        applied_state, before_deg, phase_deg));

        // just after one latency
        #(2.0 * MARGIN_NS);
        turn_deg = wrapped(phase_deg - before_deg);
        if (pattern[2] !== previous[2]) begin
            check(applied_state === pattern[2]
                  && $abs($abs(turn_deg) - 180.0) <= PHASE_TOLERANCE_DEG,
                  $sformatf("bit 2 changed and narvik turned %0.4f degrees (state %b)",
                            turn_deg, applied_state));
        end else begin
            check(applied_state === previous[2] && same(before_deg, phase_deg, before_db, gain_db),
                  $sformatf("bit 2 held and narvik moved %0.4f degrees, %0.4f dB (state %b)",
                            turn_deg, gain_db - before_db, applied_state));
        end
        after_deg = phase_deg;
        after_db  = gain_db;
    endtask

    // shift and load one pattern
    task automatic load_pattern(input logic [3:0] pattern, input logic [3:0] previous,
                                inout real settled_deg, inout real settled_db);
        real before_deg;
        real before_db;

        for (int position = 3; position >= 0; position--) begin
            @(negedge sclk);
            sdi  = pattern[position];
            load = 1'b0;
        end

        // hold while the next pattern shifted in
        @(negedge sclk);
        load = 1'b1;
        check(holds(previous),
              $sformatf("register moved to standby %b, phase_bit %b, state %b while shifting, held %b",
                        standby, phase_bit, state, previous));
        check(applied_state === previous[2] && same(settled_deg, phase_deg, settled_db, gain_db),
              $sformatf("narvik moved while shifting (%0.4f to %0.4f degrees)",
                        settled_deg, phase_deg));
        before_deg = phase_deg;
        before_db  = gain_db;

        // load edge
        // load falls on the next falling edge, and the model is followed for
        // a whole latency, however long, before the next pattern starts.
        @(posedge sclk);
        fork
            follow(pattern, previous, before_deg, before_db, settled_deg, settled_db);
            begin
                @(negedge sclk);
                load = 1'b0;
            end
        join
    endtask

    // watchdog
    initial begin
        #(WATCHDOG_NS);
        $fatal(1, "state bench ran past its watchdog");
    end

    // patterns at each frequency
    initial begin
        logic [3:0] previous;
        logic [3:0] pattern;
        real        settled_deg;
        real        settled_db;

        frequencies[0] = 2.0e9;
        frequencies[1] = 5.0e9;
        frequencies[2] = 8.0e9;
        frequency_hz   = frequencies[0];

        // reset off an edge
        rst_n = 1'b0;
        sdi   = 1'b0;
        load  = 1'b0;
        #(2.3 * PERIOD_NS);
        rst_n = 1'b1;

        latency_ns = dut.latency_ns;
        if (!(latency_ns > 2.0 * MARGIN_NS)) begin
            $fatal(1, "model latency of %0.4f ns cannot be timed", latency_ns);
        end
        #(latency_ns + PERIOD_NS);

        previous = 4'b0000;
        for (int band = 0; band < 3; band++) begin
            frequency_hz = frequencies[band];
            #(PERIOD_NS);
            settled_deg = phase_deg;
            settled_db  = gain_db;
            for (int index = 0; index < LOADS; index++) begin
                pattern = ORDER[4 * (LOADS - 1 - index) +: 4];
                label = $sformatf("%0.0f GHz load %0d of %b after %b",
                                    frequency_hz / 1.0e9, index, pattern, previous);
                load_pattern(pattern, previous, settled_deg, settled_db);
                previous = pattern;
            end
        end

        $display("SUMMARY state checks %0d failures %0d", checks, failures);
        $finish;
    end

endmodule
