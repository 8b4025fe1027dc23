// Model SNDR testbench

`timescale 1ns / 1ps

module sndr_tb;

  localparam real CONVERSION_NS = 10000.0;
  localparam int  CYCLES = 12;
  localparam real VREF = 1.0;
  localparam real BACKOFF_DB = -0.5;
  localparam real TWO_PI = 6.283185307179586;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b1;
  logic       valid;
  logic       busy;
  logic [7:0] data;
  real        vinp = VREF / 2.0;
  real        vinn = VREF / 2.0;

  string parameters;
  string codes_path;
  int    draws;
  int    first = 1;
  int    samples = 4096;
  int    sine_cycles = 2007;
  int    codes_file;

  model_converter converter (
    .clk   (clk),
    .rst_n (rst_n),
    .start (start),
    .vinp  (vinp),
    .vinn  (vinn),
    .data  (data),
    .valid (valid),
    .busy  (busy)
  );

  // Run the clock at 1.2 MHz
  // Three half periods of 416.667, 416.667 and 416.666 ns make a conversion
  // exactly 10 us, so the sine stays coherent over the record.
  always begin
    #416.667 clk = ~clk;
    #416.667 clk = ~clk;
    #416.666 clk = ~clk;
  end

  // Drive the sine at every rising clock edge
  // A phasor turned by one clock period per edge gives the sine at each edge
  // time. Its rounding drifts by less than 1e-10 over a record. Sample falls on
  // a rising edge, so the model's tracking lag sees the slope over the last period.
  real half_amplitude = 0.0;
  real turn_cos = 1.0;
  real turn_sin = 0.0;
  real phasor_cos = 1.0;
  real phasor_sin = 0.0;
  real turned = 0.0;

  always @(posedge clk) begin
    turned = phasor_cos * turn_cos - phasor_sin * turn_sin;
    phasor_sin = phasor_sin * turn_cos + phasor_cos * turn_sin;
    phasor_cos = turned;
    vinp = VREF / 2.0 + half_amplitude * phasor_sin;
    vinn = VREF / 2.0 - half_amplitude * phasor_sin;
  end

  // Collect the codes
  // data is written before valid on the same edge, so it is read on the rise of valid.
  bit collecting = 1'b0;
  int collected = 0;
  int draw = 0;

  always @(posedge valid)
    if (collecting) begin
      if ($isunknown(data))
        $fatal(1, "sndr_tb: draw %0d: unknown code %b", draw, data);
      $fdisplay(codes_file, "%0d %0d", draw, data);
      collected++;
    end

  initial begin
    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "sndr_tb: no +parameters=DIR");
    if (!$value$plusargs("draws=%d", draws) || draws < 1)
      $fatal(1, "sndr_tb: no +draws=N");
    void'($value$plusargs("first=%d", first));
    if (first < 1)
      $fatal(1, "sndr_tb: +first=%0d is not a draw", first);
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "sndr_tb: no +codes=FILE");
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("cycles=%d", sine_cycles));
    if (samples < 1 || sine_cycles < 1 || sine_cycles >= samples / 2)
      $fatal(1, "sndr_tb: %0d cycles in %0d samples is not a usable sine", sine_cycles, samples);
    codes_file = $fopen(codes_path, "w");
    if (codes_file == 0)
      $fatal(1, "sndr_tb: cannot write %s", codes_path);
    $display("sndr_tb: %0d draws of %0d samples, %0d cycles at %.2f kHz", draws, samples, sine_cycles,
             sine_cycles / (samples * CONVERSION_NS * 1.0e-6));
    turn_cos = $cos(TWO_PI * sine_cycles / (CYCLES * samples));
    turn_sin = $sin(TWO_PI * sine_cycles / (CYCLES * samples));

    for (draw = first; draw < first + draws; draw++) begin
      $display("sndr_tb: draw %0d of %0d to %0d", draw, first, first + draws - 1);
      $fflush();

      // Load the draw
      converter.core.load($sformatf("%s/draw_%03d.txt", parameters, draw));
      half_amplitude = 0.5 * $pow(10.0, BACKOFF_DB / 20.0) * converter.core.full_scale_v;

      // Reset, released on a falling edge
      @(negedge clk);
      rst_n = 1'b0;
      repeat (2) @(posedge clk);
      @(negedge clk);
      phasor_cos = 1.0;
      phasor_sin = 0.0;
      rst_n = 1'b1;

      // Run the record, back to back from the first edge after the release
      // The window ends two cycles after the last code and ten before the next,
      // so a missing or an extra valid changes the count.
      collected = 0;
      collecting = 1'b1;
      repeat (CYCLES * samples + 2) @(posedge clk);
      collecting = 1'b0;
      if (collected != samples)
        $fatal(1, "sndr_tb: draw %0d gave %0d codes, expected %0d", draw, collected, samples);
    end

    $fclose(codes_file);
    $display("sndr_tb: %0d codes written to %s", draws * samples, codes_path);
    $finish;
  end

endmodule
