// Flat-vector wrapper of ligaf_cal for ngspice d_cosim through Icarus.

`timescale 1ns / 1ns

module ligaf_cal_cosim (
    input  logic [5:0]  digital_in,   // clk rst_n cal_en fsel1 fsel0 osc_out
    output logic [21:0] digital_out   // code7..code0 trial7..trial0 rng1 rng0 osc_en osc_run cal_done cal_err
);

  ligaf_cal calibration (
      .clk      (digital_in[5]),
      .rst_n    (digital_in[4]),
      .cal_en   (digital_in[3]),
      .fsel     (digital_in[2:1]),
      .osc_out  (digital_in[0]),
      .code     (digital_out[21:14]),
      .trial    (digital_out[13:6]),
      .rng      (digital_out[5:4]),
      .osc_en   (digital_out[3]),
      .osc_run  (digital_out[2]),
      .cal_done (digital_out[1]),
      .cal_err  (digital_out[0])
  );

endmodule
