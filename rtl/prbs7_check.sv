// PRBS7 checker

module prbs7_check (
  input  logic        clk_2g,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        relock,
  input  logic        clear,
  input  logic        counting,
  input  logic [15:0] upper,
  input  logic [15:0] middle,
  input  logic [15:0] lower,
  output logic        locked,
  output logic        flag_valid,
  output logic [2:0]  error_flags,
  output logic [15:0] count_upper,
  output logic [15:0] count_middle,
  output logic [15:0] count_lower
);

  localparam int LOCK_WORDS = 8;

  // Mask of the reference bits whose sum is bit a[n - 7 + index] of the middle sequence.
  // The middle slicer sees every other bit of PRBS7, which obeys the same recurrence
  // a[n] = a[n-6] ^ a[n-7], and the second bit of symbol n is a[n + 64].
  function automatic logic [6:0] tap_mask(input int index);
    logic [127:0][6:0] masks;
    masks = '0;
    for (int j = 0; j < 7; j++) masks[j] = 7'b1 << (6 - j);
    for (int j = 7; j <= index; j++) masks[j] = masks[j - 6] ^ masks[j - 7];
    return masks[index];
  endfunction

  // reference[k] holds a[n - 1 - k] for the word that starts with symbol n, and the
  // expected bits of that word are registered beside it
  logic [6:0]       reference, reference_next, seed;
  logic [15:0]      expected_first, expected_second;
  logic [15:0]      first_next, second_next, first_seeded, second_seeded;
  logic             seeded, compare_valid;
  logic [3:0]       clean_words;
  logic [2:0][15:0] mismatch;
  logic [2:0][15:0] counts;

  // Predict the next word from the reference, or from this word's last seven middle bits when seeding
  for (genvar i = 0; i < 16; i++) begin : g_expect
    localparam logic [6:0] FIRST       = tap_mask(7 + i);
    localparam logic [6:0] SECOND      = tap_mask(71 + i);
    localparam logic [6:0] FIRST_NEXT  = tap_mask(23 + i);
    localparam logic [6:0] SECOND_NEXT = tap_mask(87 + i);
    assign first_next[i]    = ^(reference & FIRST_NEXT);
    assign second_next[i]   = ^(reference & SECOND_NEXT);
    assign first_seeded[i]  = ^(seed & FIRST);
    assign second_seeded[i] = ^(seed & SECOND);
  end

  for (genvar k = 0; k < 7; k++) begin : g_advance
    localparam logic [6:0] NEXT = tap_mask(22 - k);
    assign reference_next[k] = ^(reference & NEXT);
    assign seed[k] = middle[15 - k];
  end

  // Seed on the middle stream and lock after clean words
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      seeded      <= 1'b0;
      clean_words <= '0;
      locked      <= 1'b0;
    end else if (enable) begin
      if (relock) begin
        seeded      <= 1'b0;
        clean_words <= '0;
        locked      <= 1'b0;
      end else if (locked || seeded && middle == expected_first) begin
        if (!locked) clean_words <= clean_words + 4'd1;
        if (clean_words == 4'(LOCK_WORDS - 1)) locked <= 1'b1;
      end else begin
        // Never seed the all-zero state, which a stuck stream would then match forever
        seeded      <= seed != '0;
        clean_words <= '0;
      end
    end
  end

  // Keep the prediction, which needs no reset because lock waits for it to match
  always_ff @(posedge clk_2g) begin
    if (enable) begin
      if (!relock && (locked || seeded && middle == expected_first)) begin
        reference       <= reference_next;
        expected_first  <= first_next;
        expected_second <= second_next;
      end else begin
        reference       <= seed;
        expected_first  <= first_seeded;
        expected_second <= second_seeded;
      end
    end
  end

  // Compare each slicer with its expected decisions, then flag and count its errors
  always_ff @(posedge clk_2g) begin
    if (enable) begin
      mismatch[0] <= upper  ^ (expected_first & ~expected_second);
      mismatch[1] <= middle ^ expected_first;
      mismatch[2] <= lower  ^ (expected_first | expected_second);
    end
  end

  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      compare_valid <= 1'b0;
      flag_valid    <= 1'b0;
    end else if (enable) begin
      compare_valid <= locked && !relock;
      flag_valid    <= compare_valid && locked && !relock;
    end
  end

  for (genvar slicer = 0; slicer < 3; slicer++) begin : g_slicer
    logic [7:0][1:0] pairs;
    logic [3:0][2:0] quads;
    logic [1:0][3:0] octets;
    logic [4:0]      sum, errors;
    logic [15:0]     count;
    logic [16:0]     total;
    logic            flag;

    // Add the mismatches in a tree
    for (genvar i = 0; i < 8; i++) begin : g_pair
      assign pairs[i] = {1'b0, mismatch[slicer][2 * i]} + {1'b0, mismatch[slicer][2 * i + 1]};
    end
    for (genvar i = 0; i < 4; i++) begin : g_quad
      assign quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    end
    for (genvar i = 0; i < 2; i++) begin : g_octet
      assign octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
    end
    assign sum   = {1'b0, octets[0]} + {1'b0, octets[1]};
    assign total = {1'b0, count} + {12'd0, errors};

    always_ff @(posedge clk_2g) begin
      if (enable) begin
        flag   <= |mismatch[slicer];
        errors <= sum;
      end
    end

    // Count errors once trained, saturating at 65535
    always_ff @(posedge clk_2g or negedge reset_n) begin
      if (!reset_n) begin
        count <= '0;
      end else if (enable) begin
        if (clear)                       count <= '0;
        else if (counting && flag_valid) count <= total[16] ? 16'hffff : total[15:0];
      end
    end

    assign error_flags[slicer] = flag;
    assign counts[slicer]      = count;
  end

  assign count_upper  = counts[0];
  assign count_middle = counts[1];
  assign count_lower  = counts[2];

endmodule
