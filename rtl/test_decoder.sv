`timescale 1ns / 1ps

module test_decoder (
  input  logic TEST0,
  input  logic TEST1,
  input  logic EN,
  input  logic LOW_GAIN,
  output logic ON,
  output logic ON_B,
  output logic EN_REP,
  output logic EN_REP_B,
  output logic EN_DET,
  output logic EN_CLAMP,
  output logic LOW,
  output logic LOW_B
);

  // power-down overrides every test code and the gain step
  assign ON       = EN;
  assign ON_B     = ~EN;

  // code 01 selects the replica, code 10 the detector
  assign EN_REP   = EN & TEST0 & ~TEST1;
  assign EN_DET   = EN & TEST1 & ~TEST0;
  assign EN_REP_B = ~EN_REP;

  // ATEST is held at VSS whenever nothing reads out
  assign EN_CLAMP = ~(EN_REP | EN_DET);

  // gain step, in every test code
  assign LOW      = EN & LOW_GAIN;
  assign LOW_B    = ~LOW;

endmodule
