// Self-checking testbench of the sequencer around the channel model

`timescale 1ns / 1ps

// sequencer and channel model, one column
module channel_pair #(
    parameter real STAGE1_DELAY = 10.0,
    parameter real STAGE2_DELAY = 10.0,
    parameter real OTA_OFFSET = 0.0,
    parameter real COMPARATOR_OFFSET = 0.0,
    parameter real FOLLOWER_GAIN = 0.86,
    parameter real FOLLOWER_DROP = 0.99
) (
    input real  vdda,
    input real  vddd,
    input real  vss,
    input real  fd,
    input logic rsb,
    input real  vrefp,
    input real  vrefn,
    input real  ramp,
    input logic clk5,
    input logic clk20,
    input logic rst_n,
    input logic start
);

  real         col;
  logic        decision;
  logic        ir, stcm, stsum, scol, sref, rtcm, rtsum, rrefp, rrefn, strobe, busy, done;
  logic [11:0] code;
  logic [5:0]  coarse;
  logic [7:0]  fine;

  channel_model #(
      .FOLLOWER_GAIN    (FOLLOWER_GAIN),
      .FOLLOWER_DROP    (FOLLOWER_DROP),
      .OTA_OFFSET       (OTA_OFFSET),
      .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
      .STAGE1_DELAY     (STAGE1_DELAY),
      .STAGE2_DELAY     (STAGE2_DELAY)
  ) analog (
      .vdda(vdda), .vddd(vddd), .vss(vss), .fd(fd), .rsb(rsb), .col(col),
      .vrefp(vrefp), .vrefn(vrefn), .ramp(ramp),
      .ir(ir), .stcm(stcm), .stsum(stsum), .scol(scol), .sref(sref), .rtcm(rtcm), .rtsum(rtsum),
      .rrefp(rrefp), .rrefn(rrefn), .strobe(strobe), .decision(decision)
  );

  sequencer core (
      .clk20(clk20), .rst_n(rst_n), .clk5(clk5), .start(start), .decision(decision),
      .ir(ir), .stcm(stcm), .stsum(stsum), .scol(scol), .sref(sref), .rtcm(rtcm), .rtsum(rtsum),
      .rrefp(rrefp), .rrefn(rrefn), .strobe(strobe), .busy(busy), .done(done),
      .code(code), .coarse(coarse), .fine(fine)
  );

  // switch lines, ir as bit 0
  logic [9:0] lines;
  assign lines = {strobe, rrefn, rrefp, rtsum, rtcm, sref, scol, stsum, stcm, ir};

  // break-before-make of the pairs (rrefp, rrefn), (scol, sref), (stcm, stsum) and (rtcm, rtsum)
  // A pair misses when both lines are closed together, or when one closes less than GAP after the other opened.
  localparam int  PAIRS = 4;
  localparam real GAP = 20.0;

  logic [PAIRS-1:0] firsts, seconds;
  int               overlaps[PAIRS];
  int               short_gaps[PAIRS];
  string            pair_first[PAIRS];
  string            first_names[PAIRS] = '{"rrefp", "scol", "stcm", "rtcm"};
  string            second_names[PAIRS] = '{"rrefn", "sref", "stsum", "rtsum"};

  assign firsts = {rtcm, stcm, scol, rrefp};
  assign seconds = {rtsum, stsum, sref, rrefn};

  for (genvar index = 0; index < PAIRS; index++) begin : pairs
    realtime first_opened = -1.0e9, second_opened = -1.0e9;
    logic    first_before = 1'b0, second_before = 1'b0;

    always @(firsts[index] or seconds[index]) begin
      string miss;
      miss = "";
      if (first_before === 1'b1 && firsts[index] !== 1'b1) first_opened = $realtime;
      if (second_before === 1'b1 && seconds[index] !== 1'b1) second_opened = $realtime;

      if (firsts[index] === 1'b1 && first_before !== 1'b1 && $realtime - second_opened < GAP) begin
        short_gaps[index]++;
        miss = $sformatf("%s closed %0.1f ns after %s opened", first_names[index], $realtime - second_opened,
                         second_names[index]);
      end
      if (seconds[index] === 1'b1 && second_before !== 1'b1 && $realtime - first_opened < GAP) begin
        short_gaps[index]++;
        miss = $sformatf("%s closed %0.1f ns after %s opened", second_names[index], $realtime - first_opened,
                         first_names[index]);
      end
      if (firsts[index] === 1'b1 && seconds[index] === 1'b1
          && !(first_before === 1'b1 && second_before === 1'b1)) begin
        overlaps[index]++;
        miss = {first_names[index], " and ", second_names[index], " both closed"};
      end
      if (miss != "" && pair_first[index] == "")
        pair_first[index] = $sformatf("%s at %0.1f ns", miss, $realtime);

      first_before = firsts[index];
      second_before = seconds[index];
    end
  end

endmodule


module logic_bench;

  // references, ramp and clocks as in the channel bench
  localparam real VREFP = 1.6;
  localparam real VREFN = 0.4;
  localparam real VCM = VREFP;
  localparam real VTH = VREFP + 0.075;
  localparam real RAMP_FIRST = 2.1e-3;
  localparam real RAMP_STEP = 1.148e-3;
  localparam real K = 1.0 / 8.0;
  localparam real CLK20_PERIOD = 50.0;
  localparam real CLK5_PERIOD = 200.0;
  localparam int  CYCLES = 108;

  // model settings
  // The offsets are odd values so that no charge sum lands exactly on a threshold, where rounding would decide.
  localparam real OTA_OFFSET = 2.3e-3;
  localparam real COMPARATOR_OFFSET = 0.6e-3;
  localparam real GAIN = 0.86;
  localparam real DROP = 0.99;
  localparam real THRESHOLD = VTH + COMPARATOR_OFFSET;

  localparam int CHECKS_PLANNED = 59;

  logic clk5, clk20;
  logic rst_n = 1'b0, start = 1'b0, rsb = 1'b0;
  real  vdda = 3.3, vddd = 1.2, vss = 0.0, vrefp = VREFP, vrefn = VREFN;
  real  fd = 2.5, ramp = VTH;

  // the sequencer with 10 ns decisions, and with the longest in one stage
  // A stage-one decision has 25 ns from the strobe to the register edge, and one of the ramp 50 ns.
  channel_pair #(
      .STAGE1_DELAY(10.0), .STAGE2_DELAY(10.0), .OTA_OFFSET(OTA_OFFSET), .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
      .FOLLOWER_GAIN(GAIN), .FOLLOWER_DROP(DROP)
  ) fast (.*);

  channel_pair #(
      .STAGE1_DELAY(20.0), .STAGE2_DELAY(10.0), .OTA_OFFSET(OTA_OFFSET), .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
      .FOLLOWER_GAIN(GAIN), .FOLLOWER_DROP(DROP)
  ) slow_stage1 (.*);

  channel_pair #(
      .STAGE1_DELAY(10.0), .STAGE2_DELAY(40.0), .OTA_OFFSET(OTA_OFFSET), .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
      .FOLLOWER_GAIN(GAIN), .FOLLOWER_DROP(DROP)
  ) slow_stage2 (.*);

  clocks #(.CLK20_PERIOD(CLK20_PERIOD)) clock_source (.clk5(clk5), .clk20(clk20));

  task automatic wait_until(input realtime when);
    if (when > $realtime) #(when - $realtime);
  endtask

  // checks
  int checks = 0;

  function automatic string or_none(input string misses);
    if (misses == "") return "none off";
    return misses.substr(1, misses.len() - 1);
  endfunction

  task automatic check(input string name, input bit ok, input string expected, input string got);
    checks++;
    $display("%s %s expected=%s got=%s", ok ? "PASS" : "FAIL", name, expected, got);
  endtask

  // reference conversion, from the charge table of the architecture
  real reference_margin;

  task automatic reference(input real reset_level, input real signal_level, output int code, output int coarse,
                           output int fine, output real residue);
    real vint, distance;
    bit  decision;

    vint = VCM;
    reference_margin = 1.0;

    // pedestal
    vint = vint + K * (VREFP - VREFN) + K * OTA_OFFSET;

    // reset phase, signal phase and final decisions, with both capacitors idle in the transfer gap
    coarse = 0;
    for (int cycle = 2; cycle < 73; cycle++) begin
      if (cycle >= 34 && cycle < 38) continue;
      distance = vint - THRESHOLD;
      decision = distance > 0.0;
      if (reference_margin > (decision ? distance : -distance))
        reference_margin = decision ? distance : -distance;
      coarse += decision;
      if (cycle < 34) vint = vint - K * (VREFP - reset_level) + K * OTA_OFFSET;
      else if (cycle < 70) vint = vint + K * (VREFP - signal_level) + K * OTA_OFFSET;
      vint = vint - (decision ? K * (VREFP - VREFN) : 0.0) + K * OTA_OFFSET;
    end
    residue = vint;

    // ramp levels below the residue
    fine = 0;
    for (int level = 0; level < 128; level++)
      if (residue > THRESHOLD - RAMP_FIRST - RAMP_STEP * level) fine++;

    code = (128 * coarse + fine > 4095) ? 4095 : 128 * coarse + fine;
  endtask

  // difference that leaves a given residue after a given count, from the sum of the table's changes
  function automatic real difference_for(input int coarse, input real residue);
    return (residue - VCM - K * (VREFP - VREFN) + coarse * K * (VREFP - VREFN) - 132 * K * OTA_OFFSET) / (32 * K);
  endfunction

  // one conversion
  realtime accept_time = -1.0e6;
  real     signal_fd;
  bit      sample_controls = 1'b0;
  event    conversion_started;

  function automatic realtime cycle_start(input int cycle);
    return accept_time - CLK20_PERIOD + cycle * CLK5_PERIOD;
  endfunction

  // column, with the transfer in the gap
  always @(conversion_started) begin
    wait_until(cycle_start(35) + 110.0);
    fd = signal_fd;
  end

  // shared ramp: parked at vth, then 128 levels stepping on clk20 falling edges from cycle 73
  // With ramp_holds the last level stays until the conversion's end, which the sequencer must not count.
  bit ramp_holds = 1'b0;

  always @(conversion_started) begin : ramp_levels
    realtime first_step;
    first_step = accept_time + 73 * CLK5_PERIOD + CLK20_PERIOD / 2;
    for (int level = 0; level < 128; level++) begin
      wait_until(first_step + level * CLK20_PERIOD);
      ramp = VTH - RAMP_FIRST - RAMP_STEP * level;
    end
    wait_until(first_step + 128 * CLK20_PERIOD);
    if (ramp_holds) wait_until(cycle_start(CYCLES) + 100.0);
    ramp = VTH;
  end

  // busy edges of the sequencer under test
  int      busy_rises = 0;
  realtime busy_rose, busy_fell;
  always @(posedge fast.busy) begin
    busy_rises++;
    busy_rose = $realtime;
  end
  always @(negedge fast.busy) busy_fell = $realtime;

  // switch lines against the plan, early and late in every 25 ns slot of every cycle
  localparam int LINES = 10;
  string line_names[LINES] = '{"ir", "stcm", "stsum", "scol", "sref", "rtcm", "rtsum", "rrefp", "rrefn", "strobe"};
  int    line_misses[LINES];
  string line_first[LINES];
  int    line_closes[LINES];
  int    planned_closes[LINES];
  int    line_samples;
  bit    counting_closes = 1'b0;

  for (genvar index = 0; index < LINES; index++) begin : closes
    always @(posedge fast.lines[index]) if (counting_closes) line_closes[index]++;
  end

  // Slot s runs from 25 s ns to 25 s + 25 ns of the cycle. Stage two strobes in the high halves of clk20 from
  // E1 to E128, which are the even slots 4 to 258 counted from cycle 73.
  function automatic bit decides_in(input int cycle);
    return (cycle >= 2 && cycle < 34) || (cycle >= 38 && cycle < 73);
  endfunction

  function automatic logic [LINES-1:0] planned_lines(input int cycle, input int slot, input bit subtracts);
    bit p1, p2, sampling, swapped, reference_active;
    int ramp_slot;

    p1 = slot < 3;
    p2 = slot >= 4 && slot < 7;
    sampling = (cycle >= 2 && cycle < 34) || (cycle >= 38 && cycle < 70);
    swapped = cycle >= 38 && cycle < 70;
    reference_active = (cycle >= 1 && cycle < 34) || (cycle >= 38 && cycle < 73);
    ramp_slot = (cycle - 73) * 8 + slot;

    // strobe down to ir
    return {(decides_in(cycle) && slot == 1) || (ramp_slot >= 4 && ramp_slot <= 258 && ramp_slot % 2 == 0),
            !((cycle == 0 && slot == 7) || (cycle == 1 && slot < 4) || (subtracts && slot >= 3)),
            (cycle == 1 && p1) || (subtracts && p2),
            reference_active && p2,
            reference_active && p1,
            sampling && (swapped ? p1 : p2),
            sampling && (swapped ? p2 : p1),
            sampling && p2,
            sampling && p1,
            cycle == 0 || (cycle == 1 && slot < 3) || (cycle == CYCLES && slot >= 4)};
  endfunction

  function automatic string closes_text(input int closes);
    return $sformatf("%0d close%s", closes, (closes == 1) ? "" : "s");
  endfunction

  always @(conversion_started) if (sample_controls) begin : plan_check
    logic registered;
    bit subtracts;
    logic [LINES-1:0] expected, previous, got;
    real offset;

    line_samples = 0;
    for (int index = 0; index < LINES; index++) begin
      line_misses[index] = 0;
      line_first[index] = "none";
      line_closes[index] = 0;
      planned_closes[index] = 0;
    end
    counting_closes = 1'b1;
    previous = planned_lines(0, 0, 1'b0);

    for (int cycle = 0; cycle <= CYCLES; cycle++)
      for (int slot = 0; slot < 8; slot++) begin
        // A cycle subtracts on the decision registered at its tick, which ends slot 1.
        if (slot == 0) subtracts = 1'b0;
        if (slot == 2) subtracts = decides_in(cycle) && registered === 1'b1;
        expected = planned_lines(cycle, slot, subtracts);
        for (int index = 0; index < LINES; index++)
          if (expected[index] && !previous[index]) planned_closes[index]++;
        previous = expected;

        for (int late = 0; late < 2; late++) begin
          offset = 25.0 * slot + (late ? 24.0 : 1.0);
          wait_until(cycle_start(cycle) + offset);
          got = fast.lines;
          if (slot == 1 && late) registered = fast.decision;
          line_samples++;
          for (int index = 0; index < LINES; index++)
            if (got[index] !== expected[index]) begin
              if (line_misses[index] == 0)
                line_first[index] = $sformatf("cycle %0d at %0.0f ns read %b", cycle, offset, got[index]);
              line_misses[index]++;
            end
        end
      end
    counting_closes = 1'b0;
  end

  // result of the last conversion of each pair
  int codes_checked = 0;
  int stage1_differs = 0, stage2_differs = 0;
  string stage1_first = "none", stage2_first = "none";
  logic [11:0] fast_code;
  logic fast_done_early, fast_done_late, fast_busy_after;
  realtime started_at;

  task automatic begin_conversion(input real reset_level, input real signal_level, input int phase);
    realtime clk5_edge;

    // idle and the previous conversion's drivers finished
    for (int edge_count = 0; edge_count < 20000 && (fast.busy !== 1'b0 || $realtime < cycle_start(CYCLES) + 200.0);
         edge_count++)
      @(posedge clk20);

    @(posedge clk5);
    clk5_edge = $realtime;
    fd = reset_level / GAIN + DROP;
    signal_fd = signal_level / GAIN + DROP;
    #(phase * CLK20_PERIOD + 5.0);
    start = 1'b1;
    started_at = $realtime;
    accept_time = clk5_edge + CLK20_PERIOD + ((phase == 0) ? 0.0 : CLK5_PERIOD);
    -> conversion_started;
    wait_until(accept_time + 10.0);
    start = 1'b0;
    fast_done_early = fast.done;
  endtask

  task automatic finish_conversion(input string name);
    wait_until(cycle_start(CYCLES) + 49.0);
    fast_code = fast.code;
    fast_done_late = fast.done;
    codes_checked++;
    if (slow_stage1.code !== fast.code) begin
      if (stage1_differs == 0) stage1_first = $sformatf("%s %0d against %0d", name, slow_stage1.code, fast.code);
      stage1_differs++;
    end
    if (slow_stage2.code !== fast.code) begin
      if (stage2_differs == 0) stage2_first = $sformatf("%s %0d against %0d", name, slow_stage2.code, fast.code);
      stage2_differs++;
    end
    wait_until(cycle_start(CYCLES) + 60.0);
    fast_busy_after = fast.busy;
  endtask

  function automatic string outcome();
    return $sformatf("code %0d (D %0d, F %0d), done %b then %b, busy %b after", fast_code, fast.coarse, fast.fine,
                     fast_done_early, fast_done_late, fast_busy_after);
  endfunction

  function automatic bit finished_well(input int expected);
    return fast_code === expected && fast_done_early === 1'b0 && fast_done_late === 1'b1 && fast_busy_after === 1'b0;
  endfunction

  // A case aimed at a given D and F fails as well when the reference does not put it there.
  task automatic convert_and_check(input string name, input real reset_level, input real signal_level,
                                   input int aimed_coarse, input int aimed_fine, output int code);
    int coarse, fine, expected;
    real residue;
    bit aimed;

    reference(reset_level, signal_level, expected, coarse, fine, residue);
    aimed = (aimed_coarse < 0 || coarse == aimed_coarse) && (aimed_fine < 0 || fine == aimed_fine);
    if (!aimed)
      $display("INFO %s: the reference gives D %0d and F %0d, not D %0d and F %0d", name, coarse, fine,
               aimed_coarse, aimed_fine);
    begin_conversion(reset_level, signal_level, 0);
    finish_conversion(name);
    code = fast_code;
    check(name, aimed && finished_well(expected),
          $sformatf("code %0d (D %0d, F %0d), done 0 then 1, busy 0 after", expected, coarse, fine), outcome());
    if (reference_margin < 1e-6)
      $display("INFO %s: a decision of the reference lies %.3g V from its threshold", name, reference_margin);
  endtask

  // outputs at their reset values
  function automatic string reset_state_misses();
    string misses = "";
    if (fast.code !== 12'd0) misses = {misses, " code"};
    if (fast.coarse !== 6'd0) misses = {misses, " coarse"};
    if (fast.fine !== 8'd0) misses = {misses, " fine"};
    if (fast.done !== 1'b0) misses = {misses, " done"};
    if (fast.busy !== 1'b0) misses = {misses, " busy"};
    for (int index = 0; index < LINES; index++)
      if (fast.lines[index] !== 1'b0) misses = {misses, " ", line_names[index]};
    if (misses == "") return "all at reset";
    return {"off:", misses};
  endfunction

  task automatic reset_in_conversion(input string name, input int cycle, input real reset_level,
                                     input real signal_level);
    string at_fall, before_release, after_release;
    int code;

    begin_conversion(reset_level, signal_level, 0);
    wait_until(cycle_start(cycle) + 123.4);
    rst_n = 1'b0;
    #0.1 at_fall = reset_state_misses();
    #567.6 before_release = reset_state_misses();
    #0.1 rst_n = 1'b1;

    // ir and rrefn close on the first edges after the release
    #60 after_release = "";
    if (fast.ir !== 1'b1) after_release = {after_release, " ir"};
    if (fast.rrefn !== 1'b1) after_release = {after_release, " rrefn"};
    if (after_release == "") after_release = "ir and rrefn closed";
    else after_release = {"open:", after_release};
    check(name, at_fall == "all at reset" && before_release == "all at reset"
          && after_release == "ir and rrefn closed",
          "all at reset at once, and while held, ir and rrefn closed 60 ns after release",
          {at_fall, " at once, ", before_release, " while held, ", after_release, " after release"});
    convert_and_check({name, "_next"}, reset_level, signal_level, -1, -1, code);
  endtask

  // cases
  int overrange_codes[21];
  int overrange_sums[21];

  initial begin : cases
    int code, coarse, fine, expected;
    real residue, difference;
    string misses;

    #333 rst_n = 1'b1;

    // start in each clk20 period of a clk5 cycle
    reference(1.4, 0.9, expected, coarse, fine, residue);
    for (int phase = 0; phase < 4; phase++) begin
      begin_conversion(1.4, 0.9, phase);
      finish_conversion($sformatf("start_phase_%0d", phase));
      check($sformatf("start_phase_%0d", phase), busy_rose == accept_time && finished_well(expected),
            $sformatf("taken %0.0f ns after start, code %0d (D %0d, F %0d), done 0 then 1, busy 0 after",
                      accept_time - started_at, expected, coarse, fine),
            $sformatf("taken %0.0f ns after start, %s", busy_rose - started_at, outcome()));
    end

    // ends of the fine count, under a ramp that parks after its last level and one that holds it
    for (int hold = 0; hold < 2; hold++) begin
      string suffix;
      ramp_holds = hold;
      suffix = hold ? "_hold" : "";
      difference = difference_for(5, THRESHOLD - (0.15 + RAMP_FIRST + 127 * RAMP_STEP) / 2);
      convert_and_check({"f_0", suffix}, 1.5, 1.5 - difference, 5, 0, code);
      difference = difference_for(8, THRESHOLD - RAMP_FIRST - 127 * RAMP_STEP + 0.3e-3);
      convert_and_check({"f_1", suffix}, 1.5, 1.5 - difference, 8, 1, code);
      difference = difference_for(12, THRESHOLD - RAMP_FIRST - RAMP_STEP / 2);
      convert_and_check({"f_127", suffix}, 1.5, 1.5 - difference, 12, 127, code);
      difference = difference_for(20, THRESHOLD - RAMP_FIRST / 2);
      convert_and_check({"f_128", suffix}, 1.5, 1.5 - difference, 20, 128, code);
    end
    ramp_holds = 1'b0;

    // coarse counts past the code's range, reset at vrefp
    convert_and_check("d_32", VREFP, VREFP - difference_for(32, THRESHOLD - 0.075), 32, -1, code);
    convert_and_check("d_33", VREFP, VREFP - difference_for(33, THRESHOLD - 0.075), 33, -1, code);

    // over-range differences, reset at vrefp
    for (int step = 0; step <= 20; step++) begin
      difference = 1.0 + 0.01 * step;
      reference(VREFP, VREFP - difference, code, coarse, fine, residue);
      overrange_sums[step] = 128 * coarse + fine;
      convert_and_check($sformatf("overrange_%0dmv", 1000 + 10 * step), VREFP, VREFP - difference, -1, -1,
                        overrange_codes[step]);
    end
    misses = "";
    for (int step = 1; step <= 20; step++)
      if (overrange_codes[step] < overrange_codes[step - 1])
        misses = {misses, $sformatf(" %0d after %0d at %0d mV", overrange_codes[step], overrange_codes[step - 1],
                                    1000 + 10 * step)};
    check("overrange_never_falls", misses == "", "no code below the one before", or_none(misses));
    misses = "";
    for (int step = 0; step <= 20; step++)
      if (overrange_sums[step] > 4095 && overrange_codes[step] != 4095)
        misses = {misses, $sformatf(" %0d at %0d mV", overrange_codes[step], 1000 + 10 * step)};
    check("overrange_saturates", misses == "", "4095 wherever 128 D + F passes it", or_none(misses));

    // start while busy, in every clk20 phase for eight clk5 cycles
    reference(1.5, 1.25, expected, coarse, fine, residue);
    busy_rises = 0;
    begin_conversion(1.5, 1.25, 0);
    wait_until(cycle_start(40) + 13.0);
    start = 1'b1;
    wait_until(cycle_start(48) + 13.0);
    start = 1'b0;
    finish_conversion("start_while_busy");
    wait_until(cycle_start(CYCLES + 3));
    check("start_while_busy", fast_code === expected && busy_rises == 1 && fast.busy === 1'b0
          && busy_fell - busy_rose == CYCLES * CLK5_PERIOD,
          $sformatf("code %0d, one conversion of %0.0f ns", expected, CYCLES * CLK5_PERIOD),
          $sformatf("code %0d, %0d conversions, busy for %0.0f ns, busy %b after", fast_code, busy_rises,
                    busy_fell - busy_rose, fast.busy));

    // asynchronous reset in the signal phase and in the ramp
    reset_in_conversion("reset_in_stage_one", 50, 1.4, 0.65);
    reset_in_conversion("reset_in_stage_two", 90, 1.55, 1.2);

    // switch lines slot by slot
    sample_controls = 1'b1;
    begin_conversion(1.45, 1.12, 0);
    finish_conversion("controls");
    wait_until(cycle_start(CYCLES) + 200.0);
    sample_controls = 1'b0;
    for (int index = 0; index < LINES; index++)
      check({"controls_", line_names[index]}, line_misses[index] == 0 && line_closes[index] == planned_closes[index],
            $sformatf("the plan in all %0d samples, %s", line_samples, closes_text(planned_closes[index])),
            $sformatf("%0d off, first %s, %s", line_misses[index], line_first[index], closes_text(line_closes[index])));

    // break-before-make in all three sequencers, through every conversion and reset so far
    for (int pair = 0; pair < fast.PAIRS; pair++) begin
      int overlaps, short_gaps;
      string first;
      overlaps = fast.overlaps[pair] + slow_stage1.overlaps[pair] + slow_stage2.overlaps[pair];
      short_gaps = fast.short_gaps[pair] + slow_stage1.short_gaps[pair] + slow_stage2.short_gaps[pair];
      first = "none";
      if (slow_stage2.pair_first[pair] != "") first = {slow_stage2.pair_first[pair], " in slow_stage2"};
      if (slow_stage1.pair_first[pair] != "") first = {slow_stage1.pair_first[pair], " in slow_stage1"};
      if (fast.pair_first[pair] != "") first = {fast.pair_first[pair], " in fast"};
      check({"break_before_make_", fast.first_names[pair], "_", fast.second_names[pair]},
            overlaps == 0 && short_gaps == 0,
            $sformatf("never both closed, each close %0.0f ns or more after the other opened", fast.GAP),
            $sformatf("%0d overlaps and %0d short gaps, first %s", overlaps, short_gaps, first));
    end

    // comparator at its longest delay in either stage
    check("stage_one_delay_20ns", stage1_differs == 0,
          $sformatf("the 10 ns code in all %0d conversions", codes_checked),
          $sformatf("%0d differ, first %s", stage1_differs, stage1_first));
    check("stage_two_delay_40ns", stage2_differs == 0,
          $sformatf("the 10 ns code in all %0d conversions", codes_checked),
          $sformatf("%0d differ, first %s", stage2_differs, stage2_first));

    // model supply pins, while idle
    misses = "";
    wait_until(cycle_start(CYCLES + 2));
    for (int trial = 0; trial < 5; trial++) begin
      case (trial)
        0: vdda = 2.9;
        1: vdda = 3.7;
        2: vddd = 1.0;
        3: vddd = 1.4;
        4: vss = 0.2;
      endcase
      #1 if (fast.decision !== 1'bx) misses = {misses, $sformatf(" known in trial %0d", trial)};
      vdda = 3.3;
      vddd = 1.2;
      vss = 0.0;
      @(posedge clk5) #20;
      if ((^fast.decision) === 1'bx) misses = {misses, $sformatf(" unknown after trial %0d", trial)};
    end
    check("model_supply_range", misses == "", "x while a supply is out of range, known after", or_none(misses));

    $display("RESULT checks=%0d planned=%0d", checks, CHECKS_PLANNED);
    $finish(0);
  end

  // stop by simulated time
  initial begin
    #2_000_000;
    $display("FAIL watchdog expected=the end within 2 ms got=still running");
    $finish(0);
  end

endmodule
