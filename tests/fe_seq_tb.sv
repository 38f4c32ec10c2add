`timescale 1ns / 1ps

// Self-checking Icarus testbench of fe_seq
module fe_seq_tb;

  localparam real PERIOD = 20.0;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       PD;
  logic       CMP = 1'b0;
  logic       RST;
  logic       CAL_RST;
  logic       CAL_GO;
  logic       CAL_STROBE;
  logic [4:0] CODE;
  logic       READY;

  int         errors = 0;
  int         target = 0;
  logic       checking_known = 1'b0;

  fe_seq dut (.*);

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // Comparator model
  // It latches on the rising strobe and clears on CAL_RST like the StrongARM latch in fe_tune. CMP = 1 when the
  // trial code is at or below the target, which makes the SAR settle exactly on the target.
  always @(posedge CAL_STROBE) CMP <= #2 (CODE <= target[4:0]);
  always @(posedge CAL_RST) CMP <= #2 1'b0;

  // Unknown outputs
  always @(negedge clk or posedge clk)
    if (checking_known && ^{RST, CAL_RST, CAL_GO, CAL_STROBE, CODE, READY} === 1'bx) begin
      $display("FAIL: unknown output at %0t: %b %b %b %b %b %b", $time, RST, CAL_RST, CAL_GO, CAL_STROBE,
               CODE, READY);
      errors++;
    end

  task automatic fail(input string message);
    $display("FAIL: %s (at %0t)", message, $realtime);
    errors++;
  endtask

  task automatic expect_reset_state(input string where);
    if (RST !== 1'b1 || READY !== 1'b0 || CAL_RST !== 1'b0 || CAL_GO !== 1'b0 || CAL_STROBE !== 1'b0 ||
        CODE !== 5'b10000)
      fail($sformatf("%s: not in reset state (RST %b READY %b CAL %b%b%b CODE %b)", where, RST, READY, CAL_RST,
                     CAL_GO, CAL_STROBE, CODE));
  endtask

  // Releases PD 2 ns before a rising edge, which becomes edge 0 of the wake-up
  task automatic release_power_down;
    @(negedge clk);
    #(PERIOD / 2 - 2.0);
    PD = 1'b0;
  endtask

  // Checks every cycle of one wake-up against the schedule and returns the final code
  task automatic check_wake_up(input int code_target, output logic [4:0] found);
    int cycle;
    int offset;
    logic expect_rst, expect_go, expect_strobe;

    target = code_target;
    for (cycle = 0; cycle <= 95; cycle++) begin
      @(posedge clk);
      #1;
      offset = cycle - 10;
      expect_rst = (offset >= 0 && offset < 15 && offset % 3 == 0);
      expect_go = (offset >= 0 && offset < 15 && offset % 3 == 1);
      expect_strobe = (offset >= 0 && offset < 15 && offset % 3 == 2);
      if (CAL_RST !== expect_rst || CAL_GO !== expect_go || CAL_STROBE !== expect_strobe)
        fail($sformatf("target %0d cycle %0d: CAL_RST %b CAL_GO %b CAL_STROBE %b", code_target, cycle, CAL_RST,
                       CAL_GO, CAL_STROBE));
      if (RST !== (cycle < 40)) fail($sformatf("cycle %0d: RST %b", cycle, RST));
      if (READY !== (cycle >= 90)) fail($sformatf("cycle %0d: READY %b", cycle, READY));
      if (cycle == 10 && CODE !== 5'b10000) fail($sformatf("cycle 10: first trial code %b", CODE));
      if (cycle == 25) found = CODE;
      if (cycle > 25 && CODE !== found) fail($sformatf("cycle %0d: code moved after the SAR", cycle));
    end
    if (found !== code_target[4:0])
      fail($sformatf("SAR found %0d for target %0d", found, code_target));
    else $display("ok: target %0d gives code %0d", code_target, found);
  endtask

  int   targets[6] = '{0, 31, 16, 15, 21, 10};
  logic [4:0] found;

  initial begin
    // Power-on reset
    $timeformat(-9, 1, " ns", 0);
    #1;
    rst_n = 1'b0;
    PD = 1'b1;
    #1;
    expect_reset_state("rst_n low at start");
    checking_known = 1'b1;
    clock_on = 1'b1;
    #(3 * PERIOD);
    expect_reset_state("rst_n low with clock");
    rst_n = 1'b1;
    #(5 * PERIOD);
    expect_reset_state("PD high");

    // One wake-up per target
    foreach (targets[i]) begin
      release_power_down();
      check_wake_up(targets[i], found);
      @(negedge clk);
      PD = 1'b1;
      #1;
      expect_reset_state("PD raised between edges");
      #(3 * PERIOD);
    end

    // PD with the clock stopped
    release_power_down();
    check_wake_up(21, found);
    @(negedge clk);
    clock_on = 1'b0;
    #(3 * PERIOD);
    if (READY !== 1'b1 || RST !== 1'b0) fail("lost READY when the clock stopped");
    PD = 1'b1;
    #0.5;
    expect_reset_state("PD high with the clock stopped");
    #(5 * PERIOD);
    expect_reset_state("PD held with the clock stopped");
    PD = 1'b0;
    #(5 * PERIOD);
    expect_reset_state("PD released with the clock stopped");
    PD = 1'b1;
    #(PERIOD / 2 - 2.0);
    clock_on = 1'b1;

    // Short PD pulse between two edges
    release_power_down();
    check_wake_up(31, found);
    @(posedge clk);
    #5;
    PD = 1'b1;
    #0.2;
    expect_reset_state("during a 3 ns PD pulse");
    #2.8;
    PD = 1'b0;
    #0.1;
    expect_reset_state("after a 3 ns PD pulse");
    check_wake_up(7, found);

    // rst_n alone
    @(negedge clk);
    rst_n = 1'b0;
    #0.5;
    expect_reset_state("rst_n low with PD low");
    #(2 * PERIOD);
    @(negedge clk);
    #(PERIOD / 2 - 2.0);
    rst_n = 1'b1;
    check_wake_up(12, found);

    if (errors == 0) $display("PASS fe_seq_tb");
    else $fatal(1, "fe_seq_tb: %0d failures", errors);
    $finish;
  end

endmodule
