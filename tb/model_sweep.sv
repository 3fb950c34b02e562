// ============================================================================
// model_sweep.sv    Model Sdd21 and Sdd11, active and standby
// ============================================================================

// Prints one line for each state and frequency of the sparam bench's grid,
// 1 to 10 GHz in 100 MHz steps, with the model's complex Sdd21 and Sdd11,
// then one standby line for each state at 2, 5 and 8 GHz, then the latency
// and the wake-up time that the model read. The state is changed while the
// chain sleeps, and the chain must wake in it one wake-up time after STANDBY
// falls and not before. The model bench and the tests read these lines.

`timescale 1ns / 1ps

module model_sweep;

    logic state;
    logic standby;
    real  frequency_hz;
    logic applied_state;
    logic awake;
    real  gain_db;
    real  phase_deg;

    narvik_model model (
        .state         (state),
        .standby       (standby),
        .frequency_hz  (frequency_hz),
        .applied_state (applied_state),
        .awake         (awake),
        .gain_db       (gain_db),
        .phase_deg     (phase_deg)
    );

    integer phase;
    integer step;
    integer point;
    real    active_db;

    initial begin
        frequency_hz = 1.0e9;
        state        = 1'b0;
        standby      = 1'b0;
        #(model.wake_ns + 1.0);
        if (awake !== 1'b1) begin
            $fatal(1, "model_sweep: the model is not awake one wake-up time after start");
        end

        // active sweep, both states
        for (phase = 0; phase < 2; phase++) begin
            state = phase[0];
            #(model.latency_ns + 1.0);
            if (applied_state !== phase[0]) begin
                $fatal(1, "model_sweep: the model is not in state %0d one latency after its edge", phase);
            end
            for (step = 0; step <= 90; step++) begin
                frequency_hz = 1.0e9 + 1.0e8 * step;
                #0.001;
                $display("model state %0d frequency %0d s21 %.12e %.12e s11 %.12e %.12e gain_db %.12e phase_deg %.12e",
                         phase, 1000 + 100 * step, model.sdd21_re, model.sdd21_im,
                         model.sdd11_re, model.sdd11_im, gain_db, phase_deg);
            end
        end

        // standby, state 1 then state 0 set while asleep
        frequency_hz = 5.0e9;
        #0.001;
        active_db = gain_db;
        standby = 1'b1;
        for (phase = 1; phase >= 0; phase--) begin
            state = phase[0];
            #(model.latency_ns + 1.0);
            if (awake !== 1'b0 || applied_state !== phase[0]) begin
                $fatal(1, "model_sweep: the sleeping model is not asleep in state %0d", phase);
            end
            for (point = 0; point < 3; point++) begin
                frequency_hz = 2.0e9 + 3.0e9 * point;
                #0.001;
                $display("model standby state %0d frequency %0d s21 %.12e %.12e gain_db %.12e",
                         phase, 2000 + 3000 * point, model.sdd21_re, model.sdd21_im, gain_db);
            end
        end

        // wake-up in state 1, set during standby
        state        = 1'b1;
        frequency_hz = 5.0e9;
        #(model.latency_ns + 1.0);
        standby = 1'b0;
        #(model.wake_ns * 0.5);
        if (awake !== 1'b0) begin
            $fatal(1, "model_sweep: the model woke before its wake-up time");
        end
        #(model.wake_ns * 0.5 + 1.0);
        if (awake !== 1'b1 || applied_state !== 1'b1 || gain_db != active_db) begin
            $fatal(1, "model_sweep: the model is not back at its active gain in state 1 after its wake-up time");
        end

        $display("model latency_ns %.12e", model.latency_ns);
        $display("model wake_ns %.12e", model.wake_ns);
        $display("model done");
        $finish;
    end

endmodule
