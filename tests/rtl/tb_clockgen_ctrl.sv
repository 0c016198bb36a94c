// Self-test of the controller around a behavioural stand-in of the loop.
`timescale 1ps/1ps

module tb_clockgen_ctrl;

  localparam real REF_PERIOD = 20000.0;            // ps
  localparam real FREF = 50.0e6;

  // DUT
  logic       clk_ref = 1'b0;
  logic       rst_b = 1'b0;
  logic       por_b;
  logic       fb = 1'b0;
  logic       late = 1'b0;
  logic [4:0] addr = 5'd0;
  logic [7:0] wdata = 8'd0;
  logic       wr = 1'b0;
  logic       rd = 1'b0;
  wire  [7:0] rdata;
  wire        irq;
  wire  [3:0] n;
  wire  [2:0] band;
  wire  [2:0] pump;
  wire        hold, div_rst_b, ring_en, sw_rst_b, en, locked, cal_fail;
  wire  [1:0] sel, div;

  clockgen_ctrl dut (.*);

  always #(REF_PERIOD / 2) clk_ref = ~clk_ref;

  // LOOP STAND-IN
  // Each band runs at its centre under hold and reaches the given fractions below and above it when released.
  // The loop pulls the ring a tenth of the way to its goal every ref cycle, and late is set while the
  // frequency is more than 0.3% off, so a reachable N locks about 35 cycles after the release.
  real centre [0:7];
  real reach_below [0:7];
  real reach_above [0:7];
  real scale = 1.0;
  real fvco = 0.0;
  bit  force_late = 1'b0;

  // The bands count as the typical corner's do at vpre (35, 41, 48, 57, 66, 79, 93 and 109), half a count above
  // each, so the speed class is typical.
  int typical_counts [0:7] = '{35, 41, 48, 57, 66, 79, 93, 109};

  task automatic nominal_ring();
    for (int b = 0; b < 8; b++) begin
      centre[b] = (typical_counts[b] + 0.5) * 8.0 * FREF / 48.0;
      reach_below[b] = 0.15;
      reach_above[b] = 0.15;
    end
    scale = 1.0;
    force_late = 1'b0;
  endtask

  function automatic real target_of(input logic [3:0] code);
    return (8.0 + code) * FREF;
  endfunction

  // The divider takes n only while in reset.
  logic [3:0] n_divider;
  always_latch
    if (div_rst_b !== 1'b1)
      n_divider = n;

  always @(posedge clk_ref) begin
    real goal, low, high;
    if (ring_en !== 1'b1)
      fvco = 0.0;
    else if (hold)
      fvco = centre[band] * scale;
    else begin
      low = centre[band] * scale * (1.0 - reach_below[band]);
      high = centre[band] * scale * (1.0 + reach_above[band]);
      goal = target_of(n_divider);
      if (goal < low) goal = low;
      if (goal > high) goal = high;
      fvco = fvco + 0.1 * (goal - fvco);
    end
  end

  always @(negedge clk_ref) begin
    real ratio;
    ratio = fvco / target_of(n_divider);
    late <= force_late || (ring_en === 1'b1 && hold === 1'b0 && (ratio > 1.003 || ratio < 0.997));
  end

  always begin
    if (div_rst_b !== 1'b1 || fvco <= 0.0) begin
      fb = 1'b0;
      @(posedge clk_ref);
    end else
      #(1.0e12 * (8.0 + n_divider) / fvco / 2.0) fb = ~fb;
  end

  // REGISTER ACCESS
  task automatic write_reg(input logic [4:0] where, input logic [7:0] value);
    @(negedge clk_ref);
    addr = where;
    wdata = value;
    wr = 1'b1;
    @(negedge clk_ref);
    wr = 1'b0;
  endtask

  task automatic read_reg(input logic [4:0] where, output logic [7:0] value);
    @(negedge clk_ref);
    addr = where;
    rd = 1'b1;
    @(negedge clk_ref);
    rd = 1'b0;
    value = rdata;
  endtask

  // CHECKS
  int failures = 0;
  int cases = 0;
  string scenario = "";

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL %s: %s", scenario, what);
    end
  endtask

  localparam int LOCKED = 0, EN = 1, CAL_FAIL = 2, CALIBRATED = 3;

  task automatic wait_high(input int which, input int cycles, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < cycles && !seen; i++) begin
      @(posedge clk_ref);
      case (which)
        LOCKED: seen = locked === 1'b1;
        EN: seen = en === 1'b1;
        CAL_FAIL: seen = cal_fail === 1'b1;
        default: seen = dut.calibrated === 1'b1;
      endcase
    end
  endtask

  // RULE MONITORS
  // These run through every scenario: one control bit at a time, forward phase steps, the safe state before
  // any code change, n changed only under divider reset, en closed before sw_rst_b, en reopened only after
  // lock, and the ring stopped after en.
  logic [1:0] old_sel = 2'b00, old_div = 2'b00;
  logic [1:0] ratio_before = 2'b00;      // div in force when the last request was written
  logic [1:0] ratio_requested = 2'b00;
  bit         output_was_open = 1'b0;
  realtime    en_fall = 0.0, sel_change = -1.0e9;
  bit         in_reset = 1'b1;

  function automatic logic [1:0] gray_next(input logic [1:0] code);
    case (code)
      2'b00: return 2'b01;
      2'b01: return 2'b11;
      2'b11: return 2'b10;
      default: return 2'b00;
    endcase
  endfunction

  // written out because $countones of an expression is wrong in Icarus 13
  function automatic int changed_bits(input logic [3:0] difference);
    return int'(difference[0]) + int'(difference[1]) + int'(difference[2]) + int'(difference[3]);
  endfunction

  always @(sel or div) begin
    if (!in_reset && $realtime > 0) begin
      check(changed_bits({sel, div} ^ {old_sel, old_div}) <= 1, "sel and div changed together or by two bits");
      check(div != 2'b10, "div code 10");
      if (sel != old_sel) begin
        check(sel == gray_next(old_sel), "phase step not one quarter forward");
        check($realtime - sel_change >= 8 * REF_PERIOD, "phase steps closer than the switch wait");
        sel_change = $realtime;
      end
    end
    old_sel = sel;
    old_div = div;
  end

  always @(n or band or pump) begin
    logic [1:0] larger;
    if (!in_reset && $realtime > 0 && dut.state != dut.S_SWEEP && dut.state != dut.S_DRAIN) begin
      larger = ratio_before > ratio_requested ? ratio_before : ratio_requested;
      check(hold === 1'b1, "code changed without hold");
      if (en === 1'b1) begin
        check(larger != 2'b11, "code changed with the output open where the safe state is closed");
        check(div > larger, "code changed before the safe ratio");
      end
    end
  end

  // n and div_rst_b fall together in a reset, so the level is read a picosecond after the change.
  realtime divider_reset = 0.0, n_change = -1.0e9;

  always @(negedge div_rst_b)
    divider_reset = $realtime;

  always @(n)
    if ($realtime > 0) begin
      n_change = $realtime;
      #1;
      check(div_rst_b === 1'b0, "n changed with the divider running");
      if (!in_reset)
        check(n_change - divider_reset >= REF_PERIOD, "n changed less than a cycle after div_rst_b fell");
    end

  always @(posedge div_rst_b)
    if ($realtime > 0)
      check($realtime - n_change >= REF_PERIOD, "divider released less than a cycle after n changed");

  always @(negedge en)
    en_fall = $realtime;

  always @(negedge sw_rst_b)
    if (rst_b === 1'b1 && $realtime > 0)
      check($realtime - en_fall >= 4 * REF_PERIOD && en === 1'b0, "sw_rst_b asserted before the output stopped");

  always @(posedge en)
    check(locked === 1'b1, "en opened without lock");

  always @(negedge ring_en)
    if ($realtime > 0)
      check(en === 1'b0 && $realtime - en_fall >= 2 * REF_PERIOD, "ring stopped less than two cycles after en");

  // SCENARIO STEPS
  task automatic start(input string name);
    scenario = name;
    cases++;
    in_reset = 1'b1;
    rst_b = 1'b0;
    ratio_before = 2'b00;
    ratio_requested = 2'b00;
    repeat (5) @(posedge clk_ref);
    #(REF_PERIOD / 4);
    rst_b = 1'b1;
    in_reset = 1'b0;
  endtask

  task automatic request(input logic [3:0] code, input logic [1:0] ratio, input logic [1:0] phase);
    ratio_before = en === 1'b1 ? div : 2'b00;
    ratio_requested = ratio;
    write_reg(5'h01, {4'd0, phase, ratio});
    write_reg(5'h00, {1'b1, 3'd0, code});
    repeat (2) @(posedge clk_ref);
  endtask

  task automatic expect_lock(input int cycles, input string what);
    bit seen;
    wait_high(LOCKED, cycles, seen);
    check(seen, {what, ": no lock"});
  endtask

  task automatic expect_open(input logic [1:0] ratio, input logic [1:0] sel_code, input string what);
    bit seen;
    wait_high(EN, 200, seen);
    repeat (2) @(posedge clk_ref);
    check(seen && div === ratio && sel === sel_code, {what, ": output not open at the requested ratio and phase"});
  endtask

  logic [7:0] value;
  logic [1:0] held_div;
  bit seen;

  // SCENARIOS
  initial begin
    por_b = 1'b0;
    nominal_ring();
    repeat (3) @(posedge clk_ref);
    por_b = 1'b1;

    // cold start at N = 16, /2, phase 1
    start("cold_start");
    request(4'd8, 2'b01, 2'd1);
    expect_lock(1000, "cold start within 20 us");
    read_reg(5'h0c, value);
    check(value[6] && value[2:0] == 3'd6, $sformatf("TABLE8 reads %02x, expected band 6 and valid", value));
    check(dut.speed == 2'd1, "the ring is not classed typical");
    check(value[5:3] == dut.pump_code(dut.speed, 4'd8, 3'd6), "TABLE8 pump code is not the table's");
    read_reg(5'h18, value);
    check(value >= 8'd92 && value <= 8'd94, $sformatf("band 6 counted %0d, expected 93 or 94", value));
    read_reg(5'h02, value);
    check(value[2:0] == 3'b101, $sformatf("STATUS reads %02x", value));
    expect_open(2'b01, 2'b01, "cold start");

    // N steps, then N and ratio together
    start("n_steps");
    request(4'd8, 2'b00, 2'd0);
    expect_lock(1000, "first lock");
    expect_open(2'b00, 2'b00, "first lock");
    request(4'd0, 2'b00, 2'd0);
    check(locked === 1'b0, "locked still set after an N step");
    expect_lock(100, "relock at N = 8 within 2 us");
    check(n === 4'd0 && band === 3'd2, "N = 8 not on band 2");
    expect_open(2'b00, 2'b00, "relock at N = 8");
    request(4'd4, 2'b11, 2'd3);
    expect_lock(100, "relock at N = 12 with /4");
    expect_open(2'b11, 2'b10, "relock at N = 12 with /4");
    request(4'd4, 2'b00, 2'd3);
    repeat (40) @(posedge clk_ref);
    check(div === 2'b00 && en === 1'b1 && locked === 1'b1, "ratio change alone did not reach /1 while locked");
    write_reg(5'h00, 8'h04);
    repeat (40) @(posedge clk_ref);
    check(en === 1'b0 && sw_rst_b === 1'b0 && dut.state == dut.S_IDLE, "disable did not close the output");
    repeat (10) @(posedge clk_ref);
    check(dut.state == dut.S_IDLE, "disabled controller left idle");

    // no band serves N = 16
    start("cal_fail");
    scale = 0.6;
    request(4'd8, 2'b00, 2'd0);
    wait_high(CAL_FAIL, 1000, seen);
    check(seen, "cal_fail not set");
    repeat (500) @(posedge clk_ref);
    check(irq === 1'b1 && en === 1'b0 && locked === 1'b0 && dut.state == dut.S_FAIL, "failure not held");
    read_reg(5'h10, value);
    check(value[3], "calibration failure not in IRQ");
    read_reg(5'h0c, value);
    check(!value[6], "TABLE8 valid without a serving band");
    nominal_ring();

    // a steady error above the late threshold is never lock
    start("steady_error");
    request(4'd8, 2'b00, 2'd0);
    wait_high(CALIBRATED, 1000, seen);
    force_late = 1'b1;
    wait_high(CAL_FAIL, 1000, seen);
    check(seen, "steady error did not end in cal_fail");
    read_reg(5'h10, value);
    check(value[2], "relock timeout not in IRQ");
    force_late = 1'b0;

    // a 2 ns lag held for 16 cycles, with the tile clock running
    start("loss_of_lock");
    request(4'd8, 2'b00, 2'd0);
    expect_lock(1000, "first lock");
    expect_open(2'b00, 2'b00, "first lock");
    repeat (20) @(posedge clk_ref);
    force_late = 1'b1;
    repeat (16) @(posedge clk_ref);
    force_late = 1'b0;
    check(locked === 1'b0 && irq === 1'b1, "lag did not raise loss of lock");
    read_reg(5'h10, value);
    check(value[1], "loss of lock not in IRQ");
    write_reg(5'h10, 8'h0f);
    repeat (2) @(posedge clk_ref);
    check(irq === 1'b0, "IRQ not cleared by a write of ones");
    expect_lock(1000, "lock after the new sweep");
    expect_open(2'b00, 2'b00, "lock after the new sweep");

    // a band that serves by its reach but cannot reach its target, then its neighbour: N = 10 (60) is served by
    // band 3 (57) from below and band 4 (66) from above, and band 3 is the nearer
    start("timeout_next_band");
    reach_above[3] = 0.0;
    request(4'd2, 2'b01, 2'd0);
    expect_lock(1400, "lock on the next band");
    check(band === 3'd4, "timeout did not move N = 10 to band 4");
    read_reg(5'h10, value);
    check(value[2] && value[0], "relock timeout or lock missing from IRQ");
    expect_open(2'b01, 2'b00, "lock on the next band");

    // neither serving band reaches: timeouts end in cal_fail with the tile clock running at the safe ratio
    start("timeout_cal_fail");
    reach_above[3] = 0.0;
    reach_below[4] = 0.05;
    request(4'd4, 2'b00, 2'd0);
    expect_lock(1000, "first lock at N = 12");
    expect_open(2'b00, 2'b00, "first lock at N = 12");
    request(4'd2, 2'b00, 2'd0);
    wait_high(CAL_FAIL, 1000, seen);
    check(seen && en === 1'b0 && locked === 1'b0, "timeouts did not end in cal_fail with the output closed");
    nominal_ring();

    // reset in the middle of a sweep
    start("reset_in_sweep");
    request(4'd8, 2'b00, 2'd0);
    repeat (150) @(posedge clk_ref);
    check(dut.state == dut.S_SETTLE || dut.state == dut.S_COUNT || dut.state == dut.S_DRAIN, "not sweeping");
    start("reset_in_sweep");
    cases--;
    request(4'd8, 2'b00, 2'd0);
    expect_lock(1000, "lock after a reset in the sweep");

    // reset in the middle of a relock, with the output open
    start("reset_in_relock");
    request(4'd8, 2'b00, 2'd0);
    expect_lock(1000, "first lock");
    expect_open(2'b00, 2'b00, "first lock");
    request(4'd4, 2'b00, 2'd0);
    repeat (10) @(posedge clk_ref);
    #(REF_PERIOD / 3);
    held_div = div;
    rst_b = 1'b0;
    #1;
    check(en === 1'b0 && sw_rst_b === 1'b0 && hold === 1'b1, "reset did not close the output at once");
    check(ring_en === 1'b1 && div === held_div, "ring stopped or div changed with en");
    repeat (3) @(posedge clk_ref);
    #1;
    check(ring_en === 1'b0 && div === 2'b00, "ring still running or div not cleared three cycles into reset");
    rst_b = 1'b1;
    request(4'd4, 2'b00, 2'd0);
    expect_lock(1000, "lock after a reset in the relock");
    check(n === 4'd4, "relock after the reset not at N = 12");

    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish;
  end

endmodule
