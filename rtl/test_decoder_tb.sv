`timescale 1ns / 1ps

module test_decoder_tb;

  typedef enum logic [1:0] {
    BUS_OFF  = 2'b00,
    REPLICA  = 2'b01,
    DETECTOR = 2'b10,
    RESERVED = 2'b11
  } code_t;

  logic [1:0] test;
  logic en_rep, en_rep_b, en_det, en_det_b;
  logic [3:0] outputs;
  int failures = 0;
  int checks = 0;

  test_decoder dut (
    .TEST0(test[0]),
    .TEST1(test[1]),
    .EN_REP(en_rep),
    .EN_REP_B(en_rep_b),
    .EN_DET(en_det),
    .EN_DET_B(en_det_b)
  );

  assign outputs = {en_rep, en_rep_b, en_det, en_det_b};

  // reference model, {EN_REP, EN_REP_B, EN_DET, EN_DET_B}
  function automatic logic [3:0] expected(input logic [1:0] code);
    case (code)
      BUS_OFF:  return 4'b0101;
      REPLICA:  return 4'b1001;
      DETECTOR: return 4'b0110;
      RESERVED: return 4'b0101;
      default:  return 4'bxxxx;
    endcase
  endfunction

  function automatic string bits(input logic [1:0] value);
    return $sformatf("%b%b", value[1], value[0]);
  endfunction

  task automatic check(input string step);
    checks++;
    if ($isunknown(outputs)) begin
      failures++;
      $display("error: %s: TEST %s gives unknown outputs %b", step, bits(test), outputs);
    end else if (outputs !== expected(test)) begin
      failures++;
      $display("error: %s: TEST %s gives %b, expected %b", step, bits(test), outputs, expected(test));
    end
  endtask

  // A known TEST must never leave an output unknown, even between checks. The
  // outputs are sampled 1 ps after each change, since a complement passes through
  // X for a delta cycle while the zero-delay assigns settle.
  always @(outputs) begin
    #1ps;
    if (!$isunknown(test) && $isunknown(outputs)) begin
      failures++;
      $display("error: at %0t ns TEST %s gives unknown outputs %b", $time, bits(test), outputs);
    end
  end

  localparam logic [0:3] LEVELS = 4'b01xz;
  logic [1:0] state;
  logic [1:0] unknown_states[$];

  initial begin
    // Icarus reads $isunknown of a variable select of a parameter as 1, so the
    // state is copied into a variable before it is tested.
    for (int high = 0; high < 4; high++)
      for (int low = 0; low < 4; low++) begin
        state = {LEVELS[high], LEVELS[low]};
        if ($isunknown(state))
          unknown_states.push_back(state);
      end

    // power-on, register not yet reset
    test = 2'bxx;
    #10;
    test = 2'bzz;
    #10;

    // SoC reset holds TEST at 00
    test = BUS_OFF;
    #10;
    check("reset");

    // every code after every code
    for (int from = 0; from < 4; from++) begin
      for (int to = 0; to < 4; to++) begin
        test = from[1:0];
        #10;
        check($sformatf("code %s", bits(from[1:0])));
        test = to[1:0];
        #10;
        check($sformatf("code %s to %s", bits(from[1:0]), bits(to[1:0])));
      end
    end

    // every code after every partly or wholly unknown TEST
    foreach (unknown_states[index]) begin
      for (int to = 0; to < 4; to++) begin
        test = unknown_states[index];
        #10;
        test = to[1:0];
        #10;
        check($sformatf("TEST %s to %s", bits(unknown_states[index]), bits(to[1:0])));
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
