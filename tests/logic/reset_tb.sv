module reset_tb;

  timeunit 1ps;
  timeprecision 1ps;

  // CLOCKS
  // clk_log 38.88 MHz, fb 156.25 MHz
  logic clk_log = 1'b0;
  logic fb      = 1'b0;
  logic fb2     = 1'b0;
  logic clk_fbc = 1'b0;

  always #12860 clk_log = ~clk_log;
  always #3200  fb      = ~fb;
  always @(posedge fb)  fb2     <= #40 ~fb2;
  always @(posedge fb2) clk_fbc <= #40 ~clk_fbc;

  // DUT
  logic       rst_n     = 1'b0;
  logic       vwin      = 1'b0;
  logic [2:0] cfg_addr  = 3'd0;
  logic [7:0] cfg_wdata = 8'd0;
  logic       cfg_we    = 1'b0;
  logic [7:0] cfg_rdata;
  logic       lock, alarm, bias_en, vco_en, vco_fast, hold, cp_en, bypass;
  logic [3:0] band;
  logic [2:0] trim;
  logic [2:0] tap_en;
  logic [2:0] sel;
  logic [3:0] seg_en;
  logic [1:0] obias;

  ambrate_logic dut (.*);

  // CHECK
  localparam int BITS = 38;

  logic [BITS-1:0] outputs;
  logic [BITS-1:0] unknown = '0;
  int              count;

  assign outputs = {cfg_rdata, lock, alarm, bias_en, vco_en, vco_fast, hold, cp_en, bypass,
                    band, trim, tap_en, sel, seg_en, obias};

  task automatic sample();
    for (int i = 0; i < BITS; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown[i] = 1'b1;
  endtask

  initial begin
    // during reset
    repeat (4) @(negedge clk_log);
    for (int a = 0; a < 8; a++) begin
      cfg_addr = 3'(a);
      #1000 sample();
    end

    // after release, every address read in turn
    rst_n = 1'b1;
    #40000 vwin = 1'b1;
    for (int cycle = 0; cycle < 400; cycle++) begin
      @(negedge clk_log);
      cfg_addr = 3'(cycle);
      #1000 sample();
    end

    count = 0;
    for (int i = 0; i < BITS; i++) count += unknown[i];
    $display("reset_unknown_outputs = %0d", count);
    $finish(0);
  end

endmodule
