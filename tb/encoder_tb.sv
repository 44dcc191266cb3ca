// encoder exhaustive proof

`timescale 1ns/10ps

module encoder_tb;

  localparam integer WORDS = 1 << 15;

  reg  [14:0] therm;
  reg         clk_reg;
  wire [3:0]  code;

  integer word;
  integer level;
  integer distance;
  integer passed;
  integer failed;
  integer clean_words;
  integer bubble_words;
  reg     good;
  reg     is_clean;
  reg     is_bubble;

  encoder dut (
    .therm_00(therm[0]),  .therm_01(therm[1]),  .therm_02(therm[2]),
    .therm_03(therm[3]),  .therm_04(therm[4]),  .therm_05(therm[5]),
    .therm_06(therm[6]),  .therm_07(therm[7]),  .therm_08(therm[8]),
    .therm_09(therm[9]),  .therm_10(therm[10]), .therm_11(therm[11]),
    .therm_12(therm[12]), .therm_13(therm[13]), .therm_14(therm[14]),
    .clk_reg(clk_reg),
    .code_0(code[0]), .code_1(code[1]), .code_2(code[2]), .code_3(code[3])
  );

  function automatic [14:0] clean(input integer value);
    clean = (16'h0001 << value) - 16'h0001;
  endfunction

  function automatic integer ones(input [14:0] bits);
    integer index;
    ones = 0;
    for (index = 0; index < 15; index = index + 1)
      ones = ones + bits[index];
  endfunction

  initial begin
    passed = 0;
    failed = 0;
    clean_words = 0;
    bubble_words = 0;
    clk_reg = 1'b0;
    $display("encoder proof: %0d thermometer words", WORDS);

    for (word = 0; word < WORDS; word = word + 1) begin
      // apply the word, then capture it
      therm = word[14:0];
      #2 clk_reg = 1'b1;
      #2;
      good = 1'b1;
      is_clean = 1'b0;
      is_bubble = 1'b0;

      // reject any unknown output
      if (^code === 1'bx) begin
        good = 1'b0;
        $display("FAIL word %h: code %b is not a clean level", therm, code);
      end

      // compare with every clean word at most one bit away
      for (level = 0; level <= 15; level = level + 1) begin
        distance = ones(therm ^ clean(level));
        if (distance == 0) begin
          is_clean = 1'b1;
          if (code != level) begin
            good = 1'b0;
            $display("FAIL clean word %h: code %0d, expected %0d", therm, code, level);
          end
        end else if (distance == 1) begin
          is_bubble = 1'b1;
          if (code > level + 1 || code + 1 < level) begin
            good = 1'b0;
            $display("FAIL bubble word %h: code %0d, clean code %0d", therm, code, level);
          end
        end
      end

      if (is_clean) clean_words = clean_words + 1;
      else if (is_bubble) bubble_words = bubble_words + 1;
      if (good) passed = passed + 1;
      else failed = failed + 1;
      #1 clk_reg = 1'b0;

      if ((word + 1) % 4096 == 0)
        $display("words %0d of %0d checked, %0d failed so far", word + 1, WORDS, failed);
    end

    // guard against checks that never ran
    $display("clean words %0d, single-bubble words %0d", clean_words, bubble_words);
    if (clean_words != 16 || bubble_words != 196)
      $fatal(1, "expected 16 clean and 196 single-bubble words");

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "encoder proof failed");
    $finish(0);
  end

endmodule
