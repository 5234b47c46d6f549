// ==========================================================================
// atten_ctrl.sv   serial and latched-parallel state control
// ==========================================================================

module atten_ctrl (
    input  logic       sclk,
    input  logic       sdi,
    output logic       sdo,
    input  logic       le,
    input  logic       ps,
    input  logic [5:0] p,
    input  logic       rstn,
    output logic [5:0] d
);

    logic [5:0] shift;
    logic [5:0] word;
    logic [5:0] rise_half;
    logic [5:0] fall_half;
    logic [5:0] next_word;

    // Shift register, D5 first, frozen while LE is high
    always_ff @(posedge sclk or negedge rstn) begin
        if (!rstn)
            shift <= 6'b111111;
        else if (!le)
            shift <= {shift[4:0], sdi};
    end

    // Daisy-chain output, half a period of hold for the next channel
    always_ff @(negedge sclk or negedge rstn) begin
        if (!rstn)
            sdo <= 1'b1;
        else
            sdo <= shift[5];
    end

    assign next_word = ps ? shift : p;

    // The applied state changes on both edges of LE. It is held as the XOR
    // of a rising-edge and a falling-edge register, so each bit of d moves
    // only when one register toggles and never passes through a mux of LE.
    always_ff @(posedge le or negedge rstn) begin
        if (!rstn) begin
            word      <= 6'b111111;
            rise_half <= 6'b111111;
        end else begin
            word      <= next_word;
            rise_half <= (d | next_word) ^ fall_half;
        end
    end

    always_ff @(negedge le or negedge rstn) begin
        if (!rstn)
            fall_half <= 6'b000000;
        else
            fall_half <= word ^ rise_half;
    end

    assign d = rise_half ^ fall_half;

endmodule
