// Bench stand-in for bm_seq that holds a code found earlier: no search, cal_done with por_ok.
`timescale 1ns / 1ps

module bm_seq #(
    parameter logic [4:0] Code = 5'd16
) (
    input  logic       clk,
    input  logic       por_ok,
    input  logic       ref_ok,
    input  logic       cmp,
    output logic       cal_en,
    output logic [4:0] dac,
    output logic       cal_done
);

  assign cal_en = 1'b0;
  assign dac = Code;
  assign cal_done = por_ok;

endmodule
