module reset_tb;

  logic       en;
  logic [2:0] lvl;
  logic [7:1] sel_n;
  logic       foot;
  logic       park;

  navbuf_lvl_dec dut (.en, .lvl, .sel_n, .foot, .park);

  localparam logic [8:0] DISABLED = 9'b1111111_0_1;
  logic [3:0] levels = 4'bzx10;

  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;

  // every mix of 0, 1, x and z on the three lvl bits, with en held low
  initial begin
    en = 1'b0;
    for (int mix = 0; mix < 64; mix++) begin
      logic [8:0] got;

      lvl = {levels[(mix >> 4) & 3], levels[(mix >> 2) & 3], levels[mix & 3]};
      #10;

      got = {sel_n, foot, park};
      checks++;
      for (int bit_index = 0; bit_index < 9; bit_index++)
        if ($isunknown(got[bit_index])) unknown_outputs++;
      if (got !== DISABLED) begin
        failures++;
        $display("# lvl %b: got %b, expected %b", lvl, got, DISABLED);
      end
    end

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
  end

endmodule
