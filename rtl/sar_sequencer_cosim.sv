// Vector wrapper of the sequencer for ngspice d_cosim.
module sar_sequencer_cosim (
  input  logic [3:0]  din,
  output logic [25:0] dout_3,
  output logic [25:0] dout_2,
  output logic [25:0] dout_1,
  output logic [25:0] dout_0
);

  // The d_cosim shim reads each port as one machine word, so dout[103:0] is
  // split into four ports of equal width. Equal widths keep Verilator from
  // sorting the ports, and the instance lists them most significant first.
  logic [103:0] dout;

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
    .pos_even_tap   (dout[15:8]),
    .pos_even_seg   (dout[24:16]),
    .pos_odd_tap    (dout[32:25]),
    .pos_odd_seg    (dout[41:33]),
    .neg_even_tap   (dout[49:42]),
    .neg_even_seg   (dout[58:50]),
    .neg_odd_tap    (dout[66:59]),
    .neg_odd_seg    (dout[75:67]),
    .pos_group_even (dout[79:76]),
    .pos_group_odd  (dout[83:80]),
    .neg_group_even (dout[87:84]),
    .neg_group_odd  (dout[91:88]),
    .code           (dout[101:92]),
    .done           (dout[102]),
    .cal_done       (dout[103])
  );

endmodule
