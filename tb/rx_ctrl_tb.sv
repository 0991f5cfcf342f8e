// Every input vector of rx_ctrl against a model of the architecture's Modes and Pins tables
module rx_ctrl_tb;

  // monitor switch closed by each MON_SEL code
  localparam int VB_MAIN = 1;
  localparam int VB_AUX1 = 2;
  localparam int VB_AUX2 = 3;
  localparam int VB_AUX3 = 4;
  localparam int VB_CAS  = 5;
  localparam int VB_MIXI = 6;
  localparam int VB_MIXQ = 7;

  typedef struct packed {
    logic       mix_off;
    logic       aux_on;
    logic       test_i;
    logic       test_i_n;
    logic       test_q;
    logic       test_q_n;
    logic [7:1] mon_en;
    logic [7:1] mon_en_n;
  } outputs_t;

  typedef struct packed {
    logic       rst_n;
    logic       test_en;
    logic [1:0] path_sel;
    logic       aux_en;
    logic [2:0] mon_sel;
  } inputs_t;

  inputs_t  pins;
  outputs_t got;

  rx_ctrl dut (
    .rst_n    (pins.rst_n),
    .test_en  (pins.test_en),
    .path_sel (pins.path_sel),
    .aux_en   (pins.aux_en),
    .mon_sel  (pins.mon_sel),
    .mix_off  (got.mix_off),
    .aux_on   (got.aux_on),
    .test_i   (got.test_i),
    .test_i_n (got.test_i_n),
    .test_q   (got.test_q),
    .test_q_n (got.test_q_n),
    .mon_en   (got.mon_en),
    .mon_en_n (got.mon_en_n)
  );

  function automatic outputs_t reference(inputs_t applied);
    outputs_t expected;
    logic i_closed, q_closed;

    // reset: normal mode, switches and monitor open, auxiliaries on
    expected.mix_off = 1'b0;
    expected.aux_on  = 1'b1;
    i_closed         = 1'b0;
    q_closed         = 1'b0;
    expected.mon_en  = '0;

    if (applied.rst_n) begin
      expected.aux_on = applied.aux_en;
      if (applied.test_en) begin
        expected.mix_off = 1'b1;
        case (applied.path_sel)
          2'b01:   begin i_closed = 1'b1; q_closed = 1'b0; end
          2'b10:   begin i_closed = 1'b0; q_closed = 1'b1; end
          default: begin i_closed = 1'b1; q_closed = 1'b1; end
        endcase
      end
      case (applied.mon_sel)
        3'd1: expected.mon_en[VB_MAIN] = 1'b1;
        3'd2: expected.mon_en[VB_AUX1] = 1'b1;
        3'd3: expected.mon_en[VB_AUX2] = 1'b1;
        3'd4: expected.mon_en[VB_AUX3] = 1'b1;
        3'd5: expected.mon_en[VB_CAS]  = 1'b1;
        3'd6: expected.mon_en[VB_MIXI] = 1'b1;
        3'd7: expected.mon_en[VB_MIXQ] = 1'b1;
        default: ;
      endcase
    end

    expected.test_i   = i_closed;
    expected.test_i_n = !i_closed;
    expected.test_q   = q_closed;
    expected.test_q_n = !q_closed;
    expected.mon_en_n = ~expected.mon_en;
    return expected;
  endfunction

  function automatic string differences(outputs_t actual, outputs_t expected);
    string text = "";
    if (actual.mix_off !== expected.mix_off)
      text = {text, $sformatf(" mix_off %b (expected %b)", actual.mix_off, expected.mix_off)};
    if (actual.aux_on !== expected.aux_on)
      text = {text, $sformatf(" aux_on %b (expected %b)", actual.aux_on, expected.aux_on)};
    if (actual.test_i !== expected.test_i)
      text = {text, $sformatf(" test_i %b (expected %b)", actual.test_i, expected.test_i)};
    if (actual.test_i_n !== expected.test_i_n)
      text = {text, $sformatf(" test_i_n %b (expected %b)", actual.test_i_n, expected.test_i_n)};
    if (actual.test_q !== expected.test_q)
      text = {text, $sformatf(" test_q %b (expected %b)", actual.test_q, expected.test_q)};
    if (actual.test_q_n !== expected.test_q_n)
      text = {text, $sformatf(" test_q_n %b (expected %b)", actual.test_q_n, expected.test_q_n)};
    if (actual.mon_en !== expected.mon_en)
      text = {text, $sformatf(" mon_en[7:1] %b (expected %b)", actual.mon_en, expected.mon_en)};
    if (actual.mon_en_n !== expected.mon_en_n)
      text = {text, $sformatf(" mon_en_n[7:1] %b (expected %b)", actual.mon_en_n, expected.mon_en_n)};
    return text;
  endfunction

  int       failures;
  outputs_t expected;
  string    text;

  initial begin
    failures = 0;
    for (int word = 0; word < 256; word++) begin
      pins = inputs_t'(word);
      #1;
      expected = reference(pins);
      text = differences(got, expected);
      if (text != "") begin
        failures++;
        $display("failure: rst_n=%b test_en=%b path_sel=%b aux_en=%b mon_sel=%0d:%s",
                 pins.rst_n, pins.test_en, pins.path_sel, pins.aux_en, pins.mon_sel, text);
      end
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
