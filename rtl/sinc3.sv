// Sinc3 decimator by 64

module sinc3 (
  input  logic               clk,
  input  logic               reset,
  input  logic               din,
  output logic signed [15:0] dout,
  output logic               valid
);

  // The sum spans -2^18 to +2^18, so 20-bit registers that wrap are exact
  localparam int Width = 20;

  logic signed [Width-1:0] integ1, integ2, integ3;
  logic signed [Width-1:0] delay1, delay2, delay3;
  logic signed [Width-1:0] comb1, comb2, comb3;
  logic signed [Width-4:0] scaled;
  logic [5:0] phase;

  // integrators at the bit rate
  always_ff @(posedge clk) begin
    if (reset) begin
      integ1 <= '0;
      integ2 <= '0;
      integ3 <= '0;
    end else begin
      integ1 <= integ1 + (din ? Width'(1) : -Width'(1));
      integ2 <= integ2 + integ1;
      integ3 <= integ3 + integ2;
    end
  end

  // combs at the word rate
  assign comb1 = integ3 - delay1;
  assign comb2 = comb1 - delay2;
  assign comb3 = comb2 - delay3;
  assign scaled = comb3 >>> 3;

  always_ff @(posedge clk) begin
    if (reset) begin
      phase <= '0;
      delay1 <= '0;
      delay2 <= '0;
      delay3 <= '0;
      dout <= '0;
      valid <= 1'b0;
    end else begin
      phase <= phase + 6'd1;
      valid <= &phase;
      if (&phase) begin
        delay1 <= integ3;
        delay2 <= comb1;
        delay3 <= comb2;

        // Only the top end can overflow: a run of ones sums to +2^18 (32768
        // after the shift), while a run of zeros gives exactly -32768.
        if (scaled > 17'sd32767)
          dout <= 16'sh7fff;
        else
          dout <= scaled[15:0];
      end
    end
  end

endmodule
