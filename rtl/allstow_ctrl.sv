// Control logic of the Allstow PLL, clocked by the reference.
`timescale 1ns / 1ps

module allstow_ctrl #(
    parameter int         BIAS_CYCLES  = 133,   // cold start, 1.0 us, covers C1's first preset at slow
    parameter int         WAKE_CYCLES  = 27,    // wake, 0.2 us at least
    parameter int         EDGE_CYCLES  = 104,   // preset step to a window edge, 0.78 us
    parameter int         RING_MAX_MHZ = 2700,  // count ceiling, fast ring at V_lo
    parameter logic [2:0] RESET_BAND   = 3'd4,
    parameter logic [1:0] RESET_NSEL   = 2'd2,
    parameter bit         BENCH_START  = 1'b0   // transistor benches only, set by the cosim build
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic [2:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    input  logic       div_clk,
    input  logic       late,
    output logic [2:0] band,
    output logic [1:0] nsel,
    output logic       en_analog,
    output logic       en_pump,
    output logic       en_pfd,
    output logic       hold,
    output logic       preset,
    output logic [1:0] psel,
    output logic       div_rst,
    output logic       en_out,
    output logic       lock,
    output logic       lock_lost,
    output logic       cal_error
);

  localparam int SETTLE_CYCLES = 8;
  localparam int COUNT_CYCLES = 256;
  localparam int LOCK_TIMEOUT_CYCLES = 533;  // 4 us
  localparam int RELOCK_TIMEOUT_CYCLES = 267;  // 2 us
  // A free-running divider gives up to about 2200 edges in a count, so 11 bits would wrap
  // it into a plausible band.
  localparam int COUNT_WIDTH = 12;
  localparam logic [COUNT_WIDTH-1:0] TARGET = 12'd256;

  // Counts over 256 reference cycles of 7.5 ns at the ring's highest frequency.
  localparam int CEILING_N4 = 256 * RING_MAX_MHZ * 3 / (400 * 4);
  localparam int CEILING_N5 = 256 * RING_MAX_MHZ * 3 / (400 * 5);
  localparam int CEILING_N6 = 256 * RING_MAX_MHZ * 3 / (400 * 6);

  localparam logic [2:0] ADDR_CTRL = 3'd0;
  localparam logic [2:0] ADDR_BAND = 3'd1;
  localparam logic [2:0] ADDR_STATUS = 3'd2;
  localparam logic [2:0] ADDR_COUNT_LO = 3'd3;
  localparam logic [2:0] ADDR_COUNT_HI = 3'd4;

  localparam logic [1:0] LEVEL_MID = 2'b00;
  localparam logic [1:0] LEVEL_LOW = 2'b01;
  localparam logic [1:0] LEVEL_HIGH = 2'b10;

  typedef enum logic [3:0] {
    ST_RESET     = 4'd0,
    ST_BIAS      = 4'd1,
    ST_SETTLE    = 4'd2,
    ST_COUNT     = 4'd3,
    ST_DECIDE    = 4'd4,
    ST_CLOSE     = 4'd5,
    ST_RUN       = 4'd6,
    ST_FAIL      = 4'd7,
    ST_STOP      = 4'd8,
    ST_PUMPS_OFF = 4'd9,
    ST_HOLD      = 4'd10,
    ST_STANDBY   = 4'd11,
    ST_WAKE      = 4'd12
  } state_t;

  typedef enum logic [1:0] {
    PH_SAR   = 2'd0,
    PH_EXTRA = 2'd1,
    PH_PICK  = 2'd2,
    PH_EDGE  = 2'd3
  } phase_t;

  // RESET AND SLEEP SYNCHRONISERS
  logic rst_first;
  logic rst_sync_n;
  logic sleep_synced;

  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      rst_first  <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_first  <= 1'b1;
      rst_sync_n <= rst_first;
    end
  end

  allstow_sync u_sleep_sync (
      .clk      (clk_ref),
      .rst_n    (rst_sync_n),
      .level_in (sleep),
      .level_out(sleep_synced)
  );

  // CLOCK GATE
  // In standby only the two synchronisers above see clk_ref. A register
  // write opens the gate for its own cycle.
  logic clk_gated;
  logic clock_enable;
  logic asleep;
  logic ctrl_standby;
  logic standby_request;

  assign standby_request = sleep_synced | ctrl_standby;
  assign clock_enable = !asleep || reg_we || !standby_request;

  allstow_clock_gate u_clock_gate (
      .clk      (clk_ref),
      .enable   (clock_enable),
      .gated_clk(clk_gated)
  );

  // REGISTERS
  logic [1:0]             ctrl_nsel;
  logic                   ctrl_override;
  logic [2:0]             override_band;
  logic                   lost_sticky;
  logic [COUNT_WIDTH-1:0] last_count;
  logic [1:0]             write_nsel;
  logic                   write_ctrl;
  logic                   restart_write;
  logic                   ratio_write;
  logic                   detector_lock;
  logic                   detector_lost;
  logic                   cal_done;
  logic                   cal_failed;
  state_t                 state;

  // RATIO 3 is not a divider setting and is stored as N = 6.
  assign write_nsel = (reg_wdata[1:0] == 2'b11) ? 2'b10 : reg_wdata[1:0];
  assign write_ctrl = reg_we && (reg_addr == ADDR_CTRL);
  assign restart_write = write_ctrl && reg_wdata[4];
  assign ratio_write = write_ctrl && (write_nsel != ctrl_nsel);

  always_ff @(posedge clk_gated or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      ctrl_nsel     <= RESET_NSEL;
      ctrl_standby  <= 1'b0;
      ctrl_override <= BENCH_START;
      override_band <= RESET_BAND;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CTRL: begin
          ctrl_nsel     <= write_nsel;
          ctrl_standby  <= reg_wdata[2];
          ctrl_override <= reg_wdata[3];
        end
        ADDR_BAND: override_band <= reg_wdata[2:0];
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_gated or negedge rst_sync_n) begin
    if (!rst_sync_n) lost_sticky <= 1'b0;
    else if (detector_lost) lost_sticky <= 1'b1;
    else if (restart_write) lost_sticky <= 1'b0;
    else if (reg_we && reg_addr == ADDR_STATUS && reg_wdata[1]) lost_sticky <= 1'b0;
  end

  // The count register saturates, since the fast ring in band 0 can count
  // past 1023 at N = 4.
  logic [9:0] count_read;
  logic [7:0] count_low;
  logic [1:0] count_high;

  assign count_read = (last_count[COUNT_WIDTH-1:10] != '0) ? 10'h3FF : last_count[9:0];
  assign count_low = count_read[7:0];
  assign count_high = count_read[9:8];

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:     reg_rdata = {4'b0000, ctrl_override, ctrl_standby, ctrl_nsel};
      ADDR_BAND:     reg_rdata = {5'b00000, band};
      ADDR_STATUS:   reg_rdata = {state, cal_done, cal_failed, lost_sticky, detector_lock};
      ADDR_COUNT_LO: reg_rdata = count_low;
      ADDR_COUNT_HI: reg_rdata = {6'b000000, count_high};
      default:       reg_rdata = 8'h00;
    endcase
  end

  // DIVIDED CLOCK COUNT
  logic [COUNT_WIDTH-1:0] div_count;

  allstow_div_counter #(
      .WIDTH(COUNT_WIDTH)
  ) u_div_counter (
      .div_clk(div_clk),
      .clk    (clk_gated),
      .rst_n  (rst_sync_n),
      .count  (div_count)
  );

  // LOCK DETECTOR
  allstow_lock_detect #(
      .WIDTH(COUNT_WIDTH)
  ) u_lock_detect (
      .clk      (clk_gated),
      .rst_n    (rst_sync_n),
      .active   (en_pump),
      .late     (late),
      .div_count(div_count),
      .lock     (detector_lock),
      .lost     (detector_lost)
  );

  // SEQUENCER
  phase_t                 phase;
  logic [9:0]             timer;
  logic                   mode_override;
  logic                   skip_preset;
  logic                   from_wake;
  logic                   deadline_active;
  logic                   relock_deadline;
  logic                   band_valid;
  logic                   stop_to_standby;
  logic [2:0]             search_code;
  logic [1:0]             bit_index;
  logic [1:0]             level;
  logic [COUNT_WIDTH-1:0] count_start;
  logic [COUNT_WIDTH-1:0] measured;
  logic                   above_valid;
  logic [2:0]             above_code;
  logic [COUNT_WIDTH-1:0] above_count;
  logic                   below_valid;
  logic [2:0]             below_code;
  logic [COUNT_WIDTH-1:0] below_count;

  logic                   standby_path;
  logic                   enter_standby;
  logic                   leave_request;
  logic                   start_now;
  logic                   measured_above;
  logic                   over_ceiling;
  logic                   edge_ok;
  logic [2:0]             trial_bit;
  logic [2:0]             next_trial_bit;
  logic [2:0]             nearer_code;
  logic [COUNT_WIDTH-1:0] ceiling;

  // Standby entry and a stop already heading there ignore a second request.
  assign standby_path = (state == ST_PUMPS_OFF) || (state == ST_HOLD) || (state == ST_STANDBY) ||
      (state == ST_STOP && stop_to_standby);
  assign enter_standby = standby_request && !standby_path;
  assign leave_request = (restart_write || ratio_write) && !standby_path && state != ST_STOP;

  always_comb begin
    start_now = 1'b0;
    if (state == ST_RESET) start_now = 1'b1;
    if (state == ST_STOP && !stop_to_standby) start_now = 1'b1;
    if (state == ST_RUN && deadline_active && relock_deadline && timer == '0 && !detector_lock) start_now = 1'b1;
    if (state == ST_STANDBY && !standby_request && !band_valid) start_now = 1'b1;
  end

  always_comb begin
    case (ctrl_nsel)
      2'd0:    ceiling = COUNT_WIDTH'(CEILING_N4);
      2'd1:    ceiling = COUNT_WIDTH'(CEILING_N5);
      default: ceiling = COUNT_WIDTH'(CEILING_N6);
    endcase
  end

  assign measured_above = measured > TARGET;
  assign over_ceiling = measured > ceiling;
  assign edge_ok = (level == LEVEL_LOW) ? (measured >= TARGET) : (measured <= TARGET);
  assign trial_bit = 3'b001 << bit_index;
  assign next_trial_bit = trial_bit >> 1;
  assign nearer_code = ((above_count - TARGET) <= (TARGET - below_count)) ? above_code : below_code;

  always_ff @(posedge clk_gated or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state           <= ST_RESET;
      phase           <= PH_SAR;
      timer           <= '0;
      mode_override   <= BENCH_START;
      skip_preset     <= BENCH_START;
      from_wake       <= 1'b0;
      deadline_active <= 1'b0;
      relock_deadline <= 1'b0;
      band_valid      <= 1'b0;
      stop_to_standby <= 1'b0;
      asleep          <= 1'b0;
      search_code     <= 3'b100;
      bit_index       <= 2'd2;
      level           <= LEVEL_MID;
      count_start     <= '0;
      measured        <= '0;
      last_count      <= '0;
      above_valid     <= 1'b0;
      above_code      <= '0;
      above_count     <= '0;
      below_valid     <= 1'b0;
      below_code      <= '0;
      below_count     <= '0;
      cal_done        <= 1'b0;
      cal_failed      <= 1'b0;
    end else if (enter_standby) begin
      // The band is kept for the wake only when standby starts in lock.
      state           <= ST_STOP;
      stop_to_standby <= 1'b1;
      asleep          <= 1'b0;
      band_valid      <= (state == ST_RUN) && detector_lock && !detector_lost && !restart_write && !ratio_write;
    end else if (leave_request) begin
      state           <= ST_STOP;
      stop_to_standby <= 1'b0;
    end else if (start_now) begin
      state           <= ST_BIAS;
      timer           <= 10'(BIAS_CYCLES - 1);
      asleep          <= 1'b0;
      mode_override   <= (state == ST_RESET) ? mode_override : ctrl_override;
      skip_preset     <= (state == ST_RESET) && skip_preset;
      from_wake       <= 1'b0;
      deadline_active <= 1'b0;
      relock_deadline <= 1'b0;
      band_valid      <= 1'b0;
      phase           <= PH_SAR;
      search_code     <= 3'b100;
      bit_index       <= 2'd2;
      level           <= LEVEL_MID;
      above_valid     <= 1'b0;
      below_valid     <= 1'b0;
      cal_done        <= 1'b0;
      cal_failed      <= 1'b0;
    end else begin
      if (standby_path && (ratio_write || restart_write)) band_valid <= 1'b0;

      case (state)
        ST_BIAS: begin
          if (timer != '0) begin
            timer <= timer - 1'b1;
          end else if (mode_override) begin
            state <= ST_CLOSE;
          end else begin
            state <= ST_SETTLE;
            timer <= 10'(SETTLE_CYCLES - 1);
          end
        end

        ST_SETTLE: begin
          if (timer != '0) begin
            timer <= timer - 1'b1;
          end else begin
            state       <= ST_COUNT;
            timer       <= 10'(COUNT_CYCLES - 1);
            count_start <= div_count;
          end
        end

        ST_COUNT: begin
          if (timer != '0) begin
            timer <= timer - 1'b1;
          end else begin
            state      <= ST_DECIDE;
            measured   <= div_count - count_start;
            last_count <= div_count - count_start;
          end
        end

        ST_DECIDE: begin
          if (over_ceiling) begin
            // No band can count this fast, so the divider is not following the ring.
            level      <= LEVEL_MID;
            cal_failed <= 1'b1;
            state      <= ST_FAIL;
          end else begin
            case (phase)
              PH_SAR, PH_EXTRA: begin
                if (measured_above) begin
                  above_valid <= 1'b1;
                  above_code  <= search_code;
                  above_count <= measured;
                end else begin
                  below_valid <= 1'b1;
                  below_code  <= search_code;
                  below_count <= measured;
                end

                // A bit is kept when the count is still above target.
                if (phase == PH_SAR && bit_index != 2'd0) begin
                  search_code <= (measured_above ? search_code : (search_code & ~trial_bit)) | next_trial_bit;
                  bit_index   <= bit_index - 1'b1;
                  state       <= ST_SETTLE;
                  timer       <= 10'(SETTLE_CYCLES - 1);
                end else begin
                  phase <= PH_PICK;
                end
              end

              PH_PICK: begin
                // The search only leaves code 0 untested, so the fourth count
                // is taken there when the pair is still open.
                if (above_valid && below_valid) begin
                  search_code <= nearer_code;
                  cal_done    <= 1'b1;
                  state       <= ST_CLOSE;
                end else if (!above_valid && below_code != 3'd0) begin
                  search_code <= 3'd0;
                  phase       <= PH_EXTRA;
                  state       <= ST_SETTLE;
                  timer       <= 10'(SETTLE_CYCLES - 1);
                end else if (!above_valid && below_count == TARGET) begin
                  search_code <= 3'd0;
                  cal_done    <= 1'b1;
                  state       <= ST_CLOSE;
                end else begin
                  // End code: count once more at the window edge that moves
                  // the frequency towards the target.
                  search_code <= above_valid ? 3'd7 : 3'd0;
                  level       <= above_valid ? LEVEL_HIGH : LEVEL_LOW;
                  phase       <= PH_EDGE;
                  state       <= ST_SETTLE;
                  timer       <= 10'(EDGE_CYCLES - 1);
                end
              end

              PH_EDGE: begin
                level <= LEVEL_MID;
                if (edge_ok) begin
                  cal_done <= 1'b1;
                  state    <= ST_CLOSE;
                end else begin
                  cal_failed <= 1'b1;
                  state      <= ST_FAIL;
                end
              end

              default: phase <= PH_SAR;
            endcase
          end
        end

        ST_CLOSE: begin
          state           <= ST_RUN;
          deadline_active <= 1'b1;
          relock_deadline <= from_wake;
          timer           <= from_wake ? 10'(RELOCK_TIMEOUT_CYCLES - 1) : 10'(LOCK_TIMEOUT_CYCLES - 1);
        end

        // A first lock missing after 4 us is a calibration error. Any later
        // lock missing after 2 us, on wake or after a loss, ends in a cold start.
        ST_RUN: begin
          if (detector_lost) begin
            deadline_active <= 1'b1;
            relock_deadline <= 1'b1;
            timer           <= 10'(RELOCK_TIMEOUT_CYCLES - 1);
          end else if (detector_lock) begin
            deadline_active <= 1'b0;
          end else if (deadline_active) begin
            if (timer != '0) begin
              timer <= timer - 1'b1;
            end else if (!relock_deadline) begin
              cal_failed <= 1'b1;
              state      <= ST_FAIL;
            end
          end
        end

        ST_STOP: state <= ST_PUMPS_OFF;

        ST_PUMPS_OFF: state <= ST_HOLD;

        ST_HOLD: state <= ST_STANDBY;

        ST_STANDBY: begin
          if (standby_request) begin
            asleep <= 1'b1;
          end else begin
            asleep    <= 1'b0;
            state     <= ST_WAKE;
            timer     <= 10'(WAKE_CYCLES - 1);
            from_wake <= 1'b1;
          end
        end

        ST_WAKE: begin
          if (timer != '0) timer <= timer - 1'b1;
          else state <= ST_CLOSE;
        end

        default: ;
      endcase
    end
  end

  // OUTPUTS
  // Every analog control is a flip-flop decoded from the state, one cycle
  // behind it, so that no decode glitch reaches the pumps or the divider.
  // The stop state keeps them as they are for one cycle after en_out falls.
  logic next_en_analog;
  logic next_en_pump;
  logic next_en_pfd;
  logic next_hold;
  logic next_preset;
  logic next_div_rst;

  always_comb begin
    next_en_analog = en_analog;
    next_en_pump   = en_pump;
    next_en_pfd    = en_pfd;
    next_hold      = hold;
    next_preset    = preset;
    next_div_rst   = div_rst;
    case (state)
      ST_RESET: begin
        next_en_analog = BENCH_START;
        next_en_pump   = 1'b0;
        next_en_pfd    = 1'b0;
        next_hold      = 1'b0;
        next_preset    = 1'b0;
        next_div_rst   = 1'b1;
      end
      ST_BIAS, ST_FAIL: begin
        next_en_analog = 1'b1;
        next_en_pump   = 1'b0;
        next_en_pfd    = 1'b0;
        next_hold      = 1'b0;
        next_preset    = (state == ST_FAIL) || (state == ST_BIAS && !skip_preset);
        next_div_rst   = 1'b1;
      end
      // The pfd opens one cycle ahead of the divider. A released divider
      // gives its first edge within a ring cycle, so the first reference
      // edge the pfd admits must come before it, not a period after it.
      ST_CLOSE: begin
        next_en_analog = 1'b1;
        next_en_pump   = 1'b1;
        next_en_pfd    = 1'b1;
        next_hold      = 1'b0;
        next_preset    = 1'b0;
        next_div_rst   = 1'b1;
      end
      ST_SETTLE, ST_COUNT, ST_DECIDE: begin
        next_en_analog = 1'b1;
        next_en_pump   = 1'b0;
        next_en_pfd    = 1'b0;
        next_hold      = 1'b0;
        next_preset    = 1'b1;
        next_div_rst   = 1'b0;
      end
      ST_RUN: begin
        next_en_analog = 1'b1;
        next_en_pump   = 1'b1;
        next_en_pfd    = 1'b1;
        next_hold      = 1'b0;
        next_preset    = 1'b0;
        next_div_rst   = 1'b0;
      end
      ST_PUMPS_OFF: next_en_pump = 1'b0;
      ST_HOLD: begin
        next_hold   = 1'b1;
        next_preset = 1'b0;
      end
      ST_STANDBY: begin
        next_en_analog = 1'b0;
        next_en_pfd    = 1'b0;
        next_div_rst   = 1'b1;
      end
      ST_WAKE: begin
        next_en_analog = 1'b1;
        next_en_pump   = 1'b0;
        next_en_pfd    = 1'b0;
        next_hold      = 1'b1;
        next_preset    = 1'b0;
        next_div_rst   = 1'b1;
      end
      default: ;
    endcase
  end

  always_ff @(posedge clk_gated or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      en_analog <= BENCH_START;  // the transistor benches start from a running ring
      en_pump   <= 1'b0;
      en_pfd    <= 1'b0;
      hold      <= 1'b0;
      preset    <= 1'b0;
      psel      <= LEVEL_MID;
      div_rst   <= 1'b1;
    end else begin
      en_analog <= next_en_analog;
      en_pump   <= next_en_pump;
      en_pfd    <= next_en_pfd;
      hold      <= next_hold;
      preset    <= next_preset;
      psel      <= next_preset ? level : LEVEL_MID;
      div_rst   <= next_div_rst;
    end
  end

  // The output starts one cycle after lock and stops on the edge that lock
  // falls or the run is left, ahead of every other control.
  always_ff @(posedge clk_gated or negedge rst_sync_n) begin
    if (!rst_sync_n) en_out <= 1'b0;
    else en_out <= (state == ST_RUN) && detector_lock && !detector_lost && !enter_standby && !leave_request;
  end

  assign band = mode_override ? override_band : search_code;
  assign nsel = ctrl_nsel;
  assign lock = detector_lock;
  assign lock_lost = lost_sticky;
  assign cal_error = cal_failed;

endmodule
