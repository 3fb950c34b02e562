// ============================================================================
// phase_ctrl.sv    Serial phase and standby word of one narvik element
// ============================================================================

// A 4-bit word is shifted in most significant bit first on the rising edge
// of sclk while load is low. A rising edge with load high copies it to the
// output register and holds the shift register, so every element of an
// array switches on the same edge and a chain keeps its alignment.
// Bit 3 drives STANDBY, and bits 2 to 0 are the phase word. narvik takes
// bit 2, the 180-degree bit. Bits 1 and 0 are held for a 90-degree and a
// 45-degree bit and reach no pin of narvik.
// sdo is launched on the falling edge of sclk, so the next element of a daisy
// chain keeps half a period of hold margin against sclk skew.

module phase_ctrl (
    input  logic       sclk,
    input  logic       rst_n,
    input  logic       sdi,
    input  logic       load,
    output logic       sdo,
    output logic [2:0] state,
    output logic       phase_bit,
    output logic       standby
);

    logic [3:0] shift;
    logic [3:0] word;

    // shift register and output copy
    always_ff @(posedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            shift <= 4'b0000;
            word  <= 4'b0000;
        end else begin
            if (load) begin
                word <= shift;
            end else begin
                shift <= {shift[2:0], sdi};
            end
        end
    end

    // serial output on the falling edge
    always_ff @(negedge sclk or negedge rst_n) begin
        if (!rst_n) begin
            sdo <= 1'b0;
        end else begin
            sdo <= shift[3];
        end
    end

    // phase word and narvik pins
    assign state     = word[2:0];
    assign phase_bit = word[2];
    assign standby   = word[3];

endmodule
