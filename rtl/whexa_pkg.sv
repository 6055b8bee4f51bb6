// =============================================================================
// whexa_pkg.sv   Constants of the Whexa control logic
// =============================================================================
`timescale 1ns / 1ps

package whexa_pkg;

  // ---------------------------------------------------------------- sequencer
  // Times in reference cycles of 20 ns
  localparam int BIAS_CYCLES   = 50;      // 1 us for the bias cell
  localparam int HOLD_CYCLES   = 100;     // 2 us on vctrl and vc1
  localparam int SETTLE_CYCLES = 8;
  localparam int WINDOW_CYCLES = 32;

  // ---------------------------------------------------------------- band search
  localparam int BAND_BITS    = 4;
  localparam int COUNT_BITS   = 8;
  localparam int COUNT_TARGET = 32;
  // A kept band whose count misses by more than 8 (25 %) cannot be pulled in,
  // because each band tunes about 30 % either way over the whole window.
  localparam int CAL_REACH    = 8;

  // ---------------------------------------------------------------- lock detector
  localparam int LOCK_WINDOWS    = 4;
  localparam int LOCK_MOVE       = 1;
  localparam int LOSS_MOVE       = 2;
  localparam int DELTA_LIMIT     = 7;
  // Width of the detector pulse that raises phase_wide. The window circuit
  // sits beside the detector, so only the model and the testbench read it.
  localparam int PHASE_WINDOW_PS = 3000;

  // ---------------------------------------------------------------- lock timeout
  // TRACK may last 32 windows (20.48 us) without lock. The slowest cold start
  // of the model, 14.1 us at ss, spends under 8 us of it in TRACK, and a start
  // that meets the 20 us stretch row spends at most 13.8 us there.
  localparam int LOCK_TIMEOUT_WINDOWS = 32;
  // The first search and two repeats. A repeat starts again from the hold
  // voltage, which clears a loop that ran off the top of its window, and a
  // third miss in a row points to a fault that more tries will not clear.
  localparam int LOCK_TRIES           = 3;

  // ---------------------------------------------------------------- divider
  localparam int       N_MIN   = 16;
  localparam int       N_MAX   = 24;
  localparam bit [2:0] P_RESET = 3'd5;
  localparam bit [2:0] S_RESET = 3'd0;

  // ---------------------------------------------------------------- register map
  localparam bit [1:0] ADDR_CTRL   = 2'd0;
  localparam bit [1:0] ADDR_DIV    = 2'd1;
  localparam bit [1:0] ADDR_BAND   = 2'd2;
  localparam bit [1:0] ADDR_STATUS = 2'd3;

  localparam int CTRL_ENABLE      = 0;
  localparam int CTRL_BYPASS      = 1;
  localparam int CTRL_AUTO_RELOCK = 2;
  localparam int CTRL_MANUAL_BAND = 3;
  localparam int CTRL_RESTART     = 4;

  localparam int DIV_S_LSB = 0;
  localparam int DIV_P_LSB = 4;

  localparam int STATUS_LOCKED    = 0;
  localparam int STATUS_LOL       = 1;
  localparam int STATUS_CAL_FAIL  = 2;
  localparam int STATUS_DIV_ERROR = 3;
  localparam int STATUS_STATE_LSB = 4;
  localparam int STATUS_LOCK_FAIL = 7;

  // ---------------------------------------------------------------- states
  typedef enum logic [2:0] {
    ST_OFF       = 3'd0,
    ST_BIAS      = 3'd1,
    ST_HOLD      = 3'd2,
    ST_SEARCH    = 3'd3,
    ST_NEIGHBOUR = 3'd4,
    ST_TRACK     = 3'd5,
    ST_FAILED    = 3'd6
  } state_t;

endpackage
