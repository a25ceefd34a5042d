// Trim register for co-simulation
`timescale 1ns / 1ps

// Gather the ports into one input and one output vector
// ngspice's Icarus shim maps the first element of a vector in the deck to
// the vector's top bit, so clk comes first and range_out leads the outputs.
module cosim_top (
    input  logic [9:0] bus,
    output logic [6:0] pins
);

  trim_reg register (
      .clk      (bus[9]),
      .rst_n    (bus[8]),
      .write    (bus[7]),
      .code     (bus[6:1]),
      .range_in (bus[0]),
      .trim     (pins[5:0]),
      .range_out(pins[6])
  );

endmodule
