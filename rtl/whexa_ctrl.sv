// =============================================================================
// whexa_ctrl.sv   Sequencer, band search, lock detector and registers
// =============================================================================
`timescale 1ns / 1ps

module whexa_ctrl
  import whexa_pkg::*;
(
  input  logic                 ref_clk,
  input  logic                 rst_n,
  input  logic                 fb_clk,
  input  logic                 phase_wide,

  input  logic                 wr_en,
  input  logic [1:0]           addr,
  input  logic [7:0]           wdata,
  output logic [7:0]           rdata,

  output logic                 bias_en,
  output logic                 en,
  output logic                 pump_en,
  output logic                 hold,
  output logic                 div_rst,
  output logic                 bypass,
  output logic [BAND_BITS-1:0] band,
  output logic [2:0]           p,
  output logic [2:0]           s,
  output logic                 locked
);

  typedef logic [COUNT_BITS-1:0] count_t;
  typedef logic [BAND_BITS-1:0]  band_t;
  typedef logic signed [3:0]     delta_t;
  typedef logic signed [5:0]     move_t;

  localparam int TIMER_BITS = $clog2((HOLD_CYCLES > BIAS_CYCLES ? HOLD_CYCLES : BIAS_CYCLES) + 1);
  typedef logic [TIMER_BITS-1:0] timer_t;

  localparam int WAIT_BITS  = $clog2(LOCK_TIMEOUT_WINDOWS);
  localparam int TRIES_BITS = $clog2(LOCK_TRIES);
  typedef logic [WAIT_BITS-1:0]  wait_t;
  typedef logic [TRIES_BITS-1:0] tries_t;

  localparam count_t TARGET     = count_t'(COUNT_TARGET);
  localparam band_t  BAND_LAST  = '1;
  localparam move_t  DELTA_MAX  = move_t'(DELTA_LIMIT);
  localparam wait_t  WAIT_LAST  = wait_t'(LOCK_TIMEOUT_WINDOWS - 1);
  localparam tries_t TRIES_LAST = tries_t'(LOCK_TRIES - 1);

  // ===========================================================================
  // Reset and clock-domain crossings
  // ===========================================================================

  // ------------------------------------------------------------- reset synchronisers
  logic ref_reset_meta, ref_reset_n;
  logic fb_reset_meta,  fb_reset_n;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) {ref_reset_n, ref_reset_meta} <= 2'b00;
    else        {ref_reset_n, ref_reset_meta} <= {ref_reset_meta, 1'b1};

  // The fb domain is cleared at once by rst_n, because fb_clk is stopped
  // while div_rst is high and its counter must still be known.
  always_ff @(posedge fb_clk or negedge rst_n)
    if (!rst_n) {fb_reset_n, fb_reset_meta} <= 2'b00;
    else        {fb_reset_n, fb_reset_meta} <= {fb_reset_meta, 1'b1};

  // ------------------------------------------------------------- fb edge counter
  count_t fb_count, fb_count_next, fb_gray;

  assign fb_count_next = fb_count + 1'b1;

  always_ff @(posedge fb_clk or negedge fb_reset_n)
    if (!fb_reset_n) begin
      fb_count <= '0;
      fb_gray  <= '0;
    end else begin
      fb_count <= fb_count_next;
      fb_gray  <= fb_count_next ^ (fb_count_next >> 1);
    end

  // ------------------------------------------------------------- into ref_clk
  count_t gray_meta, gray_sync, count_now;
  logic   phase_meta, phase_sync;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      gray_meta  <= '0;
      gray_sync  <= '0;
      phase_meta <= 1'b0;
      phase_sync <= 1'b0;
    end else begin
      gray_meta  <= fb_gray;
      gray_sync  <= gray_meta;
      phase_meta <= phase_wide;
      phase_sync <= phase_meta;
    end

  always_comb
    for (int i = 0; i < COUNT_BITS; i++)
      count_now[i] = ^(gray_sync >> i);

  // ===========================================================================
  // Registers
  // ===========================================================================
  logic       ctrl_enable, ctrl_bypass, ctrl_auto_relock, ctrl_manual_band;
  logic       restart_request, div_restart;
  logic [2:0] div_p, div_s;
  band_t      band_manual;
  logic       div_error;

  // ------------------------------------------------------------- write decode
  logic       write_ctrl, write_div, write_band, write_status;
  logic [2:0] write_p, write_s;
  logic [4:0] write_n, div_n;
  logic       div_legal;

  assign write_ctrl   = wr_en && addr == ADDR_CTRL;
  assign write_div    = wr_en && addr == ADDR_DIV;
  assign write_band   = wr_en && addr == ADDR_BAND;
  assign write_status = wr_en && addr == ADDR_STATUS;

  assign write_p   = wdata[DIV_P_LSB +: 3];
  assign write_s   = wdata[DIV_S_LSB +: 3];
  assign write_n   = {write_p, 2'b00} + write_s;
  assign div_n     = {div_p, 2'b00} + div_s;
  assign div_legal = write_s <= write_p && write_n >= N_MIN && write_n <= N_MAX;

  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      ctrl_enable      <= 1'b0;
      ctrl_bypass      <= 1'b0;
      ctrl_auto_relock <= 1'b0;
      ctrl_manual_band <= 1'b0;
      restart_request  <= 1'b0;
      div_restart      <= 1'b0;
      div_p            <= P_RESET;
      div_s            <= S_RESET;
      div_error        <= 1'b0;
      band_manual      <= '0;
    end else begin
      restart_request <= 1'b0;
      div_restart     <= 1'b0;

      if (write_ctrl) begin
        ctrl_enable      <= wdata[CTRL_ENABLE];
        ctrl_bypass      <= wdata[CTRL_BYPASS];
        ctrl_auto_relock <= wdata[CTRL_AUTO_RELOCK];
        ctrl_manual_band <= wdata[CTRL_MANUAL_BAND];
        restart_request  <= wdata[CTRL_RESTART];
      end

      if (write_div && div_legal) begin
        div_p       <= write_p;
        div_s       <= write_s;
        div_error   <= 1'b0;
        div_restart <= write_n != div_n;
      end else if (write_div) begin
        div_error <= 1'b1;
      end

      if (write_band)
        band_manual <= wdata[BAND_BITS-1:0];
    end

  // ===========================================================================
  // Sequencer
  // ===========================================================================
  state_t     state, state_next;
  timer_t     timer;
  count_t     count_start, window_count;
  logic       measure_settled, measure_done, window_end;

  // Each state ends once its timer has reached its length, not only on the
  // exact count, so that a state register upset with the timer already past
  // that count cannot leave the sequencer waiting on a saturated timer.
  assign window_count    = count_now - count_start;
  assign measure_settled = timer == timer_t'(SETTLE_CYCLES - 1);
  assign measure_done    = timer >= timer_t'(SETTLE_CYCLES + WINDOW_CYCLES - 1);
  assign window_end      = timer >= timer_t'(WINDOW_CYCLES - 1);

  // ------------------------------------------------------------- band search
  band_t      band_auto, search_band, known_band;
  logic [1:0] search_bit;
  count_t     kept_count, known_count;
  logic       kept_valid, cal_fail;

  logic   fast, search_last, need_probe;
  band_t  band_auto_next, probe_band, chosen_band, first_band, second_band;
  count_t chosen_count, first_count, second_count;

  function automatic count_t distance(count_t count);
    return count > TARGET ? count - TARGET : TARGET - count;
  endfunction

  // nearer of two counted bands, the faster on a tie
  always_comb begin
    fast        = window_count > TARGET;
    search_last = search_bit == 2'd0;
    need_probe  = 1'b0;
    probe_band  = band_auto;
    first_band  = known_band;
    first_count = known_count;

    if (state == ST_SEARCH) begin
      first_band  = band_auto;
      first_count = window_count;
      if (fast) begin
        need_probe = band_auto != BAND_LAST;
        probe_band = band_auto + 1'b1;
      end else begin
        need_probe = !kept_valid;
        probe_band = search_band;
      end
    end

    second_band  = fast || state != ST_SEARCH ? band_auto : search_band;
    second_count = fast || state != ST_SEARCH ? window_count : kept_count;

    if (distance(second_count) < distance(first_count) ||
        (distance(second_count) == distance(first_count) && second_band < first_band)) begin
      chosen_band  = second_band;
      chosen_count = second_count;
    end else begin
      chosen_band  = first_band;
      chosen_count = first_count;
    end
  end

  // Keep the trial bit while fb still runs fast, because a set bit switches
  // capacitance in and slows the ring. This block reads state_next, so it must
  // stay apart from the one above, which state_next reads.
  always_comb begin
    band_auto_next = band_auto;
    if (state_next == ST_SEARCH && state != ST_SEARCH)
      band_auto_next = band_t'(1) << (BAND_BITS - 1);
    else if (state == ST_SEARCH && state_next == ST_SEARCH && measure_done)
      band_auto_next = (fast ? band_auto : search_band) | (band_t'(1) << (search_bit - 1'b1));
    else if (state == ST_SEARCH && state_next == ST_NEIGHBOUR)
      band_auto_next = probe_band;
    else if ((state == ST_SEARCH || state == ST_NEIGHBOUR) && state_next == ST_TRACK)
      band_auto_next = chosen_band;
  end

  // ------------------------------------------------------------- lock detector
  // Each window's count difference is clamped to +-7, so the sum over four
  // windows and the slip count cannot wrap however far fb is off.
  delta_t                  recent_delta [LOCK_WINDOWS-1];
  logic [LOCK_WINDOWS-2:0] recent_wide;
  logic [2:0]              windows_seen;
  logic                    window_wide;
  delta_t                  slip_count;
  logic                    lol;

  logic signed [COUNT_BITS:0] raw_delta;
  delta_t delta;
  move_t  move, slip_next;
  logic   qualified, loss, restart;

  always_comb begin
    raw_delta = $signed({1'b0, window_count}) - $signed({1'b0, TARGET});
    if (raw_delta > DELTA_LIMIT)
      delta = delta_t'(DELTA_LIMIT);
    else if (raw_delta < -DELTA_LIMIT)
      delta = delta_t'(-DELTA_LIMIT);
    else
      delta = delta_t'(raw_delta);

    move = move_t'(delta);
    for (int i = 0; i < LOCK_WINDOWS - 1; i++)
      move = move + move_t'(recent_delta[i]);

    slip_next = move_t'(slip_count) + move_t'(delta);
    if (slip_next > DELTA_MAX)
      slip_next = DELTA_MAX;
    else if (slip_next < -DELTA_MAX)
      slip_next = -DELTA_MAX;

    qualified = window_end && !cal_fail &&
                windows_seen >= 3'(LOCK_WINDOWS - 1) &&
                !(window_wide || phase_sync || |recent_wide) &&
                move <= LOCK_MOVE && move >= -LOCK_MOVE;

    loss = state == ST_TRACK && locked &&
           (phase_sync ||
            (window_end && (slip_next >= LOSS_MOVE || slip_next <= -LOSS_MOVE)));
  end

  // ------------------------------------------------------------- lock timeout
  // The timeout runs only on a searched band, since a manual band has no
  // search to repeat.
  wait_t  wait_windows;
  tries_t lock_tries;
  logic   timeout;

  assign timeout = state == ST_TRACK && window_end && !locked && !qualified &&
                   !ctrl_manual_band && wait_windows == WAIT_LAST;

  // ------------------------------------------------------------- next state
  assign restart = ctrl_enable &&
                   (restart_request || (div_restart && !ctrl_manual_band)) &&
                   (state == ST_SEARCH || state == ST_NEIGHBOUR || state == ST_TRACK ||
                    state == ST_FAILED);

  always_comb begin
    state_next = state;
    case (state)
      ST_OFF:       state_next = ST_BIAS;
      ST_BIAS:      if (timer >= timer_t'(BIAS_CYCLES - 1)) state_next = ST_HOLD;
      ST_HOLD:      if (timer >= timer_t'(HOLD_CYCLES - 1) && ctrl_manual_band)
                      state_next = ST_TRACK;
                    else if (timer >= timer_t'(HOLD_CYCLES - 1))
                      state_next = ST_SEARCH;
      ST_SEARCH:    if (measure_done && search_last && need_probe)
                      state_next = ST_NEIGHBOUR;
                    else if (measure_done && search_last)
                      state_next = ST_TRACK;
      ST_NEIGHBOUR: if (measure_done) state_next = ST_TRACK;
      ST_TRACK:     if (loss && ctrl_auto_relock)
                      state_next = ST_HOLD;
                    else if (timeout && lock_tries >= TRIES_LAST)
                      state_next = ST_FAILED;
                    else if (timeout)
                      state_next = ST_HOLD;
      ST_FAILED:    state_next = ST_FAILED;
      default:      state_next = ST_OFF;
    endcase

    if (restart)
      state_next = ST_HOLD;
    if (!ctrl_enable)
      state_next = ST_OFF;
  end

  // ------------------------------------------------------------- state and search
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      state       <= ST_OFF;
      timer       <= '0;
      count_start <= '0;
      band_auto   <= '0;
      search_band <= '0;
      search_bit  <= '0;
      kept_count  <= '0;
      kept_valid  <= 1'b0;
      known_band  <= '0;
      known_count <= '0;
      cal_fail    <= 1'b0;
    end else begin
      state <= state_next;

      // timer restarts with each state and each counted band or window
      if (state_next != state ||
          ((state == ST_SEARCH || state == ST_NEIGHBOUR) && measure_done) ||
          (state == ST_TRACK && window_end))
        timer <= '0;
      else if (timer != '1)
        timer <= timer + 1'b1;

      if ((state_next == ST_TRACK && state != ST_TRACK) ||
          ((state == ST_SEARCH || state == ST_NEIGHBOUR) && measure_settled) ||
          (state == ST_TRACK && window_end))
        count_start <= count_now;

      band_auto <= band_auto_next;

      // first trial, most significant bit
      if (state_next == ST_SEARCH && state != ST_SEARCH) begin
        search_band <= '0;
        search_bit  <= 2'(BAND_BITS - 1);
        kept_valid  <= 1'b0;
        cal_fail    <= 1'b0;
      end

      if (state == ST_SEARCH && state_next == ST_SEARCH && measure_done) begin
        if (fast) begin
          search_band <= band_auto;
          kept_count  <= window_count;
          kept_valid  <= 1'b1;
        end
        search_bit <= search_bit - 1'b1;
      end

      // neighbouring band
      if (state == ST_SEARCH && state_next == ST_NEIGHBOUR) begin
        known_band  <= band_auto;
        known_count <= window_count;
      end

      // kept band
      if ((state == ST_SEARCH || state == ST_NEIGHBOUR) && state_next == ST_TRACK)
        cal_fail <= distance(chosen_count) > count_t'(CAL_REACH);

      if ((state == ST_HOLD && state_next == ST_TRACK) || state_next == ST_OFF)
        cal_fail <= 1'b0;
    end

  // ------------------------------------------------------------- lock and loss
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      locked       <= 1'b0;
      lol          <= 1'b0;
      windows_seen <= '0;
      window_wide  <= 1'b0;
      recent_wide  <= '0;
      slip_count   <= '0;
      for (int i = 0; i < LOCK_WINDOWS - 1; i++)
        recent_delta[i] <= '0;
    end else begin
      if (write_status && wdata[STATUS_LOL])
        lol <= 1'b0;

      if (state != ST_TRACK || state_next != ST_TRACK || loss) begin
        locked       <= 1'b0;
        windows_seen <= '0;
        window_wide  <= 1'b0;
        slip_count   <= '0;
        if (loss)
          lol <= 1'b1;
      end else if (window_end) begin
        recent_delta[0] <= delta;
        for (int i = 1; i < LOCK_WINDOWS - 1; i++)
          recent_delta[i] <= recent_delta[i-1];
        recent_wide  <= {recent_wide[LOCK_WINDOWS-3:0], window_wide || phase_sync};
        window_wide  <= 1'b0;
        if (windows_seen != 3'(LOCK_WINDOWS))
          windows_seen <= windows_seen + 1'b1;
        if (locked) begin
          slip_count <= delta_t'(slip_next);
        end else if (qualified) begin
          locked     <= 1'b1;
          slip_count <= '0;
        end
      end else if (phase_sync) begin
        window_wide <= 1'b1;
      end
    end

  // ------------------------------------------------------------- tries
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      wait_windows <= '0;
      lock_tries   <= '0;
    end else begin
      if (state != ST_TRACK || locked || ctrl_manual_band)
        wait_windows <= '0;
      else if (window_end)
        wait_windows <= wait_windows + 1'b1;

      if (state_next == ST_OFF || restart || locked)
        lock_tries <= '0;
      else if (timeout)
        lock_tries <= lock_tries + 1'b1;
    end

  // ===========================================================================
  // Outputs
  // ===========================================================================
  always_ff @(posedge ref_clk or negedge ref_reset_n)
    if (!ref_reset_n) begin
      bias_en <= 1'b0;
      en      <= 1'b0;
      hold    <= 1'b0;
      pump_en <= 1'b0;
      div_rst <= 1'b1;
      bypass  <= 1'b0;
      band    <= '0;
      p       <= P_RESET;
      s       <= S_RESET;
      rdata   <= '0;
    end else begin
      bias_en <= state_next != ST_OFF;
      en      <= state_next != ST_OFF && state_next != ST_BIAS && state_next != ST_FAILED;
      hold    <= state_next == ST_HOLD || state_next == ST_SEARCH || state_next == ST_NEIGHBOUR;
      pump_en <= state_next == ST_TRACK;
      div_rst <= state_next == ST_OFF || state_next == ST_BIAS || state_next == ST_FAILED;
      bypass  <= ctrl_bypass;
      band    <= ctrl_manual_band ? band_manual : band_auto_next;
      p       <= div_p;
      s       <= div_s;

      case (addr)
        ADDR_CTRL:   rdata <= {4'b0, ctrl_manual_band, ctrl_auto_relock, ctrl_bypass, ctrl_enable};
        ADDR_DIV:    rdata <= {1'b0, div_p, 1'b0, div_s};
        ADDR_BAND:   rdata <= {4'b0, band};
        default:     rdata <= {state == ST_FAILED, state, div_error, cal_fail, lol, locked};
      endcase
    end

endmodule
