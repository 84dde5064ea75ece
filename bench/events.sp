blurail-monitor after calibration: steps inside the operating range, then a starving dip
.include ip/blurail_monitor.spice
.include bench/whole.spice

* 1.98 V and calibrated by 130 us; 100 ns steps to 1.62 V and back;
* a dip to 1.28 V and a return into the hysteresis band, a third of it above the falling trip
* At ss_cold 1.28 V lies between the POR's fall and ref_ok's trip, so ref_ok falls with
* por_ok high, while vref keeps its headroom (row starve_margin). cmp stays low through the
* dip and holds reset after the return, since the rail is inside the band and the
* hysteresis holds the low state. ref_ok's 30 us release delay holds reset there too.
vrail rail 0 pwl(0 0 10u 1.98 130u 1.98 130.1u 1.62 160u 1.62 160.1u 1.98 190u 1.98
+ 191u 1.28 211u 1.28 212u {band_return} 260u {band_return})
rrail rail vdd 10
xclk vdd 0 clk bench_clock pulses=130
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cmp) v(cal_done) v(xdut.ref_ok) v(xdut.por_ok) v(xdut.xtop.vref)
tran 50n 260u 0 100n
meas tran done_v find v(cal_done) at=129u
meas tran m_step_rst_min_v min v(rst_n) from=130u to=190u

* hold from 1 us after the dip asserts reset to the end
meas tran t_assert when v(rst_n)=0.7 fall=1 from=190u
let t_hold = t_assert + 1e-6
meas tran m_dip_rst_max_v max v(rst_n) from=$&t_hold to=260u
meas tran m_dip_por_min_v min v(xdut.por_ok) from=191u to=212u
meas tran m_dip_ref_ok_min_v min v(xdut.ref_ok) from=191u to=212u
meas tran m_dip_cmp_max_v max v(cmp) from=$&t_hold to=212u
meas tran m_band_cmp_max_v max v(cmp) from=212u to=260u
meas tran m_return_v find v(vdd) at=250u
echo "cal_done_v = $&done_v"
if done_v > 0.8
  echo "step_rst_min_v = $&m_step_rst_min_v"
  echo "dip_rst_max_v = $&m_dip_rst_max_v"
  echo "dip_return_v = $&m_return_v"
  echo "dip_band_cmp_max_v = $&m_band_cmp_max_v"
  echo "dip_por_min_v = $&m_dip_por_min_v"
  echo "dip_ref_ok_min_v = $&m_dip_ref_ok_min_v"
  echo "dip_cmp_max_v = $&m_dip_cmp_max_v"
else
  echo "events: calibration never finished"
end
.endc
.end
