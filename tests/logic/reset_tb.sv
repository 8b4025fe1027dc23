// Reset testbench

`timescale 1ns / 1ps

module reset_tb;

  localparam real HALF_PERIOD = 416.667;
  localparam int  HELD_CYCLES = 3;
  localparam int  RELEASED_CYCLES = 40;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b0;
  logic       comp_p = 1'b0;
  logic       comp_n = 1'b1;
  logic       sample;
  logic       strobe_en;
  logic       valid;
  logic       sleep;
  logic       busy;
  logic [7:0] pa, pb, na, nb;
  logic [7:0] data;
  logic [7:0] pattern = 8'h5b;

  int unknowns = 0;

  sar_control dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (start),
    .comp_p    (comp_p),
    .comp_n    (comp_n),
    .sample    (sample),
    .strobe_en (strobe_en),
    .pa        (pa),
    .pb        (pb),
    .na        (na),
    .nb        (nb),
    .data      (data),
    .valid     (valid),
    .sleep     (sleep),
    .busy      (busy)
  );

  // Run the clock at 1.2 MHz
  always #(HALF_PERIOD) clk = ~clk;

  // Drive complementary decisions from a shift register
  always @(negedge clk) begin
    #40;
    pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
    comp_p = pattern[0];
    comp_n = ~pattern[0];
  end

  // Raise start after the release and drop it for the last conversions
  initial begin
    wait (rst_n === 1'b0);
    wait (rst_n === 1'b1);
    repeat (3) @(negedge clk);
    start = 1'b1;
    repeat (2 * 12) @(negedge clk);
    start = 1'b0;
  end

  // Count the unknown output bits
  task automatic count_unknowns(input string when_taken);
    logic [44:0] outputs;
    int          found;
    outputs = {sleep, busy, sample, strobe_en, valid, data, pa, pb, na, nb};
    found = 0;
    for (int index = 0; index < 45; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz)
        found++;
    if (found > 0)
      $display("  %0d unknown output bits %s: %b", found, when_taken, outputs);
    unknowns += found;
  endtask

  initial begin
    $display("logic: reset test");

    // Run with no initialisation
    repeat (2) @(posedge clk);
    #100;

    // Assert reset and sample after it has acted
    $display("  reset asserted at %0.1f ns", $realtime);
    rst_n = 1'b0;
    #1;
    count_unknowns("1 ns after reset");
    repeat (HELD_CYCLES) begin
      @(posedge clk);
      #1;
      count_unknowns("in reset, high phase");
      @(negedge clk);
      #1;
      count_unknowns("in reset, low phase");
    end

    // Release and run two conversions back to back, then sleep
    #200;
    rst_n = 1'b1;
    $display("  reset released at %0.1f ns", $realtime);
    repeat (RELEASED_CYCLES) begin
      @(posedge clk);
      #1;
      count_unknowns("after release, high phase");
      @(negedge clk);
      #1;
      count_unknowns("after release, low phase");
    end

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
