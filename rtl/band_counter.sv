// Band counter: fb rising edges counted while a gate from the ref domain is open.
`timescale 1ps/1ps

module band_counter (
  input  logic       clk_ref,
  input  logic       rst_sync_b,
  input  logic       fb,
  input  logic       gate,       // ref domain
  output logic [7:0] count,      // stable once echo has fallen
  output logic       echo        // gate as the fb domain sees it, back in the ref domain
);

  logic [2:0] gate_fb;
  logic [7:0] fb_count;
  logic [1:0] echo_sync;

  // FB DOMAIN
  always_ff @(posedge fb or negedge rst_sync_b)
    if (!rst_sync_b) begin
      gate_fb <= 3'b000;
      fb_count <= 8'd0;
    end else begin
      gate_fb <= {gate_fb[1:0], gate};
      if (gate_fb[1] && !gate_fb[2])
        fb_count <= 8'd1;
      else if (gate_fb[1] && fb_count != 8'hff)
        fb_count <= fb_count + 8'd1;
    end

  // REF DOMAIN
  // The count bus crosses without synchronisers. It is read only after the echo has fallen, so it has been
  // still for at least two ref cycles, and its paths are false paths for timing.
  always_ff @(posedge clk_ref or negedge rst_sync_b)
    if (!rst_sync_b)
      echo_sync <= 2'b00;
    else
      echo_sync <= {echo_sync[0], gate_fb[1]};

  assign echo = echo_sync[1];
  assign count = fb_count;

endmodule
