// Self-checking bench of pievfc_trim around the real-number model of the converter (logic_bench).
//
// The plant is model/pievfc_model.sv with the parameter file PLANT. Before each search the bench
// measures the plant itself in real time at all 64 codes (CLK stopped, the bench driving the code),
// so the expected code is the ideal nearest one: the code whose count N = 16 * 32 MHz / f lies
// nearest 3072. The controller counts whole CLK cycles, so a code whose N lies within 2 counts of
// the best one is accepted too, and FAIL is expected when the chosen code's N is 48 or more from
// 3072 and clear when 45 or less (a case placed in between is a miss of the bench itself).
// Other parts are made from the same plant by setting its input (plant.vin), found again by
// measurement: f is about proportional to VIN, and the bench iterates until N is placed.
//
// Each case checks the code on TRIM against the expectation, that TRIM_DONE falls at the start and
// rises within the bound of 9 timed-out measurements, the FAIL bit, and the CODE_SO read-out
// (read twice: code MSB first, then FAIL). Every failed check prints a MISS line; the run ends with
// "cases = N", "failures = N" and "end of bench". +set=full (the default) runs every case,
// +set=plant the search cases only (the ss and ff plants).
//
// The plant's parameter file comes as a string macro, -DPLANT='"path"': Icarus 13 cannot pass a
// parameter of this module on to the model's `parameter string PARAMS = ""` (it stops with "Unable
// to bind variable"), but takes a literal.

`timescale 1ns / 1ps

`ifndef PLANT
`define PLANT "tests/cases/trim_rtl/tt.params"
`endif

