// Synthesised decode with the inverter that drives fol_on_b taken out, so the port is undriven

module wesbiq_ctrl(coarse, atb_in_en, atb_out_en, pd, sw, tg_on, tg_on_b, fol_on, fol_on_b, dac_on, dac_on_b);
  input [4:0] coarse;
  wire [4:0] coarse;
  input atb_in_en;
  wire atb_in_en;
  input atb_out_en;
  wire atb_out_en;
  input pd;
  wire pd;
  output [19:1] sw;
  wire [19:1] sw;
  output tg_on;
  wire tg_on;
  output tg_on_b;
  wire tg_on_b;
  output fol_on;
  wire fol_on;
  output fol_on_b;
  wire fol_on_b;
  output dac_on;
  wire dac_on;
  output dac_on_b;
  wire dac_on_b;
  wire _00_;
  wire _01_;
  wire _02_;
  wire _03_;
  wire _04_;
  wire _05_;
  wire _06_;
  wire _07_;
  wire _08_;
  wire _09_;
  wire _10_;
  sg13g2_inv_1 _11_ (
    .A(pd),
    .Y(dac_on)
  );
  sg13g2_inv_1 _12_ (
    .A(coarse[1]),
    .Y(_00_)
  );
  sg13g2_inv_1 _13_ (
    .A(coarse[2]),
    .Y(_01_)
  );
  sg13g2_nor2b_1 _14_ (
    .A(pd),
    .B_N(atb_in_en),
    .Y(tg_on)
  );
  sg13g2_inv_1 _15_ (
    .A(tg_on),
    .Y(tg_on_b)
  );
  sg13g2_nor2b_1 _16_ (
    .A(pd),
    .B_N(atb_out_en),
    .Y(fol_on)
  );
  sg13g2_nor2_1 _18_ (
    .A(pd),
    .B(coarse[4]),
    .Y(_02_)
  );
  sg13g2_inv_1 _19_ (
    .A(_02_),
    .Y(sw[16])
  );
  sg13g2_nand2_1 _20_ (
    .A(coarse[1]),
    .B(coarse[0]),
    .Y(_03_)
  );
  sg13g2_nor3_1 _21_ (
    .A(pd),
    .B(coarse[3]),
    .C(coarse[2]),
    .Y(_04_)
  );
  sg13g2_a21oi_1 _22_ (
    .A1(_03_),
    .A2(_04_),
    .B1(_02_),
    .Y(sw[19])
  );
  sg13g2_a21oi_1 _23_ (
    .A1(_00_),
    .A2(_04_),
    .B1(_02_),
    .Y(sw[18])
  );
  sg13g2_nor2_1 _24_ (
    .A(coarse[1]),
    .B(coarse[0]),
    .Y(_05_)
  );
  sg13g2_a21oi_1 _25_ (
    .A1(_04_),
    .A2(_05_),
    .B1(_02_),
    .Y(sw[17])
  );
  sg13g2_nor3_1 _26_ (
    .A(pd),
    .B(coarse[4]),
    .C(coarse[3]),
    .Y(_06_)
  );
  sg13g2_inv_1 _27_ (
    .A(_06_),
    .Y(sw[8])
  );
  sg13g2_nor3_1 _28_ (
    .A(pd),
    .B(coarse[4]),
    .C(coarse[2]),
    .Y(_07_)
  );
  sg13g2_nand2_1 _29_ (
    .A(coarse[3]),
    .B(coarse[2]),
    .Y(_08_)
  );
  sg13g2_nor2_1 _30_ (
    .A(_06_),
    .B(_07_),
    .Y(sw[12])
  );
  sg13g2_o21ai_1 _31_ (
    .A1(_03_),
    .A2(_08_),
    .B1(_02_),
    .Y(sw[15])
  );
  sg13g2_o21ai_1 _32_ (
    .A1(_00_),
    .A2(_08_),
    .B1(_02_),
    .Y(sw[14])
  );
  sg13g2_o21ai_1 _33_ (
    .A1(_05_),
    .A2(_08_),
    .B1(_02_),
    .Y(sw[13])
  );
  sg13g2_a21oi_1 _34_ (
    .A1(_03_),
    .A2(_07_),
    .B1(_06_),
    .Y(sw[11])
  );
  sg13g2_a21oi_1 _35_ (
    .A1(_00_),
    .A2(_07_),
    .B1(_06_),
    .Y(sw[10])
  );
  sg13g2_a21oi_1 _36_ (
    .A1(_05_),
    .A2(_07_),
    .B1(_06_),
    .Y(sw[9])
  );
  sg13g2_nand3_1 _37_ (
    .A(coarse[1]),
    .B(coarse[0]),
    .C(coarse[2]),
    .Y(_09_)
  );
  sg13g2_nand2_1 _38_ (
    .A(_06_),
    .B(_09_),
    .Y(sw[7])
  );
  sg13g2_o21ai_1 _39_ (
    .A1(_00_),
    .A2(_01_),
    .B1(_06_),
    .Y(sw[6])
  );
  sg13g2_nor4_1 _40_ (
    .A(pd),
    .B(coarse[4]),
    .C(coarse[3]),
    .D(coarse[2]),
    .Y(_10_)
  );
  sg13g2_inv_1 _41_ (
    .A(_10_),
    .Y(sw[4])
  );
  sg13g2_o21ai_1 _42_ (
    .A1(_01_),
    .A2(_05_),
    .B1(_06_),
    .Y(sw[5])
  );
  sg13g2_nand2_1 _43_ (
    .A(_03_),
    .B(_10_),
    .Y(sw[3])
  );
  sg13g2_nand2_1 _44_ (
    .A(_00_),
    .B(_10_),
    .Y(sw[2])
  );
  sg13g2_nand2_1 _45_ (
    .A(_05_),
    .B(_10_),
    .Y(sw[1])
  );
  sg13g2_buf_1 _46_ (
    .A(pd),
    .X(dac_on_b)
  );
endmodule
