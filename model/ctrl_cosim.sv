// The controller with its ports gathered into one input and one output vector for d_cosim.
`timescale 1ps/1ps

module ctrl_cosim (
  input  logic [19:0] din,  // {por_b, wdata[7:0], addr[4:0], rd, wr, rst_b, late, fb, clk_ref}
  output logic [29:0] dout  // {cal_fail, locked, irq, rdata[7:0], en, div[1:0], sel[1:0], sw_rst_b, ring_en,
                            //  div_rst_b, hold, pump[2:0], band[2:0], n[3:0]}
);
  clockgen_ctrl controller (
    .clk_ref(din[0]), .fb(din[1]), .late(din[2]), .rst_b(din[3]), .wr(din[4]), .rd(din[5]),
    .addr(din[10:6]), .wdata(din[18:11]), .por_b(din[19]),
    .rdata(dout[26:19]), .irq(dout[27]), .locked(dout[28]), .cal_fail(dout[29]),
    .n(dout[3:0]), .band(dout[6:4]), .pump(dout[9:7]), .hold(dout[10]), .div_rst_b(dout[11]),
    .ring_en(dout[12]), .sw_rst_b(dout[13]), .sel(dout[15:14]), .div(dout[17:16]), .en(dout[18])
  );
endmodule
