`timescale 1ns / 1ps

// Shell of the sequencer for ngspice's d_cosim, which reorders scalar ports, so it sees one
// vector each way. d_cosim takes the first node of a bracketed list as the most significant bit,
// so the instance lists [clk rst_n en] and [cb_en bias_en ready] in this order.
//
//   pins_in[2] CLK     pins_out[2] cb_en
//   pins_in[1] RST_N   pins_out[1] bias_en
//   pins_in[0] EN      pins_out[0] READY
module sequencer_cosim (
    input  wire [2:0] pins_in,
    output wire [2:0] pins_out
);

  sequencer core (
      .CLK    (pins_in[2]),
      .RST_N  (pins_in[1]),
      .EN     (pins_in[0]),
      .cb_en  (pins_out[2]),
      .bias_en(pins_out[1]),
      .READY  (pins_out[0])
  );

endmodule
