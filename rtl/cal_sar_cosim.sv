// ngspice vlnggen reorders the ports of a top module, so d_cosim sees one input and one output vector
module cal_sar_cosim (
    input  logic [4:0] pins_in,
    output logic [8:0] pins_out
);

  cal_sar search (
      .clk(pins_in[0]),
      .rst_n(pins_in[1]),
      .en(pins_in[2]),
      .q(pins_in[3]),
      .step(pins_in[4]),
      .trim(pins_out[5:0]),
      .done(pins_out[6]),
      .strobe(pins_out[7]),
      .acquire(pins_out[8])
  );

endmodule
