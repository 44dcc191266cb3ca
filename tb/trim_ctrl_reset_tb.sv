// trim controller reset test

`timescale 1ns / 1ps

module trim_ctrl_reset_tb;

  localparam real PERIOD = 5.0;
  localparam integer OUTPUT_BITS = 90 + 1 + 1 + 15;

  logic        clk = 1'b0;
  logic        clock_on = 1'b1;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [3:0]  slice = 4'd0;
  logic [14:0] therm = 15'b0;

  wire [89:0] trim;
  wire        busy;
  wire        done;
  wire [14:0] out_of_range;

  integer unknown = 0;
  integer wrong = 0;
  integer checks = 0;

  trim_ctrl dut (
    .clk(clk), .rst_n(rst_n), .start(start), .slice(slice), .therm(therm),
    .trim(trim), .busy(busy), .done(done), .out_of_range(out_of_range)
  );

  always #(PERIOD / 2.0) if (clock_on) clk = ~clk;

  // count unknown output bits and wrong reset values
  task automatic check(input string when);
    logic [OUTPUT_BITS-1:0] outputs;
    integer index, count;

    outputs = {trim, busy, done, out_of_range};
    count = 0;
    for (index = 0; index < OUTPUT_BITS; index = index + 1)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
        count = count + 1;
    unknown = unknown + count;
    checks = checks + 1;
    if (count != 0)
      $display("FAIL %s: %0d output bits unknown, trim %h busy %b done %b flags %b",
               when, count, trim, busy, done, out_of_range);
    else if (trim !== 90'b0 || busy !== 1'b0 || done !== 1'b0 || out_of_range !== 15'b0) begin
      wrong = wrong + 1;
      $display("FAIL %s: trim %h busy %b done %b flags %b, expected all zero",
               when, trim, busy, done, out_of_range);
    end else
      $display("%s: every output known and at its reset value", when);
  endtask

  // random decisions for a search in progress
  always @(posedge clk) #1.0 therm = $urandom;

  initial begin
    // power up under reset with every input driven
    $display("reset with inputs driven");
    repeat (4) @(negedge clk);
    check("in reset from power-up");
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check("after release from power-up");

    // reset in the middle of a search
    $display("reset during a search");
    slice = 4'd9;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (40) @(negedge clk);
    if (busy !== 1'b1)
      $fatal(1, "the search did not start, so this case checks nothing");
    #0.7 rst_n = 1'b0;
    #0.1 check("asynchronously, between edges");
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check("after release from a search");

    // reset with the clock stopped
    $display("reset with the clock stopped");
    slice = 4'd3;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (20) @(negedge clk);
    clock_on = 1'b0;
    #10 rst_n = 1'b0;
    #10 check("with the clock stopped");
    rst_n = 1'b1;
    clock_on = 1'b1;
    repeat (3) @(negedge clk);
    check("after the clock restarts");

    // inputs unknown while reset is held, driven before release
    $display("reset with inputs unknown");
    rst_n = 1'b0;
    start = 1'bx;
    slice = 4'bx;
    force therm = 15'bx;
    repeat (4) @(negedge clk);
    check("in reset with inputs unknown");
    start = 1'b0;
    slice = 4'd0;
    release therm;
    @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    check("after release with inputs driven again");

    $display("summary checks %0d", checks);
    $display("summary wrong_values %0d", wrong);
    $display("summary unknown_outputs %0d", unknown);
    $finish(0);
  end

endmodule
