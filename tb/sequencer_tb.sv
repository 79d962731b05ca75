// ---------------------------------------------------------------------------
// sequencer_tb.sv  Self-checking sequencer testbench
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real PERIOD     = 781.25;
  localparam real HALF       = PERIOD / 2.0;
  localparam real QUARTER    = PERIOD / 4.0;
  localparam int  WAKE_LIMIT = 45;
  localparam real TOLERANCE  = 0.001;
  localparam int  OUTPUTS    = 22;
  localparam int  LEVELS     = 32;

  localparam logic [15:0] DITHER_SEED = 16'hACE1;

  typedef enum {NORMAL, DROP, EARLY, LATE, WRONG_POLARITY} action_t;
  typedef enum {RANDOM, ONES, ZEROS, ALTERNATE, THREE_HIGH, THREE_LOW} pattern_t;

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  logic clk               = 1'b0;
  logic pd                = 1'b0;
  logic exc               = 1'b0;
  logic cmp               = 1'b0;
  logic clock_hold        = 1'b0;
  logic cold_pd           = 1'b0;
  logic cold_clock_enable = 1'b0;
  wire  cold_clk          = clk && cold_clock_enable;

  real  last_clock_edge   = 0.0;
  real  last_pd_edge      = 0.0;
  real  last_cold_pd_edge = 0.0;
  int   excitation_seed   = 11;
  int   decision_seed     = 23;

  // ---------------------------------------------------------------------------
  // Sequencers and models
  // ---------------------------------------------------------------------------
  // The running pair sees CLK from time zero. The cold pair gets no CLK until
  // its PD falls, so its excitation samples start unknown.

  logic              ph1, irst, rst, dac_on, dac_dir, swap, chop, cmp_clk, strobe, valid;
  logic              dith_on_a, dith_on_b;
  logic [2:0]        dith_a, dith_b;
  logic [3:0]        code;
  wire [OUTPUTS-1:0] running_design, running_model, cold_design, cold_model;
  wire               running_enable, cold_enable;

  sequencer running (
    .clk, .pd, .exc, .cmp, .rst, .swap, .chop, .ph1, .dac_on, .dac_dir,
    .dith_on_a, .dith_a, .dith_on_b, .dith_b, .irst, .cmp_clk, .code, .strobe, .valid
  );

  assign running_design = {dith_on_b, dith_b, dith_on_a, dith_a,
                           ph1, irst, rst, dac_on, dac_dir, swap, chop, cmp_clk, code, strobe, valid};

  sequencer_ref running_ref (
    .clk, .pd, .exc, .cmp,
    .ph1     (running_model[13]), .irst    (running_model[12]), .rst  (running_model[11]),
    .dac_on  (running_model[10]), .dac_dir (running_model[9]),  .swap (running_model[8]),
    .chop    (running_model[7]),  .compare_enable (running_enable),
    .code    (running_model[5:2]), .strobe (running_model[1]),  .valid (running_model[0]),
    .dith_a  (running_model[16:14]), .dith_on_a (running_model[17]),
    .dith_b  (running_model[20:18]), .dith_on_b (running_model[21])
  );

  assign running_model[6] = clk && running_enable;

  sequencer cold (
    .clk (cold_clk), .pd (cold_pd), .exc, .cmp,
    .ph1     (cold_design[13]), .irst    (cold_design[12]), .rst  (cold_design[11]),
    .dac_on  (cold_design[10]), .dac_dir (cold_design[9]),  .swap (cold_design[8]),
    .chop    (cold_design[7]),  .cmp_clk (cold_design[6]),
    .code    (cold_design[5:2]), .strobe (cold_design[1]),  .valid (cold_design[0]),
    .dith_a  (cold_design[16:14]), .dith_on_a (cold_design[17]),
    .dith_b  (cold_design[20:18]), .dith_on_b (cold_design[21])
  );

  sequencer_ref cold_ref (
    .clk (cold_clk), .pd (cold_pd), .exc, .cmp,
    .ph1     (cold_model[13]), .irst    (cold_model[12]), .rst  (cold_model[11]),
    .dac_on  (cold_model[10]), .dac_dir (cold_model[9]),  .swap (cold_model[8]),
    .chop    (cold_model[7]),  .compare_enable (cold_enable),
    .code    (cold_model[5:2]), .strobe (cold_model[1]),  .valid (cold_model[0]),
    .dith_a  (cold_model[16:14]), .dith_on_a (cold_model[17]),
    .dith_b  (cold_model[20:18]), .dith_on_b (cold_model[21])
  );

  assign cold_model[6] = cold_clk && cold_enable;

  // ---------------------------------------------------------------------------
  // Reporting
  // ---------------------------------------------------------------------------

  int failures        = 0;
  int unknown_outputs = 0;

  task automatic fail(input string check, input string detail);
    failures++;
    $display("FAIL %s at %0.3f ns: %s", check, $realtime, detail);
  endtask

  function automatic string output_name(input int index);
    case (index)
      21:         return "dith_on_b";
      18, 19, 20: return $sformatf("dith_b[%0d]", index - 18);
      17:         return "dith_on_a";
      14, 15, 16: return $sformatf("dith_a[%0d]", index - 14);
      13:         return "ph1";
      12:         return "irst";
      11:         return "rst";
      10:         return "dac_on";
      9:          return "dac_dir";
      8:          return "swap";
      7:          return "chop";
      6:          return "cmp_clk";
      1:          return "strobe";
      0:          return "valid";
      default:    return $sformatf("code[%0d]", index - 2);
    endcase
  endfunction

  function automatic bit near(input real value, input real target);
    return (value > target - TOLERANCE) && (value < target + TOLERANCE);
  endfunction

  // ---------------------------------------------------------------------------
  // Clock
  // ---------------------------------------------------------------------------
  // Rising edges stay on the grid of (k + 0.5) PERIOD across a hold, so that
  // EXC keeps its place within the clock period after a stopped clock.

  initial begin : clock
    int   tick;
    logic level;
    tick = 0;
    forever begin
      #(HALF);
      tick++;
      level = !clock_hold && (tick % 2 == 1);
      if (level !== clk) begin
        last_clock_edge = $realtime;
        clk = level;
      end
    end
  end

  function automatic real next_rising_edge(input real after);
    int index;
    index = $rtoi(after / PERIOD - 0.5) + 1;
    return (index + 0.5) * PERIOD;
  endfunction

  // ---------------------------------------------------------------------------
  // Excitation
  // ---------------------------------------------------------------------------
  // Edges fall at 5.5 +- 0.24 clocks of the frame grid, drawn per edge, so
  // EXC is never in step with CLK. A disturbance is applied at action_slot.

  action_t action         = NORMAL;
  int      action_slot    = -1;
  int      exc_slot       = 0;
  int      exc_shift      = 0;
  real     exc_edges[0:8191];
  int      exc_edge_count = 0;
  real     disturbance_start;
  real     disturbance_edge;
  event    disturbance_done;

  function automatic real jitter;
    int draw;
    draw = $unsigned($random(excitation_seed)) % 481;
    if (draw == 240) draw = 241;
    return (draw - 240) / 1000.0;
  endfunction

  task automatic toggle_exc;
    exc = !exc;
    exc_edges[exc_edge_count] = $realtime;
    exc_edge_count++;
  endtask

  function automatic real latest_exc_edge(input real moment);
    for (int i = exc_edge_count - 1; i >= 0; i--)
      if (exc_edges[i] < moment) return exc_edges[i];
    return -1.0e9;
  endfunction

  initial begin : excitation
    real slot_time;
    bit  acting;
    bit  realign_pending;
    realign_pending = 1'b0;
    forever begin
      acting = (exc_slot == action_slot);
      if (acting && action == EARLY) exc_shift = exc_shift - 3;
      if (acting && action == LATE)  exc_shift = exc_shift + 3;
      slot_time = HALF + (8.0 * exc_slot + 5.5 + exc_shift + jitter()) * PERIOD;

      // extra toggle, so that the slot edge has the wrong polarity
      if (acting && action == WRONG_POLARITY) begin
        #(slot_time - 4.0 * PERIOD - $realtime);
        disturbance_start = $realtime;
        toggle_exc();
      end

      #(slot_time - $realtime);
      if (acting && action == DROP) begin
        disturbance_start = $realtime;
        realign_pending   = 1'b1;
      end else begin
        toggle_exc();
        if (acting || realign_pending) begin
          if (acting && action == EARLY) disturbance_start = $realtime;
          if (acting && action == LATE)  disturbance_start = $realtime - 3.0 * PERIOD;
          disturbance_edge = $realtime;
          realign_pending  = 1'b0;
          -> disturbance_done;
        end
      end
      exc_slot++;
    end
  end

  // ---------------------------------------------------------------------------
  // Comparator
  // ---------------------------------------------------------------------------
  // The decision appears 150 ns after each comparator clock, as from the
  // strobe buffer and the latch, and is held until the next one.

  pattern_t pattern        = RANDOM;
  int       decision_index = 0;
  int       frame_sum      = 0;

  always @(posedge ph1) decision_index = 0;

  always @(posedge cmp_clk) begin : comparator
    logic decision;
    case (pattern)
      ONES:       decision = 1'b1;
      ZEROS:      decision = 1'b0;
      ALTERNATE:  decision = !cmp;
      THREE_HIGH: decision = (decision_index < 3);
      THREE_LOW:  decision = (decision_index >= 3);
      default:    decision = $random(decision_seed) & 1;
    endcase
    decision_index++;
    frame_sum = frame_sum + (decision ? 1 : -1);
    #150 cmp = decision;
  end

  // ---------------------------------------------------------------------------
  // Model comparison and unknown outputs
  // ---------------------------------------------------------------------------
  // Both halves of every clock are sampled a quarter period after the edge.
  // A model bit that is unknown makes no prediction.

  task automatic compare(input string name, input logic [OUTPUTS-1:0] observed,
                         input logic [OUTPUTS-1:0] predicted);
    for (int i = 0; i < OUTPUTS; i++) begin
      if (observed[i] === 1'bx || observed[i] === 1'bz) begin
        unknown_outputs++;
        $display("UNKNOWN %s.%s at %0.3f ns: %b", name, output_name(i), $realtime, observed[i]);
      end else if (predicted[i] !== 1'bx && observed[i] !== predicted[i])
        fail({"compare.", name, ".", output_name(i)},
             $sformatf("design %b, model %b", observed[i], predicted[i]));
    end
  endtask

  always @(clk) begin
    #(QUARTER);
    compare("running", running_design, running_model);
    compare("cold_start", cold_design, cold_model);
  end

  // every output moves on a CLK or PD edge only
  always @(running_design)
    if ($realtime != last_clock_edge && $realtime != last_pd_edge)
      fail("edge_timing.running", $sformatf("outputs moved to %b between edges", running_design));

  always @(cold_design)
    if ($realtime != last_clock_edge && $realtime != last_cold_pd_edge)
      fail("edge_timing.cold_start", $sformatf("outputs moved to %b between edges", cold_design));

  // ---------------------------------------------------------------------------
  // Frame checks
  // ---------------------------------------------------------------------------
  // A frame counts as steady when VALID was high at the strobe before it and
  // has stayed high since.

  real valid_rise_time  = -1.0;
  real valid_fall_time  = -1.0;
  real strobe_rise_time = -1.0;
  real frame_start      = -1.0;
  real dac_on_rise      = -1.0;
  real rst_rise         = -1.0;
  bit  phase_check      = 1'b1;

  always @(posedge valid)  valid_rise_time  = $realtime;
  always @(negedge valid)  valid_fall_time  = $realtime;
  always @(posedge strobe) strobe_rise_time = $realtime;

  always @(posedge ph1) begin
    real lag;
    frame_start = $realtime;
    lag = ($realtime - latest_exc_edge($realtime)) / PERIOD;
    if (phase_check && (lag <= 2.0 || lag > 3.0))
      fail("frame.excitation_phase", $sformatf("frame started %0.3f clocks after the last EXC edge", lag));
  end

  // return-to-zero pulses
  always @(posedge dac_on) begin
    dac_on_rise = $realtime;
    if (clk !== 1'b0) fail("dac_on.start", "pulse started with CLK high");
  end

  always @(negedge dac_on)
    if (!pd && !near($realtime - dac_on_rise, HALF))
      fail("dac_on.width", $sformatf("pulse lasted %0.3f ns", $realtime - dac_on_rise));

  always @(posedge rst) rst_rise = $realtime;

  always @(negedge rst)
    if (valid && !near($realtime - rst_rise, HALF))
      fail("rst.width", $sformatf("pulse lasted %0.3f ns in a valid frame", $realtime - rst_rise));

  always @(swap)
    if (valid && !pd && !near($realtime - frame_start, 4.5 * PERIOD))
      fail("swap.position", $sformatf("swap moved %0.3f clocks into the frame",
                                      ($realtime - frame_start) / PERIOD));

  always @(chop)
    if (valid && !pd && !near($realtime - frame_start, 7.5 * PERIOD))
      fail("chop.position", $sformatf("chop moved %0.3f clocks into the frame",
                                      ($realtime - frame_start) / PERIOD));

  // per-frame counts
  int   dac_pulses, reset_pulses, compare_pulses, swap_moves;
  int   dither_a_pulses, dither_b_pulses;
  int   previous_swap_moves = 0;
  int   clocks_since_strobe = 0;
  bit   previous_valid      = 1'b0;
  bit   strobe_before       = 1'b0;
  logic previous_chop       = 1'b0;
  int   steady_frames       = 0;
  int   pattern_expected    = 0;
  int   pattern_checks[6];

  always @(posedge dac_on)  dac_pulses++;
  always @(posedge rst)     reset_pulses++;
  always @(posedge cmp_clk) compare_pulses++;
  always @(swap)            swap_moves++;

  always @(posedge clk) begin : frame_monitor
    #(QUARTER);
    clocks_since_strobe++;
    if (strobe && strobe_before) fail("strobe.width", "STROBE high for more than one clock");
    strobe_before = strobe;
    if (strobe) begin
      if (valid && previous_valid) begin
        steady_frames++;
        if (clocks_since_strobe != 8)
          fail("strobe.spacing", $sformatf("%0d clocks since the last STROBE", clocks_since_strobe));
        if (dac_pulses != 4)
          fail("dac_on.count", $sformatf("%0d DAC pulses in the frame", dac_pulses));
        if (dither_a_pulses != 4)
          fail("dith_on_a.count", $sformatf("%0d set A pulses in the frame", dither_a_pulses));
        if (dither_b_pulses != 2)
          fail("dith_on_b.count", $sformatf("%0d set B pulses in the frame", dither_b_pulses));
        if (reset_pulses != 1)
          fail("rst.count", $sformatf("%0d reset pulses in the frame", reset_pulses));
        if (compare_pulses != 4)
          fail("cmp_clk.count", $sformatf("%0d comparator clocks in the frame", compare_pulses));
        if ($signed(code) != frame_sum)
          fail("code.count", $sformatf("CODE %0d, comparator decisions sum to %0d", $signed(code), frame_sum));
        if (chop !== exc)
          fail("chop.level", $sformatf("chop %b with EXC %b", chop, exc));
        if (chop === previous_chop)
          fail("chop.toggle", "chop kept its level across a frame");
        if (swap_moves + previous_swap_moves != 1)
          fail("swap.period", $sformatf("swap moved %0d times in two frames", swap_moves + previous_swap_moves));
        if (pattern != RANDOM) begin
          pattern_checks[pattern]++;
          if ($signed(code) != pattern_expected)
            fail("code.pattern", $sformatf("CODE %0d under %s, expected %0d",
                                           $signed(code), pattern.name(), pattern_expected));
        end
      end
      previous_valid      = valid;
      previous_chop       = chop;
      previous_swap_moves = swap_moves;
      clocks_since_strobe = 0;
      dac_pulses          = 0;
      dither_a_pulses     = 0;
      dither_b_pulses     = 0;
      reset_pulses        = 0;
      compare_pulses      = 0;
      swap_moves          = 0;
      frame_sum           = 0;
    end
    if (!valid) previous_valid = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Dither checks
  // ---------------------------------------------------------------------------
  // Slots are placed by counting CLK edges from the rise of ph1, because the
  // stopped-clock step stretches a frame in time. The level of each inject
  // slot is compared with the list in order, and every restart of the LFSR
  // (PD, or irst rising) starts the list again.

  int          expected_levels[LEVELS];
  bit          levels_read         = 1'b0;
  int          frame_edges         = 0;
  int          level_index         = 0;
  int          level_checks        = 0;
  int          runs_after_release  = 0;
  int          runs_after_realign  = 0;
  int          seeds_after_release = 0;
  int          seeds_after_realign = 0;
  bit          restart_by_pd       = 1'b1;
  real         irst_rise_time      = -1.0;
  logic [15:0] irst_rise_state     = DITHER_SEED;
  int          irst_rise_pulses    = 0;
  logic [2:0]  injected_a, injected_b;
  real         dither_a_rise       = -1.0;
  real         dither_b_rise       = -1.0;

  // level list from its case file
  task automatic store_level(input bit negative, input int digits, input int magnitude,
                             inout int count, inout bit garbled);
    int value;
    value = negative ? -magnitude : magnitude;
    if (digits != 1 || value % 2 == 0 || value < -7 || value > 7 || count >= LEVELS)
      garbled = 1'b1;
    else
      expected_levels[count] = value;
    count++;
  endtask

  task automatic read_levels;
    string path, line;
    int    file, count, data_lines, digits, magnitude;
    bit    garbled, negative, in_token;
    byte   character;
    if (!$value$plusargs("dither_levels=%s", path)) begin
      fail("dither.levels_file", "no +dither_levels= path given");
      return;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      fail("dither.levels_file", {path, " cannot be opened"});
      return;
    end

    count      = 0;
    data_lines = 0;
    garbled    = 1'b0;
    while (!$feof(file) && !garbled) begin
      line = "";
      if ($fgets(line, file) == 0) break;
      if (line.len() > 0 && line[0] == "#") continue;

      // tokens of an optional minus sign and one digit
      in_token = 1'b0;
      for (int i = 0; i <= line.len(); i++) begin
        character = (i < line.len()) ? line[i] : " ";
        if (character == " " || character == "\t" || character == "\n" || character == 8'h0d) begin
          if (in_token) store_level(negative, digits, magnitude, count, garbled);
          in_token = 1'b0;
        end else begin
          if (!in_token) begin
            in_token  = 1'b1;
            negative  = 1'b0;
            digits    = 0;
            magnitude = 0;
          end
          if (character == "-" && !negative && digits == 0)
            negative = 1'b1;
          else if (character >= "0" && character <= "9") begin
            digits++;
            magnitude = 10 * magnitude + (character - "0");
          end else
            garbled = 1'b1;
        end
      end
      if (count > 0) data_lines++;
      if (data_lines > 1) garbled = 1'b1;
    end
    $fclose(file);

    if (garbled || count != LEVELS)
      fail("dither.levels_file", $sformatf("%s is garbled, expected one line of %0d odd levels from -7 to 7",
                                           path, LEVELS));
    else
      levels_read = 1'b1;
  endtask

  function automatic int level_of(input logic [2:0] bits);
    int total;
    total = 0;
    for (int i = 0; i < 3; i++)
      total += bits[i] ? (1 << i) : -(1 << i);
    return total;
  endfunction

  task automatic take_level(input logic [2:0] bits);
    int level;
    level = level_of(bits);
    if (level_index < LEVELS && levels_read) begin
      level_checks++;
      if (level != expected_levels[level_index])
        fail("dither.level", $sformatf("level %0d after the restart is %0d, the list gives %0d",
                                       level_index + 1, level, expected_levels[level_index]));
      if (level_index == LEVELS - 1) begin
        if (restart_by_pd) runs_after_release++;
        else               runs_after_realign++;
      end
    end
    level_index++;
  endtask

  task automatic check_removal(input string name, input logic [2:0] observed, input logic [2:0] injected);
    if (observed !== ~injected)
      fail({name, ".removal"}, $sformatf("sign bits %b after an inject of %b", observed, injected));
  endtask

  always @(clk)        frame_edges++;
  always @(posedge ph1) frame_edges = 0;

  // restarts
  always @(posedge pd) begin
    restart_by_pd = 1'b1;
    level_index   = 0;
  end

  always @(posedge irst)
    if (!pd) begin
      restart_by_pd    = 1'b0;
      irst_rise_time   = $realtime;
      irst_rise_state  = running.lfsr;
      irst_rise_pulses = dither_a_pulses;
      level_index      = 0;
      #(QUARTER);
      if (dith_on_a !== 1'b0 || dith_on_b !== 1'b0)
        fail("dither.dangling", "a dither pulse is high after irst rose");
    end

  always @(negedge irst)
    if (running.lfsr !== DITHER_SEED)
      fail("dither.seed", $sformatf("LFSR at %h when irst fell, seed %h", running.lfsr, DITHER_SEED));
    else if (restart_by_pd)
      seeds_after_release++;
    else
      seeds_after_realign++;

  // slots of set A (inject L1, remove, inject L3, remove)
  always @(posedge dith_on_a) begin : dither_a_slot
    dither_a_rise = $realtime;
    if (clk !== 1'b0) fail("dith_on_a.start", "pulse started with CLK high");
    if (irst !== 1'b0) fail("dith_on_a.frame", "pulse with irst high");
    #(QUARTER);
    dither_a_pulses++;
    if ($isunknown(dith_a))
      fail("dith_a.level", $sformatf("sign bits %b in a slot", dith_a));
    else
      case (frame_edges)
        9, 13: begin
          injected_a = dith_a;
          take_level(dith_a);
        end
        11, 15:  check_removal("dith_a", dith_a, injected_a);
        default: fail("dith_on_a.position", $sformatf("pulse %0.1f clocks into the frame", frame_edges / 2.0));
      endcase
  end

  // slots of set B (inject L2, remove)
  always @(posedge dith_on_b) begin : dither_b_slot
    dither_b_rise = $realtime;
    if (clk !== 1'b0) fail("dith_on_b.start", "pulse started with CLK high");
    if (irst !== 1'b0) fail("dith_on_b.frame", "pulse with irst high");
    #(QUARTER);
    dither_b_pulses++;
    if ($isunknown(dith_b))
      fail("dith_b.level", $sformatf("sign bits %b in a slot", dith_b));
    else
      case (frame_edges)
        11: begin
          injected_b = dith_b;
          take_level(dith_b);
        end
        13:      check_removal("dith_b", dith_b, injected_b);
        default: fail("dith_on_b.position", $sformatf("pulse %0.1f clocks into the frame", frame_edges / 2.0));
      endcase
  end

  always @(negedge dith_on_a)
    if (!pd && !near($realtime - dither_a_rise, HALF))
      fail("dith_on_a.width", $sformatf("pulse lasted %0.3f ns", $realtime - dither_a_rise));

  always @(negedge dith_on_b)
    if (!pd && !near($realtime - dither_b_rise, HALF))
      fail("dith_on_b.width", $sformatf("pulse lasted %0.3f ns", $realtime - dither_b_rise));

  // sign bits move only on a falling CLK edge, so they hold through each slot
  always @(dith_a or dith_b)
    if ($realtime != last_pd_edge && ($realtime != last_clock_edge || clk !== 1'b0))
      fail("dither.sign_timing", $sformatf("sign bits moved to %b %b away from a falling edge", dith_a, dith_b));

  // ---------------------------------------------------------------------------
  // Scenario steps
  // ---------------------------------------------------------------------------

  int wake_low_checks  = 0;
  int wake_high_checks = 0;
  int realignments     = 0;

  task automatic wait_clocks(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic wait_for_valid(input real since, input int limit, output bit found);
    found = 1'b0;
    for (int i = 0; i < limit && !found; i++) begin
      @(posedge clk);
      #(QUARTER);
      found = (valid_rise_time > since);
    end
  endtask

  task automatic wait_for_strobe(input real since, input int limit, output bit found);
    found = 1'b0;
    for (int i = 0; i < limit && !found; i++) begin
      @(posedge clk);
      #(QUARTER);
      found = (strobe_rise_time > since);
    end
  endtask

  task automatic wait_strobes(input int count);
    bit found;
    repeat (count) begin
      wait_for_strobe($realtime, 12, found);
      if (!found) fail("strobe.missing", "no STROBE within 12 clocks");
    end
  endtask

  task automatic assert_pd;
    last_pd_edge = $realtime;
    pd = 1'b1;
  endtask

  // release PD and hold VALID to its wake-up bound
  real wake_shortest = 1.0e9;
  real wake_longest  = 0.0;
  real wake_last     = 0.0;

  task automatic release_pd(input string name);
    real released;
    bit  found;
    released     = $realtime;
    last_pd_edge = $realtime;
    pd           = 1'b0;
    wait_for_valid(released, WAKE_LIMIT + 15, found);
    wake_last = (valid_rise_time - released) / PERIOD;
    if (!found)
      fail({name, ".valid_time"}, $sformatf("VALID still low %0d clocks after PD fell", WAKE_LIMIT + 15));
    else begin
      if (wake_last > WAKE_LIMIT)
        fail({name, ".valid_time"}, $sformatf("VALID rose %0.2f clocks after PD fell", wake_last));
      if (wake_last < wake_shortest) wake_shortest = wake_last;
      if (wake_last > wake_longest)  wake_longest  = wake_last;
    end
  endtask

  // wait for VALID to be steady
  task automatic settle;
    bit found;
    if (!valid) begin
      wait_for_valid($realtime, 60, found);
      if (!found) fail("settle.valid", "VALID still low after 60 clocks");
    end
    wait_strobes(3);
  endtask

  // one comparator pattern for several frames
  task automatic run_pattern(input pattern_t kind, input int expected, input int frames);
    @(posedge strobe);
    #(HALF);
    pattern_expected = expected;
    pattern          = kind;
    wait_strobes(frames);
    pattern = RANDOM;
  endtask

  // one excitation disturbance, then the realignment on its edge
  task automatic disturb(input action_t kind, input string name);
    real edge_time, start_time, lag;
    bit  found;
    int  seeds_before;
    seeds_before = seeds_after_realign;
    action      = kind;
    action_slot = exc_slot + 1;
    @(disturbance_done);
    edge_time  = disturbance_edge;
    start_time = disturbance_start;
    realignments++;

    wait_for_strobe(edge_time, 16, found);
    lag = (strobe_rise_time - edge_time) / PERIOD;
    if (!found)
      fail({name, ".realign"}, "no STROBE within 16 clocks of the realigning edge");
    else if (lag <= 10.0 || lag > 11.0)
      fail({name, ".realign"}, $sformatf("first STROBE %0.3f clocks after the realigning edge", lag));

    wait_for_valid(edge_time, 45, found);
    lag = (valid_rise_time - edge_time) / PERIOD;
    if (!found)
      fail({name, ".valid_time"}, "VALID still low 45 clocks after the realigning edge");
    else if (lag <= 34.0 || lag > 35.0)
      fail({name, ".valid_time"}, $sformatf("VALID rose %0.3f clocks after the realigning edge", lag));

    lag = (valid_fall_time - start_time) / PERIOD;
    if (lag < 0.0 || lag > 3.0)
      fail({name, ".valid_drop"}, $sformatf("VALID fell %0.3f clocks after the disturbance", lag));

    // LFSR cut while running, back at the seed when irst falls
    if (irst_rise_time < start_time)
      fail({name, ".dither_restart"}, "irst did not rise after the disturbance");
    else if (irst_rise_state === DITHER_SEED)
      fail({name, ".dither_restart"}, "the LFSR was still at its seed when the frame was cut");
    if (kind == EARLY && (irst_rise_pulses < 1 || irst_rise_pulses > 3))
      fail({name, ".dither_restart"}, $sformatf("frame cut after %0d set A pulses, not inside phase II",
                                                irst_rise_pulses));
    if (seeds_after_realign == seeds_before)
      fail({name, ".dither_seed"}, "no LFSR check as irst fell after the realignment");
    action = NORMAL;
  endtask

  // ---------------------------------------------------------------------------
  // Cold start
  // ---------------------------------------------------------------------------

  initial begin : cold_start
    #1;
    last_cold_pd_edge = $realtime;
    cold_pd = 1'b1;
    #9000;
    @(negedge clk);
    #(0.1 * PERIOD);
    if (cold.lfsr !== DITHER_SEED)
      fail("cold_start.lfsr", $sformatf("LFSR at %h in power-down, seed %h", cold.lfsr, DITHER_SEED));
    cold_clock_enable = 1'b1;
    last_cold_pd_edge = $realtime;
    cold_pd = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Scenario
  // ---------------------------------------------------------------------------

  initial begin : scenario
    real stop_time, restart_time, fall_lag, rise_lag;
    bit  found, held_during_stop, phase_one_held;

    read_levels();

    // reset test
    #1;
    assert_pd();
    wait_clocks(6);
    #(0.4 * PERIOD);
    release_pd("wake.power_on");
    settle();

    // first 32 dither levels after the release
    wait_strobes(6);

    // release with EXC low and high, at eight places after its edge
    for (int level = 0; level < 2; level++)
      for (int place = 0; place < 8; place++) begin
        assert_pd();
        wait_clocks(4);
        @(exc);
        if (exc !== level) @(exc);
        #((1.05 * place + 0.05) * PERIOD);
        if (exc !== level) fail("bench.release_level", "EXC moved before the release");
        if (level) wake_high_checks++;
        else       wake_low_checks++;
        release_pd(level ? "wake.exc_high" : "wake.exc_low");
        wait_strobes(2);
      end
    $display("note: wake-up: VALID rose %0.2f to %0.2f clocks after PD fell", wake_shortest, wake_longest);
    settle();

    // constant comparator patterns
    run_pattern(ONES,       4, 6);
    run_pattern(ZEROS,     -4, 6);
    run_pattern(ALTERNATE,  0, 6);
    run_pattern(THREE_HIGH, 2, 6);
    run_pattern(THREE_LOW, -2, 6);
    wait_strobes(10);

    // excitation disturbances
    disturb(DROP, "dropped_toggle");
    settle();
    disturb(EARLY, "misplaced_early");
    settle();
    disturb(LATE, "misplaced_late");
    settle();
    disturb(WRONG_POLARITY, "wrong_polarity");
    settle();

    // PD glitch of 100 ns, which resets the sequencer at once
    @(posedge clk);
    #(0.1 * PERIOD);
    assert_pd();
    #100;
    if (valid !== 1'b0 || strobe !== 1'b0 || ph1 !== 1'b0 || irst !== 1'b1 || rst !== 1'b0
        || dith_on_a !== 1'b0 || dith_on_b !== 1'b0 || dith_a !== 3'd0 || dith_b !== 3'd0)
      fail("pd_glitch.reset", "outputs not at their power-down levels during the glitch");
    if (running.lfsr !== DITHER_SEED)
      fail("pd_glitch.lfsr", $sformatf("LFSR at %h during the glitch, seed %h", running.lfsr, DITHER_SEED));
    release_pd("pd_glitch");
    $display("note: PD glitch: outputs reset at once, VALID rose %0.2f clocks after PD fell", wake_last);
    settle();

    // CLK held low for 13.5 periods (10.5 us) with PD low. The sequencer
    // cannot see the stop, so its outputs freeze and VALID stays high.
    // After the restart the frame has slipped by five clocks against EXC,
    // so VALID drops and the frame realigns on the next edge.
    @(posedge strobe);
    @(negedge clk);
    phase_check = 1'b0;
    stop_time   = $realtime;
    clock_hold  = 1'b1;
    #(13.0 * PERIOD + 1.0);
    held_during_stop = (valid === 1'b1) && (valid_fall_time < stop_time);
    phase_one_held   = (ph1 === 1'b1);
    clock_hold   = 1'b0;
    restart_time = stop_time + 13.5 * PERIOD;
    wait_for_valid(restart_time, WAKE_LIMIT + 15, found);
    fall_lag = (valid_fall_time - restart_time) / PERIOD;
    rise_lag = (valid_rise_time - restart_time) / PERIOD;
    if (!found)
      fail("stopped_clock.valid_time", "VALID still low 60 clocks after CLK restarted");
    else if (rise_lag > WAKE_LIMIT)
      fail("stopped_clock.valid_time", $sformatf("VALID rose %0.2f clocks after CLK restarted", rise_lag));
    if (fall_lag < 0.0)
      fail("stopped_clock.realign", "VALID never dropped after CLK restarted");
    $display("note: stopped clock: VALID %0s and ph1 %0s during the stop, VALID fell %0.2f and rose %0.2f clocks after the restart",
             held_during_stop ? "stayed high" : "did not stay high", phase_one_held ? "high" : "low",
             fall_lag, rise_lag);
    phase_check = 1'b1;
    settle();

    // CLK stopped in power-down across one EXC edge, released with PD
    assert_pd();
    wait_clocks(3);
    @(exc);
    wait_clocks(1);
    @(negedge clk);
    clock_hold = 1'b1;
    #(9.0 * PERIOD);
    #(next_rising_edge($realtime) - 0.3 * PERIOD - $realtime);
    clock_hold = 1'b0;
    release_pd("stopped_clock_pd");
    $display("note: CLK stopped in power-down: VALID rose %0.2f clocks after PD fell", wake_last);
    settle();

    // random decisions
    wait_strobes(20);

    // coverage of the steps above
    if (steady_frames < 100)
      fail("bench.coverage", $sformatf("only %0d steady frames checked", steady_frames));
    for (int kind = ONES; kind <= THREE_LOW; kind++)
      if (pattern_checks[kind] < 4)
        fail("bench.coverage", $sformatf("only %0d codes checked under pattern %0d", pattern_checks[kind], kind));
    if (wake_low_checks < 8 || wake_high_checks < 8 || realignments < 4)
      fail("bench.coverage", "a release or disturbance step did not run");
    if (runs_after_release < 2 || seeds_after_release < 19 || seeds_after_realign < 5)
      fail("bench.coverage", $sformatf("dither list run %0d times, seed checked %0d times after release and %0d after realignment",
                                       runs_after_release, seeds_after_release, seeds_after_realign));
    $display("note: dither: %0d levels checked, all %0d of the list %0d times after PD release and %0d after realignment",
             level_checks, LEVELS, runs_after_release, runs_after_realign);
    $display("note: dither: LFSR at its seed as irst fell, %0d times after PD release and %0d after realignment",
             seeds_after_release, seeds_after_realign);
    if (cold_design[0] !== 1'b1)
      fail("cold_start.valid", "VALID low at the end of the run");

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // a hung step still reports
  initial begin : watchdog
    #5.0e6;
    fail("bench.timeout", "the scenario did not finish within 5 ms");
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
