// JOLCIF model testbench
`timescale 1ns/1ps

module model_tb;

  logic clk = 1'b1;
  logic reset = 1'b1;
  logic dout;
  integer cycles, fd, n;
  string path;

  jolcif_model dut (.clk(clk), .reset(reset), .dout(dout));

  // 2 MHz clock, phase 1 first
  always #250 clk = ~clk;

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 8192;
    if (!$value$plusargs("bits=%s", path)) path = "model_bits.txt";
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %0s", path);

    // release reset after the first falling edge
    @(negedge clk);
    #50 reset = 1'b0;

    // skip the rising edge before the first decision
    @(posedge clk);
    for (n = 0; n < cycles; n = n + 1) begin
      @(posedge clk);
      if (dout !== 1'b0 && dout !== 1'b1) $fatal(1, "model_tb: dout unknown at cycle %0d", n);
      $fdisplay(fd, "%0d", dout);
    end
    $fclose(fd);
    $finish;
  end

endmodule
