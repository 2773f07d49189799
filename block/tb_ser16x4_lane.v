// tb_ser16x4_lane: the routed ser16x4 lane, with its SDF delays, against a PRBS7 word stream
//
// The testbench resets the lane once from power-up and once from each state (S1, S0) of its select
// flip-flops, and after each release compares every bit at y with the words sent. It also checks the
// order and timing of the selects, the stability of the tree's data pins around their slots and the
// period of the count's clocks, and stops with a non-zero exit at the first fault.
`timescale 1ns/1ps

module tb_ser16x4_lane;
  localparam real WORD = 3.2;
  localparam real UI = 0.8;
  localparam real INPUT_DELAY = 0.4;
  localparam real TOLERANCE = 0.001;
  localparam integer RESET_WORDS = 4;
  localparam integer FREE_WORDS = 2;
  localparam integer RUN_WORDS = 127;
  localparam integer OFF_SLOTS = 8;
  localparam integer MAX_WORDS = 1024;

  // At tt the selects settle about 0.45 to 0.55 ns and y 0.6 to 0.85 ns after the lane-clock edge that
  // starts a slot, so y is read one UI after the middle of each slot and the selects shortly before
  // its end.
  localparam real Y_LATENCY = UI;
  localparam real SELECT_SAMPLE = UI - UI / 8;

  // A tree data pin must be stable from half a UI before its slot to half a UI after it, taken at
  // the select outputs. The retiming gives one UI less the skew between the word-clock and
  // lane-clock flip-flops, where one edge alone would change a pin at the start or end of its slot.
  localparam real MIN_STABLE = UI / 2;

  reg word_clk, lane_clk, reset_n;
  reg d0, d1, d2, d3;
  reg lane_en, trim_dir, trim_en0, trim_en1;
  wire y;

  ser16x4_lane dut (.word_clk(word_clk), .lane_clk(lane_clk), .reset_n(reset_n), .d0(d0), .d1(d1), .d2(d2),
                    .d3(d3), .lane_en(lane_en), .trim_dir(trim_dir), .trim_en0(trim_en0), .trim_en1(trim_en1),
                    .y(y));

  reg [1023:0] sdf_file;

  initial begin
    if (!$value$plusargs("sdf=%s", sdf_file)) $fatal(1, "FAIL: no +sdf=FILE given");
    $sdf_annotate(sdf_file, dut);
  end

  // word clock rising at 0 mod 3.2 ns, lane clock falling there
  initial begin
    word_clk = 1'b0;
    #(WORD / 2);
    forever #(WORD / 2) word_clk = ~word_clk;
  end

  initial begin
    lane_clk = 1'b0;
    forever #(UI) lane_clk = ~lane_clk;
  end

  // PRBS7, x^7 + x^6 + 1
  reg [6:0] prbs = 7'h7f;

  function prbs_bit(input dummy);
    begin
      prbs_bit = prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], prbs_bit};
    end
  endfunction

  // Word n is applied 0.4 ns after rising edge n and taken on edge n + 1. Its bit j is sent in slot
  // 4 (n + 1) + j + 1, which starts (j + 1) UI after edge n + 1.
  reg [3:0] words [0:MAX_WORDS - 1];
  reg compared [0:MAX_WORDS - 1];
  integer word_index = 0;
  reg compare_next = 1'b0;
  reg check_timing = 1'b0;
  reg [3:0] word;
  integer k;

  initial for (k = 0; k < MAX_WORDS; k = k + 1) compared[k] = 1'b0;

  always @(posedge word_clk) begin
    word_index = word_index + 1;
    if (word_index >= MAX_WORDS) $fatal(1, "FAIL at %0.3f ns: more than %0d words", $realtime, MAX_WORDS);
    #(INPUT_DELAY);
    word[0] = prbs_bit(0);
    word[1] = prbs_bit(0);
    word[2] = prbs_bit(0);
    word[3] = prbs_bit(0);
    words[word_index] = word;
    compared[word_index] = compare_next;
    {d3, d2, d1, d0} = word;
  end

  function integer slot_word(input integer slot);
    slot_word = (slot - 1) / 4 - 1;
  endfunction

  function integer slot_bit(input integer slot);
    slot_bit = (slot - 1) % 4;
  endfunction

  function [1:0] gray(input integer j);
    gray = j == 0 ? 2'b00 : j == 1 ? 2'b01 : j == 2 ? 2'b11 : 2'b10;
  endfunction

  function is_compared(input integer slot);
    is_compared = slot >= 5 && compared[slot_word(slot)];
  endfunction

  // bits at y
  integer bit_count = 0;
  integer y_slot = 0;
  real y_change = 0.0, y_sample = -1.0;
  real y_settled = 1.0e9, y_held = 1.0e9;
  reg expected;

  initial begin
    #(UI / 2 + Y_LATENCY);
    forever begin
      if (is_compared(y_slot)) begin
        expected = words[slot_word(y_slot)][slot_bit(y_slot)];
        if (y !== expected)
          $fatal(1, "FAIL at %0.3f ns: slot %0d (word %0d, bit D%0d) expected %b, seen %b", $realtime, y_slot,
                 slot_word(y_slot), slot_bit(y_slot), expected, y);
        bit_count = bit_count + 1;
        if ($realtime - y_change < y_settled) y_settled = $realtime - y_change;
        y_sample = $realtime;
      end
      y_slot = y_slot + 1;
      #(UI);
    end
  end

  always @(y) begin
    if (y_sample >= 0 && $realtime - y_sample < y_held) y_held = $realtime - y_sample;
    y_change = $realtime;
    y_sample = -1.0;
  end

  // selects in Gray order, standing at the value of each slot before its end
  integer select_slot = 0;
  wire [1:0] selects = {dut.u_s1.Q, dut.u_s0.Q};

  initial begin
    #(SELECT_SAMPLE);
    forever begin
      if (is_compared(select_slot) && selects !== gray(slot_bit(select_slot)))
        $fatal(1, "FAIL at %0.3f ns: slot %0d (word %0d, bit D%0d) expected selects (S1, S0) = %b, seen %b",
               $realtime, select_slot, slot_word(select_slot), slot_bit(select_slot), gray(slot_bit(select_slot)),
               selects);
      select_slot = select_slot + 1;
      #(UI);
    end
  end

  // Record when the selects enter and leave each slot's value, and check each step against the Gray order.
  real left [0:3];
  real pin_change [0:3];
  real before_min [0:3];
  real after_min [0:3];
  reg [1:0] last_selects = 2'bxx;
  integer j_enter, j_leave;

  initial for (k = 0; k < 4; k = k + 1) begin
    left[k] = -1.0;
    pin_change[k] = -1.0;
    before_min[k] = 1.0e9;
    after_min[k] = 1.0e9;
  end

  function integer slot_of(input [1:0] value);
    slot_of = value == 2'b00 ? 0 : value == 2'b01 ? 1 : value == 2'b11 ? 2 : value == 2'b10 ? 3 : -1;
  endfunction

  function real now_slot(input dummy);
    now_slot = $floor($realtime / UI + TOLERANCE);
  endfunction

  real age;

  always @(selects) begin
    j_enter = slot_of(selects);
    j_leave = slot_of(last_selects);
    if (check_timing) begin
      if (j_enter < 0 || j_leave < 0 || j_enter != (j_leave + 1) % 4)
        $fatal(1, "FAIL at %0.3f ns: slot %0.0f, selects (S1, S0) stepped from %b to %b, expected %b", $realtime,
               now_slot(0), last_selects, selects, j_leave < 0 ? 2'bxx : gray((j_leave + 1) % 4));
      if (pin_change[j_enter] >= 0) begin
        age = $realtime - pin_change[j_enter];
        if (age < before_min[j_enter]) before_min[j_enter] = age;
        if (age < MIN_STABLE)
          $fatal(1, "FAIL at %0.3f ns: slot %0.0f, tree pin of D%0d changed %0.3f ns before its slot, %s %0.3f ns",
                 $realtime, now_slot(0), j_enter, age, "expected at least", MIN_STABLE);
      end
    end
    if (j_leave >= 0) left[j_leave] = $realtime;
    last_selects = selects;
  end

  real since;

  task data_pin_changed(input integer j, input reg value);
    begin
      if (check_timing) begin
        if (slot_of(selects) == j)
          $fatal(1, "FAIL at %0.3f ns: slot %0.0f, tree pin of D%0d changed to %b inside its slot", $realtime,
                 now_slot(0), j, value);
        if (left[j] >= 0) begin
          since = $realtime - left[j];
          if (since < after_min[j]) after_min[j] = since;
          if (since < MIN_STABLE)
            $fatal(1, "FAIL at %0.3f ns: slot %0.0f, tree pin of D%0d changed to %b %0.3f ns after its slot, %s",
                   $realtime, now_slot(0), j, value, since, $sformatf("expected at least %0.3f ns", MIN_STABLE));
        end
      end
      pin_change[j] = $realtime;
    end
  endtask

  always @(dut.u_stage1_low.D0) data_pin_changed(0, dut.u_stage1_low.D0);
  always @(dut.u_stage1_low.D1) data_pin_changed(1, dut.u_stage1_low.D1);
  always @(dut.u_stage1_high.D1) data_pin_changed(2, dut.u_stage1_high.D1);
  always @(dut.u_stage1_high.D0) data_pin_changed(3, dut.u_stage1_high.D0);

  // both count flip-flops clocked at half the bit rate, one lane-clock period of two UI
  real s0_edge = -1.0, s1_edge = -1.0;
  integer count_edges = 0;

  task count_clock_rose(input integer select, inout real last_edge);
    begin
      if (check_timing && last_edge >= 0) begin
        if ($realtime - last_edge > 2 * UI + TOLERANCE || $realtime - last_edge < 2 * UI - TOLERANCE)
          $fatal(1, "FAIL at %0.3f ns: slot %0.0f, clock of S%0d rose %0.3f ns after its last rise, expected %0.3f ns",
                 $realtime, now_slot(0), select, $realtime - last_edge, 2 * UI);
        count_edges = count_edges + 1;
      end
      last_edge = $realtime;
    end
  endtask

  always @(posedge dut.u_s0.CLK) count_clock_rose(0, s0_edge);
  always @(posedge dut.u_s1.CLK) count_clock_rose(1, s1_edge);

  // Load a start state through each select flip-flop's own loop. Its output is forced to the
  // complement across one rising edge of its own clock, so that the flip-flop takes the state from
  // its D input.
  task load_s0(input reg value);
    begin
      @(negedge dut.u_s0.CLK);
      if (value) force dut.u_s0.int_fwire_IQ = 1'b0;
      else force dut.u_s0.int_fwire_IQ = 1'b1;
      @(posedge dut.u_s0.CLK) #(UI / 8) release dut.u_s0.int_fwire_IQ;
    end
  endtask

  task load_s1(input reg value);
    begin
      @(negedge dut.u_s1.CLK);
      if (value) force dut.u_s1.int_fwire_IQ = 1'b0;
      else force dut.u_s1.int_fwire_IQ = 1'b1;
      @(posedge dut.u_s1.CLK) #(UI / 8) release dut.u_s1.int_fwire_IQ;
    end
  endtask

  task load_start_state(input [1:0] state);
    begin
      @(posedge word_clk) #(UI / 4);
      fork
        load_s0(state[0]);
        load_s1(state[1]);
      join
      #(UI / 2);
      if (selects !== state)
        $fatal(1, "FAIL at %0.3f ns: start state (S1, S0) = %b not taken, seen %b", $realtime, state, selects);
    end
  endtask

  // Reset for some words, release just after a rising word edge, then compare one run. The first
  // word taken after the release is compared from its first bit, and the timing checks start a word later.
  integer run_bits;

  task reset_and_run(input [8 * 8 - 1:0] start);
    begin
      @(posedge word_clk) #(INPUT_DELAY) reset_n = 1'b0;
      repeat (RESET_WORDS) @(posedge word_clk);
      #(INPUT_DELAY) reset_n = 1'b1;
      run_bits = bit_count;
      @(posedge word_clk) compare_next = 1'b1;
      repeat (2) @(posedge word_clk);
      check_timing = 1'b1;
      repeat (RUN_WORDS - 2) @(posedge word_clk);
      compare_next = 1'b0;
      check_timing = 1'b0;
      repeat (2) @(posedge word_clk);
      #(INPUT_DELAY + Y_LATENCY + UI);
      $display("lane_sim: start %0s: %0d bits compared", start, bit_count - run_bits);
    end
  endtask

  integer state;

  initial begin
    reset_n = 1'b0;
    {d3, d2, d1, d0} = 4'b0000;
    lane_en = 1'b1;
    trim_dir = 1'b0;
    trim_en0 = 1'b0;
    trim_en1 = 1'b0;

    // from power-up
    reset_and_run("x");

    // from each state of the selects, after some words of free running
    for (state = 0; state < 4; state = state + 1) begin
      load_start_state(state[1:0]);
      repeat (FREE_WORDS) @(posedge word_clk);
      reset_and_run(state == 0 ? "00" : state == 1 ? "01" : state == 2 ? "10" : "11");
    end

    // lane off
    @(posedge word_clk) #(INPUT_DELAY) lane_en = 1'b0;
    #(UI);
    repeat (OFF_SLOTS) begin
      if (y !== 1'bz) $fatal(1, "FAIL at %0.3f ns: lane_en low, expected y = z, seen %b", $realtime, y);
      #(UI);
    end

    for (k = 0; k < 4; k = k + 1)
      $display("lane_sim: tree pin of D%0d stable from %0.3f ns before its slot to %0.3f ns after it", k,
               before_min[k], after_min[k]);
    $display("lane_sim: y settled %0.3f ns before each sample and held %0.3f ns after it", y_settled, y_held);
    $display("lane_sim: %0d count clock periods of %0.3f ns", count_edges, 2 * UI);
    $display("lane_sim: y off for %0d slots with lane_en low", OFF_SLOTS);
    $display("lane_sim: %0d bits compared", bit_count);
    $finish;
  end
endmodule
