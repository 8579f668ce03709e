`timescale 1ns / 1ps

// Reset test of the sequencer, on the RTL or on the gate netlist
module seqreset_tb;

  localparam real PERIOD = 10.0;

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

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  bit clock_running;

  // The clock stays low until started, or runs from time zero with +clock_running
  initial begin
    clock_running = $test$plusargs("clock_running");
    CLK = 1'b0;
    wait (clock_running);
    forever #(PERIOD / 2) CLK = ~CLK;
  end

  // One count for each output that reads X or Z at a sample
  task automatic sample_outputs(input string when);
    logic [2:0] outputs;
    outputs = {cb_en, bias_en, READY};
    for (int bit_index = 0; bit_index < 3; bit_index++) begin
      checks++;
      if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("UNKNOWN: output %0d of {cb_en, bias_en, READY} is %b %s (at %0.3f ns)",
                   2 - bit_index, outputs[bit_index], when, $realtime);
      end
    end
  endtask

  task automatic check_low(input string when);
    checks++;
    if ({cb_en, bias_en, READY} !== 3'b000) begin
      failures++;
      $display("FAIL: outputs %b %s (at %0.3f ns)", {cb_en, bias_en, READY}, when, $realtime);
    end
  endtask

  // Sample every nanosecond for a while
  task automatic watch(input int nanoseconds, input string when);
    repeat (nanoseconds) begin
      #1 sample_outputs(when);
    end
    check_low(when);
  endtask

  initial begin
    // Reset from time zero, EN low
    RST_N = 1'b0;
    EN = 1'b0;
    #0.1 sample_outputs("right after reset at time zero");
    watch(40, "in reset with EN low");

    // EN unknown, then high, then toggling, all under reset
    EN = 1'bx;
    watch(40, "in reset with EN unknown");
    EN = 1'b1;
    watch(40, "in reset with EN high");
    repeat (8) begin
      #3.7 EN = ~EN;
      watch(7, "in reset with EN toggling");
    end

    // The clock starts, still in reset
    clock_running = 1'b1;
    EN = 1'b0;
    watch(40, "in reset with the clock running and EN low");
    EN = 1'b1;
    watch(40, "in reset with the clock running and EN high");

    // Release with EN low: nothing may wake
    EN = 1'b0;
    #2.3 RST_N = 1'b1;
    watch(60, "after reset with EN low");

    // One wake and sleep, so that a netlist stuck at zero cannot pass
    EN = 1'b1;
    repeat (12) @(posedge CLK);
    #1 checks++;
    if ({cb_en, bias_en, READY} !== 3'b111) begin
      failures++;
      $display("FAIL: outputs %b twelve cycles after EN rose (at %0.3f ns)",
               {cb_en, bias_en, READY}, $realtime);
    end
    EN = 1'b0;
    repeat (8) @(posedge CLK);
    #1 check_low("eight cycles after EN fell");

    $display("summary: checks=%0d failures=%0d unknown_outputs=%0d", checks, failures,
             unknown_outputs);
    $finish;
  end

  initial begin
    #5000;
    $display("seqreset: watchdog at %0.1f ns", $realtime);
    $finish;
  end

endmodule
