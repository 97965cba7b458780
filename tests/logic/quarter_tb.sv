module quarter_tb;

  timeunit 1ps;
  timeprecision 1fs;

  // CLOCKS
  // fb runs 300 ppm fast, so the sampling edge sweeps every phase of the divider.
  real  period_log = 25720.16;
  real  ripple     = 30.0;
  logic clk_log    = 1'b0;
  logic fb         = 1'b0;
  logic fb2        = 1'b0;
  logic clk_fbc    = 1'b0;
  logic rst_n      = 1'b0;
  logic [1:0] heartbeat = '0;

  always #(period_log / 2.0) clk_log = ~clk_log;
  always @(posedge clk_log) heartbeat <= heartbeat + 1'b1;

  initial begin
    #777;
    forever #(period_log / 8.0 * 1.0003) fb = ~fb;
  end

  always @(posedge fb)  fb2     <= #(ripple) ~fb2;
  always @(posedge fb2) clk_fbc <= #(ripple) ~clk_fbc;

  // The counters see a late copy of clk_fbc, which stands in for their clock-to-q
  // delay, so their words change after the divider bits as on silicon.
  logic clk_counter;

  always @(clk_fbc) clk_counter <= #150 clk_fbc;

  // DUT
  logic [9:0]         rise_gray;
  logic [9:0]         fall_gray;
  logic               ref_lost;
  logic signed [11:0] delta;

  ambrate_feedback_counter u_counter (
    .clk_fbc (clk_counter), .rst_n (rst_n), .heartbeat (heartbeat[1]),
    .rise_gray (rise_gray), .fall_gray (fall_gray), .ref_lost (ref_lost)
  );

  ambrate_feedback_phase u_phase (
    .clk_log (clk_log), .rst_n (rst_n), .clk_fbc (clk_fbc), .fb2 (fb2),
    .rise_gray (rise_gray), .fall_gray (fall_gray), .delta (delta)
  );

  // REFERENCE POSITION
  // Quarters are counted as fb2 toggles. A rising fb2 edge leaves a clk_fbc toggle
  // in flight for one ripple delay, and only then may the decode read two behind.
  int   toggles = 0;
  logic in_flight = 1'b0;

  always @(fb2) begin
    toggles++;
    if (fb2) in_flight = 1'b1;
  end
  always @(clk_fbc) in_flight = 1'b0;

  // CHECK
  int   history[$];
  logic flight_history[$];
  int   offset;
  bit   have_offset = 0;
  int   samples = 0;
  int   behind = 0;
  int   errors = 0;

  always @(posedge clk_log) begin
    int error;
    history.push_back(toggles);
    flight_history.push_back(in_flight);
    #1;
    if (history.size() == 3) begin
      void'(history.pop_front());
      void'(flight_history.pop_front());
      if (rst_n && samples++ > 8) begin
        error = (int'(u_phase.position) - history[0]) & 4095;
        if (!have_offset && !flight_history[0]) begin
          offset      = error;
          have_offset = 1;
        end
        if (have_offset) begin
          error = (error - offset) & 4095;
          if (error == 4094 && flight_history[0]) behind++;
          else if (error != 0)                     errors++;
        end
      end
    end
  end

  real delays[4] = '{30.0, 300.0, 1000.0, 2500.0};

  initial begin
    #100000 rst_n = 1'b1;
    for (int i = 0; i < 4; i++) begin
      ripple = delays[i];
      #(period_log * 20000);
    end
    if (!have_offset || behind == 0) errors++;
    $display("quarter_errors = %0d", errors);
    $finish(0);
  end

endmodule
