// Conversion control of nailpipe.
//
// Each comparator group holds its decision only until it latches again, so we count the ones of the stage-1 code
// on p1 rising, of the stage-2 code on p1 falling and of the flash code on the next p1 rising, where the weighted
// sum goes into dout two cycles after the sample. In power-down a kit clock-gate cell stops the clock of
// everything but the pd synchroniser. After release the phases start once the bias is up, the CMFB preset ends on
// that same edge, and valid rises with the code of the first sample taken after the CMFB has refreshed.

`timescale 1ns / 1ps

module conversion_control #(
    // en rises WAKE_CYCLES + 1 to WAKE_CYCLES + 2 periods after pd is released
    parameter int WAKE_CYCLES = 1,
    // enabled cycles before the first sample flagged valid
    // The third lets vcmi and the OTAs' first-stage common mode recover from the start of the phases.
    parameter int REFRESH_CYCLES = 3
) (
    input  logic        p1,
    input  logic        pd,
    input  logic        rst_n,
    input  logic [5:0]  ta,
    input  logic [5:0]  tb,
    input  logic [14:0] tf,
    output logic        en,
    output logic        pre,
    output logic [7:0]  dout,
    output logic        valid
);

  function automatic logic [2:0] ones_of_six(input logic [5:0] code);
    ones_of_six = '0;
    for (int i = 0; i < 6; i++) ones_of_six = ones_of_six + 3'(code[i]);
  endfunction

  function automatic logic [3:0] ones_of_fifteen(input logic [14:0] code);
    ones_of_fifteen = '0;
    for (int i = 0; i < 15; i++) ones_of_fifteen = ones_of_fifteen + 4'(code[i]);
  endfunction

  // pd and rst_n force the asleep state at once, and only their release is synchronised
  logic sleep;
  assign sleep = pd | ~rst_n;

  // pd synchroniser, on the free-running p1
  logic [1:0] asleep;

  always_ff @(posedge p1 or posedge sleep)
    if (sleep) asleep <= 2'b11;
    else       asleep <= {asleep[0], 1'b0};

  // rst_n synchroniser for the code registers
  // Every register behind the clock gate leaves reset on a p1 edge while the gate is shut. Released at once, a
  // register would leave reset under an unknown gated clock where p1 has been high since power-up, because the
  // gate's latch has never been open; the kit's flop models then turn the register into x.
  logic [1:0] released;

  always_ff @(posedge p1 or negedge rst_n)
    if (!rst_n) released <= 2'b00;
    else        released <= {released[0], 1'b1};

  // clock gate
  logic gated_p1;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (p1),
      .GATE(~asleep[1]),
      .GCLK(gated_p1)
  );

  // wake-up sequence
  // en and valid change on gated p1 rising edges only. At that edge s1 and s1e start late by a clock-to-output
  // delay but end on time, c2 starts late inside its own high window, and no gated phase gets a runt pulse. On p1
  // falling, c2 would be cut to a 5 ns runt.
  // The CMFB preset ends on the edge that starts the phases. Held into an amplify phase, it let the OTA charge the
  // sense capacitors to outputs far from vcmo, because the output preset switches are small.
  localparam int VALID_COUNT = WAKE_CYCLES + REFRESH_CYCLES + 1;
  localparam int COUNT_BITS = $clog2(VALID_COUNT + 1);

  logic [COUNT_BITS-1:0] wake_count;

  always_ff @(posedge gated_p1 or posedge asleep[1])
    if (asleep[1]) begin
      wake_count <= '0;
      en         <= 1'b0;
      valid      <= 1'b0;
    end else begin
      if (wake_count != COUNT_BITS'(VALID_COUNT)) wake_count <= wake_count + 1'b1;
      en    <= wake_count >= COUNT_BITS'(WAKE_CYCLES - 1);
      valid <= wake_count >= COUNT_BITS'(VALID_COUNT);
    end

  assign pre = ~en;

  // stage-2 count on p1 falling
  logic [2:0] stage2_count;

  always_ff @(negedge gated_p1 or negedge released[1])
    if (!released[1]) stage2_count <= '0;
    else        stage2_count <= ones_of_six(tb);

  // stage-1 count and output word on p1 rising
  // The stage-1 count waits one cycle in its own register, because dout reads it at the edge that replaces it.
  logic [2:0] stage1_count;

  always_ff @(posedge gated_p1 or negedge released[1])
    if (!released[1]) begin
      stage1_count <= '0;
      dout         <= '0;
    end else begin
      stage1_count <= ones_of_six(ta);
      dout         <= {stage1_count, 5'b0} + {2'b0, stage2_count, 3'b0} + {4'b0, ones_of_fifteen(tf)};
    end

endmodule
