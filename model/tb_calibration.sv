// Calibration testbench of the model: reset released with RF muted and the LO running, one result line.
`timescale 1ns / 1ps

module tb_calibration;

  localparam real PI = 3.141592653589793;
  localparam real STEP_NS = 0.02;
  localparam real LO_PEAK = 0.4472;     // 0 dBm at the terminated pins
  localparam real RELEASE_NS = 251.0;   // 1 ns after a rising clock edge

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
    #(RELEASE_NS) rst_n = 1'b1;
  end

  always #50 clk = ~clk;

  always #(STEP_NS) lo = LO_PEAK * $sin(2.0 * PI * 440e6 * $realtime * 1e-9);

  // WINDOW AVERAGE
  // 100 ns holds 44 LO periods, so the coherent ripple averages out; 50 ns holds 22.
  task automatic average(input real span_ns, output real mean);
    real total;
    int  samples;
    total = 0.0;
    samples = 0;
    repeat ($rtoi(span_ns / STEP_NS)) begin
      #(STEP_NS);
      total += if_out;
      samples++;
    end
    mean = total / samples;
  endtask

  // MEASURE
  // The offset before trim is taken with auto-zero open, before the first trial
  // code lands; the offset after trim 50 ns after DONE.
  string  path;
  integer file;
  real    offset_before, offset_after, az_fall, done_rise;

  initial begin
    if (!$value$plusargs("result=%s", path)) $fatal(1, "tb_calibration: no +result=FILE");
    @(negedge az);
    az_fall = $realtime;
    #40 average(50.0, offset_before);
    fork : wait_done
      @(posedge done) disable wait_done;
      #(2000) disable wait_done;
    join
    if (!done) begin
      file = $fopen(path, "w");
      $fdisplay(file, "before_mv %.6f after_mv nan code nan done_us nan", offset_before * 1e3);
      $fclose(file);
      $finish;
    end
    done_rise = $realtime;
    #50 average(100.0, offset_after);
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "tb_calibration: cannot write %s", path);
    $fdisplay(file, "before_mv %.6f after_mv %.6f code %0d done_us %.6f",
              offset_before * 1e3, offset_after * 1e3, code[5] ? -$signed({1'b0, code[4:0]}) : $signed({1'b0, code[4:0]}),
              (done_rise - RELEASE_NS) * 1e-3);
    $fclose(file);
    $finish;
  end

endmodule
