`timescale 1ns / 1ps

// Self-checking testbench of the sequencer driving the real-number model
module seqtest_tb;

  localparam real PERIOD = 10.0;
  localparam real SMALL_INPUT_V = 1.0e-3;
  localparam int RANDOM_STEPS = 400;
  localparam int SEED = 4242;

  logic CLK = 1'b0;
  logic RST_N;
  logic EN;
  wire  cb_en;
  wire  bias_en;
  wire  READY;
  real  rfin_v = SMALL_INPUT_V;
  real  rfout_v;
  real  icc_a;

  sequencer dut (
      .CLK    (CLK),
      .RST_N  (RST_N),
      .EN     (EN),
      .cb_en  (cb_en),
      .bias_en(bias_en),
      .READY  (READY)
  );

  sikpa_model model (
      .cb_en  (cb_en),
      .bias_en(bias_en),
      .rfin_v (rfin_v),
      .rfout_v(rfout_v),
      .icc_a  (icc_a)
  );

  // 100 MHz, rising edges at 5 ns, 15 ns, ...
  always #(PERIOD / 2) CLK = ~CLK;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  int edge_count = 0;
  int gated_edges = 0;
  bit monitors_on = 1'b0;

  always @(posedge CLK) edge_count++;
  always @(dut.gclk) gated_edges++;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 40) $display("FAIL: %s (at %0.3f ns)", message, $realtime);
    end
  endtask

  task automatic wait_edges(input int count);
    repeat (count) @(posedge CLK);
  endtask

  function automatic real gain_db();
    if (rfout_v <= 0.0) return -999.0;
    return 20.0 * $log10(rfout_v / rfin_v);
  endfunction

  function automatic bit gain_settled();
    real error;
    error = gain_db() - model.GAIN_DB;
    return error <= 1.0 && error >= -1.0;
  endfunction

  // Edge numbers and times of the output changes
  int cb_rise_edge, bias_rise_edge, ready_rise_edge;
  int cb_fall_edge, bias_fall_edge, ready_fall_edge;
  realtime cb_rise_time, bias_rise_time, ready_rise_time;

  always @(posedge cb_en) begin
    cb_rise_edge = edge_count;
    cb_rise_time = $realtime;
  end
  always @(posedge bias_en) begin
    bias_rise_edge = edge_count;
    bias_rise_time = $realtime;
  end
  always @(posedge READY) begin
    ready_rise_edge = edge_count;
    ready_rise_time = $realtime;
  end
  always @(negedge cb_en) cb_fall_edge = edge_count;
  always @(negedge bias_en) bias_fall_edge = edge_count;
  always @(negedge READY) ready_fall_edge = edge_count;

  task automatic clear_records();
    cb_rise_edge = -1;
    bias_rise_edge = -1;
    ready_rise_edge = -1;
    cb_fall_edge = -1;
    bias_fall_edge = -1;
    ready_fall_edge = -1;
  endtask

  // Model at the READY edge and READY against bias_en at every change
  always @(posedge READY) begin
    #0.001;
    if (monitors_on)
      check(gain_settled(), $sformatf("READY rose with the model at %0.2f dB, GAIN_DB %0.2f dB",
                                      gain_db(), model.GAIN_DB));
  end

  always @(READY or bias_en) begin
    #0.001;
    if (monitors_on && READY !== 1'b0) check(bias_en === 1'b1, "READY high while bias_en low");
  end

  // Sampler, 2 ns after every rising edge
  //
  // The gated clock must stay still for a cycle once EN has been low for three whole cycles and
  // the outputs have read zero twice, and as long as EN stays low. Any EN change between samples
  // counts as activity, so that a change right at a sample is never missed.
  logic [2:0] previous = 3'b000;
  int cb_high_samples = 0;
  int en_quiet_samples = 0;
  int gated_at_sample = 0;
  bit idle_expected = 1'b0;
  bit en_active = 1'b0;
  bit reset_since_sample = 1'b0;

  always @(EN) en_active = 1'b1;
  always @(negedge RST_N) reset_since_sample = 1'b1;

  task automatic sample();
    logic [2:0] outputs;
    bit en_seen;
    outputs = {cb_en, bias_en, READY};
    en_seen = en_active || EN !== 1'b0;

    if (^outputs === 1'bx) begin
      check(1'b0, $sformatf("outputs %b unknown after reset", outputs));
    end else begin
      check(!(bias_en && !cb_en), "bias_en high while cb_en low");
      check(!(READY && !bias_en), "READY high while bias_en low");
      if (READY) check(gain_settled(), "model more than 1 dB from GAIN_DB while READY");
      if (reset_since_sample) cb_high_samples = 0;
      if (bias_en && !previous[1])
        check(cb_high_samples >= 2, "bias_en rose less than two cycles after cb_en");
      if (!cb_en && previous[2] && !reset_since_sample)
        check(!previous[1], "cb_en fell no later than bias_en");
      if (idle_expected && !en_seen)
        check(gated_edges == gated_at_sample, "gated clock ran while asleep");
    end

    cb_high_samples = cb_en === 1'b1 ? cb_high_samples + 1 : 0;
    en_quiet_samples = en_seen ? 0 : en_quiet_samples + 1;
    idle_expected = en_quiet_samples >= 3 && outputs === 3'b000 && previous === 3'b000;
    previous = outputs;
    gated_at_sample = gated_edges;
    en_active = 1'b0;
    reset_since_sample = 1'b0;
  endtask

  always @(posedge CLK) begin
    #2;
    if (monitors_on) sample();
  end

  // Directed steps
  task automatic check_outputs(input logic [2:0] expected, input string when);
    check({cb_en, bias_en, READY} === expected,
          $sformatf("outputs %b, expected %b, %s", {cb_en, bias_en, READY}, expected, when));
  endtask

  task automatic check_gate_idle(input string when);
    int start;
    start = gated_edges;
    wait_edges(10);
    check(gated_edges == start, {"gated clock running ", when});
  endtask

  // Raise EN some time after a rising edge, then check the wake in edges and in time
  task automatic wake_and_check(input real offset, input string when);
    int en_edge;
    realtime en_time;
    @(posedge CLK);
    #(offset) EN = 1'b1;
    en_edge = edge_count;
    en_time = $realtime;
    clear_records();
    wait_edges(12);
    check(cb_rise_edge == en_edge + 2, {"cb_en not two edges after EN ", when});
    check(cb_rise_time - en_time <= 21.0, {"cb_en later than 21 ns after EN ", when});
    check(bias_rise_edge == cb_rise_edge + 2, {"bias_en not two cycles after cb_en ", when});
    check(bias_rise_time - en_time <= 41.0, {"bias_en later than 41 ns after EN ", when});
    check(ready_rise_edge == bias_rise_edge + 5, {"READY not five cycles after bias_en ", when});
    check(ready_rise_time - en_time <= 91.0, {"READY later than 91 ns after EN ", when});
    check_outputs(3'b111, when);
    check(gain_settled(), {"model gain not settled once awake ", when});
  endtask

  // Drop EN some time after a rising edge, then check the shutdown order
  task automatic sleep_and_check(input real offset, input string when);
    int en_edge;
    @(posedge CLK);
    #(offset) EN = 1'b0;
    en_edge = edge_count;
    clear_records();
    wait_edges(6);
    check(bias_fall_edge == en_edge + 2, {"bias_en not dropped with the synchronised EN ", when});
    check(ready_fall_edge == bias_fall_edge, {"READY and bias_en not dropped together ", when});
    check(cb_fall_edge == bias_fall_edge + 2, {"cb_en not two cycles after bias_en ", when});
    check_outputs(3'b000, when);
  endtask

  // EN held low, then the sequencer must be asleep with its clock stopped
  task automatic settle_asleep(input string when);
    EN = 1'b0;
    wait_edges(6);
    check_outputs(3'b000, when);
    check_gate_idle(when);
  endtask

  // EN held high, then the sequencer must be awake and the model settled
  task automatic settle_awake(input string when);
    EN = 1'b1;
    wait_edges(12);
    check_outputs(3'b111, when);
    check(gain_settled(), {"model gain not settled ", when});
  endtask

  // Drop EN some edges after cb_en or bias_en rose, and check that the next output never rises
  task automatic drop_after(input bit after_bias, input int edges_after_rise, input string when);
    wake_start();
    if (after_bias) @(posedge bias_en);
    else @(posedge cb_en);
    wait_edges(edges_after_rise);
    #1 EN = 1'b0;
    clear_records();
    wait_edges(8);
    if (after_bias) check(ready_rise_edge == -1, {"READY rose although EN fell ", when});
    else check(bias_rise_edge == -1, {"bias_en rose although EN fell ", when});
    settle_asleep({"after EN fell ", when});
  endtask

  task automatic wake_start();
    @(posedge CLK);
    #1 EN = 1'b1;
  endtask

  // Drop EN while awake, and bring it back at a given edge of the shutdown
  task automatic return_during_shutdown(input int edges_after_bias_fall, input string when);
    wait_edges(1);
    #3 EN = 1'b0;
    @(negedge bias_en);
    clear_records();
    wait_edges(edges_after_bias_fall);
    #1 EN = 1'b1;
    wait_edges(12);
    if (edges_after_bias_fall == 0)
      check(cb_fall_edge == -1, "cb_en dropped although EN came back before it fell");
    check_outputs(3'b111, {"after EN came back ", when});
    check(gain_settled(), {"model gain not settled after EN came back ", when});
  endtask

  // Reset pulse some cycles into a wake, or while awake
  task automatic reset_pulse(input int edges_after_en, input bit en_after, input string when);
    int release_edge;
    if (EN !== 1'b1) wake_start();
    wait_edges(edges_after_en);
    #3 RST_N = 1'b0;
    #0.5 check_outputs(3'b000, {"0.5 ns after RST_N fell ", when});
    EN = en_after;
    wait_edges(3);
    check_outputs(3'b000, {"with RST_N held low ", when});
    clear_records();
    @(negedge CLK) RST_N = 1'b1;
    release_edge = edge_count;
    if (en_after) begin
      wait_edges(12);
      check(cb_rise_edge == release_edge + 2, {"cb_en not two edges after RST_N rose ", when});
      check_outputs(3'b111, {"after RST_N rose with EN high ", when});
    end else begin
      settle_asleep({"after RST_N rose with EN low ", when});
    end
  endtask

  task automatic count_unknown();
    logic [2:0] outputs;
    outputs = {cb_en, bias_en, READY};
    for (int bit_index = 0; bit_index < 3; bit_index++) begin
      checks++;
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown_outputs++;
    end
  endtask

  // Random EN and RST_N timing from a fixed seed
  task automatic random_steps();
    int seed;
    int action;
    seed = SEED;
    for (int step = 0; step < RANDOM_STEPS; step++) begin
      #($dist_uniform(seed, 1, 150000) * 1.0e-3);
      action = $dist_uniform(seed, 0, 9);
      if (action == 0) begin
        RST_N = 1'b0;
        #($dist_uniform(seed, 200, 30000) * 1.0e-3);
        RST_N = 1'b1;
      end else begin
        EN = ~EN;
      end
    end
  endtask

  real phases[5] = '{0.3, 1.0, 4.0, 5.5, 9.7};

  initial begin
    // Reset from time zero for three cycles
    RST_N = 1'b0;
    EN = 1'b0;
    repeat (3) begin
      @(negedge CLK);
      count_unknown();
    end
    check_outputs(3'b000, "in reset");
    @(negedge CLK) RST_N = 1'b1;
    monitors_on = 1'b1;
    wait_edges(2);
    check_outputs(3'b000, "after reset");
    check_gate_idle("asleep after reset");

    // Wake and sleep at several phases of EN against the clock
    foreach (phases[index]) begin
      wake_and_check(phases[index], $sformatf("with EN %0.1f ns after an edge", phases[index]));
      wait_edges(4);
      check_outputs(3'b111, "awake state not held");
      sleep_and_check(phases[index], $sformatf("with EN %0.1f ns after an edge", phases[index]));
      check_gate_idle("asleep after a sleep");
    end

    // EN toggled in each phase
    wake_start();
    wait_edges(1);
    #2 EN = 1'b0;
    clear_records();
    wait_edges(8);
    check(bias_rise_edge == -1, "bias_en rose after an EN pulse of one cycle");
    settle_asleep("after an EN pulse of one cycle");

    @(posedge CLK);
    #6 EN = 1'b1;
    #0.5 EN = 1'b0;
    clear_records();
    wait_edges(8);
    check(bias_rise_edge == -1, "bias_en rose after an EN pulse of 0.5 ns");
    settle_asleep("after an EN pulse of 0.5 ns");

    drop_after(1'b0, 0, "with cb_en alone");
    drop_after(1'b1, 0, "as bias_en rose");
    drop_after(1'b1, 3, "two edges before READY");

    settle_awake("before the returns during shutdown");
    return_during_shutdown(0, "as bias_en falls");
    return_during_shutdown(1, "one edge after bias_en fell");
    return_during_shutdown(2, "on the edge where cb_en falls");
    return_during_shutdown(3, "one edge after cb_en fell");
    settle_asleep("after the returns during shutdown");

    // RST_N during a wake and while awake
    reset_pulse(1, 1'b1, "in the synchroniser");
    settle_asleep("after a reset in the synchroniser");
    reset_pulse(2, 1'b1, "with cb_en alone");
    settle_asleep("after a reset with cb_en alone");
    reset_pulse(4, 1'b1, "before READY");
    reset_pulse(12, 1'b0, "while awake");

    // Random EN and RST_N
    random_steps();
    RST_N = 1'b1;
    settle_asleep("after the random steps");
    settle_awake("after the random steps");
    sleep_and_check(5.0, "after the random steps");

    monitors_on = 1'b0;
    $display("summary: checks=%0d failures=%0d unknown_outputs=%0d", checks, failures,
             unknown_outputs);
    $finish;
  end

  initial begin
    #100000;
    $display("seqtest: watchdog at %0.1f ns", $realtime);
    $finish;
  end

endmodule
