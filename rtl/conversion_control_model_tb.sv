// Testbench of the conversion control against the pipeline model's vectors (+vectors=FILE)

`timescale 1ns / 10ps

module conversion_control_model_tb;

  localparam int DEPTH = 8192;
  localparam int MAX_EVENTS = 256;
  localparam int WAKE_CYCLES = 1;
  localparam int REFRESH_CYCLES = 3;

  // 5 MS/s phases and comparator windows after the start of the sampling cycle: each code turns to junk when its
  // comparators latch and holds the new decision from 1 ns later
  localparam real PERIOD = 200.0, P1_HIGH = 95.0;
  localparam real T1_LATCH = 94.0, T2_LATCH = 194.0, T3_LATCH = 294.0, DECISION = 1.0;
  localparam real CHECK = 5.0;

  logic        p1 = 0;
  logic        pd, rst_n;
  logic [5:0]  ta, tb;
  logic [14:0] tf;
  logic        en, pre, valid;
  logic [7:0]  dout;

  conversion_control dut (
      .p1(p1), .pd(pd), .rst_n(rst_n), .ta(ta), .tb(tb), .tf(tf),
      .en(en), .pre(pre), .dout(dout), .valid(valid)
  );

  // vectors
  real         period;
  int          cycles, event_count;
  real         event_time [MAX_EVENTS];
  bit          event_is_pd [MAX_EVENTS];
  bit          event_level [MAX_EVENTS];
  logic [5:0]  code1 [DEPTH], code2 [DEPTH];
  logic [14:0] code3 [DEPTH];
  int          expect_dout [DEPTH];
  bit          expect_valid [DEPTH], expect_en [DEPTH];

  task automatic garbled(input string what);
    $display("vector file unreadable: %s", what);
    $fatal(1, "conversion control model testbench cannot run");
  endtask

  task automatic read_vectors();
    string path, word, signal, key0, key1, key2, key3, key4;
    int file, count, index, wake, refresh, level;
    int field [3];
    real time_ns;

    if (!$value$plusargs("vectors=%s", path)) garbled("no +vectors=FILE");
    file = $fopen(path, "r");
    if (file == 0) garbled({"cannot open ", path});

    // comment lines start with #
    count = $fscanf(file, "%s", word);
    while (count == 1 && word.substr(0, 0) == "#") begin
      void'($fgets(word, file));
      count = $fscanf(file, "%s", word);
    end
    if (count != 1 || word != "nailpipe_vectors") garbled("no header");
    count = $fscanf(file, " %s %f %s %d %s %d %s %d %s %d", key0, period, key1, wake, key2, refresh,
                    key3, cycles, key4, event_count);
    if (count != 10 || key0 != "period_ns" || key1 != "wake_cycles" || key2 != "refresh_cycles"
        || key3 != "cycles" || key4 != "events")
      garbled("header fields");
    if (wake != WAKE_CYCLES || refresh != REFRESH_CYCLES) garbled("wake-up counts differ from the logic's");
    if (period != PERIOD || cycles < 1 || cycles > DEPTH || event_count < 2
        || event_count > MAX_EVENTS)
      garbled("header values");

    for (int i = 0; i < event_count; i++) begin
      count = $fscanf(file, " %s %f %s %d", word, time_ns, signal, level);
      if (count != 4 || word != "event" || !(signal == "pd" || signal == "rst_n") || !(level == 0 || level == 1))
        garbled($sformatf("event %0d", i));
      if (i > 0 && time_ns < event_time[i - 1]) garbled($sformatf("event %0d out of order", i));
      event_time[i] = time_ns;
      event_is_pd[i] = signal == "pd";
      event_level[i] = level[0];
    end
    if (event_time[0] != 0.0 || event_time[1] != 0.0 || event_is_pd[0] == event_is_pd[1])
      garbled("pd and rst_n must both be set at time 0");

    for (int n = 0; n < cycles; n++) begin
      count = $fscanf(file, " %s %d %b %b %b %d %d %d", word, index, code1[n], code2[n], code3[n],
                      expect_dout[n], field[0], field[1]);
      if (count != 8 || word != "cycle" || index != n || expect_dout[n] < -1 || expect_dout[n] > 255
          || !(field[0] == 0 || field[0] == 1) || !(field[1] == 0 || field[1] == 1)
          || $isunknown({code1[n], code2[n], code3[n]}) || (expect_dout[n] >= 0) != (field[0] == 1))
        garbled($sformatf("cycle %0d", n));
      expect_valid[n] = field[0][0];
      expect_en[n] = field[1][0];
    end
    count = $fscanf(file, " %s", word);
    if (count != 1 || word != "end") garbled("no end line after the cycles");
    count = $fscanf(file, " %s", word);
    if (count == 1) garbled("text after the end line");
    $fclose(file);
  endtask

  // results
  int failures = 0, vectors = 0;
  int seed = 7;

  task automatic fail(input string what);
    failures++;
    if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  initial begin : run
    read_vectors();

    fork
      // clock
      for (int n = 0; n < cycles; n++) begin
        p1 = 1;
        #(P1_HIGH) p1 = 0;
        #(period - P1_HIGH);
      end

      // pd and rst_n
      for (int i = 0; i < event_count; i++) begin
        #(event_time[i] - $realtime);
        if (event_is_pd[i]) pd = event_level[i];
        else                rst_n = event_level[i];
      end

      // comparator codes, each held inside its window only
      begin
        ta = 6'($random(seed));
        #(T1_LATCH);
        for (int n = 0; n < cycles; n++) begin
          ta = 6'($random(seed));
          #(DECISION) ta = code1[n];
          #(period - DECISION);
        end
      end
      begin
        tb = 6'($random(seed));
        #(T2_LATCH);
        for (int n = 0; n < cycles; n++) begin
          tb = 6'($random(seed));
          #(DECISION) tb = code2[n];
          #(period - DECISION);
        end
      end
      begin
        tf = 15'($random(seed));
        #(T3_LATCH);
        for (int n = 0; n < cycles; n++) begin
          tf = 15'($random(seed));
          #(DECISION) tf = code3[n];
          #(period - DECISION);
        end
      end

      // outputs after each p1 rising edge
      begin
        #(CHECK);
        for (int n = 0; n < cycles; n++) begin
          if (valid !== expect_valid[n])
            fail($sformatf("cycle %0d: valid %b, model %b", n, valid, expect_valid[n]));
          if (en !== expect_en[n] || pre !== !expect_en[n])
            fail($sformatf("cycle %0d: en %b pre %b, model en %b", n, en, pre, expect_en[n]));
          if (expect_valid[n]) begin
            vectors++;
            if (dout !== 8'(expect_dout[n]))
              fail($sformatf("cycle %0d: dout %0d, model %0d", n, dout, expect_dout[n]));
          end
          #(period);
        end
      end
    join

    $display("failures = %0d", failures);
    $display("vectors = %0d", vectors);
    $finish;
  end

endmodule
