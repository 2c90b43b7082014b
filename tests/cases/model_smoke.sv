// Model smoke test
`timescale 1ns/1ps

module model_smoke;
  logic clk = 1'b0;
  logic en = 1'b0;
  logic range_hi = 1'b1;
  logic [5:0] code = 6'd32;
  real iin = 0.0;
  real iout;
  real period = 500.0;
  int errors = 0;
  int checks = 0;
  int codes [3] = '{8, 32, 63};

  mahsi_model dut (.*);

  always #(period / 2) clk = ~clk;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      errors++;
      $display("FAIL at %0t: %s", $time, message);
    end
  endtask

  // step the input at one code and range, and read the pole from the settling
  task automatic step(input bit high, input int step_code);
    real full_scale, samples [0:9], ratio, pole, ideal, final_value;
    int before_run;

    range_hi = high;
    code = step_code;
    period = high ? 500.0 : 4000.0;
    full_scale = high ? 32e-6 : 4e-6;
    iin = 0.25 * full_scale * step_code / 64.0;
    @(negedge clk) #(period / 8) en = 1'b1;

    // check the output before RUN
    before_run = 0;
    forever begin
      @(negedge clk) #1;
      if (dut.run === 1'b1) break;
      check(iout == 0.0, $sformatf("output %g before RUN", iout));
      before_run++;
    end

    repeat (6) @(negedge clk);
    iin = 0.75 * full_scale * step_code / 64.0;
    for (int n = 0; n < 10; n++) begin
      @(posedge clk) #(period / 4);
      samples[n] = iout;
    end

    // the differences of a first-order settling shrink by L each period
    ratio = (samples[2] - samples[1]) / (samples[1] - samples[0]);
    pole = $ln(1.0 / ratio);
    ideal = $ln(64.0 / (64.0 - step_code));
    check(dut.run === 1'b1 && ratio > 0.0 && ratio < 1.0, $sformatf("settling ratio %g", ratio));
    check(pole / ideal > 0.99 && pole / ideal < 1.01,
          $sformatf("%s range, code %0d: pole %g against %g rad a period", high ? "high" : "low", step_code, pole, ideal));
    final_value = 0.75 * full_scale + (samples[0] - 0.75 * full_scale) * ratio ** 9;
    check($abs(samples[9] - final_value) < 1e-3 * full_scale,
          $sformatf("output %g FS against %g FS", samples[9] / full_scale, final_value / full_scale));
    $display("%s range, code %2d: %0d periods at zero before RUN, pole %.5f against %.5f rad a period, output %.4f FS",
             high ? "high" : "low ", step_code, before_run, pole, ideal, samples[9] / full_scale);

    en = 1'b0;
    #(period / 3) check(iout == 0.0, "output after EN falls");
    #(2 * period);
  endtask

  initial begin
    #(period * 2.2);
    foreach (codes[k]) step(1'b1, codes[k]);
    foreach (codes[k]) step(1'b0, codes[k]);
    $display("model_smoke: %0d passed, %0d failed", checks - errors, errors);
    if (errors == 0) $display("model_smoke: PASS");
    else $fatal(1, "model_smoke: FAIL");
    $finish;
  end
endmodule
