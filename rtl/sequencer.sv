`timescale 1ns / 1ps

module sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       restart,
  input  logic       differ,
  input  logic       override,
  input  logic       lock,
  input  logic       lor,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic       cal_done,
  output logic       apply,
  output logic       searching,
  output logic       calibrating,
  output logic       tracking,
  output logic       pd,
  output logic       fast,
  output logic       preset,
  output logic       hold,
  output logic       clk_en,
  output logic       div_rst,
  output logic       cal_fail
);

  localparam logic [2:0] RESET   = 3'd0;
  localparam logic [2:0] BIAS    = 3'd1;
  localparam logic [2:0] PRESET  = 3'd2;
  localparam logic [2:0] SEARCH  = 3'd3;
  localparam logic [2:0] ACQUIRE = 3'd4;
  localparam logic [2:0] RUN     = 3'd5;
  localparam logic [2:0] FAIL    = 3'd6;
  localparam logic [2:0] CAL     = 3'd7;

  localparam logic [8:0] BIAS_END    = 9'd99;
  localparam logic [8:0] PRESET_END  = 9'd49;
  localparam logic [8:0] ACQUIRE_END = 9'd499;
  localparam logic [8:0] DIV_RST_END = 9'd3;

  logic [2:0] state;
  logic [2:0] state_next;
  logic [8:0] timer;
  logic       retried;
  logic       timed_out;
  logic       entering;

  assign timed_out = state == ACQUIRE && timer == ACQUIRE_END && !lock;

  // divider restart into acquire
  // Every edge into acquire holds the divider and the pump for one reference
  // cycle and releases both just after the next reference edge, so that fb
  // restarts at a known phase. The detector's UP, set by the reference while
  // fb is stopped, then pairs with the first fb edge as a lag, never as a lead.
  assign entering = state_next == ACQUIRE && state != ACQUIRE;

  always_comb begin
    state_next = state;
    case (state)
      RESET:   if (enable) state_next = BIAS;
      BIAS:    if (timer == BIAS_END) state_next = PRESET;
      PRESET:  if (timer == PRESET_END) state_next = override ? CAL : SEARCH;
      SEARCH:  if (search_done) state_next = search_fail ? FAIL : CAL;
      CAL:     if (cal_done) state_next = ACQUIRE;
      ACQUIRE: begin
        if (lock) state_next = RUN;
        else if (timed_out) state_next = retried ? FAIL : PRESET;
      end
      RUN: begin
        if (lor) state_next = ACQUIRE;
        else if (!lock) state_next = PRESET;
      end
      FAIL:    state_next = FAIL;
      default: state_next = RESET;
    endcase

    // new fields or a restart go back through preset
    if ((differ || restart) && (state == SEARCH || state == CAL || state == ACQUIRE || state == RUN || state == FAIL)) begin
      state_next = PRESET;
    end

    if (!enable) begin
      state_next = RESET;
    end
  end

  // state and timer
  // The acquire timer waits while the reference is lost, so acquisition
  // restarts from the held vctrl once the reference has returned.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= RESET;
      timer   <= '0;
      retried <= 1'b0;
    end else begin
      state <= state_next;
      if (state_next != state || (state == ACQUIRE && lor)) begin
        timer <= '0;
      end else begin
        timer <= timer + 9'd1;
      end

      if (state_next == RESET || state_next == BIAS || state_next == RUN || differ || restart) begin
        retried <= 1'b0;
      end else if (timed_out) begin
        retried <= 1'b1;
      end
    end
  end

  // registered pins
  // pd waits for clk_en to be low for one cycle, so clearing enable in run
  // closes the gate before the loop powers down. The filter is preset from
  // bias on, so that the ring, and with it fb_clk, which clocks the reference
  // monitor, runs near its preset frequency in every state after reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pd       <= 1'b1;
      fast     <= 1'b0;
      preset   <= 1'b0;
      hold     <= 1'b1;
      clk_en   <= 1'b0;
      div_rst  <= 1'b1;
      cal_fail <= 1'b0;
    end else begin
      pd       <= state_next == RESET && !clk_en;
      fast     <= state_next == BIAS || state_next == PRESET;
      preset   <= state_next == BIAS || state_next == PRESET || state_next == SEARCH || state_next == CAL;
      hold     <= !(state_next == ACQUIRE || state_next == RUN) || entering;
      clk_en   <= state_next == RUN && !differ;
      div_rst  <= state_next == RESET || (state_next == PRESET && (state != PRESET || timer < DIV_RST_END)) || entering;
      cal_fail <= state_next == FAIL;
    end
  end

  // Shadow fields reach the pins from the second preset cycle on, one
  // reference cycle after clk_en fell.
  assign apply       = state == PRESET;
  assign searching   = state == SEARCH;
  assign calibrating = state == CAL;
  assign tracking    = (state == ACQUIRE || state == RUN) && !lor;

endmodule
