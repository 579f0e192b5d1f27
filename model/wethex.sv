// Real-number model of the Wethex upconverter around the sequencer's own RTL.
`timescale 1ns / 1fs

module wethex_model #(
    parameter int unsigned RING_SEED = 1,
    parameter bit ANALOG = 1        // 0 leaves out the output loop, for logic-only benches
) (
    input  logic       clk,        // 480 MHz pin clock
    input  logic       pd,
    input  logic [5:0] en,
    input  logic [23:0] trim,      // path k code at [4k+3:4k]
    input  real        bb0,
    input  real        bb1,
    input  real        bb2,
    input  real        bb3,
    input  real        bb4,
    input  real        bb5,
    output real        out,        // V(OUTP) - V(OUTN)
    output real        tail,       // tail current as a share of full
    output logic       sleep,
    output logic       ramp_en,
    output logic [5:0] lo
);
  localparam int PATHS = 6;
  localparam int MID_CODE = 8;

  // PARAMETERS
  // SI units, as in the parameter file. Defaults are ideal paths and the tt bias ramps.
  real gain[PATHS];             // differential current per differential baseband volt (S)
  real compression[PATHS];      // third-order coefficient (1/V^2)
  real rise[PATHS];             // LO rising-edge offset (s)
  real fall[PATHS];             // LO falling-edge offset (s)
  real delay[PATHS];            // path delay beyond its LO edges (s)
  real dac_step;                // relative gain per code
  real lo_delay;                // clock edge to LO edge (s)
  real ramp_up_delay, ramp_up_time, ramp_down_delay, ramp_down_time;
  real load_resistance;         // differential (ohm)
  real choke_inductance;        // each side (H)
  real load_capacitance;        // each side (F)
  real damper_resistance;       // each side, 0 for none (ohm)
  real output_cubic;            // drain charge nonlinearity, out += k d(v^3)/dt (s/V^2)
  real time_step;               // (s)
  bit  loaded = 0;

  task automatic set_defaults;
    for (int k = 0; k < PATHS; k++) begin
      gain[k] = 41.6e-3;
      compression[k] = 0.0;
      rise[k] = 0.0;
      fall[k] = 0.0;
      delay[k] = 0.0;
    end
    dac_step = 0.0097;
    lo_delay = 150e-12;
    ramp_up_delay = 20e-9;
    ramp_up_time = 81e-9;
    ramp_down_delay = 8.8e-9;
    ramp_down_time = 194.4e-9;
    load_resistance = 100.0;
    choke_inductance = 1e-6;
    load_capacitance = 0.0;
    damper_resistance = 0.0;
    output_cubic = 0.0;
    time_step = 2.0833333333e-9 / 48;
  endtask

  // Icarus compares strings with == but not in a case statement.
  function automatic bit set_path(input string name, input string key, input real value);
    int index;
    string prefix;
    if (key.len() != name.len() + 1) return 0;
    prefix = key.substr(0, name.len() - 1);
    if (prefix != name) return 0;
    index = key[name.len()] - "0";
    if (index < 0 || index >= PATHS) return 0;
    if (name == "gain") gain[index] = value;
    else if (name == "compression") compression[index] = value;
    else if (name == "rise") rise[index] = value;
    else if (name == "fall") fall[index] = value;
    else if (name == "delay") delay[index] = value;
    else return 0;
    return 1;
  endfunction

  function automatic bit set_scalar(input string key, input real value);
    if (key == "dac_step") dac_step = value;
    else if (key == "lo_delay") lo_delay = value;
    else if (key == "ramp_up_delay") ramp_up_delay = value;
    else if (key == "ramp_up_time") ramp_up_time = value;
    else if (key == "ramp_down_delay") ramp_down_delay = value;
    else if (key == "ramp_down_time") ramp_down_time = value;
    else if (key == "load_resistance") load_resistance = value;
    else if (key == "choke_inductance") choke_inductance = value;
    else if (key == "load_capacitance") load_capacitance = value;
    else if (key == "damper_resistance") damper_resistance = value;
    else if (key == "output_cubic") output_cubic = value;
    else if (key == "time_step") time_step = value;
    else return 0;
    return 1;
  endfunction

  // PARAMETER FILE
  // One "name value" pair a line, # starts a comment. An unknown name, a missing
  // value or a missing file stops the run, so a garbled file never runs as ideal.
  task automatic read_parameters(input string file);
    int handle, count, lines;
    string key, rest;
    real value;
    handle = $fopen(file, "r");
    if (handle == 0) $fatal(1, "model: cannot open parameter file %s", file);
    lines = 0;
    while (!$feof(handle)) begin
      count = $fscanf(handle, " %s", key);
      if (count != 1) break;
      if (key[0] == "#") begin
        count = $fgets(rest, handle);
        continue;
      end
      count = $fscanf(handle, " %f", value);
      if (count != 1) $fatal(1, "model: no value for %s in %s", key, file);
      if (!(set_path("gain", key, value) || set_path("compression", key, value) || set_path("rise", key, value)
            || set_path("fall", key, value) || set_path("delay", key, value) || set_scalar(key, value)))
        $fatal(1, "model: unknown parameter %s in %s", key, file);
      lines++;
    end
    $fclose(handle);
    if (lines == 0) $fatal(1, "model: parameter file %s holds no parameters", file);
  endtask

  task automatic check_parameters;
    real earliest;
    earliest = lo_delay;
    for (int k = 0; k < PATHS; k++) begin
      if (lo_delay + rise[k] + delay[k] < earliest) earliest = lo_delay + rise[k] + delay[k];
      if (lo_delay + fall[k] + delay[k] < earliest) earliest = lo_delay + fall[k] + delay[k];
    end
    // An LO edge must land after the clock edge that causes it, because the
    // output loop reads every edge from its cause and never looks back.
    if (earliest <= 0) $fatal(1, "model: an LO edge lands before its clock edge, raise lo_delay");
    if (time_step <= 0 || load_resistance <= 0 || choke_inductance <= 0 || load_capacitance < 0
        || damper_resistance < 0 || ramp_up_time <= 0 || ramp_down_time <= 0)
      $fatal(1, "model: a load, ramp or time-step parameter is out of range");
  endtask

  // SEQUENCER
  logic sclk;
  seq sequencer (.CLK(sclk), .PD(pd), .SLEEP(sleep), .RAMP_EN(ramp_en));

  // LO RING
  // Six flops on the gated clock with D1 = NOR(Q2, Q3, Q4). The ring starts from
  // a random two-state value, because a four-state ring started at X stays X.
  logic [5:0] ring;             // ring[k] is Q(k+1)
  wire gated_clock = clk & ~sleep;
  wire [5:0] lo_drive = ring & {6{~sleep}};

  always @(posedge gated_clock) ring <= {ring[4:0], ~(ring[1] | ring[2] | ring[3])};

  assign lo = lo_drive;
  assign sclk = lo_drive[0];

  int unsigned seed;
  initial begin
    int start;
    if ($test$plusargs("ring_x")) ring = 'x;
    else if ($value$plusargs("ring_state=%d", start)) ring = start[5:0];
    else begin
      if (!$value$plusargs("ring_seed=%d", seed)) seed = 0;
      seed = seed + RING_SEED;
      ring = $urandom(seed);
    end
  end

  // LO EDGES
  // Each LO phase keeps its level before and after its latest edge and the time
  // at which the driver output crosses, so the output loop can take the share
  // of a step in which the switch was on.
  real lo_before[PATHS], lo_after[PATHS], lo_edge[PATHS];

  initial
    for (int k = 0; k < PATHS; k++) begin
      lo_before[k] = 0.0;
      lo_after[k] = 0.0;
      lo_edge[k] = 0.0;
    end

  always @(lo_drive)
    for (int k = 0; k < PATHS; k++) begin
      real level, now;
      level = (lo_drive[k] === 1'b1) ? 1.0 : 0.0;  // an unknown LO drives no current
      if (level != lo_after[k]) begin
        now = $realtime * 1e-9;
        lo_before[k] = (now >= lo_edge[k]) ? lo_after[k] : lo_before[k];
        lo_after[k] = level;
        lo_edge[k] = now + lo_delay + delay[k] + (level > 0.5 ? rise[k] : fall[k]);
      end
    end

  function automatic real lo_share(input int k, input real start, input real stop);
    real edge_time;
    edge_time = lo_edge[k];
    if (edge_time <= start) return lo_after[k];
    if (edge_time >= stop) return lo_before[k];
    return (lo_before[k] * (edge_time - start) + lo_after[k] * (stop - edge_time)) / (stop - start);
  endfunction

  // BIAS RAMP
  // The tail current ramps at a constant rate after a dead time in each direction.
  real ramp_edge;

  initial ramp_edge = 0.0;
  always @(ramp_en) ramp_edge = $realtime * 1e-9;

  function automatic real ramp(input real level, input real now, input real step);
    if (sleep === 1'b1) return 0.0;
    if (ramp_en === 1'b1) begin
      if (now - ramp_edge < ramp_up_delay) return level;
      return (level + step / ramp_up_time > 1.0) ? 1.0 : level + step / ramp_up_time;
    end
    if (now - ramp_edge < ramp_down_delay) return level;
    return (level - step / ramp_down_time < 0.0) ? 0.0 : level - step / ramp_down_time;
  endfunction

  // LOAD
  // Differential load seen by the path current: the resistor, the damper
  // (both sides in series), the two chokes in series and half the capacitance
  // of one side. The state is x = (v, choke current), stepped exactly for a
  // current held over each step: x' = PHI x + GAMMA i.
  real phi[2][2];
  real gamma[2];

  real augmented[3][3], result[3][3];

  // exp(augmented) into result, by scaling, a Taylor series and squaring
  task automatic exponential;
    real scaled[3][3], term[3][3], next[3][3], norm;
    int squarings;
    norm = 0.0;
    foreach (augmented[row, column])
      if ((augmented[row][column] > 0 ? augmented[row][column] : -augmented[row][column]) > norm)
        norm = augmented[row][column] > 0 ? augmented[row][column] : -augmented[row][column];
    squarings = 0;
    while (norm > 0.1) begin
      norm = norm / 2;
      squarings++;
    end
    foreach (augmented[row, column]) begin
      scaled[row][column] = augmented[row][column] / (2.0 ** squarings);
      result[row][column] = (row == column) ? 1.0 : 0.0;
      term[row][column] = result[row][column];
    end
    for (int order = 1; order <= 16; order++) begin
      foreach (next[row, column]) begin
        next[row][column] = 0.0;
        for (int inner = 0; inner < 3; inner++) next[row][column] += term[row][inner] * scaled[inner][column];
        next[row][column] = next[row][column] / order;
      end
      foreach (term[row, column]) begin
        term[row][column] = next[row][column];
        result[row][column] += term[row][column];
      end
    end
    repeat (squarings) begin
      foreach (next[row, column]) begin
        next[row][column] = 0.0;
        for (int inner = 0; inner < 3; inner++) next[row][column] += result[row][inner] * result[inner][column];
      end
      foreach (result[row, column]) result[row][column] = next[row][column];
    end
  endtask

  real conductance, inductance, capacitance;

  task automatic discretize;
    conductance = 1.0 / load_resistance + (damper_resistance > 0 ? 1.0 / (2 * damper_resistance) : 0.0);
    inductance = 2 * choke_inductance;
    capacitance = load_capacitance / 2;
    foreach (augmented[row, column]) augmented[row][column] = 0.0;
    if (capacitance > 0) begin
      // C v' = -i/2 - G v - iL, L iL' = v
      augmented[0][0] = -conductance / capacitance * time_step;
      augmented[0][1] = -1.0 / capacitance * time_step;
      augmented[0][2] = -0.5 / capacitance * time_step;
      augmented[1][0] = 1.0 / inductance * time_step;
    end else begin
      // no capacitance: v = -(i/2 + iL)/G and L iL' = v
      augmented[1][1] = -1.0 / (conductance * inductance) * time_step;
      augmented[1][2] = -0.5 / (conductance * inductance) * time_step;
    end
    exponential();
    phi[0][0] = result[0][0];
    phi[0][1] = result[0][1];
    phi[1][0] = result[1][0];
    phi[1][1] = result[1][1];
    gamma[0] = result[0][2];
    gamma[1] = result[1][2];
  endtask

  // OUTPUT LOOP
  // Path k: i_k = gain_k (1 + dac_step (code_k - 8)) (v_k - compression_k v_k^3) LO_k(t) tail,
  // with v_k = BB[k] - BB[k+3], the gates of its pair. The inputs are read once a step.
  real voltage, choke_current;
  real previous[2];             // the two last linear output voltages

  function automatic real path_input(input int k);
    real bb[PATHS];
    bb[0] = bb0;
    bb[1] = bb1;
    bb[2] = bb2;
    bb[3] = bb3;
    bb[4] = bb4;
    bb[5] = bb5;
    return bb[k] - bb[(k + 3) % PATHS];
  endfunction

  initial begin
    string file;
    real start, stop, current, difference, code;
    set_defaults();
    if ($value$plusargs("params=%s", file)) read_parameters(file);
    check_parameters();
    discretize();
    loaded = 1;
    voltage = 0.0;
    choke_current = 0.0;
    previous[0] = 0.0;
    previous[1] = 0.0;
    tail = 0.0;
    out = 0.0;
    if ($test$plusargs("awake")) tail = 1.0;  // start with the bias at full, as the trim bench does
    stop = 0.0;
    if (ANALOG) forever begin
      #(time_step * 1e9);
      start = stop;
      stop = $realtime * 1e-9;
      tail = ramp(tail, stop, stop - start);
      current = 0.0;
      for (int k = 0; k < PATHS; k++) begin
        if (en[k] !== 1'b1) continue;
        code = trim[4*k+:4];
        difference = path_input(k);
        current += gain[k] * (1 + dac_step * (code - MID_CODE))
                   * (difference - compression[k] * difference ** 3) * lo_share(k, start, stop) * tail;
      end
      if (capacitance > 0) begin
        difference = phi[0][0] * voltage + phi[0][1] * choke_current + gamma[0] * current;
        choke_current = phi[1][0] * voltage + phi[1][1] * choke_current + gamma[1] * current;
        voltage = difference;
      end else begin
        choke_current = phi[1][1] * choke_current + gamma[1] * current;
        voltage = -(current / 2 + choke_current) / conductance;
      end
      // The drains' charge nonlinearity is a small correction on the linear output,
      // taken with a central difference, so the output lags the loop by one step.
      out = previous[0] + output_cubic * (voltage ** 3 - previous[1] ** 3) / (2 * (stop - start));
      previous[1] = previous[0];
      previous[0] = voltage;
    end
  end
endmodule
