`timescale 1ns / 1ps

// fe_seq with one input and one output vector for ngspice d_cosim
module fe_seq_cosim (
    input  logic [3:0] seq_in,
    output logic [9:0] seq_out
);

  // d_cosim takes vector bits MSB first: [clk rst_n PD CMP] and
  // [RST CAL_RST CAL_GO CAL_STROBE CODE4 .. CODE0 READY]
  fe_seq sequencer (
      .clk       (seq_in[3]),
      .rst_n     (seq_in[2]),
      .PD        (seq_in[1]),
      .CMP       (seq_in[0]),
      .RST       (seq_out[9]),
      .CAL_RST   (seq_out[8]),
      .CAL_GO    (seq_out[7]),
      .CAL_STROBE(seq_out[6]),
      .CODE      (seq_out[5:1]),
      .READY     (seq_out[0])
  );

endmodule
