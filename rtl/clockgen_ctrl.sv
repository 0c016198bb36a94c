// Clock generator controller: calibration, lock and relock sequencing, registers and switch-box control.
`timescale 1ps/1ps

module clockgen_ctrl (
  input  logic       clk_ref,
  input  logic       rst_b,
  input  logic       por_b,
  input  logic       fb,
  input  logic       late,
  input  logic [4:0] addr,
  input  logic [7:0] wdata,
  input  logic       wr,
  input  logic       rd,
  output logic [7:0] rdata,
  output logic       irq,
  output logic [3:0] n,
  output logic [2:0] band,
  output logic [2:0] pump,
  output logic       hold,
  output logic       div_rst_b,
  output logic       ring_en,
  output logic       sw_rst_b,
  output logic [1:0] sel,
  output logic [1:0] div,
  output logic       en,
  output logic       locked,
  output logic       cal_fail
);

  `include "pump_table.svh"

  // SEQUENCE TIMING (ref cycles)
  localparam int BIAS_CYCLES = 32;
  localparam int SETTLE_CYCLES = 4;
  localparam int GATE_CYCLES = 48;
  localparam int DRAIN_CYCLES = 16;     // longest wait for the gate to close in the fb domain
  localparam int PRESET_CYCLES = 4;
  localparam int SWEEP_STOP = 115;      // 1.2 x 96, the count of 800 MHz
  localparam int N_CODE_MAX = 8;
  // The slowest ring (about 140 MHz, band 0 at ss and -40 C) at /4 has a 29 ns period. Two such periods and
  // three ring cycles of the switch box's synchronisers come to about 80 ns, and the wait is twice that.
  localparam int SWITCH_CYCLES = 8;

  // REGISTER ADDRESSES
  localparam logic [4:0] ADDR_CTRL_N = 5'h00;
  localparam logic [4:0] ADDR_CTRL_CLK = 5'h01;
  localparam logic [4:0] ADDR_STATUS = 5'h02;
  localparam logic [4:0] ADDR_CODES = 5'h03;
  localparam logic [4:0] ADDR_TABLE0 = 5'h04;
  localparam logic [4:0] ADDR_TABLE8 = 5'h0c;
  localparam logic [4:0] ADDR_LOCK = 5'h0d;
  localparam logic [4:0] ADDR_LOSS = 5'h0e;
  localparam logic [4:0] ADDR_TIMEOUT = 5'h0f;
  localparam logic [4:0] ADDR_IRQ = 5'h10;
  localparam logic [4:0] ADDR_IRQ_ENABLE = 5'h11;
  localparam logic [4:0] ADDR_COUNT0 = 5'h12;
  localparam logic [4:0] ADDR_COUNT7 = 5'h19;

  typedef enum logic [4:0] {
    S_BIAS    = 5'd0,
    S_SWEEP   = 5'd1,
    S_SETTLE  = 5'd2,
    S_COUNT   = 5'd3,
    S_DRAIN   = 5'd4,
    S_CHOOSE  = 5'd5,
    S_IDLE    = 5'd6,
    S_SAFE    = 5'd7,
    S_PRESET  = 5'd8,
    S_ACQUIRE = 5'd9,
    S_RESTORE = 5'd10,
    S_LOCKED  = 5'd11,
    S_STOP    = 5'd12,
    S_FAIL    = 5'd13
  } state_t;

  // RESET
  logic       reset_b;                // either reset
  logic [1:0] reset_sync;
  logic       rst_sync_b;
  logic [1:0] ring_stop;

  assign reset_b = rst_b & por_b;

  always_ff @(posedge clk_ref or negedge reset_b)
    if (!reset_b)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  assign rst_sync_b = reset_sync[1];

  // rst_b closes en at once but stops the ring and clears sel and div only two to three ref cycles later, so
  // the switch box can close its output on a low phase while the ring still runs. Only the power-on reset,
  // asserted before the ring has ever run, clears them at once.
  always_ff @(posedge clk_ref or negedge por_b)
    if (!por_b)
      ring_stop <= 2'b11;
    else
      ring_stop <= {ring_stop[0], ~rst_b};

  // REGISTERS
  logic [3:0]      req_n;
  logic            enable;
  logic [1:0]      req_div;
  logic [1:0]      req_phase;
  logic [8:0][6:0] table_q;             // [6] valid, [5:3] pump, [2:0] band
  logic [7:0]      lock_cycles;
  logic [3:0]      loss_lates;
  logic [3:0]      loss_span;
  logic [7:0]      timeout_cycles;
  logic [3:0]      irq_status;
  logic [3:0]      irq_enable;
  logic [3:0]      irq_set;
  logic            ctrl_n_written;
  logic [7:0]      read_value;
  logic [6:0]      req_entry;

  // SEQUENCER STATE
  state_t          state;
  state_t          stop_target;
  logic [7:0]      timer;
  logic [2:0]      sweep_band;
  logic [7:0][7:0] counts;
  logic [71:0]     excluded;            // bit 8n + band
  logic [3:0]      n_applied;
  logic [1:0]      ratio_present;
  logic            calibrated;
  logic            ring_run;
  logic            gate;
  logic            echo_seen;

  // OUTPUT REGISTERS
  logic [3:0] n_q;
  logic [2:0] band_q;
  logic [2:0] pump_q;
  logic       hold_q;
  logic       div_rst_b_q;
  logic       sw_rst_b_q;
  logic [1:0] sel_q;
  logic [1:0] div_q;
  logic       code_write;             // sel_next and div_next go to sel and div
  logic [1:0] sel_next;
  logic [1:0] div_next;
  logic       en_q;
  logic       locked_q;
  logic       cal_fail_q;

  // BAND COUNTER
  logic [7:0] fb_count;
  logic       echo;
  logic [7:0] sweep_value;

  band_counter counter (
    .clk_ref(clk_ref),
    .rst_sync_b(rst_sync_b),
    .fb(fb),
    .gate(gate),
    .count(fb_count),
    .echo(echo)
  );

  // A band whose gate never came back, or never closed, has no running fb and counts zero.
  assign sweep_value = (echo_seen && !echo) ? fb_count : 8'd0;

  // LOCK DETECTION
  logic lock_found, lock_lost, timed_out;

  lock_detect detector (
    .clk_ref(clk_ref),
    .rst_sync_b(rst_sync_b),
    .late(late),
    .acquire(state == S_ACQUIRE),
    .monitor(locked_q),
    .lock_cycles(lock_cycles),
    .loss_lates(loss_lates),
    .loss_span(loss_span),
    .timeout_cycles(timeout_cycles),
    .lock_found(lock_found),
    .lock_lost(lock_lost),
    .timed_out(timed_out)
  );

  // BAND CHOICE
  logic       choice_start;
  logic [8:0] choice_lanes;
  logic       choice_write;
  logic [3:0] choice_lane;
  logic       choice_valid;
  logic [2:0] choice_band;
  logic       choice_done;
  logic [1:0] speed;

  band_choice choice (
    .clk_ref(clk_ref),
    .rst_sync_b(rst_sync_b),
    .start(choice_start),
    .speed(speed),
    .lanes(choice_lanes),
    .counts(counts),
    .excluded(excluded),
    .write(choice_write),
    .write_lane(choice_lane),
    .write_valid(choice_valid),
    .write_band(choice_band),
    .done(choice_done)
  );

  logic [7:0] speed_count;

  assign speed_count = counts[SPEED_BAND];

  always_comb
    if (int'(speed_count) <= SPEED_SLOW_MAX)
      speed = 2'd0;
    else if (int'(speed_count) >= SPEED_FAST_MIN)
      speed = 2'd2;
    else
      speed = 2'd1;

  // CONTROL CODE STEPS
  function automatic logic [1:0] gray(input logic [1:0] phase);
    return {phase[1], phase[1] ^ phase[0]};
  endfunction

  function automatic logic [1:0] gray_next(input logic [1:0] code);
    case (code)
      2'b00: return 2'b01;
      2'b01: return 2'b11;
      2'b11: return 2'b10;
      default: return 2'b00;
    endcase
  endfunction

  // div codes 00, 01, 11 for /1, /2, /4: every step passes through /2 and changes one bit
  function automatic logic [1:0] div_toward(input logic [1:0] code, input logic [1:0] target);
    if (target > code)
      return code == 2'b00 ? 2'b01 : 2'b11;
    else
      return code == 2'b11 ? 2'b01 : 2'b00;
  endfunction

  // SAFE RATIO
  logic [1:0] larger_ratio;
  logic       safe_low;
  logic [1:0] safe_div;

  assign larger_ratio = ratio_present > req_div ? ratio_present : req_div;
  assign safe_low = larger_ratio == 2'b11;
  assign safe_div = larger_ratio == 2'b00 ? 2'b01 : 2'b11;

  // REGISTER WRITES
  // These registers are reset without the synchroniser, so a write on the first ref edge after the release is
  // kept. wr is low while the resets rise, so the asynchronous release needs no synchroniser here.
  always_ff @(posedge clk_ref or negedge reset_b)
    if (!reset_b) begin
      req_n <= 4'd8;
      enable <= 1'b0;
      req_div <= 2'b00;
      req_phase <= 2'd0;
      lock_cycles <= 8'd32;
      loss_lates <= 4'd4;
      loss_span <= 4'd15;
      timeout_cycles <= 8'd160;
      irq_enable <= 4'hf;
      ctrl_n_written <= 1'b0;
    end else begin
      ctrl_n_written <= wr && addr == ADDR_CTRL_N;
      if (wr)
        case (addr)
          ADDR_CTRL_N: begin
            req_n <= wdata[3:0] > N_CODE_MAX ? 4'(N_CODE_MAX) : wdata[3:0];
            enable <= wdata[7];
          end
          ADDR_CTRL_CLK: begin
            // the unused code 10 is taken as /4
            req_div <= wdata[1:0] == 2'b10 ? 2'b11 : wdata[1:0];
            req_phase <= wdata[3:2];
          end
          ADDR_LOCK: lock_cycles <= wdata;
          ADDR_LOSS: {loss_span, loss_lates} <= wdata;
          ADDR_TIMEOUT: timeout_cycles <= wdata;
          ADDR_IRQ_ENABLE: irq_enable <= wdata[3:0];
          default: ;
        endcase
    end

  // CODE TABLE
  // The band choice rewrites the entries it was started for, after a sweep every entry, so a table written
  // through the registers holds until the next sweep.
  always_ff @(posedge clk_ref or negedge rst_sync_b)
    if (!rst_sync_b)
      table_q <= '0;
    else begin
      if (wr && addr >= ADDR_TABLE0 && addr <= ADDR_TABLE8)
        table_q[addr - ADDR_TABLE0] <= wdata[6:0];
      if (choice_write)
        table_q[choice_lane] <= {choice_valid, pump_code(speed, choice_lane, choice_band), choice_band};
    end

  assign req_entry = table_q[req_n];

  // INTERRUPTS
  always_ff @(posedge clk_ref or negedge rst_sync_b)
    if (!rst_sync_b) begin
      irq_status <= 4'd0;
      irq <= 1'b0;
    end else begin
      irq_status <= (irq_status & ~(wr && addr == ADDR_IRQ ? wdata[3:0] : 4'd0)) | irq_set;
      irq <= |(irq_status & irq_enable);
    end

  // REGISTER READS
  always_comb begin
    read_value = 8'd0;
    if (addr >= ADDR_TABLE0 && addr <= ADDR_TABLE8)
      read_value = {1'b0, table_q[addr - ADDR_TABLE0]};
    else if (addr >= ADDR_COUNT0 && addr <= ADDR_COUNT7)
      read_value = counts[addr - ADDR_COUNT0];
    else
      case (addr)
        ADDR_CTRL_N: read_value = {enable, 3'd0, req_n};
        ADDR_CTRL_CLK: read_value = {4'd0, req_phase, req_div};
        ADDR_STATUS: read_value = {state, calibrated, cal_fail_q, locked_q};
        ADDR_CODES: read_value = {2'd0, pump_q, band_q};
        ADDR_LOCK: read_value = lock_cycles;
        ADDR_LOSS: read_value = {loss_span, loss_lates};
        ADDR_TIMEOUT: read_value = timeout_cycles;
        ADDR_IRQ: read_value = {4'd0, irq_status};
        ADDR_IRQ_ENABLE: read_value = {4'd0, irq_enable};
        default: read_value = 8'd0;
      endcase
  end

  always_ff @(posedge clk_ref or negedge rst_sync_b)
    if (!rst_sync_b)
      rdata <= 8'd0;
    else if (rd)
      rdata <= read_value;

  // SEQUENCER
  always_ff @(posedge clk_ref or negedge rst_sync_b)
    if (!rst_sync_b) begin
      state <= S_BIAS;
      stop_target <= S_SWEEP;
      timer <= 8'(BIAS_CYCLES - 1);
      sweep_band <= 3'd0;
      counts <= '0;
      excluded <= '0;
      n_applied <= 4'd0;
      ratio_present <= 2'b00;
      calibrated <= 1'b0;
      ring_run <= 1'b0;
      gate <= 1'b0;
      echo_seen <= 1'b0;
      choice_start <= 1'b0;
      choice_lanes <= 9'd0;
      irq_set <= 4'd0;
      n_q <= 4'd0;
      band_q <= 3'd0;
      pump_q <= 3'd0;
      hold_q <= 1'b1;
      div_rst_b_q <= 1'b0;
      sw_rst_b_q <= 1'b0;
      code_write <= 1'b0;
      sel_next <= 2'b00;
      div_next <= 2'b00;
      en_q <= 1'b0;
      locked_q <= 1'b0;
      cal_fail_q <= 1'b0;
    end else begin
      choice_start <= 1'b0;
      code_write <= 1'b0;
      irq_set <= 4'd0;

      case (state)
        // START-UP
        S_BIAS:
          if (timer == 8'd0)
            state <= S_SWEEP;
          else
            timer <= timer - 8'd1;

        // BAND SWEEP
        // The divider takes n only in reset, so it is held for a cycle on each side of the change to N = 8.
        // The state is entered with the timer at zero.
        S_SWEEP:
          case (timer)
            8'd0: begin
              ring_run <= 1'b1;
              hold_q <= 1'b1;
              div_rst_b_q <= 1'b0;
              calibrated <= 1'b0;
              locked_q <= 1'b0;
              timer <= 8'd2;
            end
            8'd2: begin
              n_q <= 4'd0;
              band_q <= 3'd0;
              sweep_band <= 3'd0;
              counts <= '0;
              excluded <= '0;
              timer <= 8'd1;
            end
            default: begin
              div_rst_b_q <= 1'b1;
              timer <= 8'(SETTLE_CYCLES - 1);
              state <= S_SETTLE;
            end
          endcase

        S_SETTLE:
          if (timer == 8'd0) begin
            gate <= 1'b1;
            echo_seen <= 1'b0;
            timer <= 8'(GATE_CYCLES - 1);
            state <= S_COUNT;
          end else
            timer <= timer - 8'd1;

        S_COUNT: begin
          if (echo)
            echo_seen <= 1'b1;
          if (timer == 8'd0) begin
            gate <= 1'b0;
            timer <= 8'(DRAIN_CYCLES - 1);
            state <= S_DRAIN;
          end else
            timer <= timer - 8'd1;
        end

        // Bands above the one that stopped the sweep are faster still and read full scale.
        S_DRAIN:
          if (!echo || timer == 8'd0) begin
            counts[sweep_band] <= sweep_value;
            if (int'(sweep_value) > SWEEP_STOP || sweep_band == 3'd7) begin
              for (int b = 0; b < 8; b++)
                if (b > int'(sweep_band))
                  counts[b] <= 8'hff;
              choice_lanes <= 9'h1ff;
              choice_start <= 1'b1;
              state <= S_CHOOSE;
            end else begin
              sweep_band <= sweep_band + 3'd1;
              band_q <= sweep_band + 3'd1;
              timer <= 8'(SETTLE_CYCLES - 1);
              state <= S_SETTLE;
            end
          end else
            timer <= timer - 8'd1;

        S_CHOOSE:
          if (choice_done) begin
            calibrated <= 1'b1;
            state <= S_IDLE;
          end

        // LOCK REQUEST
        S_IDLE: begin
          timer <= 8'd0;
          if (!enable) begin
            if (en_q || sw_rst_b_q) begin
              stop_target <= S_IDLE;
              state <= S_STOP;
            end
          end else if (!req_entry[6]) begin
            stop_target <= S_FAIL;
            state <= S_STOP;
          end else
            state <= S_SAFE;
        end

        // RELOCK ORDER
        // The safe ratio comes first and every code waits until the switch box has taken it.
        S_SAFE:
          if (timer != 8'd0)
            timer <= timer - 8'd1;
          else if (safe_low && en_q) begin
            en_q <= 1'b0;
            timer <= 8'(SWITCH_CYCLES - 1);
          end else if (en_q && div_q < safe_div) begin
            code_write <= 1'b1;
            sel_next <= sel_q;
            div_next <= div_toward(div_q, safe_div);
            timer <= 8'(SWITCH_CYCLES - 1);
          end else begin
            hold_q <= 1'b1;
            div_rst_b_q <= 1'b0;
            timer <= 8'(PRESET_CYCLES - 1);
            state <= S_PRESET;
          end

        S_PRESET:
          if (timer == 8'(PRESET_CYCLES - 1)) begin
            n_q <= req_n;
            n_applied <= req_n;
            band_q <= req_entry[2:0];
            pump_q <= req_entry[5:3];
            timer <= timer - 8'd1;
          end else if (timer == 8'd0) begin
            hold_q <= 1'b0;
            div_rst_b_q <= 1'b1;
            state <= S_ACQUIRE;
          end else
            timer <= timer - 8'd1;

        S_ACQUIRE:
          if (!enable) begin
            stop_target <= S_IDLE;
            state <= S_STOP;
          end else if (req_n != n_applied) begin
            timer <= 8'd0;
            state <= S_SAFE;
          end else if (lock_found) begin
            locked_q <= 1'b1;
            irq_set[0] <= 1'b1;
            timer <= 8'd0;
            state <= S_RESTORE;
          end else if (timed_out) begin
            // drop this band for this N and choose again among the rest
            irq_set[2] <= 1'b1;
            hold_q <= 1'b1;
            excluded[8 * n_applied + band_q] <= 1'b1;
            choice_lanes <= 9'd1 << n_applied;
            choice_start <= 1'b1;
            state <= S_CHOOSE;
          end

        // REQUESTED RATIO AND PHASE
        S_RESTORE:
          if (lock_lost) begin
            irq_set[1] <= 1'b1;
            locked_q <= 1'b0;
            timer <= 8'd0;
            stop_target <= S_SWEEP;
            state <= S_STOP;
          end else if (!enable) begin
            locked_q <= 1'b0;
            timer <= 8'd0;
            stop_target <= S_IDLE;
            state <= S_STOP;
          end else if (req_n != n_applied) begin
            locked_q <= 1'b0;
            timer <= 8'd0;
            state <= S_SAFE;
          end else if (timer != 8'd0)
            timer <= timer - 8'd1;
          else if (!sw_rst_b_q) begin
            sw_rst_b_q <= 1'b1;
            timer <= 8'(SWITCH_CYCLES - 1);
          end else if (div_q != req_div) begin
            code_write <= 1'b1;
            sel_next <= sel_q;
            div_next <= div_toward(div_q, req_div);
            timer <= 8'(SWITCH_CYCLES - 1);
          end else if (sel_q != gray(req_phase)) begin
            code_write <= 1'b1;
            sel_next <= gray_next(sel_q);
            div_next <= div_q;
            timer <= 8'(SWITCH_CYCLES - 1);
          end else if (!en_q) begin
            en_q <= 1'b1;
            timer <= 8'(SWITCH_CYCLES - 1);
          end else begin
            ratio_present <= div_q;
            state <= S_LOCKED;
          end

        S_LOCKED:
          if (lock_lost) begin
            irq_set[1] <= 1'b1;
            locked_q <= 1'b0;
            timer <= 8'd0;
            stop_target <= S_SWEEP;
            state <= S_STOP;
          end else if (!enable) begin
            locked_q <= 1'b0;
            timer <= 8'd0;
            stop_target <= S_IDLE;
            state <= S_STOP;
          end else if (req_n != n_applied) begin
            locked_q <= 1'b0;
            timer <= 8'd0;
            state <= S_SAFE;
          end else if (div_q != req_div || sel_q != gray(req_phase)) begin
            timer <= 8'd0;
            state <= S_RESTORE;
          end

        // OUTPUT STOP
        // en closes first and the output is given a fixed wait to end low before sw_rst_b is asserted.
        S_STOP:
          if (timer != 8'd0)
            timer <= timer - 8'd1;
          else if (en_q) begin
            en_q <= 1'b0;
            timer <= 8'(SWITCH_CYCLES - 1);
          end else if (sw_rst_b_q) begin
            sw_rst_b_q <= 1'b0;
            timer <= 8'd1;
          end else begin
            if (stop_target == S_FAIL) begin
              cal_fail_q <= 1'b1;
              irq_set[3] <= 1'b1;
              hold_q <= 1'b1;
            end
            state <= stop_target;
          end

        // CALIBRATION FAILED
        // Only a new write of CTRL_N starts another sweep, so a failure never repeats by itself.
        S_FAIL:
          if (ctrl_n_written) begin
            cal_fail_q <= 1'b0;
            state <= S_SWEEP;
          end

        default:
          state <= S_BIAS;
      endcase
    end

  // RING ENABLE AND SWITCH-BOX CODES
  // These follow the late reset, so sel and div never change while the switch box can still pass a ring edge.
  always_ff @(posedge clk_ref or negedge por_b)
    if (!por_b) begin
      ring_en <= 1'b0;
      sel_q <= 2'b00;
      div_q <= 2'b00;
    end else if (ring_stop[1]) begin
      ring_en <= 1'b0;
      sel_q <= 2'b00;
      div_q <= 2'b00;
    end else begin
      if (rst_sync_b)
        ring_en <= ring_run;
      if (code_write) begin
        sel_q <= sel_next;
        div_q <= div_next;
      end
    end

  // OUTPUTS
  assign n = n_q;
  assign band = band_q;
  assign pump = pump_q;
  assign hold = hold_q;
  assign div_rst_b = div_rst_b_q;
  assign sw_rst_b = sw_rst_b_q;
  assign sel = sel_q;
  assign div = div_q;
  assign en = en_q;
  assign locked = locked_q;
  assign cal_fail = cal_fail_q;

endmodule
