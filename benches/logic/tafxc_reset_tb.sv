// Unknown outputs after reset

`timescale 1ps/1fs

module tafxc_reset_tb;

  localparam real    PERIOD_PS   = 1.0e12 / 2.2e9;
  localparam real    HALF_PS     = PERIOD_PS / 2.0;
  localparam real    ASSERT_PS   = 3000.0;
  localparam real    STEP_PS     = 25.0;
  localparam integer WIDTH       = 13;
  localparam integer WAIT_PERIODS  = 6;
  localparam integer CHECK_PERIODS = 4;

  // running clock, reset unknown until ASSERT_PS
  logic             clkp_run, clkn_run, rst_run;
  logic             held_run, sync_run, ck_run, ckb_run, rsts_run;
  logic [3:0]       phase1_run, phase2_run;

  // clock still, reset low from time zero
  logic             clkp_still, clkn_still, rst_still;
  logic             held_still, sync_still, ck_still, ckb_still, rsts_still;
  logic [3:0]       phase1_still, phase2_still;

  logic [WIDTH-1:0] unknown_run = '0;
  logic [WIDTH-1:0] unknown_still = '0;
  logic [WIDTH-1:0] unknown_before = '0;
  integer           unknowns;

  tafxc_sync sync_running (.clk(clkp_run), .rst_n(rst_run), .held(sync_run));
  tafxc_clocking #(.SEED(101)) running (
    .clkp(clkp_run), .clkn(clkn_run), .rst_n(rst_run),
    .ck(ck_run), .ckb(ckb_run), .held(held_run), .rsts_n(rsts_run),
    .phase1(phase1_run), .phase2(phase2_run)
  );

  tafxc_sync sync_resting (.clk(clkp_still), .rst_n(rst_still), .held(sync_still));
  tafxc_clocking #(.SEED(201)) resting (
    .clkp(clkp_still), .clkn(clkn_still), .rst_n(rst_still),
    .ck(ck_still), .ckb(ckb_still), .held(held_still), .rsts_n(rsts_still),
    .phase1(phase1_still), .phase2(phase2_still)
  );

  wire [WIDTH-1:0] outputs_run   = {sync_run, held_run, rsts_run, ck_run, ckb_run, phase1_run, phase2_run};
  wire [WIDTH-1:0] outputs_still = {sync_still, held_still, rsts_still, ck_still, ckb_still, phase1_still, phase2_still};

  function automatic logic [WIDTH-1:0] unknown_bits(input logic [WIDTH-1:0] value);
    logic [WIDTH-1:0] bits;
    for (int k = 0; k < WIDTH; k++) bits[k] = (value[k] !== 1'b0 && value[k] !== 1'b1);
    return bits;
  endfunction

  function automatic string names(input logic [WIDTH-1:0] bits);
    string text = "";
    string label [WIDTH] = '{"tafxc_sync.held", "held", "RSTS_N", "CK", "CKB",
                             "P270_1", "P180_1", "P90_1", "P0_1", "P270_2", "P180_2", "P90_2", "P0_2"};
    for (int k = 0; k < WIDTH; k++) if (bits[WIDTH-1-k]) text = {text, " ", label[k]};
    return text;
  endfunction

  // Drive both with nonblocking writes at time zero, so that processes already waiting see the first change.
  initial begin
    clkp_still <= 1'b0;
    clkn_still <= 1'b1;
    rst_still <= 1'b0;
    rst_run <= 1'bx;
    clkp_run <= 1'b0;
    clkn_run <= 1'b1;
    #(HALF_PS);
    forever begin
      clkp_run = ~clkp_run;
      clkn_run = ~clkn_run;
      #(HALF_PS);
    end
  end

  initial begin
    $timeformat(-12, 1, " ps", 10);

    // note what reset has to clear
    #(ASSERT_PS - STEP_PS);
    unknown_before = unknown_bits(outputs_run);
    $display("tafxc_reset_tb: %0d outputs unknown before reset with the clock running:%s",
             $countones(unknown_before), names(unknown_before));

    // assert with the clock running, then sample every output for some periods
    #(STEP_PS);
    rst_run = 1'b0;
    #(WAIT_PERIODS * PERIOD_PS);
    repeat ($rtoi(CHECK_PERIODS * PERIOD_PS / STEP_PS)) begin
      unknown_run = unknown_run | unknown_bits(outputs_run);
      unknown_still = unknown_still | unknown_bits(outputs_still);
      #(STEP_PS);
    end

    if (clkp_still !== 1'b0) $fatal(1, "tafxc_reset_tb: the still clock moved");
    $display("tafxc_reset_tb: %0d unknown after reset with the clock running:%s",
             $countones(unknown_run), names(unknown_run));
    $display("tafxc_reset_tb: %0d unknown with reset from time zero and no clock edge:%s",
             $countones(unknown_still), names(unknown_still));
    unknowns = $countones(unknown_run) + $countones(unknown_still);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
