// Decimator testbench
`timescale 1ns/1ps

module decimator_tb;

  localparam int Record = 8704;
  localparam int Run = 320;
  localparam int Cycles = Record + 2 * Run;
  localparam int Ratio = 64;
  localparam int Taps = 3 * (Ratio - 1) + 1;

  // A word marked after rising edge n sums the bits of edges up to n - 3
  localparam int Latency = 3;

  logic clk = 1'b1;
  logic reset = 1'b1;
  logic model_bit, din, valid;
  logic use_model = 1'b1;
  logic forced_bit = 1'b1;
  logic signed [15:0] word;

  longint weights [Taps];
  int bits [Cycles];
  int edges = 0;
  int words = 0;
  int mismatches = 0;
  int upper_clamps = 0;
  int lower_clamps = 0;
  int bits_file, words_file;
  string bits_path, words_path;

  jolcif_model model (.clk(clk), .reset(reset), .dout(model_bit));
  sinc3 dut (.clk(clk), .reset(reset), .din(din), .dout(word), .valid(valid));

  assign din = use_model ? model_bit : forced_bit;

  always #250 clk = ~clk;

  // sinc3 weights, the boxcar convolved with itself twice
  function automatic void make_weights();
    longint box [Ratio];
    longint twice [2 * Ratio - 1];
    foreach (box[i]) box[i] = 1;
    foreach (twice[i]) twice[i] = 0;
    foreach (weights[i]) weights[i] = 0;
    foreach (box[i]) foreach (box[k]) twice[i + k] += box[i] * box[k];
    foreach (twice[i]) foreach (box[k]) weights[i + k] += twice[i] * box[k];
  endfunction

  // direct convolution up to bit m, shifted and clamped
  function automatic logic signed [15:0] expected_word(int m);
    longint sum = 0;
    longint shifted;
    for (int k = 0; k < Taps; k++)
      if (m - k >= 0) sum += weights[k] * bits[m - k];
    shifted = sum >>> 3;
    if (shifted > 32767) return 16'sh7fff;
    if (shifted < -32768) return 16'sh8000;
    return shifted[15:0];
  endfunction

  // record each sampled bit
  always @(posedge clk) begin
    if (!reset && edges < Cycles) begin
      bits[edges] = (din === 1'b1) ? 1 : -1;
      if (din !== 1'b0 && din !== 1'b1) begin
        $display("unknown input bit at edge %0d", edges);
        mismatches++;
      end
      $fdisplay(bits_file, "%0d", bits[edges]);
      edges++;
    end
  end

  // compare after each sampled edge, then pick the next bit
  always @(negedge clk) begin
    int n;
    logic signed [15:0] expected;
    if (edges > 0 && edges <= Cycles) begin
      n = edges - 1;
      if (n % Ratio == Ratio - 1) begin
        expected = expected_word(n - Latency);
        if (valid !== 1'b1) begin
          $display("no word after edge %0d", n);
          mismatches++;
        end else begin
          words++;
          $fdisplay(words_file, "%0d", word);
          if (word !== expected) begin
            $display("word %0d after edge %0d: %0d, expected %0d", words - 1, n, word, expected);
            mismatches++;
          end
          if (expected == 16'sh7fff) upper_clamps++;
          if (expected == 16'sh8000) lower_clamps++;
        end
      end else if (valid !== 1'b0) begin
        $display("valid is %b after edge %0d, between words", valid, n);
        mismatches++;
      end
    end
    use_model <= edges < Record;
    forced_bit <= edges < Record + Run;
  end

  initial begin
    if (!$value$plusargs("bits=%s", bits_path)) bits_path = "decimator_bits.txt";
    if (!$value$plusargs("words=%s", words_path)) words_path = "decimator_words.txt";
    bits_file = $fopen(bits_path, "w");
    words_file = $fopen(words_path, "w");
    if (bits_file == 0 || words_file == 0) $fatal(1, "cannot write %0s or %0s", bits_path, words_path);
    make_weights();

    // hold reset over the first rising edge
    repeat (2) @(negedge clk);
    #50 reset = 1'b0;

    wait (edges == Cycles);
    @(negedge clk);
    @(posedge clk);

    // count missing words
    if (words < Cycles / Ratio) begin
      $display("%0d words arrived, %0d expected", words, Cycles / Ratio);
      mismatches += Cycles / Ratio - words;
    end
    $display("%0d bits, %0d words, %0d at the upper clamp, %0d at -32768",
             edges, words, upper_clamps, lower_clamps);
    $display("mismatches = %0d", mismatches);
    $fclose(bits_file);
    $fclose(words_file);
    $finish;
  end

endmodule
