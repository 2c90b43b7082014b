// Controller netlist for d_cosim
`timescale 1ns/1ps

`include "controller_ports.svh"

module controller_cosim (
  input  logic [`CONTROLLER_INPUT_BITS-1:0]  inputs,
  output logic [`CONTROLLER_OUTPUT_BITS-1:0] outputs
);

  // port bits under the netlist's names
  wire `CONTROLLER_INPUTS ;
  wire `CONTROLLER_OUTPUTS ;

  // map the first node of each SPICE vector to the top bit
  assign {`CONTROLLER_INPUTS } = inputs;
  assign outputs = {`CONTROLLER_OUTPUTS };

  controller core (.*);

  // stop on an unknown output once the power-on clear has reset the controller
  // d_cosim starts every output at 0 and passes only changes, so an output that
  // stays unknown from the start would never reach SPICE. Check at every input
  // and output change, 1 ps later, after the zero-delay cells have settled.
  logic cleared = 1'b0;

  always @(inputs or outputs) begin
    #0.001;
    if (\clear_n === 1'b0) cleared = 1'b1;
    if (cleared && $isunknown(outputs))
      $fatal(1, "controller output unknown after the clear: %b", outputs);
  end

endmodule
