// pievfc_trim: production trim controller of the pievfc voltage-to-frequency converter.
//
// One clock, CLK, the bench reference of 32 MHz; it runs only during a search or a read-out.
// A search (a rising TRIM_START) sets the 6-bit code by successive approximation on the converter's
// own output at 200 mV: each measurement counts CLK cycles over 16 FOUT periods against
// 16 * 32 MHz / 166.667 kHz = 3072. A larger code gives a larger window and a lower frequency, so a
// larger count; a bit is kept while the count is <= 3072. A last measurement of code + 1
// (saturating at 63) keeps whichever of the two counts lies nearer 3072.
//
// Each measurement, after each code change:
//   rising FOUT edge 1  ends the period in progress at the change (part old code)
//   rising FOUT edge 2  ends the first whole period, discarded (the converter settles after a code step)
//   edges 2 .. 18       16 periods counted
// A measurement ends early as "too slow" on a timeout or when the count saturates, so a static FOUT
// (VIN = 0, no VREF) still ends the search with code 0; TRIM_DONE always rises.
//
// FAIL (read out after the code) is set when any measurement of the search timed out or saturated,
// or when the chosen code's count lies more than 46 from 3072: a part beyond the trim range ends with
// FAIL set and the code at that end of the range (0 or 63).
//
// TRIM follows CODE_IN combinationally from reset until a search starts, with CLK held still too, and
// holds the search's code after it. While CODE_RD is high, CODE_SO shifts out TRIM[5] .. TRIM[0] of
// the found code and then FAIL, one bit per CLK: the reader samples CODE_SO at the rising CLK edges
// at which CODE_RD is high, the first of them giving the MSB.
//
// Before the first search the read-out gives code 0 with FAIL clear; TRIM_DONE low tells that no
// search has ended.
//
// Inputs: RST_N asynchronous, active low (assertion acts at once; release passes a two-flop reset
// synchroniser, so with CLK held still the logic stays in reset and TRIM follows CODE_IN). FOUT
// and TRIM_START are asynchronous to CLK and pass two-flop synchronisers. CODE_RD is synchronous to
// CLK (the tester that drives CLK reads CODE_SO). CODE_IN is quasi-static (fuses or a register of
// the SoC) and reaches only the TRIM multiplexer.

