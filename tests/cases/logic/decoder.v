module navbuf_lvl_dec (en,
    foot,
    park,
    lvl,
    sel_n);
 input en;
 output foot;
 output park;
 input [2:0] lvl;
 output [7:1] sel_n;

 wire _00_;

 sg13g2_inv_1 _05_ (.Y(park),
    .A(en));
 sg13g2_nand2b_1 _06_ (.B(lvl[1]),
    .Y(_00_),
    .A_N(lvl[0]));
 sg13g2_a21oi_1 _07_ (.B1(park),
    .A2(_00_),
    .Y(foot),
    .A1(lvl[2]));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
