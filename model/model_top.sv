// Digital side of the loop model: the controller or fixed codes, the divider and the switch-box stand-in.
`timescale 1ps/1ps

module model_top #(
  parameter int DIV_DELAY = 100,       // ps, from the divider bench
  parameter int FIXED_N = 8,           // fixed-code runs only
  parameter int FIXED_BAND = 0,
  parameter int FIXED_PUMP = 0,
  parameter longint FIXED_RELEASE = 0,     // ps, hold falls
  parameter longint FIXED_DIV_RELEASE = 0, // ps, div_rst_b rises
  parameter longint FIXED_RING_ON = 0      // ps, ring_en rises
) (
  input  logic [19:0] din,  // {por_b, wdata[7:0], addr[4:0], rd, wr, rst_b, late, clk_ref, clk}
  output logic [30:0] dout  // {fb, controller outputs[29:0]}
);
  logic clk, clk_ref, late, rst_b, por_b, wr, rd;
  logic [4:0] addr;
  logic [7:0] wdata;
  assign {por_b, wdata, addr, rd, wr, rst_b, late, clk_ref, clk} = din;

  logic fb, tck;
  logic [29:0] ctrl;
  logic [3:0] n;
  logic [1:0] sel, div;
  logic div_rst_b, sw_rst_b, en;
  assign n = ctrl[3:0];
  assign div_rst_b = ctrl[11];
  assign sw_rst_b = ctrl[13];
  assign sel = ctrl[15:14];
  assign div = ctrl[17:16];
  assign en = ctrl[18];

`ifdef WITH_CONTROLLER
  ctrl_cosim controller (.din({por_b, wdata, addr, rd, wr, rst_b, late, fb, clk_ref}), .dout(ctrl));
`else
  // FIXED CODES
  // Switch box in reset; ring, hold and divider switched at the given times
  logic hold_fixed, div_rst_fixed, ring_fixed;
  initial begin
    hold_fixed = 1;
    div_rst_fixed = 0;
    ring_fixed = 0;
    fork
      #(FIXED_RELEASE) hold_fixed = 0;
      #(FIXED_DIV_RELEASE) div_rst_fixed = 1;
      #(FIXED_RING_ON) ring_fixed = 1;
    join
  end
  assign ctrl = {3'b000, 8'h00, 1'b0, 2'b00, 2'b00, 1'b0, ring_fixed, div_rst_fixed, hold_fixed,
                 FIXED_PUMP[2:0], FIXED_BAND[2:0], FIXED_N[3:0]};
`endif

  model_divider #(.DELAY(DIV_DELAY)) divider (.clk(clk), .rst_b(div_rst_b), .n(n), .fb(fb));
  model_switch_box switch_box (.clk(clk), .sel(sel), .div(div), .en(en), .rst_b(sw_rst_b), .tck(tck));
  // The tile clock stays in the log. Passed out at ring rate, its changes fell within the output delay of fb
  // changes, and fb edges were lost at the PFD.
  assign dout = {fb, ctrl};

  // EVENT LOG
  integer log_file;
  initial log_file = $fopen("events.txt", "w");
  always @(posedge fb) $fwrite(log_file, "fb %0t\n", $realtime);
  always @(posedge clk_ref) $fwrite(log_file, "ref %0t\n", $realtime);
  always @(posedge tck) $fwrite(log_file, "tck_rise %0t\n", $realtime);
  always @(negedge tck) $fwrite(log_file, "tck_fall %0t\n", $realtime);
  always @(ctrl) $fwrite(log_file, "ctrl %0t %b\n", $realtime, ctrl);
endmodule
