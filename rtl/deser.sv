// Last 1:2 stage and word aligner

module deser (
  input  logic        clk_2g,
  input  logic [23:0] d2g,
  input  logic [2:0]  rotation,
  output logic [15:0] upper,
  output logic [15:0] middle,
  output logic [15:0] lower
);

  // The data path has no reset, so the capture registers map to the kit's plain flop
  logic [23:0] captured;
  logic [15:0] upper_doubled, middle_doubled, lower_doubled;
  logic [7:0]  upper_ordered, middle_ordered, lower_ordered;

  // Capture the slice's bits
  always_ff @(posedge clk_2g) captured <= d2g;

  // Rotate each slicer's streams into time order
  assign upper_doubled  = {captured[7:0],   captured[7:0]}   >> rotation;
  assign middle_doubled = {captured[15:8],  captured[15:8]}  >> rotation;
  assign lower_doubled  = {captured[23:16], captured[23:16]} >> rotation;
  assign upper_ordered  = upper_doubled[7:0];
  assign middle_ordered = middle_doubled[7:0];
  assign lower_ordered  = lower_doubled[7:0];

  // Shift in the newest word above the one before it, so bit 0 is the earliest symbol
  always_ff @(posedge clk_2g) begin
    upper  <= {upper_ordered,  upper[15:8]};
    middle <= {middle_ordered, middle[15:8]};
    lower  <= {lower_ordered,  lower[15:8]};
  end

endmodule
