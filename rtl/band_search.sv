`timescale 1ns / 1ps

module band_search (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       lost,
  input  logic [7:0] fb_count,
  output logic [3:0] trial,
  output logic [3:0] found,
  output logic       finished,
  output logic       done,
  output logic       fail
);

  localparam logic [6:0] SETTLE_END = 7'd9;
  localparam logic [6:0] COUNT_END  = 7'd73;
  localparam logic [6:0] DECIDE     = 7'd74;
  localparam logic [7:0] TARGET     = 8'd64;
  localparam logic [3:0] SLOWEST    = 4'd15;

  logic [6:0] timer;
  logic [1:0] bit_index;
  logic [3:0] code;
  logic       check_zero;
  logic [7:0] start_count;
  logic [7:0] edges;
  logic       reached;
  logic       kept;
  logic [3:0] code_next;

  assign edges     = fb_count - start_count;
  assign reached   = edges >= TARGET;
  assign code_next = kept ? trial : code;

  // successive approximation, band 0 fastest
  // A trial band that reaches the target count is kept, so the search ends on
  // the slowest band still at or above the target. If no trial is kept, band 0
  // itself is counted once more, because the four trials never measure it.
  //
  // A lost reference restarts the trial: fb edges go on while ref_clk stands,
  // so the count would read high. lost is the monitor's flag in this domain,
  // which rises two reference edges after the reference returns, and the count
  // read at the second of them already holds the fb edges of the stop. The
  // count is therefore judged at COUNT_END and taken one cycle later, at
  // DECIDE, only if lost has not risen by then.
  //
  // finished rises with the found band, and done one cycle later, so the band
  // pins carry the found band for a cycle before the sequencer releases hold.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      timer       <= '0;
      bit_index   <= 2'd3;
      code        <= '0;
      check_zero  <= 1'b0;
      start_count <= '0;
      kept        <= 1'b0;
      trial       <= 4'b1000;
      found       <= SLOWEST;
      finished    <= 1'b0;
      done        <= 1'b0;
      fail        <= 1'b0;
    end else if (!enable) begin
      timer      <= '0;
      bit_index  <= 2'd3;
      code       <= '0;
      check_zero <= 1'b0;
      kept       <= 1'b0;
      trial      <= 4'b1000;
      finished   <= 1'b0;
      done       <= 1'b0;
      fail       <= 1'b0;
    end else if (finished) begin
      done <= 1'b1;
    end else if (lost) begin
      timer <= '0;
      kept  <= 1'b0;
    end else begin
      timer <= timer + 7'd1;

      if (timer == SETTLE_END) begin
        start_count <= fb_count;
      end

      if (timer == COUNT_END) begin
        kept <= reached;
      end

      if (timer == DECIDE) begin
        timer <= '0;
        kept  <= 1'b0;
        if (check_zero) begin
          found    <= '0;
          finished <= 1'b1;
          fail     <= !kept;
        end else if (bit_index != 2'd0) begin
          code      <= code_next;
          bit_index <= bit_index - 2'd1;
          trial     <= code_next | (4'b0001 << (bit_index - 2'd1));
        end else if (code_next == 4'd0) begin
          check_zero <= 1'b1;
          trial      <= 4'd0;
        end else begin
          code     <= code_next;
          found    <= code_next;
          finished <= 1'b1;
        end
      end
    end
  end

endmodule
