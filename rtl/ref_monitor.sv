`timescale 1ns / 1ps

module ref_monitor (
  input  logic ref_clk,
  input  logic ref_rst_n,
  input  logic fb_clk,
  input  logic fb_rst_n,
  input  logic arm,
  output logic lor,
  output logic lor_ref
);

  logic       ref_toggle;
  logic       arm_launch;
  logic       arm_first;
  logic       armed;
  logic       toggle_first;
  logic       toggle_second;
  logic       toggle_seen;
  logic       toggle_changed;
  logic [1:0] quiet_cycles;
  logic [4:0] returned_edges;
  logic       lor_launch;
  logic       lor_first;

  // reference edge marker
  // The toggle and the arm flag move on the falling edge of ref_clk, so in
  // lock they change half a cycle away from the fb_clk rising edge that
  // samples them.
  always_ff @(negedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_toggle <= 1'b0;
      arm_launch <= 1'b0;
    end else begin
      ref_toggle <= ~ref_toggle;
      arm_launch <= arm;
    end
  end

  // synchronise into the fb domain
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      toggle_first  <= 1'b0;
      toggle_second <= 1'b0;
      toggle_seen   <= 1'b0;
      arm_first     <= 1'b0;
      armed         <= 1'b0;
    end else begin
      toggle_first  <= ref_toggle;
      toggle_second <= toggle_first;
      toggle_seen   <= toggle_second;
      arm_first     <= arm_launch;
      armed         <= arm_first;
    end
  end

  assign toggle_changed = toggle_second ^ toggle_seen;

  // flag after 4 quiet fb cycles, clear after 32 reference edges
  // The monitor is armed only while the loop is closed. Outside acquire and
  // run the ring may run below 0.57 of the reference, where the sampled toggle
  // aliases and can stand still for 4 fb cycles with the reference present.
  always_ff @(posedge fb_clk or negedge fb_rst_n) begin
    if (!fb_rst_n) begin
      quiet_cycles   <= '0;
      returned_edges <= '0;
      lor            <= 1'b0;
    end else if (!armed) begin
      quiet_cycles   <= '0;
      returned_edges <= '0;
      lor            <= 1'b0;
    end else if (toggle_changed) begin
      quiet_cycles <= '0;
      if (lor) begin
        returned_edges <= returned_edges + 5'd1;
        if (returned_edges == 5'd31) begin
          lor <= 1'b0;
        end
      end
    end else begin
      quiet_cycles <= quiet_cycles + 2'd1;
      if (quiet_cycles == 2'd3) begin
        lor            <= 1'b1;
        returned_edges <= '0;
      end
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
