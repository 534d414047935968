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
  logic        intreset, csen, swap, cren, pedestal, subtract, stage2, busy, done;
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
      .vrefp(vrefp), .vrefn(vrefn), .ramp(ramp), .clk5(clk5), .clk20(clk20),
      .intreset(intreset), .csen(csen), .swap(swap), .cren(cren), .pedestal(pedestal),
      .subtract(subtract), .stage2(stage2), .decision(decision)
  );

  sequencer core (
      .clk20(clk20), .rst_n(rst_n), .clk5(clk5), .start(start), .decision(decision),
      .intreset(intreset), .csen(csen), .swap(swap), .cren(cren), .pedestal(pedestal),
      .subtract(subtract), .stage2(stage2), .busy(busy), .done(done),
      .code(code), .coarse(coarse), .fine(fine)
  );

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

  localparam int CHECKS_PLANNED = 52;

  logic clk5, clk20;
  logic rst_n = 1'b0, start = 1'b0, rsb = 1'b0;
  real  vdda = 3.3, vddd = 1.2, vss = 0.0, vrefp = VREFP, vrefn = VREFN;
  real  fd = 2.5, ramp = VTH;

  // the sequencer with 10 ns decisions, and with 40 ns in one stage
  channel_pair #(
      .STAGE1_DELAY(10.0), .STAGE2_DELAY(10.0), .OTA_OFFSET(OTA_OFFSET), .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
      .FOLLOWER_GAIN(GAIN), .FOLLOWER_DROP(DROP)
  ) fast (.*);

  channel_pair #(
      .STAGE1_DELAY(40.0), .STAGE2_DELAY(10.0), .OTA_OFFSET(OTA_OFFSET), .COMPARATOR_OFFSET(COMPARATOR_OFFSET),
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

  // controls against the cycle plan, in late p1 and in p2 of every cycle
  localparam int CONTROLS = 7;
  string control_names[CONTROLS] = '{"intreset", "csen", "swap", "cren", "pedestal", "subtract", "stage2"};
  int    control_misses[CONTROLS];
  string control_first[CONTROLS];
  int    control_samples;

  always @(conversion_started) if (sample_controls) begin : plan_check
    logic registered;
    logic [CONTROLS-1:0] expected, care, got;
    bit reference_phase, signal_phase, final_phase;

    control_samples = 0;
    for (int index = 0; index < CONTROLS; index++) begin
      control_misses[index] = 0;
      control_first[index] = "none";
    end

    for (int cycle = 0; cycle <= CYCLES; cycle++) begin
      wait_until(cycle_start(cycle) + 49.0);
      registered = fast.decision;

      reference_phase = cycle >= 2 && cycle < 34;
      signal_phase = cycle >= 38 && cycle < 70;
      final_phase = cycle >= 70 && cycle < 73;
      expected = {cycle == 0 || cycle == CYCLES,
                  reference_phase || signal_phase,
                  signal_phase,
                  cycle == 1 || reference_phase || signal_phase || final_phase,
                  cycle == 1,
                  (reference_phase || signal_phase || final_phase) && registered,
                  cycle >= 73 && cycle <= 105};
      // swap steers nothing while Cs is idle
      care = {1'b1, 1'b1, reference_phase || signal_phase, 1'b1, 1'b1, 1'b1, 1'b1};

      for (int half = 0; half < 2; half++) begin
        wait_until(cycle_start(cycle) + (half ? 190.0 : 90.0));
        got = {fast.intreset, fast.csen, fast.swap, fast.cren, fast.pedestal, fast.subtract, fast.stage2};
        control_samples++;
        for (int index = 0; index < CONTROLS; index++)
          if (care[CONTROLS-1-index] && (got[CONTROLS-1-index] !== expected[CONTROLS-1-index]
                                         || expected[CONTROLS-1-index] === 1'bx)) begin
            if (control_misses[index] == 0)
              control_first[index] = $sformatf("cycle %0d %s read %b", cycle, half ? "p2" : "p1",
                                               got[CONTROLS-1-index]);
            control_misses[index]++;
          end
      end
    end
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
    if (fast.intreset !== 1'b1) misses = {misses, " intreset"};
    if (fast.csen !== 1'b0) misses = {misses, " csen"};
    if (fast.swap !== 1'b0) misses = {misses, " swap"};
    if (fast.cren !== 1'b0) misses = {misses, " cren"};
    if (fast.pedestal !== 1'b0) misses = {misses, " pedestal"};
    if (fast.subtract !== 1'b0) misses = {misses, " subtract"};
    if (fast.stage2 !== 1'b0) misses = {misses, " stage2"};
    if (misses == "") return "all at reset";
    return {"off:", misses};
  endfunction

  task automatic reset_in_conversion(input string name, input int cycle, input real reset_level,
                                     input real signal_level);
    string at_fall, before_release;
    int code;

    begin_conversion(reset_level, signal_level, 0);
    wait_until(cycle_start(cycle) + 123.4);
    rst_n = 1'b0;
    #0.1 at_fall = reset_state_misses();
    #567.6 before_release = reset_state_misses();
    #0.1 rst_n = 1'b1;
    check(name, at_fall == "all at reset" && before_release == "all at reset",
          "all at reset at once, and while held", {at_fall, " at once, ", before_release, " while held"});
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

    // controls cycle by cycle
    sample_controls = 1'b1;
    begin_conversion(1.45, 1.12, 0);
    finish_conversion("controls");
    wait_until(cycle_start(CYCLES) + 195.0);
    sample_controls = 1'b0;
    for (int index = 0; index < CONTROLS; index++)
      check({"controls_", control_names[index]}, control_misses[index] == 0,
            $sformatf("the plan in all %0d samples", control_samples),
            $sformatf("%0d off, first %s", control_misses[index], control_first[index]));

    // comparator at its longest delay in either stage
    check("stage_one_delay_40ns", stage1_differs == 0,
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
