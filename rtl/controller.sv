// MAHSI controller

module controller (
  input  logic       clk,
  input  logic       en,
  input  logic       range_in,
  input  logic [5:0] code_in,
  output logic       pd,
  output logic       prepare,
  output logic       run,
  output logic       hi,
  output logic [5:0] code
);

  logic [1:0] en_sync;
  logic       gated_clk;
  logic [1:0] wake_count;
  logic [5:0] code_sample;
  logic [5:0] code_previous;

  assign pd = ~en;
  assign hi = range_in;
  assign prepare = en_sync[1];

  // synchronise enable on the free-running clock
  always_ff @(posedge clk or negedge en) begin
    if (!en) en_sync <= 2'b00;
    else     en_sync <= {en_sync[0], 1'b1};
  end

  // gate the clock of every other flop, so power-down clocks only the synchroniser
  sg13g2_lgcp_1 clock_gate (
    .GCLK(gated_clk),
    .CLK (clk),
    .GATE(en_sync[0])
  );

  // count three edges after prepare, then run
  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) begin
      wake_count <= 2'd0;
      run        <= 1'b0;
    end else if (prepare && !run) begin
      if (wake_count == 2'd2) run <= 1'b1;
      else                    wake_count <= wake_count + 2'd1;
    end
  end

  // load the code at the start of phase 2 once two samples agree
  always_ff @(negedge gated_clk or negedge en) begin
    if (!en) begin
      code_sample   <= 6'd0;
      code_previous <= 6'd0;
      code          <= 6'd1;
    end else begin
      code_sample   <= code_in;
      code_previous <= code_sample;
      if (code_sample == code_previous)
        code <= (code_sample == 6'd0) ? 6'd1 : code_sample;
    end
  end

endmodule
