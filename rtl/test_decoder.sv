`timescale 1ns / 1ps

module test_decoder (
  input  logic TEST0,
  input  logic TEST1,
  input  logic EN,
  output logic ON,
  output logic ON_B,
  output logic EN_REP,
  output logic EN_REP_B,
  output logic EN_DET,
  output logic EN_CLAMP
);

  // power-down overrides every test code
  assign ON       = EN;
  assign ON_B     = ~EN;

  // code 01 selects the replica, code 10 the detector
  assign EN_REP   = EN & TEST0 & ~TEST1;
  assign EN_DET   = EN & TEST1 & ~TEST0;
  assign EN_REP_B = ~EN_REP;

  // ATEST is held at VSS whenever nothing reads out
  assign EN_CLAMP = ~(EN_REP | EN_DET);

endmodule
