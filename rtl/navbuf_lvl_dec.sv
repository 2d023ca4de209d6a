module navbuf_lvl_dec (
  input  logic       en,
  input  logic [2:0] lvl,
  output logic [7:1] sel_n,
  output logic       foot,
  output logic       park
);

  logic [7:1] tap;

  // tap select for each code
  always_comb begin
    case (lvl)
      3'd0: tap = 7'b000_0000;
      3'd1: tap = 7'b000_0001;
      3'd2: tap = 7'b000_0010;
      3'd3: tap = 7'b000_0100;
      3'd4: tap = 7'b000_1000;
      3'd5: tap = 7'b001_0000;
      3'd6: tap = 7'b010_0000;
      3'd7: tap = 7'b100_0000;
      default: tap = 'x;
    endcase
  end

  // en low parks the string, so an unknown lvl is masked here. tap 0 is
  // closed exactly while the foot is open, at code 0 and while parked, so the
  // foot also drives tap 0's gate and fb follows vfb at any off time
  assign sel_n = ~(tap & {7{en}});
  assign foot  = en & (lvl != 3'd0);
  assign park  = ~en;

endmodule
