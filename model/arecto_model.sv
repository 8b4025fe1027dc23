// Arecto core model

`timescale 1ns / 1ps

module arecto_model #(
  parameter real DECISION_DELAY = 20.0
) (
  input  real        vdda,
  input  real        vss,
  input  real        vref,
  input  real        vinp,
  input  real        vinn,
  input  logic       sample,
  input  logic       strobe,
  input  logic       sleep,
  input  logic [7:0] pa,
  input  logic [7:0] nb,
  input  logic [7:0] pb,
  input  logic [7:0] na,
  output logic       comp_p,
  output logic       comp_n
);

  // The supplies and the reference are ports for the core's pin list only. The
  // parameter file holds the step sizes measured at the reference.
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real KELVIN = 273.15;
  localparam real TWO_PI = 6.283185307179586;
  localparam real DROOP_LOW_V = 0.04;
  localparam real DROOP_MID_V = 0.5;
  localparam real DROOP_HIGH_V = 0.96;

  // Parameters of one draw
  real step_d1_v [1:8];
  real step_d0_v [1:8];
  real residue_d1_v [1:8];
  real residue_d0_v [1:8];
  real ron_ohm [1:5];
  real ron_level_v [1:5];
  real pedestal_low_v;
  real pedestal_mid_v;
  real pedestal_high_v;
  real source_ohm;
  real ctop_p_f;
  real ctop_n_f;
  real droop_low_vps;
  real droop_high_vps;
  real droop_mid_low_vps;
  real droop_mid_high_vps;
  real offset_v;
  real noise_v_rms;
  real temperature_c;
  bit  noise_on;
  int  seed;

  // Derived scale
  real lsb_v = 0.0;
  real full_scale_v = 0.0;
  real half_d1_v [1:8];
  real half_d0_v [1:8];
  real ktc_p_v;
  real ktc_n_v;
  bit  droop_on = 1'b0;
  bit  loaded = 1'b0;

  // CDAC shift of each top plate from rest, and the highest raised step
  // Tables indexed by a whole control bus keep a strobe to four reads, which
  // matters over 200 draws. An unknown bus reads as no shift.
  real shift_pa [0:255];
  real shift_pb [0:255];
  real shift_nb [0:255];
  real shift_na [0:255];
  int  top_step [0:255];

  // Plate state
  real     held_p = 0.0;
  real     held_n = 0.0;
  real     droop_p = 0.0;
  real     droop_n = 0.0;
  real     rate_p = 0.0;
  real     rate_n = 0.0;
  realtime droop_at = 0.0;
  bit      holding = 1'b0;
  real     left_p = 0.0;
  real     left_n = 0.0;
  realtime closed_at = 0.0;
  bit      closed = 1'b0;

  // Comparator state
  real        settled_v = 0.0;
  real        residue_v = 0.0;
  real        compared_v = 0.0;
  logic [7:0] pa_seen = 8'h00;
  logic [7:0] pb_seen = 8'hff;
  int         moved_d1;
  int         moved_d0;
  logic       decision;

  // Noise stream
  int  random_state = 0;
  bit  spare_ready = 1'b0;
  real spare = 0.0;

  // Event scratch
  realtime now_ns = 0.0;
  real     source_p = 0.0;
  real     source_n = 0.0;
  real     slope_p;
  real     slope_n;
  real     tau_p;
  real     tau_n;
  real     rate_p_now;
  real     rate_n_now;

  // Input updates
  real     input_p = 0.0;
  real     input_p_before = 0.0;
  realtime input_p_at = -1.0;
  realtime input_p_before_at = -1.0;
  real     input_n = 0.0;
  real     input_n_before = 0.0;
  realtime input_n_at = -1.0;
  realtime input_n_before_at = -1.0;

  // Parameter table
  string parameter_names [$];
  real   parameter_values [$];
  bit    parameter_given [$];

  initial begin
    comp_p = 1'b0;
    comp_n = 1'b1;
  end

  // List the parameter names
  function automatic void list_names();
    parameter_names.delete();
    for (int step = 1; step <= 8; step++) begin
      parameter_names.push_back($sformatf("step%0d_d1_v", step));
      parameter_names.push_back($sformatf("step%0d_d0_v", step));
      parameter_names.push_back($sformatf("residue%0d_d1_v", step));
      parameter_names.push_back($sformatf("residue%0d_d0_v", step));
    end
    for (int level = 1; level <= 5; level++) begin
      parameter_names.push_back($sformatf("ron%0d_ohm", level));
      parameter_names.push_back($sformatf("ron_level%0d_v", level));
    end
    parameter_names.push_back("pedestal_low_v");
    parameter_names.push_back("pedestal_mid_v");
    parameter_names.push_back("pedestal_high_v");
    parameter_names.push_back("source_ohm");
    parameter_names.push_back("ctop_p_f");
    parameter_names.push_back("ctop_n_f");
    parameter_names.push_back("droop_low_vps");
    parameter_names.push_back("droop_high_vps");
    parameter_names.push_back("droop_mid_low_vps");
    parameter_names.push_back("droop_mid_high_vps");
    parameter_names.push_back("offset_v");
    parameter_names.push_back("noise_v_rms");
    parameter_names.push_back("temperature_c");
    parameter_names.push_back("noise_on");
    parameter_names.push_back("seed");
    parameter_values.delete();
    parameter_given.delete();
    foreach (parameter_names[index]) begin
      parameter_values.push_back(0.0);
      parameter_given.push_back(1'b0);
    end
  endfunction

  function automatic int name_index(input string name);
    foreach (parameter_names[index])
      if (parameter_names[index] == name)
        return index;
    return -1;
  endfunction

  function real value_of(input string name);
    return parameter_values[name_index(name)];
  endfunction

  // Read one parameter file
  task automatic load(input string path);
    int    file;
    int    line_number;
    int    fields;
    int    index;
    string line;
    string name;
    string text;
    string extra;
    string tail;
    real   value;
    real   total;

    list_names();
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "arecto_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;

      // Drop the comment
      for (int position = 0; position < line.len(); position++)
        if (line[position] == "#") begin
          line = line.substr(0, position - 1);
          break;
        end

      fields = $sscanf(line, "%s %s %s", name, text, extra);
      if (fields <= 0)
        continue;
      if (fields != 2)
        $fatal(1, "arecto_model: %s line %0d: expected a name and one value", path, line_number);
      if ($sscanf(text, "%f%s", value, tail) != 1)
        $fatal(1, "arecto_model: %s line %0d: value '%s' of %s is not a number", path, line_number, text, name);
      index = name_index(name);
      if (index < 0)
        $fatal(1, "arecto_model: %s line %0d: unknown name %s", path, line_number, name);
      if (parameter_given[index])
        $fatal(1, "arecto_model: %s line %0d: %s is set twice", path, line_number, name);
      parameter_values[index] = value;
      parameter_given[index] = 1'b1;
    end
    $fclose(file);

    foreach (parameter_names[index])
      if (!parameter_given[index])
        $fatal(1, "arecto_model: %s does not set %s", path, parameter_names[index]);

    // Copy the values
    for (int step = 1; step <= 8; step++) begin
      step_d1_v[step] = value_of($sformatf("step%0d_d1_v", step));
      step_d0_v[step] = value_of($sformatf("step%0d_d0_v", step));
      residue_d1_v[step] = value_of($sformatf("residue%0d_d1_v", step));
      residue_d0_v[step] = value_of($sformatf("residue%0d_d0_v", step));
    end
    for (int level = 1; level <= 5; level++) begin
      ron_ohm[level] = value_of($sformatf("ron%0d_ohm", level));
      ron_level_v[level] = value_of($sformatf("ron_level%0d_v", level));
    end
    pedestal_low_v = value_of("pedestal_low_v");
    pedestal_mid_v = value_of("pedestal_mid_v");
    pedestal_high_v = value_of("pedestal_high_v");
    source_ohm = value_of("source_ohm");
    ctop_p_f = value_of("ctop_p_f");
    ctop_n_f = value_of("ctop_n_f");
    droop_low_vps = value_of("droop_low_vps");
    droop_high_vps = value_of("droop_high_vps");
    droop_mid_low_vps = value_of("droop_mid_low_vps");
    droop_mid_high_vps = value_of("droop_mid_high_vps");
    offset_v = value_of("offset_v");
    noise_v_rms = value_of("noise_v_rms");
    temperature_c = value_of("temperature_c");

    // Check the ranges
    // A step of the wrong sign is a circuit fault that the model must show, so
    // only the full scale has to come out positive.
    for (int level = 1; level <= 5; level++) begin
      if (ron_ohm[level] <= 0.0)
        $fatal(1, "arecto_model: %s: ron%0d_ohm must be positive", path, level);
      if (level > 1 && ron_level_v[level] <= ron_level_v[level - 1])
        $fatal(1, "arecto_model: %s: ron_level%0d_v must lie above ron_level%0d_v", path, level, level - 1);
    end
    if (source_ohm < 0.0)
      $fatal(1, "arecto_model: %s: source_ohm must not be negative", path);
    if (ctop_p_f <= 0.0 || ctop_n_f <= 0.0)
      $fatal(1, "arecto_model: %s: ctop_p_f and ctop_n_f must be positive", path);
    if (noise_v_rms < 0.0)
      $fatal(1, "arecto_model: %s: noise_v_rms must not be negative", path);
    if (temperature_c <= -KELVIN)
      $fatal(1, "arecto_model: %s: temperature_c lies below absolute zero", path);
    if (value_of("noise_on") != 0.0 && value_of("noise_on") != 1.0)
      $fatal(1, "arecto_model: %s: noise_on must be 0 or 1", path);
    if (value_of("seed") != $floor(value_of("seed")) || value_of("seed") < -2147483648.0
        || value_of("seed") > 2147483647.0)
      $fatal(1, "arecto_model: %s: seed must be a 32-bit integer", path);
    noise_on = value_of("noise_on") == 1.0;
    seed = $rtoi(value_of("seed"));

    // Derive the scale
    total = 0.0;
    for (int step = 1; step <= 8; step++) begin
      total += step_d1_v[step] + step_d0_v[step];
      half_d1_v[step] = step_d1_v[step] / 2.0;
      half_d0_v[step] = step_d0_v[step] / 2.0;
    end
    if (total <= 0.0)
      $fatal(1, "arecto_model: %s: the step sizes add up to no positive full scale", path);
    lsb_v = total / 254.0;
    full_scale_v = 128.0 * lsb_v;
    ktc_p_v = $sqrt(BOLTZMANN * (temperature_c + KELVIN) / ctop_p_f);
    ktc_n_v = $sqrt(BOLTZMANN * (temperature_c + KELVIN) / ctop_n_f);
    droop_on = droop_low_vps != 0.0 || droop_high_vps != 0.0 || droop_mid_low_vps != 0.0
               || droop_mid_high_vps != 0.0;
    fill_tables();

    // Restart the state
    random_state = seed;
    spare_ready = 1'b0;
    held_p = 0.0;
    held_n = 0.0;
    droop_p = 0.0;
    droop_n = 0.0;
    holding = 1'b0;
    closed = 1'b0;
    pa_seen = 8'h00;
    pb_seen = 8'hff;
    loaded = 1'b1;
  endtask

  // Draw a standard normal value
  // Box-Muller on the seeded stream, two values a pair, so a run repeats exactly.
  function real normal();
    real radius;
    real angle;
    if (spare_ready) begin
      spare_ready = 1'b0;
      return spare;
    end
    radius = $sqrt(-2.0 * $ln((($random(random_state) & 32'h7fffffff) + 1.0) / 2147483648.0));
    angle = TWO_PI * ($random(random_state) & 32'h7fffffff) / 2147483648.0;
    spare = radius * $sin(angle);
    spare_ready = 1'b1;
    return radius * $cos(angle);
  endfunction

  // Interpolate on a line, held flat beyond its ends
  function real between(input real x, input real x0, input real y0, input real x1, input real y1);
    if (x <= x0)
      return y0;
    if (x >= x1)
      return y1;
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // Switch on-resistance
  function real ron(input real level);
    if (level <= ron_level_v[1])
      return ron_ohm[1];
    for (int point = 2; point <= 5; point++)
      if (level <= ron_level_v[point])
        return between(level, ron_level_v[point - 1], ron_ohm[point - 1], ron_level_v[point], ron_ohm[point]);
    return ron_ohm[5];
  endfunction

  // Sampling pedestal: held level less the input as the switch opens
  // Piecewise linear in the input through 0.04, 0.5 and 0.96 V.
  function real pedestal(input real level);
    if (level < DROOP_MID_V)
      return between(level, DROOP_LOW_V, pedestal_low_v, DROOP_MID_V, pedestal_mid_v);
    return between(level, DROOP_MID_V, pedestal_mid_v, DROOP_HIGH_V, pedestal_high_v);
  endfunction

  // Droop rate of a held plate
  // Piecewise linear in the plate through 0.04, 0.5 and 0.96 V, with the rate
  // at 0.5 V taken between the two mid rates by the input.
  // The lines are written out rather than through between(), because this runs
  // at every strobe and Icarus pays for each call.
  function real droop_rate(input real plate, input real source);
    real share;
    real middle;
    share = (source - DROOP_LOW_V) / (DROOP_HIGH_V - DROOP_LOW_V);
    share = share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
    middle = droop_mid_low_vps + (droop_mid_high_vps - droop_mid_low_vps) * share;
    if (plate <= DROOP_LOW_V)
      return droop_low_vps;
    if (plate >= DROOP_HIGH_V)
      return droop_high_vps;
    if (plate < DROOP_MID_V)
      return droop_low_vps + (middle - droop_low_vps) * (plate - DROOP_LOW_V) / (DROOP_MID_V - DROOP_LOW_V);
    return middle + (droop_high_vps - middle) * (plate - DROOP_MID_V) / (DROOP_HIGH_V - DROOP_MID_V);
  endfunction

  // Tabulate the CDAC
  //   VTOPP = held_p - sum a_k pa[k-1] + sum b_k (1 - pb[k-1])
  //   VTOPN = held_n + sum a_k (1 - nb[k-1]) - sum b_k na[k-1]
  //   a_k = step{k}_d1_v / 2, b_k = step{k}_d0_v / 2
  function void fill_tables();
    for (int bus = 0; bus < 256; bus++) begin
      shift_pa[bus] = 0.0;
      shift_pb[bus] = 0.0;
      shift_nb[bus] = 0.0;
      shift_na[bus] = 0.0;
      top_step[bus] = 0;
      for (int step = 1; step <= 8; step++)
        if (bus[step - 1]) begin
          shift_pa[bus] -= half_d1_v[step];
          shift_na[bus] -= half_d0_v[step];
          top_step[bus] = step;
        end else begin
          shift_pb[bus] += half_d0_v[step];
          shift_nb[bus] += half_d1_v[step];
        end
    end
  endfunction

  // Settled top plates
  function real plate_p();
    return held_p + droop_p + shift_pa[pa] + shift_pb[pb];
  endfunction

  function real plate_n();
    return held_n + droop_n + shift_nb[nb] + shift_na[na];
  endfunction

  // Settled top-plate difference, or the input while sampling
  function real difference_v();
    if (sample === 1'b1)
      return vinp - vinn;
    return plate_p() - plate_n();
  endfunction

  // Integrate the droop since the last event
  // The trapezoid rule is exact when the controls move halfway between two
  // strobes, as they do under the controller.
  function void integrate_droop();
    rate_p_now = droop_rate(held_p + droop_p + shift_pa[pa] + shift_pb[pb], source_p);
    rate_n_now = droop_rate(held_n + droop_n + shift_nb[nb] + shift_na[na], source_n);
    droop_p += 0.5 * (rate_p + rate_p_now) * (now_ns - droop_at) * 1.0e-9;
    droop_n += 0.5 * (rate_n + rate_n_now) * (now_ns - droop_at) * 1.0e-9;
    rate_p = rate_p_now;
    rate_n = rate_n_now;
    droop_at = now_ns;
  endfunction

  // Record the input updates while sampling
  // Only the last two updates before the fall of sample bear on the held value,
  // so the record sleeps through the hold. A port counts as updated when its
  // value changed.
  always begin
    wait (sample === 1'b1);
    @(vinp or vinn);
    if (sample === 1'b1) begin
      now_ns = $realtime;
      source_p = vinp;
      source_n = vinn;
      if (source_p != input_p) begin
        input_p_before = input_p;
        input_p_before_at = input_p_at;
        input_p = source_p;
        input_p_at = now_ns;
      end
      if (source_n != input_n) begin
        input_n_before = input_n;
        input_n_before_at = input_n_at;
        input_n = source_n;
        input_n_at = now_ns;
      end
    end
  end

  // Close the switches
  always @(posedge sample)
    if (sample === 1'b1 && loaded) begin
      now_ns = $realtime;
      source_p = vinp;
      source_n = vinn;
      if (holding && droop_on)
        integrate_droop();

      // Leftover at the close
      left_p = plate_p() - source_p;
      left_n = plate_n() - source_n;
      closed_at = now_ns;
      closed = 1'b1;
      holding = 1'b0;
    end

  // Open the switches and hold the plates
  // An input that was not updated at this instant has held still since its
  // last update and gets no lag. A bench that updates its inputs at every clock
  // edge gets the slope of its last half period.
  always @(negedge sample)
    if (sample === 1'b0 && loaded) begin
      now_ns = $realtime;
      source_p = vinp;
      source_n = vinn;

      // Input slope
      slope_p = 0.0;
      slope_n = 0.0;
      if (input_p_at == now_ns && input_p_before_at >= 0.0)
        slope_p = (input_p - input_p_before) / ((input_p_at - input_p_before_at) * 1.0e-9);
      if (input_n_at == now_ns && input_n_before_at >= 0.0)
        slope_n = (input_n - input_n_before) / ((input_n_at - input_n_before_at) * 1.0e-9);

      // Tracking lag and pedestal: held = vin - tau dvin/dt + pedestal(vin),
      // tau = (Ron(vin) + source_ohm) ctop
      tau_p = (ron(source_p) + source_ohm) * ctop_p_f;
      tau_n = (ron(source_n) + source_ohm) * ctop_n_f;
      held_p = source_p - tau_p * slope_p + pedestal(source_p);
      held_n = source_n - tau_n * slope_n + pedestal(source_n);

      // Leftover of the previous plate value: exp(-t_track / tau)
      if (closed) begin
        held_p += left_p * $exp(-(now_ns - closed_at) * 1.0e-9 / tau_p);
        held_n += left_n * $exp(-(now_ns - closed_at) * 1.0e-9 / tau_n);
      end

      // kT/C noise: sqrt(k T / ctop) on each plate
      if (noise_on) begin
        held_p += ktc_p_v * normal();
        held_n += ktc_n_v * normal();
      end

      // Refer the held plates to rest
      held_p -= shift_pa[pa] + shift_pb[pb];
      held_n -= shift_nb[nb] + shift_na[na];

      // Start the droop
      droop_p = 0.0;
      droop_n = 0.0;
      rate_p = droop_rate(plate_p(), source_p);
      rate_n = droop_rate(plate_n(), source_n);
      droop_at = now_ns;
      holding = 1'b1;
      closed = 1'b0;
      pa_seen = pa;
      pb_seen = pb;
    end

  // Compare on the rising strobe
  // The residue belongs to the step that moved since the last strobe, found by
  // its pa bit (d = 1) or pb bit (d = 0), as nb and na move with them. The
  // comparator noise is an estimate from .noise on the preamplifier, not a
  // transient figure. The SR latch holds the decision through the comparator's
  // reset, so the outputs change only after a strobe. Asleep, the comparator has
  // no current to decide with and a strobe leaves both outputs low, while the
  // plates go on drooping as in any hold.
  always @(posedge strobe)
    if (strobe === 1'b1) begin : compare
      if (!loaded)
        $fatal(1, "arecto_model: strobe before a parameter file was loaded");
      if (sleep !== 1'b0) begin
        comp_p <= #(DECISION_DELAY) (sleep === 1'b1) ? 1'b0 : 1'bx;
        comp_n <= #(DECISION_DELAY) (sleep === 1'b1) ? 1'b0 : 1'bx;
        disable compare;
      end

      // Settled difference
      if (sample === 1'b1) begin
        settled_v = vinp - vinn;
      end else begin
        if (holding && droop_on) begin
          now_ns = $realtime;
          source_p = vinp;
          source_n = vinn;
          integrate_droop();
        end
        settled_v = held_p + droop_p + shift_pa[pa] + shift_pb[pb] - held_n - droop_n - shift_nb[nb] - shift_na[na];
      end

      // Residue of the last step moved
      moved_d1 = top_step[pa & ~pa_seen];
      moved_d0 = top_step[pb_seen & ~pb];
      residue_v = 0.0;
      if (moved_d1 > moved_d0)
        residue_v = residue_d1_v[moved_d1];
      else if (moved_d0 > 0)
        residue_v = residue_d0_v[moved_d0];
      compared_v = settled_v + residue_v;
      pa_seen = pa;
      pb_seen = pb;

      // Decision: d = VTOPP - VTOPN - offset + noise > 0
      decision = compared_v - offset_v + (noise_on ? noise_v_rms * normal() : 0.0) > 0.0;
      comp_p <= #(DECISION_DELAY) decision;
      comp_n <= #(DECISION_DELAY) ~decision;
    end

endmodule
