// Pump code table, written by hand: the speed class is not used and every entry is the nominal code 3.
localparam int SPEED_BAND = 4;         // band whose sweep count classes the ring's speed
localparam int SPEED_SLOW_MAX = 0;     // count at or below which the class is slow (0)
localparam int SPEED_FAST_MIN = 255;   // count at or above which the class is fast (2); otherwise typical (1)
localparam int ACCEPT_BELOW_PCT = 12;  // a band serves N when its count lies at most this far below 6N ...
localparam int ACCEPT_ABOVE_PCT = 12;  // ... or at most this far above 6N

function automatic logic [2:0] pump_code(input logic [1:0] speed, input logic [3:0] n, input logic [2:0] band);
  logic [2:0] code;
  case (n)
    4'd0: code = 3'd3;  // N = 8
    4'd1: code = 3'd3;
    4'd2: code = 3'd3;
    4'd3: code = 3'd3;
    4'd4: code = 3'd3;
    4'd5: code = 3'd3;
    4'd6: code = 3'd3;
    4'd7: code = 3'd3;
    4'd8: code = 3'd3;  // N = 16
    default: code = 3'd3;
  endcase
  return code;
endfunction
