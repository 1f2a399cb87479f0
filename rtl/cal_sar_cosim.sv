// Calibration SAR for d_cosim

// vlnggen reorders ports, so the model is seen through one input and one output vector
module cal_sar_cosim (
    input  logic [3:0]  din,
    output logic [13:0] dout
);

  cal_sar sar (
      .clk    (din[0]),
      .en     (din[1]),
      .bias_ok(din[2]),
      .comp   (din[3]),
      .code   (dout[5:0]),
      .half   (dout[6]),
      .pre    (dout[7]),
      .integ  (dout[8]),
      .strobe (dout[9]),
      .bias_on(dout[10]),
      .done   (dout[11]),
      .cal_err(dout[12]),
      .az     (dout[13])
  );

endmodule
