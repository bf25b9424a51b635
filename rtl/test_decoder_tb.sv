`timescale 1ns / 1ps

module test_decoder_tb;

  typedef enum logic [1:0] {
    BUS_OFF  = 2'b00,
    REPLICA  = 2'b01,
    DETECTOR = 2'b10,
    RESERVED = 2'b11
  } code_t;

  // inputs as {LOW_GAIN, EN, TEST1, TEST0}
  logic [3:0] inputs;
  logic on, on_b, en_rep, en_rep_b, en_det, en_clamp, low, low_b;
  logic [7:0] outputs;
  int failures = 0;
  int checks = 0;

  test_decoder dut (
    .TEST0(inputs[0]),
    .TEST1(inputs[1]),
    .EN(inputs[2]),
    .LOW_GAIN(inputs[3]),
    .ON(on),
    .ON_B(on_b),
    .EN_REP(en_rep),
    .EN_REP_B(en_rep_b),
    .EN_DET(en_det),
    .EN_CLAMP(en_clamp),
    .LOW(low),
    .LOW_B(low_b)
  );

  assign outputs = {on, on_b, en_rep, en_rep_b, en_det, en_clamp, low, low_b};

  // reference model, {ON, ON_B, EN_REP, EN_REP_B, EN_DET, EN_CLAMP, LOW, LOW_B}
  function automatic logic [7:0] expected(input logic [3:0] state);
    logic [1:0] gain;
    if (state[2] === 1'b0)
      return 8'b01010101;
    gain = state[3] ? 2'b10 : 2'b01;
    case (state[1:0])
      BUS_OFF:  return {6'b100101, gain};
      REPLICA:  return {6'b101000, gain};
      DETECTOR: return {6'b100110, gain};
      RESERVED: return {6'b100101, gain};
      default:  return 8'bxxxxxxxx;
    endcase
  endfunction

  function automatic string bits(input logic [3:0] value);
    return $sformatf("LOW_GAIN %b EN %b TEST %b%b", value[3], value[2], value[1], value[0]);
  endfunction

  task automatic check(input string step);
    checks++;
    if ($isunknown(outputs)) begin
      failures++;
      $display("error: %s: %s gives unknown outputs %b", step, bits(inputs), outputs);
    end else if (outputs !== expected(inputs)) begin
      failures++;
      $display("error: %s: %s gives %b, expected %b", step, bits(inputs), outputs, expected(inputs));
    end
  endtask

  // Known inputs must never leave an output unknown, even between checks. The
  // outputs are sampled 1 ps after each change, since a complement passes through
  // X for a delta cycle while the zero-delay assigns settle.
  always @(outputs) begin
    #1ps;
    if (!$isunknown(inputs) && $isunknown(outputs)) begin
      failures++;
      $display("error: at %0t ns %s gives unknown outputs %b", $time, bits(inputs), outputs);
    end
  end

  localparam logic [0:3] LEVELS = 4'b01xz;
  logic [3:0] state;
  logic [3:0] unknown_states[$];

  initial begin
    // one input at X or Z, the others known
    // Icarus reads $isunknown of a variable select of a parameter as 1, so the
    // state is copied into a variable before it is tested.
    for (int position = 0; position < 4; position++)
      for (int level = 2; level < 4; level++)
        for (int known = 0; known < 8; known++) begin
          state = 4'b0000;
          state[position] = LEVELS[level];
          state[(position + 1) % 4] = known[0];
          state[(position + 2) % 4] = known[1];
          state[(position + 3) % 4] = known[2];
          unknown_states.push_back(state);
        end

    // power-on, register not yet reset
    inputs = 4'bxxxx;
    #10;
    inputs = 4'bzzzz;
    #10;

    // SoC reset holds LOW_GAIN, EN and TEST at 0
    inputs = 4'b0000;
    #10;
    check("reset");

    // every input combination after every other
    for (int from = 0; from < 16; from++) begin
      for (int to = 0; to < 16; to++) begin
        inputs = from[3:0];
        #10;
        check($sformatf("from %s", bits(from[3:0])));
        inputs = to[3:0];
        #10;
        check($sformatf("from %s to %s", bits(from[3:0]), bits(to[3:0])));
      end
    end

    // every input combination after an X or Z on each input in turn
    foreach (unknown_states[index]) begin
      for (int to = 0; to < 16; to++) begin
        inputs = unknown_states[index];
        #10;
        inputs = to[3:0];
        #10;
        check($sformatf("from %s to %s", bits(unknown_states[index]), bits(to[3:0])));
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
