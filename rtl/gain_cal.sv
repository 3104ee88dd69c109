`timescale 1ns / 1ps

module gain_cal (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       lost,
  input  logic [1:0] nsel,
  input  logic [7:0] fb_count,
  output logic       level,
  output logic [7:0] gain,
  output logic [4:0] code,
  output logic       clamp,
  output logic       done
);

  // these match model/calibration.py
  localparam int         WINDOW_PER_N = 12;
  localparam logic [4:0] DEFAULT_CODE = 5'd8;
  localparam logic [4:0] LAST_CODE    = 5'd31;
  localparam logic [14:0] TARGET      = 15'd540;

  localparam logic [8:0] START_END  = 9'd3;
  localparam logic [8:0] SETTLE_END = 9'd23;
  localparam logic [8:0] RETURN_END = 9'd33;

  localparam logic [2:0] START      = 3'd0;
  localparam logic [2:0] COUNT_LOW  = 3'd1;
  localparam logic [2:0] SETTLE     = 3'd2;
  localparam logic [2:0] COUNT_HIGH = 3'd3;
  localparam logic [2:0] DECIDE     = 3'd4;

  logic [2:0]         phase;
  logic [8:0]         timer;
  logic [8:0]         window_end;
  logic [8:0]         start_end;
  logic               restarted;
  logic [7:0]         previous_count;
  logic [7:0]         step;
  logic signed [11:0] difference;
  logic [7:0]         saturated;
  logic [7:0]         measured;
  logic               no_gain;
  logic [4:0]         trial;
  logic [14:0]        product;
  logic               closer;
  logic               too_low;
  logic               too_high;

  // window of WINDOW_PER_N N reference cycles
  always_comb begin
    case (nsel)
      2'd0:    window_end = 9'(WINDOW_PER_N * 12 - 1);
      2'd1:    window_end = 9'(WINDOW_PER_N * 14 - 1);
      default: window_end = 9'(WINDOW_PER_N * 16 - 1);
    endcase
  end

  // After a restart the filter may stand at the second level, so the first
  // count waits a full settling time. Straight after the search the filter is
  // already at its preset and the wait only covers the count's synchroniser.
  assign start_end = restarted ? SETTLE_END : START_END;
  assign step      = fb_count - previous_count;
  assign saturated = difference <= 12'sd0 ? 8'd0 : difference > 12'sd255 ? 8'd255 : difference[7:0];

  // nearest code by repeated addition
  // The code rises while D times (8 + code + 1) lies nearer the target than
  // D times (8 + code).
  assign closer   = {product, 1'b0} + {8'd0, measured} < {TARGET, 1'b0};
  assign too_low  = no_gain || (trial == LAST_CODE && closer);
  assign too_high = trial == 5'd0 && {product, 1'b0} > {TARGET, 1'b0} + {8'd0, measured};

  // A lost reference starts the measurement again from the first level: fb
  // edges go on while ref_clk stands, so the step after a stop reads high.
  // lost rises at most a cycle after that step, and the code is taken only
  // once the filter has settled back, so no such step reaches the code.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase          <= START;
      timer          <= '0;
      restarted      <= 1'b0;
      previous_count <= '0;
      difference     <= '0;
      measured       <= '0;
      no_gain        <= 1'b0;
      trial          <= '0;
      product        <= '0;
      level          <= 1'b0;
      gain           <= '0;
      code           <= DEFAULT_CODE;
      clamp          <= 1'b0;
      done           <= 1'b0;
    end else begin
      previous_count <= fb_count;

      if (!enable) begin
        phase      <= START;
        timer      <= '0;
        restarted  <= 1'b0;
        difference <= '0;
        level      <= 1'b0;
        done       <= 1'b0;
      end else if (done) begin
        level <= 1'b0;
      end else if (lost) begin
        phase      <= START;
        timer      <= '0;
        restarted  <= 1'b1;
        difference <= '0;
        level      <= 1'b0;
      end else begin
        timer <= timer + 9'd1;

        case (phase)
          START: begin
            if (timer == start_end) begin
              phase <= COUNT_LOW;
              timer <= '0;
            end
          end
          COUNT_LOW: begin
            difference <= difference + $signed({4'd0, step});
            if (timer == window_end) begin
              phase <= SETTLE;
              timer <= '0;
              level <= 1'b1;
            end
          end
          SETTLE: begin
            if (timer == SETTLE_END) begin
              phase <= COUNT_HIGH;
              timer <= '0;
            end
          end
          COUNT_HIGH: begin
            difference <= difference - $signed({4'd0, step});
            if (timer == window_end) begin
              phase <= DECIDE;
              timer <= '0;
              level <= 1'b0;
            end
          end
          default: begin
            if (timer == '0) begin
              no_gain  <= difference <= 12'sd0;
              measured <= saturated;
              trial    <= '0;
              product  <= {4'd0, saturated, 3'd0};
            end else if (timer == RETURN_END) begin
              gain  <= measured;
              code  <= no_gain ? LAST_CODE : trial;
              clamp <= too_low || too_high;
              done  <= 1'b1;
            end else if (!no_gain && closer && trial != LAST_CODE) begin
              product <= product + 15'(measured);
              trial   <= trial + 5'd1;
            end
          end
        endcase
      end
    end
  end

endmodule
