// datring_ctrl for ngspice's d_cosim, with one input and one output vector.
module datring_ctrl_cosim (
  input  logic [16:0] in,
  output logic [27:0] out
);

  datring_ctrl u_ctrl (
    .rst_n(in[16]),
    .clk_ref(in[15]),
    .clk_fb(in[14]),
    .slip(in[13]),
    .reg_we(in[12]),
    .reg_addr(in[11:8]),
    .reg_wdata(in[7:0]),
    .band(out[27:24]),
    .band_b(out[23:20]),
    .trim(out[19:15]),
    .ndiv(out[14:13]),
    .pd(out[12]),
    .cp_en(out[11]),
    .preset(out[10]),
    .locked(out[9]),
    .cal_fail(out[8]),
    .reg_rdata(out[7:0])
  );

endmodule
