// Vector wrapper of the sequencer for ngspice d_cosim.
module sar_sequencer_cosim (
  input  logic [3:0]  din,
  output logic [26:0] dout_3,
  output logic [26:0] dout_2,
  output logic [26:0] dout_1,
  output logic [26:0] dout_0
);

  // The d_cosim shim reads each port as one machine word, so dout[107:0] is
  // split into four ports of equal width. Equal widths keep Verilator from
  // sorting the ports, and the instance lists them most significant first.
  // The top three bits are spare and held low.
  logic [107:0] dout;

  assign dout[107:105] = 3'b000;

  assign {dout_3, dout_2, dout_1, dout_0} = dout;

  sar_sequencer sequencer (
    .clk            (din[0]),
    .rst_n          (din[1]),
    .en             (din[2]),
    .comp           (din[3]),
    .sample         (dout[0]),
    .reset          (dout[1]),
    .strobe         (dout[2]),
    .trim           (dout[7:3]),
    .trim_half      (dout[8]),
    .pos_even_tap   (dout[16:9]),
    .pos_even_seg   (dout[25:17]),
    .pos_odd_tap    (dout[33:26]),
    .pos_odd_seg    (dout[42:34]),
    .neg_even_tap   (dout[50:43]),
    .neg_even_seg   (dout[59:51]),
    .neg_odd_tap    (dout[67:60]),
    .neg_odd_seg    (dout[76:68]),
    .pos_group_even (dout[80:77]),
    .pos_group_odd  (dout[84:81]),
    .neg_group_even (dout[88:85]),
    .neg_group_odd  (dout[92:89]),
    .code           (dout[102:93]),
    .done           (dout[103]),
    .cal_done       (dout[104])
  );

endmodule
