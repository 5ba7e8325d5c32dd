`timescale 1ns / 1ns

// d_cosim maps one packed input and one packed output, most significant bit first
module eritau_controller_cosim (
    input  logic [9:0]  inputs,
    output logic [24:0] outputs
);

  logic       clk, rst_n, en, trim_ovr, cmp_hi, cmp_lo;
  logic [3:0] trim_in;
  logic       ladder_en, rst, smp, sel_in, sel_t16, sel_t128, az, ocm, amp;
  logic       strobe_en, strobe_both, sign, valid, trimmed;
  logic [3:0] trim;
  logic [6:0] code;

  assign {clk, rst_n, en, trim_ovr, trim_in, cmp_hi, cmp_lo} = inputs;

  assign outputs = {ladder_en, rst, smp, sel_in, sel_t16, sel_t128, az, ocm, amp,
                    strobe_en, strobe_both, trim, sign, code, valid, trimmed};

  eritau_controller controller (.*);

endmodule
