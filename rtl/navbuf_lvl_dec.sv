module navbuf_lvl_dec (
  input  logic       en,
  input  logic [2:0] lvl,
  output logic [7:0] sel_n,
  output logic       foot,
  output logic       park
);

  logic [7:0] tap;

  // tap select for each code
  always_comb begin
    case (lvl)
      3'd0: tap = 8'b0000_0001;
      3'd1: tap = 8'b0000_0010;
      3'd2: tap = 8'b0000_0100;
      3'd3: tap = 8'b0000_1000;
      3'd4: tap = 8'b0001_0000;
      3'd5: tap = 8'b0010_0000;
      3'd6: tap = 8'b0100_0000;
      3'd7: tap = 8'b1000_0000;
      default: tap = 'x;
    endcase
  end

  // en low parks the string, so an unknown lvl is masked here
  assign sel_n = ~(tap & {8{en}});
  assign foot  = en & (lvl != 3'd0);
  assign park  = ~en;

endmodule
