// Reset test of the controller: every output bit sampled in and after reset.
`timescale 1ps/1ps

module reset_tb;

  localparam real REF_PERIOD = 20000.0;
  localparam real FB_PERIOD = 9700.0;       // a running divider, not locked to ref
  localparam int RESET_SAMPLES = 8;
  localparam int RELEASED_SAMPLES = 64;

  logic       clk_ref = 1'b0;
  logic       rst_b = 1'b0;
  logic       fb = 1'b0;
  logic       late = 1'b1;
  logic [4:0] addr = 5'd0;
  logic [7:0] wdata = 8'd0;
  logic       wr = 1'b0;
  logic       rd = 1'b0;
  wire  [7:0] rdata;
  wire        irq, hold, div_rst_b, ring_en, sw_rst_b, en, locked, cal_fail;
  wire  [3:0] n;
  wire  [2:0] band, pump;
  wire  [1:0] sel, div;

  clockgen_ctrl dut (.*);

  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;
  always #(FB_PERIOD / 2) fb = ~fb;
  always @(negedge clk_ref) late <= ~late;

  // SAMPLES
  // One line per sample, in the order of the d_cosim output vector, cal_fail first.
  task automatic sample(input string phase);
    $display("sample %s %b", phase,
             {cal_fail, locked, irq, rdata, en, div, sel, sw_rst_b, ring_en, div_rst_b, hold, pump, band, n});
  endtask

  initial begin
    repeat (3) @(posedge clk_ref);
    for (int i = 0; i < RESET_SAMPLES; i++) begin
      @(negedge clk_ref);
      sample("reset");
    end

    // reads of every address after the release, so rdata is examined too
    @(negedge clk_ref);
    rst_b = 1'b1;
    for (int i = 0; i < RELEASED_SAMPLES; i++) begin
      addr = 5'(i / 2);
      rd = i[0];
      @(negedge clk_ref);
      sample("released");
    end
    $finish(0);
  end

endmodule
