// Release sweep of the reset synchroniser and both dividers

`timescale 1ps/1fs

module tafxc_logic_tb #(
  parameter real    CK_DELAY_PS     = 60.0,
  parameter real    CLOCK_TO_OUT_PS = 157.0,
  parameter real    REMOVAL_PS      = 30.0,
  parameter real    RELEASE_PS      = 175.0,
  parameter integer SEED            = 1
);

  localparam real    PERIOD_PS       = 1.0e12 / 2.2e9;
  localparam real    HALF_PS         = PERIOD_PS / 2.0;
  localparam real    MARGIN_PS       = 100.0;
  localparam real    SAMPLE_PS       = 0.85 * HALF_PS;
  localparam integer DENSE_PS        = 30;
  localparam integer COARSE_PS       = 10;
  localparam integer MAX_RELEASES    = 400;
  localparam integer RUN_PERIODS     = 16;
  localparam integer RESET_PERIODS   = 6;
  localparam integer SETTLE_SAMPLES  = 3;
  localparam integer START_SAMPLES   = 10;
  localparam integer SHOWN_FAILURES  = 12;

  typedef enum {ASSERTING, HELD, WAITING, RUNNING} state_t;

  logic       clkp, clkn, rst_n;
  logic       ck, ckb, held, rsts_n;
  logic [3:0] phase1, phase2;

  tafxc_clocking #(
    .CK_DELAY_PS(CK_DELAY_PS), .CLOCK_TO_OUT_PS(CLOCK_TO_OUT_PS), .REMOVAL_PS(REMOVAL_PS),
    .RELEASE_PS(RELEASE_PS), .SEED(SEED)
  ) dut (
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
  integer     latency = 0;
  integer     first_stage_windows = 0;
  integer     windows_at_start = 0;
  logic       failed = 1'b0;
  logic [3:0] previous = 4'bx;
  logic [3:0] reset_pattern = 4'bx;
  realtime    release_time, last_rise, last_ck_edge, rsts_time;
  real        margin, smallest_margin = 1.0e9;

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
        $display("FAIL release %0d at %.1f ps after CLKP rises: %s (at %t)",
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
    return dut.second.master.violations + dut.second.slave.violations
         + dut.lo1.latch_i.violations + dut.lo1.latch_ib.violations
         + dut.lo1.latch_q.violations + dut.lo1.latch_qd.violations
         + dut.lo2.latch_i.violations + dut.lo2.latch_ib.violations
         + dut.lo2.latch_q.violations + dut.lo2.latch_qd.violations;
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
      last_ck_edge = $realtime;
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

  // count the CLKP edges up to RSTS_N
  always @(posedge clkp) begin
    last_rise = $realtime;
    edges_since_release = edges_since_release + 1;
  end

  // RSTS_N rises once, two or three edges after the release and far from both CK edges
  always @(rsts_n) begin
    if (rsts_n === 1'b1) begin
      rsts_time = $realtime;
      rsts_rises = rsts_rises + 1;
      latency = edges_since_release;
      if (state != WAITING && state != RUNNING) fail("RSTS_N rose in reset");
      if (latency < 2 || latency > 3) fail($sformatf("RSTS_N rose %0d CLKP edges after the release", latency));
      margin = rsts_time - last_ck_edge;
      @(ck);
      if ($realtime - rsts_time < margin) margin = $realtime - rsts_time;
      if (margin < smallest_margin) smallest_margin = margin;
      if (margin < MARGIN_PS) fail($sformatf("RSTS_N rose %.1f ps from a CK edge", margin));
    end else if (rsts_n === 1'b0 && (state == WAITING || state == RUNNING) && rst_n === 1'b1) begin
      fail("RSTS_N fell while released");
    end
  end

  initial begin
    $timeformat(-12, 1, " ps", 10);
    rst_n <= 1'b0;

    // densely around both edges of CLKP and of CK, coarsely elsewhere
    for (int k = -DENSE_PS; k <= DENSE_PS; k++) begin
      add_offset(0.0 + k);
      add_offset(HALF_PS + k);
      add_offset(CK_DELAY_PS + k);
      add_offset(CK_DELAY_PS + HALF_PS + k);
    end
    for (int k = 0; k * COARSE_PS < PERIOD_PS; k++) add_offset(1.0 * k * COARSE_PS);
    if (count > MAX_RELEASES) $fatal(1, "tafxc_logic_tb: %0d releases, room for %0d", count, MAX_RELEASES);
    $display("tafxc_logic_tb: %0d releases over a %.3f ps period", count, PERIOD_PS);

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
      windows_at_start = design_windows();
      release_time = $realtime;
      edges_since_release = (release_time - last_rise < REMOVAL_PS) ? 1 : 0;
      state = WAITING;
      samples_in_state = 0;
      rst_n = 1'b1;

      // assert again at the same place in the period
      repeat (RUN_PERIODS) @(posedge clkp);
      #(offsets[n]);
      if (state != RUNNING) fail("phases not running before the reset");
      rst_n = 1'b0;
      state = ASSERTING;
      samples_in_state = 0;
      repeat (RESET_PERIODS) @(posedge clkp);

      // judge this release
      if (rsts_rises != 1) fail($sformatf("RSTS_N rose %0d times", rsts_rises));
      if (design_windows() != windows_at_start)
        fail($sformatf("%0d window violations in the second stage or the dividers",
                       design_windows() - windows_at_start));
      if (failed) failures = failures + 1;
    end

    first_stage_windows = dut.first.violations;
    $display("tafxc_logic_tb: the first stage took %0d releases inside its window", first_stage_windows);
    $display("tafxc_logic_tb: RSTS_N rose at least %.1f ps from every CK edge", smallest_margin);
    if (shown > SHOWN_FAILURES) $display("tafxc_logic_tb: %0d more failed releases not shown", shown - SHOWN_FAILURES);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
