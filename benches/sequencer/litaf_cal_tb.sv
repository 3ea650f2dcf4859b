`timescale 1ns / 1ps

// Self-checking bench of litaf_cal around the behavioural calibration loop
module litaf_cal_tb;

  localparam real Period = 250.0;
  localparam int DoneCycle = 328;
  localparam int CycleLimit = 512;
  localparam int WaitCycles = 256;
  localparam logic [5:0] ResetCode = 6'd31;
  localparam int MessageLimit = 30;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic cal = 1'b0;
  logic cmp;
  logic [5:0] trim;
  logic half;
  logic done;

  bit clock_on = 1'b0;
  int failures = 0;
  int reset_unknowns = 0;
  int messages = 0;
  int calibrations = 0;
  bit reached_0 = 1'b0;
  bit reached_63 = 1'b0;

  // the code that the sequencer holds once no calibration runs
  logic [5:0] held_code = ResetCode;

  litaf_cal dut (
      .clk(clk),
      .rst_n(rst_n),
      .cal(cal),
      .cmp(cmp),
      .trim(trim),
      .half(half),
      .done(done)
  );

  litaf_loop_model loop (
      .clk (clk),
      .trim(trim),
      .half(half),
      .cmp (cmp)
  );

  always begin
    wait (clock_on);
    #(Period / 2.0) clk = 1'b1;
    #(Period / 2.0) clk = 1'b0;
  end

  // Checks and unknowns
  function automatic void fail(string what);
    failures++;
    messages++;
    if (messages <= MessageLimit) $display("FAIL at %t: %s", $realtime, what);
    else if (messages == MessageLimit + 1) $display("further failures not shown");
  endfunction

  function automatic void count_unknowns(string where);
    int unknown = 0;
    logic [7:0] outputs = {trim, half, done};
    foreach (outputs[i]) if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    if (unknown > 0) begin
      reset_unknowns += unknown;
      fail($sformatf("%0d unknown outputs %b %b %b %s", unknown, trim, half, done, where));
    end
  endfunction

  function automatic void expect_reset_state(string where);
    count_unknowns(where);
    if (trim !== ResetCode || half !== 1'b0 || done !== 1'b0)
      fail($sformatf("reset state trim %0d half %b done %b %s", trim, half, done, where));
  endfunction

  // Every output is checked just after each rising edge from the first reset on.
  bit watching = 1'b0;
  always @(posedge clk) if (watching) #1 count_unknowns("after a clock edge");

  // Loop model
  function automatic real output_mv(logic [5:0] code);
    return loop.offset_mv + (real'(code) - 31.5) * loop.step_mv;
  endfunction

  // The search ends on the least code whose output with the half step is above the trip.
  function automatic logic [5:0] expected_code();
    for (int code = 0; code < 64; code++)
      if (output_mv(6'(code)) + loop.step_mv / 2.0 > loop.trip_mv) return 6'(code);
    return 6'd63;
  endfunction

  function automatic void set_loop(real offset_mv, real step_mv, real trip_mv, real noise_mv,
                                   bit toggle);
    loop.offset_mv = offset_mv;
    loop.step_mv = step_mv;
    loop.trip_mv = trip_mv;
    loop.noise_mv = noise_mv;
    loop.toggle = toggle;
  endfunction

  task automatic cycles(int count);
    repeat (count) @(posedge clk);
    #1;
  endtask

  // Requests run from a falling edge, so that the next rising edge is cycle 1.
  task automatic request();
    @(negedge clk);
    cal = 1'b1;
  endtask

  task automatic withdraw(int low_cycles);
    @(negedge clk);
    cal = 1'b0;
    repeat (low_cycles) @(posedge clk);
    #1;
  endtask

  // Follows one calibration from cycle 1 to done and checks the outputs on every cycle.
  // Returns the cycle at which done rose, or 0 if it never did.
  task automatic follow(output int done_cycle, input int stop_at = CycleLimit);
    done_cycle = 0;
    for (int cycle = 1; cycle <= stop_at; cycle++) begin
      @(posedge clk);
      #1;
      if (done === 1'b1) begin
        done_cycle = cycle;
        break;
      end
      if (done !== 1'b0) fail("done unknown during a calibration");
      if (cycle < WaitCycles) begin
        if (half !== 1'b0) fail($sformatf("half on in the wait, cycle %0d", cycle));
        if (trim !== held_code)
          fail($sformatf("code %0d in the wait, cycle %0d, held %0d", trim, cycle, held_code));
      end else if (half !== 1'b1) begin
        fail($sformatf("half off during the search, cycle %0d", cycle));
      end
    end
  endtask

  // A whole calibration from cycle 1; tolerance_mv < 0 asks for the exact code.
  task automatic calibrate(string label, real tolerance_mv = -1.0);
    int done_cycle;
    logic [5:0] expected;
    real w;
    expected = expected_code();
    follow(done_cycle);
    calibrations++;
    if (done_cycle == 0) begin
      fail($sformatf("%s: no done within %0d cycles", label, CycleLimit));
      return;
    end
    if (done_cycle != DoneCycle)
      fail($sformatf("%s: done at cycle %0d, not %0d", label, done_cycle, DoneCycle));
    if (half !== 1'b0) fail($sformatf("%s: half left on at done", label));
    w = output_mv(trim);
    if (tolerance_mv < 0.0) begin
      if (trim !== expected)
        fail($sformatf("%s: code %0d, expected %0d (offset %.4f mV, step %.3f mV, trip %.3f mV)",
                       label, trim, expected, loop.offset_mv, loop.step_mv, loop.trip_mv));
      if (expected != 0 && expected != 63 && (w - loop.trip_mv > loop.step_mv / 2.0 ||
                                              loop.trip_mv - w > loop.step_mv / 2.0))
        fail($sformatf("%s: output %.4f mV off the trip by over half a step", label, w));
    end else if (w - loop.trip_mv > tolerance_mv || loop.trip_mv - w > tolerance_mv) begin
      fail($sformatf("%s: code %0d leaves %.4f mV against a %.4f mV trip, over %.4f mV", label,
                     trim, w, loop.trip_mv, tolerance_mv));
    end
    if (trim === 6'd0) reached_0 = 1'b1;
    if (trim === 6'd63) reached_63 = 1'b1;
    held_code = trim;

    // the result holds while cal stays high
    cycles(20);
    if (trim !== held_code || half !== 1'b0 || done !== 1'b1)
      fail($sformatf("%s: result not held with cal high", label));
  endtask

  // A fresh request at the loop's present settings: cal low for two cycles, then high
  task automatic rerun(string label, real tolerance_mv = -1.0);
    withdraw(2);
    if (done !== 1'b1 || trim !== held_code || half !== 1'b0)
      fail($sformatf("%s: result not held with cal low", label));
    request();
    calibrate(label, tolerance_mv);
  endtask

  // Abort with cal low from the given cycle of a calibration; the last result comes back.
  task automatic abort_at(string label, int cycle, int low_cycles);
    int done_cycle;
    withdraw(2);
    request();
    follow(done_cycle, cycle);
    if (done_cycle != 0) fail($sformatf("%s: done before the abort", label));
    @(negedge clk);
    cal = 1'b0;
    for (int i = 0; i < low_cycles; i++) begin
      cycles(1);
      if (done !== 1'b0 || half !== 1'b0 || trim !== held_code)
        fail($sformatf("%s: after the abort trim %0d half %b done %b, held code %0d", label,
                       trim, half, done, held_code));
    end
  endtask

  int edge_codes[8];

  initial begin
    real offset;
    real step;
    real tolerance;

    $timeformat(-9, 0, " ns", 0);
    edge_codes = '{0, 1, 17, 30, 31, 32, 62, 63};

    // Reset before the first clock edge, with cal high from reset
    #10 rst_n = 1'b0;
    cal = 1'b1;
    #10 expect_reset_state("before the first clock edge");
    watching = 1'b1;
    clock_on = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #1 expect_reset_state("with reset held over clock edges");
    end
    @(negedge clk);
    rst_n = 1'b1;
    set_loop(7.3, 1.5, 0.0, 0.0, 1'b0);
    calibrate("power-up");

    // Offsets over the range and beyond both ends
    for (offset = -60.0; offset <= 60.0; offset += 0.55) begin
      set_loop(offset, 1.5, 0.0, 0.0, 1'b0);
      rerun($sformatf("offset %.2f mV", offset));
    end
    for (int i = 0; i < 8; i++) begin
      step = i % 2 ? 1.35 : 1.65;
      set_loop(-55.0 + 15.7 * i, step, 0.4 - 0.1 * i, 0.0, 1'b0);
      rerun($sformatf("offset %.2f mV, step %.2f mV", loop.offset_mv, step));
    end
    if (!reached_0 || !reached_63) fail("codes 0 and 63 were not both reached");

    // Offsets on a step edge, and just under and over one
    for (int i = 0; i < 8; i++) begin
      offset = -(real'(edge_codes[i]) - 31.0) * 1.5;
      set_loop(offset, 1.5, 0.0, 0.0, 1'b0);
      rerun($sformatf("offset on the edge of code %0d", edge_codes[i]));
      if (edge_codes[i] != 63 && trim !== 6'(edge_codes[i] + 1))
        fail($sformatf("edge of code %0d gave %0d", edge_codes[i], trim));
      set_loop(offset - 1.0e-6, 1.5, 0.0, 0.0, 1'b0);
      rerun($sformatf("offset just under the edge of code %0d", edge_codes[i]));
      set_loop(offset + 1.0e-6, 1.5, 0.0, 0.0, 1'b0);
      rerun($sformatf("offset just over the edge of code %0d", edge_codes[i]));
    end
    set_loop(1.5 - 1.0e-6, 1.5, 0.0, 0.0, 1'b0);
    rerun("offset just under one step");

    // A comparator that flips near the trip: noise, then alternate decisions
    tolerance = 1.5 / 2.0 + 0.3 * 1.5;
    for (int i = 0; i < 40; i++) begin
      set_loop(-40.0 + 2.03 * i, 1.5, 0.0, 0.3 * 1.5, 1'b0);
      rerun($sformatf("offset %.2f mV with noise", loop.offset_mv), tolerance);
    end
    for (int i = 0; i < 40; i++) begin
      set_loop(-40.0 + 2.03 * i, 1.5, 0.2, 0.3 * 1.5, 1'b1);
      rerun($sformatf("offset %.2f mV with alternate decisions", loop.offset_mv), tolerance);
    end

    // Four wrong decisions in every nine: only a majority of all nine gets the code right
    loop.wrong_places = 9'b001010101;
    for (int i = 0; i < 20; i++) begin
      set_loop(-45.0 + 4.61 * i, 1.5, 0.0, 0.0, 1'b0);
      rerun($sformatf("offset %.2f mV with four wrong decisions in nine", loop.offset_mv));
    end
    loop.wrong_places = '0;

    // cal dropped in the wait and in the search: the last result stays, done low
    set_loop(-40.0, 1.5, 0.0, 0.0, 1'b0);
    rerun("before the aborts");
    set_loop(40.0, 1.5, 0.0, 0.0, 1'b0);
    abort_at("cal dropped in the wait", 100, 10);
    abort_at("cal dropped in the search", 290, 10);
    abort_at("cal dropped at the last decision", DoneCycle - 1, 10);

    // cal raised again mid-search: a new wait, and nothing of the first search kept
    abort_at("cal dropped for one cycle", 290, 1);
    set_loop(-20.0, 1.5, 0.0, 0.0, 1'b0);
    request();
    calibrate("cal raised again after one cycle low");
    set_loop(40.0, 1.5, 0.0, 0.0, 1'b0);
    abort_at("cal dropped for three cycles", 310, 3);
    set_loop(-40.0, 1.5, 0.0, 0.0, 1'b0);
    request();
    calibrate("cal raised again after three cycles low");

    // Reset mid-search, away from a clock edge, and after done
    set_loop(30.0, 1.5, 0.0, 0.0, 1'b0);
    withdraw(2);
    request();
    cycles(300);
    #60 rst_n = 1'b0;
    #1 expect_reset_state("just after a reset in the search");
    repeat (2) begin
      @(posedge clk);
      #1 expect_reset_state("in reset after the search");
    end
    held_code = ResetCode;
    set_loop(-30.0, 1.5, 0.0, 0.0, 1'b0);
    @(negedge clk);
    rst_n = 1'b1;
    calibrate("after a reset in the search");
    #60 rst_n = 1'b0;
    #1 expect_reset_state("just after a reset at done");
    @(negedge clk);
    rst_n = 1'b1;
    held_code = ResetCode;
    calibrate("after a reset at done");

    $display("sequencer bench: %0d calibrations", calibrations);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // a bench that hangs is stopped, and prints no verdict
  initial begin
    #(Period * 400000);
    $display("sequencer bench: time limit reached");
    $fatal(1);
  end

endmodule
