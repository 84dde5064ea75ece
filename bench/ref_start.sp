bm_ref start-up from zero current in the macro, 10 us and 1 ms rail ramps
.include ip/blurail_monitor.spice
.include ip/bm_ref.spice
.include ip/bm_div.spice
.include ip/bm_calsw.spice
.include ip/bm_comp.spice
.include ip/bm_dac.spice
.include ip/bm_por.spice
.include ip/bm_out.spice
.include bench/whole.spice

* The reference starts with every consumer of vref, nbias and the tap on it, since their
* leakage into vref is what the start-up has to win against at -40 C.
.param tramp=10u
vsrc src 0 pwl(0 0 {tramp} 1.8 10 1.8)
rsrc src vdd 10
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xtop vdd 0 trim3 trim2 trim1 trim0 rst_n por_ok ref_ok cmp cal_en dac4 dac3 dac2 dac1 dac0
+ cal_done blurail_monitor

* sequencer held in reset: cal_en and cal_done low, DAC at mid code
* Its outputs stay there until cmp has been high for 8 clocks, which is after the rail passes
* the rising trip, so kit buffers on the rail stand in for it through the start.
xin_por por_ok 0 0 vdd vdd por_ok_b sky130_fd_sc_hd__buf_2
xin_ref ref_ok 0 0 vdd vdd ref_ok_b sky130_fd_sc_hd__buf_2
xin_cmp cmp 0 0 vdd vdd cmp_b sky130_fd_sc_hd__buf_2
xout_cal_en 0 0 0 vdd vdd cal_en sky130_fd_sc_hd__buf_2
xout_dac4 vdd 0 0 vdd vdd dac4 sky130_fd_sc_hd__buf_2
xout_dac3 0 0 0 vdd vdd dac3 sky130_fd_sc_hd__buf_2
xout_dac2 0 0 0 vdd vdd dac2 sky130_fd_sc_hd__buf_2
xout_dac1 0 0 0 vdd vdd dac1 sky130_fd_sc_hd__buf_2
xout_dac0 0 0 0 vdd vdd dac0 sky130_fd_sc_hd__buf_2
xout_cal_done 0 0 0 vdd vdd cal_done sky130_fd_sc_hd__buf_2

* reset load
xload rst_n 0 0 vdd vdd rst_load sky130_fd_sc_hd__buf_2
cw_rst rst_n 0 50f

.control
save vdd xtop.vref ref_ok

* 10 us ramp
tran 0.05u 100u uic
meas tran t140 when v(vdd)=1.4 rise=1
meas tran vref_fast find v(xtop.vref) at=100u
let err = abs(v(xtop.vref) - vref_fast) / vref_fast
meas tran tset when err=0.02 cross=last
let settle = (tset - t140) * 1e6
if settle < 0
  let settle = 0
end
echo "settle_fast_us = $&settle"
meas tran tok when v(ref_ok)=0.9 rise=1
let okd = (tok - tset) * 1e6
echo "ok_delay_fast_us = $&okd"

* 1 ms ramp
alterparam tramp=1m
reset
tran 0.5u 1.1m uic
meas tran t140 when v(vdd)=1.4 rise=1
meas tran vref_slow find v(xtop.vref) at=1.1m
meas tran vref_at_140 find v(xtop.vref) at=t140
let err = abs(v(xtop.vref) - vref_slow) / vref_slow
meas tran tset when err=0.02 cross=last
let settle = (tset - t140) * 1e6
if settle < 0
  let settle = 0
end
echo "settle_slow_us = $&settle"
let low_pct = (1 - vref_at_140 / vref_slow) * 100
echo "vref_low_at_140_pct = $&low_pct"
meas tran tok when v(ref_ok)=0.9 rise=1
let okd = (tok - tset) * 1e6
echo "ok_delay_slow_us = $&okd"
.endc
.end
