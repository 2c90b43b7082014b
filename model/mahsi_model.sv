// MAHSI real-number model
`timescale 1ns/1ps

module mahsi_model (
  input  logic       clk, en, range_hi,
  input  logic [5:0] code,
  input  real        iin,
  output real        iout
);

  // power-on clear released this long after EN rises, dropped at once when EN falls
  parameter real CLEAR_DELAY_NS = 45.0;

  // loop and output parameters, one set for each range (index 1 is the high range)
  real full_scale [0:1];
  real residue [0:1];
  real output_residue [0:1];
  real keep [0:1][1:63];
  real gain_error [0:1];
  real offset [0:1];
  real nonlinearity [0:1][2:5];
  real wake [0:1];

  logic clear_n;
  logic prepare, run, hi;
  logic [5:0] loop_code;

  logic run_held = 1'b0;
  logic hi_held = 1'b0;
  logic [5:0] code_held = 6'd1;
  logic awake = 1'b0;
  realtime enable_time = 0.0;
  real y = 0.0;
  real held = 0.0;

  controller control (
    .clk, .en, .clear_n, .range_in(range_hi), .code_in(code),
    .prepare, .run, .hi, .code(loop_code)
  );

  // clear at power-up and while EN is low, release CLEAR_DELAY_NS after EN rises
  // The clear is asserted 1 ps after time 0, so every flop already waits for its edge.
  initial begin
    clear_n = 1'b1;
    #0.001 clear_n = 1'b0;
    forever begin
      wait (en === 1'b1);
      fork : release_clear
        #(CLEAR_DELAY_NS) clear_n = 1'b1;
        @(negedge en);
      join_any
      disable release_clear;
      wait (en !== 1'b1);
      clear_n = 1'b0;
    end
  end

  // set ideal values, then read the parameter file named by +params=FILE
  initial begin
    string file_name;

    full_scale[0] = 4e-6;
    full_scale[1] = 32e-6;
    for (int range = 0; range < 2; range++) begin
      residue[range] = 0.0;
      output_residue[range] = 0.0;
      gain_error[range] = 0.0;
      offset[range] = 0.0;
      wake[range] = 0.0;
      for (int k = 2; k <= 5; k++) nonlinearity[range][k] = 0.0;
      for (int n = 1; n <= 63; n++) keep[range][n] = 1.0 - n / 64.0;
    end
    if ($value$plusargs("params=%s", file_name)) read_parameters(file_name);
  end

  task automatic read_parameters(input string file_name);
    int handle, fields, count, index, range;
    string line, name, rest;
    real value;

    handle = $fopen(file_name, "r");
    if (handle == 0) $fatal(1, "mahsi_model: cannot open %s", file_name);
    count = 0;
    while ($fgets(line, handle) > 0) begin
      fields = $sscanf(line, "%s %f", name, value);
      if (fields < 1 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "mahsi_model: %s: no value in '%s'", file_name, line);
      if (name.len() > 5 && name.substr(name.len() - 5, name.len() - 1) == "_high") begin
        range = 1;
        name = name.substr(0, name.len() - 6);
      end else if (name.len() > 4 && name.substr(name.len() - 4, name.len() - 1) == "_low") begin
        range = 0;
        name = name.substr(0, name.len() - 5);
      end else begin
        $fatal(1, "mahsi_model: %s: '%s' names no range", file_name, name);
      end
      if (name == "full_scale") full_scale[range] = value;
      else if (name == "residue") residue[range] = value;
      else if (name == "output_residue") output_residue[range] = value;
      else if (name == "gain_error") gain_error[range] = value;
      else if (name == "offset") offset[range] = value;
      else if (name == "wake") wake[range] = value;
      else if (name.len() > 5 && name.substr(0, 4) == "keep_") begin
        rest = name.substr(5, name.len() - 1);
        index = rest.atoi();
        if (index < 1 || index > 63) $fatal(1, "mahsi_model: %s: no code in '%s'", file_name, name);
        keep[range][index] = value;
      end else if (name.len() > 13 && name.substr(0, 12) == "nonlinearity_") begin
        rest = name.substr(13, name.len() - 1);
        index = rest.atoi();
        if (index < 2 || index > 5) $fatal(1, "mahsi_model: %s: no power in '%s'", file_name, name);
        nonlinearity[range][index] = value;
      end else $fatal(1, "mahsi_model: %s: unknown parameter '%s'", file_name, name);
      count++;
    end
    $fclose(handle);
    $display("mahsi_model: %0d parameters from %s", count, file_name);
  endtask

  // time the analog wake-up from EN
  always @(posedge en) enable_time = $realtime;
  always @(negedge en) awake = 1'b0;
  always @(posedge clk) awake = en === 1'b1 && $realtime - enable_time >= wake[range_hi === 1'b1] * 1e9;

  // take the controller's state early in phase 1, where it is settled
  always @(posedge clk) begin
    #1;
    run_held = run === 1'b1;
    hi_held = hi === 1'b1;
    code_held = loop_code;
  end

  // input clipping
  function automatic real clip(input real value, input real low, input real high);
    return value < low ? low : (value > high ? high : value);
  endfunction

  // output gain error and static nonlinearity, both outside the loop
  function automatic real shaped(input real value, input int range);
    real u, sum;
    u = value / full_scale[range];
    sum = u;
    for (int k = 2; k <= 5; k++) sum += nonlinearity[range][k] * u ** k;
    return (1.0 + gain_error[range]) * full_scale[range] * sum;
  endfunction

  // loop and output path at the end of each phase 1
  // The loop's residue r gives the held current h(n+1) = (1 + r)(x(n) + KEEP h(n)) - r h(n), and
  // the output path's own residue q gives y(n+1) = (1 + q) h(n+1) - q y(n). The constant
  // (1 - KEEP) offset on the input puts the offset at the output whatever the code.
  always @(negedge clk) begin
    int range;
    real x, sum;

    range = hi_held;
    if (en !== 1'b1 || !run_held || !awake) begin
      held = 0.0;
      y = 0.0;
      iout = 0.0;
    end else begin
      x = clip(iin, 0.0, full_scale[range]);
      sum = x + keep[range][code_held] * held + (1.0 - keep[range][code_held]) * offset[range];
      held = (1.0 + residue[range]) * sum - residue[range] * held;
      y = (1.0 + output_residue[range]) * held - output_residue[range] * y;
      iout = shaped(y, range);
    end
  end

  // drop the output as soon as the controller clears
  always @(negedge en or negedge run) begin
    held = 0.0;
    y = 0.0;
    iout = 0.0;
  end

endmodule
