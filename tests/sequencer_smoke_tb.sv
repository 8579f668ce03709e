`timescale 1ns / 1ps

// Directed smoke test of the sequencer RTL
module sequencer_smoke_tb;

  logic CLK;
  logic RST_N;
  logic EN;
  wire  cb_en;
  wire  bias_en;
  wire  READY;

  sequencer dut (
      .CLK    (CLK),
      .RST_N  (RST_N),
      .EN     (EN),
      .cb_en  (cb_en),
      .bias_en(bias_en),
      .READY  (READY)
  );

  int failures = 0;
  int checks = 0;
  int edge_count = 0;
  int gated_edges = 0;
  bit reset_seen = 1'b0;

  // 100 MHz clock, rising edges at 5 ns, 15 ns, ...
  initial begin
    CLK = 1'b0;
    forever #5 CLK = ~CLK;
  end

  always @(posedge CLK) edge_count++;
  always @(posedge dut.gclk) gated_edges++;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL: %s (at %0.1f ns)", message, $realtime);
    end
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge CLK);
  endtask

  // Edge numbers and times of every output change
  int cb_rise_edge, bias_rise_edge, ready_rise_edge;
  int cb_fall_edge, bias_fall_edge, ready_fall_edge;
  realtime cb_rise_time, ready_rise_time;

  always @(posedge cb_en) begin
    cb_rise_edge = edge_count;
    cb_rise_time = $realtime;
  end
  always @(posedge bias_en) bias_rise_edge = edge_count;
  always @(posedge READY) begin
    ready_rise_edge = edge_count;
    ready_rise_time = $realtime;
  end
  always @(negedge cb_en) cb_fall_edge = edge_count;
  always @(negedge bias_en) bias_fall_edge = edge_count;
  always @(negedge READY) ready_fall_edge = edge_count;

  // Order monitor, 1 ns after every rising edge
  int cb_high_run = 0;
  bit cb_before = 1'b0;
  bit bias_before = 1'b0;

  always @(posedge CLK) begin
    #1;
    if (reset_seen) begin
      check((^{cb_en, bias_en, READY}) !== 1'bx, "output unknown after reset");
      if (RST_N === 1'b1) begin
        check(!(bias_en && !cb_en), "bias_en high while cb_en low");
        check(!(READY && !bias_en), "READY high while bias_en low");
        check(!(bias_en && !bias_before && cb_high_run < 2),
              "bias_en rose before cb_en had been high for two cycles");
        check(!(cb_before && !cb_en && bias_before), "cb_en fell while bias_en was high");
      end
    end
    cb_high_run = cb_en === 1'b1 ? cb_high_run + 1 : 0;
    cb_before   = cb_en === 1'b1;
    bias_before = bias_en === 1'b1;
  end

  task automatic check_all_low(input string when);
    check({cb_en, bias_en, READY} === 3'b000, {"outputs not all low ", when});
  endtask

  task automatic check_gate_idle(input string when);
    int start;
    start = gated_edges;
    wait_edges(10);
    check(gated_edges == start, {"gated clock running ", when});
  endtask

  // Raise EN 1 ns after a rising edge, then check the wake order in edges and in time
  task automatic wake_and_check(input string when);
    int en_edge;
    realtime en_time;
    @(posedge CLK);
    #1 EN = 1'b1;
    en_edge = edge_count;
    en_time = $realtime;
    cb_rise_edge = -1;
    bias_rise_edge = -1;
    ready_rise_edge = -1;
    wait_edges(12);
    check(cb_rise_edge == en_edge + 2, {"cb_en not two edges after EN ", when});
    check(cb_rise_time - en_time <= 21.0, {"cb_en later than 21 ns after EN ", when});
    check(bias_rise_edge == cb_rise_edge + 2, {"bias_en not two cycles after cb_en ", when});
    check(ready_rise_edge == bias_rise_edge + 5, {"READY not five cycles after bias_en ", when});
    check(ready_rise_time - en_time <= 91.0, {"READY later than 91 ns after EN ", when});
    check({cb_en, bias_en, READY} === 3'b111, {"not awake ", when});
  endtask

  // Drop EN 3 ns after a rising edge, then check the sleep order
  task automatic sleep_and_check(input string when);
    int en_edge;
    @(posedge CLK);
    #3 EN = 1'b0;
    en_edge = edge_count;
    cb_fall_edge = -1;
    bias_fall_edge = -1;
    ready_fall_edge = -1;
    wait_edges(6);
    check(bias_fall_edge == en_edge + 2, {"bias_en not dropped with the synchronised EN ", when});
    check(ready_fall_edge == bias_fall_edge, {"READY and bias_en not dropped together ", when});
    check(cb_fall_edge == bias_fall_edge + 2, {"cb_en not two cycles after bias_en ", when});
    check_all_low(when);
  endtask

  initial begin
    int release_edge;

    // Reset, three cycles
    RST_N = 1'b0;
    EN = 1'b0;
    reset_seen = 1'b1;
    wait_edges(3);
    check_all_low("in reset");
    @(negedge CLK) RST_N = 1'b1;
    wait_edges(2);
    check_all_low("after reset");
    check_gate_idle("asleep after reset");

    // Wake and sleep
    wake_and_check("on the first wake");
    wait_edges(4);
    check({cb_en, bias_en, READY} === 3'b111, "awake state not held");
    sleep_and_check("on the first sleep");
    wait_edges(1);
    check_gate_idle("asleep after the first sleep");

    // EN back while cb_en is still held
    wake_and_check("before the interrupted sleep");
    @(posedge CLK);
    #3 EN = 1'b0;
    @(negedge bias_en);
    cb_fall_edge = -1;
    #1 EN = 1'b1;
    wait_edges(12);
    check(cb_fall_edge == -1, "cb_en dropped although EN came back during shutdown");
    check({cb_en, bias_en, READY} === 3'b111, "not awake after EN came back during shutdown");
    sleep_and_check("after the interrupted sleep");

    // EN back on the edge where cb_en falls
    wake_and_check("before the late return of EN");
    @(posedge CLK);
    #3 EN = 1'b0;
    @(negedge bias_en);
    wait_edges(1);
    #1 EN = 1'b1;
    wait_edges(12);
    check({cb_en, bias_en, READY} === 3'b111, "not awake after EN came back late");
    sleep_and_check("after the late return of EN");
    wait_edges(1);
    check_gate_idle("asleep after the late return of EN");

    // Reset in the middle of a wake
    @(posedge CLK);
    #1 EN = 1'b1;
    @(posedge cb_en);
    @(posedge CLK);
    #3 RST_N = 1'b0;
    #0.5 check_all_low("0.5 ns after RST_N fell during a wake");
    wait_edges(3);
    check_all_low("with RST_N held low and EN high");
    @(negedge CLK) RST_N = 1'b1;
    release_edge = edge_count;
    wait_edges(12);
    check(cb_rise_edge == release_edge + 2, "cb_en not two edges after RST_N rose with EN high");
    check({cb_en, bias_en, READY} === 3'b111, "not awake after reset during a wake");

    // Reset while awake
    @(posedge CLK);
    #4 RST_N = 1'b0;
    #0.5 check_all_low("0.5 ns after RST_N fell while awake");
    EN = 1'b0;
    wait_edges(2);
    @(negedge CLK) RST_N = 1'b1;
    wait_edges(2);
    check_all_low("after reset while awake");
    check_gate_idle("asleep after reset while awake");

    if (failures == 0) $display("PASS: sequencer smoke, %0d checks", checks);
    else $display("FAIL: %0d of %0d checks failed", failures, checks);
    $finish;
  end

  // Watchdog
  initial begin
    #20000;
    $display("FAIL: watchdog at %0.1f ns", $realtime);
    $finish;
  end

endmodule
