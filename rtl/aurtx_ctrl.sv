`timescale 1ns / 1ps

module aurtx_ctrl (
  input  logic       ref_clk,
  input  logic       fb_clk,
  input  logic       rst_n,
  input  logic       reg_write,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [7:0] reg_rdata,
  output logic       pd,
  output logic       fast,
  output logic       preset,
  output logic       hold,
  output logic [3:0] band,
  output logic [1:0] nsel,
  output logic [4:0] trim,
  output logic       level,
  output logic       div_rst,
  output logic       clk_en,
  output logic       lock,
  output logic       lor,
  output logic       cal_fail
);

  logic       ref_rst_n;
  logic       fb_rst_n;
  logic       monitor_rst_n;
  logic [7:0] fb_count;
  logic       lor_ref;
  logic       enable;
  logic       restart;
  logic       differ;
  logic [3:0] applied_band;
  logic       applied_override;
  logic       apply;
  logic       searching;
  logic       tracking;
  logic       sequencer_hold;
  logic       sequencer_clk_en;
  logic       search_finished;
  logic       search_done;
  logic       search_fail;
  logic [3:0] trial_band;
  logic [3:0] found_band;
  logic [3:0] band_next;
  logic       lock_ref;
  logic       calibrating;
  logic       cal_done;
  logic [7:0] gain;
  logic [4:0] cal_code;
  logic       trim_clamp;
  logic       trim_override;
  logic [4:0] trim_written;

  // reset release in each domain
  reset_sync ref_reset (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (ref_rst_n)
  );

  reset_sync fb_reset (
    .clk        (fb_clk),
    .rst_n      (rst_n),
    .rst_sync_n (fb_rst_n)
  );

  // domain crossings
  fb_counter fb_edges (
    .fb_clk    (fb_clk),
    .fb_rst_n  (fb_rst_n),
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .count     (fb_count)
  );

  // The monitor runs whenever the ring does. pd clears it at once, since the
  // ring and fb_clk stop with it, and it restarts through its own reset
  // synchroniser once fb_clk runs again.
  reset_sync monitor_reset (
    .clk        (fb_clk),
    .rst_n      (rst_n && !pd),
    .rst_sync_n (monitor_rst_n)
  );

  ref_monitor monitor (
    .ref_clk   (ref_clk),
    .ref_rst_n (ref_rst_n),
    .fb_clk    (fb_clk),
    .fb_rst_n  (monitor_rst_n),
    .lor       (lor),
    .lor_ref   (lor_ref)
  );

  // control
  regs registers (
    .clk        (ref_clk),
    .rst_n      (ref_rst_n),
    .reg_write  (reg_write),
    .reg_addr   (reg_addr),
    .reg_wdata  (reg_wdata),
    .reg_rdata  (reg_rdata),
    .apply      (apply),
    .lock       (lock_ref && !lor_ref),
    .lor        (lor_ref),
    .cal_fail   (cal_fail),
    .clk_on     (sequencer_clk_en && lock_ref && !lor_ref),
    .found_band (found_band),
    .gain       (gain),
    .trim       (trim),
    .trim_clamp (trim_clamp),
    .enable     (enable),
    .restart    (restart),
    .nsel       (nsel),
    .band       (applied_band),
    .override   (applied_override),
    .differ        (differ),
    .trim_override (trim_override),
    .trim_written  (trim_written)
  );

  sequencer control (
    .clk         (ref_clk),
    .rst_n       (ref_rst_n),
    .enable      (enable),
    .restart     (restart),
    .differ      (differ),
    .override    (applied_override),
    .lock        (lock_ref),
    .lor         (lor_ref),
    .search_done (search_done),
    .search_fail (search_fail),
    .cal_done    (cal_done),
    .apply       (apply),
    .searching   (searching),
    .calibrating (calibrating),
    .tracking    (tracking),
    .pd          (pd),
    .fast        (fast),
    .preset      (preset),
    .hold        (sequencer_hold),
    .clk_en      (sequencer_clk_en),
    .div_rst     (div_rst),
    .cal_fail    (cal_fail)
  );

  band_search search (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .enable   (searching),
    .lost     (lor_ref),
    .fb_count (fb_count),
    .trial    (trial_band),
    .found    (found_band),
    .finished (search_finished),
    .done     (search_done),
    .fail     (search_fail)
  );

  gain_cal calibration (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .enable   (calibrating),
    .lost     (lor_ref),
    .nsel     (nsel),
    .fb_count (fb_count),
    .level    (level),
    .gain     (gain),
    .code     (cal_code),
    .clamp    (trim_clamp),
    .done     (cal_done)
  );

  lock_detect detect (
    .clk      (ref_clk),
    .rst_n    (ref_rst_n),
    .enable   (tracking),
    .fb_count (fb_count),
    .lock     (lock_ref)
  );

  // band pins
  // Once the search has finished the pins carry the found band, a cycle before
  // done lets the sequencer release hold. Out of reset they carry the slowest
  // band, so the dividers never see the ring above their proven 1.4 GHz.
  always_comb begin
    if (searching && !search_finished) begin
      band_next = trial_band;
    end else if (applied_override) begin
      band_next = applied_band;
    end else begin
      band_next = found_band;
    end
  end

  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      band <= 4'd15;
    end else begin
      band <= band_next;
    end
  end

  // trim pins
  always_ff @(posedge ref_clk or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      trim <= 5'd8;
    end else begin
      trim <= trim_override ? trim_written : cal_code;
    end
  end

  // The gate closes on the edge that drops lock, one cycle ahead of the
  // sequencer. Loss of reference acts on the pins directly, since ref_clk has
  // stopped.
  assign clk_en = sequencer_clk_en && lock_ref && !lor;
  assign hold   = sequencer_hold || lor;
  assign lock   = lock_ref && !lor;

endmodule
