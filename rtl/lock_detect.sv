// Lock detector: clean cycles after a release, late cycles in a sliding window while locked, and the timeout.
`timescale 1ps/1ps

module lock_detect (
  input  logic       clk_ref,
  input  logic       rst_sync_b,
  input  logic       late,
  input  logic       acquire,         // hold released, lock not yet declared
  input  logic       monitor,         // lock declared
  input  logic [7:0] lock_cycles,
  input  logic [3:0] loss_lates,      // 0 turns loss detection off
  input  logic [3:0] loss_span,       // window length less one
  input  logic [7:0] timeout_cycles,
  output logic       lock_found,
  output logic       lock_lost,
  output logic       timed_out
);

  logic [1:0]  late_sync;
  logic [7:0]  clean_cycles;
  logic [7:0]  elapsed;
  logic [15:0] history;              // bit 0 newest
  logic [15:0] window_mask;
  logic [4:0]  window_lates;

  // LATE SAMPLING
  // late changes only on the falling edge of ref and holds for a whole period, so the rising edge sees it settled.
  always_ff @(posedge clk_ref or negedge rst_sync_b)
    if (!rst_sync_b)
      late_sync <= 2'b00;
    else
      late_sync <= {late_sync[0], late};

  // ACQUISITION
  always_ff @(posedge clk_ref or negedge rst_sync_b)
    if (!rst_sync_b) begin
      clean_cycles <= 8'd0;
      elapsed <= 8'd0;
    end else if (!acquire) begin
      clean_cycles <= 8'd0;
      elapsed <= 8'd0;
    end else begin
      if (elapsed != 8'hff)
        elapsed <= elapsed + 8'd1;
      if (late_sync[1])
        clean_cycles <= 8'd0;
      else if (clean_cycles != 8'hff)
        clean_cycles <= clean_cycles + 8'd1;
    end

  assign lock_found = acquire && clean_cycles >= lock_cycles;
  assign timed_out = acquire && !lock_found && elapsed >= timeout_cycles;

  // LOSS WINDOW
  always_ff @(posedge clk_ref or negedge rst_sync_b)
    if (!rst_sync_b)
      history <= 16'd0;
    else if (!monitor)
      history <= 16'd0;
    else
      history <= {history[14:0], late_sync[1]};

  always_comb begin
    window_mask = 16'hffff >> (4'd15 - loss_span);
    window_lates = 5'd0;
    for (int i = 0; i < 16; i++)
      window_lates = window_lates + {4'd0, history[i] & window_mask[i]};
  end

  assign lock_lost = monitor && loss_lates != 4'd0 && window_lates >= {1'b0, loss_lates};

endmodule
