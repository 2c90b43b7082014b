// Controller smoke test
`timescale 1ns/1ps

module controller_smoke;
  logic clk = 1'b0;
  logic en = 1'b0;
  logic range_in = 1'b1;
  logic [5:0] code_in = 6'd32;
  logic pd, prepare, run, hi;
  logic [5:0] code;
  int errors = 0;
  int edges;

  controller dut (.*);

  always #250 clk = ~clk;

  // count rising clock edges from enable
  always @(posedge clk) if (en) edges++;

  task automatic check(input logic condition, input string message);
    if (!condition) begin
      errors++;
      $display("FAIL at %0t: %s", $time, message);
    end
  endtask

  initial begin
    // check power-down
    #1100;
    check(pd && !prepare && !run && code == 6'd1 && hi, "power-down state");

    // wake between edges and count to run
    #30 en = 1'b1;
    edges = 0;
    #1;
    check(!pd, "enable releases power-down at once");
    wait (prepare);
    check(edges == 2, $sformatf("prepare after %0d edges", edges));
    wait (run);
    check(edges == 5, $sformatf("run after %0d edges", edges));
    @(negedge clk) #1;
    check(code == 6'd32, $sformatf("code %0d after run", code));

    // skew one bit of a write from 32 to 31 by a cycle
    @(posedge clk) code_in[5] = 1'b0;
    @(posedge clk) code_in[4:0] = 5'd31;
    repeat (4) @(negedge clk) begin
      #1 check(code == 6'd32 || code == 6'd31, $sformatf("code %0d during a skewed write", code));
    end
    check(code == 6'd31, "code 31 loaded");
    $display("code 31 loaded after a skewed write");

    // map code 0 to 1
    code_in = 6'd0;
    repeat (3) @(negedge clk);
    #1 check(code == 6'd1, "code 0 maps to 1");

    // drop enable
    #100 en = 1'b0;
    #1 check(pd && !prepare && !run && code == 6'd1, "enable low clears at once");

    range_in = 1'b0;
    #1 check(!hi, "hi follows range_in");

    if (errors == 0) $display("controller_smoke: PASS");
    else $display("controller_smoke: FAIL (%0d errors)", errors);
    $finish;
  end
endmodule

// Clock gate model for RTL simulation without the kit library
module sg13g2_lgcp_1 (output logic GCLK, input logic CLK, input logic GATE);
  logic enable;

  always_latch if (!CLK) enable <= GATE;
  assign GCLK = CLK & enable;
endmodule
