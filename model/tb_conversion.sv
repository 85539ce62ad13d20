// Conversion testbench of the model: a -30 dBm tone at 450 MHz against the 0 dBm LO, code held at zero.
`timescale 1ns / 1ps

module tb_conversion;

  localparam real PI = 3.141592653589793;
  localparam real STEP_NS = 0.02;
  localparam real RF_PEAK = 0.01414;    // -30 dBm into 100 ohm, differential peak
  localparam real LO_PEAK = 0.4472;     // 0 dBm at the terminated pins

  real  rf, lo, if_out;
  logic clk, rst_n;
  logic az, strobe, dec, done, half;
  logic [5:0] code;

  duccalmix_model #(.STEP_NS(STEP_NS)) model (
      .rf(rf), .lo(lo), .clk(clk), .rst_n(rst_n), .if_out(if_out),
      .az(az), .strobe(strobe), .dec(dec), .done(done), .code(code), .half(half)
  );

  // STIMULUS
  // Reset stays asserted, so the code is zero, as for the nominal macro after trim.
  initial begin
    clk = 1'b0;
    rst_n = 1'b0;
    rf = 0.0;
    lo = 0.0;
  end

  always #(STEP_NS) begin
    rf = RF_PEAK * $sin(2.0 * PI * 450e6 * $realtime * 1e-9);
    lo = LO_PEAK * $sin(2.0 * PI * 440e6 * $realtime * 1e-9);
  end

  // RECORD
  // Time and value pairs of the IF and RF differences, as ngspice's wrdata writes them.
  string  path;
  integer file;

  initial begin
    if (!$value$plusargs("record=%s", path)) $fatal(1, "tb_conversion: no +record=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tb_conversion: cannot write %s", path);
    #100;
    repeat (20000) begin
      #(STEP_NS);
      $fdisplay(file, "%.6e %.9e %.6e %.9e", $realtime * 1e-9, if_out, $realtime * 1e-9, rf);
    end
    $fclose(file);
    $finish;
  end

endmodule
