// Self-checking testbench of the conversion control, against a sample-by-sample model of the pipeline

`timescale 1ns / 10ps

module conversion_control_tb;

  localparam real PERIOD = 200.0;
  localparam int WAKE_CYCLES = 1;
  localparam int REFRESH_CYCLES = 3;
  localparam real WAKE_MIN_NS = 400.0;
  localparam int DEPTH = 4096;

  // Model voltages are integers with Vref = 2048, so thresholds k Vref/8 sit at multiples of 256. Stage
  // comparators get fixed offsets below 200 (49 mV), inside the redundancy, so every code must come out exact.
  localparam int VREF = 2048;
  localparam int STEP = 256;
  localparam int STAGE_OFFSET = 200;
  localparam int DECISION_NS = 2;

  logic        p1 = 0, p1e = 0, p2 = 0, p2e = 0;
  logic        pd = 0, rst_n = 1;
  logic [5:0]  ta = '0, tb = '0;
  logic [14:0] tf = '0;
  logic        en, pre, valid;
  logic [7:0]  dout;

  // the synthesised netlist has its count fixed at the default
`ifdef GATE_LEVEL
  conversion_control dut (
`else
  conversion_control #(.WAKE_CYCLES(WAKE_CYCLES), .REFRESH_CYCLES(REFRESH_CYCLES)) dut (
`endif
      .p1(p1), .pd(pd), .rst_n(rst_n), .ta(ta), .tb(tb), .tf(tf),
      .en(en), .pre(pre), .dout(dout), .valid(valid)
  );

  // results
  int passed = 0, failed = 0, vectors = 0, reset_unknown_bits = 0;
  int seed = 20251;
  logic [10:0] outputs;

  task automatic check(input bit condition, input string what);
    if (condition) passed++;
    else begin
      failed++;
      $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // comparator model
  int stage1_offset[6], stage2_offset[6];

  function automatic int stage_threshold(input int i);
    stage_threshold = (2 * i - 5) * STEP;
  endfunction

  function automatic logic [5:0] stage_code(input int v, input int stage);
    for (int i = 0; i < 6; i++)
      stage_code[i] = v > stage_threshold(i) + (stage == 1 ? stage1_offset[i] : stage2_offset[i]);
  endfunction

  function automatic logic [14:0] flash_code(input int v);
    for (int j = 0; j < 15; j++) flash_code[j] = v > (j - 7) * STEP;
  endfunction

  function automatic int ones(input logic [14:0] code);
    ones = 0;
    for (int i = 0; i < 15; i++) ones += code[i];
  endfunction

  function automatic int residue(input int v, input logic [5:0] code);
    residue = 4 * v - (ones({9'b0, code}) - 3) * VREF;
  endfunction

  // ideal 8-bit code, transitions at whole LSBs (16 model units)
  function automatic int ideal_code(input int v);
    ideal_code = (v + VREF + 15) / 16 - 1;
  endfunction

  function automatic int random_level();
    random_level = $unsigned($random(seed)) % (2 * VREF) - (VREF - 1);
  endfunction

  // disturbance tracking
  // A cycle counts as enabled when en is high and pre low just after its p1 edge and neither has changed since.
  // Its code is due with valid high once REFRESH_CYCLES enabled cycles have passed before it.
  real last_disturb = 0.0;
  real en_rise = -1.0;

  always @(negedge en or posedge pre) last_disturb = $realtime;

  function automatic bit clean_since(input real start);
    clean_since = en === 1'b1 && pre === 1'b0 && last_disturb < start;
  endfunction

  // comparators evaluate junk when en rises inside their clock's high window
  always @(posedge en) begin
    if (!p2e) tb <= #DECISION_NS 6'($random(seed));
    if (!p1e) begin
      ta <= #DECISION_NS 6'($random(seed));
      tf <= #DECISION_NS 15'($random(seed));
    end
  end

  // pipeline model, one record a cycle
  int  cycle = -1;
  real cycle_start [DEPTH];
  int  sample_level [DEPTH];
  bit  cycle_enabled [DEPTH];
  int  code_sum [DEPTH];
  bit  chain_ok [DEPTH];

  int  held1, residue1, held2, residue2, held2_cycle;
  bit  held1_ok, residue1_ok, held2_ok, residue2_ok;

  task automatic check_output(input int n);
    int k;
    bit expect_valid;
    k = n % DEPTH;
    expect_valid = n >= 0 && cycle_enabled[k] && last_disturb < cycle_start[k] + 1.0;
    check(valid === expect_valid,
          $sformatf("valid %b, expected %b for the sample of cycle %0d", valid, expect_valid, n));
    if (expect_valid && valid === 1'b1) begin
      vectors++;
      check(chain_ok[k], $sformatf("model chain broken for the sample of cycle %0d", n));
      check(code_sum[k] == ideal_code(sample_level[k]),
            $sformatf("model sum %0d, ideal %0d", code_sum[k], ideal_code(sample_level[k])));
      check(dout === 8'(ideal_code(sample_level[k])),
            $sformatf("dout %0d, expected %0d for level %0d of cycle %0d",
                      dout, ideal_code(sample_level[k]), sample_level[k], n));
    end
  endtask

  initial begin : phases
    int k, previous;
    forever begin
      // p1 rising: stage 1 tracks, stage 2 amplifies
      cycle++;
      k = cycle % DEPTH;
      cycle_start[k] = $realtime;
      chain_ok[k] = 0;
      sample_level[k] = random_level();
      p1 = 1;
      p1e = 1;
      #1;
      cycle_enabled[k] = clean_since($realtime) && $realtime - en_rise > (REFRESH_CYCLES - 0.5) * PERIOD;
      check_output(cycle - 2);
      #93;

      // p1e falling: stage 1 and flash latch
      residue2 = 4 * held2 - (ones({9'b0, tb}) - 3) * VREF;
      residue2_ok = held2_ok && clean_since(cycle_start[k] + 1.0);
      if (!residue2_ok) residue2 = random_level();
      held1 = sample_level[k];
      held1_ok = clean_since(cycle_start[k] + 1.0);
      if (en) begin
        ta <= #DECISION_NS stage_code(held1, 1);
        tf <= #DECISION_NS flash_code(residue2);
        code_sum[k] = 32 * ones({9'b0, stage_code(held1, 1)});
        if (held2_cycle >= 0) begin
          previous = held2_cycle % DEPTH;
          code_sum[previous] += ones(flash_code(residue2));
          chain_ok[previous] = residue2_ok;
        end
      end
      #1 p1 = 0;
      #5 p2 = 1;
      p2e = 1;
      #94;

      // p2e falling: stage 1 has amplified, stage 2 latches
      residue1 = residue(held1, ta);
      residue1_ok = held1_ok && clean_since(cycle_start[k] + 100.0);
      if (!residue1_ok) residue1 = random_level();
      if (en) begin
        tb <= #DECISION_NS stage_code(residue1, 2);
        code_sum[k] += 8 * ones({9'b0, stage_code(residue1, 2)});
        held2 = residue1;
        held2_ok = residue1_ok;
        held2_cycle = cycle;
      end else begin
        held2_ok = 0;
        held2_cycle = -1;
      end
      p2e = 0;
      #1 p2 = 0;
      #5;
    end
  end

  // wake-up sequence
  // Release is asynchronous, so en is due (WAKE_CYCLES + 1) periods after the first p1 edge that follows it.
  logic sleep;
  assign sleep = pd | ~rst_n;

  real release_time = -1.0, en_due = -1.0;
  bit  wake_pending = 0;

  always @(negedge sleep) begin
    release_time = $realtime;
    en_due = ($floor(release_time / PERIOD) + 1.0 + WAKE_CYCLES + 1) * PERIOD;
    wake_pending = 1;
  end

  always @(posedge sleep) begin
    wake_pending = 0;
    #2;
    check(en === 1'b0 && pre === 1'b1 && valid === 1'b0,
          $sformatf("sleep: en %b pre %b valid %b", en, pre, valid));
  end

  always @(posedge en) begin
    en_rise = $realtime;
    check(wake_pending, "en rose with no wake-up pending");
    check($realtime - en_due >= 0.0 && $realtime - en_due < 1.0,
          $sformatf("en rose at %0.1f, due at %0.1f", $realtime, en_due));
    check($realtime - release_time >= WAKE_MIN_NS,
          $sformatf("en rose %0.1f ns after release", $realtime - release_time));
    wake_pending = 0;
  end

  // pre and en may change in either order within one time step, so pre is checked a little later
  always @(negedge pre) begin
    #0.5;
    check(en === 1'b1 && $realtime - en_rise < 1.0,
          $sformatf("pre fell %0.1f ns after en", $realtime - 0.5 - en_rise));
  end

  // en and valid come from flops of one edge, so their difference can round to just under whole periods
  always @(posedge valid)
    check($realtime - en_rise - (REFRESH_CYCLES + 2) * PERIOD > -0.5
          && $realtime - en_rise - (REFRESH_CYCLES + 2) * PERIOD < 1.0,
          $sformatf("valid rose %0.1f ns after en", $realtime - en_rise));

  // gated clock must stay low from the first p1 fall in power-down to one period after the synchroniser
  always @(posedge dut.gated_p1)
    if ($realtime > 1.0) check(!sleep && !(wake_pending && $realtime < en_due - (WAKE_CYCLES + 0.5) * PERIOD),
          "gated clock edge in power-down or before the synchroniser");

  // stimulus
  task automatic at_cycle(input int count, input real offset);
    repeat (count) @(posedge p1);
    #(offset);
  endtask

  task automatic expect_awake(input string what);
    check(en === 1'b1 && pre === 1'b0 && valid === 1'b1,
          $sformatf("%s: en %b pre %b valid %b", what, en, pre, valid));
  endtask

  initial begin
    for (int i = 0; i < 6; i++) begin
      stage1_offset[i] = $random(seed) % STAGE_OFFSET;
      stage2_offset[i] = $random(seed) % STAGE_OFFSET;
    end
    held2_cycle = -1;

    // reset
    #0.1 rst_n = 0;
    #0.4 outputs = {en, pre, valid, dout};
    for (int i = 0; i < 11; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) reset_unknown_bits++;
    check(reset_unknown_bits == 0, "unknown output bits in reset");
    check(en === 1'b0 && pre === 1'b1 && valid === 1'b0 && dout === 8'd0, "reset state");
    at_cycle(2, 50.0);
    rst_n = 1;
    at_cycle(300, 20.0);
    expect_awake("after reset");

    // pd during p2 of a burst, released just before p1 rises
    at_cycle(1, 150.0);
    pd = 1;
    at_cycle(10, 198.0);
    pd = 0;
    at_cycle(300, 20.0);
    expect_awake("after pd released before the edge");

    // pd during p1, released just after p1 rises
    at_cycle(1, 40.0);
    pd = 1;
    at_cycle(10, 2.0);
    pd = 0;
    at_cycle(300, 20.0);
    expect_awake("after pd released after the edge");

    // pd pulse seen by no p1 edge
    at_cycle(1, 10.0);
    pd = 1;
    #180 pd = 0;
    at_cycle(300, 20.0);
    expect_awake("after a 180 ns pd pulse");

    // short pd pulse in p2
    at_cycle(1, 120.0);
    pd = 1;
    #20 pd = 0;
    at_cycle(100, 20.0);
    expect_awake("after a 20 ns pd pulse");

    // pd pulse across one p1 edge
    at_cycle(1, 190.0);
    pd = 1;
    #20 pd = 0;
    at_cycle(100, 20.0);
    expect_awake("after a pd pulse across an edge");

    // reset pulse in a burst
    at_cycle(1, 60.0);
    rst_n = 0;
    #1 check(dout === 8'd0 && en === 1'b0 && pre === 1'b1 && valid === 1'b0, "reset pulse state");
    #19 rst_n = 1;
    at_cycle(300, 20.0);
    expect_awake("after a reset pulse");

    check(vectors >= 1000, $sformatf("only %0d vectors", vectors));
    $display("failures = %0d", failed);
    $display("vectors = %0d", vectors);
    $display("reset_unknown_bits = %0d", reset_unknown_bits);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "conversion control testbench failed");
    $finish;
  end

endmodule
