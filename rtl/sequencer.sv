`timescale 1ns / 1ps

// Wake sequencer of sikpa, on VDDL.
//
// EN is sampled by en_meta and, one clock later, by the second stage, which is every other flop
// of the module. On the way up cb_en rises with the synchronised EN, bias_en two cycles later and
// READY five cycles after bias_en. On the way down bias_en and READY drop with the synchronised EN
// and cb_en follows two cycles later. While asleep the clock of every flop is stopped.
module sequencer (
    input  logic CLK,
    input  logic RST_N,
    input  logic EN,
    output logic cb_en,
    output logic bias_en,
    output logic READY
);

  logic gclk;
  logic busy;
  logic en_meta;
  logic en_sync;
  logic en_sync_prev;
  logic [2:0] wake_count;

  // Clock gate
  //
  // EN opens the gate directly, so nothing toggles while asleep, not even the synchroniser. If EN
  // moves just before a rising edge the gate latch can resolve late and pass a runt. We accept
  // that because every flop is then idle with D equal to Q, except en_meta, which must live with
  // a metastable sample anyway. Once awake, busy holds the gate open until cb_en has fallen, and
  // busy only changes while CLK is high, when the latch is closed.
  assign busy = en_meta | en_sync | en_sync_prev | cb_en;

  sequencer_clock_gate clock_gate (
      .clock (CLK),
      .enable(EN | busy),
      .gated (gclk)
  );

  // First synchroniser stage
  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) en_meta <= 1'b0;
    else en_meta <= EN;
  end

  // Second stage and sequence
  //
  // Every output is a flop fed from en_meta, so cb_en rises on the same edge as en_sync and the
  // level shifters never see a glitch. wake_count restarts whenever en_meta is low, which keeps
  // bias_en two edges behind cb_en also when EN comes back during a shutdown.
  always_ff @(posedge gclk or negedge RST_N) begin
    if (!RST_N) begin
      en_sync      <= 1'b0;
      en_sync_prev <= 1'b0;
      wake_count   <= 3'd0;
      cb_en        <= 1'b0;
      bias_en      <= 1'b0;
      READY        <= 1'b0;
    end else begin
      en_sync      <= en_meta;
      en_sync_prev <= en_sync;

      if (!en_meta) wake_count <= 3'd0;
      else if (wake_count != 3'd7) wake_count <= wake_count + 3'd1;

      cb_en   <= en_meta | en_sync | en_sync_prev;
      bias_en <= en_meta & (wake_count >= 3'd2);
      READY   <= en_meta & (wake_count == 3'd7);
    end
  end

endmodule

// Integrated clock gate. Synthesis places the kit's sg13g2_lgcp_1. RTL simulation uses the same
// function written out, so it needs none of the kit's Verilog models.
module sequencer_clock_gate (
    input  logic clock,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate_cell (
      .GCLK(gated),
      .CLK (clock),
      .GATE(enable)
  );
`else
  logic enable_latched;

  always_latch begin
    if (!clock) enable_latched = enable;
  end

  assign gated = clock & enable_latched;
`endif

endmodule
