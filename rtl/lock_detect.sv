`timescale 1ns / 1ps

module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [7:0] fb_count,
  output logic       lock
);

  localparam logic [7:0] WINDOW_COUNT = 8'd32;

  logic [4:0]        window_cycle;
  logic [7:0]        window_start;
  logic [7:0]        window_edges;
  logic [1:0]        good_windows;
  logic [7:0]        previous_count;
  logic [7:0]        step;
  logic [2:0]        step_limited;
  logic signed [3:0] slip;
  logic signed [3:0] slip_next;
  logic              window_end;
  logic              window_exact;
  logic              window_off_two;
  logic              slipped;

  assign window_end     = window_cycle == 5'd31;
  assign window_edges   = fb_count - window_start;
  assign window_exact   = window_edges == WINDOW_COUNT;
  assign window_off_two = window_edges >= WINDOW_COUNT + 8'd2 || window_edges <= WINDOW_COUNT - 8'd2;

  // fb minus ref since lock
  // The step is limited to 7 so that a long gap in ref_clk cannot wrap the slip
  // back into range.
  assign step         = fb_count - previous_count;
  assign step_limited = step > 8'd7 ? 3'd7 : step[2:0];
  assign slip_next    = slip + $signed({1'b0, step_limited}) - 4'sd1;
  assign slipped      = slip_next >= 4'sd2 || slip_next <= -4'sd2;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_cycle   <= '0;
      window_start   <= '0;
      good_windows   <= '0;
      previous_count <= '0;
      slip           <= '0;
      lock           <= 1'b0;
    end else begin
      previous_count <= fb_count;

      if (!enable) begin
        window_cycle <= '0;
        window_start <= fb_count;
        good_windows <= '0;
        slip         <= '0;
        lock         <= 1'b0;
      end else begin
        window_cycle <= window_cycle + 5'd1;
        if (lock) begin
          slip <= slip_next;
        end

        if (window_end) begin
          window_start <= fb_count;
        end

        // four exact windows to lock
        if (!lock && window_end) begin
          if (!window_exact) begin
            good_windows <= '0;
          end else if (good_windows == 2'd3) begin
            good_windows <= '0;
            slip         <= '0;
            lock         <= 1'b1;
          end else begin
            good_windows <= good_windows + 2'd1;
          end
        end

        // window off by two or a cumulative slip of two
        if (lock && (slipped || (window_end && window_off_two))) begin
          slip <= '0;
          lock <= 1'b0;
        end
      end
    end
  end

endmodule
