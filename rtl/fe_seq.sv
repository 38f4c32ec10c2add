`timescale 1ns / 1ps

// Wake-up sequencer of the front end. PD or rst_n puts it in its reset state at once, and the release is
// synchronised by two flip-flops. From cycle 10 a 5-bit SAR, MSB first and
// three cycles a bit, finds the trim code against the replica RC in fe_tune (discharge, one-period charge,
// strobe). RST is held until the bias has settled, and READY rises once the baseline has settled.
module fe_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       PD,
    input  logic       CMP,
    output logic       RST,
    output logic       CAL_RST,
    output logic       CAL_GO,
    output logic       CAL_STROBE,
    output logic [4:0] CODE,
    output logic       READY
);

  // Wake-up timing in clock cycles after PD falls
  // The SAR waits for the tuner's threshold divider, which settles within about 100 ns of release, and
  // READY waits for the slowest baseline, about 1.65 us at ss, 1.62 V and -40 C.
  localparam int SAR_START = 10;
  localparam int RST_RELEASE = 40;
  localparam int READY_AT = 90;
  localparam int LAST_CYCLE = (READY_AT > RST_RELEASE) ? READY_AT : RST_RELEASE;
  localparam int COUNT_WIDTH = $clog2(LAST_CYCLE + 1);

  localparam logic [1:0] PHASE_DISCHARGE = 2'd0;
  localparam logic [1:0] PHASE_CHARGE = 2'd1;
  localparam logic [1:0] PHASE_STROBE = 2'd2;
  localparam logic [1:0] PHASE_IDLE = 2'd3;

  logic                   reset_n;
  logic [            1:0] release_sync;
  logic [COUNT_WIDTH-1:0] cycle;
  logic [COUNT_WIDTH-1:0] cycle_next;
  logic [            1:0] phase;
  logic [            4:0] trial;

  // PD acts as a second asynchronous reset, so a power-down is caught even without a clock
  assign reset_n = rst_n & ~PD;

  // Release synchroniser
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};
  end

  // Cycle counter
  // The counter holds 1 in reset because cycles 0 and 1 are spent in the synchroniser. The first edge with the
  // release synchronised then starts cycle 2.
  assign cycle_next = (cycle == COUNT_WIDTH'(LAST_CYCLE)) ? cycle : cycle + 1'b1;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cycle <= COUNT_WIDTH'(1);
      RST   <= 1'b1;
      READY <= 1'b0;
    end else if (release_sync[1]) begin
      cycle <= cycle_next;
      if (cycle_next == COUNT_WIDTH'(RST_RELEASE)) RST <= 1'b0;
      if (cycle_next == COUNT_WIDTH'(READY_AT)) READY <= 1'b1;
    end
  end

  // Successive approximation
  // CMP goes straight into the SAR without a synchroniser. The comparator latches on the rising STROBE and
  // holds its decision for a whole period before the edge that reads it.
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      phase      <= PHASE_IDLE;
      trial      <= 5'b10000;
      CODE       <= 5'b10000;
      CAL_RST    <= 1'b0;
      CAL_GO     <= 1'b0;
      CAL_STROBE <= 1'b0;
    end else if (release_sync[1]) begin
      case (phase)
        PHASE_IDLE: begin
          if (trial != 5'b00000 && cycle_next >= COUNT_WIDTH'(SAR_START)) begin
            phase   <= PHASE_DISCHARGE;
            CAL_RST <= 1'b1;
          end
        end

        PHASE_DISCHARGE: begin
          phase   <= PHASE_CHARGE;
          CAL_RST <= 1'b0;
          CAL_GO  <= 1'b1;
        end

        PHASE_CHARGE: begin
          phase      <= PHASE_STROBE;
          CAL_GO     <= 1'b0;
          CAL_STROBE <= 1'b1;
        end

        default: begin
          CAL_STROBE <= 1'b0;
          CODE       <= (CMP ? CODE : CODE & ~trial) | (trial >> 1);
          trial      <= trial >> 1;
          if (trial[0]) begin
            phase <= PHASE_IDLE;
          end else begin
            phase   <= PHASE_DISCHARGE;
            CAL_RST <= 1'b1;
          end
        end
      endcase
    end
  end

endmodule
