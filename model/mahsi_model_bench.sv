// MAHSI model replay bench
`timescale 1ns/1ps

module mahsi_model_bench;
  logic clk = 1'b0;
  logic en = 1'b0;
  logic range_hi = 1'b1;
  logic [5:0] code = 6'd32;
  real iin = 0.0;
  real iout;
  real period = 500.0;
  logic running = 1'b0;

  mahsi_model dut (.*);

  // clock high in the first half of each period, as on the bench
  initial begin
    wait (running);
    forever begin
      clk = 1'b1;
      #(period / 2) clk = 1'b0;
      #(period / 2);
    end
  end

  // replay the events of +stimulus=FILE into +samples=FILE
  // Each line is "TIME_NS KIND VALUE" in time order: period, range, code, en, input or sample.
  initial begin
    string stimulus_name, samples_name, line, kind;
    int stimulus, samples, fields, events;
    real instant, value;

    if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("samples=%s", samples_name))
      $fatal(1, "mahsi_model_bench: needs +stimulus=FILE and +samples=FILE");
    stimulus = $fopen(stimulus_name, "r");
    if (stimulus == 0) $fatal(1, "mahsi_model_bench: cannot open %s", stimulus_name);
    samples = $fopen(samples_name, "w");
    if (samples == 0) $fatal(1, "mahsi_model_bench: cannot write %s", samples_name);
    $fdisplay(samples, "time iout");
    events = 0;

    while ($fgets(line, stimulus) > 0) begin
      fields = $sscanf(line, "%f %s %f", instant, kind, value);
      if (fields < 2) continue;
      if (instant > $realtime) #(instant - $realtime);
      if (kind == "period") period = value;
      else if (kind == "range") range_hi = value > 0.5;
      else if (kind == "code") code = int'(value);
      else if (kind == "start") running = 1'b1;
      else if (kind == "en") en = value > 0.5;
      else if (kind == "input") iin = value;
      else if (kind == "sample") $fdisplay(samples, "%.6e %.9e", $realtime * 1e-9, iout);
      else $fatal(1, "mahsi_model_bench: unknown event '%s'", kind);
      events++;
    end
    $fclose(stimulus);
    $fclose(samples);
    $display("mahsi_model_bench: %0d events replayed", events);
    $finish;
  end
endmodule
