// Gray counters of the feedback counting clock and the reference watchdog.
module ambrate_feedback_counter #(
  parameter int WIDTH           = 10,
  parameter int WATCHDOG_CYCLES = 16
) (
  input  logic             clk_fbc,
  input  logic             rst_n,      // released on clk_fbc
  input  logic             heartbeat,  // from clk_log, toggles every second cycle
  output logic [WIDTH-1:0] rise_gray,
  output logic [WIDTH-1:0] fall_gray,
  output logic             ref_lost
);

  // RISING EDGE COUNT
  logic [WIDTH-1:0] rise_count;
  logic [WIDTH-1:0] rise_next;

  assign rise_next = rise_count + 1'b1;

  always_ff @(posedge clk_fbc or negedge rst_n) begin
    if (!rst_n) begin
      rise_count <= '0;
      rise_gray  <= '0;
    end else begin
      rise_count <= rise_next;
      rise_gray  <= rise_next ^ (rise_next >> 1);
    end
  end

  // COPY ON THE FALLING EDGE
  // The copy is half a cycle away from every change of rise_gray, so the clk_log
  // side reads it while the divider bits sit next to a rising edge of clk_fbc.
  always_ff @(negedge clk_fbc or negedge rst_n) begin
    if (!rst_n) fall_gray <= '0;
    else        fall_gray <= rise_gray;
  end

  // REFERENCE WATCHDOG
  localparam int SILENT_BITS = $clog2(WATCHDOG_CYCLES);

  logic                   heartbeat_sync;
  logic                   heartbeat_last;
  logic                   heartbeat_edge;
  logic                   resumed;
  logic [SILENT_BITS-1:0] silent;

  ambrate_sync u_heartbeat_sync (
    .clk   (clk_fbc),
    .rst_n (rst_n),
    .d     (heartbeat),
    .q     (heartbeat_sync)
  );

  assign heartbeat_edge = heartbeat_sync ^ heartbeat_last;

  // ref_lost clears on the second heartbeat edge after the reference returns, so
  // the lock pin stays low until the clk_log side has dropped lock itself.
  always_ff @(posedge clk_fbc or negedge rst_n) begin
    if (!rst_n) begin
      heartbeat_last <= 1'b0;
      silent         <= '0;
      ref_lost       <= 1'b0;
      resumed        <= 1'b0;
    end else begin
      heartbeat_last <= heartbeat_sync;
      if (heartbeat_edge) begin
        silent  <= '0;
        resumed <= ref_lost & ~resumed;
        if (ref_lost && resumed) ref_lost <= 1'b0;
      end else if (silent == SILENT_BITS'(WATCHDOG_CYCLES - 1)) begin
        ref_lost <= 1'b1;
        resumed  <= 1'b0;
      end else begin
        silent <= silent + 1'b1;
      end
    end
  end

endmodule
