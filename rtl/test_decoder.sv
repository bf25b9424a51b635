`timescale 1ns / 1ps

module test_decoder (
  input  logic TEST0,
  input  logic TEST1,
  output logic EN_REP,
  output logic EN_REP_B,
  output logic EN_DET,
  output logic EN_DET_B
);

  // code 01 selects the replica, code 10 the detector
  assign EN_REP   = TEST0 & ~TEST1;
  assign EN_DET   = TEST1 & ~TEST0;

  assign EN_REP_B = ~EN_REP;
  assign EN_DET_B = ~EN_DET;

endmodule
