// trim controller around the model

`timescale 1ns / 1fs

module trim_ctrl_tb;

  localparam integer SLICES = 15;
  localparam integer SETTLE = 8;
  localparam integer VOTES = 7;
  // the last decision of a bit reaches the count two edges after it is made
  localparam integer BIT_CYCLES = SETTLE + VOTES + 1;
  localparam integer SEARCH_CYCLES = 6 * BIT_CYCLES;
  localparam real    PERIOD = 5.0;
  localparam real    VREFP = 0.925;
  localparam real    VREFN = 0.575;
  localparam real    COMMON = 0.75;
  // A wrong majority needs four of seven decisions wrong, which beyond
  // 2.5 sigma has a probability below 1e-7, so 4 sigma leaves margin.
  localparam real    NOISE_REACH = 4.0;
  // Slice order of the searches, every index once with large jumps
  localparam integer ORDER_STRIDE = 7;
  localparam integer BUSY_TRIAL = 4;
  localparam integer MESSAGES = 4;

  real  vinp = COMMON;
  real  vinn = COMMON;
  real  vrefp = VREFP;
  real  vrefn = VREFN;
  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [3:0] slice = 4'd0;

  wire [89:0] trim;
  wire [14:0] therm;
  wire [3:0]  code;
  wire        busy;
  wire        done;
  wire [14:0] out_of_range;

  nakedflash model (
    .vinp(vinp), .vinn(vinn), .vrefp(vrefp), .vrefn(vrefn),
    .clk(clk), .trim(trim), .therm(therm), .code(code)
  );

  trim_ctrl #(.SETTLE(SETTLE)) dut (
    .clk(clk), .rst_n(rst_n), .start(start), .slice(slice), .therm(therm),
    .trim(trim), .busy(busy), .done(done), .out_of_range(out_of_range)
  );

  always #(PERIOD / 2.0) clk = ~clk;

  // parameters of the model, read from its own file
  real    vth0 [0:SLICES-1];
  real    step [0:SLICES-1];
  real    t0, tau, v1;
  real    noise_uv;
  real    dead_band;
  string  set_name;

  integer trials = 0;
  integer failures = 0;
  integer mixed_windows = 0;
  string  missed [$];

  // a trial's verdict
  integer trial_errors;
  string  trial_name;

  function automatic real ideal(input integer n);
    ideal = (2.0 * n - (SLICES - 1)) / (SLICES - 1) * (VREFP - VREFN);
  endfunction

  function automatic real threshold(input integer n, input integer u);
    threshold = vth0[n] + step[n] * (u - 32);
  endfunction

  function automatic [5:0] pins_of(input integer n);
    pins_of = trim[6*n +: 6];
  endfunction

  task automatic load_parameters;
    string path, text, key, first, second;
    integer fd, count, n, at;
    real value;

    if (!$value$plusargs("nakedflash_params=%s", path))
      $fatal(1, "trim_ctrl_tb: no +nakedflash_params=PATH given");
    if (!$value$plusargs("nakedflash_noise_uv=%g", noise_uv))
      noise_uv = 0.0;
    if (!$value$plusargs("ctrl_set=%s", set_name))
      $fatal(1, "trim_ctrl_tb: no +ctrl_set=NAME given");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "trim_ctrl_tb: cannot open %s", path);
    while ($fgets(text, fd)) begin
      for (at = 0; at < text.len(); at = at + 1)
        if (text[at] == "#") begin
          if (at == 0) text = "";
          else text = text.substr(0, at - 1);
          break;
        end
      count = $sscanf(text, "%s %s %s", key, first, second);
      if (count <= 0)
        continue;
      if (key == "vth0" || key == "step") begin
        void'($sscanf(first, "%d", n));
        void'($sscanf(second, "%g", value));
        if (key == "vth0") vth0[n] = value;
        else step[n] = value;
      end else begin
        void'($sscanf(first, "%g", value));
        if (key == "t0") t0 = value;
        else if (key == "tau") tau = value;
        else if (key == "v1") v1 = value;
      end
    end
    $fclose(fd);

    // smallest overdrive that still decides within the high phase
    dead_band = v1 * $exp(-(PERIOD / 2.0 * 1.0e-9 - t0) / tau);
  endtask

  task automatic begin_trial(input string name);
    trial_name = name;
    trial_errors = 0;
  endtask

  // report the first few errors of a trial
  task automatic miss(input string why);
    trial_errors = trial_errors + 1;
    if (trial_errors <= MESSAGES)
      $display("FAIL %s: %s", trial_name, why);
    else if (trial_errors == MESSAGES + 1)
      $display("FAIL %s: further errors of this trial not shown", trial_name);
  endtask

  task automatic end_trial;
    trials = trials + 1;
    if (trial_errors != 0) begin
      failures = failures + 1;
      missed.push_back(trial_name);
    end
  endtask

  // outputs after reset
  task automatic check_reset_state;
    begin_trial($sformatf("%s.reset_state", set_name));
    if (trim !== 90'b0)
      miss($sformatf("trim pins %h after reset, expected all zero", trim));
    if (busy !== 1'b0 || done !== 1'b0)
      miss($sformatf("busy %b done %b after reset", busy, done));
    if (out_of_range !== 15'b0)
      miss($sformatf("out_of_range %b after reset", out_of_range));
    end_trial();
  endtask

  // noise-free offset-binary search on the model's own thresholds
  task automatic best_code(input integer n, output integer u, output bit flag);
    integer bit_index;
    integer trial;
    bit above;
    u = 0;
    above = 1'b0;
    for (bit_index = 5; bit_index >= 0; bit_index = bit_index - 1) begin
      trial = u | (1 << bit_index);
      above = (vinp - vinn) - threshold(n, trial) > 0.0;
      if (above) u = trial;
    end
    flag = (u == 63 && above) || (u == 0 && !above);
  endtask

  // Codes that the search can reach when every decision within reach of
  // the threshold may go either way. Each kept trial lies below the input
  // plus the reach, and one above the final code was rejected, so it lies
  // above the input less the reach.
  function automatic bit reachable(input integer n, input integer u, input real reach);
    real level;
    level = vinp - vinn;
    reachable = (u == 0 || threshold(n, u) <= level + reach)
             && (u == 63 || threshold(n, u + 1) > level - reach);
  endfunction

  // one search with the reference vote check
  task automatic search(input integer n, input bit busy_start);
    logic [89:0] pins_before;
    logic [14:0] flags_before;
    integer other, bit_index, cycle, votes, u, trial, expected_u;
    bit keep, expected_flag;
    real reach;
    string verdict;

    pins_before = trim;
    flags_before = out_of_range;
    other = (n + 1) % SLICES;
    vinp = COMMON + ideal(n) / 2.0;
    vinn = COMMON - ideal(n) / 2.0;
    if (busy_start)
      begin_trial($sformatf("%s.slice%02d.busy_start", set_name, n));
    else
      begin_trial($sformatf("%s.slice%02d", set_name, n));

    // pulse start for one cycle
    @(negedge clk);
    slice = n[3:0];
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    if (busy !== 1'b1)
      miss("busy not raised after start");

    u = 0;
    keep = 1'b0;
    for (bit_index = 5; bit_index >= 0; bit_index = bit_index - 1) begin
      trial = u | (1 << bit_index);
      if (pins_of(n) !== (trial[5:0] ^ 6'b100000))
        miss($sformatf("bit %0d on trial: pins %b, expected %b", bit_index, pins_of(n), trial[5:0] ^ 6'b100000));
      votes = 0;
      for (cycle = 1; cycle <= BIT_CYCLES; cycle = cycle + 1) begin
        // another start in the middle of the bit, once held for two cycles
        if (busy_start && bit_index == 3 && (cycle == 3 || cycle == 4)) begin
          slice = other[3:0];
          start = 1'b1;
        end else if (busy_start && bit_index == 1 && cycle == 9) begin
          slice = other[3:0];
          start = 1'b1;
        end else
          start = 1'b0;
        @(negedge clk);

        // therm now holds the decision of the edge just passed
        if (therm[n] !== 1'b0 && therm[n] !== 1'b1)
          miss($sformatf("therm_%02d is %b", n, therm[n]));
        if (cycle >= SETTLE && cycle < SETTLE + VOTES)
          votes = votes + (therm[n] === 1'b1);
        if (cycle < BIT_CYCLES && pins_of(n) !== (trial[5:0] ^ 6'b100000))
          miss($sformatf("bit %0d: pins changed at cycle %0d", bit_index, cycle));
        if (cycle < BIT_CYCLES || bit_index != 0)
          if (busy !== 1'b1 || done !== 1'b0)
            miss($sformatf("bit %0d cycle %0d: busy %b done %b", bit_index, cycle, busy, done));
      end
      if (votes != 0 && votes != VOTES)
        mixed_windows = mixed_windows + 1;
      keep = votes >= 4;
      if (keep) u = trial;
    end
    start = 1'b0;

    // the search ends exactly after its last vote
    if (busy !== 1'b0 || done !== 1'b1)
      miss($sformatf("after %0d cycles busy %b done %b", SEARCH_CYCLES, busy, done));

    // the code the votes ask for, with its flag
    expected_flag = (u == 63 && keep) || (u == 0 && !keep);
    if (pins_of(n) !== (u[5:0] ^ 6'b100000))
      miss($sformatf("final pins %b, the votes give %b", pins_of(n), u[5:0] ^ 6'b100000));
    if (out_of_range[n] !== expected_flag)
      miss($sformatf("flag %b, the votes give %b", out_of_range[n], expected_flag));

    // the best code of the model, or one within the noise's reach
    best_code(n, expected_u, expected_flag);
    reach = NOISE_REACH * noise_uv * 1.0e-6 + dead_band;
    if (noise_uv == 0.0) begin
      if (u != expected_u || out_of_range[n] !== expected_flag)
        miss($sformatf("code %0d flag %b, best code %0d flag %b", u - 32, out_of_range[n], expected_u - 32, expected_flag));
    end else if (!reachable(n, u, reach))
      miss($sformatf("code %0d is beyond the noise's reach, best code %0d", u - 32, expected_u - 32));

    // every other slice keeps its code and flag
    for (other = 0; other < SLICES; other = other + 1)
      if (other != n && (trim[6*other +: 6] !== pins_before[6*other +: 6] || out_of_range[other] !== flags_before[other]))
        miss($sformatf("slice %0d changed during the search", other));

    if (trial_errors == 0)
      verdict = "passed";
    else
      verdict = "FAILED";
    $display("trial %s: offset %.2f mV, step %.2f mV, code %0d, best %0d, flag %b, residual %.3f mV, %s",
             trial_name, (vth0[n] - ideal(n) - step[n] / 2.0) * 1.0e3, step[n] * 1.0e3, u - 32,
             expected_u - 32, out_of_range[n], ((vinp - vinn) - threshold(n, u)) * 1.0e3, verdict);
    end_trial();
  endtask

  // a start with an index above 14 while idle
  task automatic bad_index;
    logic [89:0] pins_before;
    logic [14:0] flags_before;
    integer cycle;

    begin_trial($sformatf("%s.slice15_ignored", set_name));
    pins_before = trim;
    flags_before = out_of_range;
    @(negedge clk);
    slice = 4'd15;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    for (cycle = 0; cycle < BIT_CYCLES; cycle = cycle + 1) begin
      if (busy !== 1'b0)
        miss($sformatf("busy %b after a start with index 15", busy));
      @(negedge clk);
    end
    if (trim !== pins_before || out_of_range !== flags_before)
      miss("a start with index 15 changed the pins or flags");
    end_trial();
  endtask

  initial begin : run
    integer k, n;

    load_parameters();
    $display("set %s: noise %.1f uV rms, dead band %.3g V, %0d cycles a search",
             set_name, noise_uv, dead_band, SEARCH_CYCLES);

    // reset with every input driven
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    check_reset_state();

    // search every slice once
    for (k = 0; k < SLICES; k = k + 1) begin
      n = (k * ORDER_STRIDE) % SLICES;
      search(n, k == BUSY_TRIAL);
      if (k == 0)
        bad_index();
    end

    // every code held to the end
    repeat (BIT_CYCLES) @(negedge clk);

    $display("mixed vote windows: %0d", mixed_windows);
    foreach (missed[k])
      $display("summary missed %s", missed[k]);
    $display("summary trials %0d", trials);
    $display("summary failures %0d", failures);
    $finish(0);
  end

endmodule
