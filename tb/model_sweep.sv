// ============================================================================
// model_sweep.sv    Model Sdd21 and Sdd11 of both states, 1 to 10 GHz
// ============================================================================

// Prints one line for each state and frequency of the sparam bench's grid,
// 1 to 10 GHz in 100 MHz steps, with the model's complex Sdd21 and Sdd11,
// then the latency that the model read. The model bench and the tests read
// these lines.

`timescale 1ns / 1ps

module model_sweep;

    logic state;
    real  frequency_hz;
    logic applied_state;
    real  gain_db;
    real  phase_deg;

    narvik_model model (
        .state         (state),
        .frequency_hz  (frequency_hz),
        .applied_state (applied_state),
        .gain_db       (gain_db),
        .phase_deg     (phase_deg)
    );

    integer phase;
    integer step;

    initial begin
        frequency_hz = 1.0e9;
        state        = 1'b0;
        #1;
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
        $display("model latency_ns %.12e", model.latency_ns);
        $display("model done");
        $finish;
    end

endmodule
