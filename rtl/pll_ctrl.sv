// Calibration and lock controller of the maklink PLL.
//
// After reset it waits for the bias, searches the VCO band at mid vctrl, measures the VCO gain
// between the 0.25 V and 0.45 V force taps, and sets the pump current to round(A*N/|dcount|)
// so that the loop bandwidth does not move with the gain. It then closes the loop and watches
// lock with the same cnt_clk counter, which counts during windows opened from the clk_ref domain
// and is read only after its done flag has come back through a synchroniser. The VCO's start
// input is held high in reset and BIAS, and a band search that finds cnt_clk stopped goes back
// through BIAS once, with start high again, before it sets cal_fail.

module pll_ctrl #(
    parameter int unsigned TRIM_A       = 285,
    parameter int unsigned LOCK_TIMEOUT = 500
) (
    input  logic       clk_ref,
    input  logic       rst_n,
    input  logic       cnt_clk,

    input  logic [2:0] addr,
    input  logic [7:0] wdata,
    input  logic       write,
    output logic [7:0] rdata,

    output logic [3:0] band,
    output logic [5:0] icp,
    output logic [1:0] div_sel,
    output logic       cp_en,
    output logic [1:0] vforce,
    output logic       dcc_en,
    output logic       lock,
    output logic       start
);

  // window lengths and waits, in clk_ref cycles
  localparam int unsigned BIAS_WAIT     = 16;
  localparam int unsigned SEARCH_SETTLE = 4;
  localparam int unsigned SEARCH_WINDOW = 16;
  localparam int unsigned GAIN_SETTLE   = 16;
  localparam int unsigned GAIN_WINDOW   = 128;
  localparam int unsigned LOCK_WINDOW   = 32;
  localparam int unsigned DONE_TIMEOUT  = 8;
  localparam int unsigned DIVIDE_STEPS  = 16;

  localparam logic [1:0] FORCE_OFF  = 2'd0;
  localparam logic [1:0] FORCE_LOW  = 2'd1;
  localparam logic [1:0] FORCE_MID  = 2'd2;
  localparam logic [1:0] FORCE_HIGH = 2'd3;

  typedef enum logic [3:0] {
    BIAS,
    SEARCH,
    NEIGHBOUR,
    GAIN_LOW,
    GAIN_HIGH,
    TRIM,
    ACQUIRE,
    TRACK,
    HOLD,
    FAILED
  } state_t;

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    OPEN,
    CLOSE
  } phase_t;

  // reset synchronisers
  logic [1:0] rst_ref_pipe;
  logic [1:0] rst_cnt_pipe;
  logic       rst_ref_n;
  logic       rst_cnt_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) rst_ref_pipe <= 2'b00;
    else        rst_ref_pipe <= {rst_ref_pipe[0], 1'b1};

  always_ff @(posedge cnt_clk or negedge rst_n)
    if (!rst_n) rst_cnt_pipe <= 2'b00;
    else        rst_cnt_pipe <= {rst_cnt_pipe[0], 1'b1};

  assign rst_ref_n = rst_ref_pipe[1];
  assign rst_cnt_n = rst_cnt_pipe[1];

  // cnt_clk domain: window counter and reference watchdog

  logic        count_en;
  logic        ref_toggle;
  logic        wd_ack;
  logic [1:0]  div_q;

  logic        en_meta, en_sync, en_delay;
  logic [11:0] count;
  logic        low_full, middle_full;
  logic        tog_meta, tog_sync, tog_delay;
  logic        wd_ack_meta, wd_ack_sync;
  logic [1:0]  div_meta, div_sync;
  logic [5:0]  wd_count;
  logic [5:0]  wd_limit;
  logic        wd_req;

  // 12 bits hold the longest window (128 cycles of clk_ref at 3.25 GHz is 1664), so no wrap.
  // A 12-bit carry does not fit one 300 ps cycle at the slow corner, so the count steps in 4-bit
  // nibbles whose carries are registered one count ahead: low_full is count[3:0] == 15 and
  // middle_full is count[7:0] == 255, at every edge. The count itself is that of count + 1.
  always_ff @(posedge cnt_clk or negedge rst_cnt_n)
    if (!rst_cnt_n) begin
      en_meta     <= 1'b0;
      en_sync     <= 1'b0;
      en_delay    <= 1'b0;
      count       <= '0;
      low_full    <= 1'b0;
      middle_full <= 1'b0;
    end else begin
      en_meta  <= count_en;
      en_sync  <= en_meta;
      en_delay <= en_sync;
      if (en_sync && en_delay) begin
        count[3:0]  <= count[3:0] + 4'd1;
        count[7:4]  <= count[7:4] + {3'b000, low_full};
        count[11:8] <= count[11:8] + {3'b000, middle_full};
        low_full    <= count[3:0] == 4'd14;
        middle_full <= (count[3:0] == 4'd14) && (count[7:4] == 4'd15);
      end else if (en_sync) begin
        count       <= 12'd1;
        low_full    <= 1'b0;
        middle_full <= 1'b0;
      end
    end

  // 2*N counts of cnt_clk with no edge of clk_ref
  always_comb
    case (div_sync)
      2'd0:    wd_limit = 6'd28;
      2'd2:    wd_limit = 6'd36;
      default: wd_limit = 6'd32;
    endcase

  always_ff @(posedge cnt_clk or negedge rst_cnt_n)
    if (!rst_cnt_n) begin
      tog_meta    <= 1'b0;
      tog_sync    <= 1'b0;
      tog_delay   <= 1'b0;
      wd_ack_meta <= 1'b0;
      wd_ack_sync <= 1'b0;
      div_meta    <= 2'd1;
      div_sync    <= 2'd1;
      wd_count    <= '0;
      wd_req      <= 1'b0;
    end else begin
      tog_meta    <= ref_toggle;
      tog_sync    <= tog_meta;
      tog_delay   <= tog_sync;
      wd_ack_meta <= wd_ack;
      wd_ack_sync <= wd_ack_meta;
      div_meta    <= div_q;
      div_sync    <= div_meta;

      if (tog_sync != tog_delay)  wd_count <= '0;
      else if (wd_count != wd_limit) wd_count <= wd_count + 6'd1;

      if (wd_ack_sync)                wd_req <= 1'b0;
      else if (wd_count == wd_limit)  wd_req <= 1'b1;
    end

  // crossings back into clk_ref

  logic en_ack_meta, en_ack_sync;
  logic wd_req_meta, wd_req_sync;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      en_ack_meta <= 1'b0;
      en_ack_sync <= 1'b0;
      wd_req_meta <= 1'b0;
      wd_req_sync <= 1'b0;
      wd_ack      <= 1'b0;
      ref_toggle  <= 1'b0;
    end else begin
      en_ack_meta <= en_delay;
      en_ack_sync <= en_ack_meta;
      wd_req_meta <= wd_req;
      wd_req_sync <= wd_req_meta;
      wd_ack      <= wd_req_sync;
      ref_toggle  <= ~ref_toggle;
    end

  logic wd_fire;
  assign wd_fire = wd_req_sync & ~wd_ack;

  // measurement: settle, open the window, wait for the done flag

  logic        meas_start;
  logic        meas_abort;
  logic [4:0]  meas_settle;
  logic [7:0]  meas_window;

  phase_t      phase;
  logic [7:0]  phase_timer;
  logic        ack_seen;
  logic        meas_done;
  logic        meas_timeout;
  logic [11:0] meas_count;

  // The done flag is the counter's enable coming back through both synchronisers. A window whose
  // flag never rose, or never fell within DONE_TIMEOUT, means that cnt_clk has stopped.
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      phase        <= IDLE;
      phase_timer  <= '0;
      count_en     <= 1'b0;
      ack_seen     <= 1'b0;
      meas_done    <= 1'b0;
      meas_timeout <= 1'b0;
      meas_count   <= '0;
    end else begin
      meas_done    <= 1'b0;
      meas_timeout <= 1'b0;

      if (meas_abort) begin
        phase    <= IDLE;
        count_en <= 1'b0;
      end else begin
        case (phase)
          IDLE:
            if (meas_start) begin
              phase       <= SETTLE;
              phase_timer <= {3'b000, meas_settle} + 8'(DONE_TIMEOUT);
            end

          // The window opens meas_settle cycles after the sequencer asked for it (two at the
          // least). A late flag from an aborted window must have fallen before it opens. A flag
          // that stays high for DONE_TIMEOUT more cycles was left by a window whose cnt_clk
          // stopped, so that is a time-out as well.
          SETTLE:
            if (phase_timer > 8'(DONE_TIMEOUT + 2)) begin
              phase_timer <= phase_timer - 8'd1;
            end else if (!en_ack_sync) begin
              phase       <= OPEN;
              phase_timer <= meas_window - 8'd1;
              count_en    <= 1'b1;
              ack_seen    <= 1'b0;
            end else if (phase_timer != 0) begin
              phase_timer <= phase_timer - 8'd1;
            end else begin
              phase        <= IDLE;
              meas_timeout <= 1'b1;
            end

          OPEN: begin
            if (en_ack_sync) ack_seen <= 1'b1;
            if (phase_timer != 0) begin
              phase_timer <= phase_timer - 8'd1;
            end else begin
              phase       <= CLOSE;
              phase_timer <= 8'(DONE_TIMEOUT - 1);
              count_en    <= 1'b0;
            end
          end

          CLOSE:
            if (ack_seen && !en_ack_sync) begin
              phase      <= IDLE;
              meas_done  <= 1'b1;
              meas_count <= count;
            end else if (phase_timer != 0) begin
              phase_timer <= phase_timer - 8'd1;
            end else begin
              phase        <= IDLE;
              meas_timeout <= 1'b1;
            end

          default: phase <= IDLE;
        endcase
      end
    end

  // sequencer and registers

  state_t      state;
  logic [7:0]  wait_timer;
  logic [1:0]  sar_bit;
  logic [11:0] last_count;
  logic        fast_above;
  logic        edge_band;
  logic [11:0] count_low;
  logic [11:0] gain_abs;
  logic [15:0] dividend;
  logic [11:0] remainder;
  logic [15:0] quotient;
  logic [4:0]  divide_step;
  logic [9:0]  lock_timer;
  logic        good_window;

  logic        relock_en_q, dcc_en_q, override_q;
  logic [3:0]  band_q;
  logic [5:0]  icp_q;
  logic        lock_q, lol_q, cal_done_q, cal_fail_q;
  logic        retried_q;
  logic        busy;

  logic [4:0]  n_value;
  logic [11:0] search_target;
  logic [11:0] gain_target;
  logic [11:0] lock_target;

  always_comb
    case (div_q)
      2'd0:    n_value = 5'd14;
      2'd2:    n_value = 5'd18;
      default: n_value = 5'd16;
    endcase

  // cnt_clk runs at VCO/2, so a window of W reference cycles counts W*N/2 at lock
  assign search_target = {4'b0, n_value, 3'b000};
  assign gain_target   = {1'b0, n_value, 6'b000000};
  assign lock_target   = {3'b0, n_value, 4'b0000};

  // band search
  logic               search_fast;
  logic [11:0]        count_fast;
  logic [11:0]        count_slow;
  logic signed [13:0] distance_fast;
  logic signed [13:0] distance_slow;
  logic               keep_fast;

  assign search_fast = meas_count > search_target;

  // NEIGHBOUR measures whichever of the two bands around the target SEARCH did not
  assign count_fast    = fast_above ? last_count : meas_count;
  assign count_slow    = fast_above ? meas_count : last_count;
  assign distance_fast = $signed({2'b00, count_fast}) - $signed({2'b00, search_target});
  assign distance_slow = $signed({2'b00, search_target}) - $signed({2'b00, count_slow});
  assign keep_fast     = distance_fast <= distance_slow;

  // gain and trim
  logic [11:0] gain_magnitude;
  logic        edge_in_range;
  logic [15:0] trim_numerator;
  logic [12:0] remainder_shift;

  assign gain_magnitude  = (count_low >= meas_count) ? count_low - meas_count : meas_count - count_low;
  assign edge_in_range   = (meas_count <= gain_target) && (gain_target <= count_low);
  assign trim_numerator  = 16'(TRIM_A * n_value) + 16'(gain_magnitude >> 1);
  assign remainder_shift = {remainder, dividend[15]};

  // lock windows
  logic lock_in_window;
  logic lock_lost_window;

  assign lock_in_window   = (meas_count + 12'd1 >= lock_target) && (meas_count <= lock_target + 12'd1);
  assign lock_lost_window = (meas_count + 12'd2 < lock_target) || (meas_count > lock_target + 12'd2);

  // bus decode
  logic       write_ctrl, write_div, write_band, write_icp, write_status;
  logic [1:0] div_written;
  logic       div_change;
  logic       restart;
  logic       search_owns;

  assign write_ctrl   = write && (addr == 3'd0);
  assign write_div    = write && (addr == 3'd1);
  assign write_band   = write && (addr == 3'd2);
  assign write_icp    = write && (addr == 3'd3);
  assign write_status = write && (addr == 3'd4);

  // div_sel 3 selects no ratio, so a write of 3 is taken as 1 (N = 16)
  assign div_written = (wdata[1:0] == 2'd3) ? 2'd1 : wdata[1:0];
  assign div_change  = write_div && (div_written != div_q);
  assign restart     = (write_ctrl && wdata[0]) || (div_change && !override_q);

  assign search_owns = (state == SEARCH) || (state == NEIGHBOUR) || (state == GAIN_LOW) ||
                       (state == GAIN_HIGH) || (state == TRIM);

  assign busy = (state != TRACK) && (state != HOLD) && (state != FAILED);

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state       <= BIAS;
      wait_timer  <= 8'(BIAS_WAIT - 1);
      sar_bit     <= 2'd3;
      last_count  <= '0;
      fast_above  <= 1'b0;
      edge_band   <= 1'b0;
      count_low   <= '0;
      gain_abs    <= '0;
      dividend    <= '0;
      remainder   <= '0;
      quotient    <= '0;
      divide_step <= '0;
      lock_timer  <= '0;
      good_window <= 1'b0;
      meas_start  <= 1'b0;
      meas_abort  <= 1'b0;
      meas_settle <= '0;
      meas_window <= '0;
      relock_en_q <= 1'b1;
      dcc_en_q    <= 1'b1;
      override_q  <= 1'b0;
      div_q       <= 2'd1;
      band_q      <= 4'd8;
      icp_q       <= 6'd36;
      lock_q      <= 1'b0;
      lol_q       <= 1'b0;
      cal_done_q  <= 1'b0;
      cal_fail_q  <= 1'b0;
      retried_q   <= 1'b0;
    end else begin
      meas_start <= 1'b0;
      meas_abort <= 1'b0;

      // registers
      if (write_ctrl) begin
        relock_en_q <= wdata[1];
        dcc_en_q    <= wdata[2];
        override_q  <= wdata[3];
      end
      if (write_div) div_q <= div_written;
      if (write_band && override_q && !search_owns) band_q <= wdata[3:0];
      if (write_icp && override_q && !search_owns)  icp_q  <= wdata[5:0];
      if (write_status && wdata[1]) lol_q <= 1'b0;

      // a new calibration: cal_start, or a change of N that the override does not hold off
      if (restart) begin
        state      <= BIAS;
        wait_timer <= 8'(BIAS_WAIT - 1);
        meas_abort <= 1'b1;
        lock_q     <= 1'b0;
        cal_done_q <= 1'b0;
        cal_fail_q <= 1'b0;
        retried_q  <= 1'b0;

      // The reference stopped for 2*N counts. Counts taken across the gap are wrong, so a
      // running calibration starts again, and a lock is lost.
      end else if (wd_fire && busy) begin
        state      <= BIAS;
        wait_timer <= 8'(BIAS_WAIT - 1);
        meas_abort <= 1'b1;
      end else if (wd_fire && state == TRACK) begin
        lock_q     <= 1'b0;
        lol_q      <= 1'b1;
        meas_abort <= 1'b1;
        if (relock_en_q) begin
          state      <= BIAS;
          wait_timer <= 8'(BIAS_WAIT - 1);
          cal_done_q <= 1'b0;
          retried_q  <= 1'b0;
        end else begin
          state <= HOLD;
        end

      // A ring that woke up with both halves in phase does not run. A search window that finds
      // cnt_clk stopped therefore sends the calibration back through BIAS once, where start
      // breaks that state, and only a second stop fails it.
      end else if (meas_timeout && state == SEARCH && !retried_q) begin
        state      <= BIAS;
        wait_timer <= 8'(BIAS_WAIT - 1);
        meas_abort <= 1'b1;
        retried_q  <= 1'b1;

      // cnt_clk stopped during calibration (a stop in lock is TRACK's)
      end else if (meas_timeout && busy) begin
        state      <= FAILED;
        meas_abort <= 1'b1;
        cal_fail_q <= 1'b1;
        cal_done_q <= 1'b1;

      end else begin
        case (state)
          BIAS:
            if (wait_timer != 0) begin
              wait_timer <= wait_timer - 8'd1;
            end else if (override_q) begin
              state       <= ACQUIRE;
              lock_timer  <= '0;
              good_window <= 1'b0;
              meas_start  <= 1'b1;
              meas_settle <= '0;
              meas_window <= 8'(LOCK_WINDOW);
            end else begin
              state       <= SEARCH;
              sar_bit     <= 2'd3;
              band_q      <= 4'b1000;
              edge_band   <= 1'b0;
              meas_start  <= 1'b1;
              meas_settle <= 5'(SEARCH_SETTLE);
              meas_window <= 8'(SEARCH_WINDOW);
            end

          // Successive approximation from the MSB. A count above target means the VCO is
          // still fast, so the trial bit stays set and the next one is tried.
          SEARCH:
            if (meas_done) begin
              last_count  <= meas_count;
              fast_above  <= search_fast;
              meas_start  <= 1'b1;
              meas_settle <= 5'(SEARCH_SETTLE);
              meas_window <= 8'(SEARCH_WINDOW);
              if (sar_bit != 0) begin
                band_q  <= (search_fast ? band_q : band_q & ~(4'd1 << sar_bit)) | (4'd1 << (sar_bit - 2'd1));
                sar_bit <= sar_bit - 2'd1;
              end else if (!search_fast) begin
                band_q <= band_q & 4'b1110;
                state  <= NEIGHBOUR;
              end else if (band_q != 4'd15) begin
                band_q <= band_q + 4'd1;
                state  <= NEIGHBOUR;
              end else begin
                // still fast on the slowest band: the gain counts decide whether it can lock
                edge_band   <= 1'b1;
                state       <= GAIN_LOW;
                meas_settle <= 5'(GAIN_SETTLE);
                meas_window <= 8'(GAIN_WINDOW);
              end
            end

          NEIGHBOUR:
            if (meas_done) begin
              if (fast_above && keep_fast)   band_q <= band_q - 4'd1;
              if (!fast_above && !keep_fast) band_q <= band_q + 4'd1;
              // band 0 and still slow at mid vctrl
              if (!fast_above && band_q == 4'd0 && meas_count < search_target) edge_band <= 1'b1;
              state       <= GAIN_LOW;
              meas_start  <= 1'b1;
              meas_settle <= 5'(GAIN_SETTLE);
              meas_window <= 8'(GAIN_WINDOW);
            end

          GAIN_LOW:
            if (meas_done) begin
              count_low   <= meas_count;
              state       <= GAIN_HIGH;
              meas_start  <= 1'b1;
              meas_settle <= 5'(GAIN_SETTLE);
              meas_window <= 8'(GAIN_WINDOW);
            end

          GAIN_HIGH:
            if (meas_done) begin
              gain_abs <= gain_magnitude;
              if ((edge_band && !edge_in_range) || gain_magnitude < 12'd8) begin
                state      <= FAILED;
                cal_fail_q <= 1'b1;
                cal_done_q <= 1'b1;
              end else begin
                state       <= TRIM;
                dividend    <= trim_numerator;
                remainder   <= '0;
                quotient    <= '0;
                divide_step <= '0;
              end
            end

          // restoring division, one quotient bit a cycle: icp = (A*N + |dcount|/2) / |dcount|
          TRIM:
            if (divide_step != 5'(DIVIDE_STEPS)) begin
              dividend    <= {dividend[14:0], 1'b0};
              divide_step <= divide_step + 5'd1;
              if (remainder_shift >= {1'b0, gain_abs}) begin
                remainder <= 12'(remainder_shift - {1'b0, gain_abs});
                quotient  <= {quotient[14:0], 1'b1};
              end else begin
                remainder <= remainder_shift[11:0];
                quotient  <= {quotient[14:0], 1'b0};
              end
            end else if (quotient > 16'd63) begin
              state      <= FAILED;
              cal_fail_q <= 1'b1;
              cal_done_q <= 1'b1;
            end else begin
              icp_q       <= quotient[5:0];
              state       <= ACQUIRE;
              lock_timer  <= '0;
              good_window <= 1'b0;
              meas_start  <= 1'b1;
              meas_settle <= '0;
              meas_window <= 8'(LOCK_WINDOW);
            end

          ACQUIRE:
            if (lock_timer == 10'(LOCK_TIMEOUT - 1)) begin
              state      <= FAILED;
              meas_abort <= 1'b1;
              cal_fail_q <= 1'b1;
              cal_done_q <= 1'b1;
            end else begin
              lock_timer <= lock_timer + 10'd1;
              if (meas_done) begin
                meas_start  <= 1'b1;
                meas_settle <= '0;
                meas_window <= 8'(LOCK_WINDOW);
                good_window <= lock_in_window;
                if (lock_in_window && good_window) begin
                  state      <= TRACK;
                  lock_q     <= 1'b1;
                  cal_done_q <= 1'b1;
                end
              end
            end

          TRACK:
            if (meas_timeout || (meas_done && lock_lost_window)) begin
              lock_q     <= 1'b0;
              lol_q      <= 1'b1;
              meas_abort <= 1'b1;
              if (relock_en_q) begin
                state      <= BIAS;
                wait_timer <= 8'(BIAS_WAIT - 1);
                cal_done_q <= 1'b0;
                retried_q  <= 1'b0;
              end else begin
                state <= HOLD;
              end
            end else if (meas_done) begin
              meas_start  <= 1'b1;
              meas_settle <= '0;
              meas_window <= 8'(LOCK_WINDOW);
            end

          HOLD, FAILED: ;

          default: state <= FAILED;
        endcase
      end
    end

  // analog controls, registered so that a state change cannot glitch them
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      vforce <= FORCE_MID;
      cp_en  <= 1'b0;
      start  <= 1'b1;
    end else begin
      start <= state == BIAS;
      case (state)
        GAIN_LOW:             begin vforce <= FORCE_LOW;  cp_en <= 1'b0; end
        GAIN_HIGH:            begin vforce <= FORCE_HIGH; cp_en <= 1'b0; end
        ACQUIRE, TRACK, HOLD: begin vforce <= FORCE_OFF;  cp_en <= 1'b1; end
        default:              begin vforce <= FORCE_MID;  cp_en <= 1'b0; end
      endcase
    end

  assign band    = band_q;
  assign icp     = icp_q;
  assign div_sel = div_q;
  assign dcc_en  = dcc_en_q;

  // the watchdog's request clears lock at once, since clk_ref may not be running to do it
  assign lock = lock_q & ~wd_req;

  // register read, one cycle after the address
  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      rdata <= '0;
    end else begin
      case (addr)
        3'd0:    rdata <= {4'b0000, override_q, dcc_en_q, relock_en_q, 1'b0};
        3'd1:    rdata <= {6'b000000, div_q};
        3'd2:    rdata <= {4'b0000, band_q};
        3'd3:    rdata <= {2'b00, icp_q};
        3'd4:    rdata <= {2'b00, retried_q, busy, cal_fail_q, cal_done_q, lol_q, lock_q};
        3'd5:    rdata <= gain_abs[7:0];
        3'd6:    rdata <= {4'b0000, gain_abs[11:8]};
        default: rdata <= '0;
      endcase
    end

endmodule
