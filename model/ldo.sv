// Real-number model of the gatefeed_ldo regulator, integrated at a fixed step with parameters from its block simulations.
`timescale 1ns / 1ps

module ldo #(
    parameter PARAMS = "ldo_params.txt",  // +ldo_params=FILE overrides
    parameter real STEP_NS = 0.1,
    parameter real REF_OHMS = 10e3  // source resistance of the reference, as in the datasheet's benches
) (
    input  real vin,    // V
    input  real vref,   // V, open-circuit voltage of the reference
    input  real iload,  // A, drawn from vout
    input  logic [24:21] sel,  // tap selects, as at the macro's pins
    output real vout    // V
);

  // CURVES
  // Each node curve lies on its own uniform axis, held flat beyond its ends.
  localparam int CURVES = 6;
  localparam int POINTS = 512;
  localparam int N1_LOAD = 0, STAGE2 = 1, N2_LOAD = 2, PULL_UP = 3, PASS_CG = 4, CLAMP = 5;
  localparam int GRIDS = 2;
  localparam int GRID_POINTS = 64 * 256;
  localparam int PASS = 0, STAGE3 = 1;
  localparam int SCALARS = 42;

  // Curves and two-way tables share one store, the tables after the curves.
  localparam int GRID_BASE = CURVES * POINTS;
  real table_value[CURVES * POINTS + GRIDS * GRID_POINTS];
  real curve_start[CURVES];
  real curve_step[CURVES];
  int  curve_count[CURVES];
  int  curve_filled[CURVES];
  bit  [CURVES-1:0] curve_declared[3];

  // Two-way tables (pass current over VSG and VSD, stage 3 sink over n2 and gate), first axis fastest.
  real grid_start[GRIDS][2];
  real grid_step[GRIDS][2];
  int  grid_count[GRIDS][2];
  int  grid_filled[GRIDS];
  bit  [5:0] grid_declared[GRIDS];

  // SCALAR PARAMETERS
  real format;
  real it1, gm1, vos1, c1, p1a, p1b;          // stage 1 pair into n1, its two halves' poles in Hz
  real it2, gmf2, vos2, c2, pf2a, pf2b;       // ff2 into n2, its two halves' poles in Hz
  real it3, gmf3, vos3, pf3a, pf3b;           // ff3 into gate
  real i3max;                                 // stage 3 sink ceiling
  real cg_core, c_gate_wire, c_fb_core;
  real c_ref, c_fb_ref;                       // reference pin, and its coupling from fb
  real cout, c_wire, r_cap, r_source, r_drain;
  real r_upper, r_lower, c_bypass, c_tap;
  real n1_op, n2_op, gate_op, fb_op, vout_op; // light-load operating point
  real release_vin, holdoff, ramp_rate;       // soft-start on a rising supply, in V, s and V/s
  real undervoltage_vin;                      // supply below which the soft-start re-arms
  bit  [SCALARS-1:0] scalar_seen;

  // STATE
  real n1, n2, gate, vcap, fb, vr;
  real vrs, ramp, waited;                   // reference seen by the pairs, its ceiling while ramping, hold-off so far
  bit  released, ramped;
  real st1a, st1b, ff2a, ff2b, ff3a, ff3b;  // each pair's two halves behind their poles
  real ipass, idiv, icap;
  real dt, lag1a, lag1b, lag2a, lag2b, lag3a, lag3b, lag_ref;
  bit  started;

  // READING THE PARAMETER FILE
  task automatic scalar(input int index, input reg [8*32-1:0] key, input real value, output real target);
    if (scalar_seen[index]) $fatal(1, "ldo: %0s given twice", key);
    scalar_seen[index] = 1'b1;
    target = value;
  endtask

  task automatic axis(input int kind, input int which, input real value);
    if (curve_declared[kind][which]) $fatal(1, "ldo: curve %0d declared twice", which);
    if (kind == 2 && value != $floor(value)) $fatal(1, "ldo: curve %0d has a count of %0g points", which, value);
    curve_declared[kind][which] = 1'b1;
    case (kind)
      0: curve_start[which] = value;
      1: curve_step[which] = value;
      default: curve_count[which] = int'(value);
    endcase
  endtask

  task automatic point(input int which, input real value);
    if (curve_filled[which] >= POINTS) $fatal(1, "ldo: curve %0d has over %0d points", which, POINTS);
    table_value[which * POINTS + curve_filled[which]] = value;
    curve_filled[which] += 1;
  endtask

  task automatic grid_axis(input int which, input int entry, input real value);
    if (grid_declared[which][entry]) $fatal(1, "ldo: axis entry %0d of table %0d given twice", entry, which);
    if (entry % 3 == 2 && value != $floor(value)) $fatal(1, "ldo: table %0d has a count of %0g points", which, value);
    grid_declared[which][entry] = 1'b1;
    case (entry % 3)
      0: grid_start[which][entry / 3] = value;
      1: grid_step[which][entry / 3] = value;
      default: grid_count[which][entry / 3] = int'(value);
    endcase
  endtask

  task automatic grid_point(input int which, input real value);
    if (grid_filled[which] >= GRID_POINTS) $fatal(1, "ldo: table %0d has over %0d points", which, GRID_POINTS);
    table_value[GRID_BASE + which * GRID_POINTS + grid_filled[which]] = value;
    grid_filled[which] += 1;
  endtask

  function automatic string scalar_name(input int index);
    case (index)
      0: return "format";
      1: return "it1";
      2: return "gm1";
      3: return "vos1";
      4: return "c1";
      5: return "it2";
      6: return "gmf2";
      7: return "vos2";
      8: return "c2";
      9: return "pf2a";
      10: return "pf2b";
      11: return "it3";
      12: return "gmf3";
      13: return "vos3";
      14: return "pf3a";
      15: return "pf3b";
      16: return "i3max";
      17: return "cg_core";
      18: return "c_fb_core";
      19: return "cout";
      20: return "n1_op";
      21: return "n2_op";
      22: return "gate_op";
      23: return "fb_op";
      24: return "vout_op";
      25: return "r_upper";
      26: return "r_lower";
      27: return "c_bypass";
      28: return "c_tap";
      29: return "r_source";
      30: return "r_drain";
      31: return "r_cap";
      32: return "c_wire";
      33: return "c_gate_wire";
      34: return "c_ref";
      35: return "c_fb_ref";
      36: return "p1a";
      37: return "p1b";
      38: return "release_vin";
      39: return "holdoff";
      40: return "ramp_rate";
      41: return "undervoltage_vin";
      default: return "?";
    endcase
  endfunction

  // A line holds a name and a number, and nothing else. Whitespace is compared by its code,
  // because Icarus reads "\r" in a string literal as a plain r.
  function automatic bit name_and_number(input string line);
    int words;
    bit in_word, numeric;
    byte c;
    words = 0; in_word = 1'b0; numeric = 1'b1;
    for (int i = 0; i < line.len(); i++) begin
      c = line[i];
      if (c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13) in_word = 1'b0;
      else begin
        if (!in_word) words += 1;
        in_word = 1'b1;
        if (words == 2 && !((c >= "0" && c <= "9") || c == "." || c == "-" || c == "+" || c == "e" || c == "E"))
          numeric = 1'b0;
      end
    end
    return words == 2 && numeric;
  endfunction

  function automatic bit blank(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] != 8'd32 && line[i] != 8'd9 && line[i] != 8'd10 && line[i] != 8'd13) return line[i] == "#";
    return 1'b1;
  endfunction

  task automatic read_parameters(input string path);
    int fd, fields, number;
    string line;
    reg [8*32-1:0] key;
    real value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "ldo: cannot open parameter file %0s", path);
    number = 0;
    while (!$feof(fd)) begin
      line = "";
      void'($fgets(line, fd));
      number += 1;
      if (!blank(line)) begin
        fields = $sscanf(line, "%s %g", key, value);
        if (fields != 2 || !name_and_number(line))
          $fatal(1, "ldo: %0s line %0d is not a name and a number", path, number);
        case (key)
          "format":            scalar(0, key, value, format);
          "it1":               scalar(1, key, value, it1);
          "gm1":               scalar(2, key, value, gm1);
          "vos1":              scalar(3, key, value, vos1);
          "c1":                scalar(4, key, value, c1);
          "it2":               scalar(5, key, value, it2);
          "gmf2":              scalar(6, key, value, gmf2);
          "vos2":              scalar(7, key, value, vos2);
          "c2":                scalar(8, key, value, c2);
          "pf2a":              scalar(9, key, value, pf2a);
          "pf2b":              scalar(10, key, value, pf2b);
          "it3":               scalar(11, key, value, it3);
          "gmf3":              scalar(12, key, value, gmf3);
          "vos3":              scalar(13, key, value, vos3);
          "pf3a":              scalar(14, key, value, pf3a);
          "pf3b":              scalar(15, key, value, pf3b);
          "i3max":             scalar(16, key, value, i3max);
          "cg_core":           scalar(17, key, value, cg_core);
          "c_fb_core":         scalar(18, key, value, c_fb_core);
          "cout":              scalar(19, key, value, cout);
          "n1_op":             scalar(20, key, value, n1_op);
          "n2_op":             scalar(21, key, value, n2_op);
          "gate_op":           scalar(22, key, value, gate_op);
          "fb_op":             scalar(23, key, value, fb_op);
          "vout_op":           scalar(24, key, value, vout_op);
          "r_upper":           scalar(25, key, value, r_upper);
          "r_lower":           scalar(26, key, value, r_lower);
          "c_bypass":          scalar(27, key, value, c_bypass);
          "c_tap":             scalar(28, key, value, c_tap);
          "r_source":          scalar(29, key, value, r_source);
          "r_drain":           scalar(30, key, value, r_drain);
          "r_cap":             scalar(31, key, value, r_cap);
          "c_wire":            scalar(32, key, value, c_wire);
          "c_gate_wire":       scalar(33, key, value, c_gate_wire);
          "c_ref":             scalar(34, key, value, c_ref);
          "c_fb_ref":          scalar(35, key, value, c_fb_ref);
          "p1a":               scalar(36, key, value, p1a);
          "p1b":               scalar(37, key, value, p1b);
          "release_vin":       scalar(38, key, value, release_vin);
          "holdoff":           scalar(39, key, value, holdoff);
          "ramp_rate":         scalar(40, key, value, ramp_rate);
          "undervoltage_vin":  scalar(41, key, value, undervoltage_vin);
          "n1_load_start":     axis(0, N1_LOAD, value);
          "n1_load_step":      axis(1, N1_LOAD, value);
          "n1_load_count":     axis(2, N1_LOAD, value);
          "n1_load":           point(N1_LOAD, value);
          "stage2_start":      axis(0, STAGE2, value);
          "stage2_step":       axis(1, STAGE2, value);
          "stage2_count":      axis(2, STAGE2, value);
          "stage2":            point(STAGE2, value);
          "n2_load_start":     axis(0, N2_LOAD, value);
          "n2_load_step":      axis(1, N2_LOAD, value);
          "n2_load_count":     axis(2, N2_LOAD, value);
          "n2_load":           point(N2_LOAD, value);
          "pull_up_start":     axis(0, PULL_UP, value);
          "pull_up_step":      axis(1, PULL_UP, value);
          "pull_up_count":     axis(2, PULL_UP, value);
          "pull_up":           point(PULL_UP, value);
          "pass_cg_start":     axis(0, PASS_CG, value);
          "pass_cg_step":      axis(1, PASS_CG, value);
          "pass_cg_count":     axis(2, PASS_CG, value);
          "pass_cg":           point(PASS_CG, value);
          "clamp_start":       axis(0, CLAMP, value);
          "clamp_step":        axis(1, CLAMP, value);
          "clamp_count":       axis(2, CLAMP, value);
          "clamp":             point(CLAMP, value);
          "pass_vsg_start":    grid_axis(PASS, 0, value);
          "pass_vsg_step":     grid_axis(PASS, 1, value);
          "pass_vsg_count":    grid_axis(PASS, 2, value);
          "pass_vsd_start":    grid_axis(PASS, 3, value);
          "pass_vsd_step":     grid_axis(PASS, 4, value);
          "pass_vsd_count":    grid_axis(PASS, 5, value);
          "pass":              grid_point(PASS, value);
          "stage3_n2_start":   grid_axis(STAGE3, 0, value);
          "stage3_n2_step":    grid_axis(STAGE3, 1, value);
          "stage3_n2_count":   grid_axis(STAGE3, 2, value);
          "stage3_gate_start": grid_axis(STAGE3, 3, value);
          "stage3_gate_step":  grid_axis(STAGE3, 4, value);
          "stage3_gate_count": grid_axis(STAGE3, 5, value);
          "stage3":            grid_point(STAGE3, value);
          default: $fatal(1, "ldo: %0s line %0d names no parameter", path, number);
        endcase
      end
    end
    $fclose(fd);

    // COMPLETENESS
    for (int index = 0; index < SCALARS; index++)
      if (!scalar_seen[index]) $fatal(1, "ldo: %0s lacks %0s", path, scalar_name(index));
    if (format != 1) $fatal(1, "ldo: %0s is of format %0g, not 1", path, format);
    for (int which = 0; which < CURVES; which++) begin
      if (!(curve_declared[0][which] && curve_declared[1][which] && curve_declared[2][which]))
        $fatal(1, "ldo: curve %0d lacks its axis", which);
      if (curve_count[which] < 2 || curve_count[which] > POINTS || curve_filled[which] != curve_count[which]
          || !(curve_step[which] > 0))
        $fatal(1, "ldo: curve %0d has %0d of %0d points", which, curve_filled[which], curve_count[which]);
    end
    for (int which = 0; which < GRIDS; which++) begin
      if (grid_declared[which] != 6'b111111) $fatal(1, "ldo: table %0d lacks its axes", which);
      if (grid_count[which][0] < 2 || grid_count[which][1] < 2 || !(grid_step[which][0] > 0)
          || !(grid_step[which][1] > 0) || grid_filled[which] != grid_count[which][0] * grid_count[which][1])
        $fatal(1, "ldo: table %0d has %0d of %0d by %0d points", which, grid_filled[which], grid_count[which][1],
               grid_count[which][0]);
    end
    if (!(it1 > 0 && it2 > 0 && it3 > 0 && gm1 > 0 && gmf2 > 0 && gmf3 > 0 && i3max > 0))
      $fatal(1, "ldo: a tail, transconductance or ceiling in %0s is not positive", path);
    if (!(c1 > 0 && c2 > 0 && cg_core > 0 && c_ref > 0 && cout > 0 && r_upper > 0 && r_lower > 0
          && c_bypass + c_tap + c_fb_core > 0))
      $fatal(1, "ldo: a capacitance or divider resistance in %0s is not positive", path);
    if (c_wire < 0 || c_gate_wire < 0 || c_bypass < 0 || c_tap < 0 || c_fb_core < 0 || c_fb_ref < 0
        || r_cap < 0 || r_source < 0 || r_drain < 0)
      $fatal(1, "ldo: a wire load or coupling in %0s is negative", path);
    if (!(release_vin > 0 && undervoltage_vin > 0 && holdoff >= 0 && ramp_rate > 0))
      $fatal(1, "ldo: a soft-start threshold, hold-off or rate in %0s is out of range", path);
  endtask

  // LOOKUP
  function automatic real interpolate(input int base, input real start, input real step, input int count,
                                      input real x);
    real position, fraction;
    int index;
    position = (x - start) / step;
    if (position <= 0) return table_value[base];
    if (position >= count - 1) return table_value[base + count - 1];
    index = int'($floor(position));
    fraction = position - index;
    return table_value[base + index] * (1 - fraction) + table_value[base + index + 1] * fraction;
  endfunction

  function automatic real at(input int which, input real x);
    return interpolate(which * POINTS, curve_start[which], curve_step[which], curve_count[which], x);
  endfunction

  function automatic real slope(input int which, input real x);
    real h;
    h = curve_step[which];
    return (at(which, x + h) - at(which, x - h)) / (2 * h);
  endfunction

  function automatic real grid_row(input int which, input int row, input real x);
    return interpolate(GRID_BASE + which * GRID_POINTS + row * grid_count[which][0], grid_start[which][0],
                       grid_step[which][0], grid_count[which][0], x);
  endfunction

  function automatic real grid(input int which, input real x, input real y);
    real position, fraction;
    int row;
    position = (y - grid_start[which][1]) / grid_step[which][1];
    if (position <= 0) return grid_row(which, 0, x);
    if (position >= grid_count[which][1] - 1) return grid_row(which, grid_count[which][1] - 1, x);
    row = int'($floor(position));
    fraction = position - row;
    return grid_row(which, row, x) * (1 - fraction) + grid_row(which, row + 1, x) * fraction;
  endfunction

  function automatic real clip(input real x, input real low, input real high);
    return x < low ? low : (x > high ? high : x);
  endfunction

  function automatic real lag_factor(input real pole_hz);
    return 1.0 - $exp(-2.0 * 3.14159265358979 * pole_hz * dt);
  endfunction

  // TRANSCONDUCTORS
  function automatic real stage1(input real error);
    return it1 * $tanh(gm1 * (error - vos1) / it1);
  endfunction

  function automatic real ff2(input real error);
    return -it2 * $tanh(gmf2 * (error - vos2) / it2);
  endfunction

  function automatic real ff3(input real error);
    return it3 * $tanh(gmf3 * (error - vos3) / it3);
  endfunction

  // START
  // From the light-load operating point with the soft-start over when the supply is already up at
  // the first step, else discharged with the gate at the supply and the soft-start armed.
  task automatic start();
    vr = vref;
    if (vin > vout_op + 0.3) begin
      n1 = n1_op; n2 = n2_op; gate = gate_op; vcap = vout_op; fb = fb_op;
      released = 1'b1; ramped = 1'b1; waited = holdoff; ramp = vref; vrs = vr;
    end else begin
      n1 = n1_op; n2 = 0.0; gate = vin; vcap = 0.0; fb = 0.0;
      released = 1'b0; ramped = 1'b0; waited = 0.0; ramp = 0.0; vrs = 0.0;
    end
    st1a = 0.5 * stage1(fb - vrs); st1b = st1a;
    ff2a = 0.5 * ff2(fb - vrs); ff2b = ff2a;
    ff3a = 0.5 * ff3(fb - vrs); ff3b = ff3a;
    ipass = 0.0;
    vout = vcap;
    started = 1'b1;
  endtask

  // SOFT-START
  // The ramp is let go once vin passes its release point, and emptied whenever vin falls below the
  // undervoltage point. Between the two it keeps whatever state it has.
  task automatic soft_start();
    if (vin < undervoltage_vin) begin
      released = 1'b0; ramped = 1'b0; waited = 0.0; ramp = 0.0;
    end else if (vin >= release_vin) released = 1'b1;
    if (released && !ramped) begin
      if (waited < holdoff) waited += dt;
      else begin
        ramp += ramp_rate * dt;
        ramped = ramp >= vr;
      end
    end
    vrs = ramped || ramp > vr ? vr : ramp;
  endtask

  // DIVIDER TAP
  // Exactly one select picks its tap, in units of the forty above vss. Any other pattern,
  // unknown bits included, is tap 20, where the divider was characterised.
  function automatic real tap_units();
    case (sel)
      4'b0001: return 21.0;
      4'b0010: return 22.0;
      4'b0100: return 23.0;
      4'b1000: return 24.0;
      default: return 20.0;
    endcase
  endfunction

  // ONE STEP
  task automatic advance();
    real error, pair, vsg, source, drain, current, conductance, capacitance, dvcap, dfb, lower, upper;

    soft_start();
    error = fb - vrs;

    // stage 1 into n1, an integrator with its slew limit, less what the clamp takes while stage 3 is starved
    pair = stage1(error);
    st1a += (0.5 * pair - st1a) * lag1a;
    st1b += (0.5 * pair - st1b) * lag1b;
    current = st1a + st1b + at(N1_LOAD, n1) + at(CLAMP, n2);
    conductance = clip(-slope(N1_LOAD, n1), 0.0, 1.0);
    n1 = clip(n1 + dt * current / (c1 + dt * conductance), 0.0, vin);

    // stage 2 and ff2 into n2
    pair = ff2(error);
    ff2a += (0.5 * pair - ff2a) * lag2a;
    ff2b += (0.5 * pair - ff2b) * lag2b;
    current = at(N2_LOAD, n2) + at(STAGE2, n1) + ff2a + ff2b;
    conductance = clip(-slope(N2_LOAD, n2), 0.0, 1.0);
    n2 = clip(n2 + dt * current / (c2 + dt * conductance), 0.0, vin);

    // gate: pull-up, ff3, and stage 3 up to its ceiling
    pair = ff3(error);
    ff3a += (0.5 * pair - ff3a) * lag3a;
    ff3b += (0.5 * pair - ff3b) * lag3b;
    vsg = vin - gate;
    current = at(PULL_UP, vsg) + ff3a + ff3b - clip(grid(STAGE3, n2, gate), 0.0, i3max);
    conductance = clip(slope(PULL_UP, vsg), 0.0, 1.0);
    capacitance = cg_core + c_gate_wire + at(PASS_CG, vsg);
    gate = clip(gate + dt * current / (capacitance + dt * conductance), 0.0, vin);

    // pass device, with the drops of its source and drain lines
    lower = (r_upper + r_lower) * tap_units() / 40.0;
    upper = r_upper + r_lower - lower;
    idiv = (vout - fb) / upper;
    repeat (4) begin
      source = vin - r_source * ipass;
      drain = vcap + r_cap * (ipass - iload - idiv) + r_drain * ipass;
      ipass = grid(PASS, source - gate, source - drain);
    end

    // output node and divider tap
    icap = ipass - iload - idiv;
    dvcap = dt * icap / (cout + c_wire);
    vcap += dvcap;
    vout = vcap + r_cap * icap;
    dfb = (c_bypass * dvcap + dt * ((vout - fb) / upper - fb / lower)) / (c_bypass + c_tap + c_fb_core);
    fb += dfb;

    // reference pin behind its source resistance, kicked by fb through the input pairs
    vr += (vref - vr) * lag_ref + c_fb_ref / c_ref * dfb;
  endtask

  // RUN
  initial begin
    string path;
    path = PARAMS;
    void'($value$plusargs("ldo_params=%s", path));
    read_parameters(path);
    dt = STEP_NS * 1e-9;
    lag1a = lag_factor(p1a); lag1b = lag_factor(p1b);
    lag2a = lag_factor(pf2a); lag2b = lag_factor(pf2b);
    lag3a = lag_factor(pf3a); lag3b = lag_factor(pf3b);
    lag_ref = REF_OHMS > 0 ? 1.0 - $exp(-dt / (REF_OHMS * c_ref)) : 1.0;
    vout = 0.0;
    started = 1'b0;
    forever begin
      #(STEP_NS);
      if (!started) start();
      advance();
    end
  end

endmodule
