/* small gate netlist in the form Yosys writes */
module small(a, sel, y, y_n);
  input a;
  wire a;
  input [1:0] sel;
  wire [1:0] sel;
  output y;
  wire y;
  output y_n;
  wire y_n;
  wire _0_;
  sg13g2_a21oi_1 _1_ (
    .B1(sel[0]),
    .A2(a),
    .A1(sel[1]),
    .Y(_0_)
  );
  sg13g2_inv_1 _2_ (
    .A(_0_),
    .Y(y)
  );
  sg13g2_nand2b_1 _3_ (
    .Y(y_n),
    .B(a),
    .A_N(_0_)
  );
endmodule
