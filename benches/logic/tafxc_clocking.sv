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
  parameter real DELAY_PS = 60.0
) (
  input  logic clkp,
  input  logic clkn,
  output logic ck,
  output logic ckb
);

  always @(clkp) ck <= #(DELAY_PS) clkp;
  always @(clkn) ckb <= #(DELAY_PS) clkn;

endmodule


// First stage, the kit flip-flop around tafxc_sync
//
// tafxc_sync sees its clock and reset LEAD_PS late, so a release can be placed on either side of a clock edge once
// the edge is known. A release within RECOVERY_PS before or REMOVAL_PS after a rising edge is taken on that edge or
// on the next one at random. When it is taken, Q_N settles up to SETTLE_PS late.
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
      #(RECOVERY_PS);
      if (last_rise > release_time || release_time - last_rise < REMOVAL_PS) begin
        edge_time = last_rise;
        violations = violations + 1;
        taken = ($random(seed) >>> 16) & 1;
        if (taken) begin
          extra_ps = SETTLE_PS * (($random(seed) >>> 8) & 1023) / 1023.0;
          rst_late <= #(edge_time + LEAD_PS - STEP_PS - $realtime) 1'b1;
        end else begin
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


// Second stage, transistor master and slave that take Q_N on CLKP's rising edge
module tafxc_second_stage #(
  parameter real    INVERTER_PS = 15.0,
  parameter real    GATE_PS     = 25.0,
  parameter real    RELEASE_PS  = 175.0,
  parameter real    ASSERT_PS   = 40.0,
  parameter real    SETUP_PS    = 20.0,
  parameter real    HOLD_PS     = 10.0,
  parameter real    SETTLE_PS   = 40.0,
  parameter integer SEED        = 21
) (
  input  logic clkp,
  input  logic rst_n,
  input  logic held,
  output logic rsts_n
);

  logic rst, forced, m, mb, sl;

  assign #(INVERTER_PS) rst = ~rst_n;
  assign forced = ~rst_n;

  // Master, open while CLKP is low. Its keeper sets m while rst holds mb low, as in the schematic.
  tafxc_window_latch #(
    .OPEN_HIGH(1'b0), .RESET_VALUE(1'b1),
    .SETUP_PS(SETUP_PS), .HOLD_PS(HOLD_PS), .SETTLE_PS(SETTLE_PS), .SEED(SEED)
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

  // output NAND and buffer
  assign #(RELEASE_PS, ASSERT_PS) rsts_n = sl & rst_n;

endmodule


// Divider by two with four 25% phases
module tafxc_divider #(
  parameter real    LATCH_PS    = 30.0,
  parameter real    INVERTER_PS = 15.0,
  parameter real    RISE_PS     = 70.0,
  parameter real    FALL_PS     = 60.0,
  parameter real    SETUP_PS    = 15.0,
  parameter real    HOLD_PS     = 15.0,
  parameter real    SETTLE_PS   = 40.0,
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

  logic rst, forced, xi, xj, xq, xr, i, ib, qb, q, qd;

  assign #(INVERTER_PS) rst = ~rstn;
  assign forced = ~rstn;

  // I latch, open while CK is high
  tafxc_window_latch #(
    .OPEN_HIGH(1'b1), .RESET_VALUE(1'b0),
    .SETUP_PS(SETUP_PS), .HOLD_PS(HOLD_PS), .SETTLE_PS(SETTLE_PS), .SEED(SEED)
  ) latch_i (
    .enable(ck), .d(q), .reset(forced), .s(xi)
  );
  assign #(LATCH_PS) i = ~(xi & rstn);

  // complement rail of I
  tafxc_window_latch #(
    .OPEN_HIGH(1'b1), .RESET_VALUE(1'b1),
    .SETUP_PS(SETUP_PS), .HOLD_PS(HOLD_PS), .SETTLE_PS(SETTLE_PS), .SEED(SEED + 1)
  ) latch_ib (
    .enable(ck), .d(qb), .reset(rst), .s(xj)
  );
  assign #(LATCH_PS) ib = ~(xj | rst);

  // Q latch, open while CKB is high
  tafxc_window_latch #(
    .OPEN_HIGH(1'b1), .RESET_VALUE(1'b0),
    .SETUP_PS(SETUP_PS), .HOLD_PS(HOLD_PS), .SETTLE_PS(SETTLE_PS), .SEED(SEED + 2)
  ) latch_q (
    .enable(ckb), .d(i), .reset(forced), .s(xq)
  );
  assign #(LATCH_PS) qb = ~(xq & rstn);
  assign #(INVERTER_PS) q = ~qb;

  // complement rail of Q
  tafxc_window_latch #(
    .OPEN_HIGH(1'b1), .RESET_VALUE(1'b1),
    .SETUP_PS(SETUP_PS), .HOLD_PS(HOLD_PS), .SETTLE_PS(SETTLE_PS), .SEED(SEED + 3)
  ) latch_qd (
    .enable(ckb), .d(ib), .reset(rst), .s(xr)
  );
  assign #(LATCH_PS) qd = ~(xr | rst);

  // decode, with a slower rise for the gap between phases
  assign #(RISE_PS, FALL_PS) p0   = i & qb;
  assign #(RISE_PS, FALL_PS) p90  = i & qd;
  assign #(RISE_PS, FALL_PS) p180 = ib & qd;
  assign #(RISE_PS, FALL_PS) p270 = ib & qb;

endmodule


// Clock receiver, reset synchroniser and both dividers
//
// CLOCK_TO_OUT_PS is the typical figure of the schematic's note on Q_N. RELEASE_PS puts RSTS_N in the middle of CK
// high, 112 ps from either CK edge at 2.2 GHz, which the redesigned second stage has to reach.
module tafxc_clocking #(
  parameter real    CK_DELAY_PS     = 60.0,
  parameter real    CLOCK_TO_OUT_PS = 157.0,
  parameter real    RECOVERY_PS     = 40.0,
  parameter real    REMOVAL_PS      = 30.0,
  parameter real    RELEASE_PS      = 175.0,
  parameter real    ASSERT_PS       = 40.0,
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

  tafxc_clock_receiver #(.DELAY_PS(CK_DELAY_PS)) receiver (
    .clkp(clkp), .clkn(clkn), .ck(ck), .ckb(ckb)
  );

  tafxc_first_stage #(
    .CLOCK_TO_OUT_PS(CLOCK_TO_OUT_PS), .RECOVERY_PS(RECOVERY_PS), .REMOVAL_PS(REMOVAL_PS), .SEED(SEED + 10)
  ) first (
    .clk(clkp), .rst_n(rst_n), .held(held)
  );

  tafxc_second_stage #(
    .RELEASE_PS(RELEASE_PS), .ASSERT_PS(ASSERT_PS), .SEED(SEED + 20)
  ) second (
    .clkp(clkp), .rst_n(rst_n), .held(held), .rsts_n(rsts_n)
  );

  tafxc_divider #(.SEED(SEED + 30)) lo1 (
    .ck(ck), .ckb(ckb), .rstn(rsts_n),
    .p0(phase1[0]), .p90(phase1[1]), .p180(phase1[2]), .p270(phase1[3])
  );

  tafxc_divider #(.SEED(SEED + 40)) lo2 (
    .ck(ck), .ckb(ckb), .rstn(rsts_n),
    .p0(phase2[0]), .p90(phase2[1]), .p180(phase2[2]), .p270(phase2[3])
  );

endmodule