`timescale 1ns / 1ps

module pievfc_trim (
    input  wire       CLK,
    input  wire       RST_N,
    input  wire       TRIM_START,
    input  wire       FOUT,
    input  wire [5:0] CODE_IN,
    input  wire       CODE_RD,
    output wire [5:0] TRIM,
    output wire       TRIM_DONE,
    output wire       CODE_SO
);

  // 16 periods at the target 166.667 kHz, in 32 MHz cycles
  localparam logic [12:0] TARGET = 13'd3072;
  // trimmed_f200 allows +-1.5% at 200 mV: 1.5% of 3072 is 46.08 counts
  localparam logic [12:0] TOLERANCE = 13'd46;
  // 13 bits saturate at 8191 (FOUT at 62.5 kHz). A part that only just trims at code 0 (166.7 kHz)
  // runs at 166.7 kHz * 70/133 = 87.7 kHz at code 63, count 5837, so every count of a trimmable part
  // is exact; a 12-bit counter would wrap at 4096 (125 kHz) and read a slow part as fast (DR-6).
  localparam logic [12:0] COUNT_MAX = 13'h1fff;
  // Timeout: 2^14 = 16384 cycles (512 us) from the code change. A FOUT whose 16 periods fit in
  // 8191 cycles (period <= 512 cycles) reaches its 18th edge within 18 * 512 + 3 = 9219 cycles, and
  // a slower one saturates the count 8191 cycles after its second edge; the timeout ends only a
  // FOUT that stops or runs below about 8 kHz (two periods + 8191 > 16383 cycles). A search is at
  // most 8 measurements, 8 * 512 us = 4.1 ms.
  localparam int TIMER_BITS = 14;
  // edges 1 .. 18 of a measurement, 5 bits
  localparam logic [4:0] EDGE_COUNT_FROM = 5'd2;
  localparam logic [4:0] EDGE_LAST = 5'd18;
  // The counters restart one cycle after the code changes; a rise seen in the first cycle after
  // that left FOUT before the change (it was in the synchroniser), so it ends no period at the new code.
  localparam logic [TIMER_BITS-1:0] BLANK = 1;

  // ---- reset: asynchronous assertion, release synchronised to CLK ----
  logic rst_q1, rst_n_s;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {rst_n_s, rst_q1} <= 2'b00;
    else        {rst_n_s, rst_q1} <= {rst_q1, 1'b1};

  // ---- FOUT and TRIM_START: two-flop synchronisers, then one flop for the edge ----
  logic fout_q1, fout_q2, fout_q3;
  logic start_q1, start_q2, start_q3;
  always_ff @(posedge CLK or negedge rst_n_s)
    if (!rst_n_s) begin
      {fout_q3, fout_q2, fout_q1} <= 3'b000;
      {start_q3, start_q2, start_q1} <= 3'b000;
    end else begin
      {fout_q3, fout_q2, fout_q1} <= {fout_q2, fout_q1, FOUT};
      {start_q3, start_q2, start_q1} <= {start_q2, start_q1, TRIM_START};
    end
  wire fout_rise = fout_q2 & ~fout_q3;
  wire start_rise = start_q2 & ~start_q3;

  // ---- search ----
  typedef enum logic [1:0] {
    IDLE,      // after reset or after a search: TRIM_DONE tells which
    SEARCH,    // successive approximation, bit `bit_i` on trial
    LOWER,     // the SA code's own count, when no bit was kept (code 0 never measured)
    UPPER      // code + 1
  } state_t;

  state_t state;
  logic       searched;             // a search has started since reset: TRIM shows `code`
  logic       done;
  logic [5:0] code;                 // the code on TRIM while searched
  logic [5:0] sa_code;              // the SA result while UPPER measures code + 1
  logic [2:0] bit_i;                // bit on trial, 5 .. 0
  logic [12:0] lower_count;         // count of sa_code (COUNT_MAX when too slow)
  logic        lower_known;         // lower_count holds the count of the SA code
  logic        fail;
  logic        slow_seen;           // a measurement of this search timed out or saturated

  // one measurement: restarted by `meas_start` in the cycle that sets a new code
  logic                  meas_start;
  logic [TIMER_BITS-1:0] timer;
  logic [4:0]            edges;
  logic [12:0]           count;

  wire edge_ok     = fout_rise && (timer >= BLANK);
  wire counting    = (edges >= EDGE_COUNT_FROM);
  wire last_edge   = edge_ok && (edges == EDGE_LAST - 5'd1);
  wire saturated   = counting && (count == COUNT_MAX);
  wire timed_out   = (timer == {TIMER_BITS{1'b1}});
  wire meas_end    = (state != IDLE) && !meas_start && (last_edge || saturated || timed_out);
  wire meas_slow   = !last_edge || (count == COUNT_MAX);   // ended by saturation or the timeout
  // the finished count, including the cycle of the last edge
  wire [12:0] meas_count = meas_slow ? COUNT_MAX : count + 13'd1;

  always_ff @(posedge CLK or negedge rst_n_s)
    if (!rst_n_s) begin
      timer <= '0;
      edges <= '0;
      count <= '0;
    end else if (meas_start) begin
      timer <= '0;
      edges <= '0;
      count <= '0;
    end else if (state != IDLE) begin
      if (!timed_out) timer <= timer + 1'b1;
      if (edge_ok && edges != EDGE_LAST) edges <= edges + 1'b1;
      if (counting && count != COUNT_MAX) count <= count + 1'b1;
    end

  function automatic logic [12:0] distance(input logic [12:0] n);
    distance = (n >= TARGET) ? n - TARGET : TARGET - n;
  endfunction

  wire [12:0] lower_dist = distance(lower_count);
  wire [12:0] upper_dist = distance(meas_count);
  wire        keep_bit   = !meas_slow && (meas_count <= TARGET);
  wire [5:0]  sa_next    = keep_bit ? code : (code & ~(6'd1 << bit_i));
  wire [5:0]  plus_one   = (sa_code == 6'd63) ? 6'd63 : sa_code + 6'd1;

  always_ff @(posedge CLK or negedge rst_n_s)
    if (!rst_n_s) begin
      state       <= IDLE;
      searched    <= 1'b0;
      done        <= 1'b0;
      code        <= '0;
      sa_code     <= '0;
      bit_i       <= '0;
      lower_count <= '0;
      lower_known <= 1'b0;
      fail        <= 1'b0;
      slow_seen   <= 1'b0;
      meas_start  <= 1'b0;
    end else begin
      meas_start <= 1'b0;
      case (state)
        IDLE:
          if (start_rise) begin
            state       <= SEARCH;
            searched    <= 1'b1;
            done        <= 1'b0;
            fail        <= 1'b0;
            slow_seen   <= 1'b0;
            lower_known <= 1'b0;
            code        <= 6'b100000;
            bit_i       <= 3'd5;
            meas_start  <= 1'b1;
          end
        SEARCH:
          if (meas_end) begin
            if (meas_slow) slow_seen <= 1'b1;
            if (keep_bit) begin
              lower_count <= meas_count;
              lower_known <= 1'b1;
            end
            if (bit_i != 3'd0) begin
              code       <= sa_next | (6'd1 << (bit_i - 3'd1));
              bit_i      <= bit_i - 3'd1;
              meas_start <= 1'b1;
            end else begin
              sa_code    <= sa_next;
              meas_start <= 1'b1;
              if (keep_bit || lower_known) begin
                // the SA code's count is known: measure code + 1
                code  <= (sa_next == 6'd63) ? 6'd63 : sa_next + 6'd1;
                state <= UPPER;
              end else begin
                // no bit kept: code 0 itself has not been measured
                code  <= sa_next;
                state <= LOWER;
              end
            end
          end
        LOWER:
          if (meas_end) begin
            if (meas_slow) slow_seen <= 1'b1;
            lower_count <= meas_count;
            code        <= plus_one;
            state       <= UPPER;
            meas_start  <= 1'b1;
          end
        UPPER:
          if (meas_end) begin
            state <= IDLE;
            done  <= 1'b1;
            // ties keep the SA code, whose count is <= 3072 unless it is code 0
            if (upper_dist < lower_dist) begin
              fail <= slow_seen | meas_slow | (upper_dist > TOLERANCE);
            end else begin
              code <= sa_code;
              fail <= slow_seen | meas_slow | (lower_dist > TOLERANCE);
            end
          end
        default: state <= IDLE;
      endcase
    end

  // ---- read-out: loaded while CODE_RD is low, shifted while it is high ----
  logic [6:0] shift;
  always_ff @(posedge CLK or negedge rst_n_s)
    if (!rst_n_s)     shift <= '0;
    else if (!CODE_RD) shift <= {code, fail};
    else              shift <= {shift[5:0], 1'b0};

  assign TRIM      = searched ? code : CODE_IN;
  assign TRIM_DONE = done;
  assign CODE_SO   = shift[6];

endmodule
