// Thermometer to Gray decode

module gray_decode (
  input  logic [15:0] upper,
  input  logic [15:0] middle,
  input  logic [15:0] lower,
  output logic [31:0] bits
);

  // Take the first bit from the middle slicer and the second from the outer pair
  for (genvar i = 0; i < 16; i++) begin : g_symbol
    assign bits[2 * i + 1] = middle[i];
    assign bits[2 * i]     = upper[i] ^ lower[i];
  end

endmodule
