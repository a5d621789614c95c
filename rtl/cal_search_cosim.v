// cal_search_cosim: top for ngspice d_cosim (Verilator through `ngspice vlnggen`).
//
// vlnggen reorders the ports of its top, so the top has exactly one input vector and one output
// vector. d_cosim maps a vector MSB first: the first node listed in the instance's input bracket is
// din[8], the first node of the output bracket is dout[7]. Bit order (= node order in
// benches/lib/cal_logic.inc):
//
//   din[8] clk        din[7] rst_n      din[6] cal_start   din[5] force_en
//   din[4] force_code[3]  din[3] force_code[2]  din[2] force_code[1]  din[1] force_code[0]
//   din[0] settled
//
//   dout[7] code[3]   dout[6] code[2]   dout[5] code[1]    dout[4] code[0]
//   dout[3] rep_en    dout[2] done      dout[1] fail       dout[0] settled_o
//
// A .v file (not .sv) because vlnggen names its library after the first .v source:
// build/cosim/cal_search_cosim.so.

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
