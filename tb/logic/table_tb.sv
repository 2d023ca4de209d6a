module table_tb;

  logic       en;
  logic [2:0] lvl;
  logic [7:1] sel_n;
  logic       foot;
  logic       park;

  navbuf_lvl_dec dut (.en, .lvl, .sel_n, .foot, .park);

  // expected {sel_n, foot, park} with en high, by code. the foot also
  // drives tap 0, which is closed at code 0 and while parked
  logic [8:0] enabled [8] = '{
    9'b1111111_0_0,
    9'b1111110_1_0,
    9'b1111101_1_0,
    9'b1111011_1_0,
    9'b1110111_1_0,
    9'b1101111_1_0,
    9'b1011111_1_0,
    9'b0111111_1_0
  };
  localparam logic [8:0] DISABLED = 9'b1111111_0_1;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  initial begin
    for (int state = 0; state < 2; state++) begin
      for (int code = 0; code < 8; code++) begin
        logic [8:0] expected;
        logic [8:0] got;

        en  = state[0];
        lvl = code[2:0];
        #10;

        expected = en ? enabled[code] : DISABLED;
        got = {sel_n, foot, park};
        checks++;
        for (int bit_index = 0; bit_index < 9; bit_index++)
          if ($isunknown(got[bit_index])) unknown_outputs++;
        if (got !== expected) begin
          failures++;
          $display("# en %0d lvl %0d: got %b, expected %b", en, code, got, expected);
        end
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
  end

endmodule
