`timescale 1ns / 1ps

// Runs the model for benches/model.py: asleep, the wake from EN, small signal and the AM-AM sweep,
// each printed as rows of numbers under a leading keyword.
module sikpa_model_tb;

  localparam real LOAD_OHM = 50.0;
  localparam real EN_NS = 100.1;
  localparam real SMALL_V = 1.0e-4;

  logic cb_en;
  logic bias_en;
  real rfin_v;
  real rfout_v;
  real icc_a;
  real cb_ns;
  real bias_ns;
  real wake_ns;
  real first_dbm;
  real last_dbm;
  real pin_dbm;

  sikpa_model model (
      .cb_en  (cb_en),
      .bias_en(bias_en),
      .rfin_v (rfin_v),
      .rfout_v(rfout_v),
      .icc_a  (icc_a)
  );

  function automatic real amplitude(input real dbm);
    return $sqrt(2.0 * LOAD_OHM * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real dbm(input real volts);
    return 10.0 * $log10(volts * volts / (2.0 * LOAD_OHM) / 1.0e-3);
  endfunction

  initial begin
    if (!$value$plusargs("cb_ns=%f", cb_ns) || !$value$plusargs("bias_ns=%f", bias_ns) ||
        !$value$plusargs("wake_ns=%f", wake_ns) || !$value$plusargs("first_dbm=%f", first_dbm) ||
        !$value$plusargs("last_dbm=%f", last_dbm)) begin
      $display("error: give +cb_ns, +bias_ns, +wake_ns, +first_dbm and +last_dbm");
      $finish;
    end
    cb_en = 1'b0;
    bias_en = 1'b0;
    rfin_v = SMALL_V;

    // asleep
    // Every reading falls 0.1 ns after a step of the model, so that it never races the update.
    #(EN_NS - 1.0);
    $display("asleep %.6e %.6e", rfout_v / rfin_v, icc_a);

    // wake from EN, enables at the transistor run's times
    fork
      begin
        #(1.0 + cb_ns);
        cb_en = 1'b1;
      end
      begin
        #(1.0 + bias_ns);
        bias_en = 1'b1;
      end
      begin
        #(1.0);
        repeat (int'(wake_ns / model.STEP_NS) + 1) begin
          $display("wake %.3f %.6e %.6e %.6f %.6f", $realtime - EN_NS, rfout_v / rfin_v, icc_a, model.driver_share,
                   model.output_share);
          #(model.STEP_NS);
        end
      end
    join

    // small signal, awake
    #(10.0 * model.STEP_NS);
    $display("small %.6e", rfout_v / rfin_v);

    // AM-AM, 0.5 dB steps
    for (pin_dbm = first_dbm; pin_dbm <= last_dbm + 1.0e-6; pin_dbm = pin_dbm + 0.5) begin
      rfin_v = amplitude(pin_dbm);
      #(2.0 * model.STEP_NS);
      $display("amam %.3f %.6f", pin_dbm, dbm(rfout_v));
    end
    $finish;
  end

endmodule
