`timescale 1ps/1ps

module gate_top (
  input  logic ref_clk,
  input  logic fb_clk,
  output logic pd,
  output logic fast,
  output logic preset,
  output logic hold,
  output logic band0,
  output logic band1,
  output logic band2,
  output logic band3,
  output logic nsel0,
  output logic nsel1,
  output logic div_rst,
  output logic clk_en,
  output logic lock,
  output logic lor
);
  logic       rst_n;
  logic       reg_write;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;
  logic [7:0] reg_rdata;
  logic [3:0] band;
  logic [1:0] nsel;
  logic [4:0] trim;
  logic       level;
  logic       cal_fail;
  logic       controller_hold;
  logic       reference_seen;

  logic [8 * 8 - 1:0] event_name;
  int                 start_band;
  int                 new_band;

  aurtx_ctrl controller (
    .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n),
    .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .pd(pd), .fast(fast), .preset(preset), .hold(controller_hold), .band(band), .nsel(nsel),
    .trim(trim), .level(level),
    .div_rst(div_rst), .clk_en(clk_en), .lock(lock), .lor(lor), .cal_fail(cal_fail)
  );

  assign {band3, band2, band1, band0} = band;
  assign {nsel1, nsel0} = nsel;

  // The pump is held until the first reference edge, because the run starts with
  // the detector in whatever state its operating point left.
  initial reference_seen = 1'b0;
  always @(posedge ref_clk) reference_seen <= 1'b1;
  assign hold = controller_hold || !reference_seen;

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    reg_write = 1'b1;
    reg_addr = address;
    reg_wdata = data;
    @(posedge ref_clk);
    @(negedge ref_clk);
    reg_write = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("event:%s", event_name)) $fatal(1, "no +event given");
    if (!$value$plusargs("band:%d", start_band)) $fatal(1, "no +band given");
    if (!$value$plusargs("new_band:%d", new_band)) new_band = start_band;
    if (event_name != "enable" && event_name != "disable" && event_name != "band" && event_name != "refstop")
      $fatal(1, "unknown event %s", event_name);
  end

  // reset, then the controller placed in run with lock set and the band in override
  // Each register is deposited 1 ps after the reset, so the next clock edge in
  // its own domain moves it on as the product logic does.
  initial begin
    reg_write = 1'b0;
    reg_addr = 3'd0;
    reg_wdata = 8'd0;
    rst_n = 1'b0;
    #1;
    rst_n = 1'b1;

    controller.ref_reset.stage = 1'b1;
    controller.ref_reset.rst_sync_n = 1'b1;
    controller.fb_reset.stage = 1'b1;
    controller.fb_reset.rst_sync_n = 1'b1;

    controller.registers.enable = 1'b1;
    controller.registers.shadow_override = 1'b1;
    controller.registers.override = 1'b1;
    controller.registers.shadow_band = start_band[3:0];
    controller.registers.band = start_band[3:0];
    controller.band = start_band[3:0];

    controller.control.state = controller.control.RUN;
    controller.control.pd = 1'b0;
    controller.control.fast = 1'b0;
    controller.control.preset = 1'b0;
    controller.control.hold = 1'b0;
    controller.control.div_rst = 1'b0;
    controller.control.clk_en = event_name != "enable";

    // fb counter and its synchroniser as a locked loop leaves them, one fb edge a reference cycle
    controller.fb_edges.gray = 8'b0000_0011;
    controller.fb_edges.sync_first = 8'b0000_0001;
    controller.fb_edges.sync_second = 8'b0000_0000;
    controller.detect.previous_count = 8'hff;
    controller.detect.lock = 1'b1;

    // reference monitor out of reset with its synchroniser filled, the Gray
    // count of reference edges one a reference cycle, and a change due at the
    // first fb edge: the code of 1 synchronised against that of 0 seen
    controller.monitor_reset.stage = 1'b1;
    controller.monitor_reset.rst_sync_n = 1'b1;
    controller.monitor.ref_gray = 6'b000010;
    controller.monitor.gray_first = 6'b000011;
    controller.monitor.gray_second = 6'b000001;
    controller.monitor.gray_seen = 6'b000000;
    controller.monitor.filled = 2'd3;
  end

  // each event's register write, on the port from the start and taken at the first reference edge
  initial begin
    #2;
    if (event_name == "disable") write_register(3'd0, 8'b0000_1100);
    if (event_name == "band") write_register(3'd1, new_band[7:0]);
  end
endmodule
