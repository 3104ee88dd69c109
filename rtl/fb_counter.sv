`timescale 1ns / 1ps

module fb_counter (
  input  logic       fb_clk,
  input  logic       fb_rst_n,
  input  logic       ref_clk,
  input  logic       ref_rst_n,
  output logic [7:0] count
);

  logic [7:0] gray;
  logic [7:0] gray_next;
  logic [7:0] binary;
  logic [7:0] sync_first;
  logic [7:0] sync_second;

  function automatic logic [7:0] gray_to_binary(input logic [7:0] code);
    logic [7:0] value;
    value[7] = code[7];
    for (int i = 6; i >= 0; i--) begin
      value[i] = value[i + 1] ^ code[i];
    end
    return value;
  endfunction

  // count in the fb domain
  // fb edges are counted in Gray code on the falling edge of fb_clk, so one
  // bit moves at a time and, in lock, half a cycle away from the ref_clk edge
  // that captures it. The ref domain uses only differences of the decoded
  // count, so the count may wrap.
  assign binary    = gray_to_binary(gray) + 8'd1;
  assign gray_next = binary ^ (binary >> 1);

  always_ff @(negedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      gray <= '0;
    end else begin
      gray <= gray_next;
    end
  end

  // synchronise into the ref domain
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      sync_first  <= '0;
      sync_second <= '0;
    end else begin
      sync_first  <= gray;
      sync_second <= sync_first;
    end
  end

  assign count = gray_to_binary(sync_second);

endmodule
