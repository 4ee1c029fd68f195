// pievfc_model: real-number model of the pievfc voltage-to-frequency converter
//
//   I_T    = (VIN - V_err(VIN)) / R_T                 V-to-I: R_T and the loop's own error (offset, finite gain)
//   I_CH   = a_ch(VIN) * I_T                          charge current into VC
//   I_DN   = a_dn(VIN) * I_T                          net discharge current, the steered 2 I_T less I_CH
//   k      = k_base + sum_i TRIM[i] * k_b<i>          trim DAC, k(32) = 1
//   dV     = k * I_REF * R_TH,   V_H = V_L + dV       window
//   S_CH   = I_CH / C_CH * (1 + g_ch * (V_M - V_M32)) ramp slopes; V_M = V_L + dV / 2, where the currents hold
//   S_DN   = I_DN / C_DN * (1 + g_dn * (V_M - V_M32))
//   t_d(S) = t0 + V_od / S                            comparator decision delay at ramp slope S
//   E(S)   = v_e + S * (t_d(S) + t_st)                overshoot of VC past a threshold (E_H past V_H, E_L under V_L)
//   T      = (dV + E_H(S_CH) + E_L(S_DN)) * (1 / S_CH + 1 / S_DN),   f = 1 / T
//
// v_e is the edge voltage (offsets, kickback) and t_st the steering pair's transfer after the decision. They are
// a line in S on each side of the 200 mV slope (s_mid), since the overshoot is not linear in S over the range:
// each decision kicks both thresholds by about 5 mV, and they recover over about 1 us, so a fast ramp meets a
// threshold that has not settled. An overshoot may be negative (an offset turns VC before the threshold).
//
// The parameters are read at time 0 from the text file PARAMS (lines "name = value", SI units, '#' comments).
// FOUT is high while VC charges (as the macro's output), and toggles where VC turns. A change of TRIM acts at
// once on V_H with VC continuous: if VC is already above the new V_H the comparator decides after t0_h. A bench
// sets the input hierarchically (dut.vin = 0.4); a change of vin acts at once on the slopes. vin <= 0 stops the
// ramp (I_T = 0); below the lowest measured input the loop error is extrapolated linearly. TRIM with unknown bits
// freezes VC and drives FOUT unknown.

