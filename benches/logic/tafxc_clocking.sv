// Clocking models around tafxc_sync

`timescale 1ps/1fs

// Latch with a capture window
//
// The stored node follows d while open. While closed, an asserted reset lets the keeper pull the node to
// RESET_VALUE, as the loop's NAND or NOR gate forces its output. A change of d, or a release of reset, within
// SETUP_PS before or HOLD_PS after the closing edge resolves to one of the two candidate values, drawn from the
// instance's own seed, and only after a random part of SETTLE_PS. Opening or reset ends the wait early.
module tafxc_window_latch #(
  parameter bit     OPEN_HIGH   = 1'b1,
  parameter bit     RESET_VALUE = 1'b0,
  parameter real    SETUP_PS    = 15.0,
  parameter real    HOLD_PS     = 15.0,
  parameter real    SETTLE_PS   = 40.0,
  parameter integer SEED        = 1
) (
  input  logic enable,
  input  logic d,
  input  logic reset,
  output logic s
);

  integer  seed = SEED;
  integer  violations = 0;
  integer  token = 0;
  logic    open;
  logic    open_seen, d_seen, d_before, reset_seen, stored;
  logic    value_now, value_before, value_late;
  logic    data_changed, released, closing;
  realtime now, d_time, release_time, close_time;

  assign open = OPEN_HIGH ? enable : ~enable;

  initial begin
    d_time = -1.0e9;
    release_time = -1.0e9;
    close_time = -1.0e9;
  end

  // finish a resolution unless something newer has driven the node
  task automatic settle(input logic value, input integer ticket, input real wait_ps);
    #(wait_ps);
    if (ticket == token) s = value;
  endtask

  // pick one of two candidates and let the node settle to it
  task resolve(input logic first, input logic second);
    logic chosen;
    real  wait_ps;
    violations = violations + 1;
    chosen = (($random(seed) >>> 16) & 1) ? first : second;
    wait_ps = SETTLE_PS * (($random(seed) >>> 8) & 1023) / 1023.0;
    stored = chosen;
    token = token + 1;
    fork
      settle(chosen, token, wait_ps);
    join_none
  endtask

  function automatic logic known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  always @(open or d or reset) begin
    now = $realtime;

    // note what changed
    data_changed = (d !== d_seen);
    if (data_changed) begin
      d_before = d_seen;
      d_seen = d;
      d_time = now;
    end
    released = (reset_seen === 1'b1 && reset === 1'b0);
    if (released) release_time = now;
    reset_seen = reset;
    closing = (open_seen === 1'b1 && open === 1'b0);
    open_seen = open;

    if (open === 1'b1) begin
      // follow d
      token = token + 1;
      stored = d;
      s = d;
    end else if (open === 1'b0 && closing) begin
      // capture, with the values on either side of a late change
      close_time = now;
      value_now = (reset === 1'b1) ? RESET_VALUE : d;
      value_before = value_now;
      if (now - d_time < SETUP_PS && reset !== 1'b1) value_before = d_before;
      if (now - release_time < SETUP_PS) value_before = RESET_VALUE;
      if (known(value_now) && known(value_before) && value_now !== value_before) begin
        resolve(value_before, value_now);
      end else begin
        stored = value_now;
        token = token + 1;
        s = value_now;
      end
    end else if (open === 1'b0 && reset === 1'b1) begin
      // pull to the reset value
      stored = RESET_VALUE;
      token = token + 1;
      s = RESET_VALUE;
    end else if (open === 1'b0 && now - close_time < HOLD_PS && (data_changed || released)) begin
      // resolve a change just after closing
      value_late = (reset === 1'b0) ? d : RESET_VALUE;
      if (known(value_late) && known(stored) && value_late !== stored) resolve(stored, value_late);
    end else if (open === 1'b0 && reset !== 1'b0 && stored !== RESET_VALUE) begin
      stored = 1'bx;
      token = token + 1;
      s = 1'bx;
    end else if (open !== 1'b0 && open !== 1'b1 && stored !== d) begin
      // lose the value on an unknown clock
      stored = 1'bx;
      token = token + 1;
      s = 1'bx;
    end
  end

endmodule


// Clock receiver, CLKP to CK through four inverters
module tafxc_clock_receiver #(
  parameter real RISE_PS = 160.0,
  parameter real FALL_PS = 163.0
) (
  input  logic clkp,
  input  logic clkn,
  output logic ck,
  output logic ckb
);

  always @(clkp) ck <= #(clkp === 1'b1 ? RISE_PS : FALL_PS) clkp;
  always @(clkn) ckb <= #(clkn === 1'b1 ? FALL_PS : RISE_PS) clkn;

endmodule


// First stage, the kit flip-flop around tafxc_sync
//
// tafxc_sync sees its clock and reset LEAD_PS late, so a release can be placed on either side of a clock edge once
// the edge is known. A release within RECOVERY_PS before or REMOVAL_PS after a rising edge is taken on that edge or
// on the next one at random. When it is taken, held settles up to SETTLE_PS late.
module tafxc_first_stage #(
  parameter real    CLOCK_TO_OUT_PS = 157.0,
  parameter real    RECOVERY_PS     = 40.0,
  parameter real    REMOVAL_PS      = 30.0,
  parameter real    SETTLE_PS       = 60.0,
  parameter real    LEAD_PS         = 100.0,
  parameter integer SEED            = 11
) (
  input  logic clk,
  input  logic rst_n,
  output logic held
);

  localparam real STEP_PS = 0.5;

  logic    clk_late, rst_late, held_raw, taken;
  integer  seed = SEED;
  integer  violations = 0;
  realtime last_rise, release_time, edge_time;
  real     extra_ps = 0.0;
  logic    deferred = 1'b0;

  tafxc_sync sync (
    .clk   (clk_late),
    .rst_n (rst_late),
    .held  (held_raw)
  );

  initial begin
    last_rise = -1.0e9;
    if (LEAD_PS <= RECOVERY_PS + REMOVAL_PS + STEP_PS || CLOCK_TO_OUT_PS < LEAD_PS)
      $fatal(1, "tafxc_first_stage: LEAD_PS must exceed the window and stay below the clock to output delay");
  end

  always @(clk) begin
    if (clk === 1'b1) last_rise = $realtime;
    clk_late <= #(LEAD_PS) clk;
  end

  // assert at once
  always @(rst_n) if (rst_n !== 1'b1) rst_late <= #(LEAD_PS) rst_n;

  // release on the near or the far side of a close edge
  always @(rst_n) begin
    if (rst_n === 1'b1) begin
      release_time = $realtime;
      deferred = 1'b0;
      #(RECOVERY_PS);
      if (last_rise > release_time || release_time - last_rise < REMOVAL_PS) begin
        edge_time = last_rise;
        violations = violations + 1;
        taken = ($random(seed) >>> 16) & 1;
        if (taken) begin
          extra_ps = SETTLE_PS * (($random(seed) >>> 8) & 1023) / 1023.0;
          rst_late <= #(edge_time + LEAD_PS - STEP_PS - $realtime) 1'b1;
        end else begin
          deferred = 1'b1;
          rst_late <= #(edge_time + LEAD_PS + STEP_PS - $realtime) 1'b1;
        end
      end else begin
        rst_late <= #(release_time + LEAD_PS - $realtime) 1'b1;
      end
    end
  end

  always @(held_raw) begin
    held <= #(CLOCK_TO_OUT_PS - LEAD_PS + extra_ps) held_raw;
    extra_ps = 0.0;
  end

endmodule


// Second stage and third latch
//
// The master is open while CLKP is low and takes held (Q of the flip-flop through an inverter) on CLKP's rise. The slave, open while CLKP is high, passes it
// through the NAND to so, and the third latch, open while CLKP is low, passes so on CLKP's next fall to the NOR with
// the narrow stack, the output NAND and the buffer. RST_N low sets so and clears RSTS_N at once.
module tafxc_second_stage #(
  parameter real    INVERTER_PS     = 15.0,
  parameter real    GATE_PS         = 25.0,
  parameter real    SLAVE_PS        = 92.7,
  parameter real    RELEASE_PS      = 243.5,
  parameter real    OUTPUT_PS       = 40.0,
  parameter real    ASSERT_PS       = 150.0,
  parameter real    MASTER_SETUP_PS = 131.0,
  parameter real    SETUP_PS        = 20.0,
  parameter real    HOLD_PS         = 10.0,
  parameter real    SETTLE_PS       = 40.0,
  parameter integer SEED            = 21
) (
  input  logic clkp,
  input  logic rst_n,
  input  logic held,
  output logic rsts_n
);

  logic rst, forced, m, mb, sl, so, tl, to;

  initial if (RELEASE_PS <= OUTPUT_PS)
    $fatal(1, "tafxc_second_stage: RELEASE_PS must exceed OUTPUT_PS");

  assign #(INVERTER_PS) rst = ~rst_n;
  assign forced = ~rst_n;

  // Master, open while CLKP is low. Its keeper sets m while rst holds mb low, as in the schematic.
  tafxc_window_latch #(
    .OPEN_HIGH(1'b0), .RESET_VALUE(1'b1),
    .SETUP_PS(MASTER_SETUP_PS), .HOLD_PS(HOLD_PS), .SETTLE_PS(SETTLE_PS), .SEED(SEED)
  ) master (
    .enable(clkp), .d(held), .reset(rst), .s(m)
  );

  assign #(GATE_PS) mb = ~(m | rst);

  // slave, open while CLKP is high
  tafxc_window_latch #(
    .OPEN_HIGH(1'b1), .RESET_VALUE(1'b0),
    .SETUP_PS(SETUP_PS), .HOLD_PS(HOLD_PS), .SETTLE_PS(SETTLE_PS), .SEED(SEED + 1)
  ) slave (
    .enable(clkp), .d(mb), .reset(forced), .s(sl)
  );

  // slave NAND, the transmission gate's delay included
  assign #(GATE_PS, SLAVE_PS) so = ~(sl & rst_n);

  // third latch, open while CLKP is low, its keeper sets tl while rst holds to low
  tafxc_window_latch #(
    .OPEN_HIGH(1'b0), .RESET_VALUE(1'b1),
    .SETUP_PS(SETUP_PS), .HOLD_PS(HOLD_PS), .SETTLE_PS(SETTLE_PS), .SEED(SEED + 2)
  ) third (
    .enable(clkp), .d(so), .reset(rst), .s(tl)
  );

  // NOR with the narrow stack, then the output NAND and buffer
  assign #(RELEASE_PS - OUTPUT_PS, GATE_PS) to = ~(tl | rst);
  assign #(OUTPUT_PS, ASSERT_PS) rsts_n = to & rst_n;

endmodule


// Divider by two with four 25% phases
//
// The phases step on every CK and CKB rise, starting with the first CK rise after the release. A release that falls
// into one of the sensitive windows found by the release sweep on transistors counts as a violation and, drawn from
// the instance's own seed, starts cleanly, starts a CK period later or gives a short first pulse. The windows are
// given in ps after CK's rise. The sweep stepped the release by 5 ps, so each window is widened by half a step.
module tafxc_divider #(
  parameter         CORNER      = "typical",
  parameter real    RISE_PS     = 70.0,
  parameter real    FALL_PS     = 60.0,
  parameter real    SHORTEST_PS = 25.0,
  parameter real    STEP_PS     = 5.0,
  parameter integer SEED        = 31
) (
  input  logic ck,
  input  logic ckb,
  input  logic rstn,
  output logic p0,
  output logic p90,
  output logic p180,
  output logic p270
);

  integer     seed = SEED;
  integer     violations = 0;
  integer     outcome;
  integer     skipped_rises = 0;
  integer     step = 0;
  integer     token = 0;
  logic       armed = 1'b0;
  logic       running = 1'b0;
  logic       short_first = 1'b0;
  logic [3:0] shown;
  realtime    last_rise, period, offset;
  real        late_ps;

  initial begin
    last_rise = -1.0e9;
    period = 1.0e12 / 2.2e9;
  end

  function automatic logic in_window(input real value, input real opening, input real closing);
    return value >= opening - STEP_PS / 2.0 && value <= closing + STEP_PS / 2.0;
  endfunction

  // measured sensitive releases
  function automatic logic sensitive(input real after_rise);
    if (CORNER == "slow_hot")
      return in_window(after_rise, 41.0, 66.0) || in_window(after_rise, 286.0, 316.0)
          || in_window(after_rise, 401.0, 406.0) || in_window(after_rise, 426.0, 426.0);
    return in_window(after_rise, 3.0, 118.0) || in_window(after_rise, 218.0, 248.0)
        || in_window(after_rise, 442.0, 452.0);
  endfunction

  // show a phase late unless the divider has moved on
  task automatic show(input integer index, input real wait_ps, input integer ticket);
    #(wait_ps);
    if (ticket == token && running) shown[index] = 1'b1;
  endtask

  // step to the next phase
  task advance;
    step = (step + 1) % 4;
    token = token + 1;
    shown = 4'b0000;
    if (short_first) begin
      short_first = 1'b0;
      late_ps = 0.1 * period / 2.0 + (($random(seed) >>> 8) & 1023) / 1023.0 * (0.9 * period / 2.0 - SHORTEST_PS);
      fork
        show(step, late_ps, token);
      join_none
    end else begin
      shown[step] = 1'b1;
    end
  endtask

  always @(posedge ck) begin
    if (last_rise > 0.0) period = $realtime - last_rise;
    last_rise = $realtime;
    if (armed && skipped_rises > 0) begin
      skipped_rises = skipped_rises - 1;
    end else if (armed) begin
      armed = 1'b0;
      running = 1'b1;
      advance;
    end else if (running) begin
      advance;
    end
  end

  always @(posedge ckb) if (running) advance;

  // hold, release or lose the phases
  always @(rstn) begin
    token = token + 1;
    armed = 1'b0;
    running = 1'b0;
    short_first = 1'b0;
    skipped_rises = 0;
    if (rstn === 1'b0) begin
      step = 0;
      shown = 4'b0001;
    end else if (rstn === 1'b1) begin
      armed = 1'b1;
      offset = $realtime - last_rise;
      while (offset >= period) offset = offset - period;
      if (sensitive(offset)) begin
        violations = violations + 1;
        outcome = (($random(seed) >>> 16) & 32767) % 3;
        if (outcome == 1) skipped_rises = 1;
        if (outcome == 2) short_first = 1'b1;
      end
    end else begin
      shown = 4'bxxxx;
    end
  end

  // decode, with a slower rise for the gap between phases
  assign #(RISE_PS, FALL_PS) p0   = shown[0];
  assign #(RISE_PS, FALL_PS) p90  = shown[1];
  assign #(RISE_PS, FALL_PS) p180 = shown[2];
  assign #(RISE_PS, FALL_PS) p270 = shown[3];

endmodule


// Clock receiver, reset synchroniser and both dividers
//
// The delays come from the block testbench tafxc_clk_tb at 2.2 GHz. SLAVE_PS runs from CLKP's rise to so and
// RELEASE_PS from CLKP's fall to RSTS_N, which puts RSTS_N 311 ps (typical), 359 ps (slow_hot) and 284 ps (fast_cold)
// after CK's rise. CLOCK_TO_OUT_PS runs from CLKP's rise to the fall of held and is the latest of the testbench's eight
// releases. MASTER_SETUP_PS is the latest arrival of held that the master still takes, found by moving the capture
// edge. The dividers have not been swept at fast_cold, so fast_cold uses the typical windows. RELEASE_SHIFT_PS moves RSTS_N for a negative test of the bench.
module tafxc_clocking #(
  parameter         CORNER          = "typical",
  parameter real    CK_RISE_PS      = CORNER == "slow_hot" ? 248.7 : CORNER == "fast_cold" ? 109.2 : 159.7,
  parameter real    CK_FALL_PS      = CORNER == "slow_hot" ? 246.7 : CORNER == "fast_cold" ? 110.5 : 162.9,
  parameter real    CLOCK_TO_OUT_PS = CORNER == "slow_hot" ? 380.9 : CORNER == "fast_cold" ? 145.3 : 216.3,
  parameter real    MASTER_SETUP_PS = CORNER == "slow_hot" ?  54.7 : CORNER == "fast_cold" ?  23.2 :  31.5,
  parameter real    SLAVE_PS        = CORNER == "slow_hot" ? 122.8 : CORNER == "fast_cold" ?  47.2 :  69.7,
  parameter real    RELEASE_PS      = CORNER == "slow_hot" ? 380.8 : CORNER == "fast_cold" ? 165.7 : 243.5,
  parameter real    ASSERT_PS       = CORNER == "slow_hot" ? 225.1 : CORNER == "fast_cold" ?  99.6 : 147.0,
  parameter real    RECOVERY_PS     = 40.0,
  parameter real    REMOVAL_PS      = 30.0,
  parameter real    RELEASE_SHIFT_PS = 0.0,
  parameter integer SEED            = 1
) (
  input  logic       clkp,
  input  logic       clkn,
  input  logic       rst_n,
  output logic       ck,
  output logic       ckb,
  output logic       held,
  output logic       rsts_n,
  output logic [3:0] phase1,
  output logic [3:0] phase2
);

  initial if (CORNER != "typical" && CORNER != "slow_hot" && CORNER != "fast_cold")
    $fatal(1, "tafxc_clocking: no measured timing for corner %0s", CORNER);

  tafxc_clock_receiver #(.RISE_PS(CK_RISE_PS), .FALL_PS(CK_FALL_PS)) receiver (
    .clkp(clkp), .clkn(clkn), .ck(ck), .ckb(ckb)
  );

  tafxc_first_stage #(
    .CLOCK_TO_OUT_PS(CLOCK_TO_OUT_PS), .RECOVERY_PS(RECOVERY_PS), .REMOVAL_PS(REMOVAL_PS), .SEED(SEED + 10)
  ) first (
    .clk(clkp), .rst_n(rst_n), .held(held)
  );

  tafxc_second_stage #(
    .SLAVE_PS(SLAVE_PS), .RELEASE_PS(RELEASE_PS + RELEASE_SHIFT_PS), .ASSERT_PS(ASSERT_PS),
    .MASTER_SETUP_PS(MASTER_SETUP_PS), .SEED(SEED + 20)
  ) second (
    .clkp(clkp), .rst_n(rst_n), .held(held), .rsts_n(rsts_n)
  );

  tafxc_divider #(.CORNER(CORNER), .SEED(SEED + 30)) lo1 (
    .ck(ck), .ckb(ckb), .rstn(rsts_n),
    .p0(phase1[0]), .p90(phase1[1]), .p180(phase1[2]), .p270(phase1[3])
  );

  tafxc_divider #(.CORNER(CORNER), .SEED(SEED + 40)) lo2 (
    .ck(ck), .ckb(ckb), .rstn(rsts_n),
    .p0(phase2[0]), .p90(phase2[1]), .p180(phase2[2]), .p270(phase2[3])
  );

endmodule
