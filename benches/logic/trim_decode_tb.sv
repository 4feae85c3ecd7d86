// Trim decoder testbench

module trim_decode_tb;

  localparam int CODES = 64;
  localparam int FIXED_UNITS = 74;
  localparam int MID_CODE = 32;
  localparam real MID_CURRENT_UA = 10.0;
  localparam int REPORT_LIMIT = 10;

  logic [5:0]  trim;
  logic [63:0] sel;
  real         current_ua;

  int failures = 0;
  int unknowns = 0;
  int checks = 0;

  trim_decode dut (
      .trim(trim),
      .sel (sel)
  );

  trim_current network (
      .sel       (sel),
      .current_ua(current_ua)
  );

  function automatic real expected_ua(input int code);
    return MID_CURRENT_UA * (FIXED_UNITS + CODES - 1 - MID_CODE) / (FIXED_UNITS + CODES - 1 - code);
  endfunction

  function automatic int unknown_bits(input logic [63:0] value);
    int count = 0;
    for (int i = 0; i < 64; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic fail(input string message);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("tb: FAIL %s", message);
  endtask

  // apply one code and check the select and the current
  task automatic apply(input logic [5:0] code, input string step);
    logic [63:0] wanted;
    trim = code;
    #1;
    checks++;
    wanted = 64'd1 << code;
    if (sel !== wanted)
      fail($sformatf("%s: code %0d gives sel %h, wanted %h", step, code, sel, wanted));
    if (current_ua < expected_ua(code) * (1 - 1e-9) || current_ua > expected_ua(code) * (1 + 1e-9))
      fail($sformatf("%s: code %0d gives %.6f uA, wanted %.6f uA", step, code, current_ua, expected_ua(code)));
  endtask

  initial begin
    real previous_ua;

    // start from unknown pins, then drive every code
    $display("tb: reset test, every code from unknown inputs");
    for (int code = 0; code < CODES; code++) begin
      trim = 'x;
      #1;
      trim = code[5:0];
      #1;
      if (unknown_bits(sel) != 0)
        $display("tb: code %0d leaves %0d outputs unknown (sel %b)", code, unknown_bits(sel), sel);
      unknowns += unknown_bits(sel);
    end
    $display("tb: reset test done, %0d unknown outputs", unknowns);

    // sweep upwards, the current must rise at every step
    $display("tb: upward sweep");
    apply(6'd0, "sweep");
    previous_ua = current_ua;
    for (int code = 1; code < CODES; code++) begin
      apply(code[5:0], "sweep");
      if (!(current_ua > previous_ua))
        fail($sformatf("sweep: current falls or stays from code %0d (%.6f uA) to %0d (%.6f uA)",
                       code - 1, previous_ua, code, current_ua));
      previous_ua = current_ua;
    end

    // apply every single-bit change from every code
    $display("tb: single-bit changes");
    for (int code = 0; code < CODES; code++)
      for (int bit_index = 0; bit_index < 6; bit_index++) begin
        apply(code[5:0], "single-bit");
        apply(code[5:0] ^ (6'd1 << bit_index), "single-bit");
      end

    // apply every full-word change from every code
    $display("tb: full-word changes");
    for (int code = 0; code < CODES; code++) begin
      apply(code[5:0], "full-word");
      apply(~code[5:0], "full-word");
    end

    $display("tb: %0d checks, %0d failures", checks, failures);
    $display("result failures %0d", failures);
    $display("result unknowns %0d", unknowns);
    $display("result finished");
    $finish;
  end

endmodule
