// SAR control

module sar_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       comp_p,
  input  logic       comp_n,
  output logic       sample,
  output logic       strobe_en,
  output logic [7:0] pa,
  output logic [7:0] pb,
  output logic [7:0] na,
  output logic [7:0] nb,
  output logic [7:0] data,
  output logic       valid
);

  localparam logic [3:0] LAST_CYCLE = 4'd11;

  logic [3:0] cycle;
  logic       decision;
  logic       rest;
  logic       dummy;
  logic [2:0] step;
  logic [7:0] pa_q, pb_q, na_q, nb_q;
  logic [7:0] code;

  // Read the comparator latch
  // Equal comp_p and comp_n (an unresolved or invalid latch state) count as d = 0.
  assign decision = comp_p & ~comp_n;

  // Count cycles
  // Reset holds the count at the end of cycle 1, so the first edge after release
  // starts cycle 2 with the strobe enabled and the dummy conversion takes a fresh d1.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      cycle <= 4'd1;
    else if (cycle == LAST_CYCLE)
      cycle <= 4'd0;
    else
      cycle <= cycle + 4'd1;

  // Sample in cycles 0 and 1
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sample <= 1'b0;
    else
      sample <= (cycle == LAST_CYCLE) || (cycle == 4'd0);

  // Enable the strobe in cycles 2 to 10
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      strobe_en <= 1'b0;
    else
      strobe_en <= (cycle >= 4'd1) && (cycle <= 4'd9);

  // Flag the rest window
  // The plates return to rest on the falling edge of cycle 0, half a cycle after the
  // switches close. The flag forces the rest levels until the falling edge of cycle 1,
  // after the plate flops have been cleared, so each control changes on one edge only.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      rest <= 1'b0;
    else
      rest <= (cycle == 4'd0);

  // Move one step per cycle
  // Cycle 2 moves step 1 (bit 0) and cycle 9 moves step 8 (bit 7).
  assign step = 3'(cycle - 4'd2);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pa_q <= 8'h00;
      pb_q <= 8'hff;
      na_q <= 8'h00;
      nb_q <= 8'hff;
    end else if (cycle == 4'd0) begin
      pa_q <= 8'h00;
      pb_q <= 8'hff;
      na_q <= 8'h00;
      nb_q <= 8'hff;
    end else if (cycle >= 4'd2 && cycle <= 4'd9) begin
      pa_q[step] <= decision;
      nb_q[step] <= ~decision;
      pb_q[step] <= decision;
      na_q[step] <= ~decision;
    end

  // Gate the controls to rest
  assign pa = pa_q & ~{8{rest}};
  assign nb = nb_q | {8{rest}};
  assign pb = pb_q | {8{rest}};
  assign na = na_q & ~{8{rest}};

  // Decode the decisions
  // pa_q holds d1 to d8 until the plates are cleared in cycle 1. The weights add up
  // to exactly 255, so overrange inputs saturate without a wrap.
  assign code = (pa_q[0] ? 8'd128 : 8'd0) + (pa_q[1] ? 8'd56 : 8'd0)
              + (pa_q[2] ? 8'd32 : 8'd0)  + (pa_q[3] ? 8'd16 : 8'd0)
              + (pa_q[4] ? 8'd8 : 8'd0)   + (pa_q[5] ? 8'd8 : 8'd0)
              + (pa_q[6] ? 8'd4 : 8'd0)   + (pa_q[7] ? 8'd2 : 8'd0)
              + {7'd0, decision};

  // Register the code
  // The first conversion after reset only brings the top plates to mid-level, so
  // its code is dropped and valid stays low.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data  <= 8'h00;
      valid <= 1'b0;
      dummy <= 1'b1;
    end else if (cycle == 4'd10) begin
      if (!dummy)
        data <= code;
      valid <= ~dummy;
      dummy <= 1'b0;
    end else begin
      valid <= 1'b0;
    end

endmodule
