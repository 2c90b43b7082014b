// Controller smoke test
`timescale 1ns/1ps

module controller_smoke;
  localparam real PERIOD = 500.0;
  // power-on clear of the logic supply cell, 40 ns at ss_cold, with margin
  localparam real CLEAR_DELAY = 45.0;

  logic clk = 1'b0;
  logic en;
  logic range_in = 1'b1;
  logic [5:0] code_in = 6'd32;
  logic supply_up = 1'b0;
  logic clear_n;
  logic prepare, run, hi;
  logic [5:0] code;
  int errors = 0;
  int edges = 0;

`ifdef KIT_CELLS
  // connect the split bus ports of the gate-level netlist
  controller dut (
    .clk, .en, .clear_n, .range_in, .prepare, .run, .hi,
    .\code_in[0] (code_in[0]), .\code_in[1] (code_in[1]), .\code_in[2] (code_in[2]),
    .\code_in[3] (code_in[3]), .\code_in[4] (code_in[4]), .\code_in[5] (code_in[5]),
    .\code[0] (code[0]), .\code[1] (code[1]), .\code[2] (code[2]),
    .\code[3] (code[3]), .\code[4] (code[4]), .\code[5] (code[5])
  );
`else
  controller dut (.*);
`endif

  always #(PERIOD / 2) clk = ~clk;

  // release the clear a delay after enable and the supply, drop it at once
  // The inertial delay swallows an enable pulse shorter than the clear, as the RC does.
  assign #(CLEAR_DELAY, 1.0) clear_n = en && supply_up;

  // count rising clock edges from enable
  always @(posedge clk) if (en) edges++;

  task automatic check(input logic condition, input string message);
    if (!condition) begin
      errors++;
      $display("FAIL at %0t: %s", $time, message);
    end
  endtask

  // flag an unknown output at every clock edge after the first reset
  always @(clk) if ($time > 10) check((^{prepare, run, hi, code}) !== 1'bx, "unknown output");

  // wake at one of eight phases of the clock and check both edges
  task automatic wake(input int step);
    @(posedge clk) #(PERIOD * step / 8.0 + 1.0);
    check(!prepare && !run && code == 6'd1, "power-down state before enable");
    en = 1'b1;
    edges = 0;
    wait (prepare);
    check(edges == 2, $sformatf("step %0d: prepare after %0d edges", step, edges));
    // the code follows PREPARE and RUN through the controller's gates, so read it once
    // they have settled
    #0.01 check(code == 6'd63, $sformatf("step %0d: code %0d between prepare and run", step, code));
    wait (run);
    #0.01 check(edges == 5, $sformatf("step %0d: run after %0d edges", step, edges));
    check(code == code_in, $sformatf("step %0d: code %0d at run", step, code));
    $display("step %0d: prepare at edge 2, run at edge 5, code %0d", step, code);
    #100 en = 1'b0;
    #2 check(!prepare && !run && code == 6'd1, "enable low clears at once");
  endtask

  initial begin
    // ramp the supply with enable high, so the clear alone resets the flops
    en = 1'b1;
    #(PERIOD * 1.3) supply_up = 1'b1;
    edges = 0;
    wait (clear_n);
    check(!prepare && !run && code == 6'd1, "cleared at the supply ramp");
    wait (run);
    check(edges == 5, $sformatf("supply ramp: run after %0d edges", edges));
    $display("supply ramp with enable high: run at edge %0d", edges);

    // check power-down
    en = 1'b0;
    #1100;
    check(!prepare && !run && code == 6'd1 && !hi, "power-down state");

    // sweep enable over one period in eight steps
    for (int step = 0; step < 8; step++) wake(step);

    en = 1'b1;
    wait (run);
    @(negedge clk) #1;
    check(code == 6'd32, $sformatf("code %0d after run", code));

    // skew one bit of a write from 32 to 31 by a cycle, away from the sampling edge
    @(posedge clk) #(PERIOD / 4) code_in[5] = 1'b0;
    @(posedge clk) #(PERIOD / 4) code_in[4:0] = 5'd31;
    repeat (8) @(negedge clk) begin
      #1 check(code == 6'd32 || code == 6'd31, $sformatf("code %0d during a skewed write", code));
    end
    check(code == 6'd31, "code 31 loaded");
    $display("code 31 loaded after a skewed write");

    // skew the other way, from 31 through 63 to 32
    @(posedge clk) #(PERIOD / 4) code_in[5] = 1'b1;
    @(posedge clk) #(PERIOD / 4) code_in[4:0] = 5'd0;
    repeat (8) @(negedge clk) begin
      #1 check(code == 6'd31 || code == 6'd32, $sformatf("code %0d during a skewed write", code));
    end
    check(code == 6'd32, "code 32 loaded");
    $display("code 32 loaded after a skewed write");

    // map code 0 to 1
    code_in = 6'd0;
    repeat (8) @(negedge clk) #1 check(code == 6'd32 || code == 6'd1, $sformatf("code %0d", code));
    check(code == 6'd1, "code 0 maps to 1");
    $display("code 0 shows as 1");

    // drop enable
    #100 en = 1'b0;
    #2 check(!prepare && !run && code == 6'd1, "enable low clears at once");

    check(!hi, "hi low in power-down");
    en = 1'b1;
    #1 check(hi, "hi follows range_in once enabled");
    range_in = 1'b0;
    #1 check(!hi, "hi follows range_in");

    if (errors == 0) $display("controller_smoke: PASS");
    else $fatal(1, "controller_smoke: FAIL (%0d errors)", errors);
    $finish;
  end
endmodule

`ifndef KIT_CELLS
// Kit cell models for RTL simulation without the kit library
module sg13g2_lgcp_1 (output logic GCLK, input logic CLK, input logic GATE);
  logic enable;

  always_latch if (!CLK) enable <= GATE;
  assign GCLK = CLK & enable;
endmodule


module sg13g2_dfrbp_1 (output logic Q, output logic Q_N, input logic CLK, D, RESET_B);
  always_ff @(posedge CLK or negedge RESET_B) begin
    if (!RESET_B) Q <= 1'b0;
    else          Q <= D;
  end
  assign Q_N = ~Q;
endmodule
`endif
