// trim search controller

module trim_ctrl #(
  parameter int SETTLE = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [3:0]  slice,
  input  logic [14:0] therm,
  output logic [89:0] trim,
  output logic        busy,
  output logic        done,
  output logic [14:0] out_of_range
);

  localparam int SLICES = 15;
  localparam int VOTES = 7;
  localparam int LAST = SETTLE + VOTES;
  localparam int COUNT_BITS = $clog2(LAST + 1);

  // The edge that puts a code on the pins still decides on the old one, so
  // the first counted decision must come at least one edge later.
  if (SETTLE < 1) begin : g_settle_check
    $error("trim_ctrl: SETTLE must be at least 1 cycle");
  end

  logic [SLICES-1:0][5:0] word;
  logic [SLICES-1:0]      sampled;
  logic                   vote;
  logic [3:0]             target;
  logic [5:0]             mask;
  logic [COUNT_BITS-1:0]  count;
  logic [2:0]             votes;
  logic                   counting;
  logic                   deciding;
  logic                   keep;

  // drive the pins in two's complement
  for (genvar n = 0; n < SLICES; n++) begin : g_pins
    assign trim[6*n +: 6] = {~word[n][5], word[n][4:0]};
  end

  // Sample every line on the falling edge. therm is valid 1.5 ns after the
  // rising edge and holds until after the next one, so this edge leaves
  // margin on both sides.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      sampled <= '0;
    else
      sampled <= therm;
  end

  // Select the line on the next rising edge, so that the vote logic sees
  // only full-cycle paths. Each decision reaches the count two edges after
  // the one that made it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      vote <= 1'b0;
    else
      vote <= sampled[target];
  end

  // majority of seven
  assign counting = busy && count > SETTLE[COUNT_BITS-1:0];
  assign deciding = busy && count == LAST[COUNT_BITS-1:0];
  assign keep = (votes + {2'b00, vote}) >= 3'd4;

  // sequence the bits
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      target <= '0;
      mask   <= '0;
      count  <= '0;
      votes  <= '0;
      busy   <= 1'b0;
      done   <= 1'b0;
    end else if (!busy) begin
      // A start while idle with an index above 14 is ignored.
      if (start && slice < SLICES) begin
        target <= slice;
        mask   <= 6'b100000;
        count  <= '0;
        votes  <= '0;
        busy   <= 1'b1;
        done   <= 1'b0;
      end
    end else if (!deciding) begin
      if (counting)
        votes <= votes + {2'b00, vote};
      count <= count + 1'b1;
    end else if (!mask[0]) begin
      mask  <= mask >> 1;
      count <= '0;
      votes <= '0;
    end else begin
      busy <= 1'b0;
      done <= 1'b1;
    end
  end

  // codes and flags, each slice from its own register
  for (genvar n = 0; n < SLICES; n++) begin : g_slice
    logic [5:0] kept;
    assign kept = keep ? word[n] : word[n] & ~mask;

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        word[n]         <= 6'b100000;
        out_of_range[n] <= 1'b0;
      end else if (!busy && start && slice == n) begin
        word[n]         <= 6'b100000;
        out_of_range[n] <= 1'b0;
      end else if (deciding && target == n) begin
        // keep or drop the bit, and put the next one on trial
        word[n] <= kept | (mask >> 1);
        if (mask[0])
          out_of_range[n] <= (kept == 6'b111111 && keep) || (kept == 6'b000000 && !keep);
      end
    end
  end

endmodule
