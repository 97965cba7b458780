// Feedback position in quarter counts, sampled on clk_log.
module ambrate_feedback_phase #(
  parameter int WIDTH = 10
) (
  input  logic                    clk_log,
  input  logic                    rst_n,
  input  logic                    clk_fbc,
  input  logic                    fb2,
  input  logic [WIDTH-1:0]        rise_gray,
  input  logic [WIDTH-1:0]        fall_gray,
  output logic signed [WIDTH+1:0] delta  // quarters gained in the last cycle, less 4
);

  // SAMPLING
  logic [WIDTH-1:0] rise_sync;
  logic [WIDTH-1:0] fall_sync;
  logic [1:0]       bits_sync;  // {clk_fbc, fb2}

  ambrate_sync #(.WIDTH(WIDTH)) u_rise_sync (
    .clk (clk_log), .rst_n (rst_n), .d (rise_gray), .q (rise_sync)
  );

  ambrate_sync #(.WIDTH(WIDTH)) u_fall_sync (
    .clk (clk_log), .rst_n (rst_n), .d (fall_gray), .q (fall_sync)
  );

  ambrate_sync #(.WIDTH(2)) u_bits_sync (
    .clk (clk_log), .rst_n (rst_n), .d ({clk_fbc, fb2}), .q (bits_sync)
  );

  // GRAY TO BINARY
  logic [WIDTH-1:0] rise_count;
  logic [WIDTH-1:0] fall_count;

  for (genvar i = 0; i < WIDTH; i++) begin : g_binary
    assign rise_count[i] = ^rise_sync[WIDTH-1:i];
    assign fall_count[i] = ^fall_sync[WIDTH-1:i];
  end

  // QUARTER DECODE
  // The ripple divider counts {clk_fbc, fb2} down through 11, 10, 01, 00, one step
  // for each rising fb edge. Next to a rising clk_fbc edge (11 and 00) the count
  // of rising edges may be changing, so the falling-edge copy is used there. A
  // sample inside a ripple transition reads one quarter behind the old position.
  logic [WIDTH+1:0] position;

  always_comb begin
    case (bits_sync)
      2'b11:   position = {fall_count + 1'b1, 2'd0};
      2'b10:   position = {rise_count, 2'd1};
      2'b01:   position = {rise_count, 2'd2};
      default: position = {fall_count, 2'd3};
    endcase
  end

  // CYCLE DIFFERENCE
  logic [WIDTH+1:0] position_last;

  always_ff @(posedge clk_log or negedge rst_n) begin
    if (!rst_n) begin
      position_last <= '0;
      delta         <= '0;
    end else begin
      position_last <= position;
      delta         <= $signed(position - position_last - (WIDTH+2)'(4));
    end
  end

endmodule
