blurail-monitor power-up on a 1 ms ramp, then a slow fall through the trip and back
.include ip/blurail_monitor.spice
.include bench/whole.spice

* trim at the corner's code; the sweep runs at 1 mV/us once calibration is over
vrail rail 0 pwl(0 0 1m 1.8 1.15m 1.8 1.6m 1.35 2.05m 1.8)
rrail rail vdd 10
xclk vdd 0 clk bench_clock pulses=1150
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cmp) v(cal_done) v(xdut.ref_ok) v(xdut.xtop.vref)
tran 200n 2.05m 0 400n

* trips of the same part on the sweep
meas tran m_fall_v find v(vdd) when v(rst_n)=0.75 fall=1 from=1.15m
meas tran m_rise_v find v(vdd) when v(rst_n)=0.75 rise=1 from=1.6m
let hyst_mv = (m_rise_v - m_fall_v) * 1e3

* release on the ramp, from the rail crossing the rising trip
meas tran t_rise when v(vdd)=$&m_rise_v rise=1
meas tran t_release when v(rst_n)=0.9 rise=1
let release_slow_us = (t_release - t_rise) * 1e6
meas tran m_release_v find v(vdd) at=$&t_release
meas tran t_low when v(vdd)=1.0 rise=1
let t_before = t_release - 2e-6
meas tran m_rst_max_v max v(rst_n) from=$&t_low to=$&t_before

* ref_ok against vref settling on the ramp
meas tran t_ref_ok when v(xdut.ref_ok)=0.9 rise=1
meas tran m_vref_at_ref_ok find v(xdut.xtop.vref) at=$&t_ref_ok
meas tran m_vref_final find v(xdut.xtop.vref) at=1.1m
let vref_at_ref_ok_pct = (m_vref_at_ref_ok / m_vref_final - 1) * 100

echo "release_slow_us = $&release_slow_us"
echo "release_v = $&m_release_v"
echo "rst_max_v = $&m_rst_max_v"
echo "fall_v = $&m_fall_v"
echo "rise_v = $&m_rise_v"
echo "hyst_mv = $&hyst_mv"
echo "vref_at_ref_ok_pct = $&vref_at_ref_ok_pct"
.endc
.end
