// Self-oscillation test controller: counts inc events over 16 tester-clock periods and checks the count against pin limits.
`timescale 1ns / 1ps

module selftest (
    input  logic       tclk,      // 10 MHz tester clock, may be absent in normal use
    input  logic       test,      // self-test request, low resets everything at once
    input  logic       inc,       // inc event pulses from the converter
    input  logic [7:0] lim_lo,    // inclusive lower count limit
    input  logic [7:0] lim_hi,    // inclusive upper count limit
    output logic       short_if,  // closes the input transmission gates
    output logic       pass,
    output logic [7:0] count
);

  localparam logic [4:0] WINDOW_OPEN  = 5'd2;   // after two periods of settling with the gates closed
  localparam logic [4:0] WINDOW_CLOSE = 5'd18;  // 16 periods of counting
  localparam logic [4:0] CAPTURE      = 5'd21;  // counter quiet for three periods

  // RESET SYNCHRONISER
  logic [1:0] reset_sync;
  logic       run;

  always_ff @(posedge tclk or negedge test) begin
    if (!test) reset_sync <= 2'b00;
    else       reset_sync <= {reset_sync[0], 1'b1};
  end

  assign run = reset_sync[1];

  // SEQUENCE
  logic [4:0] phase;
  logic       short_q;
  logic       window;
  logic       done;

  always_ff @(posedge tclk or negedge test) begin
    if (!test) begin
      phase   <= '0;
      short_q <= 1'b0;
      window  <= 1'b0;
      done    <= 1'b0;
    end else if (run && !done) begin
      short_q <= 1'b1;
      phase   <= phase + 5'd1;
      window  <= (phase >= WINDOW_OPEN) && (phase < WINDOW_CLOSE);
      done    <= (phase == CAPTURE);
    end
  end

  // The gates open the moment test falls, with or without tclk.
  assign short_if = test & short_q;

  // INC DOMAIN COUNTER
  logic [1:0] window_sync;
  logic [7:0] events;

  always_ff @(posedge inc or negedge test) begin
    if (!test) window_sync <= 2'b00;
    else       window_sync <= {window_sync[0], window};
  end

  always_ff @(posedge inc or negedge test) begin
    if (!test)                             events <= '0;
    else if (window_sync[1] && events != 8'hff) events <= events + 8'd1;
  end

  // CAPTURE AND LIMITS
  always_ff @(posedge tclk or negedge test) begin
    if (!test) begin
      count <= '0;
      pass  <= 1'b0;
    end else if (run && !done && phase == CAPTURE) begin
      count <= events;
      pass  <= (events >= lim_lo) && (events <= lim_hi);
    end
  end

endmodule
