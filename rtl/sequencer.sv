// ---------------------------------------------------------------------------
// sequencer.sv  Arete-Ramp conversion sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer (
  input  logic       clk,
  input  logic       pd,
  input  logic       exc,
  input  logic       cmp,
  output logic       rst,
  output logic       swap,
  output logic       chop,
  output logic       ph1,
  output logic       dac_on,
  output logic       dac_dir,
  output logic       dith_on_a,
  output logic [2:0] dith_a,
  output logic       dith_on_b,
  output logic [2:0] dith_b,
  output logic       irst,
  output logic       cmp_clk,
  output logic [3:0] code,
  output logic       strobe,
  output logic       valid
);

  localparam logic [2:0] LAST_CLOCK  = 3'd7;
  localparam logic [2:0] FIRST_VALID = 3'd4;

  // PD release synchronizer
  logic [1:0] run_sync;
  logic       run;
  logic       flushed;

  always_ff @(posedge clk or posedge pd)
    if (pd) run_sync <= 2'b00;
    else    run_sync <= {run_sync[0], 1'b1};

  assign run = run_sync[1];

  // The EXC pipeline is not reset, so the edge history follows EXC while PD
  // is high. flushed masks the detector for one clock after release in case
  // the clock was stopped during power-down.
  always_ff @(posedge clk or posedge pd)
    if (pd) flushed <= 1'b0;
    else    flushed <= run;

  // Excitation synchronizer and edge history
  logic exc_meta, exc_sync, exc_history, edge_seen;

  always_ff @(posedge clk) begin
    exc_meta    <= exc;
    exc_sync    <= exc_meta;
    exc_history <= exc_sync;
  end

  assign edge_seen = flushed && (exc_sync != exc_history);

  // Frame alignment
  logic       aligned;
  logic [2:0] count;
  logic [2:0] frame;
  logic       frame_odd;
  logic       edge_expected, realign, missing;

  // Every edge seen is the opposite of the history, so after a dropped
  // toggle the next edge cannot have the wrong polarity without a missing
  // edge first, and a missing edge drops the alignment.
  assign edge_expected = aligned && (count == LAST_CLOCK);
  assign realign       = edge_seen && (!aligned || count != LAST_CLOCK);
  assign missing       = edge_expected && !edge_seen;

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      aligned   <= 1'b0;
      count     <= 3'd0;
      frame     <= 3'd0;
      frame_odd <= 1'b0;
    end else if (realign) begin
      aligned   <= 1'b1;
      count     <= 3'd0;
      frame     <= 3'd1;
      frame_odd <= 1'b0;
    end else if (missing) begin
      aligned   <= 1'b0;
      count     <= 3'd0;
      frame     <= 3'd0;
    end else if (aligned) begin
      count <= count + 3'd1;
      if (count == LAST_CLOCK) begin
        frame_odd <= !frame_odd;
        if (frame < FIRST_VALID) frame <= frame + 3'd1;
      end
    end

  // Phase I and integrator reset
  logic first_frame;
  logic phase_two;

  assign first_frame = (frame == 3'd1);
  assign phase_two   = aligned && count[2];

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      ph1  <= 1'b0;
      irst <= 1'b1;
    end else begin
      ph1  <= realign || (aligned && !missing && (count == LAST_CLOCK || count < 3'd3));
      irst <= !((aligned && !realign && !missing) && !(first_frame && count != LAST_CLOCK));
    end

  // Half-clock pulses
  // Each pulse is the XOR of a flop toggled on the falling edge and its copy
  // taken on the next rising edge, so it lasts exactly the CLK low time.
  // The first frame has no DAC pulse, because its decisions are taken on an
  // integrator held in reset and the last pulse would end as irst falls.
  // Dither set A pulses in every phase II slot of a frame with irst low, and
  // set B in the middle two.
  logic dac_toggle, dac_copy, rst_toggle, rst_copy;
  logic dither_a_toggle, dither_a_copy, dither_b_toggle, dither_b_copy;
  logic rst_pulse;
  logic dither_slot;

  assign dither_slot = phase_two && !irst;

  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      dac_toggle      <= 1'b0;
      rst_toggle      <= 1'b0;
      dither_a_toggle <= 1'b0;
      dither_b_toggle <= 1'b0;
    end else begin
      if (phase_two && !first_frame) dac_toggle <= !dac_toggle;
      if (aligned && (count == 3'd4 || (first_frame && !count[2]))) rst_toggle <= !rst_toggle;
      if (dither_slot) dither_a_toggle <= !dither_a_toggle;
      if (dither_slot && count[1] != count[0]) dither_b_toggle <= !dither_b_toggle;
    end

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      dac_copy      <= 1'b0;
      rst_copy      <= 1'b0;
      dither_a_copy <= 1'b0;
      dither_b_copy <= 1'b0;
    end else begin
      dac_copy      <= dac_toggle;
      rst_copy      <= rst_toggle;
      dither_a_copy <= dither_a_toggle;
      dither_b_copy <= dither_b_toggle;
    end

  assign dac_on    = dac_toggle ^ dac_copy;
  assign rst_pulse = rst_toggle ^ rst_copy;
  assign dith_on_a = dither_a_toggle ^ dither_a_copy;
  assign dith_on_b = dither_b_toggle ^ dither_b_copy;

  // The preamplifier is held in reset from PD release until the frame is
  // aligned, and its CMFB is refreshed on every clock of the first frame up
  // to the edge. rst stays low in power-down, so that no reset switch
  // conducts while the analog blocks hold their nodes at the rails.
  assign rst = rst_pulse || (run && !aligned);

  // Decisions, chop and swap
  // The EXC pipeline is not reset and may hold x after a power-up with CLK
  // stopped, so chop waits for the synchronized PD release.
  logic [3:0] decisions;

  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      dac_dir   <= 1'b0;
      decisions <= 4'd0;
      chop      <= 1'b0;
      swap      <= 1'b0;
    end else begin
      if (phase_two) begin
        dac_dir   <= cmp;
        decisions <= {decisions[2:0], cmp};
      end
      if (run && (!aligned || count == LAST_CLOCK)) chop <= exc_sync;
      if (aligned && count == 3'd4 && frame_odd) swap <= !swap;
    end

  // Threshold dither
  // Set A carries the levels of D1 and D3 and set B that of D2. Each level is
  // injected in the slot before its decision and removed with inverted bits
  // in the next slot. The LFSR is held at its seed while irst is high, so the
  // model can run the same sequence from the first counted frame.
  localparam logic [15:0] DITHER_SEED = 16'hACE1;

  logic [15:0] lfsr;
  logic [2:0]  level;

  assign level = {lfsr[10], lfsr[5], lfsr[0]};

  always_ff @(negedge clk or posedge pd)
    if (pd)               lfsr <= DITHER_SEED;
    else if (irst)        lfsr <= DITHER_SEED;
    else if (dither_slot) lfsr <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};

  // Leg signs
  always_ff @(negedge clk or posedge pd)
    if (pd) begin
      dith_a <= 3'd0;
      dith_b <= 3'd0;
    end else if (dither_slot) begin
      case (count)
        3'd4: dith_a <= level;
        3'd5: begin
          dith_a <= ~dith_a;
          dith_b <= level;
        end
        3'd6: begin
          dith_a <= level;
          dith_b <= ~dith_b;
        end
        3'd7: dith_a <= ~dith_a;
        default: ;
      endcase
    end

  // Comparator clock
  // Only the rising edges 4 to 7 of a frame clock the comparator. The
  // enable changes while CLK is low, so the gated clock has no glitch.
  // Synthesis uses the kit's latch-based clock gate, because OpenSTA gives
  // a plain AND gate that drives only a port no gating check. The gate's
  // Liberty view times the enable.
  logic compare_enable;

  always_ff @(negedge clk or posedge pd)
    if (pd) compare_enable <= 1'b0;
    else    compare_enable <= aligned && (count == 3'd3 || (count[2] && count != LAST_CLOCK));

`ifdef SYNTHESIS
  sg13g2_lgcp_1 compare_gate (.CLK(clk), .GATE(compare_enable), .GCLK(cmp_clk));
`else
  assign cmp_clk = clk && compare_enable;
`endif

  // Code, strobe and valid
  logic [2:0] ones;

  assign ones = {2'b00, decisions[0]} + {2'b00, decisions[1]}
              + {2'b00, decisions[2]} + {2'b00, decisions[3]};

  always_ff @(posedge clk or posedge pd)
    if (pd) begin
      code   <= 4'd0;
      strobe <= 1'b0;
      valid  <= 1'b0;
    end else begin
      strobe <= 1'b0;
      if (realign || missing) begin
        valid <= 1'b0;
      end else if (edge_expected) begin
        code   <= {ones, 1'b0} - 4'd4;
        strobe <= 1'b1;
        valid  <= (frame == FIRST_VALID);
      end
    end

endmodule
