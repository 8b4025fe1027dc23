// SAR control

module sar_control (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       comp_p,
  input  logic       comp_n,
  output logic       sample,
  output logic       strobe_en,
  output logic [7:0] pa,
  output logic [7:0] pb,
  output logic [7:0] na,
  output logic [7:0] nb,
  output logic [7:0] data,
  output logic       valid,
  output logic       sleep,
  output logic       busy
);

  localparam logic [3:0] LAST_CYCLE = 4'd11;

  logic [3:0] cycle;
  logic       decision;
  logic       begin_conversion;
  logic       stop;
  logic [2:0] step;
  logic [7:0] code;

  // Read the comparator latch
  // Equal comp_p and comp_n (an unresolved or invalid latch state) count as d = 0.
  assign decision = comp_p & ~comp_n;

  // Take start and stop
  // A conversion begins on an edge that sees start high in cycle 11 or asleep, so a
  // start held high runs back to back. Start low on the edge that raises valid, or on
  // the next one, raises sleep on that edge. A start that comes and goes within
  // cycles 0 to 9 is ignored.
  assign begin_conversion = start && (cycle == LAST_CYCLE);
  assign stop = !start && (cycle >= 4'd10);

  // Count cycles
  // The count rests at cycle 11 while asleep, so reset leaves it ready for a start.
  // A stopped clock while asleep holds every output, and the next start converts normally.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      cycle <= LAST_CYCLE;
    else if (cycle == LAST_CYCLE)
      cycle <= start ? 4'd0 : LAST_CYCLE;
    else
      cycle <= cycle + 4'd1;

  // Sleep and busy
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      sleep <= 1'b1;
      busy  <= 1'b0;
    end else begin
      sleep <= stop;
      busy  <= begin_conversion || (cycle <= 4'd9);
    end

  // Sample in cycles 0 and 1
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      sample <= 1'b0;
    else
      sample <= begin_conversion || (cycle == 4'd0);

  // Enable the strobe in cycles 2 to 10
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      strobe_en <= 1'b0;
    else
      strobe_en <= (cycle >= 4'd1) && (cycle <= 4'd9);

  // Move one step per cycle
  // Cycle 2 moves step 1 (bit 0) and cycle 9 moves step 8 (bit 7). The plates return
  // to rest on the edge that raises valid, in every conversion, while the switches are
  // off, so each top plate goes back to its own sample inside the rails. A reset at
  // any time then finds the plates at rest or moves them with the switches off, and a
  // conversion after sleep starts from the same state as one back to back.
  assign step = 3'(cycle - 4'd2);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pa <= 8'h00;
      pb <= 8'hff;
      na <= 8'h00;
      nb <= 8'hff;
    end else if (cycle >= 4'd10) begin
      pa <= 8'h00;
      pb <= 8'hff;
      na <= 8'h00;
      nb <= 8'hff;
    end else if (cycle >= 4'd2 && cycle <= 4'd9) begin
      pa[step] <= decision;
      nb[step] <= ~decision;
      pb[step] <= decision;
      na[step] <= ~decision;
    end

  // Decode the decisions
  // pa holds d1 to d8 until the plates are cleared. The weights add up to
  // exactly 255, so overrange inputs saturate without a wrap.
  assign code = (pa[0] ? 8'd128 : 8'd0) + (pa[1] ? 8'd56 : 8'd0)
              + (pa[2] ? 8'd32 : 8'd0)  + (pa[3] ? 8'd16 : 8'd0)
              + (pa[4] ? 8'd8 : 8'd0)   + (pa[5] ? 8'd8 : 8'd0)
              + (pa[6] ? 8'd4 : 8'd0)   + (pa[7] ? 8'd2 : 8'd0)
              + {7'd0, decision};

  // Register the code
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      data  <= 8'h00;
      valid <= 1'b0;
    end else begin
      if (cycle == 4'd10)
        data <= code;
      valid <= (cycle == 4'd10);
    end

endmodule
