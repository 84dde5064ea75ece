blurail-monitor reset held on a 100 us ramp, and on a re-ramp after a brown-out that kept cal_done
.include ip/blurail_monitor.spice
.include bench/whole.spice

* 18 mV/us (0 to 1.8 V in 100 us) up to the corner's rail, where calibration runs
* At 190 us the rail falls to 1.28 V, between the POR's fall (1.256 V) and ref_ok's trip
* (1.302 V) at ss_cold, so cal_done is kept while the reference starves, then ramps back
* at 18 mV/us.
.param t_top = {100u * vdd / 1.8}
.param t_back = {212u + 100u * (vdd - 1.28) / 1.8}
vrail rail 0 pwl(0 0 {t_top} {vdd} 190u {vdd} 192u 1.28 212u 1.28 {t_back} {vdd} 270u {vdd})
rrail rail vdd 10
xclk vdd 0 clk bench_clock pulses=190
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cmp) v(cal_done) v(xdut.ref_ok) v(xdut.por_ok)
tran 50n 270u 0 100n

* first ramp, from 1.0 V to 1.60 V, and the release at the corner's rail
meas tran t_low when v(vdd)=1.0 rise=1
meas tran t_high when v(vdd)=1.60 rise=1
meas tran m_ramp_rst_max_v max v(rst_n) from=$&t_low to=$&t_high
meas tran t_release when v(rst_n)=0.8 rise=1
let release_us = (t_release - t_high) * 1e6
meas tran done_v find v(cal_done) at=189u

* re-ramp, from its start to 1.45 V, the lowest falling trip allowed
meas tran t_rehigh when v(vdd)=1.45 rise=1 from=212u
meas tran m_reramp_rst_max_v max v(rst_n) from=212u to=$&t_rehigh
meas tran m_reramp_por_min_v min v(xdut.por_ok) from=192u to=$&t_rehigh
meas tran m_reramp_ref_ok_max_v max v(xdut.ref_ok) from=212u to=$&t_rehigh
meas tran m_reramp_cmp_max_v max v(cmp) from=212u to=$&t_rehigh
meas tran m_reramp_done_min_v min v(cal_done) from=192u to=$&t_rehigh
let rst_max_v = max(m_ramp_rst_max_v, m_reramp_rst_max_v)

echo "cal_done_v = $&done_v"
if done_v > 0.8
  echo "rst_max_v = $&rst_max_v"
  echo "ramp_rst_max_v = $&m_ramp_rst_max_v"
  echo "release_us = $&release_us"
  echo "reramp_rst_max_v = $&m_reramp_rst_max_v"
  echo "reramp_por_min_v = $&m_reramp_por_min_v"
  echo "reramp_ref_ok_max_v = $&m_reramp_ref_ok_max_v"
  echo "reramp_cmp_max_v = $&m_reramp_cmp_max_v"
  echo "reramp_cal_done_min_v = $&m_reramp_done_min_v"
else
  echo "ramp_hold: calibration never finished"
end
.endc
.end
