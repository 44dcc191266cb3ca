// model smoke test

`timescale 1ns / 1fs

module model_smoke_tb;

  // The parameter file named by +nakedflash_params must hold these values.
  localparam real STEP = 2.0e-3;
  localparam real T0 = 0.3e-9;
  localparam real TAU = 0.1e-9;
  localparam real V1 = 0.1;
  localparam real CODE_DELAY = 0.2e-9;
  localparam real PERIOD = 5.0;
  localparam real VCM = 0.75;

  real vinp = VCM, vinn = VCM;
  real vrefp = 0.925, vrefn = 0.575;
  reg clk = 1'b0;
  reg [89:0] trim = 90'b0;
  wire [14:0] therm;
  wire [3:0] code;
  integer passed = 0, failed = 0;
  realtime rise, changed;

  nakedflash dut (
    .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn),
    .clk(clk), .trim(trim), .therm(therm), .code(code)
  );

  // vth0 holds the half step
  function real threshold(input integer n, input integer c);
    threshold = (2 * n - 14) / 14.0 * 0.35 + STEP / 2 + STEP * c;
  endfunction

  task set_input(input real level);
    begin
      vinp = VCM + level / 2;
      vinn = VCM - level / 2;
    end
  endtask

  task set_trim(input integer n, input integer c);
    begin
      trim[6*n +: 6] = c;
    end
  endtask

  // one cycle: rising edge, falling edge, then the code settles
  task cycle;
    begin
      #1.0 clk = 1'b1;
      rise = $realtime;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2 - 1.0);
    end
  endtask

  task check(input bit ok, input string what);
    begin
      if (ok) passed = passed + 1;
      else begin
        failed = failed + 1;
        $display("FAIL %s: therm %b code %0d at %0t", what, therm, code, $realtime);
      end
    end
  endtask

  always @(therm[7]) changed = $realtime;

  initial begin : run
    integer k;
    reg [14:0] expected;

    // the code at every code centre
    $display("model smoke: code centres");
    for (k = 0; k < 16; k = k + 1) begin
      set_input(-0.375 + 0.05 * k);
      cycle;
      expected = (15'b1 << k) - 1;
      check(therm === expected && code === k, $sformatf("centre %0d", k));
    end

    // a threshold crossing each way
    $display("model smoke: threshold of slice 7");
    set_input(threshold(7, 0) + 0.5e-3);
    cycle;
    check(therm[7] === 1'b1, "0.5 mV above slice 7");
    set_input(threshold(7, 0) - 0.5e-3);
    cycle;
    check(therm[7] === 1'b0, "0.5 mV below slice 7");

    // trim code moves the threshold by step c
    $display("model smoke: trim code +5 on slice 7");
    set_trim(7, 5);
    set_input(threshold(7, 5) - 0.2e-3);
    cycle;
    check(therm[7] === 1'b0, "0.2 mV below slice 7 at code +5");
    set_input(threshold(7, 5) + 0.2e-3);
    cycle;
    check(therm[7] === 1'b1, "0.2 mV above slice 7 at code +5");
    set_trim(7, -32);
    set_input(threshold(7, -32) + 0.2e-3);
    cycle;
    check(therm[7] === 1'b1, "0.2 mV above slice 7 at code -32");
    set_trim(7, 0);

    // late decision at 1 uV, t0 + tau ln(v1 / 1 uV) after the edge
    $display("model smoke: late decisions near slice 7");
    set_input(-0.025);
    cycle;
    set_input(threshold(7, 0) + 1.0e-6);
    cycle;
    check(therm[7] === 1'b1 && code === 8, "1 uV above slice 7");
    check(changed - rise > (T0 + TAU * $ln(V1 / 1.0e-6)) * 1.0e9 - 0.01
          && changed - rise < (T0 + TAU * $ln(V1 / 1.0e-6)) * 1.0e9 + 0.01,
          $sformatf("decision 1 uV above slice 7 after %.3f ns", changed - rise));

    // too late to decide, so the old line is registered
    set_input(-0.025);
    cycle;
    set_input(threshold(7, 0) + 1.0e-12);
    cycle;
    check(therm[7] === 1'b0 && code === 7, "1 pV above slice 7 after a low line");
    set_input(0.025);
    cycle;
    set_input(threshold(7, 0) - 1.0e-12);
    cycle;
    check(therm[7] === 1'b1 && code === 8, "1 pV below slice 7 after a high line");

    // A bubble at line 5 under a high line 6 leaves both lines voted to their neighbours, so the code is 6.
    $display("model smoke: bubble at line 5");
    set_trim(5, 31);
    set_input(-0.045);
    cycle;
    check(therm[7:4] === 4'b0101 && code === 6, "bubble at line 5");
    set_trim(5, 0);

    // code valid code_delay after the falling edge
    $display("model smoke: code timing");
    set_input(-0.375);
    cycle;
    set_input(0.375);
    #1.0 clk = 1'b1;
    #(PERIOD / 2) clk = 1'b0;
    #(CODE_DELAY * 1.0e9 - 0.01);
    check(code === 0, "code held until code_delay");
    #0.02;
    check(code === 15, "code valid after code_delay");
    #(PERIOD / 2);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0)
      $fatal(1, "model smoke test failed");
    $finish;
  end

endmodule
