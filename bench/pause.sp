blurail-monitor power-up that pauses at 1.35 V for 100 us, then a slow fall below the POR
.include ip/blurail_monitor.spice
.include bench/whole.spice

* The reference starts during the pause, and in some mismatch samples at ss_cold cmp
* reads high while it does.
* Once calibrated, and with the clock stopped, the rail steps to 1.50 V at 230 us and falls
* at 1 mV/us to 1.05 V, slowly enough that vref follows its static curve. 1.05 V lies below
* the POR's fall and ref_ok's trip at every corner and sample run so far; a flag that has not
* fallen by then leaves the margin unmeasured, which fails.
vrail rail 0 pwl(0 0 10u 1.35 110u 1.35 120u 1.8 230u 1.8 232u 1.5 682u 1.05 690u 1.05)
rrail rail vdd 10
xclk vdd 0 clk bench_clock pulses=230
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cmp) v(cal_done) v(xdut.cal_en) v(xdut.ref_ok) v(xdut.por_ok) v(xdut.xtop.vref) v(xdut.xtop.tap)
tran 50n 690u 0 100n

* lowest rail seen while the comparator inputs are tied for calibration
let searching = (v(xdut.cal_en) gt 0.5 * v(vdd)) * (v(vdd) gt 0.6) * (time lt 230e-6)
let rail_searching = v(vdd) * searching + 9 * (1 - searching)
meas tran m_cal_rail_min_v min rail_searching
meas tran t_ok when v(vdd)=1.62 rise=1
meas tran t_release when v(rst_n)=0.9 rise=1
let release_us = (t_release - t_ok) * 1e6
meas tran m_pause_rst_max_v max v(rst_n) from=10u to=110u
meas tran m_pause_cmp_max_v max v(cmp) from=10u to=110u
meas tran done_v find v(cal_done) at=229u

* slow fall: rails at which reset asserts (the falling trip, or 1.50 V where the trip lies
* above it) and at which ref_ok and por_ok fall
let rst_share = v(rst_n) / v(vdd)
let ref_ok_share = v(xdut.ref_ok) / v(vdd)
let por_ok_share = v(xdut.por_ok) / v(vdd)
meas tran t_assert when rst_share=0.5 fall=1 from=230u
meas tran m_assert_v find v(vdd) at=$&t_assert
meas tran t_ref_ok_fall when ref_ok_share=0.5 fall=1 from=230u
meas tran m_ref_ok_fall_v find v(vdd) at=$&t_ref_ok_fall
meas tran t_por_fall when por_ok_share=0.5 fall=1 from=230u
meas tran m_por_fall_v find v(vdd) at=$&t_por_fall

* Margin of vref over the tap from the assertion to the POR's fall. Where the reference
* loses headroom above the POR's fall, vref sags under the tap, cmp reads a good rail and
* only ref_ok holds reset.
let margin = v(xdut.xtop.vref) - v(xdut.xtop.tap)
meas tran m_margin min margin from=$&t_assert to=$&t_por_fall
let inside = (time ge t_assert) * (time le t_por_fall)
let near_least = margin le (m_margin + 1e-5)
let m_least_v = vecmax(inside * near_least * v(vdd))
meas tran m_margin_por find margin at=$&t_por_fall
meas tran m_vref_por_v find v(xdut.xtop.vref) at=$&t_por_fall
meas tran m_vref_top_v find v(xdut.xtop.vref) at=229u
meas tran m_vref_ref_ok_v find v(xdut.xtop.vref) at=$&t_ref_ok_fall
let vref_low_at_ref_ok_pct = (1 - m_vref_ref_ok_v / m_vref_top_v) * 100
let starve_margin_mv = m_margin * 1e3
let margin_at_por_mv = m_margin_por * 1e3

echo "cal_rail_min_v = $&m_cal_rail_min_v"
echo "release_us = $&release_us"
echo "pause_rst_max_v = $&m_pause_rst_max_v"
echo "pause_cmp_max_v = $&m_pause_cmp_max_v"
echo "cal_done_v = $&done_v"
if done_v > 0.8
  echo "starve_margin_mv = $&starve_margin_mv"
  echo "least_at_v = $&m_least_v"
  echo "margin_at_por_mv = $&margin_at_por_mv"
  echo "vref_at_por_v = $&m_vref_por_v"
  echo "vref_at_1v8_v = $&m_vref_top_v"
  echo "assert_v = $&m_assert_v"
  echo "ref_ok_fall_v = $&m_ref_ok_fall_v"
  echo "vref_low_at_ref_ok_pct = $&vref_low_at_ref_ok_pct"
  echo "por_fall_v = $&m_por_fall_v"
else
  echo "pause: calibration never finished before the fall"
end
.endc
.end
