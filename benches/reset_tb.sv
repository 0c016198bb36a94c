// Reset test of the controller: every output bit sampled from the first instant of reset on.
`timescale 1ps/1ps

module reset_tb;

  localparam real REF_PERIOD = 20000.0;
  localparam real FB_PERIOD = 9700.0;       // a running divider, not locked to ref
  localparam int POWER_ON_CYCLES = 8;
  localparam int RESET_CYCLES = 8;
  localparam int RELEASED_CYCLES = 64;
  localparam int STOP_CYCLES = 8;

  logic       clk_ref = 1'b0;
  logic       rst_b;
  logic       por_b;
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

  // Samples 1 ps after a reset asserts, then on every falling edge of ref
  task automatic sample_from_now(input string phase, input int cycles);
    #1;
    sample(phase);
    for (int i = 0; i < cycles; i++) begin
      @(negedge clk_ref);
      sample(phase);
    end
  endtask

  initial begin
    // Both resets are asserted at time zero, the ring has never run.
    rst_b = 1'b0;
    por_b = 1'b0;
    sample_from_now("power_on", POWER_ON_CYCLES);

    @(negedge clk_ref);
    por_b = 1'b1;
    sample_from_now("reset", RESET_CYCLES);

    // reads of every address after the release, so rdata is examined too
    @(negedge clk_ref);
    rst_b = 1'b1;
    for (int i = 0; i < RELEASED_CYCLES; i++) begin
      addr = 5'(i / 2);
      rd = i[0];
      @(negedge clk_ref);
      sample("released");
    end
    rd = 1'b0;

    // the functional reset with the ring running, a quarter period after a ref edge
    if (ring_en !== 1'b1)
      $display("ring not running when rst_b is asserted again");
    @(posedge clk_ref);
    #(REF_PERIOD / 4);
    rst_b = 1'b0;
    sample_from_now("stop", STOP_CYCLES);
    $finish(0);
  end

endmodule
