// Conversion control with one input and one output vector, for d_cosim in ngspice

`timescale 1ns / 1ps

module conversion_control_cosim #(
    parameter int WAKE_CYCLES = 1,
    parameter int REFRESH_CYCLES = 3
) (
    input  logic [29:0] inputs,
    output logic [10:0] outputs
);

  // Bits are listed MSB first in the bridge, so the pin order reads left to right:
  // inputs  = p1 pd rst_n ta0..ta5 tb0..tb5 tf0..tf14
  // outputs = en pre dout0..dout7 valid
  logic [5:0]  ta, tb;
  logic [14:0] tf;
  logic [7:0]  dout;

  for (genvar i = 0; i < 6; i++) begin : stage_bits
    assign ta[i] = inputs[26 - i];
    assign tb[i] = inputs[20 - i];
  end

  for (genvar i = 0; i < 15; i++) begin : flash_bits
    assign tf[i] = inputs[14 - i];
  end

  for (genvar i = 0; i < 8; i++) begin : dout_bits
    assign outputs[8 - i] = dout[i];
  end

  conversion_control #(.WAKE_CYCLES(WAKE_CYCLES), .REFRESH_CYCLES(REFRESH_CYCLES)) control (
      .p1   (inputs[29]),
      .pd   (inputs[28]),
      .rst_n(inputs[27]),
      .ta   (ta),
      .tb   (tb),
      .tf   (tf),
      .en   (outputs[10]),
      .pre  (outputs[9]),
      .dout (dout),
      .valid(outputs[0])
  );

endmodule
