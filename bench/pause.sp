blurail-monitor power-up that pauses at 1.35 V for 100 us
.include ip/blurail_monitor.spice
.include bench/whole.spice

* The reference starts during the pause, and in some mismatch samples at ss_cold cmp
* reads high while it does.
vrail rail 0 pwl(0 0 10u 1.35 110u 1.35 120u 1.8 230u 1.8)
rrail rail vdd 10
xclk vdd 0 clk bench_clock pulses=230
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cmp) v(cal_done) v(xdut.cal_en) v(xdut.ref_ok)
tran 50n 230u 0 100n

* lowest rail seen while the comparator inputs are tied for calibration
let searching = (v(xdut.cal_en) gt 0.5 * v(vdd)) * (v(vdd) gt 0.6)
let rail_searching = v(vdd) * searching + 9 * (1 - searching)
meas tran m_cal_rail_min_v min rail_searching
meas tran t_ok when v(vdd)=1.62 rise=1
meas tran t_release when v(rst_n)=0.9 rise=1
let release_us = (t_release - t_ok) * 1e6
meas tran m_pause_rst_max_v max v(rst_n) from=10u to=110u
meas tran m_pause_cmp_max_v max v(cmp) from=10u to=110u
echo "cal_rail_min_v = $&m_cal_rail_min_v"
echo "release_us = $&release_us"
echo "pause_rst_max_v = $&m_pause_rst_max_v"
echo "pause_cmp_max_v = $&m_pause_cmp_max_v"
.endc
.end
