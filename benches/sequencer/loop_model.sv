`timescale 1ns / 1ps

// Behavioural calibration loop: filter output offset, trim DAC and comparator
module litaf_loop_model (
    input  logic       clk,
    input  logic [5:0] trim,
    input  logic       half,
    output logic       cmp
);

  localparam int MaxLatency = 4;

  // loop settings, all in mV
  real offset_mv = 0.0;
  real step_mv = 1.5;
  real trip_mv = 0.0;

  // Decisions within noise_mv of the trip are uniform noise when toggle is clear, and
  // alternate from one sample to the next when it is set.
  real noise_mv = 0.0;
  bit toggle = 1'b0;
  int seed = 20261222;

  // Decisions whose place in a repeating group of nine is set here are inverted, as if
  // something disturbed the comparator on those samples.
  logic [8:0] wrong_places = '0;
  int place = 0;

  // samples from a trim change to the output the comparator sees
  int latency = 2;

  real held[MaxLatency];
  bit last_decision = 1'b0;

  function automatic real output_mv(logic [5:0] code, logic half_step);
    return offset_mv + (real'(code) - 31.5) * step_mv + (half_step ? step_mv / 2.0 : 0.0);
  endfunction

  function automatic real uniform();
    return real'($dist_uniform(seed, -1000000, 1000000)) / 1.0e6;
  endfunction

  initial begin
    cmp = 1'b0;
    foreach (held[i]) held[i] = 0.0;
  end

  // The summer output is held at the fall of clk, and the comparator has decided by the
  // next rise. An unknown trim gives an unknown decision.
  always @(negedge clk) begin
    real w;
    for (int i = MaxLatency - 1; i > 0; i--) held[i] = held[i-1];
    held[0] = output_mv(trim, half);
    w = held[latency-1];
    if ($isunknown(trim) || $isunknown(half)) begin
      cmp = 1'bx;
    end else if (noise_mv > 0.0 && w - trip_mv < noise_mv && trip_mv - w < noise_mv) begin
      cmp = toggle ? !last_decision : (w + noise_mv * uniform() > trip_mv);
    end else begin
      cmp = w > trip_mv;
    end
    if (wrong_places[place]) cmp = !cmp;
    place = (place + 1) % 9;
    last_decision = cmp;
  end

endmodule
