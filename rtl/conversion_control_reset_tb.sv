// Reset test of the conversion control: no output bit may be unknown while rst_n is low or just after its release

`timescale 1ns / 10ps

module conversion_control_reset_tb;

  localparam int CASES = 6;
  localparam real PERIOD = 200.0;
  localparam real RESET_NS = 1000.0;

  // cases, each a fresh instance from power-up with the comparator codes unknown:
  //   0  p1 running, pd low
  //   1  p1 running, pd high
  //   2  p1 stopped low, pd low
  //   3  p1 stopped high, pd low
  //   4  p1 stopped high, pd high
  //   5  p1 running, pd low, reset again after a burst of unknown codes that fills dout with x
  logic [CASES-1:0] p1, pd, rst_n;
  logic [5:0]       ta = 'x, tb = 'x;
  logic [14:0]      tf = 'x;
  logic [CASES-1:0] en, pre, valid;
  logic [7:0]       dout [CASES];

  for (genvar c = 0; c < CASES; c++) begin : dut
    conversion_control control (
        .p1(p1[c]), .pd(pd[c]), .rst_n(rst_n[c]), .ta(ta), .tb(tb), .tf(tf),
        .en(en[c]), .pre(pre[c]), .dout(dout[c]), .valid(valid[c])
    );
  end

  int reset_unknown_bits = 0, checks = 0;
  bit burst_unknown = 0;

  function automatic int unknown_bits(input logic [10:0] outputs);
    unknown_bits = 0;
    for (int i = 0; i < 11; i++) unknown_bits += $isunknown(outputs[i]);
  endfunction

  task automatic check_case(input int c, input string when);
    int bits;
    bits = unknown_bits({en[c], pre[c], valid[c], dout[c]});
    checks++;
    if (bits != 0) begin
      reset_unknown_bits += bits;
      $display("case %0d %s at %0.1f ns: en %b pre %b valid %b dout %b", c, when, $realtime, en[c], pre[c],
               valid[c], dout[c]);
    end
  endtask

  // running clocks
  always begin
    #(PERIOD / 2) {p1[5], p1[1], p1[0]} = 3'b111;
    #(PERIOD / 2 - 5.0) {p1[5], p1[1], p1[0]} = 3'b000;
    #5.0;
  end

  initial begin
    p1[2] = 0;
    {p1[4], p1[3]} = 2'b11;
    pd = 6'b010010;
    rst_n = '0;

    // in reset from power-up, every 50 ns and just after each running p1 edge
    #1.0;
    repeat (int'(RESET_NS / 50.0)) begin
      for (int c = 0; c < CASES; c++) check_case(c, "in reset");
      #50.0;
    end

    // released between edges, checked before the next edge
    #15.0;
    rst_n = '1;
    #1.0;
    for (int c = 0; c < 5; c++) check_case(c, "after release");

    // case 5: a burst with unknown codes leaves dout unknown, and a second reset must clear it
    repeat (8) @(posedge p1[5]);
    #1.0 burst_unknown = $isunknown(dout[5]);
    #60.0 rst_n[5] = 0;
    #1.0 check_case(5, "in a second reset");
    repeat (3) @(posedge p1[5]);
    #1.0 check_case(5, "in a second reset after three edges");

    if (!burst_unknown) begin
      $display("the burst left dout known, so the second reset was not tested");
      reset_unknown_bits++;
    end
    $display("reset_unknown_bits = %0d", reset_unknown_bits);
    $display("%0d checks", checks);
    $finish;
  end

endmodule
