// Three-step rate change of the output path.
module ambrate_rate #(
  parameter int SETTLE_FAST   = 4,  // clk_log cycles for the 1244.16 and 622.08 MHz taps
  parameter int SETTLE_SLOW   = 8,  // clk_log cycles for the 155.52 MHz tap
  parameter int SELECT_CYCLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       power,   // oscillator and dividers running
  input  logic [1:0] rate,    // RATE register, 0 to 2
  output logic [2:0] tap_en,
  output logic [2:0] sel,
  output logic [3:0] seg_en,
  output logic [1:0] obias,
  output logic [1:0] step,    // 0 when idle
  output logic       busy
);

  // SETTINGS
  function automatic logic [2:0] one_hot(input logic [1:0] code);
    case (code)
      2'd0:    one_hot = 3'b001;
      2'd1:    one_hot = 3'b010;
      default: one_hot = 3'b100;
    endcase
  endfunction

  function automatic logic [3:0] segments(input logic [1:0] code);
    case (code)
      2'd0:    segments = 4'b1111;
      2'd1:    segments = 4'b0011;
      default: segments = 4'b0001;
    endcase
  endfunction

  function automatic logic [1:0] bias_level(input logic [1:0] code);
    case (code)
      2'd0:    bias_level = 2'b11;
      2'd1:    bias_level = 2'b01;
      default: bias_level = 2'b00;
    endcase
  endfunction

  // SEQUENCE
  logic [1:0] current;
  logic       current_valid;  // the output path carries a rate
  logic [1:0] target;
  logic [3:0] timer;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_en        <= '0;
      sel           <= '0;
      seg_en        <= '0;
      obias         <= '0;
      step          <= '0;
      current       <= '0;
      current_valid <= 1'b0;
      target        <= '0;
      timer         <= '0;
    end else if (!power) begin
      tap_en        <= '0;
      sel           <= '0;
      seg_en        <= '0;
      obias         <= '0;
      step          <= '0;
      current_valid <= 1'b0;
    end else begin
      case (step)
        2'd0: begin
          if (!current_valid || rate != current) begin
            target <= rate;
            step   <= 2'd1;
            tap_en <= tap_en | one_hot(rate);
            timer  <= (rate == 2'd0 || rate == 2'd1) ? 4'(SETTLE_FAST - 1) : 4'(SETTLE_SLOW - 1);
            if (!current_valid || rate < current) begin
              seg_en <= segments(rate);
              obias  <= bias_level(rate);
            end
          end
        end

        2'd1: begin
          if (timer == 4'd0) begin
            step  <= 2'd2;
            sel   <= one_hot(target);
            timer <= 4'(SELECT_CYCLES - 1);
          end else begin
            timer <= timer - 1'b1;
          end
        end

        2'd2: begin
          if (timer == 4'd0) begin
            step   <= 2'd3;
            tap_en <= one_hot(target);
            seg_en <= segments(target);
            obias  <= bias_level(target);
          end else begin
            timer <= timer - 1'b1;
          end
        end

        default: begin
          step          <= 2'd0;
          current       <= target;
          current_valid <= 1'b1;
        end
      endcase
    end
  end

  assign busy = step != 2'd0;

endmodule
