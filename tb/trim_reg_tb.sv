// Trim register testbench

`timescale 1ns / 1ps

module trim_reg_tb;

  localparam real PERIOD = 20.0;
  localparam int OPERATIONS = 5000;
  localparam int SHOWN = 10;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       write;
  logic [5:0] code;
  logic       range_in;
  wire  [5:0] trim;
  wire        range_out;

  trim_reg dut (
      .clk(clk),
      .rst_n(rst_n),
      .write(write),
      .code(code),
      .range_in(range_in),
      .trim(trim),
      .range_out(range_out)
  );

  always #(PERIOD / 2) clk = ~clk;

  // Reference model state
  logic [5:0] expected_trim;
  logic       expected_range;

  integer seed = 7411;
  int failures = 0;
  int checks = 0;
  int writes = 0;
  int ignored = 0;
  int resets = 0;
  int writes_in_reset = 0;

  function automatic int random_below(int limit);
    return $unsigned($random(seed)) % limit;
  endfunction

  task automatic check(input string where);
    checks++;
    if (trim !== expected_trim || range_out !== expected_range) begin
      failures++;
      if (failures <= SHOWN)
        $display("trim_reg_tb: mismatch %s at %0t: trim %b range %b, expected %b %b", where,
                 $time, trim, range_out, expected_trim, expected_range);
    end
  endtask

  task automatic drive_random(input logic strobe);
    write    = strobe;
    code     = 6'(random_below(64));
    range_in = 1'(random_below(2));
  endtask

  // Model one rising edge out of reset
  task automatic clock_edge(input string where);
    @(posedge clk);
    if (write) begin
      expected_trim  = code;
      expected_range = range_in;
      writes++;
    end else begin
      ignored++;
    end
    #1 check(where);
  endtask

  task automatic write_cycle;
    drive_random(1'b1);
    clock_edge("write");
  endtask

  // Change code and range with the strobe low, twice in the cycle
  task automatic ignored_cycle;
    drive_random(1'b0);
    #(PERIOD / 4) drive_random(1'b0);
    clock_edge("strobe low");
  endtask

  task automatic idle_cycles;
    write = 1'b0;
    repeat (1 + random_below(4)) clock_edge("idle");
  endtask

  // Assert reset away from the clock edge, before or after it
  task automatic reset_mid_run;
    int assert_ns;
    int release_ns;
    drive_random(1'(random_below(2)));
    assert_ns = random_below(2) ? 1 + random_below(8) : 12 + random_below(7);
    if (assert_ns > 10) begin
      clock_edge("before reset");
      #(assert_ns - 11);
    end else begin
      #(assert_ns);
    end
    rst_n = 1'b0;
    resets++;
    expected_trim  = '0;
    expected_range = 1'b0;
    #0.5 check("reset asserted");

    // Hold reset through strobes that must be ignored
    repeat (1 + random_below(3)) begin
      @(negedge clk);
      drive_random(1'(random_below(2)));
      if (write) writes_in_reset++;
      @(posedge clk);
      #1 check("in reset");
    end

    // Release before the next edge, with or without a write
    @(negedge clk);
    drive_random(1'(random_below(2)));
    release_ns = 1 + random_below(8);
    #(release_ns) rst_n = 1'b1;
    clock_edge("after release");
  endtask

  initial begin
    int choice;
    $display("trim_reg_tb: %0d operations, seed %0d", OPERATIONS, seed);

    rst_n          = 1'b0;
    write          = 1'b0;
    code           = '0;
    range_in       = 1'b0;
    expected_trim  = '0;
    expected_range = 1'b0;
    repeat (2) @(negedge clk);
    check("initial reset");
    rst_n = 1'b1;

    for (int operation = 0; operation < OPERATIONS; operation++) begin
      @(negedge clk);
      choice = random_below(100);
      if (choice < 45) write_cycle();
      else if (choice < 70) ignored_cycle();
      else if (choice < 94) idle_cycles();
      else reset_mid_run();
    end

    // Count a sequence that never ran as a failure
    if (writes == 0 || ignored == 0 || resets == 0 || writes_in_reset == 0) begin
      failures++;
      $display("trim_reg_tb: a sequence did not run");
    end

    $display("trim_reg_tb: %0d checks, %0d writes, %0d ignored cycles, %0d resets", checks,
             writes, ignored, resets);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
