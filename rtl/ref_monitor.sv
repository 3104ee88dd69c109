`timescale 1ns / 1ps

module ref_monitor (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb_clk,
  input  logic fb_rst_n,
  output logic lor,
  output logic lor_ref
);

  // Reference edges are counted in a 6-bit Gray code and the count is sampled
  // on fb_clk. A sample that differs from the one before shows that the
  // reference ran; five fb cycles without a change flag it lost. The samples
  // are compared as Gray codes, so no decoder lies in the fb_clk paths.
  //
  // Slowest fb: the sampled count aliases only when 64 or more reference edges
  // pass between two fb edges, so counting holds while fb runs above
  // 50 MHz / 62 = 0.81 MHz, one edge of slack each side for the synchroniser.
  // From bias on the filter is preset or the loop is closed, so the slowest
  // ring that the controller selects is band 15 at the preset voltage at ss:
  // 265 MHz in the fit at ss made by make fits, which divided by the largest
  // N of 16 is 16.6 MHz, 3.0 reference cycles a fb cycle, far inside the
  // count. The count also covers the ring while the I_fix filter and the
  // preset ramp up at the start of bias, down to a ring of 13 MHz.
  //
  // Fastest fb: the count moves once a reference cycle, so a running
  // reference shows at most ceil(fb / ref) - 1 quiet samples in a row, one
  // more when the synchroniser resolves late, and five quiet samples need fb
  // above four times the reference. The fastest trial of the search, band 0
  // at the preset voltage at ff and N = 12, runs fb at 2.9 times the
  // reference (1726 MHz in the fit at ff), band 0 with vctrl at the supply at
  // 3.6 times, and in acquire and run fb is near the reference. Each quiet
  // sample more would let the filter droop for one more fb cycle after a
  // stop, before the gate closes.

  localparam int WIDTH = 6;
  localparam logic [4:0] RETURN_SAMPLES = 5'd31;

  logic [WIDTH-1:0] ref_gray;
  logic [WIDTH-1:0] ref_binary;
  logic [WIDTH-1:0] ref_binary_next;
  logic [WIDTH-1:0] gray_first;
  logic [WIDTH-1:0] gray_second;
  logic [WIDTH-1:0] gray_seen;
  logic             moved;
  logic [1:0]       filled;
  logic [2:0]       quiet_cycles;
  logic [4:0]       returned_samples;
  logic             lor_launch;
  logic             lor_first;

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = code[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) begin
      value[i] = value[i + 1] ^ code[i];
    end
    return value;
  endfunction

  // count reference edges
  // The count moves on the falling edge of ref_clk, so in lock it changes
  // half a cycle away from the fb_clk rising edge that samples it, and one
  // bit moves at a time.
  assign ref_binary      = gray_to_binary(ref_gray);
  assign ref_binary_next = ref_binary + 1'b1;

  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_gray <= '0;
    end else begin
      ref_gray <= ref_binary_next ^ (ref_binary_next >> 1);
    end
  end

  // synchronise into the fb domain
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      gray_first  <= '0;
      gray_second <= '0;
      gray_seen   <= '0;
    end else begin
      gray_first  <= ref_gray;
      gray_second <= gray_first;
      gray_seen   <= gray_second;
    end
  end

  assign moved = gray_second != gray_seen;

  // flag after 5 quiet fb cycles, clear after 32 samples that saw the count move
  // Each such sample holds at least one returned reference edge, so the flag
  // clears after 32 returned edges or more. The first three fb cycles after
  // fb_rst_n releases fill the synchroniser and gray_seen, so they are never
  // counted as quiet.
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      filled           <= '0;
      quiet_cycles     <= '0;
      returned_samples <= '0;
      lor              <= 1'b0;
    end else if (filled != 2'd3) begin
      filled <= filled + 2'd1;
    end else if (moved) begin
      quiet_cycles <= '0;
      if (lor) begin
        returned_samples <= returned_samples + 5'd1;
        if (returned_samples == RETURN_SAMPLES) begin
          lor <= 1'b0;
        end
      end
    end else if (quiet_cycles == 3'd4) begin
      lor              <= 1'b1;
      returned_samples <= '0;
    end else begin
      quiet_cycles <= quiet_cycles + 3'd1;
    end
  end

  // launch on the falling edge of fb_clk, synchronise into the ref domain
  always_ff @(negedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      lor_launch <= 1'b0;
    end else begin
      lor_launch <= lor;
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      lor_first <= 1'b0;
      lor_ref   <= 1'b0;
    end else begin
      lor_first <= lor_launch;
      lor_ref   <= lor_first;
    end
  end

endmodule
