// Correlator for d_cosim

`timescale 1ns / 1ps

// The node lists of the d_cosim instance map first to most significant:
// [clk rst_n din pattern15 ... pattern0] and [wake].
module correlator_cosim (
    input  logic [18:0] inputs,
    output logic [0:0]  outputs
);

  correlator dut (
      .clk(inputs[18]),
      .rst_n(inputs[17]),
      .din(inputs[16]),
      .pattern(inputs[15:0]),
      .wake(outputs[0])
  );

endmodule
