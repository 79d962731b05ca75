// ---------------------------------------------------------------------------
// sequencer_ref.sv  Behavioural sequencer model for sequencer_tb
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_ref (
  input  logic       clk,
  input  logic       pd,
  input  logic       exc,
  input  logic       cmp,
  output logic       ph1,
  output logic       irst,
  output logic       rst,
  output logic       dac_on,
  output logic       dac_dir,
  output logic       swap,
  output logic       chop,
  output logic       compare_enable,
  output logic [3:0] code,
  output logic       strobe,
  output logic       valid
);

  // ---------------------------------------------------------------------------
  // Excitation samples
  // ---------------------------------------------------------------------------
  // Sampling goes on in power-down, so the level seen before release is the
  // real one and release shows no edge.

  logic sampled, level, older_level;

  always @(posedge clk) begin
    sampled     <= exc;
    level       <= sampled;
    older_level <= level;
  end

  // ---------------------------------------------------------------------------
  // Frame state
  // ---------------------------------------------------------------------------

  int   clocks_awake;
  bit   locked;
  int   position;
  int   frame_number;
  bit   even_frame;
  logic level_after_slot;
  logic edge_found;
  logic hold_reset;
  logic reset_pulse;
  logic [3:0] decision;

  function automatic logic [3:0] signed_count(input logic [3:0] bits);
    int total;
    total = 0;
    for (int i = 0; i < 4; i++)
      total += bits[i] ? 1 : -1;
    return total[3:0];
  endfunction

  task automatic start_frame;
    locked           = 1'b1;
    position         = 0;
    frame_number     = 1;
    even_frame       = 1'b0;
    level_after_slot = !level;
  endtask

  // ---------------------------------------------------------------------------
  // Rising edges
  // ---------------------------------------------------------------------------
  // An excitation change counts only when both samples that show it were
  // taken after PD fell. The sample held from power-down may be stale if the
  // clock stopped there.

  always @(posedge clk or posedge pd)
    if (pd) begin
      clocks_awake     = 0;
      locked           = 1'b0;
      position         = 0;
      frame_number     = 0;
      even_frame       = 1'b0;
      level_after_slot = 1'b0;
      ph1             <= 1'b0;
      irst            <= 1'b1;
      hold_reset      <= 1'b0;
      reset_pulse     <= 1'b0;
      dac_on          <= 1'b0;
      code            <= 4'd0;
      strobe          <= 1'b0;
      valid           <= 1'b0;
    end else begin
      edge_found = (clocks_awake >= 3) && (level !== older_level);
      strobe      <= 1'b0;
      reset_pulse <= 1'b0;
      dac_on      <= 1'b0;

      // frame end, loss or realignment
      if (locked && position == 7) begin
        if (edge_found && level === level_after_slot) begin
          code             <= signed_count(decision);
          strobe           <= 1'b1;
          valid            <= (frame_number >= 4);
          frame_number      = (frame_number < 4) ? frame_number + 1 : 4;
          even_frame        = !even_frame;
          level_after_slot  = !level_after_slot;
          position          = 0;
        end else if (edge_found) begin
          start_frame();
          valid <= 1'b0;
        end else begin
          locked = 1'b0;
          valid <= 1'b0;
        end
      end else if (edge_found) begin
        start_frame();
        valid <= 1'b0;
      end else if (locked) begin
        position = position + 1;
      end

      // phase outputs
      clocks_awake = (clocks_awake < 8) ? clocks_awake + 1 : 8;
      ph1        <= locked && position < 4;
      irst       <= !(locked && frame_number >= 2);
      hold_reset <= (clocks_awake >= 2) && !locked;
    end

  // ---------------------------------------------------------------------------
  // Falling edges
  // ---------------------------------------------------------------------------
  // Outside an aligned frame chop follows the synchronized level on every
  // falling edge and is already right when a frame starts. In the first two
  // clocks after release that level may be older than the release. The model
  // predicts no chop there (x), while the bench still requires a known one.
  // The comparator enable is set half a clock ahead, so the rising edge at
  // which a misplaced excitation edge realigns the frame still clocks the
  // comparator.

  always @(negedge clk or posedge pd)
    if (pd) begin
      dac_dir        <= 1'b0;
      decision       <= 4'd0;
      chop           <= 1'b0;
      swap           <= 1'b0;
      compare_enable <= 1'b0;
    end else begin
      if (locked && position >= 4) begin
        dac_dir                <= cmp;
        decision[position - 4] <= cmp;
        dac_on                 <= (frame_number >= 2);
      end
      if (!locked || position == 7)
        chop <= (clocks_awake >= 2) ? level : 1'bx;
      if (locked && position == 4 && even_frame)
        swap <= !swap;
      compare_enable <= locked && position >= 3 && position <= 6;
      reset_pulse    <= locked && (position == 4 || (frame_number == 1 && position < 4));
    end

  assign rst = hold_reset || reset_pulse;

endmodule
