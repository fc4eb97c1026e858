// Release sweep of the reset synchroniser and both dividers

`timescale 1ps/1fs

module tafxc_logic_tb #(
  parameter         CORNER           = "typical",
  parameter real    RELEASE_SHIFT_PS = 0.0,
  parameter integer SEED             = 1
);

  localparam real    PERIOD_PS       = 1.0e12 / 2.2e9;
  localparam real    HALF_PS         = PERIOD_PS / 2.0;
  localparam real    SAMPLE_PS       = 0.85 * HALF_PS;
  localparam real    LAUNCH_SLACK_PS = 60.0;
  localparam real    PULSE_LOW       = 0.9;
  localparam real    PULSE_HIGH      = 1.1;
  localparam integer DENSE_PS        = 30;
  localparam integer COARSE_PS       = 10;
  localparam integer MAX_RELEASES    = 400;
  localparam integer RUN_PERIODS     = 16;
  localparam integer RESET_PERIODS   = 6;
  localparam integer SETTLE_SAMPLES  = 3;
  localparam integer START_SAMPLES   = 10;
  localparam integer SHOWN_FAILURES  = 12;
  localparam integer DESIGNED_RISES  = 2;

  typedef enum {ASSERTING, HELD, WAITING, RUNNING} state_t;

  logic       clkp, clkn, rst_n;
  logic       ck, ckb, held, rsts_n;
  logic [3:0] phase1, phase2;

  tafxc_clocking #(.CORNER(CORNER), .RELEASE_SHIFT_PS(RELEASE_SHIFT_PS), .SEED(SEED)) dut (
    .clkp(clkp), .clkn(clkn), .rst_n(rst_n),
    .ck(ck), .ckb(ckb), .held(held), .rsts_n(rsts_n),
    .phase1(phase1), .phase2(phase2)
  );

  state_t     state = ASSERTING;
  real        offsets [0:MAX_RELEASES-1];
  integer     count = 0;
  integer     release_index = -1;
  integer     failures = 0;
  integer     shown = 0;
  integer     samples_in_state = 0;
  integer     rsts_rises = 0;
  integer     edges_since_release = 0;
  integer     falls = 0;
  integer     fall_rises [0:3];
  integer     latency, expected;
  integer     first_stage_windows = 0;
  integer     deferred_releases = 0;
  integer     windows_at_start = 0;
  integer     receiver_starts [1:2];
  logic       failed = 1'b0;
  logic [3:0] previous = 4'bx;
  logic [3:0] reset_pattern = 4'bx;
  realtime    fall_times [0:3];
  realtime    rise_times [1:2][0:3];
  realtime    release_time, last_rise, last_ck_rise, rsts_time, launch;
  real        after_ck, earliest_after_ck = 1.0e9, latest_after_ck = -1.0e9;
  real        release_ps;

  // clock at 2.2 GHz
  initial begin
    clkp = 1'b0;
    clkn = 1'b1;
    forever begin
      #(HALF_PS);
      clkp = ~clkp;
      clkn = ~clkn;
    end
  end

  // record a failed check, once for each release
  task fail(input string what);
    if (!failed) begin
      failed = 1'b1;
      if (shown < SHOWN_FAILURES)
        $display("FAIL %0s release %0d at %.1f ps after CLKP rises: %s (at %t)", CORNER,
                 release_index, release_index >= 0 ? offsets[release_index] : 0.0, what, $realtime);
      shown = shown + 1;
    end
  endtask

  function automatic logic one_hot(input logic [3:0] value);
    return !$isunknown(value) && $countones(value) == 1;
  endfunction

  function automatic logic [3:0] next_phase(input logic [3:0] value);
    return {value[2:0], value[3]};
  endfunction

  // window violations that the design must never make
  function automatic integer design_windows();
    return dut.second.master.violations + dut.second.slave.violations + dut.second.third.violations
         + dut.lo1.violations + dut.lo2.violations;
  endfunction

  // add one release time, folded into one period
  task add_offset(input real value);
    real folded;
    folded = value;
    while (folded < 0.0) folded = folded + PERIOD_PS;
    while (folded >= PERIOD_PS) folded = folded - PERIOD_PS;
    if (count < MAX_RELEASES) offsets[count] = folded;
    count = count + 1;
  endtask

  // sample the phases late in every half period of CK
  always @(ck) begin
    if (ck === 1'b0 || ck === 1'b1) begin
      if (ck === 1'b1) last_ck_rise = $realtime;
      #(SAMPLE_PS);
      samples_in_state = samples_in_state + 1;
      if (phase1 !== phase2) fail($sformatf("receivers differ, %b and %b", phase1, phase2));
      case (state)
        ASSERTING: begin
          if (samples_in_state >= SETTLE_SAMPLES) begin
            state = HELD;
            samples_in_state = 0;
            if ($isunknown(reset_pattern)) reset_pattern = phase1;
          end
        end
        HELD: begin
          if (!one_hot(phase1)) fail($sformatf("phases %b in reset", phase1));
          else if (phase1 !== reset_pattern) fail($sformatf("phases %b in reset, %b before", phase1, reset_pattern));
          if (rsts_n !== 1'b0) fail("RSTS_N high in reset");
        end
        WAITING: begin
          if (!one_hot(phase1)) fail($sformatf("phases %b before the start", phase1));
          else if (phase1 === next_phase(previous)) begin
            if (rsts_n !== 1'b1) fail("phases run while RSTS_N is low");
            state = RUNNING;
          end else if (phase1 !== previous) fail($sformatf("first step from %b to %b", previous, phase1));
          else if (samples_in_state > START_SAMPLES) fail("phases never started");
        end
        RUNNING: begin
          if (!one_hot(phase1)) fail($sformatf("phases %b while running", phase1));
          else if (phase1 !== next_phase(previous)) fail($sformatf("step from %b to %b", previous, phase1));
        end
      endcase
      previous = phase1;
    end
  end

  // no two phases high at once, except while reset is being asserted
  always @(phase1 or phase2) begin
    if (state != ASSERTING && ($countones(phase1) > 1 || $countones(phase2) > 1))
      fail($sformatf("overlapping phases %b and %b", phase1, phase2));
  end

  // Check every pulse of a running divider for width and spacing. Pulses that began before the release or end in
  // reset are left out, because reset holds or cuts them by design.
  task automatic watch_phase(input integer receiver, input integer index, input logic value);
    realtime now, width, spacing;
    now = $realtime;
    if (value === 1'b1) begin
      if (state == WAITING || state == RUNNING) begin
        if (receiver_starts[receiver] < 0) receiver_starts[receiver] = falls;
        spacing = now - rise_times[receiver][index];
        if (rise_times[receiver][index] > release_time
            && (spacing < 2.0 * PERIOD_PS - 1.0 || spacing > 2.0 * PERIOD_PS + 1.0))
          fail($sformatf("phase %0d of receiver %0d repeats after %.1f ps", index, receiver, spacing));
      end
      rise_times[receiver][index] = now;
    end else if (value === 1'b0 && rst_n === 1'b1 && state != ASSERTING
                 && rise_times[receiver][index] > release_time) begin
      width = now - rise_times[receiver][index];
      if (width < PULSE_LOW * HALF_PS || width > PULSE_HIGH * HALF_PS)
        fail($sformatf("phase %0d of receiver %0d high for %.1f ps", index, receiver, width));
    end
  endtask

  for (genvar index = 0; index < 4; index++) begin : pulses
    always @(phase1[index]) watch_phase(1, index, phase1[index]);
    always @(phase2[index]) watch_phase(2, index, phase2[index]);
  end

  // count the CLKP edges up to RSTS_N
  always @(posedge clkp) begin
    last_rise = $realtime;
    edges_since_release = edges_since_release + 1;
  end

  always @(negedge clkp) begin
    fall_times[falls % 4] = $realtime;
    fall_rises[falls % 4] = edges_since_release;
    falls = falls + 1;
  end

  // RSTS_N rises once, on the designed CLKP fall, and drops at once with RST_N
  always @(rsts_n) begin
    if (rsts_n === 1'b1) begin
      rsts_time = $realtime;
      rsts_rises = rsts_rises + 1;
      if (state != WAITING && state != RUNNING) fail("RSTS_N rose in reset");

      // find the CLKP fall that launched it
      launch = rsts_time - release_ps;
      latency = -1;
      for (int k = 1; k <= 4 && k <= falls; k++) begin
        if (latency < 0 && fall_times[(falls - k) % 4] <= launch + LAUNCH_SLACK_PS)
          latency = fall_rises[(falls - k) % 4];
      end
      expected = DESIGNED_RISES + (dut.first.deferred ? 1 : 0);
      if (latency != expected)
        fail($sformatf("RSTS_N launched %0d CLKP rises after the release, %0d designed", latency, expected));

      after_ck = rsts_time - last_ck_rise;
      if (after_ck < earliest_after_ck) earliest_after_ck = after_ck;
      if (after_ck > latest_after_ck) latest_after_ck = after_ck;
    end else if (rsts_n === 1'b0 && (state == WAITING || state == RUNNING) && rst_n === 1'b1) begin
      fail("RSTS_N fell while released");
    end
  end

  initial begin
    $timeformat(-12, 1, " ps", 10);
    rst_n <= 1'b0;
    receiver_starts[1] = -1;
    receiver_starts[2] = -1;
    release_time = 0.0;
    for (int k = 0; k < 4; k++) begin
      rise_times[1][k] = -1.0e9;
      rise_times[2][k] = -1.0e9;
    end
    #0;
    release_ps = dut.second.RELEASE_PS;

    // densely around both edges of CLKP and of CK, coarsely elsewhere
    for (int k = -DENSE_PS; k <= DENSE_PS; k++) begin
      add_offset(0.0 + k);
      add_offset(HALF_PS + k);
      add_offset(dut.CK_RISE_PS + k);
      add_offset(dut.CK_FALL_PS + HALF_PS + k);
    end
    for (int k = 0; k * COARSE_PS < PERIOD_PS; k++) add_offset(1.0 * k * COARSE_PS);
    if (count > MAX_RELEASES) $fatal(1, "tafxc_logic_tb: %0d releases, room for %0d", count, MAX_RELEASES);
    $display("tafxc_logic_tb: %0s, %0d releases over a %.3f ps period", CORNER, count, PERIOD_PS);

    repeat (RESET_PERIODS) @(posedge clkp);
    if (state != HELD || $isunknown(reset_pattern)) $fatal(1, "tafxc_logic_tb: the phases never settled in reset");
    $display("tafxc_logic_tb: phases %b in reset", reset_pattern);

    for (int n = 0; n < count; n++) begin
      // release
      @(posedge clkp);
      #(offsets[n]);
      release_index = n;
      failed = 1'b0;
      rsts_rises = 0;
      receiver_starts[1] = -1;
      receiver_starts[2] = -1;
      windows_at_start = design_windows();
      release_time = $realtime;
      edges_since_release = (release_time - last_rise < dut.REMOVAL_PS) ? 1 : 0;
      state = WAITING;
      samples_in_state = 0;
      rst_n = 1'b1;

      // assert again at the same place in the period
      repeat (RUN_PERIODS) @(posedge clkp);
      #(offsets[n]);
      if (state != RUNNING) fail("phases not running before the reset");
      if (receiver_starts[1] != receiver_starts[2])
        fail($sformatf("receivers started %0d CLKP periods apart", receiver_starts[1] - receiver_starts[2]));
      if (dut.first.deferred) deferred_releases = deferred_releases + 1;
      rst_n = 1'b0;
      state = ASSERTING;
      samples_in_state = 0;
      #(PERIOD_PS);
      if (rsts_n !== 1'b0) fail("RSTS_N still high a CLKP period after RST_N fell");
      repeat (RESET_PERIODS) @(posedge clkp);

      // judge this release
      if (rsts_rises != 1) fail($sformatf("RSTS_N rose %0d times", rsts_rises));
      if (design_windows() != windows_at_start)
        fail($sformatf("%0d window violations in the second stage, the third latch or the dividers",
                       design_windows() - windows_at_start));
      if (failed) failures = failures + 1;
    end

    first_stage_windows = dut.first.violations;
    $display("tafxc_logic_tb: the first stage took %0d releases inside its window, %0d of them a period late",
             first_stage_windows, deferred_releases);
    $display("tafxc_logic_tb: window violations, master %0d, slave %0d, third latch %0d, dividers %0d and %0d",
             dut.second.master.violations, dut.second.slave.violations, dut.second.third.violations,
             dut.lo1.violations, dut.lo2.violations);
    $display("tafxc_logic_tb: RSTS_N rose %.1f to %.1f ps after CK's rise", earliest_after_ck, latest_after_ck);
    if (shown > SHOWN_FAILURES) $display("tafxc_logic_tb: %0d more failed releases not shown", shown - SHOWN_FAILURES);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
