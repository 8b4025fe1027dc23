// Model DC testbench

`timescale 1ns / 1ps

module dc_tb;

  localparam real HALF_PERIOD = 416.667;
  localparam int  CYCLES = 12;
  localparam int  INPUT_CYCLE = 6;
  localparam real VREF = 1.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b1;
  logic       valid;
  logic       busy;
  logic [7:0] data;
  real        vinp = VREF / 2.0;
  real        vinn = VREF / 2.0;

  string parameters;
  string inputs_path;
  string codes_path;
  real   inputs [$];
  int    codes [$];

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
  always #(HALF_PERIOD) clk = ~clk;

  // Collect the codes
  always @(negedge clk)
    if (valid === 1'b1) begin
      if ($isunknown(data))
        $fatal(1, "dc_tb: unknown code %b", data);
      codes.push_back(data);
    end

  // Read the inputs, one differential voltage a line
  task automatic read_inputs();
    int    file;
    int    line_number;
    string line;
    string text;
    string tail;
    real   value;
    file = $fopen(inputs_path, "r");
    if (file == 0)
      $fatal(1, "dc_tb: cannot open inputs %s", inputs_path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if ($sscanf(line, "%s", text) <= 0)
        continue;
      if ($sscanf(line, "%f %s", value, tail) != 1)
        $fatal(1, "dc_tb: %s line %0d is not one number", inputs_path, line_number);
      inputs.push_back(value);
    end
    $fclose(file);
    if (inputs.size() == 0)
      $fatal(1, "dc_tb: %s holds no input", inputs_path);
  endtask

  initial begin : run
    int file;
    int rising;
    int next;

    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "dc_tb: no +parameters=FILE");
    if (!$value$plusargs("inputs=%s", inputs_path))
      $fatal(1, "dc_tb: no +inputs=FILE");
    if (!$value$plusargs("codes=%s", codes_path))
      $fatal(1, "dc_tb: no +codes=FILE");
    read_inputs();
    converter.core.load(parameters);
    $display("dc_tb: %0d inputs from %s, LSB %.4f mV, full scale %.2f mV", inputs.size(), inputs_path,
             1.0e3 * converter.core.lsb_v, 1.0e3 * converter.core.full_scale_v);

    // Reset, released on a falling edge with the first input
    // The plates hold mid-level through reset, so the first conversion starts from
    // the same plate state as one that follows a conversion.
    #10;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;
    vinp = VREF / 2.0 + inputs[0] / 2.0;
    vinn = VREF / 2.0 - inputs[0] / 2.0;

    // Set each further input in cycle 6 of the conversion before its own
    // start is held high, so rising edge r after the release starts cycle r - 1 of
    // the first conversion, and cycle 6 of conversion m starts at edge 12 (m - 1) + 7.
    next = 1;
    for (rising = 1; rising <= CYCLES * inputs.size() + 2; rising++) begin
      @(posedge clk);
      if (rising % CYCLES == INPUT_CYCLE + 1 && next < inputs.size()) begin
        vinp = VREF / 2.0 + inputs[next] / 2.0;
        vinn = VREF / 2.0 - inputs[next] / 2.0;
        next++;
      end
    end
    @(negedge clk);

    if (codes.size() != inputs.size())
      $fatal(1, "dc_tb: %0d codes for %0d inputs", codes.size(), inputs.size());
    file = $fopen(codes_path, "w");
    if (file == 0)
      $fatal(1, "dc_tb: cannot write %s", codes_path);
    foreach (inputs[index])
      $fdisplay(file, "%.9g %0d", inputs[index], codes[index]);
    $fclose(file);
    $display("dc_tb: %0d codes written to %s", codes.size(), codes_path);
    $finish;
  end

endmodule
