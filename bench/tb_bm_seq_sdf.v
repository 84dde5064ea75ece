// SDF delays on the routed bm_seq inside tb_bm_seq (make gate GATE_SDF=slow)

`timescale 1ns / 1ps

module tb_bm_seq_sdf;
  initial $sdf_annotate(`SDF_FILE, tb_bm_seq.dut);
endmodule
