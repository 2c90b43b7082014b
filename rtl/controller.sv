// MAHSI controller

module controller (
  input  logic       clk,
  input  logic       en,
  input  logic       clear_n,
  input  logic       range_in,
  input  logic [5:0] code_in,
  output logic       prepare,
  output logic       run,
  output logic       hi,
  output logic [5:0] code
);

  logic       clock;
  logic [1:0] enable_sync;
  logic [1:0] wake;
  logic       gated_clock;
  logic       gated_clock_n;
  logic       sample_clock;
  logic       load_clock;
  logic [5:0] sample;
  (* keep *) logic [5:0] bit_differs;
  logic       differs;
  logic       match;
  logic       match_n;
  logic       confirmed;
  logic       code_zero;
  logic       code_low_n;
  logic [5:0] loaded;

  // hold the high range off while disabled, where its divider slices leak
  assign hi = range_in & en;
  assign prepare = enable_sync[1];

  // stop the clock while enable is low
  // The latch passes enable while the clock is low, so a rising enable never cuts
  // a runt edge. The power-on clear, not enable, resets every flop below, because
  // the controller's rail is switched off in power-down and a supply ramp with
  // enable high never shows a low enable.
  sg13g2_lgcp_1 clock_enable (
    .GCLK(clock),
    .CLK (clk),
    .GATE(en)
  );

  // synchronise enable
  always_ff @(posedge clock or negedge clear_n) begin
    if (!clear_n) enable_sync <= 2'b00;
    else          enable_sync <= {enable_sync[0], en};
  end

  // gate every other flop until the synchroniser has seen enable
  sg13g2_lgcp_1 clock_gate (
    .GCLK(gated_clock),
    .CLK (clock),
    .GATE(enable_sync[0])
  );

  // shift prepare through two stages, so run rises at the fifth edge
  always_ff @(posedge gated_clock or negedge clear_n) begin
    if (!clear_n) {run, wake} <= 3'b000;
    else          {run, wake} <= {wake, prepare};
  end

  // compare the live code with the held sample
  // The sample is held while it matches, so the flag and the sample never resolve
  // the same edge and a half-written code cannot load. A write loads three to four
  // periods after it lands, about 1.5 periods later than with two sample registers.
  // Keep one XOR a bit, because ABC maps the merged cone to more cells.
  assign bit_differs = code_in ^ sample;
  assign differs = |bit_differs;

  sg13g2_dfrbp_1 match_flag (
    .Q      (match),
    .Q_N    (match_n),
    .CLK    (gated_clock),
    .D      (!differs),
    .RESET_B(clear_n)
  );

  always_ff @(posedge gated_clock or negedge clear_n) begin
    if (!clear_n) confirmed <= 1'b0;
    else          confirmed <= !(differs || match_n);
  end

  sg13g2_lgcp_1 sample_gate (
    .GCLK(sample_clock),
    .CLK (gated_clock),
    .GATE(match_n)
  );

  always_ff @(posedge sample_clock or negedge clear_n) begin
    if (!clear_n) sample <= 6'd0;
    else          sample <= code_in;
  end

  // load the code at the start of phase 2
  assign gated_clock_n = ~gated_clock;

  sg13g2_lgcp_1 load_gate (
    .GCLK(load_clock),
    .CLK (gated_clock_n),
    .GATE(confirmed)
  );

  always_ff @(posedge load_clock or negedge clear_n) begin
    if (!clear_n) loaded[5:1] <= 5'd0;
    else          loaded[5:1] <= sample[5:1];
  end

  // keep bit 0 inverted, so the register shows 1 in reset and code 0 loads as 1
  assign code_zero = sample[5:1] == 5'd0;

  sg13g2_dfrbp_1 code_low (
    .Q      (code_low_n),
    .Q_N    (loaded[0]),
    .CLK    (load_clock),
    .D      (~(sample[0] | code_zero)),
    .RESET_B(clear_n)
  );

  // run the divider at code 63 from PREPARE to RUN, so the loop's standing current
  // stands within two periods whatever the loaded code, and the loaded code takes over
  // at RUN; in the clear the outputs show the register, 1
  assign code = loaded | {6{prepare & ~run}};

endmodule
