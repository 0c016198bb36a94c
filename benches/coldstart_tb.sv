// Cold-start testbench of the controller: ring_en and the band sweep's count windows after a fast power-up.
`timescale 1ps/1ps

module coldstart_tb;

  localparam real REF_PERIOD = 20000.0;
  localparam real FB_PERIOD = 18182.0;      // near 55 MHz, under the sweep's stop count in every band
  localparam int RAMP = 20000;              // supply ramp, both resets held until its end
  localparam int LAST_BAND = 7;
  localparam int TIMEOUT_CYCLES = 1000;     // the whole sweep takes about 500

  logic       clk_ref = 1'b0;
  logic       rst_b = 1'b0;
  logic       por_b = 1'b0;
  logic       fb = 1'b0;
  logic       late = 1'b0;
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

  // RESETS
  initial begin
    #RAMP;
    por_b = 1'b1;
    rst_b = 1'b1;
  end

  // EVENTS
  // Levels are waited for rather than edges, because the reset takes gate from x to 0 at time zero.
  initial begin
    wait (ring_en === 1'b1);
    $display("ring_en rise %0d", $time);
    for (int b = 0; b <= LAST_BAND; b++) begin
      wait (dut.gate === 1'b1);
      $display("gate %0d rise %0d", dut.sweep_band, $time);
      wait (dut.gate === 1'b0);
      $display("gate %0d fall %0d", dut.sweep_band, $time);
    end
    $finish(0);
  end

  initial begin
    repeat (TIMEOUT_CYCLES) @(posedge clk_ref);
    $display("timeout after %0d reference cycles", TIMEOUT_CYCLES);
    $finish(0);
  end

endmodule
