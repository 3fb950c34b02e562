// ============================================================================
// phase_ctrl.sv    Serial state register of one narvik element
// ============================================================================

// A 3-bit state is shifted in most significant bit first on the rising edge
// of sclk while load is low. A rising edge with load high copies it to the
// output register and holds the shift register, so every element of an
// array switches on the same edge and a chain keeps its alignment. narvik
// takes bit 2.
// sdo is launched on the falling edge of sclk, so the next element of a daisy
// chain keeps half a period of hold margin against sclk skew.

module phase_ctrl (
    input  logic       sclk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       load,
    output logic       sdo,
    output logic [2:0] state,
    output logic       phase_bit
);

    logic [2:0] shift;

    // shift register and output copy
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= 3'b000;
            state <= 3'b000;
        end else begin
            if (load) begin
                state <= shift;
            end else begin
                shift <= {shift[1:0], sdi};
            end
        end
    end

    // serial output on the falling edge
    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            sdo <= 1'b0;
        end else begin
            sdo <= shift[2];
        end
    end

    // narvik state pin
    assign phase_bit = state[2];

endmodule
