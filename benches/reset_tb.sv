// Correlator reset test

`timescale 1ns / 1ps

module reset_tb;

  localparam real Period = 2500.0;
  localparam int Clocks = 400;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic din = 1'b0;
  logic [15:0] pattern = 16'h0000;
  logic wake;

  int unknown = 0;
  int checked = 0;
  int wakes = 0;

  correlator dut (
      .clk(clk),
      .rst_n(rst_n),
      .din(din),
      .pattern(pattern),
      .wake(wake)
  );

  always #(Period / 2) clk = ~clk;

  // Count unknown outputs between edges
  task automatic check(input string where);
    checked++;
    if ($isunknown(wake)) begin
      unknown++;
      $display("reset: wake is %b %s at %0t ns", wake, where, $time);
    end
  endtask

  // Send one pattern at four samples a bit
  task automatic send(input logic [15:0] bits);
    for (int j = 15; j >= 0; j--) begin
      repeat (4) begin
        @(posedge clk);
        #(Period / 4) din = bits[j];
      end
    end
  endtask

  // Run one pattern through reset and some clocks
  task automatic run(input logic [15:0] value, input logic [15:0] sent);
    int seed;
    seed = 7;
    pattern = value;

    // Assert reset between edges; before the first assertion the registers are unknown
    #(Period / 3) rst_n = 1'b0;
    #1 check("just after reset asserted");
    repeat (3) begin
      @(negedge clk);
      check("in reset");
    end

    // Release between edges and watch the first clocks
    #(Period / 4) rst_n = 1'b1;
    repeat (70) begin
      @(negedge clk);
      check("after reset release");
      if (wake === 1'b1) wakes++;
    end

    // Random data, then the pattern
    repeat (Clocks) begin
      @(posedge clk);
      #(Period / 4) din = 1'($urandom(seed) % 2);
      seed = seed + 1;
      @(negedge clk);
      check("on random data");
    end
    din = 1'b0;
    fork
      send(sent);
      repeat (80) begin
        @(negedge clk);
        check("on the pattern");
      end
    join
    din = 1'b0;
  endtask

  initial begin
    // Pattern 0 and a constant 1 at reset release, then a real pattern
    run(16'h0000, 16'h0000);
    run(16'hFFFF, 16'hFFFF);
    run(16'hB2E3, 16'hB2E3);
    $display("reset: %0d samples checked, %0d wakes in the 70 clocks after release", checked, wakes);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
