`timescale 1ns / 1ps

// Power and phase sequencer of the nahzero current-sense macro. A request (EN
// high) powers the analog blocks, lets the bias settle under a CMFB preset,
// auto-zeroes the amplifier, samples the shunt, amplifies and then holds the
// output for a bounded read window. EN is a level: whenever its synchronised
// copy is low the sequencer heads for OFF, through RELEASE once TRACK is up,
// so the ADC lets go of the output before the amplifier powers down.
module nz_seq #(
    parameter int SETTLE_CYCLES = 10,
    parameter int PRESET_CYCLES = 4,
    parameter int AZ_CYCLES = 4,
    parameter int AZ_REFRESH_CYCLES = 2,
    parameter int AMP_CYCLES = 12,
    parameter int HOLD_CYCLES = 20
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic pd,
    output logic az,
    output logic smp,
    output logic amp,
    output logic pre,
    output logic p1,
    output logic p2,
    output logic track,
    output logic ready
);

  typedef enum logic [2:0] {
    OFF,
    SETTLE,
    AUTOZERO,
    SAMPLE,
    AMPLIFY,
    HOLD,
    RELEASE,
    DONE
  } state_t;

  state_t state, state_next;
  logic [4:0] count, count_next;
  logic [1:0] phase, phase_next;
  logic refresh, refresh_next, preset_next;
  logic [1:0] reset_sync, en_sync;
  logic reset_n, requested;

  // Reset asserts at once and releases on the clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];
  assign requested = en_sync[1];

  // EN synchroniser
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) en_sync <= 2'b00;
    else en_sync <= {en_sync[0], en};

  // Next state
  always_comb begin
    state_next = state;
    case (state)
      OFF:      if (requested) state_next = SETTLE;
      SETTLE:
        if (!requested) state_next = OFF;
        else if (count == SETTLE_CYCLES - 1) state_next = AUTOZERO;
      AUTOZERO:
        if (!requested) state_next = OFF;
        else if (count == AZ_CYCLES - 1) state_next = SAMPLE;
      SAMPLE:
        if (requested) state_next = AMPLIFY;
        else state_next = OFF;
      AMPLIFY:
        if (!requested) state_next = RELEASE;
        else if (count == AMP_CYCLES - 1) state_next = HOLD;
      HOLD:     if (!requested || count == HOLD_CYCLES - 1) state_next = RELEASE;
      RELEASE:
        if (requested) state_next = DONE;
        else state_next = OFF;
      DONE:     if (!requested) state_next = OFF;
      default:  state_next = OFF;
    endcase
    count_next = (state_next == state) ? count + 5'd1 : 5'd0;

    preset_next = state_next == SETTLE && count_next < PRESET_CYCLES;
    refresh_next = (state_next == SETTLE && !preset_next)
        || (state_next == AUTOZERO && count_next < AZ_REFRESH_CYCLES)
        || state_next == AMPLIFY;
    phase_next = refresh ? phase + 2'd1 : 2'd0;
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      state <= OFF;
      count <= 5'd0;
      phase <= 2'd0;
      refresh <= 1'b0;
    end else begin
      state <= state_next;
      count <= count_next;
      phase <= phase_next;
      refresh <= refresh_next;
    end

  // Registered phase outputs
  // Every output comes straight from a flop, so the switch drivers never see a
  // decoding glitch.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      pd <= 1'b1;
      az <= 1'b0;
      amp <= 1'b0;
      pre <= 1'b0;
      p1 <= 1'b0;
      p2 <= 1'b0;
      track <= 1'b0;
      ready <= 1'b0;
    end else begin
      pd <= state_next == OFF || state_next == DONE;
      az <= state_next == SETTLE || state_next == AUTOZERO;
      amp <= state_next == AMPLIFY || state_next == HOLD || state_next == RELEASE;
      pre <= preset_next;
      p1 <= preset_next || (refresh_next && phase_next == 2'd0);
      p2 <= refresh_next && !preset_next && phase_next == 2'd2;
      track <= state_next == AMPLIFY || state_next == HOLD;
      ready <= state_next == HOLD;
    end

  // Input switches open half a clock after the sampling instant
  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) smp <= 1'b0;
    else smp <= state == SETTLE || state == AUTOZERO;

endmodule
