blurail-monitor recovery with the clock running: a brown-out above the POR, then a dip to 0.8 V
.include ip/blurail_monitor.spice
.include bench/whole.spice

* calibrated by 110 us; 10 us at 1.40 V from 120 us; 20 us at 0.8 V from 161 us
vrail rail 0 pwl(0 0 10u 1.8 120u 1.8 120.1u 1.4 130u 1.4 130.1u 1.8 160u 1.8 161u 0.8
+ 181u 0.8 182u 1.8 300u 1.8)
rrail rail vdd 10
xclk vdd 0 clk bench_clock pulses=300
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cmp) v(cal_done) v(xdut.cal_en) v(xdut.ref_ok) v(xdut.por_ok)
tran 50n 300u 0 100n
set wr_singlescale
set wr_vecnames
wrdata recover.txt v(vdd) v(rst_n) v(cmp) v(cal_done) v(xdut.cal_en) v(xdut.ref_ok) v(xdut.por_ok)
meas tran done_v find v(cal_done) at=119u

* brown-out: held from 1 us after assertion, released on the return, no new search
meas tran t_bo_assert when v(rst_n)=0.7 fall=1 from=120u
let t_bo_hold = t_bo_assert + 1e-6
meas tran m_bo_rst_max_v max v(rst_n) from=$&t_bo_hold to=130u
meas tran t_bo_ok when v(vdd)=1.62 rise=1 from=130u
meas tran t_bo_release when v(rst_n)=0.9 rise=1 from=130u
let bo_release_us = (t_bo_release - t_bo_ok) * 1e6
meas tran m_bo_cal_en_max_v max v(xdut.cal_en) from=120u to=160u

* dip: held from 1 us after assertion until the rail is back at 1.62 V, a new search,
* and release after it
meas tran t_dip_assert when v(rst_n)=0.7 fall=1 from=160u
let t_dip_hold = t_dip_assert + 1e-6
meas tran t_dip_ok when v(vdd)=1.62 rise=1 from=181u
meas tran m_dip_rst_max_v max v(rst_n) from=$&t_dip_hold to=$&t_dip_ok
meas tran m_dip_cal_en_max_v max v(xdut.cal_en) from=182u to=300u
meas tran t_dip_release when v(rst_n)=0.9 rise=1 from=182u
let dip_release_us = (t_dip_release - t_dip_ok) * 1e6

echo "cal_done_v = $&done_v"
if done_v > 0.8
  echo "bo_rst_max_v = $&m_bo_rst_max_v"
  echo "bo_release_us = $&bo_release_us"
  echo "bo_cal_en_max_v = $&m_bo_cal_en_max_v"
  echo "dip_rst_max_v = $&m_dip_rst_max_v"
  echo "dip_cal_en_max_v = $&m_dip_cal_en_max_v"
  echo "dip_release_us = $&dip_release_us"
else
  echo "recover: calibration never finished"
end
.endc
.end
