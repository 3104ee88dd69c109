`timescale 1ns / 1ps

module reset_tb;

  localparam int SEED_START = 20261222;

  logic       ref_clk = 1'b0;
  logic       fb_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       reg_write = 1'b0;
  logic [2:0] reg_addr = '0;
  logic [7:0] reg_wdata = '0;
  logic [7:0] reg_rdata;
  logic       pd;
  logic       fast;
  logic       preset;
  logic       hold;
  logic [3:0] band;
  logic [1:0] nsel;
  logic [4:0] trim;
  logic       level;
  logic       div_rst;
  logic       clk_en;
  logic       lock;
  logic       lor;
  logic       cal_fail;

  int seed = SEED_START;
  int unknowns = 0;
  int samples = 0;
  bit checking = 1'b0;
  logic [28:0] outputs;

  aurtx_ctrl dut (.*);

  // 50 MHz reference and a free-running fb clock near it
  always #10.0 ref_clk = ~ref_clk;
  always #10.7 fb_clk = ~fb_clk;

  // random register traffic, changed away from the ref_clk rising edge
  always @(negedge ref_clk) begin
    reg_write <= $random(seed);
    reg_addr  <= $random(seed);
    reg_wdata <= $random(seed);
  end

  assign outputs = {reg_rdata, pd, fast, preset, hold, band, nsel, trim, level, div_rst, clk_en, lock, lor, cal_fail};

  // count unknown output bits
  always #0.5 begin
    if (checking) begin
      samples++;
      for (int i = 0; i < $bits(outputs); i++) begin
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknowns++;
      end
    end
  end

  initial begin
    // power up with every flop unknown, then assert reset between clock edges
    #103.3;
    rst_n = 1'b0;
    #0.1;
    checking = 1'b1;
    #497.0;

    // release, and run both clocks through random writes
    rst_n = 1'b1;
    #40000.0;

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
