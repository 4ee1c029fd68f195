// pievfc_model_sweep: frequency of the real-number model at one trim code over a list of inputs
//
// plusargs: +code=32 +vin_lo=0.025 +vin_hi=0.4 +points=41 (evenly spaced, points >= 1) +periods=8
// For each input it sets dut.vin, drops two rising edges of FOUT, and times `periods` whole periods.
// Prints one line "point VIN CODE FREQ_HZ" each (VIN in volts); a point that sees no edge within
// 100 ms of simulated time ends the run with $fatal. The parameter file is the macro PIEVFC_PARAMS:
// iverilog -g2012 -DPIEVFC_PARAMS='"file"' (Icarus 13 does not bind a parent's parameter to a string parameter).

`timescale 1ns/1ps

`ifndef PIEVFC_PARAMS
`define PIEVFC_PARAMS ""
`endif

module pievfc_model_sweep;

  reg  [5:0] trim;
  wire fout;
  integer code, points, periods, n, k;
  real vin_lo, vin_hi, vin, t_first, t_last;

  pievfc_model #(.PARAMS(`PIEVFC_PARAMS)) dut (.TRIM(trim), .FOUT(fout));

  task automatic next_rise(output real at);
    begin
      fork : watch
        begin @(posedge fout); at = $realtime; end
        begin #(1e8); $fatal(1, "pievfc_model_sweep: no edge within 100 ms at vin = %g V, code %0d", vin, code); end
      join_any
      disable fork;
    end
  endtask

  initial begin
    if (!$value$plusargs("code=%d", code)) code = 32;
    if (!$value$plusargs("vin_lo=%f", vin_lo)) vin_lo = 0.2;
    if (!$value$plusargs("vin_hi=%f", vin_hi)) vin_hi = vin_lo;
    if (!$value$plusargs("points=%d", points)) points = 1;
    if (!$value$plusargs("periods=%d", periods)) periods = 8;
    if (code < 0 || code > 63 || points < 1 || periods < 1) $fatal(1, "pievfc_model_sweep: bad plusargs");
    trim = code;
    for (n = 0; n < points; n = n + 1) begin
      vin = points == 1 ? vin_lo : vin_lo + (vin_hi - vin_lo) * n / (points - 1);
      dut.vin = vin;
      next_rise(t_first);
      next_rise(t_first);
      next_rise(t_first);
      for (k = 0; k < periods; k = k + 1) next_rise(t_last);
      $display("point %.9g %0d %.12g", vin, code, 1e9 * periods / (t_last - t_first));
    end
    $finish;
  end
endmodule
