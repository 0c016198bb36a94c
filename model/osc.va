`include "disciplines.vams"
`include "constants.vams"

// Linear between the measured control voltages, flat outside them
`define SEGMENT(fa, fb, va, vb) (fa + (fb - fa) * (vt - va) / (vb - va))
`define TABLE(a0, a1, a2, a3, a4, a5, a6) \
  (vt < v1 ? `SEGMENT(a0, a1, v0, v1) : vt < v2 ? `SEGMENT(a1, a2, v1, v2) : \
   vt < v3 ? `SEGMENT(a2, a3, v2, v3) : vt < v4 ? `SEGMENT(a3, a4, v3, v4) : \
   vt < v5 ? `SEGMENT(a4, a5, v4, v5) : `SEGMENT(a5, a6, v5, v6))

module osc(vtune, band0, band1, band2, en, fscale, out, out45, out90, out135);
  input vtune, band0, band1, band2, en, fscale;
  output out, out45, out90, out135;
  electrical vtune, band0, band1, band2, en, fscale, out, out45, out90, out135;
  electrical x, y;

  // TUNING TABLE
  parameter real v0 = 0.3;
  parameter real v1 = 0.45;
  parameter real v2 = 0.65;
  parameter real v3 = 0.85;
  parameter real v4 = 1.05;
  parameter real v5 = 1.25;
  parameter real v6 = 1.8;
  parameter real f0_0 = 0;
  parameter real f0_1 = 0;
  parameter real f0_2 = 0;
  parameter real f0_3 = 0;
  parameter real f0_4 = 0;
  parameter real f0_5 = 0;
  parameter real f0_6 = 0;
  parameter real f1_0 = 0;
  parameter real f1_1 = 0;
  parameter real f1_2 = 0;
  parameter real f1_3 = 0;
  parameter real f1_4 = 0;
  parameter real f1_5 = 0;
  parameter real f1_6 = 0;
  parameter real f2_0 = 0;
  parameter real f2_1 = 0;
  parameter real f2_2 = 0;
  parameter real f2_3 = 0;
  parameter real f2_4 = 0;
  parameter real f2_5 = 0;
  parameter real f2_6 = 0;
  parameter real f3_0 = 0;
  parameter real f3_1 = 0;
  parameter real f3_2 = 0;
  parameter real f3_3 = 0;
  parameter real f3_4 = 0;
  parameter real f3_5 = 0;
  parameter real f3_6 = 0;
  parameter real f4_0 = 0;
  parameter real f4_1 = 0;
  parameter real f4_2 = 0;
  parameter real f4_3 = 0;
  parameter real f4_4 = 0;
  parameter real f4_5 = 0;
  parameter real f4_6 = 0;
  parameter real f5_0 = 0;
  parameter real f5_1 = 0;
  parameter real f5_2 = 0;
  parameter real f5_3 = 0;
  parameter real f5_4 = 0;
  parameter real f5_5 = 0;
  parameter real f5_6 = 0;
  parameter real f6_0 = 0;
  parameter real f6_1 = 0;
  parameter real f6_2 = 0;
  parameter real f6_3 = 0;
  parameter real f6_4 = 0;
  parameter real f6_5 = 0;
  parameter real f6_6 = 0;
  parameter real f7_0 = 0;
  parameter real f7_1 = 0;
  parameter real f7_2 = 0;
  parameter real f7_3 = 0;
  parameter real f7_4 = 0;
  parameter real f7_5 = 0;
  parameter real f7_6 = 0;

  parameter real rate = 0.5e9;  // amplitude and stop time constant, 2 ns
  // The pair turns once in four ring periods. Its four outputs change sign every 45 degrees, so the exclusive or
  // of their signs is the ring clock, and the solver's step can be four times longer for the same accuracy.
  parameter real turns = 4;
  // Rest point while disabled, in the middle of a sector where every output is negative
  parameter real rest_x = -0.382683;
  parameter real rest_y = -0.923880;

  real vt, f, w, e, r2, k, kick;
  integer band;

  analog begin
    vt = min(max(V(vtune), v0), v6);
    band = (V(band0) > 0.5) + 2 * (V(band1) > 0.5) + 4 * (V(band2) > 0.5);
    case (band)
      0: f = `TABLE(f0_0, f0_1, f0_2, f0_3, f0_4, f0_5, f0_6);
      1: f = `TABLE(f1_0, f1_1, f1_2, f1_3, f1_4, f1_5, f1_6);
      2: f = `TABLE(f2_0, f2_1, f2_2, f2_3, f2_4, f2_5, f2_6);
      3: f = `TABLE(f3_0, f3_1, f3_2, f3_3, f3_4, f3_5, f3_6);
      4: f = `TABLE(f4_0, f4_1, f4_2, f4_3, f4_4, f4_5, f4_6);
      5: f = `TABLE(f5_0, f5_1, f5_2, f5_3, f5_4, f5_5, f5_6);
      6: f = `TABLE(f6_0, f6_1, f6_2, f6_3, f6_4, f6_5, f6_6);
      7: f = `TABLE(f7_0, f7_1, f7_2, f7_3, f7_4, f7_5, f7_6);
      default: f = 0;
    endcase

    // STATE EQUATIONS
    // Time is counted in ns so that the state currents are of order one.
    w = 2 * `M_PI * f * V(fscale) * 1e-9 / turns;
    k = rate * 1e-9;
    e = min(max(V(en), 0), 1);
    r2 = V(x) * V(x) + V(y) * V(y);

    // The origin is an equilibrium, so a small push near it starts the pair.
    kick = k * exp(-20 * r2);
    I(x) <+ 1e-9 * ddt(V(x)) - e * (-w * V(y) + k * (1 - r2) * V(x)) - (1 - e) * k * (rest_x - V(x));
    I(y) <+ 1e-9 * ddt(V(y)) - e * (w * V(x) + k * (1 - r2) * V(y) + kick) - (1 - e) * k * (rest_y - V(y));

    // OUTPUTS
    V(out) <+ V(x);
    V(out45) <+ V(x) + V(y);
    V(out90) <+ V(y);
    V(out135) <+ V(y) - V(x);
  end
endmodule
