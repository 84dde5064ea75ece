// blurail_monitor analog macro: ports only, in the order of ip/blurail_monitor.spice
module blurail_monitor (
    inout  vdd,
    inout  vss,
    input  trim3,
    input  trim2,
    input  trim1,
    input  trim0,
    output rst_n,
    output por_ok,
    output ref_ok,
    output cmp,
    input  cal_en,
    input  dac4,
    input  dac3,
    input  dac2,
    input  dac1,
    input  dac0,
    input  cal_done
);
endmodule
