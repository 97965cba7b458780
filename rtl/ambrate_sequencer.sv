// Start-up sequencer with band search, lock detector and alarm.
module ambrate_sequencer #(
  parameter int BIAS_CYCLES     = 64,
  parameter int START_CYCLES    = 16,
  parameter int SETTLE_CYCLES   = 8,
  parameter int COARSE_WINDOW   = 128,
  parameter int FINE_WINDOW     = 256,
  parameter int CHECK_LIMIT     = 12,    // quarters of a fine window, 58 MHz
  parameter int ACQUIRE_WAIT    = 32,
  parameter int LOCK_CYCLES     = 192,
  parameter int ACQUIRE_TIMEOUT = 1024,
  parameter int LOCK_LIMIT      = 4,     // quarters, one count
  parameter int LOSS_LIMIT      = 8,     // quarters, two counts
  parameter int OUTSIDE_CYCLES  = 4,     // vwin low in a row for a loss of lock
  parameter int HELD_BITS       = 16     // 2^16 cycles of lock return the search credit
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic               auto_mode,
  input  logic               bypass,
  input  logic               restart,
  input  logic               alarm_clear,
  input  logic               ref_lost,     // synchronised to clk
  input  logic               vwin,         // synchronised to clk, vctrl inside the pump's window
  input  logic signed [11:0] delta,
  input  logic               band_write,
  input  logic [3:0]         band_wdata,
  output logic [3:0]         band,
  output logic               bias_en,
  output logic               vco_en,
  output logic               vco_fast,     // shorts the oscillator's bias filters
  output logic               hold,
  output logic               cp_en,
  output logic               locked,
  output logic               alarm_latch,
  output logic               ref_lost_seen,
  output logic               cal_done,
  output logic               cal_fail,
  output logic               search_credit,  // a failed relock may search again
  output logic               relock_pending,
  output logic signed [11:0] count
);

  typedef enum logic [2:0] {
    OFF, BIAS, START, SEARCH, CHECK, ACQUIRE, LOCKED, FAIL
  } state_t;

  typedef enum logic [3:0] {
    STAY, HOLD, RESETTLE,
    GO_OFF, GO_BIAS, GO_START, GO_SEARCH, GO_CHECK, GO_ACQUIRE, GO_LOCKED, GO_FAIL
  } action_t;

  localparam int TIMEOUT_BITS = $clog2(ACQUIRE_TIMEOUT);
  localparam int OUTSIDE_BITS = $clog2(OUTSIDE_CYCLES);
  localparam logic signed [11:0] SUM_MAX = 12'sd2047;
  localparam logic signed [11:0] SUM_MIN = -12'sd2047;

  state_t                  state;
  action_t                 action;
  logic [9:0]              timer;
  logic                    measuring;           // window open, or ACQUIRE past its wait
  logic [2:0]              step;                // 0 to 3 for band bits 3 to 0, 4 for the pair
  logic [3:0]              pair_code;
  logic signed [11:0]      pair_diff;
  logic signed [11:0]      chosen_diff;
  logic signed [11:0]      window_diff;
  logic signed [11:0]      acc;
  logic signed [11:0]      low;
  logic signed [11:0]      high;
  logic [7:0]              qualify;
  logic [TIMEOUT_BITS-1:0] elapsed;
  logic                    relock;              // counted loss with no search or long lock since
  logic                    fresh;               // first ACQUIRE after a search or START
  logic                    second_search_used;  // a failed relock searched again
  logic                    bypass_last;
  logic [OUTSIDE_BITS-1:0] outside;             // cycles in LOCKED with vwin low
  logic [HELD_BITS-1:0]    held;                // cycles in LOCKED since the last counted loss

  // ACCUMULATOR
  logic signed [12:0] sum;
  logic signed [11:0] acc_next;
  logic signed [11:0] low_next;
  logic signed [11:0] high_next;
  logic [11:0]        acc_size;
  logic [11:0]        pair_size;
  logic [11:0]        chosen_size;

  assign sum = 13'(acc) + 13'(delta);

  assign acc_next = (sum > 13'(SUM_MAX)) ? SUM_MAX :
                    (sum < 13'(SUM_MIN)) ? SUM_MIN : sum[11:0];

  assign low_next    = (acc_next < low)  ? acc_next : low;
  assign high_next   = (acc_next > high) ? acc_next : high;
  assign acc_size    = acc_next[11]    ? 12'(-acc_next)    : acc_next;
  assign pair_size   = pair_diff[11]   ? 12'(-pair_diff)   : pair_diff;
  assign chosen_size = chosen_diff[11] ? 12'(-chosen_diff) : chosen_diff;

  // JUDGEMENT
  logic disturbed;   // count ran unchecked, through bypass or a stopped reference
  logic window_end;
  logic over_loss;
  logic moving;
  logic timed_out;
  logic loss;
  logic keep;
  logic [3:0] kept_code;
  logic [3:0] bit_mask;
  logic       second_search_allowed;
  logic       window_lost;
  logic       held_long;

  assign disturbed  = ref_lost || bypass_last;
  assign window_end = measuring && timer == 10'd0;
  assign over_loss  = acc_size >= 12'(LOSS_LIMIT);
  // Two adjacent values are the sampling ambiguity of a steady loop, so a third
  // value since the last restart means that the slip is still growing.
  assign moving     = (high_next - low_next > 12'sd1) || acc_size > 12'(LOCK_LIMIT);
  assign timed_out  = elapsed == TIMEOUT_BITS'(ACQUIRE_TIMEOUT - 1);
  assign keep       = !acc_next[11];
  assign bit_mask   = 4'b1000 >> step[1:0];
  assign kept_code  = keep ? band : band & ~bit_mask;

  assign second_search_allowed = auto_mode && !second_search_used;
  assign window_lost = !vwin && outside == OUTSIDE_BITS'(OUTSIDE_CYCLES - 1);
  assign held_long   = &held;

  always_comb begin
    action = STAY;
    loss   = 1'b0;
    if (!enable) begin
      if (state != OFF) action = GO_OFF;
    end else if (restart && state != OFF && state != BIAS) begin
      action = GO_START;
    end else if (bypass) begin
      action = HOLD;
    end else begin
      case (state)
        OFF:     action = GO_BIAS;
        BIAS:    if (timer == 10'd0) action = GO_START;
        START: begin
          if (timer == 10'd0) begin
            if (auto_mode) action = GO_SEARCH;
            else           action = GO_ACQUIRE;
          end
        end
        SEARCH: begin
          if (disturbed)                       action = RESETTLE;
          else if (window_end && step == 3'd4) action = GO_CHECK;
        end
        CHECK: begin
          if (chosen_size > 12'(CHECK_LIMIT)) action = GO_FAIL;
          else                                action = GO_ACQUIRE;
        end
        ACQUIRE: begin
          if (disturbed) begin
            action = GO_ACQUIRE;
          end else if (measuring && (over_loss || timed_out)) begin
            // Every ACQUIRE but the first after a search is a relock, and a
            // relock that fails may search once more.
            if (!fresh && second_search_allowed) action = GO_SEARCH;
            else                                 action = GO_FAIL;
          end else if (measuring && vwin && !moving && qualify == 8'(LOCK_CYCLES - 1)) begin
            action = GO_LOCKED;
          end
        end
        LOCKED: begin
          if (disturbed) begin
            action = GO_ACQUIRE;
          end else if (over_loss || window_lost) begin
            loss   = 1'b1;
            if (!relock)                    action = GO_ACQUIRE;
            else if (second_search_allowed) action = GO_SEARCH;
            else                            action = GO_FAIL;
          end
        end
        default: action = STAY;
      endcase
    end
  end

  // STATE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= OFF;
      timer         <= '0;
      measuring     <= 1'b0;
      step          <= '0;
      band          <= 4'b1000;
      pair_code     <= '0;
      pair_diff     <= '0;
      chosen_diff   <= '0;
      window_diff   <= '0;
      acc           <= '0;
      low           <= '0;
      high          <= '0;
      qualify       <= '0;
      elapsed       <= '0;
      relock        <= 1'b0;
      fresh         <= 1'b0;
      second_search_used <= 1'b0;
      outside       <= '0;
      held          <= '0;
      cal_done      <= 1'b0;
      cal_fail      <= 1'b0;
      bypass_last   <= 1'b0;
    end else begin
      bypass_last <= bypass;

      if (band_write && !auto_mode && state != SEARCH && state != CHECK) band <= band_wdata;

      // A power-down or a restart forgets the calibration
      if (action == GO_OFF || action == GO_START) begin
        measuring          <= 1'b0;
        relock             <= 1'b0;
        second_search_used <= 1'b0;
        held               <= '0;
        cal_done           <= 1'b0;
        cal_fail           <= 1'b0;
      end

      // Lock time and window count
      if (state == LOCKED && action == STAY) begin
        if (outside != '1 && !vwin) outside <= outside + 1'b1;
        else if (vwin)              outside <= '0;
        if (!held_long) begin
          held <= held + 1'b1;
        end else begin
          relock             <= 1'b0;
          second_search_used <= 1'b0;
        end
      end else begin
        outside <= '0;
      end

      case (action)
        GO_OFF: state <= OFF;

        GO_BIAS: begin
          state <= BIAS;
          timer <= 10'(BIAS_CYCLES - 1);
        end

        GO_START: begin
          state <= START;
          timer <= 10'(START_CYCLES - 1);
        end

        GO_SEARCH: begin
          state     <= SEARCH;
          step      <= '0;
          band      <= 4'b1000;
          measuring <= 1'b0;
          timer     <= 10'(SETTLE_CYCLES - 1);
          relock    <= 1'b0;
          held      <= '0;
          cal_done  <= 1'b0;
          if (state != START) second_search_used <= 1'b1;
        end

        // The second window of the pair has just closed, so pick the nearer code.
        GO_CHECK: begin
          state       <= CHECK;
          measuring   <= 1'b0;
          window_diff <= acc_next;
          if (acc_size < pair_size) begin
            chosen_diff <= acc_next;
          end else begin
            band        <= pair_code;
            chosen_diff <= pair_diff;
          end
        end

        GO_ACQUIRE: begin
          state     <= ACQUIRE;
          measuring <= 1'b0;
          timer     <= 10'(ACQUIRE_WAIT - 1);
          acc       <= '0;
          if (loss) begin
            relock <= 1'b1;
            held   <= '0;
          end
          if (state == CHECK || state == START) fresh <= 1'b1;
          if (state == CHECK) cal_done <= 1'b1;
        end

        GO_LOCKED: begin
          state <= LOCKED;
          acc   <= acc_next;
          fresh <= 1'b0;
        end

        GO_FAIL: begin
          state     <= FAIL;
          measuring <= 1'b0;
          cal_fail  <= 1'b1;
        end

        RESETTLE: begin
          measuring <= 1'b0;
          timer     <= 10'(SETTLE_CYCLES - 1);
        end

        HOLD: ;

        default: begin
          case (state)
            BIAS, START: timer <= timer - 1'b1;

            SEARCH: begin
              if (!measuring) begin
                if (timer == 10'd0) begin
                  measuring <= 1'b1;
                  acc       <= '0;
                  timer     <= (step < 3'd3) ? 10'(COARSE_WINDOW - 1) : 10'(FINE_WINDOW - 1);
                end else begin
                  timer <= timer - 1'b1;
                end
              end else if (timer != 10'd0) begin
                acc   <= acc_next;
                timer <= timer - 1'b1;
              end else begin
                window_diff <= acc_next;
                measuring   <= 1'b0;
                timer       <= 10'(SETTLE_CYCLES - 1);
                step        <= step + 1'b1;
                if (step != 3'd3) begin
                  band <= kept_code | (bit_mask >> 1);
                end else begin
                  // Last bit: measure the other code of the final pair.
                  pair_code <= band;
                  pair_diff <= acc_next;
                  if (!keep)              band <= band - 1'b1;
                  else if (band != 4'd15) band <= band + 1'b1;
                  else                    band <= 4'd14;
                end
              end
            end

            ACQUIRE: begin
              if (!measuring) begin
                if (timer == 10'd0) begin
                  measuring <= 1'b1;
                  acc       <= '0;
                  low       <= '0;
                  high      <= '0;
                  qualify   <= '0;
                  elapsed   <= '0;
                end else begin
                  timer <= timer - 1'b1;
                end
              end else begin
                acc     <= acc_next;
                elapsed <= elapsed + 1'b1;
                if (moving || !vwin) begin
                  qualify <= '0;
                  low     <= acc_next;
                  high    <= acc_next;
                end else begin
                  qualify <= qualify + 1'b1;
                  low     <= low_next;
                  high    <= high_next;
                end
              end
            end

            LOCKED: acc <= acc_next;

            default: ;
          endcase
        end
      endcase
    end
  end

  // ALARM LATCH
  logic alarm_set;

  assign alarm_set = !bypass && (loss || action == GO_FAIL || ref_lost);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      alarm_latch   <= 1'b0;
      ref_lost_seen <= 1'b0;
    end else begin
      if (alarm_set)        alarm_latch <= 1'b1;
      else if (alarm_clear) alarm_latch <= 1'b0;

      if (!bypass && ref_lost) ref_lost_seen <= 1'b1;
      else if (alarm_clear)    ref_lost_seen <= 1'b0;
    end
  end

  // ANALOG CONTROLS
  // Registered so that no decode glitch reaches the pump or the hold switch. Lock
  // follows the action, so it falls in the same cycle as the state leaves LOCKED.
  // vco_fast falls one cycle after START ends, so the oscillator's filtered bias
  // nodes leave their shorting switches already settled.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en  <= 1'b0;
      vco_en   <= 1'b0;
      vco_fast <= 1'b0;
      hold     <= 1'b1;
      cp_en    <= 1'b0;
      locked   <= 1'b0;
    end else begin
      bias_en  <= state != OFF;
      vco_en   <= state != OFF && state != BIAS;
      vco_fast <= state == BIAS || state == START;
      hold     <= state != ACQUIRE && state != LOCKED;
      cp_en    <= state == ACQUIRE || state == LOCKED;
      locked   <= action == GO_LOCKED || (state == LOCKED && action == STAY);
    end
  end

  assign count = (state == ACQUIRE || state == LOCKED) ? acc : window_diff;

  assign search_credit  = second_search_allowed;
  assign relock_pending = relock;

endmodule
