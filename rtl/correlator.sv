// Wake-up correlator

`timescale 1ns / 1ps

module correlator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        din,
    input  logic [15:0] pattern,
    output logic        wake
);

  localparam int Bits = 16;
  localparam int SamplesPerBit = 4;
  localparam int Samples = Bits * SamplesPerBit;
  localparam int HoldOff = 64;

  logic [1:0] sync;
  logic [Samples-1:0] samples;
  logic [Bits-1:0] bits;
  logic [6:0] holdoff;
  logic matched;
  logic match;
  logic rise;

  // Vote each bit
  // Bit j holds samples 4j to 4j+3, sample 0 the newest, so pattern[15] is sent first.
  // Each bit votes on 4j+1 to 4j+3. Because the match is tested on every clock, the
  // choice of the left-out sample only moves the wake by one clock. Leaving out the
  // newest keeps all 64 stored samples in the window, and sample 0 then acts as a
  // pipeline stage behind the synchroniser.
  always_comb begin
    for (int j = 0; j < Bits; j++) begin
      bits[j] = (samples[SamplesPerBit*j+1] & samples[SamplesPerBit*j+2])
              | (samples[SamplesPerBit*j+1] & samples[SamplesPerBit*j+3])
              | (samples[SamplesPerBit*j+2] & samples[SamplesPerBit*j+3]);
    end
  end

  // Compare with the pattern
  // A constant pattern never matches, since an idle line or a long carrier would.
  assign match = (bits == pattern) && (pattern != '0) && (pattern != '1);
  assign rise = match && !matched && (holdoff == '0);

  // Sample, match and hold off
  // The hold-off counts the 64 clocks that follow a wake. A match that rises 63 or 64
  // clocks after the clock that raised wake gives no wake; one that rises 65 clocks
  // after it wakes again.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      sync <= '0;
      samples <= '0;
      matched <= 1'b0;
      holdoff <= '0;
      wake <= 1'b0;
    end else begin
      sync <= {sync[0], din};
      samples <= {samples[Samples-2:0], sync[1]};
      matched <= match;
      wake <= rise;
      if (rise) begin
        holdoff <= 7'(HoldOff);
      end else if (holdoff != '0) begin
        holdoff <= holdoff - 7'd1;
      end
    end
  end

endmodule
