// Trim register reset test

`timescale 1ns / 1ps

module trim_reg_reset_tb;

  localparam real PERIOD = 20.0;
  localparam int UNITS = 3;

  // Unit 0 sees X on every input, unit 1 random levels, unit 2 a running
  // clock with X on the strobe and data
  logic       clk      [UNITS];
  logic       rst_n    [UNITS];
  logic       write    [UNITS];
  logic [5:0] code     [UNITS];
  logic       range_in [UNITS];
  wire  [5:0] trim     [UNITS];
  wire        range_out[UNITS];

  for (genvar unit = 0; unit < UNITS; unit++) begin : units
    trim_reg dut (
        .clk(clk[unit]),
        .rst_n(rst_n[unit]),
        .write(write[unit]),
        .code(code[unit]),
        .range_in(range_in[unit]),
        .trim(trim[unit]),
        .range_out(range_out[unit])
    );
  end

  integer seed = 2213;
  int unknown_outputs = 0;

  function automatic int count_unknown(input logic [6:0] value);
    int count = 0;
    for (int index = 0; index < 7; index++)
      if (value[index] !== 1'b0 && value[index] !== 1'b1) count++;
    return count;
  endfunction

  task automatic count_outputs(input string where);
    for (int unit = 0; unit < UNITS; unit++) begin
      int count = count_unknown({trim[unit], range_out[unit]});
      if (count > 0)
        $display("trim_reg_reset_tb: unit %0d has %0d unknown output bits %s (trim %b range %b)",
                 unit, count, where, trim[unit], range_out[unit]);
      unknown_outputs += count;
    end
  endtask

  // Drive random levels on unit 1
  task automatic scramble;
    clk[1]      = 1'($random(seed));
    rst_n[1]    = 1'($random(seed));
    write[1]    = 1'($random(seed));
    code[1]     = 6'($random(seed));
    range_in[1] = 1'($random(seed));
  endtask

  always #(PERIOD / 2) clk[2] = (clk[2] === 1'b1) ? 1'b0 : 1'b1;

  initial begin
    // Leave unit 0 at X and start units 1 and 2
    clk[2]      = 1'b0;
    rst_n[2]    = 1'b1;
    write[2]    = 1'bx;
    code[2]     = 6'bx;
    range_in[2] = 1'bx;
    repeat (40) begin
      scramble();
      #3.7;
    end
    $display("trim_reg_reset_tb: inputs X or random for %0t, outputs of unit 2 before reset %b %b",
             $time, trim[2], range_out[2]);

    // Assert reset with clock, strobe and data unchanged
    for (int unit = 0; unit < UNITS; unit++) rst_n[unit] = 1'b0;
    #1 count_outputs("as reset is asserted");

    // Keep scrambling unit 1 and clocking unit 2 in reset
    repeat (10) begin
      clk[1] = ~clk[1];
      write[1] = 1'($random(seed));
      code[1] = 6'($random(seed));
      #(PERIOD / 2);
    end
    count_outputs("in reset");

    // Release with the strobe low and the data unknown
    for (int unit = 0; unit < UNITS; unit++) begin
      write[unit]    = 1'b0;
      code[unit]     = 6'bx;
      range_in[unit] = 1'bx;
    end
    clk[0] = 1'b0;
    #3;
    for (int unit = 0; unit < UNITS; unit++) rst_n[unit] = 1'b1;
    repeat (8) begin
      clk[0] = ~clk[0];
      clk[1] = ~clk[1];
      #(PERIOD / 2);
    end
    count_outputs("after release with no write");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
