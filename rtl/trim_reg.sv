// Trim register

module trim_reg (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [5:0] code,
    input  logic       range_in,
    output logic [5:0] trim,
    output logic       range_out
);

  // Load code and range on a write strobe
  // Reset is asynchronous so that the pins hold code 000000 in the 20 uA
  // range from power-up, before the first clock edge.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim      <= 6'b000000;
      range_out <= 1'b0;
    end else if (write) begin
      trim      <= code;
      range_out <= range_in;
    end
  end

endmodule
