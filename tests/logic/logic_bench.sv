// Controller and model logic bench
`timescale 1ns/1ps

module logic_bench;
  localparam real HIGH_PERIOD = 500.0;
  localparam real LOW_PERIOD = 4000.0;
  localparam real HIGH_SCALE = 32e-6;
  localparam real LOW_SCALE = 4e-6;
  // power-on clear of the logic supply cell, 40 ns at ss_cold, with margin
  localparam real CLEAR_DELAY = 45.0;
  // longest load after a write: up to a period to the next edge, then 3.5 periods
  localparam real LOAD_PERIODS = 4.5;
  localparam int WRITES = 40;
  localparam real SKEW_PERIODS = 2.75;
  localparam real TIMEOUT = 2.0e6;

  real period = HIGH_PERIOD;
  logic clk = 1'b0;
  logic en = 1'b1;
  logic range_in = 1'b1;
  logic [5:0] code_in = 6'd63;
  logic supply_up = 1'b0;
  logic clear_n;
  logic prepare, run, hi;
  logic [5:0] code;
  real iin = 16e-6;
  real iout;

  int failures = 0;
  int edges = 0;
  real edge_time = 0.0;
  real run_rose_at = -1.0;
  real prepare_rose_at = -1.0;
  logic cleared = 1'b0;
  logic unknown_seen = 1'b0;
  logic output_seen = 1'b0;
  real lands[6];
  logic watching = 1'b0;
  logic [5:0] written_from;
  logic [5:0] written_to;
  string write_label;
  real write_landed = 0.0;
  real write_latency = -1.0;

  controller dut (
    .clk, .en, .clear_n, .range_in, .code_in,
    .prepare, .run, .hi, .code
  );

  mahsi_model model (
    .clk, .en, .range_hi(range_in), .code(code_in), .iin, .iout
  );

  always #(period / 2) clk = ~clk;

  // release the clear a delay after enable and the supply, drop it at once
  // The inertial delay swallows an enable pulse shorter than the clear, as the RC does.
  assign #(CLEAR_DELAY, 1.0) clear_n = en && supply_up;

  always @(posedge clk) begin
    edges++;
    edge_time = $realtime;
  end

  always @(posedge run) run_rose_at = $realtime;
  always @(posedge prepare) prepare_rose_at = $realtime;

  task automatic fail(input string message);
    failures++;
    $display("FAIL at %0.3f ns: %s", $realtime, message);
  endtask

  task automatic check(input logic condition, input string message);
    if (condition !== 1'b1) fail(message);
  endtask

  function automatic int loaded_code(input logic [5:0] written);
    return written == 6'd0 ? 1 : written;
  endfunction

  function automatic real level(input logic [5:0] written, input logic high, input real current);
    real scale = high ? HIGH_SCALE : LOW_SCALE;
    real clipped = current < 0.0 ? 0.0 : (current > scale ? scale : current);
    return clipped * 64.0 / loaded_code(written);
  endfunction

  // reduce the outputs, because Icarus 13 gave a wrong $isunknown on this concatenation
  function automatic logic unknown(input logic [8:0] outputs);
    return (^outputs) === 1'bx;
  endfunction

  function automatic logic model_unknown(input real value);
    return value != value || value > 1.0 || value < -1.0;
  endfunction

  // flag unknown outputs after the first clear, once for each episode
  // Check 1 ps after every change, once the zero-delay cells have settled.
  always @(clear_n) if (clear_n === 1'b0) cleared = 1'b1;

  always @(clk or clear_n or prepare or run or hi or code or iout) begin
    #0.001;
    if (cleared && (unknown({prepare, run, hi, code}) || model_unknown(iout))) begin
      if (!unknown_seen)
        fail($sformatf("unknown output after the clear: prepare %b run %b hi %b code %b model %g",
                       prepare, run, hi, code, iout));
      unknown_seen = 1'b1;
    end else begin
      unknown_seen = 1'b0;
    end
  end

  // flag model output while the controller is not running
  always @(clk or run or iout) begin
    #0.001;
    if (run !== 1'b1 && iout != 0.0) begin
      if (!output_seen) fail($sformatf("model output %g A while run is low", iout));
      output_seen = 1'b1;
    end else begin
      output_seen = 1'b0;
    end
  end

  // flag a loaded code that was never written while a write is watched
  always @(code) begin
    #0.001;
    if (watching) begin
      if (code != loaded_code(written_from) && code != loaded_code(written_to))
        fail($sformatf("%s: code %0d loaded during a write from %0d to %0d", write_label, code,
                       written_from, written_to));
      if (write_latency < 0.0 && code == loaded_code(written_to) && code != loaded_code(written_from))
        write_latency = ($realtime - write_landed) / period;
    end
  end

  task automatic check_idle(input string label);
    check(!prepare && !run && code == 6'd1 && !hi && iout == 0.0,
          $sformatf("%s: not in power-down (prepare %b run %b code %0d hi %b model %g)",
                    label, prepare, run, code, hi, iout));
  endtask

  // follow a wake from the clear's release to RUN, then the output level
  // Edges are counted from the release, which is the fifth edge after EN unless EN
  // rises within the clear delay before an edge, where every step comes one edge later.
  task automatic follow_wake(input string label, input int start, input int early);
    int prepare_edge = 0;
    int run_edge = 0;
    real expected;

    for (int count = 1; count <= 8 && run_edge == 0; count++) begin
      @(posedge clk) #0.01;
      if (prepare && prepare_edge == 0) begin
        prepare_edge = edges - start;
        check(prepare_rose_at == edge_time, $sformatf("%s: prepare rose off the clock edge", label));
      end
      if (run) begin
        run_edge = edges - start;
        check(run_rose_at == edge_time, $sformatf("%s: run rose off the clock edge", label));
      end
      if (!run) check(iout == 0.0, $sformatf("%s: model output %g A before run", label, iout));
      if (prepare && !run)
        check(code == 6'd63, $sformatf("%s: code %0d between prepare and run, not 63", label, code));
    end
    check(prepare_edge == 2, $sformatf("%s: prepare at edge %0d after the clear, not 2", label,
                                       prepare_edge));
    check(run_edge == 5, $sformatf("%s: run at edge %0d after the clear, not 5", label, run_edge));
    check(code == loaded_code(code_in), $sformatf("%s: code %0d at run, not %0d", label, code,
                                                  loaded_code(code_in)));

    // check the settled level eight periods after run
    repeat (8) @(posedge clk);
    #(period / 4);
    expected = level(code_in, range_in, iin);
    check(run && prepare, $sformatf("%s: run or prepare fell while enabled", label));
    check(iout > 0.99 * expected && iout < 1.01 * expected,
          $sformatf("%s: model output %g A, expected %g A", label, iout, expected));
    $display("%s: prepare at edge %0d, run at edge %0d after EN, code %0d, output %.3f uA (%.3f expected)",
             label, prepare_edge + early, run_edge + early, code, iout * 1e6, expected * 1e6);
  endtask

  // raise enable, wait for the clear to release and follow the wake
  task automatic raise(input string label);
    int enable_edges;

    en = 1'b1;
    enable_edges = edges;
    #2 check(hi == range_in, $sformatf("%s: hi %b with range %b", label, hi, range_in));
    for (int step = 0; step < 100 && clear_n !== 1'b1; step++) #1;
    check(clear_n === 1'b1, $sformatf("%s: clear not released 100 ns after enable", label));
    follow_wake(label, edges, edges - enable_edges);
  endtask

  // raise enable at a fraction of the period after a rising edge
  task automatic wake(input string label, input real phase);
    @(posedge clk) #(phase * period + 1.0);
    check_idle(label);
    raise(label);
  endtask

  // drop enable and check that everything clears at once
  task automatic drop(input string label, input real low_time);
    en = 1'b0;
    #2 check(!prepare && !run && code == 6'd1 && !hi,
             $sformatf("%s: not cleared 2 ns after enable fell (prepare %b run %b code %0d hi %b)",
                       label, prepare, run, code, hi));
    check(iout == 0.0, $sformatf("%s: model output %g A after enable fell", label, iout));
    #(low_time - 2.0);
  endtask

  // write a code with each changed bit landing at its own time after the call
  task automatic skewed_write(input string label, input logic [5:0] target, output real latency);
    logic [5:0] pending;
    real now = 0.0;
    int next;

    write_label = label;
    written_from = code_in;
    written_to = target;
    write_latency = -1.0;
    watching = 1'b1;

    // apply the bits in the order they land
    pending = code_in ^ target;
    while (pending != 6'd0) begin
      next = -1;
      for (int index = 0; index < 6; index++)
        if (pending[index] && (next < 0 || lands[index] < lands[next])) next = index;
      #(lands[next] - now);
      now = lands[next];
      code_in[next] = target[next];
      pending[next] = 1'b0;
    end
    write_landed = $realtime;

    // wait as long as the slowest load
    #(LOAD_PERIODS * period + 1.0);
    watching = 1'b0;
    latency = loaded_code(target) == loaded_code(written_from) ? 0.0 : write_latency;
    check(code == loaded_code(target), $sformatf("%s: code %0d, not %0d, %.1f periods after the write",
                                                 label, code, loaded_code(target), LOAD_PERIODS));
  endtask

  task automatic check_level(input string label, input int periods);
    real expected;

    repeat (periods) @(posedge clk);
    #(period / 4);
    expected = level(code_in, range_in, iin);
    check(iout > 0.99 * expected && iout < 1.01 * expected,
          $sformatf("%s: model output %g A, expected %g A", label, iout, expected));
  endtask

  initial begin
    #TIMEOUT;
    fail("bench timed out");
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    real latency;
    real fastest;
    real slowest;
    int seed;
    logic [5:0] target;

    // power up with enable high, so only the power-on clear resets the flops
    $display("power-up: supply ramp with enable high, high range, code 63");
    #2.0 supply_up = 1'b1;
    #(CLEAR_DELAY - 2.0);
    check(cleared, "power-up: clear not asserted while the supply ramps");
    check(!prepare && !run && code == 6'd1 && iout == 0.0 && !unknown({prepare, run, hi, code}),
          $sformatf("power-up: not cleared under the clear (prepare %b run %b code %b model %g)",
                    prepare, run, code, iout));
    #5 check(clear_n === 1'b1, "power-up: clear not released");
    follow_wake("power-up", edges, 0);

    // sweep enable over one period in eight steps, high range
    $display("wake: eight enable phases and one within the clear delay before an edge, high range, 2 MHz");
    for (int step = 0; step < 8; step++) begin
      drop($sformatf("high phase %0d", step), 3 * period);
      wake($sformatf("high phase %0d", step), step / 8.0);
    end
    drop("high, 20 ns before an edge", 3 * period);
    wake("high, 20 ns before an edge", 1.0 - 21.0 / HIGH_PERIOD);

    // wake in the low range at two phases
    $display("wake: two enable phases, low range, 250 kHz");
    drop("low", period);
    range_in = 1'b0;
    iin = 2e-6;
    period = LOW_PERIOD;
    wake("low phase 0", 0.0);
    drop("low phase 5", 2 * period);
    wake("low phase 5", 5 / 8.0);

    // drop enable for a few periods and for short times
    $display("enable drops: long, short in each clock phase, across an edge");
    drop("low before high", period);
    range_in = 1'b1;
    iin = 16e-6;
    period = HIGH_PERIOD;
    wake("restart", 0.3);

    @(posedge clk) #(0.3 * period);
    drop("drop of 4 periods", 4 * period);
    raise("after a drop of 4 periods");

    @(posedge clk) #(0.1 * period);
    drop("short drop, clock high", 10.0);
    raise("after a short drop, clock high");

    @(posedge clk) #(0.6 * period);
    drop("short drop, clock low", 10.0);
    raise("after a short drop, clock low");

    @(posedge clk) #(period - 15.0);
    drop("drop across an edge", 30.0);
    raise("after a drop across an edge");

    // a pulse shorter than the clear must not wake the controller
    $display("enable pulse shorter than the clear, across an edge");
    drop("before a short pulse", 2 * period);
    @(posedge clk) #(period - 10.0);
    en = 1'b1;
    #30.0 en = 1'b0;
    repeat (8) begin
      @(posedge clk) #0.01;
      check(!prepare && !run, $sformatf("short enable pulse woke the controller (prepare %b run %b)",
                                        prepare, run));
    end

    // write codes with bits skewed over up to 2.75 periods
    // A code loads once it is on the pins at three edges after the edge that first
    // sees a change, so any write that lands within three periods is safe.
    $display("code writes: %0d writes with random skew, then fixed cases", WRITES);
    seed = 7;
    fastest = 100.0;
    slowest = 0.0;
    code_in = 6'd32;
    raise("before the writes");

    for (int write = 0; write < WRITES; write++) begin
      target = $unsigned($random(seed)) % 64;
      @(posedge clk) #($unsigned($random(seed)) % 100);
      for (int index = 0; index < 6; index++)
        lands[index] = $unsigned($random(seed)) % int'(SKEW_PERIODS * period);
      skewed_write($sformatf("random write %0d", write), target, latency);
      if (latency > 0.0) begin
        if (latency < fastest) fastest = latency;
        if (latency > slowest) slowest = latency;
      end
    end
    $display("random writes: loaded %.2f to %.2f periods after the last bit", fastest, slowest);

    // hold a half-written code over three edges: 32 to 31 through 0
    lands[5] = 0.0;
    for (int index = 0; index < 5; index++) lands[index] = 2 * period + 30.0;
    code_in = 6'd32;
    repeat (6) @(posedge clk);
    #(period - 10.0);
    skewed_write("32 to 31 through 0", 6'd31, latency);
    $display("32 to 31 through 0 over three edges: loaded %.2f periods after the last bit", latency);

    // the same from 31 to 32 through 63
    repeat (6) @(posedge clk);
    #(period - 10.0);
    skewed_write("31 to 32 through 63", 6'd32, latency);
    $display("31 to 32 through 63 over three edges: loaded %.2f periods after the last bit", latency);

    // a bit that flips for less than a period must not load
    repeat (6) @(posedge clk);
    #(period - 10.0);
    code_in[0] = 1'b1;
    #(period * 0.8) code_in[0] = 1'b0;
    repeat (6) begin
      @(posedge clk or negedge clk) #0.01;
      check(code == 6'd32, $sformatf("glitch of bit 0: code %0d, not 32", code));
    end

    // code 0 shows and loads as 1
    for (int index = 0; index < 6; index++) lands[index] = 0.0;
    skewed_write("32 to 0", 6'd0, latency);
    check(code == 6'd1, $sformatf("code 0 loaded as %0d, not 1", code));
    skewed_write("0 to 63", 6'd63, latency);
    check_level("level at code 63 after the writes", 8);
    $display("code 0 loads as 1, code 63 settles");

    // a code written while disabled loads before run
    drop("write while disabled", 2 * period);
    code_in = 6'd48;
    #(period);
    check(code == 6'd1, $sformatf("code %0d while disabled, not 1", code));
    wake("wake after a write while disabled", 0.5);

    // change the range while running, at four phases of the period
    $display("range changes while running, input 6 uA above the low full scale, code 63");
    code_in = 6'd63;
    iin = 6e-6;
    check_level("before the range changes", 8);
    for (int step = 0; step < 4; step++) begin
      @(posedge clk) #(step * period / 4.0 + 1.0);
      range_in = ~range_in;
      #1 check(hi == range_in, $sformatf("range phase %0d: hi %b with range %b", step, hi, range_in));
      repeat (8) begin
        @(posedge clk or negedge clk) #0.01;
        check(run && prepare && code == 6'd63,
              $sformatf("range phase %0d: run %b prepare %b code %0d after a range change", step,
                        run, prepare, code));
      end
      check_level($sformatf("range phase %0d", step), 4);
      $display("range phase %0d: hi %b, output %.3f uA (%.3f expected)", step, hi, iout * 1e6,
               level(code_in, range_in, iin) * 1e6);
    end

    // the range stays off while disabled
    drop("range while disabled", period);
    range_in = 1'b1;
    #1 check(!hi, "hi high while disabled");
    range_in = 1'b0;
    #1 check(!hi, "hi high while disabled");

    $display("failures = %0d", failures);
    $finish;
  end
endmodule
