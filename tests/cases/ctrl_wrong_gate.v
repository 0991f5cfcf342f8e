/* rx_ctrl as synthesised, with a nand2 where _33_ has a nor2 (MON_EN7) */

module rx_ctrl(rst_n, test_en, path_sel, aux_en, mon_sel, mix_off, aux_on, test_i, test_i_n, test_q, test_q_n, mon_en, mon_en_n);
  input rst_n;
  wire rst_n;
  input test_en;
  wire test_en;
  input [1:0] path_sel;
  wire [1:0] path_sel;
  input aux_en;
  wire aux_en;
  input [2:0] mon_sel;
  wire [2:0] mon_sel;
  output mix_off;
  wire mix_off;
  output aux_on;
  wire aux_on;
  output test_i;
  wire test_i;
  output test_i_n;
  wire test_i_n;
  output test_q;
  wire test_q;
  output test_q_n;
  wire test_q_n;
  output [7:1] mon_en;
  wire [7:1] mon_en;
  output [7:1] mon_en_n;
  wire [7:1] mon_en_n;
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
    .A(path_sel[1]),
    .Y(_00_)
  );
  sg13g2_inv_1 _12_ (
    .A(path_sel[0]),
    .Y(_01_)
  );
  sg13g2_nand2_1 _13_ (
    .A(mon_sel[2]),
    .B(rst_n),
    .Y(_02_)
  );
  sg13g2_nor3_1 _14_ (
    .A(mon_sel[1]),
    .B(mon_sel[0]),
    .C(_02_),
    .Y(mon_en[4])
  );
  sg13g2_or3_1 _15_ (
    .A(mon_sel[1]),
    .B(mon_sel[0]),
    .C(_02_),
    .X(mon_en_n[4])
  );
  sg13g2_nand2_1 _16_ (
    .A(mon_sel[1]),
    .B(mon_sel[0]),
    .Y(_03_)
  );
  sg13g2_nor2b_1 _17_ (
    .A(mon_sel[2]),
    .B_N(rst_n),
    .Y(_04_)
  );
  sg13g2_nand2b_1 _18_ (
    .A_N(mon_sel[2]),
    .B(rst_n),
    .Y(_05_)
  );
  sg13g2_nor2_1 _19_ (
    .A(_03_),
    .B(_05_),
    .Y(mon_en[3])
  );
  sg13g2_nand2b_1 _20_ (
    .A_N(_03_),
    .B(_04_),
    .Y(mon_en_n[3])
  );
  sg13g2_nor2b_1 _21_ (
    .A(mon_sel[0]),
    .B_N(mon_sel[1]),
    .Y(_06_)
  );
  sg13g2_nand2b_1 _22_ (
    .A_N(mon_sel[0]),
    .B(mon_sel[1]),
    .Y(_07_)
  );
  sg13g2_nor2_1 _23_ (
    .A(_02_),
    .B(_07_),
    .Y(mon_en[6])
  );
  sg13g2_nand2b_1 _24_ (
    .A_N(_02_),
    .B(_06_),
    .Y(mon_en_n[6])
  );
  sg13g2_nor2_1 _25_ (
    .A(_05_),
    .B(_07_),
    .Y(mon_en[2])
  );
  sg13g2_nand2_1 _26_ (
    .A(_04_),
    .B(_06_),
    .Y(mon_en_n[2])
  );
  sg13g2_nor2b_1 _27_ (
    .A(mon_sel[1]),
    .B_N(mon_sel[0]),
    .Y(_08_)
  );
  sg13g2_nand2b_1 _28_ (
    .A_N(mon_sel[1]),
    .B(mon_sel[0]),
    .Y(_09_)
  );
  sg13g2_nor2_1 _29_ (
    .A(_05_),
    .B(_09_),
    .Y(mon_en[1])
  );
  sg13g2_nand2_1 _30_ (
    .A(_04_),
    .B(_08_),
    .Y(mon_en_n[1])
  );
  sg13g2_nor2_1 _31_ (
    .A(_02_),
    .B(_09_),
    .Y(mon_en[5])
  );
  sg13g2_nand2b_1 _32_ (
    .A_N(_02_),
    .B(_08_),
    .Y(mon_en_n[5])
  );
  sg13g2_nand2_1 _33_ (
    .A(_02_),
    .B(_03_),
    .Y(mon_en[7])
  );
  sg13g2_or2_1 _34_ (
    .A(_02_),
    .B(_03_),
    .X(mon_en_n[7])
  );
  sg13g2_nand2_1 _35_ (
    .A(rst_n),
    .B(test_en),
    .Y(_10_)
  );
  sg13g2_inv_1 _36_ (
    .A(_10_),
    .Y(mix_off)
  );
  sg13g2_a21oi_1 _37_ (
    .A1(_00_),
    .A2(path_sel[0]),
    .B1(_10_),
    .Y(test_q)
  );
  sg13g2_o21ai_1 _38_ (
    .A1(path_sel[1]),
    .A2(_01_),
    .B1(mix_off),
    .Y(test_q_n)
  );
  sg13g2_a21oi_1 _39_ (
    .A1(path_sel[1]),
    .A2(_01_),
    .B1(_10_),
    .Y(test_i)
  );
  sg13g2_o21ai_1 _40_ (
    .A1(_00_),
    .A2(path_sel[0]),
    .B1(mix_off),
    .Y(test_i_n)
  );
  sg13g2_nand2b_1 _41_ (
    .A_N(aux_en),
    .B(rst_n),
    .Y(aux_on)
  );
endmodule
