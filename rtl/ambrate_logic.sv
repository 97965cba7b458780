// Ambrate logic: sequencer, band search, lock and alarm, rate change and registers.
module ambrate_logic (
  input  logic       clk_log,    // ref_clk / 4, also the register bus clock
  input  logic       clk_fbc,    // fb / 4
  input  logic       fb2,        // fb / 2, first bit of the feedback counting divider
  input  logic       rst_n,
  input  logic       vwin,       // vctrl inside the pump's window, asynchronous
  input  logic [2:0] cfg_addr,
  input  logic [7:0] cfg_wdata,
  input  logic       cfg_we,     // write sampled on the rising edge of clk_log
  output logic [7:0] cfg_rdata,  // read data for cfg_addr
  output logic       lock,
  output logic       alarm,
  output logic       bias_en, vco_en, vco_fast, hold, cp_en, bypass,
  output logic [3:0] band,
  output logic [2:0] trim,
  output logic [2:0] tap_en,     // bit 0 divide by 4 (1244.16), bit 1 divide by 8, bit 2 divide by 32
  output logic [2:0] sel,        // one-hot, same order
  output logic [3:0] seg_en,
  output logic [1:0] obias
);

  localparam int COUNT_WIDTH = 10;

  // RESETS
  logic rst_log_n;
  logic rst_fbc_n;

  ambrate_reset_sync u_reset_log (.clk (clk_log), .rst_n (rst_n), .rst_sync_n (rst_log_n));
  ambrate_reset_sync u_reset_fbc (.clk (clk_fbc), .rst_n (rst_n), .rst_sync_n (rst_fbc_n));

  // HEARTBEAT FOR THE WATCHDOG
  // One toggle every second clk_log cycle, because the two clocks are at the same
  // nominal rate and a toggle at every cycle would sit at the sampling limit.
  logic [1:0] heartbeat_count;

  always_ff @(posedge clk_log or negedge rst_log_n) begin
    if (!rst_log_n) heartbeat_count <= '0;
    else            heartbeat_count <= heartbeat_count + 1'b1;
  end

  // FEEDBACK COUNT
  logic [COUNT_WIDTH-1:0]   rise_gray;
  logic [COUNT_WIDTH-1:0]   fall_gray;
  logic                     ref_lost;
  logic                     ref_lost_sync;
  logic signed [COUNT_WIDTH+1:0] delta;

  ambrate_feedback_counter #(.WIDTH (COUNT_WIDTH)) u_counter (
    .clk_fbc   (clk_fbc),
    .rst_n     (rst_fbc_n),
    .heartbeat (heartbeat_count[1]),
    .rise_gray (rise_gray),
    .fall_gray (fall_gray),
    .ref_lost  (ref_lost)
  );

  ambrate_feedback_phase #(.WIDTH (COUNT_WIDTH)) u_phase (
    .clk_log   (clk_log),
    .rst_n     (rst_log_n),
    .clk_fbc   (clk_fbc),
    .fb2       (fb2),
    .rise_gray (rise_gray),
    .fall_gray (fall_gray),
    .delta     (delta)
  );

  ambrate_sync u_ref_lost_sync (.clk (clk_log), .rst_n (rst_log_n), .d (ref_lost), .q (ref_lost_sync));

  // PUMP WINDOW
  logic vwin_sync;

  ambrate_sync u_vwin_sync (.clk (clk_log), .rst_n (rst_log_n), .d (vwin), .q (vwin_sync));

  // REGISTERS
  logic               enable;
  logic               auto_mode;
  logic               restart;
  logic [1:0]         rate;
  logic               band_write;
  logic [3:0]         band_wdata;
  logic               alarm_clear;
  logic               locked;
  logic               alarm_latch;
  logic               ref_lost_seen;
  logic               cal_done;
  logic               cal_fail;
  logic               busy;
  logic [1:0]         rate_step;
  logic signed [11:0] count;
  logic               search_credit;
  logic               relock_pending;

  ambrate_registers u_registers (
    .clk           (clk_log),
    .rst_n         (rst_log_n),
    .cfg_addr      (cfg_addr),
    .cfg_wdata     (cfg_wdata),
    .cfg_we        (cfg_we),
    .cfg_rdata     (cfg_rdata),
    .enable        (enable),
    .auto_mode     (auto_mode),
    .bypass        (bypass),
    .restart       (restart),
    .rate          (rate),
    .trim          (trim),
    .band_write    (band_write),
    .band_wdata    (band_wdata),
    .alarm_clear   (alarm_clear),
    .band          (band),
    .locked        (locked),
    .alarm_latch   (alarm_latch),
    .cal_done      (cal_done),
    .cal_fail      (cal_fail),
    .ref_lost_seen (ref_lost_seen),
    .busy          (busy),
    .rate_step     (rate_step),
    .count         (count),
    .vwin          (vwin_sync),
    .search_credit (search_credit),
    .relock        (relock_pending)
  );

  // SEQUENCER
  ambrate_sequencer u_sequencer (
    .clk            (clk_log),
    .rst_n          (rst_log_n),
    .enable         (enable),
    .auto_mode      (auto_mode),
    .bypass         (bypass),
    .restart        (restart),
    .alarm_clear    (alarm_clear),
    .ref_lost       (ref_lost_sync),
    .vwin           (vwin_sync),
    .delta          (delta),
    .band_write     (band_write),
    .band_wdata     (band_wdata),
    .band           (band),
    .bias_en        (bias_en),
    .vco_en         (vco_en),
    .vco_fast       (vco_fast),
    .hold           (hold),
    .cp_en          (cp_en),
    .locked         (locked),
    .alarm_latch    (alarm_latch),
    .ref_lost_seen  (ref_lost_seen),
    .cal_done       (cal_done),
    .cal_fail       (cal_fail),
    .search_credit  (search_credit),
    .relock_pending (relock_pending),
    .count          (count)
  );

  // RATE CHANGE
  ambrate_rate u_rate (
    .clk    (clk_log),
    .rst_n  (rst_log_n),
    .power  (vco_en),
    .rate   (rate),
    .tap_en (tap_en),
    .sel    (sel),
    .seg_en (seg_en),
    .obias  (obias),
    .step   (rate_step),
    .busy   (busy)
  );

  // PINS
  // ref_lost comes straight from the clk_fbc domain, because clk_log stops with
  // the reference and could not carry it.
  assign lock  = locked && !ref_lost;
  assign alarm = !bypass && (alarm_latch || cal_fail || ref_lost);

endmodule
