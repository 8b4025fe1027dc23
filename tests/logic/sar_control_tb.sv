// Conversion control testbench

`timescale 1ns / 1ps

module sar_control_tb;

  localparam real         HALF_PERIOD = 416.667;
  localparam real         LATCH_DELAY = 40.0;
  localparam real         VDDA = 1.2;
  localparam real         VREF = 1.0;
  localparam int          CYCLES = 12;
  localparam int          WATCHDOG_CYCLES = 40000;
  localparam real         STOP_NS = 100000.0;
  localparam int          MAX_REPORTS = 25;
  localparam logic [31:0] REST = {8'h00, 8'hff, 8'h00, 8'hff};

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       start = 1'b1;
  logic       clock_stopped = 1'b0;
  logic       comp_p = 1'b0;
  logic       comp_n = 1'b1;
  logic       sample;
  logic       strobe_en;
  logic       strobe;
  logic       enable_latched = 1'b0;
  logic       model_comp_p;
  logic       model_comp_n;
  real        vinp = VREF / 2.0;
  real        vinn = VREF / 2.0;
  string      parameters;
  logic       valid;
  logic       sleep;
  logic       busy;
  logic [7:0] pa, pb, na, nb;
  logic [7:0] data;

  int failures = 0;
  int conversions = 0;

  real overrange_inputs [0:5] = '{128.25, 131.5, 150.0, 191.75, 256.0, 1000.0};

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

  arecto_model core (
    .vdda   (VDDA),
    .vss    (0.0),
    .vref   (VREF),
    .vinp   (vinp),
    .vinn   (vinn),
    .sample (sample),
    .strobe (strobe),
    .sleep  (sleep),
    .pa     (pa),
    .nb     (nb),
    .pb     (pb),
    .na     (na),
    .comp_p (model_comp_p),
    .comp_n (model_comp_n)
  );

  // Second core model, strobed by hand to check its sleep pin
  logic spare_strobe = 1'b0;
  logic spare_sleep = 1'b1;
  logic spare_p;
  logic spare_n;

  arecto_model spare_core (
    .vdda   (VDDA),
    .vss    (0.0),
    .vref   (VREF),
    .vinp   (vinp),
    .vinn   (vinn),
    .sample (1'b0),
    .strobe (spare_strobe),
    .sleep  (spare_sleep),
    .pa     (8'h00),
    .nb     (8'hff),
    .pb     (8'hff),
    .na     (8'h00),
    .comp_p (spare_p),
    .comp_n (spare_n)
  );

  // Run the clock at 1.2 MHz, unless a case stops it
  always begin
    #(HALF_PERIOD);
    if (!clock_stopped)
      clk = ~clk;
  end

  // Gate the strobe as the kit clock gate does
  always @(posedge clk or strobe_en)
    if (clk)
      enable_latched = strobe_en;

  assign strobe = ~clk & enable_latched;

  // Report a failure
  function automatic void fail(input string message);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("  FAIL at %t: %s", $realtime, message);
  endfunction

  // Reference converter
  function automatic real step_size(input int step);
    case (step)
      1: return 64.0;
      2: return 28.0;
      3: return 16.0;
      4: return 8.0;
      5: return 4.0;
      6: return 4.0;
      7: return 2.0;
      8: return 1.0;
      default: return 0.0;
    endcase
  endfunction

  function automatic real redundancy(input int comparison);
    case (comparison)
      2: return 8.0;
      3, 4, 5: return 4.0;
      default: return 0.0;
    endcase
  endfunction

  function automatic real ideal_residue(input real value, input int comparison);
    real residue;
    residue = value;
    for (int step = 1; step < comparison; step++)
      residue = (residue > 0.0) ? residue - step_size(step) : residue + step_size(step);
    return residue;
  endfunction

  function automatic int ideal_code(input real value);
    int code;
    code = $rtoi($floor(value)) + 128;
    return (code < 0) ? 0 : ((code > 255) ? 255 : code);
  endfunction

  function automatic real magnitude(input real value);
    return (value < 0.0) ? -value : value;
  endfunction

  // Core model with an override on its decisions
  int   comparison = 0;
  int   flip_at = 0;
  int   unresolved_at = 0;
  logic unresolved_level = 1'b1;
  real  residue_seen [1:9];
  logic decision_seen [1:9];

  // Apply a differential input around mid-level
  task automatic apply_input(input real value);
    vinp = VREF / 2.0 + 0.5 * value * core.lsb_v;
    vinn = VREF / 2.0 - 0.5 * value * core.lsb_v;
  endtask

  // Restart the comparison count
  always @(negedge sample or negedge rst_n)
    comparison = 0;

  // Pass each decision of the model on, flipped or unresolved where a case asks
  // The model's outputs settle 20 ns after the strobe, before they are read.
  always @(posedge strobe)
    if (rst_n === 1'b1) begin : compare
      real  residue;
      logic decision;
      int   index;
      comparison = comparison + 1;
      index = comparison;
      #(LATCH_DELAY);
      residue = core.compared_v / core.lsb_v;
      decision = model_comp_p & ~model_comp_n;
      if (index == flip_at)
        decision = ~decision;
      if (index >= 1 && index <= 9) begin
        residue_seen[index] = residue;
        decision_seen[index] = (index == unresolved_at) ? 1'b0 : decision;
      end
      if (index == unresolved_at) begin
        comp_p = unresolved_level;
        comp_n = unresolved_level;
      end else begin
        comp_p = decision;
        comp_n = ~decision;
      end
    end

  // Track the cycle independently of the controller
  // Asleep, the count stands at cycle 11. Start is read on the edges that end cycles
  // 10 and 11: high on the edge that ends cycle 11 begins a conversion, low on either
  // edge puts the controller to sleep.
  int   cycle = 11;
  logic asleep = 1'b1;
  logic valid_due = 1'b0;
  logic checking = 1'b0;

  always @(posedge clk)
    if (rst_n === 1'b1) begin
      valid_due = (cycle == 10);
      if (cycle == 11) begin
        if (start === 1'b1) begin
          cycle = 0;
          asleep = 1'b0;
        end else begin
          asleep = 1'b1;
        end
      end else begin
        if (cycle == 10 && start !== 1'b1)
          asleep = 1'b1;
        cycle = cycle + 1;
      end
    end

  always @(negedge rst_n) begin
    cycle = 11;
    asleep = 1'b1;
    valid_due = 1'b0;
  end

  // Watch every output bit for edges and glitches
  wire [44:0] outputs = {sleep, busy, sample, strobe_en, valid, data, pa, pb, na, nb};
  logic [44:0] outputs_before;
  int          toggles [0:44];
  realtime     changed_at [0:44];
  logic        reset_seen = 1'b0;

  for (genvar index = 0; index < 45; index++) begin : watch
    initial toggles[index] = 0;
    always @(posedge outputs[index] or negedge outputs[index]) begin
      toggles[index] = toggles[index] + 1;
      changed_at[index] = $realtime;
    end
  end

  always @(posedge rst_n or negedge rst_n)
    reset_seen = 1'b1;

  function automatic string output_name(input int index);
    case (index)
      44: return "sleep";
      43: return "busy";
      42: return "sample";
      41: return "strobe_en";
      40: return "valid";
      default:
        if (index >= 32) return $sformatf("data[%0d]", index - 32);
        else if (index >= 24) return $sformatf("pa[%0d]", index - 24);
        else if (index >= 16) return $sformatf("pb[%0d]", index - 16);
        else if (index >= 8) return $sformatf("na[%0d]", index - 8);
        else return $sformatf("nb[%0d]", index);
    endcase
  endfunction

  // Check the reset values
  function automatic void check_reset_values(input string label);
    if (sample !== 1'b0 || strobe_en !== 1'b0 || valid !== 1'b0 || data !== 8'h00)
      fail($sformatf("%s: sample %b, strobe_en %b, valid %b, data %h in reset", label, sample, strobe_en, valid, data));
    if (sleep !== 1'b1 || busy !== 1'b0)
      fail($sformatf("%s: sleep %b, busy %b in reset", label, sleep, busy));
    if ({pa, pb, na, nb} !== REST)
      fail($sformatf("%s: controls %h in reset, rest is %h", label, {pa, pb, na, nb}, REST));
  endfunction

  // Check the timing table after one edge
  function automatic void check_cycle(input logic rising, input logic [44:0] changed);
    logic [31:0] moved;
    logic [31:0] expected_moved;
    int          step;
    string       edge_name;
    edge_name = rising ? "rising" : "falling";

    if (sleep !== asleep)
      fail($sformatf("sleep is %b after the %s edge of cycle %0d", sleep, edge_name, cycle));
    if (busy !== (cycle <= 10))
      fail($sformatf("busy is %b after the %s edge of cycle %0d", busy, edge_name, cycle));
    if (sample !== (cycle <= 1))
      fail($sformatf("sample is %b after the %s edge of cycle %0d", sample, edge_name, cycle));
    if (strobe_en !== (cycle >= 2 && cycle <= 10))
      fail($sformatf("strobe_en is %b after the %s edge of cycle %0d", strobe_en, edge_name, cycle));
    if (valid !== valid_due)
      fail($sformatf("valid is %b after the %s edge of cycle %0d", valid, edge_name, cycle));
    if (changed[39:32] != 8'h00 && !(rising && valid_due))
      fail($sformatf("data changed on the %s edge of cycle %0d", edge_name, cycle));

    // Plate controls
    moved = changed[31:0];
    if (rising && cycle >= 3 && cycle <= 10) begin
      step = cycle - 2;
      if (decision_seen[step])
        expected_moved = (32'd1 << (24 + step - 1)) | (32'd1 << (step - 1));
      else
        expected_moved = (32'd1 << (16 + step - 1)) | (32'd1 << (8 + step - 1));
      if (moved !== expected_moved)
        fail($sformatf("step %0d (d = %b) moved controls %h, expected %h", step, decision_seen[step], moved, expected_moved));
      else if ((({pa, pb, na, nb} ^ REST) & expected_moved) !== expected_moved)
        fail($sformatf("step %0d moved its controls towards rest", step));
    end else if (rising && cycle == 11) begin
      if ({pa, pb, na, nb} !== REST)
        fail($sformatf("controls %h after the %s edge of cycle %0d, rest is %h", {pa, pb, na, nb}, edge_name,
                       cycle, REST));
    end else if (moved != 32'h0) begin
      fail($sformatf("controls %h moved on the %s edge of cycle %0d", moved, edge_name, cycle));
    end

  endfunction

  // Inspect the outputs 1 ns after every clock edge
  always @(clk) begin : inspect
    realtime     edge_time;
    logic        rising;
    logic [44:0] changed;
    edge_time = $realtime;
    rising = clk;
    #1;
    changed = outputs ^ outputs_before;
    if (checking) begin
      if ($isunknown(outputs))
        fail($sformatf("unknown output bits %b", outputs));
      for (int index = 0; index < 45; index++)
        if (toggles[index] > 1)
          fail($sformatf("%s glitched (%0d changes at one edge)", output_name(index), toggles[index]));
        else if (toggles[index] == 1 && !reset_seen && changed_at[index] != edge_time)
          fail($sformatf("%s changed at %t, off the clock edge", output_name(index), changed_at[index]));
      if (sleep === 1'b1 && {pa, pb, na, nb} !== REST)
        fail($sformatf("controls %h while asleep, rest is %h", {pa, pb, na, nb}, REST));
      if (sample === 1'b1 && {pa, pb, na, nb} !== REST)
        fail($sformatf("controls %h while sampling, rest is %h", {pa, pb, na, nb}, REST));
      if (rst_n !== 1'b1)
        check_reset_values("reset held");
      else if (!reset_seen)
        check_cycle(rising, changed);
    end
    outputs_before = outputs;
    for (int index = 0; index < 45; index++)
      toggles[index] = 0;
    reset_seen = 1'b0;
  end

  // Wait for the switches to close, then set the input
  task automatic start_conversion(input real value, input int flip, input int unresolved, input logic level,
                                  input string label, output logic started);
    int edges;
    edges = 0;
    do begin
      @(negedge clk);
      edges++;
    end while (sample !== 1'b1 && edges < 2 * CYCLES + 2);
    started = (sample === 1'b1);
    if (!started) begin
      fail($sformatf("%s: sampling never started", label));
      return;
    end
    apply_input(value);
    flip_at = flip;
    unresolved_at = unresolved;
    unresolved_level = level;
  endtask

  // Convert one input and check its code
  task automatic convert(input real value, input int flip, input int unresolved, input logic level,
                         input int expected, input string label);
    logic started;
    int   edges;
    real  expected_residue;
    expected_residue = (flip > 0) ? ideal_residue(value, flip) : 0.0;
    start_conversion(value, flip, unresolved, level, label, started);
    if (!started)
      return;

    // Wait for the code
    edges = 0;
    do begin
      @(negedge clk);
      edges++;
    end while (valid !== 1'b1 && edges < CYCLES + 2);
    conversions++;
    if (valid !== 1'b1)
      fail($sformatf("%s: no valid for input %.2f LSB", label, value));
    else if (data !== expected)
      fail($sformatf("%s: input %.2f LSB gave code %0d, expected %0d", label, value, data, expected));
    if (flip > 0 && magnitude(residue_seen[flip] - expected_residue) > 1.0e-6)
      fail($sformatf("%s: residue %.2f LSB at comparison %0d, reference %.2f", label, residue_seen[flip], flip,
                     expected_residue));
  endtask

  // Assert reset inside a conversion
  task automatic interrupt(input real value, input int at_cycle, input real delay, input int hold_cycles,
                           input string label);
    logic started;
    int   edges;
    start_conversion(value, 0, 0, 1'b1, label, started);
    if (!started)
      return;
    edges = 0;
    do begin
      @(posedge clk);
      #1;
      edges++;
    end while (cycle != at_cycle && edges < CYCLES + 2);
    #(delay - 1.0);
    rst_n = 1'b0;
    flip_at = 0;
    unresolved_at = 0;
    #1;
    check_reset_values(label);
    repeat (hold_cycles) @(posedge clk);
    @(negedge clk);
    #200;
    rst_n = 1'b1;
  endtask

  // Print the progress of a group
  task automatic report_group(input string group, input int first_conversion, input int first_failures);
    $display("  %s: %0d conversions, %0d failures", group, conversions - first_conversion,
             failures - first_failures);
  endtask

  // Set a run of falling edges in a start schedule
  function automatic logic [127:0] edges_between(input int first, input int last);
    logic [127:0] mask;
    mask = '0;
    for (int index = first; index <= last; index++)
      mask[index] = 1'b1;
    return mask;
  endfunction

  // Let start fall and wait for sleep
  task automatic fall_asleep(input string label);
    int edges;
    @(negedge clk);
    start = 1'b0;
    edges = 0;
    while (sleep !== 1'b1 && edges < 2 * CYCLES + 2) begin
      @(negedge clk);
      edges++;
    end
    if (sleep !== 1'b1)
      fail($sformatf("%s: still awake %0d cycles after start fell", label, edges));
  endtask

  // Drive start from a schedule and check every code
  // Bit e of the schedule raises start on falling edge e of the case (0 is the first),
  // so the rising edge after it sees start high. The case begins and must end asleep.
  // It can release reset on edge 0, or stop the clock there while start rises.
  task automatic run_starts(input real value, input logic [127:0] schedule, input int edges, input int expected,
                            input logic release_reset, input logic stop_clock, input string label);
    int          found;
    logic [44:0] held;
    found = 0;
    if (sleep !== 1'b1)
      fail($sformatf("%s: awake before the first start", label));
    apply_input(value);
    flip_at = 0;
    unresolved_at = 0;
    for (int edge_index = 0; edge_index < edges; edge_index++) begin
      @(negedge clk);
      if (valid === 1'b1) begin
        found++;
        conversions++;
        if (data !== ideal_code(value))
          fail($sformatf("%s: input %.2f LSB gave code %0d, expected %0d", label, value, data, ideal_code(value)));
      end
      if (edge_index == 0 && stop_clock) begin
        clock_stopped = 1'b1;
        held = outputs;
        #(STOP_NS / 2.0);
        start = schedule[0];
        #(STOP_NS / 2.0);
        if (clk !== 1'b0 || outputs !== held)
          fail($sformatf("%s: outputs %h with the clock stopped, %h before", label, outputs, held));
        clock_stopped = 1'b0;
      end
      start = schedule[edge_index];
      if (edge_index == 0 && release_reset)
        rst_n = 1'b1;
    end
    start = 1'b0;
    if (found != expected)
      fail($sformatf("%s: %0d codes, expected %0d", label, found, expected));
    if (sleep !== 1'b1)
      fail($sformatf("%s: awake at the end", label));
  endtask

  // Strobe the second core model and check its latch
  task automatic strobe_spare(input logic asleep_now, input logic expected_p, input logic expected_n);
    spare_sleep = asleep_now;
    #10;
    spare_strobe = 1'b1;
    #(LATCH_DELAY);
    spare_strobe = 1'b0;
    if (spare_p !== expected_p || spare_n !== expected_n)
      fail($sformatf("core model %s: comp_p %b, comp_n %b after a strobe, expected %b and %b",
                     asleep_now ? "asleep" : "awake", spare_p, spare_n, expected_p, expected_n));
  endtask

  // Stop a bench that hangs
  initial begin : watchdog
    repeat (WATCHDOG_CYCLES) @(posedge clk);
    fail($sformatf("watchdog: bench still running after %0d cycles", WATCHDOG_CYCLES));
    $display("failures = %0d", failures);
    $finish;
  end

  // Run the cases
  initial begin : cases
    int  first_conversion;
    int  first_failures;
    real value;
    real residue;

    $timeformat(-9, 1, " ns", 0);
    $display("logic: conversion control testbench");
    if (!$value$plusargs("parameters=%s", parameters))
      $fatal(1, "logic: no +parameters=FILE for the core model");
    core.load(parameters);
    $display("logic: core model from %s, LSB %.3f mV", parameters, 1.0e3 * core.lsb_v);

    // Core model sleep pin
    // The second model's plates hold 0 V on both sides, so awake it decides d = 0.
    $display("logic: core model sleep pin");
    first_failures = failures;
    spare_core.load(parameters);
    strobe_spare(1'b1, 1'b0, 1'b0);
    strobe_spare(1'b0, 1'b0, 1'b1);
    strobe_spare(1'b1, 1'b0, 1'b0);
    $display("  core model sleep pin: %0d failures", failures - first_failures);

    // Power-up reset
    // Checking starts after the first edge in reset, once the outputs have left X.
    #10;
    rst_n = 1'b0;
    #1;
    check_reset_values("power-up reset");
    @(posedge clk);
    #2;
    checking = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk);
    #200;
    rst_n = 1'b1;

    // Every code centre
    $display("logic: code centres");
    first_conversion = conversions;
    first_failures = failures;
    for (int code = 0; code < 256; code++)
      convert(code - 127.5, 0, 0, 1'b0, code, "code centre");
    report_group("code centres", first_conversion, first_failures);

    // Both sides of every code edge
    $display("logic: code edges at 0.25 LSB");
    first_conversion = conversions;
    first_failures = failures;
    for (int index = 0; index < 512; index++) begin
      value = -127.75 + 0.5 * index;
      convert(value, 0, 0, 1'b0, ideal_code(value), "code edge");
    end
    report_group("code edges", first_conversion, first_failures);

    // Overrange inputs
    $display("logic: overrange inputs");
    first_conversion = conversions;
    first_failures = failures;
    foreach (overrange_inputs[index]) begin
      convert(overrange_inputs[index], 0, 0, 1'b0, 255, "overrange high");
      convert(-overrange_inputs[index], 0, 0, 1'b0, 0, "overrange low");
    end
    report_group("overrange", first_conversion, first_failures);

    // Wrong decisions within the redundancy
    $display("logic: wrong decisions within the redundancy");
    for (int flip = 2; flip <= 5; flip++) begin
      first_conversion = conversions;
      first_failures = failures;
      for (int index = 0; index < 512; index++) begin
        value = -127.75 + 0.5 * index;
        residue = ideal_residue(value, flip);
        if (residue > -redundancy(flip) && residue < redundancy(flip))
          convert(value, flip, 0, 1'b0, ideal_code(value), $sformatf("wrong decision at comparison %0d", flip));
      end
      report_group($sformatf("comparison %0d", flip), first_conversion, first_failures);
    end

    // Unresolved latch
    $display("logic: unresolved comparator latch");
    first_conversion = conversions;
    first_failures = failures;
    convert(0.5, 0, 1, 1'b1, 127, "both latch outputs high at comparison 1");
    convert(0.5, 0, 1, 1'b0, 127, "both latch outputs low at comparison 1");
    convert(-0.5, 0, 1, 1'b1, 127, "both latch outputs high at comparison 1, negative input");
    convert(93.5, 0, 3, 1'b1, 221, "both latch outputs high at comparison 3");
    report_group("unresolved latch", first_conversion, first_failures);

    // Reset inside a conversion
    $display("logic: reset inside a conversion");
    first_conversion = conversions;
    first_failures = failures;
    interrupt(37.25, 6, 200.0, 2, "reset in cycle 6");
    convert(-81.75, 0, 0, 1'b0, 46, "first code after reset in cycle 6");
    convert(100.25, 0, 0, 1'b0, 228, "second code after reset in cycle 6");
    interrupt(-120.75, 0, 600.0, 1, "reset in cycle 0");
    convert(12.25, 0, 0, 1'b0, 140, "first code after reset in cycle 0");
    interrupt(127.75, 0, 200.0, 1, "reset early in cycle 0 after code 255");
    convert(-127.25, 0, 0, 1'b0, 0, "first code after reset early in cycle 0");
    interrupt(64.75, 11, 100.0, 3, "reset in cycle 11");
    convert(-0.25, 0, 0, 1'b0, 127, "first code after reset in cycle 11");
    interrupt(-3.25, 2, 500.0, 1, "reset in cycle 2");
    convert(127.75, 0, 0, 1'b0, 255, "first code after reset in cycle 2");
    report_group("reset", first_conversion, first_failures);

    // Starts from sleep
    $display("logic: starts from sleep");
    first_conversion = conversions;
    first_failures = failures;
    fall_asleep("start falls");
    run_starts(37.25, edges_between(0, 0), 3 * CYCLES, 1, 1'b0, 1'b0, "one start");
    run_starts(-101.75, edges_between(0, 1), 3 * CYCLES, 1, 1'b0, 1'b0, "start high for two edges");
    run_starts(5.25, (128'd1 << 36) | (128'd1 << 24) | (128'd1 << 12) | 128'd1, 5 * CYCLES, 4, 1'b0, 1'b0,
               "back-to-back starts");
    run_starts(-0.75, edges_between(0, 4 * CYCLES - 1), 5 * CYCLES, 4, 1'b0, 1'b0, "start held high");
    report_group("starts", first_conversion, first_failures);

    // Start inside a conversion
    // A pulse seen at the end of cycles 0 to 9 is ignored, one seen on the edge that
    // raises valid only delays sleep by a cycle, and one held into cycle 11 converts again.
    $display("logic: start inside a conversion");
    first_conversion = conversions;
    first_failures = failures;
    for (int seen_at = 0; seen_at <= 10; seen_at++)
      run_starts(-60.25 + 11.5 * seen_at, (128'd1 << (seen_at + 1)) | 128'd1, 3 * CYCLES, 1, 1'b0, 1'b0,
                 $sformatf("start pulse seen at the end of cycle %0d", seen_at));
    run_starts(90.75, edges_between(0, 0) | edges_between(5, 14), 4 * CYCLES, 2, 1'b0, 1'b0,
               "start raised in cycle 4 and held past cycle 11");
    report_group("start inside", first_conversion, first_failures);

    // Reset and a stopped clock while asleep
    $display("logic: reset and a stopped clock while asleep");
    first_conversion = conversions;
    first_failures = failures;
    @(negedge clk);
    rst_n = 1'b0;
    #1;
    check_reset_values("reset while asleep");
    repeat (3) @(posedge clk);
    @(negedge clk);
    #200;
    rst_n = 1'b1;
    run_starts(0.25, '0, 2 * CYCLES, 0, 1'b0, 1'b0, "no start after reset while asleep");
    run_starts(-17.75, edges_between(0, 0), 3 * CYCLES, 1, 1'b0, 1'b0, "one start after reset while asleep");
    @(negedge clk);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    run_starts(66.25, edges_between(0, 0), 3 * CYCLES, 1, 1'b1, 1'b0, "start on the edge that releases reset");
    run_starts(-127.25, edges_between(0, 0), 3 * CYCLES, 1, 1'b0, 1'b1, "start after a stopped clock");
    run_starts(121.75, edges_between(0, 0), 3 * CYCLES, 1, 1'b0, 1'b0, "start after the clock restarts");
    report_group("asleep", first_conversion, first_failures);

    $display("logic: %0d conversions checked", conversions);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
