// PRBS7 checker

module prbs7_check (
  input  logic        clk_2g,
  input  logic        reset_n,
  input  logic        enable,
  input  logic        relock,
  input  logic [15:0] upper,
  input  logic [15:0] middle,
  input  logic [15:0] lower,
  output logic        locked,
  output logic        flag_valid,
  output logic [2:0]  error_flags,
  output logic        count_valid,
  output logic [4:0]  errors_upper,
  output logic [4:0]  errors_middle,
  output logic [4:0]  errors_lower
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
  logic             seeded, middle_match;
  logic [15:0]      upper_delayed, middle_delayed, lower_delayed;
  logic [6:0]       seed_bits;
  logic [3:0]       clean_words;
  logic             compare_valid;
  logic [2:0]       sums_valid;
  logic [2:0][15:0] mismatch;
  logic [47:0]      pair_sums, pairs;
  logic [35:0]      quad_sums, quads;
  logic [23:0]      octet_sums, octets;
  logic [14:0]      totals;

  // Predict the next word from the reference, or from this word's middle bits when seeding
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
    assign seed[k] = seed_bits[6 - k];
  end

  // Delay the words by a clk_2g cycle and compare the middle stream during that cycle,
  // so that the lock decision starts from a register. The delay only regroups the 2 GHz
  // words into 1 GHz words, which any grouping keeps in time order. The seed bits are
  // held once locked, so that the seeding logic stops toggling.
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      upper_delayed  <= '0;
      middle_delayed <= '0;
      lower_delayed  <= '0;
      seed_bits      <= '0;
      middle_match   <= 1'b0;
    end else begin
      upper_delayed  <= upper;
      middle_delayed <= middle;
      lower_delayed  <= lower;
      if (!locked) seed_bits <= middle[15:9];
      middle_match   <= middle == expected_first;
    end
  end

  // Seed on the middle stream and lock after clean words
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      reference       <= '0;
      expected_first  <= '0;
      expected_second <= '0;
      seeded          <= 1'b0;
      clean_words     <= '0;
      locked          <= 1'b0;
    end else if (enable) begin
      if (relock) begin
        seeded      <= 1'b0;
        clean_words <= '0;
        locked      <= 1'b0;
      end else if (locked || seeded && middle_match) begin
        reference       <= reference_next;
        expected_first  <= first_next;
        expected_second <= second_next;
        if (!locked) clean_words <= clean_words + 1'b1;
        if (clean_words == LOCK_WORDS - 1) locked <= 1'b1;
      end else begin
        // Never seed the all-zero state, which a stuck stream would then match forever
        reference       <= seed;
        expected_first  <= first_seeded;
        expected_second <= second_seeded;
        seeded          <= seed != '0;
        clean_words     <= '0;
      end
    end
  end

  // Compare each slicer with its expected decisions
  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      compare_valid <= 1'b0;
      mismatch      <= '0;
    end else if (enable) begin
      compare_valid <= locked && !relock;
      mismatch[0]   <= upper_delayed  ^ (expected_first & ~expected_second);
      mismatch[1]   <= middle_delayed ^ expected_first;
      mismatch[2]   <= lower_delayed  ^ (expected_first | expected_second);
    end
  end

  // Flag a word with any error at once, for the searches, and count its errors in four
  // registered stages of an adder tree, for the error counts. In the partial sums,
  // group i of slicer s sits at bit 16 s + 2 i (pairs), 12 s + 3 i (quads) and
  // 8 s + 4 i (octets).
  for (genvar slicer = 0; slicer < 3; slicer++) begin : g_count
    for (genvar i = 0; i < 8; i++) begin : g_pair
      assign pair_sums[16 * slicer + 2 * i +: 2] = {1'b0, mismatch[slicer][2 * i]} + {1'b0, mismatch[slicer][2 * i + 1]};
    end
    for (genvar i = 0; i < 4; i++) begin : g_quad
      assign quad_sums[12 * slicer + 3 * i +: 3] = {1'b0, pairs[16 * slicer + 4 * i +: 2]}
                                                 + {1'b0, pairs[16 * slicer + 4 * i + 2 +: 2]};
    end
    for (genvar i = 0; i < 2; i++) begin : g_octet
      assign octet_sums[8 * slicer + 4 * i +: 4] = {1'b0, quads[12 * slicer + 6 * i +: 3]}
                                                 + {1'b0, quads[12 * slicer + 6 * i + 3 +: 3]};
    end
    assign totals[5 * slicer +: 5] = {1'b0, octets[8 * slicer +: 4]} + {1'b0, octets[8 * slicer + 4 +: 4]};
  end

  always_ff @(posedge clk_2g or negedge reset_n) begin
    if (!reset_n) begin
      flag_valid    <= 1'b0;
      error_flags   <= '0;
      sums_valid    <= '0;
      pairs         <= '0;
      quads         <= '0;
      octets        <= '0;
      count_valid   <= 1'b0;
      errors_upper  <= '0;
      errors_middle <= '0;
      errors_lower  <= '0;
    end else if (enable) begin
      flag_valid     <= compare_valid && locked && !relock;
      error_flags[0] <= |mismatch[0];
      error_flags[1] <= |mismatch[1];
      error_flags[2] <= |mismatch[2];
      sums_valid     <= {sums_valid[1:0], compare_valid} & {3{locked && !relock}};
      pairs          <= pair_sums;
      quads          <= quad_sums;
      octets         <= octet_sums;
      count_valid    <= sums_valid[2] && locked && !relock;
      errors_upper   <= totals[4:0];
      errors_middle  <= totals[9:5];
      errors_lower   <= totals[14:10];
    end
  end

endmodule
