`timescale 1ns / 1ps

// Real-number model of sikpa at one corner, with its parameters from model/params/CORNER.svh.
// The output follows a Rapp AM-AM curve whose small-signal gain and saturation follow the two stage
// currents, and after bias_en each stage current follows the table taken from the transistor wake
// run. Everything is evaluated every STEP_NS, so the wake envelope can be watched in time.
/* verilator lint_off DECLFILENAME */
module sikpa_model #(
    parameter real STEP_NS = 0.5,
    parameter real TURN_OFF_NS = 2.0
) (
    input  logic cb_en,
    input  logic bias_en,
    input  real  rfin_v,
    output real  rfout_v,
    output real  icc_a
);

  `include `SIKPA_PARAMS

  real awake_gain;
  real asleep_gain;
  real driver_share;
  real output_share;
  real driver_left;
  real output_left;
  real since_bias_ns;
  logic stages_on;

  // Rapp curve
  function automatic real rapp(input real vin, input real gain, input real vsat);
    real linear;
    if (gain <= 0.0 || vsat <= 0.0) return 0.0;
    linear = gain * vin;
    return linear / (1.0 + (linear / vsat) ** (2.0 * RAPP_P)) ** (1.0 / (2.0 * RAPP_P));
  endfunction

  // Stage current as a share of its settled value, read linearly between the table's points
  function automatic real wake_share(input int stage, input real time_ns);
    real position;
    real low;
    real high;
    int index;
    if (time_ns <= 0.0) return 0.0;
    position = time_ns / WAKE_STEP_NS;
    index = int'($floor(position));
    if (index >= WAKE_POINTS - 1) return 1.0;
    low = (stage == 1) ? DRIVER_WAKE[index] : OUTPUT_WAKE[index];
    high = (stage == 1) ? DRIVER_WAKE[index+1] : OUTPUT_WAKE[index+1];
    return low + (position - index) * (high - low);
  endfunction

  initial begin
    awake_gain = 10.0 ** (GAIN_DB / 20.0);
    asleep_gain = 10.0 ** (ASLEEP_GAIN_DB / 20.0);
    driver_share = 0.0;
    output_share = 0.0;
    driver_left = 0.0;
    output_left = 0.0;
    since_bias_ns = 0.0;
    stages_on = 1'b0;
    rfout_v = 0.0;
    icc_a = ICC_ASLEEP_A;

    forever begin
      #(STEP_NS);

      // Stage currents. The stages need the cascode bases as well as their bias, so both enables
      // are required. Turn-off is not fitted: the currents decay from where they were with
      // TURN_OFF_NS, and a new wake starts from what is left.
      if (cb_en === 1'b1 && bias_en === 1'b1) begin
        since_bias_ns = stages_on ? since_bias_ns + STEP_NS : STEP_NS;
        stages_on = 1'b1;
        driver_left = driver_left * $exp(-STEP_NS / TURN_OFF_NS);
        output_left = output_left * $exp(-STEP_NS / TURN_OFF_NS);
        driver_share = (wake_share(1, since_bias_ns) > driver_left) ? wake_share(1, since_bias_ns) : driver_left;
        output_share = (wake_share(2, since_bias_ns) > output_left) ? wake_share(2, since_bias_ns) : output_left;
      end else begin
        if (stages_on) begin
          driver_left = driver_share;
          output_left = output_share;
        end
        stages_on = 1'b0;
        driver_left = driver_left * $exp(-STEP_NS / TURN_OFF_NS);
        output_left = output_left * $exp(-STEP_NS / TURN_OFF_NS);
        driver_share = driver_left;
        output_share = output_left;
      end

      // RF path
      // Each stage's voltage gain scales with its current, and the output swing with the output
      // stage's current. Neither relation is fitted. The asleep leak fades as the stages wake.
      rfout_v = asleep_gain * (1.0 - driver_share * output_share) * rfin_v
          + rapp(rfin_v, awake_gain * driver_share * output_share, VSAT_V * output_share);

      // VCC current
      if (stages_on) icc_a = ICC_BIAS_A;
      else if (cb_en === 1'b1) icc_a = ICC_CB_A;
      else icc_a = ICC_ASLEEP_A;
      icc_a = icc_a + I1_A * driver_share + I2_A * output_share;
    end
  end

endmodule
