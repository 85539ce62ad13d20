// Self-checking testbench of the offset search around the real-number model.
`timescale 1ns / 1ps

module tb_logic;

  localparam real PI = 3.141592653589793;
  localparam real LO_PEAK = 0.4472;     // 0 dBm at the terminated pins
  localparam real CYCLE_NS = 100.0;
  localparam int  DONE_CYCLES = 9;
  localparam int  HOLD_CYCLES = 5;
  localparam int  RESET_CYCLES = 2;
  localparam int  RANDOM_CASES = 24;
  localparam int  FULL_SCALE = 31;
  localparam real ROUNDING_MARGIN = 0.1;  // LSB either side of a decision level

  // The model's default step of 0.02 ns is five times finer than needed here.
  // With RF at zero the LO only chops the pair offset, and 0.1 ns still gives
  // 22 points an LO period while the poles are stepped exactly.
  localparam real STEP_NS = 0.1;

  real  rf, lo, if_out;
  logic clk, rst_n;
  logic az, strobe, dec, done, half;
  logic [5:0] code;

  duccalmix_model #(.STEP_NS(STEP_NS)) model (
      .rf(rf), .lo(lo), .clk(clk), .rst_n(rst_n), .if_out(if_out),
      .az(az), .strobe(strobe), .dec(dec), .done(done), .code(code), .half(half)
  );

  // CLOCK, RESET AND LO
  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    rf = 0.0;
    lo = 0.0;
  end

  always #(CYCLE_NS / 2.0) clk = ~clk;

  always #(STEP_NS) lo = LO_PEAK * $sin(2.0 * PI * 440e6 * $realtime * 1e-9);

  // ARITHMETIC
  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  function automatic int signed_code(input logic [5:0] setting);
    int size;
    size = setting[4:0];
    return setting[5] ? -size : size;
  endfunction

  // Shift of the IF difference at a signed code, from the model's own weights.
  function automatic real dac_shift(input int value);
    int  size;
    real sum;
    size = value < 0 ? -value : value;
    sum = 0.0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (size[bit_index]) sum += value < 0 ? model.dac_ifp[bit_index] : model.dac_ifn[bit_index];
    return model.rl * (value < 0 ? -sum : sum);
  endfunction

  function automatic int ideal_code(input real offset);
    int  best;
    real residual, best_residual;
    best = 0;
    best_residual = magnitude(offset - model.cmp_offset);
    for (int value = -FULL_SCALE; value <= FULL_SCALE; value++) begin
      residual = magnitude(offset + dac_shift(value) - model.cmp_offset);
      if (residual < best_residual) begin
        best = value;
        best_residual = residual;
      end
    end
    return best;
  endfunction

  // IF offset that a code cancels exactly
  function automatic real centre(input int value);
    return model.cmp_offset - dac_shift(value);
  endfunction

  // Distance in LSB from the offset to the nearest decision level, which lie
  // halfway between adjacent codes.
  function automatic real level_distance(input real offset);
    real trim, distance, nearest;
    trim = (model.cmp_offset - offset) / dac_shift(1);
    nearest = 1e9;
    for (int value = -FULL_SCALE; value < FULL_SCALE; value++) begin
      distance = magnitude(trim - (value + 0.5));
      if (distance < nearest) nearest = distance;
    end
    return nearest;
  endfunction

  // IF offset of a signed trim in LSB, fractions included
  function automatic real trim_offset(input real trim);
    return model.cmp_offset - trim * dac_shift(1);
  endfunction

  function automatic real boundary(input int value, input int neighbour);
    return (centre(value) + centre(neighbour)) / 2.0;
  endfunction

  // BOOKKEEPING
  int    failures, cases;
  string label;
  real   offset;

  task automatic fail(input string message);
    failures++;
    $display("FAIL %s, offset %.4f mV: %s", label, offset * 1e3, message);
  endtask

  // HALF MONITOR
  // Just after every clock edge out of reset, HALF must be high exactly from the
  // edge that sets the first magnitude trial (bit 4) until DONE rises.
  bit trial_started;
  int half_errors;

  always @(negedge rst_n) trial_started = 0;

  always @(clk) begin
    #1;
    if (rst_n === 1'b1) begin
      if (code[4] === 1'b1 && done !== 1'b1) trial_started = 1;
      if (half !== (trial_started && done !== 1'b1)) half_errors++;
    end
  end

  // HOLD MONITOR
  bit watching;
  int strobe_rises, code_changes;

  always @(posedge strobe) if (watching) strobe_rises++;

  always @(code) if (watching) code_changes++;

  // RESET CHECKS
  // Reset is asynchronous, so the state is checked right after the assertion
  // and then just after every clock edge until release.
  task automatic hold_reset(input int edges);
    bit code_seen, done_seen, az_seen, strobe_seen, half_seen;
    code_seen = 0;
    done_seen = 0;
    az_seen = 0;
    strobe_seen = 0;
    half_seen = 0;
    for (int edge_index = 0; edge_index <= edges; edge_index++) begin
      if (edge_index > 0) @(clk);
      #1;
      if (code !== 6'b0) code_seen = 1;
      if (done !== 1'b0) done_seen = 1;
      if (az !== 1'b1) az_seen = 1;
      if (strobe !== 1'b0) strobe_seen = 1;
      if (half !== 1'b0) half_seen = 1;
    end
    if (code_seen) fail("code not zero while reset is low");
    if (done_seen) fail("DONE not low while reset is low");
    if (az_seen) fail("AZ not high while reset is low");
    if (strobe_seen) fail("strobe not low while reset is low");
    if (half_seen) fail("HALF not low while reset is low");
  endtask

  task automatic release_reset;
    @(posedge clk);
    #1 rst_n = 1'b1;
  endtask

  // ONE CASE
  // Interrupted cases assert reset some ns after the given falling edge of
  // the first search, then run a second search to the end.
  task automatic run_case(input string name, input real value, input int interrupt_edge,
                          input real interrupt_delay_ns);
    int final_code, ideal, held_code;

    label = name;
    offset = value;
    cases++;
    half_errors = 0;

    rst_n = 1'b0;
    model.if_offset = value;
    hold_reset(2 * RESET_CYCLES);
    release_reset();

    if (interrupt_edge > 0) begin
      repeat (interrupt_edge) @(negedge clk);
      #(interrupt_delay_ns) rst_n = 1'b0;
      hold_reset(2 * RESET_CYCLES);
      release_reset();
    end

    // DONE within nine cycles
    fork : wait_done
      @(posedge done) disable wait_done;
      #(DONE_CYCLES * CYCLE_NS) disable wait_done;
    join
    if (done !== 1'b1) begin
      fail($sformatf("DONE still low %0d cycles after release", DONE_CYCLES));
      return;
    end

    // Final code: the nearest one, or a neighbour on a decision level
    final_code = signed_code(code);
    ideal = ideal_code(value);
    if (level_distance(value) > ROUNDING_MARGIN) begin
      if (final_code != ideal) fail($sformatf("final code %0d, nearest %0d", final_code, ideal));
    end else if (final_code - ideal > 1 || ideal - final_code > 1)
      fail($sformatf("final code %0d, nearest %0d", final_code, ideal));

    // Code held and strobe off after DONE
    held_code = code;
    strobe_rises = 0;
    code_changes = 0;
    watching = 1;
    #(HOLD_CYCLES * CYCLE_NS);
    watching = 0;
    if (strobe_rises > 0)
      fail($sformatf("%0d strobes in the %0d cycles after DONE", strobe_rises, HOLD_CYCLES));
    if (code_changes > 0 || code !== held_code)
      fail($sformatf("code moved in the %0d cycles after DONE", HOLD_CYCLES));
    if (done !== 1'b1) fail("DONE fell before reset");
    if (half_errors > 0) fail($sformatf("HALF wrong just after %0d clock edges", half_errors));
  endtask

  // CASES
  int     centre_codes[6] = '{1, 5, 10, 16, 21, 31};
  int     boundary_codes[4] = '{0, 7, 15, 30};
  int     rounding_codes[6] = '{0, 1, 3, 7, 15, 24};
  real    fractions[2] = '{0.3, 0.7};
  int     interrupt_edges[4] = '{2, 4, 6, 8};
  real    interrupt_delays[4] = '{10.0, 60.0, 30.0, 75.0};
  integer seed;
  real    full_scale, unit;

  initial begin
    failures = 0;
    cases = 0;
    watching = 0;
    seed = 20260;
    #1;

    // The DAC gets ideal binary weights with the fitted mean LSB, and the half
    // sink exactly half of it, so that the decision levels fall halfway between
    // codes and the nearest code is the only right answer. The fitted weights'
    // own DNL belongs to the yield record.
    unit = 0.0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      unit += (model.dac_ifp[bit_index] + model.dac_ifn[bit_index]) / (2.0 * FULL_SCALE);
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      model.dac_ifp[bit_index] = unit * (1 << bit_index);
      model.dac_ifn[bit_index] = unit * (1 << bit_index);
    end
    model.dac_half = unit / 2.0;

    full_scale = magnitude(dac_shift(FULL_SCALE)) > magnitude(dac_shift(-FULL_SCALE))
               ? magnitude(dac_shift(FULL_SCALE)) : magnitude(dac_shift(-FULL_SCALE));

    run_case("zero", model.cmp_offset, 0, 0.0);

    for (int sign = -1; sign <= 1; sign += 2)
      foreach (centre_codes[index])
        run_case($sformatf("centre of code %0d", sign * centre_codes[index]),
                 centre(sign * centre_codes[index]), 0, 0.0);

    // Half-LSB points, including the carries into bits 3 and 4
    for (int sign = -1; sign <= 1; sign += 2)
      foreach (boundary_codes[index])
        run_case($sformatf("boundary of codes %0d and %0d", sign * boundary_codes[index],
                           sign * (boundary_codes[index] + 1)),
                 boundary(sign * boundary_codes[index], sign * (boundary_codes[index] + 1)), 0, 0.0);

    // Fractions of an LSB on both sides of a code, where a truncating search
    // misses, and the worked case of +1.53 LSB, which must end at -2
    for (int sign = -1; sign <= 1; sign += 2)
      foreach (rounding_codes[index])
        foreach (fractions[fraction])
          run_case($sformatf("trim %0.1f LSB", sign * (rounding_codes[index] + fractions[fraction])),
                   trim_offset(sign * (rounding_codes[index] + fractions[fraction])), 0, 0.0);
    run_case("offset +1.53 LSB", trim_offset(-1.53), 0, 0.0);
    if (signed_code(code) != -2) fail($sformatf("code %0d, expected -2", signed_code(code)));

    // Beyond full scale
    for (int sign = -1; sign <= 1; sign += 2) begin
      run_case($sformatf("full scale %0d and 3 LSB more", sign * FULL_SCALE),
               centre(sign * FULL_SCALE) - sign * 3.0 * magnitude(dac_shift(sign)), 0, 0.0);
      run_case($sformatf("twice full scale %0d", sign * FULL_SCALE),
               model.cmp_offset + 2.0 * (centre(sign * FULL_SCALE) - model.cmp_offset), 0, 0.0);
    end

    // Fixed-seed random offsets over the span and a little beyond
    for (int index = 0; index < RANDOM_CASES; index++)
      run_case($sformatf("random %0d", index),
               model.cmp_offset + 1.1 * full_scale * $dist_uniform(seed, -1000000, 1000000) * 1e-6,
               0, 0.0);

    // Reset in mid-search, on both clock phases
    foreach (interrupt_edges[index])
      run_case($sformatf("reset %0.0f ns after falling edge %0d", interrupt_delays[index],
                         interrupt_edges[index]),
               model.cmp_offset + 1.1 * full_scale * $dist_uniform(seed, -1000000, 1000000) * 1e-6,
               interrupt_edges[index], interrupt_delays[index]);

    rst_n = 1'b0;
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

  // A hung search must not pass as a clean run.
  initial begin
    #(200_000);
    $fatal(1, "tb_logic: time-out");
  end

endmodule
