// Pin decoder of festoon-rx. It is purely combinational: test mode turns the
// mixers off and closes the I and Q injection switches that PATH_SEL allows,
// and MON_SEL closes one switch of the monitor mux. RST_N low forces normal
// mode with the test switches and the monitor open and the auxiliaries on.
module rx_ctrl (
  input  logic       rst_n,
  input  logic       test_en,
  input  logic [1:0] path_sel,
  input  logic       aux_en,
  input  logic [2:0] mon_sel,
  output logic       mix_off,
  output logic       aux_on,
  output logic       test_i,
  output logic       test_i_n,
  output logic       test_q,
  output logic       test_q_n,
  output logic [7:1] mon_en,
  output logic [7:1] mon_en_n
);

  logic test_mode;

  assign test_mode = rst_n & test_en;
  assign mix_off   = test_mode;
  assign aux_on    = ~rst_n | aux_en;

  // path_sel 01 is I only, 10 is Q only
  assign test_i   = test_mode & (path_sel != 2'b10);
  assign test_q   = test_mode & (path_sel != 2'b01);
  assign test_i_n = ~test_i;
  assign test_q_n = ~test_q;

  always_comb begin
    for (int k = 1; k <= 7; k++) begin
      mon_en[k] = rst_n & (mon_sel == 3'(k));
    end
  end

  assign mon_en_n = ~mon_en;

endmodule
