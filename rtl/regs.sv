`timescale 1ns / 1ps

module regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  // Bits 7:6 of a write are reserved in every register, and bit 5 in all but trim.
  /* verilator lint_off UNUSEDSIGNAL */
  input  logic [7:0] reg_wdata,
  /* verilator lint_on UNUSEDSIGNAL */
  output logic [7:0] reg_rdata,
  input  logic       apply,
  input  logic       lock,
  input  logic       lor,
  input  logic       cal_fail,
  input  logic       clk_on,
  input  logic [3:0] found_band,
  input  logic [7:0] gain,
  input  logic [4:0] trim,
  input  logic       trim_clamp,
  output logic       enable,
  output logic       restart,
  output logic [1:0] nsel,
  output logic [3:0] band,
  output logic       override,
  output logic       differ,
  output logic       trim_override,
  output logic [4:0] trim_written
);

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_BAND   = 3'd1;
  localparam logic [2:0] ADDR_STATUS = 3'd2;
  localparam logic [2:0] ADDR_TRIM   = 3'd3;
  localparam logic [2:0] ADDR_GAIN   = 3'd4;

  // The band field resets to the slowest band, so that an override set before
  // any band write never runs the ring above the dividers' proven 1.4 GHz.
  localparam logic [3:0] SLOWEST = 4'd15;

  logic [1:0] shadow_nsel;
  logic [3:0] shadow_band;
  logic       shadow_override;
  logic       write_error;
  logic       ctrl_write;
  logic       refused;

  assign ctrl_write = reg_write && reg_addr == ADDR_CTRL;
  assign refused    = reg_wdata[2:1] == 2'd3;

  // shadow fields
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b0;
      restart         <= 1'b0;
      shadow_nsel     <= 2'd2;
      shadow_override <= 1'b0;
      shadow_band     <= SLOWEST;
      write_error     <= 1'b0;
      trim_override   <= 1'b0;
      trim_written    <= 5'd8;
    end else begin
      // A control write with nsel = 3 is refused whole: it sets write_error
      // and changes no field, nor restarts.
      restart <= ctrl_write && !refused && reg_wdata[4];
      if (ctrl_write) begin
        write_error <= refused;
        if (!refused) begin
          enable          <= reg_wdata[0];
          shadow_override <= reg_wdata[3];
          shadow_nsel     <= reg_wdata[2:1];
        end
      end
      if (reg_write && reg_addr == ADDR_BAND) begin
        shadow_band <= reg_wdata[3:0];
      end
      // the trim acts at once, since it moves the loop's gain and not its frequency
      if (reg_write && reg_addr == ADDR_TRIM) begin
        trim_written  <= reg_wdata[4:0];
        trim_override <= reg_wdata[5];
      end
    end
  end

  // applied fields
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      nsel     <= 2'd2;
      band     <= SLOWEST;
      override <= 1'b0;
    end else if (apply) begin
      nsel     <= shadow_nsel;
      band     <= shadow_band;
      override <= shadow_override;
    end
  end

  assign differ = shadow_nsel != nsel || shadow_band != band || shadow_override != override;

  // read port
  // The found band is read in bits 7:4 of the band register, because bit 4 of
  // status holds write_error.
  always_comb begin
    case (reg_addr)
      ADDR_CTRL:   reg_rdata = {4'b0000, shadow_override, shadow_nsel, enable};
      ADDR_BAND:   reg_rdata = {found_band, shadow_band};
      ADDR_STATUS: reg_rdata = {2'b00, trim_clamp, write_error, clk_on, cal_fail, lor, lock};
      ADDR_TRIM:   reg_rdata = {2'b00, trim_override, trim};
      ADDR_GAIN:   reg_rdata = gain;
      default:     reg_rdata = '0;
    endcase
  end

endmodule
