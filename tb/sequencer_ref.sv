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
  output logic       dith_on_a,
  output logic [2:0] dith_a,
  output logic       dith_on_b,
  output logic [2:0] dith_b,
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

  // dither sequence
  localparam logic [15:0] SEED = 16'hACE1;

  logic [15:0] dither_state;

  function automatic logic [15:0] next_state(input logic [15:0] state);
    return {state[0] ^ state[2] ^ state[3] ^ state[5], state[15:1]};
  endfunction

  function automatic logic [2:0] level_bits(input logic [15:0] state);
    return {state[10], state[5], state[0]};
  endfunction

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
      dith_on_a       <= 1'b0;
      dith_on_b       <= 1'b0;
      code            <= 4'd0;
      strobe          <= 1'b0;
      valid           <= 1'b0;
    end else begin
      edge_found = (clocks_awake >= 3) && (level !== older_level);
      strobe      <= 1'b0;
      reset_pulse <= 1'b0;
      dac_on      <= 1'b0;
      dith_on_a   <= 1'b0;
      dith_on_b   <= 1'b0;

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
      dither_state    = SEED;
      dith_a         <= 3'd0;
      dith_b         <= 3'd0;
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

      // dither legs, A for D1 and D3, B for D2
      if (irst)
        dither_state = SEED;
      else if (locked && position >= 4) begin
        case (position)
          4: dith_a <= level_bits(dither_state);
          5: begin
            dith_a <= ~dith_a;
            dith_b <= level_bits(dither_state);
          end
          6: begin
            dith_a <= level_bits(dither_state);
            dith_b <= ~dith_b;
          end
          7: dith_a <= ~dith_a;
        endcase
        dith_on_a    <= 1'b1;
        dith_on_b    <= (position == 5 || position == 6);
        dither_state  = next_state(dither_state);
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
