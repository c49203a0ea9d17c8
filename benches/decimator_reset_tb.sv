// Decimator reset test
`timescale 1ns/1ps

module decimator_reset_tb;

  localparam int Cycles = 4 * 64 + 8;

  logic clk = 1'b1;
  logic reset = 1'b1;
  logic model_bit, din, valid;
  logic signed [15:0] word;
  int edges = 0;
  int power_up = 0;
  int unknown = 0;

  jolcif_model model (.clk(clk), .reset(reset), .dout(model_bit));
  sinc3 dut (.clk(clk), .reset(reset), .din(din), .dout(word), .valid(valid));

  // unknown input while in reset
  assign din = reset ? 1'bx : model_bit;

  always #250 clk = ~clk;

  function automatic int unknown_count();
    int count = 0;
    foreach (word[i]) if (word[i] !== 1'b0 && word[i] !== 1'b1) count++;
    if (valid !== 1'b0 && valid !== 1'b1) count++;
    return count;
  endfunction

  initial begin
    // Registers power up unknown in Icarus, so a check that sees none here
    // could not see a missing reset either.
    #1 power_up = unknown_count();
    $display("%0d output bits unknown before reset", power_up);
    if (power_up == 0) $fatal(1, "outputs are known before reset, so the test cannot see unknown bits");

    // reset over one rising edge with an unknown input
    @(negedge clk);
    @(posedge clk);
    @(negedge clk);
    #50 reset = 1'b0;

    // count unknown output bits after every rising edge
    repeat (Cycles) begin
      @(negedge clk);
      unknown += unknown_count();
      edges++;
    end
    $display("%0d edges checked after reset", edges);
    $display("unknown_bits = %0d", unknown);
    $finish;
  end

endmodule
