// nakedflash real-number model

`timescale 1ns / 1fs

module nakedflash (
  input  real        vinp,
  input  real        vinn,
  input  real        vrefp,
  input  real        vrefn,
  input  wire        clk,
  input  wire [89:0] trim,
  output wire [14:0] therm,
  output wire [3:0]  code
);

  localparam integer SLICES = 15;
  localparam real NS = 1.0e9;

  // parameters
  real vth0 [0:SLICES-1];
  real step [0:SLICES-1];
  real t0, tau, v1, code_delay;
  real noise_uv;
  integer seed;
  reg loaded = 1'b0;

  // decision state
  real overdrive [0:SLICES-1];
  reg  unknown_trim [0:SLICES-1];
  reg  [14:0] line = 15'b0;
  event evaluate;

  // encoder state
  wire [14:0] fixed;
  wire [3:0]  gray_d;
  reg  [3:0]  gray_q = 4'b0;
  reg  [3:0]  binary = 4'b0;

  assign therm = line;
  assign code = binary;

  // read the parameter file
  initial begin : load
    string path, text, key, first, second, extra;
    integer fd, count, n, at, number;
    integer have_vth0 [0:SLICES-1];
    integer have_step [0:SLICES-1];
    integer have_t0, have_tau, have_v1, have_code_delay;
    real value;

    have_t0 = 0;
    have_tau = 0;
    have_v1 = 0;
    have_code_delay = 0;
    for (n = 0; n < SLICES; n = n + 1) begin
      have_vth0[n] = 0;
      have_step[n] = 0;
    end

    if (!$value$plusargs("nakedflash_params=%s", path))
      $fatal(1, "nakedflash: no +nakedflash_params=PATH given");
    if (!$value$plusargs("nakedflash_noise_uv=%g", noise_uv))
      noise_uv = 0.0;
    if (!$value$plusargs("nakedflash_seed=%d", seed))
      seed = 1;
    if (noise_uv < 0.0)
      $fatal(1, "nakedflash: negative noise %g uV", noise_uv);

    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "nakedflash: cannot open %s", path);
    number = 0;
    while ($fgets(text, fd)) begin
      number = number + 1;

      // drop the comment
      for (at = 0; at < text.len(); at = at + 1)
        if (text[at] == "#") begin
          if (at == 0) text = "";
          else text = text.substr(0, at - 1);
          break;
        end

      count = $sscanf(text, "%s %s %s %s", key, first, second, extra);
      if (count <= 0)
        continue;

      if (key == "vth0" || key == "step") begin
        if (count != 3)
          $fatal(1, "nakedflash: %s line %0d: expected '%s N VOLTS'", path, number, key);
        if ($sscanf(first, "%d%s", n, extra) != 1 || n < 0 || n >= SLICES)
          $fatal(1, "nakedflash: %s line %0d: bad slice index '%s'", path, number, first);
        if ($sscanf(second, "%g%s", value, extra) != 1)
          $fatal(1, "nakedflash: %s line %0d: bad value '%s'", path, number, second);
        if (key == "vth0") begin
          if (have_vth0[n]) $fatal(1, "nakedflash: %s line %0d: vth0 %0d given twice", path, number, n);
          vth0[n] = value;
          have_vth0[n] = 1;
        end else begin
          if (have_step[n]) $fatal(1, "nakedflash: %s line %0d: step %0d given twice", path, number, n);
          step[n] = value;
          have_step[n] = 1;
        end
      end else if (key == "t0" || key == "tau" || key == "v1" || key == "code_delay") begin
        if (count != 2)
          $fatal(1, "nakedflash: %s line %0d: expected '%s VALUE'", path, number, key);
        if ($sscanf(first, "%g%s", value, extra) != 1)
          $fatal(1, "nakedflash: %s line %0d: bad value '%s'", path, number, first);
        if (key == "t0") begin
          if (have_t0) $fatal(1, "nakedflash: %s line %0d: t0 given twice", path, number);
          t0 = value;
          have_t0 = 1;
        end else if (key == "tau") begin
          if (have_tau) $fatal(1, "nakedflash: %s line %0d: tau given twice", path, number);
          tau = value;
          have_tau = 1;
        end else if (key == "v1") begin
          if (have_v1) $fatal(1, "nakedflash: %s line %0d: v1 given twice", path, number);
          v1 = value;
          have_v1 = 1;
        end else begin
          if (have_code_delay) $fatal(1, "nakedflash: %s line %0d: code_delay given twice", path, number);
          code_delay = value;
          have_code_delay = 1;
        end
      end else
        $fatal(1, "nakedflash: %s line %0d: unknown entry '%s'", path, number, key);
    end
    $fclose(fd);

    // require every entry
    for (n = 0; n < SLICES; n = n + 1) begin
      if (!have_vth0[n]) $fatal(1, "nakedflash: %s has no vth0 %0d", path, n);
      if (!have_step[n]) $fatal(1, "nakedflash: %s has no step %0d", path, n);
    end
    if (!have_t0) $fatal(1, "nakedflash: %s has no t0", path);
    if (!have_tau) $fatal(1, "nakedflash: %s has no tau", path);
    if (!have_v1) $fatal(1, "nakedflash: %s has no v1", path);
    if (!have_code_delay) $fatal(1, "nakedflash: %s has no code_delay", path);
    if (!(tau > 0.0)) $fatal(1, "nakedflash: %s: tau must be positive, got %g", path, tau);
    if (!(v1 > 0.0)) $fatal(1, "nakedflash: %s: v1 must be positive, got %g", path, v1);
    if (code_delay < 0.0) $fatal(1, "nakedflash: %s: code_delay must not be negative, got %g", path, code_delay);
    loaded = 1'b1;
  end

  // sample the threshold line
  always @(posedge clk) begin : sample
    integer n;
    reg signed [5:0] c;
    real noise;

    // A clock that starts at x gives an edge at time 0, which may come before the file is read, so it is ignored.
    if (!loaded) disable sample;

    for (n = 0; n < SLICES; n = n + 1) begin
      c = trim[6*n +: 6];
      unknown_trim[n] = ^c === 1'bx;
      overdrive[n] = (vinp - vinn) - (vth0[n] + step[n] * c);
      if (noise_uv > 0.0) begin
        // $dist_normal works in integers, so the draw is in nanovolts
        noise = $dist_normal(seed, 0, $rtoi(noise_uv * 1.0e3 + 0.5)) * 1.0e-9;
        overdrive[n] = overdrive[n] + noise;
      end
    end
    -> evaluate;
  end

  // decide each slice after its delay
  genvar g;
  generate
    for (g = 0; g < SLICES; g = g + 1) begin : slice
      always @(evaluate) begin : decide
        real size, late;

        if (unknown_trim[g])
          line[g] = 1'bx;
        else if (overdrive[g] != 0.0) begin
          // v1 is the largest fitted overdrive, so the delay is held at t0 above it.
          size = overdrive[g] < 0.0 ? -overdrive[g] : overdrive[g];
          late = size < v1 ? t0 + tau * $ln(v1 / size) : t0;
          if (late < 0.0)
            late = 0.0;

          // A decision still pending at the falling edge is dropped, and the line keeps its last value as the SR latch does.
          fork : wait_or_reset
            begin
              #(late * NS);
              line[g] = overdrive[g] > 0.0;
              disable wait_or_reset;
            end
            begin
              @(negedge clk);
              disable wait_or_reset;
            end
          join
        end
      end
    end
  endgenerate

  // vote each line with its two neighbours
  generate
    for (g = 0; g < SLICES; g = g + 1) begin : vote
      wire below = (g == 0) ? 1'b1 : line[(g == 0) ? 0 : g - 1];
      wire above = (g == SLICES - 1) ? 1'b0 : line[(g == SLICES - 1) ? g : g + 1];
      assign fixed[g] = (below & line[g]) | (line[g] & above) | (below & above);
    end
  endgenerate

  // encode the voted line to Gray code
  assign gray_d[3] = fixed[7];
  assign gray_d[2] = fixed[3] & ~fixed[11];
  assign gray_d[1] = (fixed[1] & ~fixed[5]) | (fixed[9] & ~fixed[13]);
  assign gray_d[0] = (fixed[0] & ~fixed[2]) | (fixed[4] & ~fixed[6]) | (fixed[8] & ~fixed[10]) | (fixed[12] & ~fixed[14]);

  // register the Gray word on clk_reg, then decode binary
  always @(negedge clk) begin : register
    if (!loaded) disable register;
    gray_q = gray_d;
    binary <= #(code_delay * NS) {gray_q[3], ^gray_q[3:2], ^gray_q[3:1], ^gray_q[3:0]};
  end

endmodule
