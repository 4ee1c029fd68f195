// The trim search of the trim and drift benches: rtl/pievfc_trim.sv around the real-number model
// (model/pievfc_model.sv) at 200 mV, as on the tester, with no checks of its own.
//
// The model's parameter file comes as the string macro PLANT (-DPLANT='"path"'; Icarus 13 does not
// pass a parameter of this module on to the model's string parameter). The 32 MHz CLK runs from
// time zero; RST_N is low for 4 cycles; TRIM_START is high for 4 cycles, as in
// tb_pievfc_trim.sv; the bench then waits for TRIM_DONE up to the bound of 9 timed-out
// measurements, and reads CODE_SO out once (CODE_RD high for 7 cycles, sampled at the rising CLK
// edges, MSB first, then FAIL).
//
// Prints, one a line: "trial CODE COUNT" for each measurement (the controller's count of 16 periods
// of 32 MHz cycles, 8191 when too slow), "search_cycles = N", "trim_done = 0|1", "code = N" (TRIM),
// "readout_code = N", "fail = 0|1" (read out), and "end of bench". scripts/trim.py reads them.

`timescale 1ns / 1ps

`ifndef PLANT
`define PLANT ""
`endif

module tb_pievfc_trim_search;

  localparam real TCLK_NS = 31.25;                          // 32 MHz bench reference
  localparam int DONE_BOUND = 9 * 16384 + 200;              // as tb_pievfc_trim.sv
  localparam real VIN = 0.2;                                // the trim input

  reg        CLK = 1'b0;
  reg        RST_N = 1'b0;
  reg        TRIM_START = 1'b0;
  reg        CODE_RD = 1'b0;
  wire       FOUT;
  wire [5:0] TRIM;
  wire       TRIM_DONE;
  wire       CODE_SO;

  pievfc_trim dut (
      .CLK(CLK), .RST_N(RST_N), .TRIM_START(TRIM_START), .FOUT(FOUT), .CODE_IN(6'd32),
      .CODE_RD(CODE_RD), .TRIM(TRIM), .TRIM_DONE(TRIM_DONE), .CODE_SO(CODE_SO));

  pievfc_model #(.PARAMS(`PLANT)) plant (.TRIM(TRIM), .FOUT(FOUT));

  always #(TCLK_NS / 2.0) CLK = ~CLK;

  // each measurement's code and count, as the controller ends it
  always @(posedge CLK)
    if (dut.meas_end) $display("trial %0d %0d", dut.code, dut.meas_count);

  integer n = 0;
  logic [6:0] bits;

  initial begin
    plant.vin = VIN;
    repeat (4) @(posedge CLK);
    RST_N = 1'b1;
    repeat (4) @(posedge CLK);
    TRIM_START = 1'b1;
    repeat (4) @(posedge CLK);
    TRIM_START = 1'b0;
    n = 4;
    while (TRIM_DONE !== 1'b1 && n < DONE_BOUND) begin
      @(posedge CLK);
      n++;
    end
    $display("search_cycles = %0d", n);
    $display("trim_done = %0d", TRIM_DONE === 1'b1);
    @(negedge CLK);
    CODE_RD = 1'b1;
    for (int k = 0; k < 7; k++) begin
      @(posedge CLK);
      bits = {bits[5:0], CODE_SO};
    end
    @(negedge CLK);
    CODE_RD = 1'b0;
    $display("code = %0d", TRIM);
    $display("readout_code = %0d", bits[6:1]);
    $display("fail = %0d", bits[0]);
    $display("end of bench");
    $finish;
  end

endmodule
