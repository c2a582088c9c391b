// ----------------------------------------------------------------------------
// sar.sv  one successive approximation step of a code
// ----------------------------------------------------------------------------

module sar #(
    parameter int WIDTH = 13
) (
    input  logic [WIDTH-1:0] code,
    input  logic [WIDTH-1:0] bit_mask,
    input  logic             early,
    output logic [WIDTH-1:0] first_code,
    output logic [WIDTH-1:0] next_code,
    output logic [WIDTH-1:0] next_mask,
    output logic             last,
    output logic             at_floor,
    output logic             at_ceiling
);

    // A fast trial (EARLY high) clears the bit under test, and the next bit
    // down is set for the following trial. The result is the largest code
    // whose trial read slow.

    assign first_code = {1'b1, {(WIDTH - 1){1'b0}}};
    assign next_mask  = bit_mask >> 1;
    assign next_code  = (early ? (code & ~bit_mask) : code) | next_mask;
    assign last       = bit_mask[0];

    // Limits of the result, valid with last
    assign at_floor   = (next_code == '0);
    assign at_ceiling = (next_code == '1);

endmodule
