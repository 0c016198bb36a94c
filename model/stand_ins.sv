// Divider and switch-box stand-ins of the loop model.
`timescale 1ps/1ps

module model_divider #(
  parameter int DELAY = 100  // ps, pdiv rising to fb rising
) (
  input  logic       clk,
  input  logic       rst_b,
  input  logic [3:0] n,
  output logic       fb
);
  // N = 8 + n is preset only while in reset, as the divider does, and the first fb edge comes N clocks after the
  // release. A change of n while it counts is not seen.
  logic [4:0] count, modulus;
  logic fb_next;
  initial begin
    count = 0;
    fb_next = 0;
    fb = 0;
  end
  always_latch
    if (!rst_b) modulus = 5'd8 + n;
  always @(posedge clk or negedge rst_b)
    if (!rst_b) begin
      count <= 0;
      fb_next <= 0;
    end else if (count + 1 == modulus) begin
      count <= 0;
      fb_next <= 1;
    end else begin
      count <= count + 1;
      if (count + 1 == modulus / 2) fb_next <= 0;
    end
  always @(fb_next) fb <= #(DELAY) fb_next;
endmodule

module model_switch_box #(
  parameter int RESET_FORCE = 20000  // ps, sw_rst_b low to tile clock forced low when the ring has stopped
) (
  input  logic       clk,
  input  logic [1:0] sel,
  input  logic [1:0] div,
  input  logic       en,
  input  logic       rst_b,
  output logic       tck
);
  // Controls are taken only where the /1, /2 and /4 outputs are all low, as the switch box does.
  logic [2:0] phase;
  logic [1:0] div_used, sel_used;
  logic en_used, forced_low, raw;
  realtime last_rise, period;
  initial begin
    phase = 0;
    div_used = 0;
    sel_used = 0;
    en_used = 0;
    forced_low = 1;
    raw = 0;
    period = 1250;
    last_rise = 0;
    tck = 0;
  end

  always @(posedge clk) begin
    period = $realtime - last_rise;
    last_rise = $realtime;
  end

  always @(clk) begin
    phase = phase + 1;
    if (phase == 0) begin
      div_used = div;
      sel_used = sel;
      en_used = en && rst_b;
      if (rst_b) forced_low = 0;
    end
    case (div_used)
      2'b00: raw = phase[0];
      2'b01: raw = phase[1];
      default: raw = phase[2];
    endcase
  end

  always @(negedge rst_b) begin
    #(RESET_FORCE);
    if (!rst_b) forced_low = 1;
  end

  // Phase select as a delay of quarter ring periods
  always @(raw or en_used or forced_low) tck <= #(sel_used * period / 4) (raw && en_used && !forced_low);
endmodule
