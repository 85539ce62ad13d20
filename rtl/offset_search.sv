// Start-up offset search of the mixer's IF output, one sign-magnitude bit per clock.
`timescale 1ns / 1ps

module offset_search (
    input  logic       clk,      // 10 MHz, comparator strobes on the rising edge
    input  logic       rst_n,    // asynchronous, active low
    input  logic       dec,      // comparator: IFP above IFN
    output logic       az,       // comparator auto-zero
    output logic       strobe,   // gated clock to the comparator latch
    output logic       done,
    output logic [5:0] code,     // bit 5 sign (sink on IFP), bits 4..0 magnitude
    output logic       half      // half-LSB sink on the side opposite the sign's sink
);

  // RESET SYNCHRONISER
  // Registers move on the falling edge, so the comparator and the IF nodes
  // get the whole low phase to settle before the next rising-edge strobe.
  logic [1:0] sync;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  wire running = sync[1];

  // SEARCH STATE
  // trial is one-hot over the magnitude bits; sign_found marks the first decision.
  logic       sign_found;
  logic [4:0] trial;
  logic       strobe_enable;
  logic [4:0] kept;

  // Keep the trial bit while the residue still has the polarity that the sign
  // corrects, and drop it once the trim has gone past zero. The half-LSB sink
  // adds half an LSB of that polarity during the trials, so the search rounds.
  assign kept = (dec == code[5]) ? code[4:0] : code[4:0] & ~trial;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      az            <= 1'b1;
      strobe_enable <= 1'b0;
      sign_found    <= 1'b0;
      trial         <= 5'b0;
      code          <= 6'b0;
      done          <= 1'b0;
      half          <= 1'b0;
    end else if (!running) begin
      az            <= 1'b1;
      strobe_enable <= 1'b0;
    end else if (az) begin
      az            <= 1'b0;
      strobe_enable <= 1'b1;
    end else if (!sign_found) begin
      sign_found <= 1'b1;
      code[5]    <= dec;
      code[4]    <= 1'b1;
      trial      <= 5'b10000;
      half       <= 1'b1;
    end else if (!done) begin
      code[4:0] <= kept | (trial >> 1);
      trial     <= trial >> 1;
      if (trial[0]) begin
        done          <= 1'b1;
        strobe_enable <= 1'b0;
        half          <= 1'b0;
      end
    end

  // STROBE GATE
  // strobe_enable only changes while clk is low, so the gate cannot glitch.
  assign strobe = clk & strobe_enable;

endmodule
