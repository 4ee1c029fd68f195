// Reset bench of pievfc_trim (logic_reset): no output bit may be unknown (X or Z) once reset has
// been asserted, with CLK held still or running.
//
// Three copies of the controller, from time zero:
//   held_low   CLK held at 0 throughout; RST_N unknown, low from 2 ns, high from 400 ns; CODE_IN
//              changes after the release, FOUT toggles
//   held_high  the same with CLK held at 1
//   running    CLK at 32 MHz, FOUT at about 166 kHz; reset, a search, reset in mid-search with the
//              read-out running, release, a second search to its end, a read-out
// All inputs other than RST_N are driven from time zero. From 3 ns on, every output bit of every
// copy is sampled 1 ns after every edge of the running CLK, and also every 10 ns until the running
// copy's first release; each unknown bit counts once a sample. The run prints "samples = N",
// "unknown_outputs = N" and "end of bench".

`timescale 1ns / 1ps

module tb_pievfc_trim_reset;

  localparam real TCLK_NS = 31.25;
  localparam real HALF_FOUT_NS = 3000.0;     // 166.7 kHz

  reg        rst_held = 1'bx;
  reg        rst_run = 1'bx;
  reg  [5:0] code_in = 6'd37;
  reg        fout = 1'b0;
  reg        clk_run = 1'b0;
  reg        start_run = 1'b0;
  reg        rd_run = 1'b0;

  always #(HALF_FOUT_NS) fout = ~fout;

  wire [5:0] trim_lo, trim_hi, trim_run;
  wire       done_lo, done_hi, done_run;
  wire       so_lo, so_hi, so_run;

  pievfc_trim held_low (
      .CLK(1'b0), .RST_N(rst_held), .TRIM_START(1'b0), .FOUT(fout), .CODE_IN(code_in),
      .CODE_RD(1'b0), .TRIM(trim_lo), .TRIM_DONE(done_lo), .CODE_SO(so_lo));
  pievfc_trim held_high (
      .CLK(1'b1), .RST_N(rst_held), .TRIM_START(1'b0), .FOUT(fout), .CODE_IN(code_in),
      .CODE_RD(1'b0), .TRIM(trim_hi), .TRIM_DONE(done_hi), .CODE_SO(so_hi));
  pievfc_trim running (
      .CLK(clk_run), .RST_N(rst_run), .TRIM_START(start_run), .FOUT(fout), .CODE_IN(code_in),
      .CODE_RD(rd_run), .TRIM(trim_run), .TRIM_DONE(done_run), .CODE_SO(so_run));

  always #(TCLK_NS / 2.0) clk_run = ~clk_run;

  integer unknown = 0;
  integer samples = 0;
  bit     sampling = 1'b0;

  task automatic sample(input string where);
    logic [7:0] bits [3];
    string names [3] = '{"held_low", "held_high", "running"};
    bits[0] = {trim_lo, done_lo, so_lo};
    bits[1] = {trim_hi, done_hi, so_hi};
    bits[2] = {trim_run, done_run, so_run};
    samples = samples + 1;
    for (int d = 0; d < 3; d++)
      for (int b = 0; b < 8; b++)
        if (bits[d][b] === 1'bx || bits[d][b] === 1'bz) begin
          unknown = unknown + 1;
          if (unknown <= 20)
            $display("unknown output: %s bit %0d (TRIM[5:0], TRIM_DONE, CODE_SO = %b) at %0.3f ns, %s",
                     names[d], 7 - b, bits[d], $realtime, where);
        end
  endtask

  bit fine = 1'b1;
  always #10 if (sampling && fine) sample("10 ns sampler");
  always @(clk_run) if (sampling) #1 sample("after a CLK edge");

  initial begin
    #2;
    rst_held = 1'b0;
    rst_run = 1'b0;
    #1 sampling = 1'b1;
    // CLK held still: release, then CODE_IN moves
    #397 rst_held = 1'b1;
    #600 code_in = 6'd2;
    #600 code_in = 6'd61;
    // running copy: release, search, reset in mid-search during a read-out
    #200 rst_run = 1'b1;
    fine = 1'b0;
    repeat (10) @(posedge clk_run);
    start_run = 1'b1;
    repeat (4000) @(posedge clk_run);
    rd_run = 1'b1;
    repeat (3) @(posedge clk_run);
    #5 rst_run = 1'b0;
    #300;
    rd_run = 1'b0;
    start_run = 1'b0;
    #200 rst_run = 1'b1;
    code_in = 6'd9;
    // a whole search on a 166.7 kHz FOUT, then a read-out
    repeat (10) @(posedge clk_run);
    start_run = 1'b1;
    repeat (4) @(posedge clk_run);
    start_run = 1'b0;
    fork : wait_done
      wait (done_run === 1'b1);
      #10_000_000 $fatal(1, "running copy: TRIM_DONE did not rise within 10 ms");
    join_any
    disable wait_done;
    @(negedge clk_run) rd_run = 1'b1;
    repeat (9) @(posedge clk_run);
    @(negedge clk_run) rd_run = 1'b0;
    repeat (10) @(posedge clk_run);
    sampling = 1'b0;
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("end of bench");
    $finish;
  end

endmodule
