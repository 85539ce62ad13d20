// Real-number model of the duccalmix mixer and its start-up offset trim.
`timescale 1ns / 1ps

module duccalmix_model #(
    parameter real STEP_NS = 0.02        // 114 steps an LO period
) (
    input  real        rf,               // RF pins, differential, V
    input  real        lo,               // LO pins, differential, V
    input  logic       clk,
    input  logic       rst_n,
    output real        if_out,           // IF pins, differential, V
    output logic       az,
    output logic       strobe,
    output logic       dec,
    output logic       done,
    output logic [5:0] code,
    output logic       half
);

  // PARAMETERS
  // Read from the file named by +model_params= at time zero. Every name must
  // appear exactly once, an unknown name is an error, and # starts a comment line.
  localparam int COUNT = 21;

  function automatic string parameter_name(input int index);
    case (index)
      0: return "gm_s";
      1: return "rl_ohm";
      2: return "eta";
      3: return "if_cap_f";
      4: return "if_offset_v";
      5: return "pair_offset_v";
      16: return "filter_res_ohm";
      17: return "filter_cap_f";
      18: return "cmp_tau_s";
      19: return "cmp_offset_v";
      20: return "dac_half_a";
      default: return $sformatf("dac_%s%0d_a", index < 11 ? "ifp" : "ifn", (index - 6) % 5);
    endcase
  endfunction

  real values[COUNT];
  bit  seen[COUNT];

  real gm;                               // degenerated RF-pair transconductance, S
  real rl;                               // IF load with the filter input, ohm
  real eta;                              // switching efficiency at the limited LO
  real if_cap;                           // IF node to ground, F
  real if_offset;                        // IF offset at code 0, V
  real pair_offset;                      // RF pair offset, input-referred, V
  real dac_ifp[5];                       // sink weights, sign high, A
  real dac_ifn[5];                       // sink weights, sign low, A
  real dac_half;                         // half-LSB sink, A
  real filter_res;                       // comparator input low-pass, ohm
  real filter_cap;                       // and its capacitor, F
  real cmp_tau;                          // preamp load pole, s
  real cmp_offset;                       // comparator threshold after auto-zero, IF-referred, V

  initial begin : read_parameters
    string path, line, name;
    integer file, fields, index;
    real value;

    if (!$value$plusargs("model_params=%s", path)) $fatal(1, "model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open %s", path);
    while ($fgets(line, file)) begin
      if (line.len() > 0 && line.substr(0, 0) != "#" && line != "\n") begin
        fields = $sscanf(line, "%s %f", name, value);
        if (fields != 2) $fatal(1, "model: unreadable line in %s: %s", path, line);
        index = -1;
        for (int known = 0; known < COUNT; known++) if (name == parameter_name(known)) index = known;
        if (index < 0) $fatal(1, "model: unknown parameter %s in %s", name, path);
        if (seen[index]) $fatal(1, "model: %s given twice in %s", name, path);
        seen[index] = 1'b1;
        values[index] = value;
      end
    end
    $fclose(file);
    for (int known = 0; known < COUNT; known++)
      if (!seen[known]) $fatal(1, "model: %s missing from %s", parameter_name(known), path);

    gm = values[0];
    rl = values[1];
    eta = values[2];
    if_cap = values[3];
    if_offset = values[4];
    pair_offset = values[5];
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      dac_ifp[bit_index] = values[6 + bit_index];
      dac_ifn[bit_index] = values[11 + bit_index];
    end
    filter_res = values[16];
    filter_cap = values[17];
    cmp_tau = values[18];
    cmp_offset = values[19];
    dac_half = values[20];
  end

  // REGISTER
  offset_search search (
      .clk(clk), .rst_n(rst_n), .dec(dec),
      .az(az), .strobe(strobe), .done(done), .code(code), .half(half)
  );

  // DAC
  // Sign high sinks from IFP and pulls the difference down; the half sink
  // takes the other side.
  function automatic real dac_current(input logic [5:0] setting, input logic half_on);
    real sum;
    sum = 0.0;
    for (int bit_index = 0; bit_index < 5; bit_index++)
      if (setting[bit_index]) sum += setting[5] ? dac_ifp[bit_index] : dac_ifn[bit_index];
    if (half_on) sum -= dac_half;
    return setting[5] ? -sum : sum;
  endfunction

  // IF NODE AND COMPARATOR POLES
  // The comparator's input low-pass hangs on the IF node and loads it at the IF,
  // so the two nodes are solved together; the preamp load is a pole after them.
  real chop, mixer_current, load_current, filter_current, comparator_in, preamp_out;
  real step_s, preamp_share;

  initial begin
    if_out = 0.0;
    comparator_in = 0.0;
    preamp_out = 0.0;
    step_s = STEP_NS * 1e-9;
    #0;
    preamp_share = 1.0 - $exp(-step_s / cmp_tau);

    forever begin
      #(STEP_NS);

      // The limiter switches the quad hard, so only the sign of the LO reaches
      // it, and eta carries the loss at the real edges.
      chop = (lo >= 0.0) ? 1.0 : -1.0;
      mixer_current = gm * eta * (rf + pair_offset) * chop;

      load_current = (if_out - if_offset) / rl;
      filter_current = (if_out - comparator_in) / filter_res;
      if_out += step_s / if_cap * (mixer_current + dac_current(code, half) - load_current - filter_current);
      comparator_in += step_s / filter_cap * filter_current;
      preamp_out += (comparator_in - preamp_out) * preamp_share;
    end
  end

  // LATCH
  // Decides on the rising strobe and holds until the next one.
  always_ff @(posedge strobe) dec <= (preamp_out > cmp_offset);

  initial dec = 1'b0;

endmodule
