// =============================================================================
// nw_dac_model.sv: real-number model of the DAC and hold channels
// =============================================================================

`timescale 1us/1ns

module nw_dac_model #(
  // A copy that ignores +nw_noise, run beside a noisy one as its reference
  parameter bit QUIET = 1'b0
) (
  input  logic [8:0] code,
  input  logic       smp_a,
  input  logic       smp_b,
  output real        vdac,
  output real        dac_out,
  output real        hold_a,
  output real        hold_b,
  output real        we_a,
  output real        we_b
);

  // ---------------------------------------------------------------------------
  // Parameters
  // ---------------------------------------------------------------------------

  // Ideal and noiseless until +nw_params=FILE names a parameter file, which
  // model/model_params.py writes from the block runs of one corner.

  localparam int  TERM      = 9;     // switch index of the terminating leg
  localparam int  ORDER     = 3;     // offset polynomials, in (level - LEVEL_MID)
  localparam real LEVEL_MID = 0.9;
  localparam int  PASSES    = 4;     // ladder solutions, each with the last one's switch voltages
  localparam int  HIGH_ENDS = 10;    // high rail: the nine PMOS sources, the port
  localparam int  LOW_ENDS  = 11;    // low rail: the nine NMOS sources, the terminating NMOS, the port

  // references and ladder
  real vrefh       = 1.4;
  real vrefl       = 0.4;
  real r_reference = 0.0;            // source resistance of each reference
  real r_unit      = 20.0e3;         // rppd unit of the legs and the upper series units
  real r_unit_long = 20.0e3;         // rppd unit of the four lower series units

  // Switch resistance with v from drain to source: r / (1 + a v)
  real r_nmos [0:TERM];
  real a_nmos [0:TERM];
  real r_pmos [0:TERM-1];
  real a_pmos [0:TERM-1];

  // Wires of the drawn ladder, which model/model_params.py reads from the
  // sign-off netlist's nw_ladder: the conductance in S between the three
  // ends of each tap (0 its leg, 1 the part below, 2 the part above; at tap 0
  // the terminating leg is below, at tap 8, VDAC, the port is above), the
  // resistance in Ohm along each leg between its two units and from its
  // second unit to the switch that is on, and the conductance in S between
  // each two ends of each rail.
  real g_tap    [0:8][0:2][0:2];
  real r_mid    [0:TERM];
  real r_wire_n [0:TERM];
  real r_wire_p [0:TERM-1];
  real g_high   [0:HIGH_ENDS-1][0:HIGH_ENDS-1];
  real g_low    [0:LOW_ENDS-1][0:LOW_ENDS-1];

  // Driver output minus input, a polynomial in the input level
  localparam int MAIN   = 0;
  localparam int HOLD_A = 1;
  localparam int HOLD_B = 2;
  real offset_term [MAIN:HOLD_B][0:ORDER];

  // Output noise density white^2 (1 + corner / f), white in V/rtHz and corner
  // in Hz. main_wide is the rms noise at the hold node above half the noise
  // rate, which each sample folds into the band.
  real white  [MAIN:HOLD_B];
  real corner [MAIN:HOLD_B];
  real main_wide = 0.0;

  // Step response of each driver each way, rising (UP) and falling (DOWN),
  // from the block runs: natural frequency in rad/s and damping of a
  // two-pole response, slew in V/s, and output current while slewing in A.
  // HOLD is both hold drivers, one cell.
  localparam int HOLD = 1;
  localparam int UP   = 0;
  localparam int DOWN = 1;
  real omega [MAIN:HOLD][UP:DOWN];
  real zeta  [MAIN:HOLD][UP:DOWN];
  real slew  [MAIN:HOLD][UP:DOWN];
  real limit [MAIN:HOLD][UP:DOWN];

  // VDAC at each code, solved the first time the code comes
  bit  measured = 1'b0;
  bit  solved [0:511];
  real level  [0:511];

  // Set once the files are read, so that every stage is evaluated at time 0
  // even when its inputs never change.
  bit  ready = 1'b0;

  task automatic clear_parameters();
    for (int k = 0; k <= TERM; k++) begin
      r_nmos[k] = 0.0;
      a_nmos[k] = 0.0;
      if (k < TERM) begin
        r_pmos[k] = 0.0;
        a_pmos[k] = 0.0;
      end
    end
    for (int k = 0; k <= TERM; k++) begin
      r_mid[k]    = 0.0;
      r_wire_n[k] = 0.0;
      if (k < TERM) r_wire_p[k] = 0.0;
    end
    for (int k = 0; k <= 8; k++)
      for (int i = 0; i < 3; i++)
        for (int j = 0; j < 3; j++) g_tap[k][i][j] = 0.0;
    for (int i = 0; i < LOW_ENDS; i++)
      for (int j = 0; j < LOW_ENDS; j++) begin
        g_low[i][j] = 0.0;
        if (i < HIGH_ENDS && j < HIGH_ENDS) g_high[i][j] = 0.0;
      end
    for (int d = MAIN; d <= HOLD; d++)
      for (int way = UP; way <= DOWN; way++) begin
        omega[d][way] = 0.0;
        zeta[d][way]  = 0.0;
        slew[d][way]  = 0.0;
        limit[d][way] = 0.0;
      end
    for (int d = MAIN; d <= HOLD_B; d++) begin
      white[d]  = 0.0;
      corner[d] = 0.0;
      for (int i = 0; i <= ORDER; i++) offset_term[d][i] = 0.0;
    end
  endtask

  // ---------------------------------------------------------------------------
  // Parameter file
  // ---------------------------------------------------------------------------

  // One 'name value' a line, '#' comments. Each name at most once; every
  // name is required, but the drivers' step responses only with +nw_time and
  // the noise sizes only with +nw_noise (and not in a QUIET copy).
  localparam int WIRES = 9 * 3 + 3 * TERM + 2 + HIGH_ENDS * (HIGH_ENDS - 1) / 2 + LOW_ENDS * (LOW_ENDS - 1) / 2;
  localparam int NAMES = 5 + 4 * TERM + 2 + 3 * (ORDER + 1) + 7 + 16 + WIRES;

  string names [0:NAMES-1];

  function automatic string stage(input int d);
    return (d == MAIN) ? "main" : "hold";
  endfunction

  function automatic string direction(input int way);
    return (way == UP) ? "up" : "down";
  endfunction

  task automatic list_names();
    int n;
    n = 0;
    names[n++] = "vrefh";
    names[n++] = "vrefl";
    names[n++] = "r_reference";
    names[n++] = "r_unit";
    names[n++] = "r_unit_long";
    for (int k = 0; k < TERM; k++) begin
      names[n++] = $sformatf("r_nmos_%0d", k);
      names[n++] = $sformatf("a_nmos_%0d", k);
      names[n++] = $sformatf("r_pmos_%0d", k);
      names[n++] = $sformatf("a_pmos_%0d", k);
    end
    names[n++] = "r_nmos_term";
    names[n++] = "a_nmos_term";
    for (int k = 0; k <= 8; k++)
      for (int i = 0; i < 3; i++)
        for (int j = i + 1; j < 3; j++) names[n++] = $sformatf("g_tap%0d_%0d%0d", k, i, j);
    for (int k = 0; k < TERM; k++) begin
      names[n++] = $sformatf("r_mid_%0d", k);
      names[n++] = $sformatf("r_wire_n_%0d", k);
      names[n++] = $sformatf("r_wire_p_%0d", k);
    end
    names[n++] = "r_mid_term";
    names[n++] = "r_wire_term";
    for (int i = 0; i < HIGH_ENDS; i++)
      for (int j = i + 1; j < HIGH_ENDS; j++) names[n++] = $sformatf("g_high_%0d_%0d", i, j);
    for (int i = 0; i < LOW_ENDS; i++)
      for (int j = i + 1; j < LOW_ENDS; j++) names[n++] = $sformatf("g_low_%0d_%0d", i, j);
    for (int i = 0; i <= ORDER; i++) begin
      names[n++] = $sformatf("offset_main_%0d", i);
      names[n++] = $sformatf("offset_hold_a_%0d", i);
      names[n++] = $sformatf("offset_hold_b_%0d", i);
    end
    names[n++] = "main_white";
    names[n++] = "main_corner";
    names[n++] = "main_wide";
    names[n++] = "hold_a_white";
    names[n++] = "hold_a_corner";
    names[n++] = "hold_b_white";
    names[n++] = "hold_b_corner";
    for (int d = MAIN; d <= HOLD; d++)
      for (int way = UP; way <= DOWN; way++) begin
        names[n++] = {stage(d), "_omega_", direction(way)};
        names[n++] = {stage(d), "_zeta_", direction(way)};
        names[n++] = {stage(d), "_slew_", direction(way)};
        names[n++] = {stage(d), "_limit_", direction(way)};
      end
  endtask

  // Icarus 13 takes the first label of a case statement on a string whatever
  // the string holds, so the names are matched with ==.
  task automatic take(input string name, input real value);
    if (name == "vrefh")         vrefh          = value;
    if (name == "vrefl")         vrefl          = value;
    if (name == "r_reference")   r_reference    = value;
    if (name == "r_unit")        r_unit         = value;
    if (name == "r_unit_long")   r_unit_long    = value;
    if (name == "r_nmos_term")   r_nmos[TERM]   = value;
    if (name == "a_nmos_term")   a_nmos[TERM]   = value;
    if (name == "r_mid_term")    r_mid[TERM]    = value;
    if (name == "r_wire_term")   r_wire_n[TERM] = value;
    if (name == "main_white")    white[MAIN]    = value;
    if (name == "main_corner")   corner[MAIN]   = value;
    if (name == "main_wide")     main_wide      = value;
    if (name == "hold_a_white")  white[HOLD_A]  = value;
    if (name == "hold_a_corner") corner[HOLD_A] = value;
    if (name == "hold_b_white")  white[HOLD_B]  = value;
    if (name == "hold_b_corner") corner[HOLD_B] = value;
    for (int k = 0; k < TERM; k++) begin
      if (name == $sformatf("r_nmos_%0d", k)) r_nmos[k] = value;
      if (name == $sformatf("a_nmos_%0d", k)) a_nmos[k] = value;
      if (name == $sformatf("r_pmos_%0d", k)) r_pmos[k] = value;
      if (name == $sformatf("a_pmos_%0d", k)) a_pmos[k] = value;
      if (name == $sformatf("r_mid_%0d", k))    r_mid[k]    = value;
      if (name == $sformatf("r_wire_n_%0d", k)) r_wire_n[k] = value;
      if (name == $sformatf("r_wire_p_%0d", k)) r_wire_p[k] = value;
    end
    if (name.substr(0, 4) == "g_tap")
      for (int k = 0; k <= 8; k++)
        for (int i = 0; i < 3; i++)
          for (int j = i + 1; j < 3; j++)
            if (name == $sformatf("g_tap%0d_%0d%0d", k, i, j)) begin
              g_tap[k][i][j] = value;
              g_tap[k][j][i] = value;
            end
    if (name.substr(0, 5) == "g_high")
      for (int i = 0; i < HIGH_ENDS; i++)
        for (int j = i + 1; j < HIGH_ENDS; j++)
          if (name == $sformatf("g_high_%0d_%0d", i, j)) begin
            g_high[i][j] = value;
            g_high[j][i] = value;
          end
    if (name.substr(0, 4) == "g_low")
      for (int i = 0; i < LOW_ENDS; i++)
        for (int j = i + 1; j < LOW_ENDS; j++)
          if (name == $sformatf("g_low_%0d_%0d", i, j)) begin
            g_low[i][j] = value;
            g_low[j][i] = value;
          end
    for (int d = MAIN; d <= HOLD; d++)
      for (int way = UP; way <= DOWN; way++) begin
        if (name == {stage(d), "_omega_", direction(way)}) omega[d][way] = value;
        if (name == {stage(d), "_zeta_", direction(way)})  zeta[d][way]  = value;
        if (name == {stage(d), "_slew_", direction(way)})  slew[d][way]  = value;
        if (name == {stage(d), "_limit_", direction(way)}) limit[d][way] = value;
      end
    for (int i = 0; i <= ORDER; i++) begin
      if (name == $sformatf("offset_main_%0d", i))   offset_term[MAIN][i]   = value;
      if (name == $sformatf("offset_hold_a_%0d", i)) offset_term[HOLD_A][i] = value;
      if (name == $sformatf("offset_hold_b_%0d", i)) offset_term[HOLD_B][i] = value;
    end
  endtask

  function automatic bit needed(input string name);
    bit step, noise;
    noise = name == "main_white" || name == "main_corner" || name == "main_wide" || name == "hold_a_white"
            || name == "hold_a_corner" || name == "hold_b_white" || name == "hold_b_corner";
    step  = 1'b0;
    for (int d = MAIN; d <= HOLD; d++)
      for (int way = UP; way <= DOWN; way++)
        step |= name == {stage(d), "_omega_", direction(way)} || name == {stage(d), "_zeta_", direction(way)}
                || name == {stage(d), "_slew_", direction(way)} || name == {stage(d), "_limit_", direction(way)};
    if (noise)     needed = !QUIET && $test$plusargs("nw_noise");
    else if (step) needed = $test$plusargs("nw_time");
    else           needed = 1'b1;
  endfunction

  task automatic read_parameters(input string path);
    int    fd, fields, n;
    bit    given [0:NAMES-1];
    string line, name;
    real   value;

    for (n = 0; n < NAMES; n++) given[n] = 1'b0;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "nw_dac_model: cannot open parameter file %s", path);
    while ($fgets(line, fd) != 0) begin
      name   = "";
      fields = $sscanf(line, "%s %f", name, value);
      if (fields <= 0 || name.substr(0, 0) == "#") continue;
      if (fields != 2) $fatal(1, "nw_dac_model: %s: not a 'name value' line: %s", path, line);
      for (n = 0; n < NAMES && names[n] != name; n++) ;
      if (n == NAMES) $fatal(1, "nw_dac_model: %s: unknown name %s", path, name);
      if (given[n])   $fatal(1, "nw_dac_model: %s: %s given twice", path, name);
      given[n] = 1'b1;
      take(name, value);
    end
    $fclose(fd);
    for (n = 0; n < NAMES; n++)
      if (!given[n] && needed(names[n])) $fatal(1, "nw_dac_model: %s: no value for %s", path, names[n]);

    for (int k = 0; k < 512; k++) solved[k] = 1'b0;
    measured = 1'b1;
  endtask

  // ---------------------------------------------------------------------------
  // Noise sequences
  // ---------------------------------------------------------------------------

  // +nw_noise=FILE names seeded sequences of unit size at one rate, written by
  // model/model_bench.py: for each driver a white one of unit variance and
  // a flicker one of density 1/f in 1/Hz, and for the main driver a second
  // white one for its noise above half the rate. The hold drivers' noise is
  // continuous at WE; the main driver's reaches a hold output only through
  // the value that the capacitor keeps when its switch opens.

  localparam int SEQUENCES = 7;
  localparam int WIDE      = 2;      // column of the main driver's wideband sequence

  bit  noisy   = 1'b0;
  real rate    = 0.0;
  int  samples = 0;
  real noise_values [];

  function automatic real unit_noise(input int column);
    int k;
    k = int'($floor($realtime * 1.0e-6 * rate));
    if (k >= samples) $fatal(1, "nw_dac_model: the noise sequences end at %0d samples", samples);
    return noise_values[k * SEQUENCES + column];
  endfunction

  // white and flicker columns: 0 and 1 main, 3 and 4 hold A, 5 and 6 hold B
  function automatic real driver_noise(input int d);
    int column;
    column = (d == MAIN) ? 0 : 2 * d + 1;
    return white[d] * (  $sqrt(rate / 2.0) * unit_noise(column)
                       + $sqrt(corner[d])  * unit_noise(column + 1));
  endfunction

  task automatic read_noise(input string path);
    int  fd;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "nw_dac_model: cannot open noise file %s", path);
    if ($fscanf(fd, "rate_hz %f samples %d\n", rate, samples) != 2 || rate <= 0.0 || samples <= 0)
      $fatal(1, "nw_dac_model: %s: no 'rate_hz R samples N' header", path);
    noise_values = new[samples * SEQUENCES];
    for (int k = 0; k < samples * SEQUENCES; k++) begin
      if ($fscanf(fd, "%f", value) != 1)
        $fatal(1, "nw_dac_model: %s: ends after %0d values", path, k);
      noise_values[k] = value;
    end
    $fclose(fd);
    noisy = 1'b1;
  endtask

  // noise at WE, renewed at the rate of the sequences
  real noise_we_a = 0.0;
  real noise_we_b = 0.0;

  // One initial block, so that the tables are set before the file is read
  initial begin
    string path;
    clear_parameters();
    list_names();
    if ($value$plusargs("nw_params=%s", path)) read_parameters(path);
    if (!QUIET && $value$plusargs("nw_noise=%s", path)) begin
      if (!measured) $fatal(1, "nw_dac_model: +nw_noise needs +nw_params for the noise sizes");
      read_noise(path);
    end
    ready = 1'b1;

    if (noisy)
      forever begin
        noise_we_a = driver_noise(HOLD_A);
        noise_we_b = driver_noise(HOLD_B);
        #(1.0e6 / rate);
      end
  end

  // ---------------------------------------------------------------------------
  // Ladder
  // ---------------------------------------------------------------------------

  // Taps 0 to 7 as drawn, and VDAC as tap 8. Each leg is two units and its
  // switch, the terminating leg hangs on tap 0 through an NMOS held on, and
  // series unit k joins tap k to tap k + 1. With the wires, each tap is three
  // ends, each rail one end for each switch and one for the port, and each
  // reference drives its port through r_reference.
  //
  // The ladder is solved by Kirchhoff's current law at every end: the sum of
  // g (v_other - v) over the conductances at an end is zero, and a node held
  // by a source has the row v = its value. The switches are the one part
  // that is not linear: each pass takes each switch at the resistance of its
  // voltage in the pass before, v from drain to source, r / (1 + a v).

  localparam int HIGH_NODE   = 27;                       // after the taps' 27 ends
  localparam int LOW_NODE    = HIGH_NODE + HIGH_ENDS;
  localparam int SOURCE_HIGH = LOW_NODE + LOW_ENDS;      // the references behind r_reference
  localparam int SOURCE_LOW  = SOURCE_HIGH + 1;
  localparam int NODES       = SOURCE_LOW + 1;

  // the nodal equations of one pass: conductances, and the sources' column
  real nodal  [0:NODES-1][0:NODES];
  real node_v [0:NODES-1];

  function automatic real ideal(input logic [8:0] value);
    return vrefl + (vrefh - vrefl) * real'(value) / 512.0;
  endfunction

  function automatic real series(input int k);
    return (k < 4) ? r_unit_long : r_unit;
  endfunction

  function automatic real switch_resistance(input logic [8:0] value, input int k, input real v);
    if (k < TERM && value[k]) return r_pmos[k] / (1.0 + a_pmos[k] * v);
    else                      return r_nmos[k] / (1.0 + a_nmos[k] * v);
  endfunction

  function automatic int tap_end(input int k, input int e);
    return 3 * k + e;
  endfunction

  // the tap end at the top of leg k, and the rail end at its switch's source
  function automatic int leg_top(input int k);
    return (k == TERM) ? tap_end(0, 1) : tap_end(k, 0);
  endfunction

  function automatic int leg_rail(input logic [8:0] value, input int k);
    return (k < TERM && value[k]) ? HIGH_NODE + k : LOW_NODE + k;
  endfunction

  // units and wires of leg k, without its switch
  function automatic real leg_parts(input logic [8:0] value, input int k);
    return 2.0 * r_unit + r_mid[k] + ((k < TERM && value[k]) ? r_wire_p[k] : r_wire_n[k]);
  endfunction

  task automatic conduct(input int a, input int b, input real g);
    nodal[a][a] += g;
    nodal[b][b] += g;
    nodal[a][b] -= g;
    nodal[b][a] -= g;
  endtask

  task automatic hold_node(input int a, input real v);
    for (int c = 0; c < NODES; c++) nodal[a][c] = 0.0;
    nodal[a][a]     = 1.0;
    nodal[a][NODES] = v;
  endtask

  // Gaussian elimination in node order: every row that is not held keeps its
  // diagonal the largest, so no row is exchanged. Most ends touch few others,
  // so each pivot row's nonzero columns are listed once and only those are
  // taken from the rows below.
  task automatic solve_nodes();
    real factor;
    int  used [0:NODES];
    int  count;
    for (int p = 0; p < NODES; p++) begin
      count = 0;
      for (int c = p + 1; c <= NODES; c++)
        if (nodal[p][c] != 0.0) used[count++] = c;
      for (int r = p + 1; r < NODES; r++)
        if (nodal[r][p] != 0.0) begin
          factor      = nodal[r][p] / nodal[p][p];
          nodal[r][p] = 0.0;
          for (int n = 0; n < count; n++) nodal[r][used[n]] -= factor * nodal[p][used[n]];
        end
    end
    for (int p = NODES - 1; p >= 0; p--) begin
      node_v[p] = nodal[p][NODES];
      for (int c = p + 1; c < NODES; c++) node_v[p] -= nodal[p][c] * node_v[c];
      node_v[p] /= nodal[p][p];
    end
  endtask

  function automatic real ladder(input logic [8:0] value);
    real v_switch [0:TERM];
    real r_switch, i_leg;

    for (int k = 0; k <= TERM; k++) v_switch[k] = 0.0;
    for (int pass = 0; pass < PASSES; pass++) begin
      for (int a = 0; a < NODES; a++)
        for (int b = 0; b <= NODES; b++) nodal[a][b] = 0.0;
      for (int k = 0; k <= 8; k++)
        for (int i = 0; i < 3; i++)
          for (int j = i + 1; j < 3; j++) conduct(tap_end(k, i), tap_end(k, j), g_tap[k][i][j]);
      for (int k = 0; k < 8; k++) conduct(tap_end(k, 2), tap_end(k + 1, 1), 1.0 / series(k));
      for (int i = 0; i < LOW_ENDS; i++)
        for (int j = i + 1; j < LOW_ENDS; j++) begin
          conduct(LOW_NODE + i, LOW_NODE + j, g_low[i][j]);
          if (j < HIGH_ENDS) conduct(HIGH_NODE + i, HIGH_NODE + j, g_high[i][j]);
        end
      for (int k = 0; k <= TERM; k++)
        conduct(leg_top(k), leg_rail(value, k),
                1.0 / (leg_parts(value, k) + switch_resistance(value, k, v_switch[k])));
      if (r_reference > 0.0) begin
        conduct(HIGH_NODE + HIGH_ENDS - 1, SOURCE_HIGH, 1.0 / r_reference);
        conduct(LOW_NODE + LOW_ENDS - 1, SOURCE_LOW, 1.0 / r_reference);
      end else begin
        hold_node(HIGH_NODE + HIGH_ENDS - 1, vrefh);
        hold_node(LOW_NODE + LOW_ENDS - 1, vrefl);
      end
      hold_node(SOURCE_HIGH, vrefh);
      hold_node(SOURCE_LOW, vrefl);
      solve_nodes();

      for (int k = 0; k <= TERM; k++) begin
        r_switch    = switch_resistance(value, k, v_switch[k]);
        i_leg       = (node_v[leg_top(k)] - node_v[leg_rail(value, k)]) / (leg_parts(value, k) + r_switch);
        v_switch[k] = i_leg * r_switch;
      end
    end

    return node_v[tap_end(8, 2)];
  endfunction

  // ---------------------------------------------------------------------------
  // Drivers
  // ---------------------------------------------------------------------------

  function automatic real offset(input int d, input real level);
    real sum = 0.0;
    for (int i = ORDER; i >= 0; i--) sum = sum * (level - LEVEL_MID) + offset_term[d][i];
    return sum;
  endfunction

  // An unknown or high-impedance bit of the code gives VDAC no value: it is
  // NaN, which every stage after it carries, and a code that is still
  // unknown 1 ns later (past the resolution of a reset at time 0) is an error.
  function automatic real NAN();
    return $bitstoreal(64'h7FF8_0000_0000_0000);
  endfunction

  function automatic real level_at(input logic [8:0] value);
    if (!solved[value]) begin
      level[value]  = ladder(value);
      solved[value] = 1'b1;
    end
    return level[value];
  endfunction

  always @(code or ready) vdac = $isunknown(code) ? NAN() : measured ? level_at(code) : ideal(code);

  always @(code or ready)
    if ($isunknown(code)) begin
      #0.001;
      if ($isunknown(code))
        $error("nw_dac_model: code %b is unknown at %.3f us; the outputs are NaN", code, $realtime);
    end

  // ---------------------------------------------------------------------------
  // Time
  // ---------------------------------------------------------------------------

  // Without +nw_time every stage follows its input at once, as in the DC
  // comparison and the long profile runs. With it, DAC_OUT and each WE follow
  // their targets through a two-pole response whose rate of change is
  // clamped to the driver's slew each way; a hold driver's slew is also kept
  // to its largest current into the line, +nw_cline=C (30 nF by default)
  // beside the electrode model's 2 nF. The main driver's response was run
  // with both hold capacitors on DAC_OUT, the hold driver's into the line.
  bit  timed = 1'b0;
  real c_line = 30.0e-9;
  localparam real C_ELECTRODE = 2.0e-9;
  real dt = 0.05;                    // us, at most a twentieth of 1 / omega

  real main_target;
  real we_a_target, we_b_target;

  always @(vdac or ready) main_target = vdac + offset(MAIN, vdac);
  always @(hold_a or ready) we_a_target = hold_a + offset(HOLD_A, hold_a);
  always @(hold_b or ready) we_b_target = hold_b + offset(HOLD_B, hold_b);

  // One step of the slew-limited two-pole response: (v, w) is the output and
  // its rate in V/us. The way is that of the target's last move, rising or
  // falling, so that a step keeps its own response through its overshoot.
  task automatic advance(input int d, input real target, inout real v, inout real w,
                         inout real last, inout int way, input real c_load);
    real w0, rate;
    if (target != last) way = (target > last) ? UP : DOWN;
    last = target;
    w0   = omega[d][way] * 1.0e-6;
    rate = slew[d][way] * 1.0e-6;
    if (c_load > 0.0 && limit[d][way] / c_load * 1.0e-6 < rate) rate = limit[d][way] / c_load * 1.0e-6;
    w = w + (w0 * w0 * (target - v) - 2.0 * zeta[d][way] * w0 * w) * dt;
    if (w > rate)  w = rate;
    if (w < -rate) w = -rate;
    v = v + w * dt;
  endtask

  initial begin
    real v_main, w_main, v_a, w_a, v_b, w_b, last_main, last_a, last_b, fastest;
    int  way_main, way_a, way_b;
    timed = $test$plusargs("nw_time");
    if ($value$plusargs("nw_cline=%f", c_line) && c_line < 0.0)
      $fatal(1, "nw_dac_model: +nw_cline is negative");
    wait (ready);
    if (timed) begin
      if (!measured) $fatal(1, "nw_dac_model: +nw_time needs +nw_params for the step responses");
      fastest = 0.0;
      for (int d = MAIN; d <= HOLD; d++)
        for (int way = UP; way <= DOWN; way++) begin
          if (!(omega[d][way] > 0.0 && zeta[d][way] > 0.0 && slew[d][way] > 0.0 && limit[d][way] > 0.0))
            $fatal(1, "nw_dac_model: the step response of the %s driver %s is not positive",
                   stage(d), direction(way));
          if (omega[d][way] > fastest) fastest = omega[d][way];
        end
      if (dt > 0.05 / (fastest * 1.0e-6)) dt = 0.05 / (fastest * 1.0e-6);
      // From rest, 1 ns after the start: DAC_OUT at its target, and 1 ns
      // later each WE at its own, once the hold nodes have taken DAC_OUT.
      #0.001;
      v_main    = main_target;
      w_main    = 0.0;
      last_main = main_target;
      way_main  = UP;
      dac_out = v_main;
      #0.001;
      v_a = we_a_target;
      v_b = we_b_target;
      w_a = 0.0;
      w_b = 0.0;
      last_a = we_a_target;
      last_b = we_b_target;
      way_a  = UP;
      way_b  = UP;
      forever begin
        dac_out = v_main;
        we_a    = v_a + noise_we_a;
        we_b    = v_b + noise_we_b;
        #(dt);
        advance(MAIN, main_target, v_main, w_main, last_main, way_main, 0.0);
        advance(HOLD, we_a_target, v_a, w_a, last_a, way_a, c_line + C_ELECTRODE);
        advance(HOLD, we_b_target, v_b, w_b, last_b, way_b, c_line + C_ELECTRODE);
      end
    end
  end

  always @(main_target) if (!timed) dac_out = main_target;

  // ---------------------------------------------------------------------------
  // Hold channels
  // ---------------------------------------------------------------------------

  // A closed switch tracks DAC_OUT; the capacitor keeps the value at the
  // opening edge, with the main driver's noise of that instant.

  function automatic real sampled_noise();
    if (!noisy) return 0.0;
    return driver_noise(MAIN) + main_wide * unit_noise(WIDE);
  endfunction

  initial begin
    hold_a = vrefl;
    hold_b = vrefl;
  end

  always @(dac_out or smp_a or ready) if (smp_a) hold_a = dac_out;
  always @(dac_out or smp_b or ready) if (smp_b) hold_b = dac_out;

  always @(negedge smp_a) hold_a = hold_a + sampled_noise();
  always @(negedge smp_b) hold_b = hold_b + sampled_noise();

  always @(we_a_target or noise_we_a) if (!timed) we_a = we_a_target + noise_we_a;
  always @(we_b_target or noise_we_b) if (!timed) we_b = we_b_target + noise_we_b;

endmodule
