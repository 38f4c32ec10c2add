`timescale 1ns / 1ps

// Unknown outputs of fe_seq from the power-on reset through wake-ups with PD and rst_n toggled
module fe_seq_reset_tb;

  localparam real PERIOD = 20.0;
  localparam int WAKE_CYCLES = 100;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       PD;
  logic       CMP;
  logic       RST;
  logic       CAL_RST;
  logic       CAL_GO;
  logic       CAL_STROBE;
  logic [4:0] CODE;
  logic       READY;

  int         target = 21;
  int         unknown_outputs = 0;
  int         samples = 0;
  int         ready_count = 0;
  logic       checking = 1'b0;
  logic [9:0] seen_unknown = '0;

  string      names[10] = '{"READY", "CODE[0]", "CODE[1]", "CODE[2]", "CODE[3]", "CODE[4]", "CAL_STROBE",
                            "CAL_GO", "CAL_RST", "RST"};

  fe_seq dut (.*);

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  // Comparator
  // Its latch powers up in an unknown state and only a strobe sets it, so CMP is x from every
  // power-down until the first strobe of the wake-up.
  always @(posedge CAL_STROBE) CMP <= #2 (CODE <= target[4:0]);
  always @(posedge PD) CMP <= 1'bx;

  always @(posedge READY) ready_count++;

  // Sampler
  // Samples fall 0.5 ns off the nanosecond grid on which every edge of this bench lies.
  initial begin
    wait (checking);
    #0.5;
    forever begin
      logic [9:0] outputs;
      outputs = {RST, CAL_RST, CAL_GO, CAL_STROBE, CODE, READY};
      samples++;
      for (int bit_index = 0; bit_index < 10; bit_index++) begin
        if ($isunknown(outputs[bit_index])) begin
          unknown_outputs++;
          if (!seen_unknown[bit_index]) $display("unknown %s first at %0t", names[bit_index], $realtime);
          seen_unknown[bit_index] = 1'b1;
        end
      end
      #1;
    end
  end

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Drops PD 2 ns before a rising edge and runs the whole wake-up
  task automatic wake_up;
    int readies;
    readies = ready_count;
    @(negedge clk);
    #(PERIOD / 2 - 2.0);
    PD = 1'b0;
    cycles(WAKE_CYCLES);
    if (ready_count == readies) $fatal(1, "fe_seq_reset_tb: READY did not rise at %0t", $realtime);
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Power-on reset before the clock runs
    #1;
    rst_n = 1'b0;
    PD = 1'b1;
    checking = 1'b1;
    #(2 * PERIOD);
    clock_on = 1'b1;
    cycles(5);

    // rst_n released while PD holds the reset
    #3;
    rst_n = 1'b1;
    cycles(5);
    wake_up();

    // PD for three cycles in the middle of the calibration
    PD = 1'b1;
    cycles(3);
    #3;
    PD = 1'b0;
    cycles(17);
    #5;
    PD = 1'b1;
    cycles(3);
    wake_up();

    // 3 ns PD pulse between two edges
    @(posedge clk);
    #5;
    PD = 1'b1;
    #3;
    PD = 1'b0;
    cycles(WAKE_CYCLES);

    // PD raised and released with the clock stopped, then a wake-up once it runs again
    @(negedge clk);
    clock_on = 1'b0;
    #(2 * PERIOD);
    PD = 1'b1;
    #(3 * PERIOD);
    PD = 1'b0;
    #(3 * PERIOD);
    PD = 1'b1;
    #(PERIOD / 2);
    clock_on = 1'b1;
    wake_up();

    // rst_n alone in the middle of the calibration
    PD = 1'b1;
    cycles(2);
    #3;
    PD = 1'b0;
    cycles(15);
    #7;
    rst_n = 1'b0;
    cycles(2);
    #3;
    rst_n = 1'b1;
    cycles(WAKE_CYCLES);

    if (ready_count != 5) $fatal(1, "fe_seq_reset_tb: %0d of 5 wake-ups reached READY", ready_count);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
