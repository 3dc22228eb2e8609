// Sine at the IF pins of the real-number model, with every reversal written to a file.
`timescale 1ns / 1fs

module bustle_delta_model_tb #(
    parameter real   S_UP       = 11.9,
    parameter real   S_DOWN     = 11.9,
    parameter real   VT_INC     = 18.76,
    parameter real   VT_DEC     = 18.76,
    parameter real   GAIN       = 0.75,
    parameter real   DELTA      = 8.9,
    parameter real   DELTA_TEST = 1.0,
    parameter real   TD_STEP    = 3.0,
    parameter real   TD_RAMP    = 0.0,
    parameter real   NOISE      = 0.0,
    parameter int    SEED       = 1,
    parameter real   STEP       = 0.01,
    parameter real   AMPLITUDE  = 400.0,    // differential peak at the IF pins (mV)
    parameter real   FREQUENCY  = 2.0e6,    // (Hz)
    parameter real   SINE_START = 200.0,    // the input is still before this (ns)
    parameter real   STOP       = 3000.0,   // (ns)
    parameter string EVENTS     = "events.txt"
);

  real    vin;
  real    error;
  real    feedback;
  real    event_ns;
  logic   inc;
  logic   dec;
  integer file;

  bustle_delta_model #(
      .S_UP(S_UP), .S_DOWN(S_DOWN), .VT_INC(VT_INC), .VT_DEC(VT_DEC), .GAIN(GAIN), .DELTA(DELTA),
      .DELTA_TEST(DELTA_TEST), .TD_STEP(TD_STEP), .TD_RAMP(TD_RAMP), .NOISE(NOISE), .SEED(SEED),
      .STEP(STEP)
  ) model (
      .vin(vin), .en(1'b1), .short_if(1'b0), .inc(inc), .dec(dec), .error(error),
      .feedback(feedback), .event_ns(event_ns)
  );

  function automatic real sine(input real t);
    sine = t < SINE_START ? 0.0 : 1.0e-3 * AMPLITUDE * $sin(2.0 * 3.14159265358979323846 * FREQUENCY * 1.0e-9 * (t - SINE_START));
  endfunction

  // STIMULUS
  // The model reads vin on its own steps, so vin is set half a step ahead with the value of the next
  // step, and no race between the two processes can make it stale.
  initial begin
    vin = 0.0;
    #(STEP / 2.0);
    forever begin
      vin = sine($realtime + STEP / 2.0);
      #(STEP);
    end
  end

  // EVENT LIST
  initial begin
    file = $fopen(EVENTS, "w");
    if (file == 0) $fatal(1, "cannot open %s", EVENTS);
    $fdisplay(file, "time_ns event");
    #(STOP);
    $fclose(file);
    $finish;
  end

  always @(posedge inc) $fdisplay(file, "%.6f inc", event_ns);
  always @(posedge dec) $fdisplay(file, "%.6f dec", event_ns);

endmodule
