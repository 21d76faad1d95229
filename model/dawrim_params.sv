`timescale 1ps / 1fs

package dawrim_params;

  localparam int BANDS = 32;
  localparam int CODES = 16;
  localparam int MAX_POINTS = 8;
  localparam int NETWORKS = 5;
  localparam real F_REF = 250e6;

  // fitted block values, SI units
  real vdd;
  real pfd_reset;
  real r1, c1, c2, r3, c3;
  real preset_tap [4];
  real preset_resistance [4];
  int  ring_points;
  real ring_vctrl [MAX_POINTS];
  real ring_table [BANDS][MAX_POINTS];
  real ring_spline [BANDS][MAX_POINTS][3];
  int  pump_points;
  real pump_vctrl [MAX_POINTS];
  real pump_up [CODES][MAX_POINTS];
  real pump_dn [CODES][MAX_POINTS];
  bit  loaded = 1'b0;

  // run-time settings of a testbench
  real ring_scale = 1.0;
  real ring_correction = 1.0;
  real ring_ceiling = 0.0;
  real ring_slope = 1.0;
  real pump_step = 250.0;
  int  assertion_failures = 0;

  // I_CP R1 K_VCO/N against nominal at each LOCKED check, a figure of its own row
  int  loop_gain_checks = 0;
  int  loop_gain_misses = 0;
  real loop_gain_error = 0.0;

  // filter modes of each network: 0 without preset, 1 + PRESET_SEL with it
  real mode_rate [NETWORKS][3];
  real mode_shape [NETWORKS][3][3];
  real mode_inverse [NETWORKS][3][3];

  typedef struct {
    bit  valid;
    real start;
    int  network;
    real state [3];
    real drive [3];
  } filter_segment_t;

  function automatic void failed(string what);
    assertion_failures++;
    $display("assertion failed at %0.3f ps: %s", $realtime, what);
  endfunction

  // Lines are split into words first, because $sscanf in Verilator 5.046
  // returns -1, not the count matched, when a line ends before its format.
  function automatic void split(string line, ref string words [$]);
    int first;

    words.delete();
    first = -1;
    for (int i = 0; i <= line.len(); i++) begin
      if (i == line.len() || line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == "\r") begin
        if (first >= 0) words.push_back(line.substr(first, i - 1));
        first = -1;
      end else if (first < 0) begin
        first = i;
      end
    end
  endfunction

  // reader
  // One record a line: a key, an index, a count and that many numbers in SI
  // units. A line that starts with # is a comment.
  //   vdd 0 1 V             pfd_reset 0 1 s
  //   filter 0 5 R1 C1 C2 R3 C3
  //   preset SEL 2 Vtap Rsource            for SEL 0 to 3
  //   ring_vctrl 0 N V...   ring BAND N Hz...
  //   pump_vctrl 0 N V...   pump_up CODE N A...   pump_dn CODE N A...
  // Every band and code must be given on the grid of its table.
  function automatic void load(string path);
    int fd, index, count, seen, line_number;
    string line, key, words [$];
    real values [MAX_POINTS];

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open %s", path);
    seen = 0;
    line_number = 0;
    ring_points = 0;
    pump_points = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      split(line, words);
      if (words.size() == 0 || words[0][0] == "#") continue;
      if (words.size() < 3 || $sscanf(words[1], "%d", index) != 1
          || $sscanf(words[2], "%d", count) != 1 || count < 1 || count > MAX_POINTS)
        $fatal(1, "model parameters: bad record header on line %0d", line_number);
      key = words[0];
      if (words.size() != 3 + count)
        $fatal(1, "model parameters: %s %0d holds %0d numbers, not %0d", key, index,
               words.size() - 3, count);
      for (int i = 0; i < count; i++)
        if ($sscanf(words[3 + i], "%f", values[i]) != 1)
          $fatal(1, "model parameters: %s %0d: %s is not a number", key, index, words[3 + i]);

      case (key)
        "vdd": vdd = values[0];
        "pfd_reset": pfd_reset = values[0];
        "filter": begin
          if (count != 5) $fatal(1, "model parameters: filter needs 5 values");
          r1 = values[0]; c1 = values[1]; c2 = values[2]; r3 = values[3]; c3 = values[4];
        end
        "preset": begin
          if (index < 0 || index > 3 || count != 2) $fatal(1, "model parameters: bad preset record");
          preset_tap[index] = values[0];
          preset_resistance[index] = values[1];
        end
        "ring_vctrl": begin
          ring_points = count;
          for (int i = 0; i < count; i++) ring_vctrl[i] = values[i];
        end
        "ring": begin
          if (index < 0 || index >= BANDS || count != ring_points)
            $fatal(1, "model parameters: ring band %0d off the grid", index);
          for (int i = 0; i < count; i++) ring_table[index][i] = values[i];
        end
        "pump_vctrl": begin
          pump_points = count;
          for (int i = 0; i < count; i++) pump_vctrl[i] = values[i];
        end
        "pump_up", "pump_dn": begin
          if (index < 0 || index >= CODES || count != pump_points)
            $fatal(1, "model parameters: %s code %0d off the grid", key, index);
          for (int i = 0; i < count; i++) begin
            if (key == "pump_up") pump_up[index][i] = values[i];
            else pump_dn[index][i] = values[i];
          end
        end
        default: $fatal(1, "model parameters: unknown key %s", key);
      endcase
      seen++;
    end
    $fclose(fd);

    // 3 scalars, 4 preset taps, 2 grids, 32 bands, 32 pump rows
    if (seen != 3 + 4 + 2 + BANDS + 2 * CODES)
      $fatal(1, "model parameters: %0d records in %s, %0d expected", seen, path,
             3 + 4 + 2 + BANDS + 2 * CODES);
    if (ring_points < 3) $fatal(1, "model parameters: the ring needs three control voltages");
    if (pump_points < 2) $fatal(1, "model parameters: the pump needs two control voltages");
    for (int band = 0; band < BANDS; band++) spline_coefficients(band);
    for (int k = 0; k < NETWORKS; k++) filter_modes(k);
    loaded = 1'b1;
  endfunction

  // ring table
  // Each band is a not-a-knot cubic spline through all of its points, the
  // same curve as scipy's CubicSpline (three points give their parabola).
  // Outside the grid the frequency holds its end value: the ring is measured
  // and specified over that range only, and a straight extension let a loop
  // lock at VCTRL up to 0.69 V.
  // ring_spline holds, for the piece that starts at each point, the slope
  // there and the square and cube coefficients in VCTRL from that point.
  function automatic void spline_coefficients(int band);
    real h [MAX_POINTS], secant [MAX_POINTS], slope [MAX_POINTS];
    real lower [MAX_POINTS], diagonal [MAX_POINTS], upper [MAX_POINTS], rhs [MAX_POINTS];
    real span, weight;
    int last;

    last = ring_points - 1;
    for (int i = 0; i < last; i++) begin
      h[i] = ring_vctrl[i + 1] - ring_vctrl[i];
      secant[i] = (ring_table[band][i + 1] - ring_table[band][i]) / h[i];
    end

    // second derivative continuous at inner points
    for (int i = 1; i < last; i++) begin
      lower[i] = h[i];
      diagonal[i] = 2.0 * (h[i - 1] + h[i]);
      upper[i] = h[i - 1];
      rhs[i] = 3.0 * (h[i] * secant[i - 1] + h[i - 1] * secant[i]);
    end

    if (ring_points == 3) begin
      diagonal[0] = 1.0;
      upper[0] = 1.0;
      rhs[0] = 2.0 * secant[0];
      lower[2] = 1.0;
      diagonal[2] = 1.0;
      rhs[2] = 2.0 * secant[1];
    end else begin
      // third derivative continuous at the second and the last but one point
      span = ring_vctrl[2] - ring_vctrl[0];
      diagonal[0] = h[1];
      upper[0] = span;
      rhs[0] = ((h[0] + 2.0 * span) * h[1] * secant[0] + h[0] * h[0] * secant[1]) / span;
      span = ring_vctrl[last] - ring_vctrl[last - 2];
      lower[last] = span;
      diagonal[last] = h[last - 2];
      rhs[last] = (h[last - 1] * h[last - 1] * secant[last - 2]
                   + (2.0 * span + h[last - 1]) * h[last - 2] * secant[last - 1]) / span;
    end

    // Thomas elimination: every pivot stays positive on a rising grid, so
    // none is needed
    for (int i = 1; i <= last; i++) begin
      weight = lower[i] / diagonal[i - 1];
      diagonal[i] -= weight * upper[i - 1];
      rhs[i] -= weight * rhs[i - 1];
    end
    slope[last] = rhs[last] / diagonal[last];
    for (int i = last - 1; i >= 0; i--) slope[i] = (rhs[i] - upper[i] * slope[i + 1]) / diagonal[i];

    for (int i = 0; i < last; i++) begin
      ring_spline[band][i][0] = slope[i];
      ring_spline[band][i][1] = (3.0 * secant[i] - 2.0 * slope[i] - slope[i + 1]) / h[i];
      ring_spline[band][i][2] = (slope[i] + slope[i + 1] - 2.0 * secant[i]) / (h[i] * h[i]);
    end
  endfunction

  function automatic real ring_frequency(int band, real vctrl);
    int last, k;
    real t;

    last = ring_points - 1;
    t = vctrl;
    if (t < ring_vctrl[0]) t = ring_vctrl[0];
    if (t > ring_vctrl[last]) t = ring_vctrl[last];
    k = 0;
    while (k < last - 1 && t >= ring_vctrl[k + 1]) k++;
    t -= ring_vctrl[k];
    return ring_table[band][k]
         + t * (ring_spline[band][k][0] + t * (ring_spline[band][k][1] + t * ring_spline[band][k][2]));
  endfunction

  // ring_slope scales the tuning about the middle preset tap, so that the
  // band table stays as it was and only the gain table moves
  function automatic real ring_output(int band, real vctrl);
    real value, middle;
    value = ring_frequency(band, vctrl);
    if (ring_slope != 1.0) begin
      middle = ring_frequency(band, preset_tap[1]);
      value = middle + ring_slope * (value - middle);
      if (value < 0.1 * middle) value = 0.1 * middle;
    end
    value *= ring_scale * ring_correction;
    if (ring_ceiling > 0.0 && value > ring_ceiling) value = ring_ceiling;
    return value;
  endfunction

  // pump table
  // The up current falls to zero at VDD and the down current at ground,
  // linearly from the grid's ends, so a railed loop stops at the rail.
  function automatic real pump_current(int code, real vctrl, bit down);
    int last, k;
    real a, b, frac;

    last = pump_points - 1;
    a = down ? pump_dn[code][0] : pump_up[code][0];
    b = down ? pump_dn[code][last] : pump_up[code][last];
    if (vctrl <= pump_vctrl[0]) begin
      if (!down) return a;
      return (vctrl <= 0.0) ? 0.0 : a * vctrl / pump_vctrl[0];
    end
    if (vctrl >= pump_vctrl[last]) begin
      if (down) return b;
      return (vctrl >= vdd) ? 0.0 : b * (vdd - vctrl) / (vdd - pump_vctrl[last]);
    end
    k = 0;
    while (vctrl > pump_vctrl[k + 1]) k++;
    frac = (vctrl - pump_vctrl[k]) / (pump_vctrl[k + 1] - pump_vctrl[k]);
    a = down ? pump_dn[code][k] : pump_up[code][k];
    b = down ? pump_dn[code][k + 1] : pump_up[code][k + 1];
    return a + frac * (b - a);
  endfunction

  // checks of the locked loop
  // nominal loop gain: code 7.5 current, R1 and K_VCO/N of the design
  localparam real PUMP_NOMINAL = 10.5e-6;
  localparam real R1_NOMINAL = 12e3;
  localparam real KVN_NOMINAL = 95e6;
  localparam real GAIN_TOLERANCE = 0.15;
  localparam real REACH_LOW = 0.2;
  localparam real REACH_HIGH = 0.5;
  localparam int  REACH_STEPS = 300;

  // The logic's thresholds are integers, good to about 3e-4 of a step, so a position within
  // this much of a half code is a tie and both neighbours are accepted.
  localparam real TRIM_TIE = 0.005;

  // The reach is taken as the lowest and highest frequency over the range, so a band whose
  // frequency does not rise with VCTRL is judged as fairly as one that does.
  function automatic bit band_reaches(int band, real target);
    real value, lowest, highest;

    lowest = ring_output(band, REACH_LOW);
    highest = lowest;
    for (int step = 1; step <= REACH_STEPS; step++) begin
      value = ring_output(band, REACH_LOW + (REACH_HIGH - REACH_LOW) * step / REACH_STEPS);
      if (value < lowest) lowest = value;
      if (value > highest) highest = value;
    end
    return target >= lowest && target <= highest;
  endfunction

  // K_VCO/N as the logic reads a gain-table entry: CNTCLK (f/16) over 2048 REF cycles, at
  // taps taken as 0.2 V apart
  function automatic real table_kvn(int gain, real ratio);
    return real'(gain) * 16.0 * F_REF / 2048.0 / 0.2 / ratio;
  endfunction

  // code in real arithmetic where I_1x 2^((2 code - 15)/15) K_VCO/N is nominal, held to the codes
  function automatic real trim_position(real kvn);
    real position;

    if (!(kvn > 0.0)) return real'(CODES - 1);
    position = 7.5 + 7.5 * $ln(KVN_NOMINAL / kvn) / $ln(2.0);
    if (position < 0.0) position = 0.0;
    if (position > real'(CODES - 1)) position = real'(CODES - 1);
    return position;
  endfunction

  function automatic bit trim_nearest(int code, real kvn);
    real distance;

    distance = trim_position(kvn) - real'(code);
    if (distance < 0.0) distance = -distance;
    return distance <= 0.5 + TRIM_TIE;
  endfunction

  // I_CP R1 K_VCO/N over its nominal, with the mean of the up and down current and the local
  // slope of the ring as the model runs it
  function automatic real loop_gain(int band, int code, real vctrl, real ratio);
    real current, slope;

    current = 0.5 * (pump_current(code, vctrl, 1'b0) + pump_current(code, vctrl, 1'b1));
    slope = (ring_output(band, vctrl + 1e-4) - ring_output(band, vctrl - 1e-4)) / 2e-4;
    return current * r1 * slope / ratio / (PUMP_NOMINAL * R1_NOMINAL * KVN_NOMINAL);
  endfunction

  function automatic void check_reach(int band, real target);
    if (!band_reaches(band, target))
      failed($sformatf("band %0d does not reach %0.6f GHz between %0.1f and %0.1f V", band,
                       target / 1e9, REACH_LOW, REACH_HIGH));
  endfunction

  // SHAPE is the logic's tuning-curve factor at its predicted control voltage
  function automatic void check_trim(int code, int gain, real ratio, real shape);
    real kvn;

    kvn = table_kvn(gain, ratio) * shape;
    if (!trim_nearest(code, kvn))
      failed($sformatf("trim %0d for a gain entry of %0d at N %0.2f (%0.1f MHz/V), nearest code %0.3f",
                       code, gain, ratio, kvn / 1e6, trim_position(kvn)));
  endfunction

  function automatic void check_loop_gain(int band, int code, real vctrl, real ratio);
    real gain, error;

    gain = loop_gain(band, code, vctrl, ratio);
    error = gain > 1.0 ? gain - 1.0 : 1.0 - gain;
    loop_gain_checks++;
    if (error > loop_gain_error) loop_gain_error = error;
    if (error > GAIN_TOLERANCE) begin
      loop_gain_misses++;
      $display("loop gain outside %0.0f%% at %0.3f ps: I_CP R1 K_VCO/N %0.3f of nominal at band %0d, trim %0d, %0.1f mV, N %0.2f",
               100 * GAIN_TOLERANCE, $realtime, gain, band, code, vctrl * 1e3, ratio);
    end
  endfunction

  // Select checker
  // The word is taken from the buses while LOAD, two CK edges late, is high, and adds start on
  // the third CK edge after the reset rises. After a mismatch the checker takes the EBRM's
  // accumulator and keeps quiet until the next word or reset, so a broken EBRM reports once a word.
  class select_checker;
    string name;
    int failures;
    int edges;
    logic [6:0] sum, s_word, r_word;
    logic [1:0] load_retimed;
    bit latch_open, quiet;
    int since_reset;

    function new(string label);
      name = label;
      failures = 0;
      edges = 0;
      sum = '0;
      s_word = '0;
      r_word = '0;
      load_retimed = '0;
      latch_open = 1'b0;
      quiet = 1'b0;
      since_reset = 0;
    endfunction

    function void clear();
      sum = '0;
      since_reset = 0;
      quiet = 1'b0;
    endfunction

    // at a rising CK edge, before the EBRM's registers take their new values
    function void clock_edge(logic select, logic [6:0] ebrm_acc, logic [6:0] s, logic [6:0] r,
                             logic load_word, logic rst_n);
      edges++;
      if (select !== sum[6]) begin
        if (!quiet) begin
          failures++;
          failed($sformatf("%0s is %b where the checker's accumulator holds %0d", name, select,
                           $signed(sum)));
        end
        quiet = 1'b1;
        sum = ebrm_acc;
      end

      if (rst_n !== 1'b1) clear();
      else if (since_reset < 2) since_reset++;
      else sum += sum[6] ? s_word : r_word;

      load_retimed = {load_retimed[0], load_word};
      if (load_retimed[1] === 1'b1) begin
        if (!latch_open) quiet = 1'b0;
        s_word = s;
        r_word = r;
      end
      latch_open = load_retimed[1] === 1'b1;
    endfunction
  endclass

  // filter modes
  // C dv/dt = -G v + u is made symmetric as M = C^-1/2 G C^-1/2 and
  // diagonalised by Jacobi rotations, so v = C^-1/2 Q z with z decaying
  // at the eigenvalues of M. One rate is zero without the preset.
  function automatic void filter_modes(int network);
    real m [3][3], q [3][3], root [3], g1, g3, gs, theta, t, c, s, mpq, mqp;
    int p, r;

    g1 = 1.0 / r1;
    g3 = 1.0 / r3;
    gs = (network == 0) ? 0.0 : 1.0 / preset_resistance[network - 1];
    root[0] = $sqrt(c1);
    root[1] = $sqrt(c2);
    root[2] = $sqrt(c3);
    m[0][0] = (g1 + gs) / c1;
    m[1][1] = (g1 + g3) / c2;
    m[2][2] = g3 / c3;
    m[0][1] = -g1 / (root[0] * root[1]);
    m[1][0] = m[0][1];
    m[1][2] = -g3 / (root[1] * root[2]);
    m[2][1] = m[1][2];
    m[0][2] = 0.0;
    m[2][0] = 0.0;
    for (int i = 0; i < 3; i++)
      for (int j = 0; j < 3; j++) q[i][j] = (i == j) ? 1.0 : 0.0;

    for (int sweep = 0; sweep < 50; sweep++) begin
      if (m[0][1] * m[0][1] + m[0][2] * m[0][2] + m[1][2] * m[1][2]
          <= 1e-30 * (m[0][0] * m[0][0] + m[1][1] * m[1][1] + m[2][2] * m[2][2])) break;
      for (int pair = 0; pair < 3; pair++) begin
        p = (pair == 2) ? 1 : 0;
        r = (pair == 0) ? 1 : 2;
        if (m[p][r] != 0.0) begin
          theta = (m[r][r] - m[p][p]) / (2.0 * m[p][r]);
          t = ((theta >= 0.0) ? 1.0 : -1.0) / (((theta < 0.0) ? -theta : theta) + $sqrt(theta * theta + 1.0));
          c = 1.0 / $sqrt(t * t + 1.0);
          s = t * c;
          for (int k = 0; k < 3; k++) begin
            mpq = m[k][p];
            mqp = m[k][r];
            m[k][p] = c * mpq - s * mqp;
            m[k][r] = s * mpq + c * mqp;
          end
          for (int k = 0; k < 3; k++) begin
            mpq = m[p][k];
            mqp = m[r][k];
            m[p][k] = c * mpq - s * mqp;
            m[r][k] = s * mpq + c * mqp;
          end
          for (int k = 0; k < 3; k++) begin
            mpq = q[k][p];
            mqp = q[k][r];
            q[k][p] = c * mpq - s * mqp;
            q[k][r] = s * mpq + c * mqp;
          end
        end
      end
    end

    for (int k = 0; k < 3; k++) begin
      mode_rate[network][k] = m[k][k];
      for (int i = 0; i < 3; i++) begin
        mode_shape[network][i][k] = q[i][k] / root[i];
        mode_inverse[network][k][i] = q[i][k] * root[i];
      end
    end
  endfunction

  // (exp(x) - 1) / x, exact near zero
  function automatic real growth(real x);
    if (x > -1e-6 && x < 1e-6) return 1.0 + x / 2.0 + x * x / 6.0;
    return ($exp(x) - 1.0) / x;
  endfunction

  // segment of constant inputs from START (ps): pump current into the
  // ICP node, and the preset tap through its source resistance when on
  function automatic filter_segment_t filter_segment(real start, int network, real voltage [3],
                                                     real current);
    filter_segment_t segment;
    real input_rate [3];

    input_rate[0] = (network == 0) ? 0.0
                  : preset_tap[network - 1] / (preset_resistance[network - 1] * c1);
    input_rate[1] = current / c2;
    input_rate[2] = 0.0;
    segment.valid = 1'b1;
    segment.start = start;
    segment.network = network;
    for (int k = 0; k < 3; k++) begin
      segment.state[k] = 0.0;
      segment.drive[k] = 0.0;
      for (int i = 0; i < 3; i++) begin
        segment.state[k] += mode_inverse[network][k][i] * voltage[i];
        segment.drive[k] += mode_inverse[network][k][i] * input_rate[i];
      end
    end
    return segment;
  endfunction

  function automatic real filter_voltage(filter_segment_t segment, int node, real now);
    real span, x, value;

    span = (now - segment.start) * 1e-12;
    value = 0.0;
    for (int k = 0; k < 3; k++) begin
      x = -mode_rate[segment.network][k] * span;
      value += mode_shape[segment.network][node][k]
             * ($exp(x) * segment.state[k] + segment.drive[k] * span * growth(x));
    end
    return value;
  endfunction

endpackage
