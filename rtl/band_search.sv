`timescale 1ns / 1ps

module band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [7:0] fb_count,
  output logic [3:0] trial,
  output logic [3:0] found,
  output logic       done,
  output logic       fail
);

  localparam logic [6:0] SETTLE_END = 7'd9;
  localparam logic [6:0] COUNT_END  = 7'd73;
  localparam logic [7:0] TARGET     = 8'd64;

  logic [6:0] timer;
  logic [1:0] bit_index;
  logic [3:0] code;
  logic       check_zero;
  logic [7:0] start_count;
  logic [7:0] edges;
  logic       reached;
  logic [3:0] code_next;

  assign edges     = fb_count - start_count;
  assign reached   = edges >= TARGET;
  assign code_next = reached ? trial : code;

  // successive approximation, band 0 fastest
  // A trial band that reaches the target count is kept, so the search ends on
  // the slowest band still at or above the target. If no trial is kept, band 0
  // itself is counted once more, because the four trials never measure it.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer       <= '0;
      bit_index   <= 2'd3;
      code        <= '0;
      check_zero  <= 1'b0;
      start_count <= '0;
      trial       <= 4'b1000;
      found       <= '0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else if (!enable) begin
      timer      <= '0;
      bit_index  <= 2'd3;
      code       <= '0;
      check_zero <= 1'b0;
      trial      <= 4'b1000;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (!done) begin
      timer <= timer + 7'd1;

      if (timer == SETTLE_END) begin
        start_count <= fb_count;
      end

      if (timer == COUNT_END) begin
        timer <= '0;
        if (check_zero) begin
          found <= '0;
          done  <= 1'b1;
          fail  <= !reached;
        end else if (bit_index != 2'd0) begin
          code      <= code_next;
          bit_index <= bit_index - 2'd1;
          trial     <= code_next | (4'b0001 << (bit_index - 2'd1));
        end else if (code_next == 4'd0) begin
          check_zero <= 1'b1;
          trial      <= 4'd0;
        end else begin
          code  <= code_next;
          found <= code_next;
          done  <= 1'b1;
        end
      end
    end
  end

endmodule
