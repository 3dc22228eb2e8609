// Self-checking testbench of the self-test controller around the real-number model of the converter.
`timescale 1ns / 1ps

module selftest_rig #(
    parameter string NAME  = "typical",
    parameter real   SLOPE = 11.9,   // DAC slope of the model, both directions (mV/ns)
    parameter real   DELAY = 2.5,    // loop delay of the model (ns)
    parameter real   F_MIN = 40.0,   // frequency range this set is meant to cover (MHz)
    parameter real   F_MAX = 70.0
);

  localparam real PERIOD   = 100.0;   // tclk, 10 MHz
  localparam real SUPPLY   = 10.0;    // test is unknown until the supply is up
  localparam real SETTLED  = 2100.0;  // test stays low until 2 us after the supply and en
  localparam real VALID    = 2401.0;  // 24 periods after test rises
  localparam real HOLD     = 200.0;   // result must stay put this long
  localparam real METER    = 480.0;   // window opens 5 edges after test rises 20 ns past an edge
  localparam real WINDOW   = 1600.0;
  localparam real SETTLE   = 0.001;   // outputs are read 1 ps after each change

  // CONVERTER AND CONTROLLER
  logic       tclk = 1'b0;
  logic       clock_on = 1'b0;
  logic       test;
  logic       en = 1'b0;
  logic [7:0] lim_lo = 8'd0;
  logic [7:0] lim_hi = 8'd255;
  logic       short_if, pass;
  logic [7:0] count;
  logic       inc, dec;
  real        vin = 0.0;
  real        error, feedback, event_ns;

  selftest controller (
      .tclk    (tclk),
      .test    (test),
      .inc     (inc),
      .lim_lo  (lim_lo),
      .lim_hi  (lim_hi),
      .short_if(short_if),
      .pass    (pass),
      .count   (count)
  );

  // The model runs with a 0.1 ns step, about ten times faster than its default. Its integral is
  // split at each reversal, so only the pulse edges land on the coarser grid, not the period.
  bustle_delta_model #(
      .S_UP   (SLOPE),
      .S_DOWN (SLOPE),
      .TD_STEP(DELAY),
      .STEP   (0.1)
  ) converter (
      .vin     (vin),
      .en      (en),
      .short_if(short_if),
      .inc     (inc),
      .dec     (dec),
      .error   (error),
      .feedback(feedback),
      .event_ns(event_ns)
  );

  // TESTER CLOCK
  // Stopping it holds tclk low from the next half period.
  always begin
    #(PERIOD / 2);
    tclk = clock_on ? ~tclk : 1'b0;
  end

  // CASE RECORD
  string case_name = "";
  int    cases, failures, unknowns;
  int    case_failures, case_unknowns;
  bit    armed;      // from the first tclk edge or the first fall of test
  bit    excused;    // test held high from power-up, outside the datasheet's rule
  bit    low_flagged;
  bit [2:0] flagged;
  bit [2:0] seen_unknown;

  function automatic void begin_case(input string name);
    case_name     = name;
    case_failures = 0;
    case_unknowns = 0;
    flagged       = '0;
    low_flagged   = 1'b0;
  endfunction

  function automatic void end_case(input string detail);
    cases++;
    $display("case %s: %s, %s", case_name, (case_failures || case_unknowns) ? "FAIL" : "pass", detail);
  endfunction

  function automatic void fail(input string message);
    failures++;
    case_failures++;
    $display("failure %s: %s", case_name, message);
  endfunction

  // UNKNOWN OUTPUTS
  function automatic void unknown(input int index, input string signal, input string value);
    if (excused) begin
      if (!seen_unknown[index])
        $display("note %s: %s first read %s at %0.3f ns", case_name, signal, value, $realtime);
      seen_unknown[index] = 1'b1;
    end else if (!flagged[index]) begin
      flagged[index] = 1'b1;
      unknowns++;
      case_unknowns++;
      $display("unknown %s: %s reads %s at %0.3f ns", case_name, signal, value, $realtime);
    end
  endfunction

  function automatic void inspect();
    if ($isunknown(short_if)) unknown(0, "short_if", $sformatf("%b", short_if));
    if ($isunknown(pass))     unknown(1, "pass", $sformatf("%b", pass));
    if ($isunknown(count))    unknown(2, "count", $sformatf("%b", count));
    if (test === 1'b0 && !low_flagged && (short_if !== 1'b0 || pass !== 1'b0 || count !== 8'd0)) begin
      low_flagged = 1'b1;
      fail($sformatf("test low at %0.3f ns but short_if %b, pass %b, count %b", $realtime, short_if, pass, count));
    end
  endfunction

  always @(posedge tclk or negedge test) armed = 1'b1;

  always @(armed, test, short_if, pass, count, posedge tclk)
    if (armed) begin
      #(SETTLE);
      inspect();
    end

  // FREQUENCY FROM THE MODEL'S INC EDGES
  realtime rise;
  realtime meter_from, meter_to, first_edge, last_edge;
  int      edges;

  always @(posedge inc)
    if ($realtime >= meter_from && $realtime <= meter_to) begin
      if (edges == 0) first_edge = $realtime;
      last_edge = $realtime;
      edges++;
    end

  function automatic real frequency();
    frequency = edges > 1 ? 1.0e3 * (edges - 1) / (last_edge - first_edge) : 0.0;
  endfunction

  // SELF-TEST SEQUENCE
  // Every run restarts the model with en at the same point of tclk, so a run at a parameter set
  // repeats exactly and the limit runs can put their edges on the count.
  function automatic void raise_test();
    test       = 1'b1;
    rise       = $realtime;
    meter_from = rise + METER;
    meter_to   = meter_from + WINDOW;
    edges      = 0;
  endfunction

  task automatic wait_until(input realtime moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  task automatic start(input logic [7:0] low, input logic [7:0] high);
    lim_lo = low;
    lim_hi = high;
    @(posedge tclk);
    #20 en = 1'b0;
    #(PERIOD) en = 1'b1;
    #(PERIOD) raise_test();
  endtask

  task automatic finish(output logic [7:0] counted, output real measured);
    real         expected;
    logic        passed;
    logic        expected_pass;

    wait_until(rise + METER);
    if (short_if !== 1'b1) fail($sformatf("short_if %b when the window opens", short_if));

    wait_until(rise + VALID);
    counted  = count;
    passed   = pass;
    measured = frequency();
    expected = WINDOW * measured / 1.0e3;
    expected_pass = (lim_lo <= counted) && (counted <= lim_hi);
    if (short_if !== 1'b1) fail($sformatf("short_if %b at the capture", short_if));

    // A changed model must not quietly move a set out of the range it stands for.
    if (measured < F_MIN || measured > F_MAX)
      fail($sformatf("loop at %0.2f MHz, outside the %0.0f to %0.0f MHz of this set", measured, F_MIN, F_MAX));
    if (expected >= 256.0) begin
      if (counted !== 8'd255)
        fail($sformatf("count %0d where 1.6 us at %0.2f MHz gives %0.2f, so it must saturate at 255",
                       counted, measured, expected));
    end else if ($isunknown(counted) || counted > expected + 1.0 || counted < expected - 1.0) begin
      fail($sformatf("count %0d against %0.2f, 1.6 us at %0.2f MHz", counted, expected, measured));
    end
    if (passed !== expected_pass)
      fail($sformatf("pass %b with count %0d and limits %0d to %0d", passed, counted, lim_lo, lim_hi));

    #(HOLD);
    if (count !== counted || pass !== passed)
      fail($sformatf("result moved after capture, count %0d, pass %b", count, pass));
    test = 1'b0;
  endtask

  task automatic self_test(input logic [7:0] low, input logic [7:0] high, output logic [7:0] counted,
                           output real measured);
    start(low, high);
    finish(counted, measured);
  endtask

  function automatic string result(input logic [7:0] counted, input real measured);
    result = $sformatf("%0.2f MHz, count %0d against %0.2f", measured, counted, WINDOW * measured / 1.0e3);
  endfunction

  // POWER-UP
  task automatic power_up(input bit clock);
    clock_on = clock;
    #(SUPPLY) test = 1'b0;
    en = 1'b1;
    #(SETTLED - SUPPLY);
  endtask

  // COUNT AND LIMITS AT THIS PARAMETER SET
  logic [7:0] reference;

  task automatic limit_run(input logic [7:0] low, input logic [7:0] high, inout int runs);
    logic [7:0] counted;
    real        measured;
    self_test(low, high, counted, measured);
    if (counted !== reference)
      fail($sformatf("count %0d in the run with limits %0d to %0d, first run %0d, so that edge was not on the count",
                     counted, low, high, reference));
    runs++;
  endtask

  task automatic count_and_limits();
    real measured;
    int  runs;

    begin_case({"count_", NAME});
    power_up(1'b1);
    self_test(8'd0, 8'd255, reference, measured);
    end_case(result(reference, measured));

    begin_case({"limits_", NAME});
    if ($isunknown(reference) || reference < 8'd1 || reference > 8'd254) begin
      fail($sformatf("count %0d leaves no room for the limit edges", reference));
    end else begin
      limit_run(reference - 8'd1, 8'd255, runs);
      limit_run(reference, 8'd255, runs);
      limit_run(reference + 8'd1, 8'd255, runs);
      limit_run(8'd0, reference - 8'd1, runs);
      limit_run(8'd0, reference, runs);
      limit_run(8'd0, reference + 8'd1, runs);
      limit_run(reference, reference, runs);
    end
    end_case($sformatf("%0d runs with lim_lo and lim_hi at, below and above count %0d", runs, reference));
  endtask

  // SATURATING COUNT
  task automatic saturated_count();
    logic [7:0] counted;
    real        measured;

    begin_case("saturated_count");
    power_up(1'b1);
    self_test(8'd250, 8'd255, counted, measured);
    self_test(8'd250, 8'd254, counted, measured);
    end_case({result(counted, measured), ", limits 250 to 255 and 250 to 254"});
  endtask

  // RESET TESTS
  // Limits of the reset runs span this set's frequency range.
  logic [7:0] limit_low;
  logic [7:0] limit_high;

  initial begin
    limit_low  = $rtoi(WINDOW * F_MIN / 1.0e3);
    limit_high = $rtoi(WINDOW * F_MAX / 1.0e3 + 1.0);
  end

  task automatic power_up_tclk_still();
    begin_case("power_up_tclk_still");
    power_up(1'b0);
    if (short_if !== 1'b0 || pass !== 1'b0 || count !== 8'd0)
      fail($sformatf("short_if %b, pass %b, count %0d after 2 us", short_if, pass, count));
    end_case("test low and tclk still for 2 us with the loop running");
  endtask

  task automatic short_low_pulse();
    logic [7:0] counted;
    real        measured;
    realtime    first_rise;

    begin_case("short_low_pulse");
    clock_on = 1'b1;
    start(limit_low, limit_high);
    first_rise = rise;

    // A 30 ns low pulse 12 periods in, between two tclk edges.
    #(1180.0);
    test = 1'b0;
    #(30.0) raise_test();

    wait_until(first_rise + VALID);
    if (count !== 8'd0 || pass !== 1'b0)
      fail($sformatf("count %0d and pass %b 24 periods after the first rise, so the pulse was missed", count, pass));
    finish(counted, measured);
    end_case({result(counted, measured), ", 30 ns low pulse mid-window"});
  endtask

  // Every output must read 0 within 1 ps of the fall, with or without tclk. A full run with
  // tclk follows the pause.
  task automatic fall_then_run(input string moment, input real pause, output logic [7:0] counted,
                               output real measured);
    test = 1'b0;
    #(SETTLE);
    if (short_if !== 1'b0 || pass !== 1'b0 || count !== 8'd0)
      fail($sformatf("short_if %b, pass %b, count %0d 1 ps after test fell %s", short_if, pass, count, moment));
    #(pause);
    clock_on = 1'b1;
    self_test(limit_low, limit_high, counted, measured);
  endtask

  task automatic tclk_stopped_then_fall();
    logic [7:0] counted;
    real        measured;

    begin_case("tclk_stopped_then_fall");
    start(limit_low, limit_high);
    #(1000.0) clock_on = 1'b0;
    #(500.0);
    if (short_if !== 1'b1) fail($sformatf("short_if %b with test high and tclk stopped", short_if));
    fall_then_run("with tclk stopped", 500.0, counted, measured);
    end_case({result(counted, measured), " after the restart"});
  endtask

  task automatic fall_mid_count();
    real measured;

    begin_case("fall_mid_count");
    start(limit_low, limit_high);
    #(1200.0);
    fall_then_run("mid-window", 300.0, reference, measured);
    end_case({result(reference, measured), " after the restart"});
  endtask

  task automatic limits_crossed();
    logic [7:0] counted;
    real        measured;

    begin_case("limits_crossed");
    self_test(reference + 8'd1, reference - 8'd1, counted, measured);
    if (pass !== 1'b0) fail($sformatf("pass %b with lim_lo above lim_hi", pass));
    if (counted !== reference)
      fail($sformatf("count %0d, the run before gave %0d, so the limits did not straddle it", counted, reference));
    end_case($sformatf("count %0d with lim_lo %0d and lim_hi %0d", counted, reference + 8'd1, reference - 8'd1));
  endtask

  // The loop stops while test is still high, so no inc edge reaches the counter while test is
  // low. The counter must still clear, and the next run must read 0 and fail.
  task automatic dead_loop();
    logic [7:0] counted;

    begin_case("dead_loop");
    start(limit_low, limit_high);
    wait_until(rise + VALID);
    counted = count;
    if ($isunknown(counted) || counted == 8'd0) fail($sformatf("first run counted %0d", counted));
    en = 1'b0;
    #(HOLD) test = 1'b0;
    #(2 * PERIOD) raise_test();
    wait_until(rise + VALID);
    if (count !== 8'd0 || pass !== 1'b0)
      fail($sformatf("count %0d and pass %b with the loop stopped, after a run that counted %0d", count, pass,
                     counted));
    #(HOLD) test = 1'b0;
    en = 1'b1;
    end_case($sformatf("count %0d with %0d inc edges in the window, after a run that counted %0d", count, edges,
                       counted));
  endtask

  // TEST HELD HIGH FROM POWER-UP
  // Outside the datasheet's rule, so what the outputs read before test first falls is reported
  // and not counted. From that fall on, every check counts.
  task automatic test_high_from_power_up();
    logic [7:0] counted;
    real        measured;
    string      observed;

    begin_case("test_high_from_power_up");
    excused  = 1'b1;
    clock_on = 1'b1;
    en       = 1'b1;
    #(SUPPLY) test = 1'b1;
    #(3000.0 - SUPPLY);
    @(posedge tclk);
    #20;
    observed = $sformatf("short_if %b, pass %b, count %0d after 30 periods", short_if, pass, count);
    $display("note %s: after 30 periods the synchroniser reads %b, phase %0d, done %b", case_name,
             controller.reset_sync, controller.phase, controller.done);
    excused = 1'b0;
    test = 1'b0;
    #(300.0);
    self_test(limit_low, limit_high, counted, measured);
    end_case({"outside the datasheet's power-up rule, not counted before test first fell: ", observed,
              "; after that fall ", result(counted, measured)});
  endtask

endmodule

module selftest_tb;

  // PARAMETER SETS
  // The model's defaults with TD_STEP of 2.5 ns give about 55 MHz. The slow and fast sets move
  // the slope and loop delay to about 30 and 95 MHz, and the saturating set to about 225 MHz.
  selftest_rig #(.NAME("slow"), .SLOPE(7.5), .DELAY(5.0), .F_MIN(25.0), .F_MAX(40.0)) slow ();
  selftest_rig #(.NAME("typical"), .SLOPE(11.9), .DELAY(2.5), .F_MIN(40.0), .F_MAX(70.0)) typical ();
  selftest_rig #(.NAME("fast"), .SLOPE(18.0), .DELAY(1.25), .F_MIN(70.0), .F_MAX(100.0)) fast ();
  selftest_rig #(.NAME("saturating"), .SLOPE(40.0), .DELAY(0.5), .F_MIN(170.0), .F_MAX(400.0)) saturating ();
  selftest_rig #(.NAME("reset"), .SLOPE(11.9), .DELAY(2.5), .F_MIN(40.0), .F_MAX(70.0)) resets ();
  selftest_rig #(.NAME("held"), .SLOPE(11.9), .DELAY(2.5), .F_MIN(40.0), .F_MAX(70.0)) held ();

  initial begin
    fork
      slow.count_and_limits();
      typical.count_and_limits();
      fast.count_and_limits();
      saturating.saturated_count();
      begin
        resets.power_up_tclk_still();
        resets.short_low_pulse();
        resets.tclk_stopped_then_fall();
        resets.fall_mid_count();
        resets.limits_crossed();
        resets.dead_loop();
      end
      held.test_high_from_power_up();
    join

    $display("summary: %0d cases, %0d failures, %0d unknown outputs",
             slow.cases + typical.cases + fast.cases + saturating.cases + resets.cases + held.cases,
             slow.failures + typical.failures + fast.failures + saturating.failures + resets.failures
                 + held.failures,
             slow.unknowns + typical.unknowns + fast.unknowns + saturating.unknowns + resets.unknowns
                 + held.unknowns);
    $finish;
  end

  // A hung sequence must end the run without a summary.
  initial begin
    #(100000.0);
    $fatal(1, "selftest_tb: no summary after 100 us of simulated time");
  end

endmodule
