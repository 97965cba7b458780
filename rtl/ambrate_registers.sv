// Register block on the clk_log bus.
module ambrate_registers (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [2:0]         cfg_addr,
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0]         cfg_wdata,    // bits 7 to 4 belong to no register
  /* verilator lint_on UNUSEDSIGNAL */
  input  logic               cfg_we,
  output logic [7:0]         cfg_rdata,

  output logic               enable,
  output logic               auto_mode,
  output logic               bypass,
  output logic               restart,      // one-cycle pulse
  output logic [1:0]         rate,
  output logic [2:0]         trim,
  output logic               band_write,   // one-cycle pulse with band_wdata
  output logic [3:0]         band_wdata,
  output logic               alarm_clear,  // one-cycle pulse

  input  logic [3:0]         band,
  input  logic               locked,
  input  logic               alarm_latch,
  input  logic               cal_done,
  input  logic               cal_fail,
  input  logic               ref_lost_seen,
  input  logic               busy,
  input  logic [1:0]         rate_step,
  input  logic signed [11:0] count,
  input  logic               vwin,
  input  logic               search_credit,
  input  logic               relock
);

  localparam logic [2:0] CTRL      = 3'd0;
  localparam logic [2:0] RATE      = 3'd1;
  localparam logic [2:0] BAND      = 3'd2;
  localparam logic [2:0] TRIM      = 3'd3;
  localparam logic [2:0] STATUS    = 3'd4;
  localparam logic [2:0] COUNT     = 3'd5;
  localparam logic [2:0] ALARM_CLR = 3'd6;
  localparam logic [2:0] LOOP      = 3'd7;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable      <= 1'b0;
      auto_mode   <= 1'b1;
      bypass      <= 1'b0;
      restart     <= 1'b0;
      rate        <= 2'd0;
      trim        <= 3'd3;
      band_write  <= 1'b0;
      band_wdata  <= '0;
      alarm_clear <= 1'b0;
    end else begin
      restart     <= cfg_we && cfg_addr == CTRL && cfg_wdata[3];
      band_write  <= cfg_we && cfg_addr == BAND;
      alarm_clear <= cfg_we && cfg_addr == ALARM_CLR && cfg_wdata[0];
      if (cfg_we) begin
        case (cfg_addr)
          CTRL: begin
            enable    <= cfg_wdata[0];
            auto_mode <= cfg_wdata[1];
            bypass    <= cfg_wdata[2];
          end
          RATE: if (cfg_wdata[1:0] != 2'd3) rate <= cfg_wdata[1:0];
          BAND: band_wdata <= cfg_wdata[3:0];
          TRIM: trim <= cfg_wdata[2:0];
          default: ;
        endcase
      end
    end
  end

  // READS
  logic [7:0] count_byte;

  assign count_byte = (count > 12'sd127)  ? 8'h7f :
                      (count < -12'sd128) ? 8'h80 : count[7:0];

  always_comb begin
    case (cfg_addr)
      CTRL:    cfg_rdata = {5'd0, bypass, auto_mode, enable};
      RATE:    cfg_rdata = {6'd0, rate};
      BAND:    cfg_rdata = {4'd0, band};
      TRIM:    cfg_rdata = {5'd0, trim};
      STATUS:  cfg_rdata = {rate_step, busy, ref_lost_seen, cal_fail, cal_done, alarm_latch, locked};
      COUNT:   cfg_rdata = count_byte;
      LOOP:    cfg_rdata = {5'd0, relock, search_credit, vwin};
      default: cfg_rdata = 8'd0;
    endcase
  end

endmodule
