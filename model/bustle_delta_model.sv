// Real-number model of the converter: the error node, two thresholds, the loop delay and the flipped DAC.
`timescale 1ns / 1ps

module bustle_delta_model #(
    parameter real S_UP       = 11.9,   // DAC slope that drives the node up, input-referred (mV/ns)
    parameter real S_DOWN     = 11.9,   // DAC slope that drives the node down, input-referred (mV/ns)
    parameter real VT_INC     = 18.76,  // inc threshold at the node (mV)
    parameter real VT_DEC     = 18.76,  // dec threshold at the node, as a magnitude (mV)
    parameter real GAIN       = 0.75,   // coupling gain g
    parameter real DELTA      = 8.9,    // reversal step through the 1 kOhm sources, input-referred (mV)
    parameter real DELTA_TEST = 1.0,    // reversal step with the input shorted (mV)
    parameter real TD_STEP    = 3.0,    // loop delay for a steep approach (ns)
    parameter real TD_RAMP    = 0.0,    // extra loop delay times the node's approach slope (mV)
    parameter real NOISE      = 0.0,    // comparator noise at the node, rms (mV)
    parameter int  SEED       = 1,
    parameter real STEP       = 0.01,   // time step (ns)
    parameter real PULSE      = 2.0,    // width of inc and dec (ns)
    parameter bit  START_UP   = 1'b1    // DAC direction after en rises
) (
    input  real  vin,        // IF at the pins, differential (V)
    input  logic en,
    input  logic short_if,   // input shorted for the self-test
    output logic inc,
    output logic dec,
    output real  error,      // error node (mV)
    output real  feedback,   // DAC integral, input-referred (mV)
    output real  event_ns    // time of the last reversal, not rounded to the time step
);

  // STATE
  // feedback follows -S_UP while the DAC drives the node up and +S_DOWN while it drives it down, so
  // error = g (vin - feedback - step), where step is +-DELTA/2 with the sign of the DAC direction.
  real    input_mv;
  real    threshold;
  real    slope;
  real    crossed_at;
  real    reverse_at;
  real    delta;
  bit     rising;
  bit     pending;
  bit     held;
  integer seed;

  function automatic real dither();
    dither = NOISE * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real node(input real input_now, input real feedback_now, input bit rising_now);
    node = GAIN * (input_now - feedback_now - (rising_now ? -delta : delta) / 2.0);
  endfunction

  initial begin
    seed     = SEED;
    inc      = 1'b0;
    dec      = 1'b0;
    feedback = 0.0;
    error    = 0.0;
    event_ns = 0.0;
    rising   = START_UP;
    pending  = 1'b0;
    held     = 1'b0;
    delta    = DELTA;
    threshold = (START_UP ? VT_INC : VT_DEC) + dither();
  end

  // INTEGRATION
  // Each step is split at a reversal, so the DAC integral is exact between events.
  always #(STEP) begin : integrate
    real t_now, last_error, approach, span;
    t_now  = $realtime;
    last_error = error;
    delta  = short_if ? DELTA_TEST : DELTA;
    input_mv = short_if ? 0.0 : 1.0e3 * vin;

    if (!en) begin
      pending  = 1'b0;
      rising   = START_UP;
      feedback = input_mv;
      error    = 0.0;
      if (!held) threshold = (START_UP ? VT_INC : VT_DEC) + dither();
      held     = 1'b1;
    end else begin
      held     = 1'b0;
      if (pending && reverse_at <= t_now) begin
        span = reverse_at - (t_now - STEP);
        feedback = feedback + (rising ? -S_UP : S_DOWN) * span;
        rising   = !rising;
        feedback = feedback + (rising ? -S_UP : S_DOWN) * (STEP - span);
        pending  = 1'b0;
        event_ns = reverse_at;
        if (rising) begin
          fork dec_pulse(); join_none
        end else begin
          fork inc_pulse(); join_none
        end
        threshold = (rising ? VT_INC : VT_DEC) + dither();
      end else begin
        feedback = feedback + (rising ? -S_UP : S_DOWN) * STEP;
      end
      error = node(input_mv, feedback, rising);

      // THRESHOLD CROSSING
      // Only the comparator that the node heads for can fire, and only once before the reversal. It
      // compares levels, so a node that is already beyond the threshold fires at once.
      if (!pending && (rising ? error : -error) >= threshold) begin
        approach = rising ? last_error : -last_error;
        slope    = ((rising ? error : -error) - approach) / STEP;
        if (approach < threshold && slope > 0.0)
          crossed_at = t_now - STEP + (threshold - approach) / slope;
        else
          crossed_at = t_now;
        reverse_at = crossed_at + TD_STEP + (slope > 0.0 ? TD_RAMP / slope : 0.0);
        pending    = 1'b1;
      end
    end
  end

  // EVENT PULSES
  task automatic inc_pulse();
    inc = 1'b1;
    #(PULSE) inc = 1'b0;
  endtask

  task automatic dec_pulse();
    dec = 1'b1;
    #(PULSE) dec = 1'b0;
  endtask

endmodule