module tb_pievfc_trim;

  localparam string PLANT = `PLANT;
  string set_name = "full";

  localparam real TCLK_NS = 31.25;                  // 32 MHz bench reference
  localparam real COUNTS_HZ = 16.0 * 32.0e6;        // N = COUNTS_HZ / f
  localparam real TARGET = 3072.0;                  // 166.667 kHz
  localparam int TIMEOUT_CYCLES = 16384;            // the controller's timeout (see the RTL)
  localparam int DONE_BOUND = 9 * TIMEOUT_CYCLES + 200;   // 8 measurements, with margin

  // ---- controller ----
  reg        CLK = 1'b0;
  reg        RST_N;                 // unknown at time zero, low from 2 ns (a reset edge)
  reg        TRIM_START = 1'b0;
  reg  [5:0] CODE_IN = 6'd0;
  reg        CODE_RD = 1'b0;
  wire       FOUT_DUT;
  wire [5:0] TRIM;
  wire       TRIM_DONE;
  wire       CODE_SO;

  pievfc_trim dut (
      .CLK(CLK), .RST_N(RST_N), .TRIM_START(TRIM_START), .FOUT(FOUT_DUT), .CODE_IN(CODE_IN),
      .CODE_RD(CODE_RD), .TRIM(TRIM), .TRIM_DONE(TRIM_DONE), .CODE_SO(CODE_SO));

  reg clk_on = 1'b0;
  always begin
    if (clk_on) #(TCLK_NS / 2.0) CLK = ~CLK;
    else @(clk_on);
  end

  // ---- plant ----
  reg        char_mode = 1'b0;      // the bench measures the plant at char_code
  reg  [5:0] char_code = 6'd0;
  reg        settle_on = 1'b0;      // the plant takes a new code only half-way through its first whole period
  reg  [5:0] late_code = 6'd0;
  reg        stuck_low = 1'b0;
  reg        stuck_high = 1'b0;
  wire [5:0] plant_trim = char_mode ? char_code : (settle_on ? late_code : TRIM);
  wire       plant_fout;

  pievfc_model #(.PARAMS(`PLANT)) plant (.TRIM(plant_trim), .FOUT(plant_fout));

  assign FOUT_DUT = stuck_low ? 1'b0 : (stuck_high ? 1'b1 : plant_fout);

  // A converter whose first whole period after a code step still runs at the old code (the
  // code_step_settle row allows two periods): the code reaches the plant 1 ns after the falling
  // edge that follows the first rising edge after the step.
  always @(TRIM) begin
    if (settle_on && !char_mode) begin
      @(posedge plant_fout);
      @(negedge plant_fout);
      #1 late_code = TRIM;
    end
  end

  // ---- bookkeeping ----
  integer failures = 0;
  integer cases = 0;
  string  case_name = "";

  task automatic miss(input string what);
    failures = failures + 1;
    $display("MISS %s: %s (t = %0.3f us)", case_name, what, $realtime / 1000.0);
  endtask

  // ---- plant measurement ----
  real n_of[0:63];                  // ideal count of each code

  // frequency of the plant at one code, from 4 whole periods after 3 settling edges
  task automatic plant_freq(input [5:0] code, output real f, output bit ok);
    real t0;
    bit  got;
    char_code = code;
    char_mode = 1'b1;
    ok = 1'b1;
    for (int k = 0; k < 7 && ok; k++) begin
      got = 1'b0;
      fork : edge_or_time
        begin @(posedge plant_fout); got = 1'b1; end
        begin #200_000; end         // 200 us: 5 kHz
      join_any
      disable edge_or_time;
      if (!got) ok = 1'b0;
      if (k == 2) t0 = $realtime;
    end
    f = ok ? 4.0e9 / ($realtime - t0) : 0.0;
  endtask

  task automatic characterise(output bit ok);
    real f;
    bit  one;
    ok = 1'b1;
    for (int c = 0; c < 64; c++) begin
      plant_freq(c[5:0], f, one);
      if (!one) begin
        miss($sformatf("the plant gives no edges at code %0d", c));
        ok = 1'b0;
        n_of[c] = 1.0e9;
      end else n_of[c] = COUNTS_HZ / f;
      if (c > 0 && n_of[c] <= n_of[c-1]) begin
        miss($sformatf("plant not monotonic: N(%0d) = %0.2f, N(%0d) = %0.2f", c - 1, n_of[c-1], c, n_of[c]));
        ok = 1'b0;
      end
    end
    char_mode = 1'b0;
  endtask

  // set plant.vin so that N(code) = n_target within 0.5 count
  task automatic place(input [5:0] code, input real n_target);
    real f, n;
    bit  ok;
    for (int k = 0; k < 6; k++) begin
      plant_freq(code, f, ok);
      if (!ok) begin
        miss("the plant gives no edges while placing");
        return;
      end
      n = COUNTS_HZ / f;
      if (n > n_target - 0.5 && n < n_target + 0.5) begin
        char_mode = 1'b0;
        return;
      end
      plant.vin = plant.vin * n / n_target;
    end
    char_mode = 1'b0;
    miss($sformatf("could not place N(%0d) = %0.1f (got %0.2f)", code, n_target, n));
  endtask

  function automatic real away(input real n);
    return (n > TARGET) ? n - TARGET : TARGET - n;
  endfunction

  // ---- controller operations ----
  task automatic cycles(input int n);
    repeat (n) @(posedge CLK);
  endtask

  task automatic reset_pulse();
    RST_N = 1'b0;
    cycles(3);
    RST_N = 1'b1;
    cycles(4);
  endtask

  // time of the first TRIM change after last_change is set to -1, and of the FOUT rise before it
  real last_rise = 0.0, last_change = 0.0, first_change = 0.0, rise_before = 0.0;
  always @(posedge FOUT_DUT) last_rise = $realtime;
  always @(TRIM)
    if (last_change < 0.0) begin
      first_change = $realtime;
      rise_before = last_rise;
      last_change = $realtime;
    end

  // raise TRIM_START for 4 cycles, check TRIM_DONE falls, wait for it to rise
  task automatic run_search(output bit done_ok, output int took);
    int n;
    TRIM_START = 1'b1;
    n = 0;
    while (TRIM_DONE === 1'b1 && n < 8) begin
      @(posedge CLK);
      n++;
      if (n == 4) TRIM_START = 1'b0;
    end
    if (TRIM_DONE !== 1'b0) miss($sformatf("TRIM_DONE = %b, not 0, 8 cycles after TRIM_START", TRIM_DONE));
    while (n < 4) begin
      @(posedge CLK);
      n++;
    end
    TRIM_START = 1'b0;
    while (TRIM_DONE !== 1'b1 && n < DONE_BOUND) begin
      @(posedge CLK);
      n++;
    end
    took = n;
    done_ok = (TRIM_DONE === 1'b1);
    if (!done_ok) miss($sformatf("TRIM_DONE did not rise within %0d cycles", DONE_BOUND));
  endtask

  // CODE_RD high for 7 cycles; CODE_SO sampled at the rising edges at which CODE_RD is high
  task automatic read_out(output logic [6:0] bits);
    @(negedge CLK);
    CODE_RD = 1'b1;
    for (int k = 0; k < 7; k++) begin
      @(posedge CLK);
      bits = {bits[5:0], CODE_SO};
    end
    @(negedge CLK);
    CODE_RD = 1'b0;
    cycles(2);
  endtask

  // check code, fail and read-out against the plant measured by characterise()
  task automatic judge(input bit expect_slow, input int forced_code);
    logic [6:0] first, second;
    int best;
    real dmin, dgot;
    bit fail_exp, decided, accepted;
    string allowed;
    read_out(first);
    read_out(second);
    if (first !== second) miss($sformatf("two read-outs differ: %b, %b", first, second));
    if (^first === 1'bx) miss($sformatf("read-out has unknown bits: %b", first));
    if (first[6:1] !== TRIM) miss($sformatf("read-out code %0d is not TRIM %0d", first[6:1], TRIM));
    if (TRIM_DONE !== 1'b1) miss("TRIM_DONE fell during the read-out");
    if (forced_code >= 0) begin
      // no plant edges: every measurement times out, every bit is dropped
      accepted = (TRIM === forced_code[5:0]);
      allowed = $sformatf(" %0d", forced_code);
      fail_exp = 1'b1;
      decided = 1'b1;
    end else begin
      best = 0;
      for (int c = 1; c < 64; c++) if (away(n_of[c]) < away(n_of[best])) best = c;
      dmin = away(n_of[best]);
      allowed = "";
      accepted = 1'b0;
      for (int c = 0; c < 64; c++)
        if (away(n_of[c]) <= dmin + 2.0) begin
          allowed = {allowed, $sformatf(" %0d", c)};
          if (TRIM === c[5:0]) accepted = 1'b1;
        end
      dgot = accepted ? away(n_of[TRIM]) : dmin;
      fail_exp = expect_slow || dgot >= 48.0;
      decided = expect_slow || dgot <= 45.0 || dgot >= 48.0;
      $display("  plant: best code %0d, N = %0.2f (%0.2f from 3072); N(0) = %0.1f, N(63) = %0.1f",
               best, n_of[best], n_of[best] - TARGET, n_of[0], n_of[63]);
    end
    if (!accepted) miss($sformatf("code %0d, expected%s", TRIM, allowed));
    if (!decided) miss($sformatf("case placed on the FAIL boundary (%0.2f from 3072)", dgot));
    else if (first[0] !== fail_exp) miss($sformatf("FAIL = %b, expected %b", first[0], fail_exp));
    $display("  got code %0d, FAIL %b, read-out %b", TRIM, first[0], first);
  endtask

  task automatic begin_case(input string name);
    case_name = name;
    cases = cases + 1;
    $display("case %s", name);
  endtask

  // one search case on the present plant input: characterise, search starting at `phase` of a
  // plant period after a rising edge, judge
  task automatic search_case(input string name, input real phase, input [5:0] code_in);
    bit ok, done_ok;
    int took;
    begin_case(name);
    characterise(ok);
    CODE_IN = code_in;
    clk_on = 1'b1;
    cycles(4);
    @(posedge plant_fout);
    #(phase * n_of[TRIM] / 16.0 * TCLK_NS);    // a fraction of the plant's period at TRIM
    run_search(done_ok, took);
    if (done_ok) judge(1'b0, -1);
    $display("  search took %0d cycles", took);
  endtask

  // ---- cases ----
  task automatic case_clk_held_reset();
    begin_case("clk_held_reset");
    // CLK held still at 0 from time zero, reset asserted, then released
    CODE_IN = 6'd5;
    #2 RST_N = 1'b0;
    #98;
    if (TRIM !== 6'd5) miss($sformatf("TRIM = %b in reset, CODE_IN = 5", TRIM));
    if (TRIM_DONE !== 1'b0 || CODE_SO !== 1'b0) miss($sformatf("TRIM_DONE %b, CODE_SO %b in reset", TRIM_DONE, CODE_SO));
    RST_N = 1'b1;
    #100;
    for (int k = 0; k < 4; k++) begin
      CODE_IN = 6'(k * 17 + 9);
      #7;
      if (TRIM !== CODE_IN) miss($sformatf("CLK still after reset: TRIM = %b, CODE_IN = %b", TRIM, CODE_IN));
    end
    if (TRIM_DONE !== 1'b0 || CODE_SO !== 1'b0) miss($sformatf("TRIM_DONE %b, CODE_SO %b after reset", TRIM_DONE, CODE_SO));
    // the clock starts; no search yet, so TRIM still follows CODE_IN
    clk_on = 1'b1;
    cycles(20);
    CODE_IN = 6'd44;
    #3;
    if (TRIM !== 6'd44) miss($sformatf("CLK running, no search: TRIM = %b, CODE_IN = 44", TRIM));
    if (TRIM_DONE !== 1'b0) miss("TRIM_DONE rose with no search");
    clk_on = 1'b0;
  endtask

  // CODE_IN changes during a search and after it: TRIM must not follow
  task automatic case_code_in_changes();
    bit ok, done_ok;
    int took;
    logic [5:0] held;
    begin_case("code_in_changes");
    characterise(ok);
    clk_on = 1'b1;
    cycles(4);
    fork
      run_search(done_ok, took);
      begin
        cycles(40);
        for (int k = 0; k < 12 && TRIM_DONE !== 1'b1; k++) begin
          held = TRIM;
          CODE_IN = 6'(k * 23 + 11);
          #2;
          if (TRIM !== held) miss($sformatf("TRIM followed CODE_IN during the search (%0d -> %0d)", held, TRIM));
          cycles(1733 + k * 311);
        end
      end
    join
    if (done_ok) begin
      held = TRIM;
      CODE_IN = ~held;
      #2;
      if (TRIM !== held) miss("TRIM followed CODE_IN after the search");
      judge(1'b0, -1);
    end
  endtask

  // a second search right after the first: TRIM_DONE falls and rises again, same result
  task automatic case_restart();
    bit done_ok;
    int took;
    begin_case("restart");
    clk_on = 1'b1;
    cycles(3);
    run_search(done_ok, took);
    if (done_ok) judge(1'b0, -1);
  endtask

  // reset during a search: TRIM returns to CODE_IN at once, outputs known, a new search works
  task automatic case_reset_mid_search();
    bit ok, done_ok;
    int took;
    begin_case("reset_mid_search");
    characterise(ok);
    clk_on = 1'b1;
    CODE_IN = 6'd50;
    cycles(3);
    TRIM_START = 1'b1;
    cycles(2500);
    TRIM_START = 1'b0;
    if (TRIM_DONE !== 1'b0) miss("TRIM_DONE high during the search");
    #7 RST_N = 1'b0;
    #1;
    if (TRIM !== 6'd50) miss($sformatf("in reset TRIM = %b, CODE_IN = 50", TRIM));
    if (TRIM_DONE !== 1'b0 || CODE_SO !== 1'b0) miss($sformatf("in reset TRIM_DONE %b, CODE_SO %b", TRIM_DONE, CODE_SO));
    cycles(5);
    #3 RST_N = 1'b1;
    cycles(5);
    CODE_IN = 6'd13;
    #2;
    if (TRIM !== 6'd13) miss($sformatf("after reset TRIM = %b, CODE_IN = 13", TRIM));
    run_search(done_ok, took);
    if (done_ok) judge(1'b0, -1);
  endtask

  task automatic case_placed(input string name, input [5:0] code, input real n_target, input real phase);
    place(code, n_target);
    search_case(name, phase, 6'd0);
  endtask

  task automatic case_stuck(input string name, input bit level);
    bit done_ok;
    int took;
    begin_case(name);
    clk_on = 1'b1;
    stuck_low = !level;
    stuck_high = level;
    cycles(4);
    run_search(done_ok, took);
    if (done_ok) judge(1'b1, 0);
    $display("  search took %0d cycles", took);
    stuck_low = 1'b0;
    stuck_high = 1'b0;
  endtask

  // the first whole period after each code step still at the old code: must be discarded. The part
  // is placed 20 counts from 3072 at code 32, and the search starts from the far end of the range,
  // so a counted first period (code 0 or 63 against 32: about 57 counts) turns the first decision.
  // With `on_edge`, the search starts so that a FOUT rise falls in the CLK cycle before TRIM
  // changes: that rise is still in the synchroniser when the code changes and ends no period at the
  // new code. The controller's latency from TRIM_START to TRIM is measured first, on the pins.
  task automatic case_settling(input string name, input real n_at_32, input [5:0] code_in, input bit on_edge);
    bit ok, done_ok, got;
    int took, lat;
    real tp, tr, p, period;
    place(6'd32, n_at_32);
    begin_case(name);
    characterise(ok);
    CODE_IN = code_in;
    clk_on = 1'b1;
    reset_pulse();
    if (TRIM !== code_in) miss($sformatf("TRIM = %0d after a reset, CODE_IN = %0d", TRIM, code_in));
    lat = 0;
    if (on_edge) begin
      // latency: from the CLK edge before TRIM_START rises to the one at which TRIM changes
      @(posedge CLK);
      tp = $realtime;
      #1 TRIM_START = 1'b1;
      got = 1'b0;
      fork : probe
        begin @(TRIM); got = 1'b1; end
        begin cycles(20); end
      join_any
      disable probe;
      lat = int'(($realtime - tp) / TCLK_NS);
      TRIM_START = 1'b0;
      if (!got) miss("TRIM did not change within 20 cycles of TRIM_START");
      reset_pulse();
      $display("  latency from TRIM_START to TRIM: %0d cycles", lat);
      // the next FOUT rise at least 4 ns inside the cycle before the code change
      period = n_of[TRIM] / 16.0 * TCLK_NS;
      for (int k = 0; k < 40; k++) begin
        @(posedge plant_fout);
        tr = $realtime;
        #(period - lat * TCLK_NS);
        @(posedge CLK);
        p = $realtime;
        if (tr + period - p > (lat - 1) * TCLK_NS + 4.0 && tr + period - p < lat * TCLK_NS - 4.0) break;
      end
      #1;
    end
    late_code = TRIM;
    settle_on = 1'b1;
    last_change = -1.0;
    run_search(done_ok, took);
    if (on_edge && !(first_change - rise_before > 0.0 && first_change - rise_before < TCLK_NS))
      miss($sformatf("start not placed: FOUT rose %0.1f ns before TRIM changed", first_change - rise_before));
    if (done_ok) judge(1'b0, -1);
    settle_on = 1'b0;
  endtask

  // FOUT stops during the second measurement of a part whose first trial (code 32) is its best
  // code: every later measurement times out, the code stays right, and FAIL must be set
  task automatic case_fout_stops();
    bit ok, done_ok;
    int took;
    place(6'd32, TARGET - 5.0);
    begin_case("fout_stops_in_search");
    characterise(ok);
    clk_on = 1'b1;
    cycles(4);
    fork
      run_search(done_ok, took);
      // the first measurement ends 17 to 19 periods after the start, the second 17 or more later
      begin #(26.0 * n_of[32] / 16.0 * TCLK_NS); stuck_low = 1'b1; end
    join
    if (done_ok) judge(1'b1, -1);
    stuck_low = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("set=%s", set_name)) set_name = "full";
    if (set_name != "full" && set_name != "plant") $fatal(1, "unknown +set=%s", set_name);
    $display("plant %s, set %s", PLANT, set_name);
    case_clk_held_reset();
    search_case("search", 0.23, 6'd0);
    search_case("start_mid_high_half", 0.37, 6'd63);
    search_case("start_mid_low_half", 0.81, 6'd21);
    if (set_name == "full") begin
      case_code_in_changes();
      case_restart();
      case_reset_mid_search();
      case_placed("near_low_end_code1", 6'd1, TARGET + 4.0, 0.5);
      case_placed("near_high_end_code62", 6'd62, TARGET - 4.0, 0.6);
      // FAIL from 47 counts: 43 and 50 lie 3 and 4 counts either side, beyond the count's +-1
      case_placed("edge_slow_inside", 6'd0, TARGET + 43.0, 0.1);
      case_placed("edge_slow_outside", 6'd0, TARGET + 50.0, 0.2);
      case_placed("edge_fast_inside", 6'd63, TARGET - 43.0, 0.3);
      case_placed("edge_fast_outside", 6'd63, TARGET - 50.0, 0.4);
      case_placed("beyond_slow_end", 6'd0, TARGET * 1.10, 0.7);
      case_placed("beyond_fast_end", 6'd63, TARGET * 0.90, 0.8);
      case_placed("f120k_at_code32", 6'd32, COUNTS_HZ / 120.0e3, 0.9);
      case_placed("saturating_57k_at_code0", 6'd0, COUNTS_HZ / 57.0e3, 0.45);
      case_stuck("fout_stuck_low", 1'b0);
      case_stuck("fout_stuck_high", 1'b1);
      case_fout_stops();
      case_settling("settling_slow_part", TARGET + 20.0, 6'd0, 1'b0);
      case_settling("settling_fast_part", TARGET - 20.0, 6'd63, 1'b0);
      case_settling("settling_start_on_fout_edge", TARGET + 20.0, 6'd0, 1'b1);
    end
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("end of bench");
    $finish;
  end

  // a hang is no pass: end without the closing lines
  initial begin
    #2_000_000_000;
    $display("MISS watchdog: the bench did not finish in 2 s of simulated time");
    $finish;
  end

endmodule
