// RST_N low with every other input unknown: each output must be known and at its reset value
module rx_ctrl_reset_tb;

  logic       rst_n;
  logic       test_en;
  logic [1:0] path_sel;
  logic       aux_en;
  logic [2:0] mon_sel;

  logic       mix_off;
  logic       aux_on;
  logic       test_i;
  logic       test_i_n;
  logic       test_q;
  logic       test_q_n;
  logic [7:1] mon_en;
  logic [7:1] mon_en_n;

  integer unknowns;
  integer failures;

  rx_ctrl dut (
    .rst_n    (rst_n),
    .test_en  (test_en),
    .path_sel (path_sel),
    .aux_en   (aux_en),
    .mon_sel  (mon_sel),
    .mix_off  (mix_off),
    .aux_on   (aux_on),
    .test_i   (test_i),
    .test_i_n (test_i_n),
    .test_q   (test_q),
    .test_q_n (test_q_n),
    .mon_en   (mon_en),
    .mon_en_n (mon_en_n)
  );

  // An unknown bit is counted once, under unknowns. A known bit that differs
  // from its reset value is a failure.
  task automatic check(input string name, input logic [6:0] value, input logic [6:0] reset_value,
                       input integer width, input integer lsb);
    string pin;
    for (int bit_index = 0; bit_index < width; bit_index++) begin
      if (width > 1) pin = $sformatf("%s[%0d]", name, lsb + bit_index);
      else pin = name;
      if ($isunknown(value[bit_index])) begin
        unknowns = unknowns + 1;
        $display("unknown: %s is %b", pin, value[bit_index]);
      end else if (value[bit_index] !== reset_value[bit_index]) begin
        failures = failures + 1;
        $display("failure: %s is %b, reset value %b", pin, value[bit_index], reset_value[bit_index]);
      end
    end
  endtask

  initial begin
    unknowns = 0;
    failures = 0;

    rst_n    = 1'b0;
    test_en  = 1'bx;
    path_sel = 2'bxx;
    aux_en   = 1'bx;
    mon_sel  = 3'bxxx;
    #10;

    check("mix_off",  {6'b0, mix_off},  7'b0000000, 1, 0);
    check("aux_on",   {6'b0, aux_on},   7'b0000001, 1, 0);
    check("test_i",   {6'b0, test_i},   7'b0000000, 1, 0);
    check("test_i_n", {6'b0, test_i_n}, 7'b0000001, 1, 0);
    check("test_q",   {6'b0, test_q},   7'b0000000, 1, 0);
    check("test_q_n", {6'b0, test_q_n}, 7'b0000001, 1, 0);
    check("mon_en",   mon_en,           7'b0000000, 7, 1);
    check("mon_en_n", mon_en_n,         7'b1111111, 7, 1);

    $display("unknowns = %0d", unknowns);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
