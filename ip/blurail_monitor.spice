* blurail-monitor top: supply supervisor analog core, sequencer pins brought out
.subckt blurail_monitor vdd vss trim3 trim2 trim1 trim0 rst_n
+ por_ok ref_ok cmp cal_en dac4 dac3 dac2 dac1 dac0 cal_done

* bias and reference
xref vdd vss vref nbias pbias ref_ok bm_ref

* rail divider and calibration switches
xdiv vdd vss trim3 trim2 trim1 trim0 tap bm_div
xcalsw vdd vss cal_en tap vref inp inn bm_calsw

* comparator with its trim DAC; hysteresis follows cal_done
xcomp vdd vss nbias inp inn cal_done trim_l trim_r cmp bm_comp
xdac vdd vss nbias vref cal_en dac4 dac3 dac2 dac1 dac0 trim_l trim_r bm_dac

* coarse power-on reset and reset output
xpor vdd vss por_ok bm_por
xout vdd vss por_ok ref_ok cmp cal_done rst_n bm_out
.ends blurail_monitor
