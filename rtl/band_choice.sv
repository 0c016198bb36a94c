// Band choice: for each N, the band that reaches 6N from vpre and whose sweep count lies nearest it by ratio.
`timescale 1ps/1ps

module band_choice (
  input  logic            clk_ref,
  input  logic            rst_sync_b,
  input  logic            start,
  input  logic [1:0]      speed,        // speed class of the counts, taken at start
  input  logic [8:0]      lanes,        // one bit for each n to choose
  input  logic [7:0][7:0] counts,       // sweep count of each band
  input  logic [71:0]     excluded,     // bit 8n + band: dropped after a relock timeout
  output logic            write,
  output logic [3:0]      write_lane,
  output logic            write_valid,
  output logic [2:0]      write_band,
  output logic            done
);

  `include "pump_table.svh"

  typedef enum logic [1:0] {IDLE, SCAN, DECIDE} phase_t;

  phase_t          phase;
  logic [1:0]      speed_q;
  logic [3:0]      index;
  logic [8:0]      lanes_q;
  logic [8:0]      below_found, above_found;
  logic [8:0][7:0] below_count, above_count;
  logic [8:0][2:0] below_band, above_band;

  logic [7:0]  count;
  logic [19:0] reach_up, reach_down;  // count times the band's spans
  logic [7:0]  top, floor;
  logic [8:0]  below_better, above_better;
  logic [15:0] product;
  logic [15:0] target_square;
  logic [8:0]  lane_excluded;

  function automatic logic [15:0] target_of(input logic [3:0] lane);
    return 16'd6 * (16'(lane) + 16'd8);
  endfunction

  // LANE COMPARISONS
  for (genvar lane = 0; lane < 9; lane++) begin : lane_bits
    assign lane_excluded[lane] = excluded[lane * 8 + index[2:0]];
  end

  assign count = counts[index[2:0]];
  assign reach_up = 20'(count) * 20'(span_up(speed_q, index[2:0]));
  assign reach_down = 20'(count) * 20'(span_down(speed_q, index[2:0]));
  assign top = top_count(speed_q, index[2:0]);
  assign floor = floor_count(speed_q, index[2:0]);
  assign product = 16'(above_count[index]) * 16'(below_count[index]);
  assign target_square = target_of(index) * target_of(index);

  always_comb begin
    for (int lane = 0; lane < 9; lane++) begin
      logic [15:0] target;
      logic [19:0] scaled_target;
      logic        serving;
      target = target_of(4'(lane));
      scaled_target = 20'(target) * 20'(REACH_SCALE);
      // the window ends after drift hold 6N, and the span from vpre covers it on the side of the target
      serving = count != 8'd0 && count != 8'hff && !lane_excluded[lane]
                && 16'(floor) <= target && target <= 16'(top)
                && (16'(count) > target || reach_up >= scaled_target)
                && (16'(count) < target || reach_down <= scaled_target);
      below_better[lane] = serving && 16'(count) < target
                           && (!below_found[lane] || count > below_count[lane]);
      above_better[lane] = serving && 16'(count) >= target
                           && (!above_found[lane] || count < above_count[lane]);
    end
  end

  // SCAN AND DECIDE
  // Bands are scanned upwards, keeping for each n the nearest serving count below 6N and the nearest at or
  // above it. The two are then compared by ratio, above * below < (6N)^2, and a tie keeps the band below,
  // which tunes upwards where the window is wider.
  always_ff @(posedge clk_ref or negedge rst_sync_b)
    if (!rst_sync_b) begin
      phase <= IDLE;
      speed_q <= 2'd0;
      index <= 4'd0;
      lanes_q <= 9'd0;
      below_found <= 9'd0;
      above_found <= 9'd0;
      below_count <= '0;
      above_count <= '0;
      below_band <= '0;
      above_band <= '0;
      write <= 1'b0;
      write_lane <= 4'd0;
      write_valid <= 1'b0;
      write_band <= 3'd0;
      done <= 1'b0;
    end else begin
      write <= 1'b0;
      done <= 1'b0;
      case (phase)
        IDLE:
          if (start) begin
            speed_q <= speed;
            lanes_q <= lanes;
            below_found <= 9'd0;
            above_found <= 9'd0;
            index <= 4'd0;
            phase <= SCAN;
          end

        SCAN: begin
          for (int lane = 0; lane < 9; lane++) begin
            if (below_better[lane]) begin
              below_found[lane] <= 1'b1;
              below_count[lane] <= count;
              below_band[lane] <= index[2:0];
            end
            if (above_better[lane]) begin
              above_found[lane] <= 1'b1;
              above_count[lane] <= count;
              above_band[lane] <= index[2:0];
            end
          end
          if (index == 4'd7) begin
            index <= 4'd0;
            phase <= DECIDE;
          end else
            index <= index + 4'd1;
        end

        DECIDE: begin
          if (lanes_q[index]) begin
            write <= 1'b1;
            write_lane <= index;
            write_valid <= below_found[index] || above_found[index];
            if (above_found[index] && below_found[index])
              write_band <= product < target_square ? above_band[index] : below_band[index];
            else if (above_found[index])
              write_band <= above_band[index];
            else
              write_band <= below_band[index];
          end
          if (index == 4'd8) begin
            done <= 1'b1;
            phase <= IDLE;
          end else
            index <= index + 4'd1;
        end

        default:
          phase <= IDLE;
      endcase
    end

endmodule