`timescale 1ns/1ps

module pievfc_model #(parameter string PARAMS = "") (input wire [5:0] TRIM, output reg FOUT);

  real vin = 0.2;                       // input in volts, set by the bench

  localparam integer NGRID_MAX = 32;

  // ---- parameters, from PARAMS ----
  real r_t;                             // R_T (ohm)
  real c_ch, c_dn;                      // effective timing capacitance while charging, discharging (F)
  real g_ch, g_dn;                      // relative change of I_CH, I_DN per volt of VC (1/V)
  real v_l;                             // lower threshold V_L (V)
  real iref_rth;                        // I_REF * R_TH: the window at k = 1, code 32 (V)
  real k_base;                          // k(0)
  real k_b[0:5];                        // DAC bit weights
  real t0_h, vod_h;                     // upper threshold: delay (s) and overdrive (V) of t_d(S)
  real tst_h, ve_h, tst_h_lo, ve_h_lo;  // steering time (s) and edge voltage (V), above and below s_h_mid
  real s_h_mid;                         // the charge slope at 200 mV (V/s)
  real t0_l, vod_l, tst_l, ve_l, tst_l_lo, ve_l_lo, s_l_mid;   // the same at the lower threshold
  integer n_grid;                       // input grid of the currents
  real grid_vin[0:NGRID_MAX-1], grid_verr[0:NGRID_MAX-1], grid_ach[0:NGRID_MAX-1], grid_adn[0:NGRID_MAX-1];

  // ---- state of the timing node ----
  real vc;                              // VC at t_ref (V)
  real t_ref;                           // time of the last update (ns)
  reg  charging;                        // 1: I_CH into VC; 0: I_DN out of it
  reg  pending;                         // the comparator has seen its threshold; VC turns at t_turn
  real t_turn;                          // ns
  real slope;                           // present slope of VC (V/ns, signed)

  // ---------------------------------------------------------------------------------------------
  // parameter file

  function automatic string strip(input string line);
    integer i;
    begin
      strip = line;
      for (i = 0; i < line.len(); i = i + 1)
        if (line[i] == "#") begin
          strip = line.substr(0, i - 1);
          break;
        end
    end
  endfunction

  function automatic bit blank(input string line);
    integer i;
    begin
      blank = 1;
      for (i = 0; i < line.len(); i = i + 1)
        if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r") blank = 0;
    end
  endfunction

  // the scalar parameters, in the order of the bits of `seen` in read_params
  localparam integer NSCALAR = 29;
  function automatic string scalar_name(input integer i);
    case (i)
      0: scalar_name = "r_t";       1: scalar_name = "c_ch";      2: scalar_name = "c_dn";      3: scalar_name = "g_ch";
      4: scalar_name = "g_dn";      5: scalar_name = "v_l";       6: scalar_name = "iref_rth";  7: scalar_name = "k_base";
      8: scalar_name = "k_b0";      9: scalar_name = "k_b1";     10: scalar_name = "k_b2";     11: scalar_name = "k_b3";
      12: scalar_name = "k_b4";    13: scalar_name = "k_b5";     14: scalar_name = "t0_h";     15: scalar_name = "vod_h";
      16: scalar_name = "tst_h";   17: scalar_name = "ve_h";     18: scalar_name = "tst_h_lo"; 19: scalar_name = "ve_h_lo";
      20: scalar_name = "s_h_mid"; 21: scalar_name = "t0_l";     22: scalar_name = "vod_l";    23: scalar_name = "tst_l";
      24: scalar_name = "ve_l";    25: scalar_name = "tst_l_lo"; 26: scalar_name = "ve_l_lo";  27: scalar_name = "s_l_mid";
      28: scalar_name = "n_grid";
      default: scalar_name = "?";
    endcase
  endfunction

  task automatic read_params;
    integer fd, count, index, number, i;
    string line, body, name, rest;
    real value;
    reg [NSCALAR:0] seen;               // one bit for each scalar, and one for the recorded condition
    reg [NGRID_MAX-1:0] seen_vin, seen_verr, seen_ach, seen_adn;
    begin
      seen = 0; seen_vin = 0; seen_verr = 0; seen_ach = 0; seen_adn = 0;
      n_grid = 0;
      if (PARAMS == "") $fatal(1, "pievfc_model: no parameter file (PARAMS)");
      fd = $fopen(PARAMS, "r");
      if (fd == 0) $fatal(1, "pievfc_model: cannot open the parameter file %s", PARAMS);
      number = 0;
      while ($fgets(line, fd)) begin
        number = number + 1;
        body = strip(line);
        if (blank(body)) continue;
        count = $sscanf(body, "%s = %f %s", name, value, rest);
        if (count != 2)
          $fatal(1, "pievfc_model: %s:%0d: not 'name = value': %s", PARAMS, number, body);
        if (value != value || value > 1e300 || value < -1e300)
          $fatal(1, "pievfc_model: %s:%0d: %s is not a finite number", PARAMS, number, name);
        if ($sscanf(name, "grid_vin_%d", index) == 1 && name == $sformatf("grid_vin_%0d", index)) begin
          if (index < 0 || index >= NGRID_MAX) $fatal(1, "pievfc_model: %s:%0d: index out of range", PARAMS, number);
          grid_vin[index] = value; seen_vin[index] = 1;
        end else if ($sscanf(name, "grid_verr_%d", index) == 1 && name == $sformatf("grid_verr_%0d", index)) begin
          if (index < 0 || index >= NGRID_MAX) $fatal(1, "pievfc_model: %s:%0d: index out of range", PARAMS, number);
          grid_verr[index] = value; seen_verr[index] = 1;
        end else if ($sscanf(name, "grid_ach_%d", index) == 1 && name == $sformatf("grid_ach_%0d", index)) begin
          if (index < 0 || index >= NGRID_MAX) $fatal(1, "pievfc_model: %s:%0d: index out of range", PARAMS, number);
          grid_ach[index] = value; seen_ach[index] = 1;
        end else if ($sscanf(name, "grid_adn_%d", index) == 1 && name == $sformatf("grid_adn_%0d", index)) begin
          if (index < 0 || index >= NGRID_MAX) $fatal(1, "pievfc_model: %s:%0d: index out of range", PARAMS, number);
          grid_adn[index] = value; seen_adn[index] = 1;
        end else begin
          index = -1;
          for (i = 0; i < NSCALAR; i = i + 1) if (name == scalar_name(i)) index = i;
          if (name == "vdd" || name == "temp") index = NSCALAR;   // the benches' condition, recorded only
          if (index < 0) $fatal(1, "pievfc_model: %s:%0d: unknown parameter %s", PARAMS, number, name);
          seen[index] = 1;
          case (index)
            0: r_t = value;       1: c_ch = value;      2: c_dn = value;      3: g_ch = value;
            4: g_dn = value;      5: v_l = value;       6: iref_rth = value;  7: k_base = value;
            8, 9, 10, 11, 12, 13: k_b[index - 8] = value;
            14: t0_h = value;     15: vod_h = value;    16: tst_h = value;    17: ve_h = value;
            18: tst_h_lo = value; 19: ve_h_lo = value;  20: s_h_mid = value;  21: t0_l = value;
            22: vod_l = value;    23: tst_l = value;    24: ve_l = value;     25: tst_l_lo = value;
            26: ve_l_lo = value;  27: s_l_mid = value;
            28: begin
                  n_grid = $rtoi(value);
                  if (value != n_grid) $fatal(1, "pievfc_model: %s:%0d: n_grid is not whole", PARAMS, number);
                end
            default: ;
          endcase
        end
      end
      $fclose(fd);
      if (seen[NSCALAR-1:0] != {NSCALAR{1'b1}}) begin
        for (i = 0; i < NSCALAR; i = i + 1)
          if (!seen[i]) $display("pievfc_model: %s lacks %s", PARAMS, scalar_name(i));
        $fatal(1, "pievfc_model: %s lacks parameters", PARAMS);
      end
      if (n_grid < 2 || n_grid > NGRID_MAX) $fatal(1, "pievfc_model: n_grid = %0d, need 2 .. %0d", n_grid, NGRID_MAX);
      for (i = 0; i < n_grid; i = i + 1) begin
        if (!(seen_vin[i] && seen_verr[i] && seen_ach[i] && seen_adn[i]))
          $fatal(1, "pievfc_model: %s lacks grid point %0d", PARAMS, i);
        if (i > 0 && grid_vin[i] <= grid_vin[i-1]) $fatal(1, "pievfc_model: grid_vin not rising at %0d", i);
      end
      if ((seen_vin | seen_verr | seen_ach | seen_adn) >> n_grid)
        $fatal(1, "pievfc_model: %s has grid points beyond n_grid = %0d", PARAMS, n_grid);
      if (r_t <= 0 || c_ch <= 0 || c_dn <= 0 || iref_rth <= 0 || k_base <= 0 || s_h_mid <= 0 || s_l_mid <= 0)
        $fatal(1, "pievfc_model: R_T, C_CH, C_DN, I_REF*R_TH, k(0) and the mid slopes must be positive");
    end
  endtask

  // ---------------------------------------------------------------------------------------------
  // the converter's equations

  // linear interpolation on the input grid; the end segments extend beyond it
  function automatic real on_grid(input integer which, input real x);
    integer i;
    real x0, x1, y0, y1;
    begin
      i = 0;
      while (i < n_grid - 2 && x > grid_vin[i+1]) i = i + 1;
      x0 = grid_vin[i]; x1 = grid_vin[i+1];
      case (which)
        0: begin y0 = grid_verr[i]; y1 = grid_verr[i+1]; end
        1: begin y0 = grid_ach[i];  y1 = grid_ach[i+1];  end
        default: begin y0 = grid_adn[i]; y1 = grid_adn[i+1]; end
      endcase
      on_grid = y0 + (y1 - y0) * (x - x0) / (x1 - x0);
    end
  endfunction

  function automatic real i_t(input real v);
    real i;
    begin
      i = (v - on_grid(0, v)) / r_t;
      i_t = (v > 0 && i > 0) ? i : 0.0;
    end
  endfunction

  function automatic real k_code(input [5:0] code);
    integer i;
    begin
      k_code = k_base;
      for (i = 0; i < 6; i = i + 1) if (code[i]) k_code = k_code + k_b[i];
    end
  endfunction

  function automatic real v_h(input [5:0] code);
    v_h = v_l + k_code(code) * iref_rth;
  endfunction

  // window mid: where the currents are taken; the block bench measured them at code 32's mid
  function automatic real v_mid(input [5:0] code);
    v_mid = v_l + 0.5 * k_code(code) * iref_rth;
  endfunction

  // ramp slopes in V/s
  function automatic real s_ch(input real v, input [5:0] code);
    s_ch = on_grid(1, v) * i_t(v) / c_ch * (1.0 + g_ch * (v_mid(code) - v_mid(6'd32)));
  endfunction

  function automatic real s_dn(input real v, input [5:0] code);
    s_dn = on_grid(2, v) * i_t(v) / c_dn * (1.0 + g_dn * (v_mid(code) - v_mid(6'd32)));
  endfunction

  // comparator decision delay t_d(S) = t0 + V_od / S, S in V/s
  function automatic real t_d(input bit high, input real s);
    t_d = high ? t0_h + vod_h / s : t0_l + vod_l / s;
  endfunction

  // time from reaching V_H + v_e (V_L - v_e) to the turn: the delay and the steering; with an offset it may be
  // negative (the turn comes before that level)
  function automatic real t_after(input bit high, input real s);
    t_after = t_d(high, s) + t_st(high, s);
  endfunction

  function automatic real min0(input real x);
    min0 = x < 0.0 ? x : 0.0;
  endfunction

  function automatic real max0(input real x);
    max0 = x > 0.0 ? x : 0.0;
  endfunction

  // edge voltage and steering time at slope s, on the side of the 200 mV slope that s lies
  function automatic real v_e(input bit high, input real s);
    if (high) v_e = s >= s_h_mid ? ve_h : ve_h_lo;
    else      v_e = s >= s_l_mid ? ve_l : ve_l_lo;
  endfunction

  function automatic real t_st(input bit high, input real s);
    if (high) t_st = s >= s_h_mid ? tst_h : tst_h_lo;
    else      t_st = s >= s_l_mid ? tst_l : tst_l_lo;
  endfunction

  // ---------------------------------------------------------------------------------------------
  // event engine: one wake-up at each threshold crossing and at each turn, and at each change of
  // TRIM or vin; VC in between is exact (straight ramps)

  task automatic advance;          // bring VC to the present time
    real now;
    begin
      now = $realtime;
      vc = vc + slope * (now - t_ref);
      t_ref = now;
    end
  endtask

  task automatic set_slope;
    real s;
    begin
      s = charging ? s_ch(vin, TRIM) : -s_dn(vin, TRIM);
      slope = s * 1e-9;            // V/ns
    end
  endtask

  real wait_ns;
  reg  by_timer;

  initial begin
    read_params();
    charging = 1;
    pending = 0;
    t_ref = $realtime;
    vc = v_l;
    FOUT = 1'b1;
    slope = 0.0;
    forever begin
      if ($isunknown(TRIM)) begin
        FOUT = 1'bx;
        slope = 0.0;
        @(TRIM or vin);
        advance();
        FOUT = charging;
        continue;
      end
      set_slope();
      // the next event: the threshold crossing, or the turn
      if (pending)
        wait_ns = t_turn - $realtime;
      else if (charging && slope > 0)       // a negative time after the level moves the level down
        wait_ns = (v_h(TRIM) + v_e(1, slope * 1e9) + slope * 1e9 * min0(t_after(1, slope * 1e9)) - vc) / slope;
      else if (!charging && slope < 0)
        wait_ns = (vc - (v_l - v_e(0, -slope * 1e9) + slope * 1e9 * min0(t_after(0, -slope * 1e9)))) / (-slope);
      else
        wait_ns = -1.0;              // no current: wait for the input or the trim
      if (wait_ns < 0.0 && (pending || slope != 0.0)) wait_ns = 0.0;
      by_timer = 0;
      if (wait_ns >= 0.0) begin
        fork
          begin #(wait_ns) by_timer = 1; end
          @(TRIM or vin);
        join_any
        disable fork;
      end else
        @(TRIM or vin);
      advance();
      if (by_timer) begin
        if (pending) begin
          // VC turns
          pending = 0;
          charging = !charging;
          FOUT = charging;
        end else begin
          // threshold reached: the comparator decides, and VC turns after the delay and the steering
          pending = 1;
          t_turn = $realtime + 1e9 * max0(t_after(charging, charging ? slope * 1e9 : -slope * 1e9));
        end
      end else if (charging && !pending && vc >= v_h(TRIM) + v_e(1, slope * 1e9) + slope * 1e9 * min0(t_after(1, slope * 1e9))) begin
        // the trim moved V_H below VC: a step of overdrive, decided after t0
        pending = 1;
        t_turn = $realtime + 1e9 * max0(t0_h + t_st(1, slope * 1e9));
      end
    end
  end

endmodule
