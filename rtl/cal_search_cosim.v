// ==================================================================================================
// cal_search_cosim.v : d_cosim top of the search logic
// ==================================================================================================
// vlnggen reorders a top's ports, so the top has one input and one output vector, mapped MSB first
// in the order cal_logic.inc lists its nodes. It is a .v file because vlnggen names its library
// after the first .v source.

module cal_search_cosim (
    input  wire [8:0] din,
    output wire [7:0] dout
);

  cal_search u_cal (
      .clk       (din[8]),
      .rst_n     (din[7]),
      .cal_start (din[6]),
      .force_en  (din[5]),
      .force_code(din[4:1]),
      .settled   (din[0]),
      .code      (dout[7:4]),
      .rep_en    (dout[3]),
      .done      (dout[2]),
      .fail      (dout[1]),
      .settled_o (dout[0])
  );

endmodule
