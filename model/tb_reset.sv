// Reset test of the offset search from an unknown state, with the clock stopped and running.
`timescale 1ns / 1ps

// Three copies of the register on the same inputs. The first keeps Icarus's
// unknown start. The others have every register preset to zeros and to ones,
// because Icarus takes an unknown if-condition as false and can hide a missing
// reset. An output counts as unknown when any copy has it X or Z, or when the
// copies disagree, at any 1 ns sample after reset is asserted.
module reset_scenario #(
    parameter bit CLOCK_STOPPED = 1'b0   // clock X while reset is asserted
) (
    output logic [9:0] unknown           // {az, strobe, done, half, code[5:0]}
);

  localparam real CYCLE_NS = 100.0;
  localparam int  SEARCH_CYCLES = 15;
  localparam int  COPIES = 3;

  // Nothing is driven at time zero, so every input starts unknown.
  logic clk, rst_n, dec, watch;

  wire [10*COPIES-1:0] outputs;

  for (genvar copy = 0; copy < COPIES; copy++) begin : copies
    logic az, strobe, done, half;
    logic [5:0] code;

    offset_search search (
        .clk(clk), .rst_n(rst_n), .dec(dec),
        .az(az), .strobe(strobe), .done(done), .code(code), .half(half)
    );

    assign outputs[10*copy +: 10] = {az, strobe, done, half, code};

    if (copy > 0) begin : preset
      localparam logic LEVEL = (copy == 2);

      initial begin
        search.sync = {2{LEVEL}};
        search.az = LEVEL;
        search.strobe_enable = LEVEL;
        search.sign_found = LEVEL;
        search.trial = {5{LEVEL}};
        search.code = {6{LEVEL}};
        search.done = LEVEL;
        search.half = LEVEL;
      end
    end
  end

  // STIMULUS
  // With the clock stopped, the whole reset pulse passes while the clock is X,
  // and the clock starts afterwards. With it running, reset is asserted
  // mid-cycle, held for three cycles and released 1 ns after a rising edge.
  // The search then runs on a fixed-seed comparator pattern that changes
  // after each strobe.
  integer seed;

  initial begin
    seed = CLOCK_STOPPED ? 6 : 7;
    watch = 1'b0;
    if (CLOCK_STOPPED) begin
      #20 rst_n = 1'b0;
      #400 rst_n = 1'b1;
      dec = $random(seed);
      #100 clk = 1'b0;
    end else begin
      #25 clk = 1'b0;
      #308 rst_n = 1'b0;
      wait (clk === 1'b0);
      repeat (3) @(posedge clk);
      #1 rst_n = 1'b1;
      dec = $random(seed);
    end
    repeat (SEARCH_CYCLES) begin
      @(posedge clk);
      #10 dec = $random(seed);
    end
    watch = 1'b0;
  end

  always #(CYCLE_NS / 2.0) if (clk !== 1'bx) clk = ~clk;

  always @(negedge rst_n) #1 watch = 1'b1;

  // SAMPLING
  logic [COPIES-1:0] copies_bit;

  initial unknown = '0;

  always #1
    if (watch)
      for (int output_index = 0; output_index < 10; output_index++) begin
        for (int copy = 0; copy < COPIES; copy++) copies_bit[copy] = outputs[10*copy + output_index];
        if ($isunknown(copies_bit) || (copies_bit != '0 && copies_bit != '1))
          unknown[output_index] = 1'b1;
      end

endmodule

module tb_reset;

  logic [9:0] stopped_unknown, running_unknown;

  reset_scenario #(.CLOCK_STOPPED(1'b1)) stopped (.unknown(stopped_unknown));
  reset_scenario #(.CLOCK_STOPPED(1'b0)) running (.unknown(running_unknown));

  // COUNT
  function automatic string output_name(input int index);
    if (index == 9) return "az";
    if (index == 8) return "strobe";
    if (index == 7) return "done";
    if (index == 6) return "half";
    return $sformatf("code[%0d]", index);
  endfunction

  initial begin
    int unknown_outputs;
    #3000;
    unknown_outputs = 0;
    for (int index = 0; index < 10; index++) begin
      if (stopped_unknown[index]) begin
        unknown_outputs++;
        $display("UNKNOWN %s after reset with the clock stopped", output_name(index));
      end
      if (running_unknown[index]) begin
        unknown_outputs++;
        $display("UNKNOWN %s after reset with the clock running", output_name(index));
      end
    end
    $display("reset_unknown_outputs = %0d", unknown_outputs);
    $finish(0);
  end

endmodule
