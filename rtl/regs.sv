`timescale 1ns / 1ps

module regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [1:0] reg_addr,
  // Bits 7:5 of a write are reserved in every register.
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
  output logic       enable,
  output logic       restart,
  output logic [1:0] nsel,
  output logic [3:0] band,
  output logic       override,
  output logic       differ
);

  localparam logic [1:0] ADDR_CTRL   = 2'd0;
  localparam logic [1:0] ADDR_BAND   = 2'd1;
  localparam logic [1:0] ADDR_STATUS = 2'd2;

  logic [1:0] shadow_nsel;
  logic [3:0] shadow_band;
  logic       shadow_override;
  logic       write_error;
  logic       ctrl_write;

  assign ctrl_write = reg_write && reg_addr == ADDR_CTRL;

  // shadow fields
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable          <= 1'b0;
      restart         <= 1'b0;
      shadow_nsel     <= 2'd2;
      shadow_override <= 1'b0;
      shadow_band     <= '0;
      write_error     <= 1'b0;
    end else begin
      restart <= ctrl_write && reg_wdata[4];
      if (ctrl_write) begin
        enable          <= reg_wdata[0];
        shadow_override <= reg_wdata[3];
        if (reg_wdata[2:1] == 2'd3) begin
          write_error <= 1'b1;
        end else begin
          shadow_nsel <= reg_wdata[2:1];
          write_error <= 1'b0;
        end
      end
      if (reg_write && reg_addr == ADDR_BAND) begin
        shadow_band <= reg_wdata[3:0];
      end
    end
  end

  // applied fields
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      nsel     <= 2'd2;
      band     <= '0;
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
      ADDR_STATUS: reg_rdata = {3'b000, write_error, clk_on, cal_fail, lor, lock};
      default:     reg_rdata = '0;
    endcase
  end

endmodule
