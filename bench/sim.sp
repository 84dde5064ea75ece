blurail-monitor power-up on a 10 us ramp, step to 1.40 V, fall to 0.9 V
.include ip/blurail_monitor.spice
.include ip/bm_ref.spice
.include ip/bm_div.spice
.include ip/bm_calsw.spice
.include ip/bm_comp.spice
.include ip/bm_dac.spice
.include ip/bm_por.spice
.include ip/bm_out.spice
.include bench/whole.spice

* rail through its source resistance
vrail rail 0 pwl(0 0 10u 1.8 150u 1.8 150.1u 1.4 170u 1.4 270u 0.9 280u 0.9)
rrail rail vdd 10

* clock stops once calibration is due to be over; trim at the corner's code
xclk vdd 0 clk bench_clock pulses=130
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cmp) v(cal_done) v(xdut.xtop.vref) v(xdut.xtop.tap) v(xdut.ref_ok) v(xdut.por_ok)
tran 50n 280u 0 100n

* release after the rail reaches 1.62 V
meas tran t_ok when v(vdd)=1.62 rise=1
meas tran t_release when v(rst_n)=0.9 rise=1
let release_fast_us = (t_release - t_ok) * 1e6

* assertion after the step at 150 us, and hold from 1 us later to the end
meas tran t_assert when v(rst_n)=0.7 fall=1 from=150u
let assert_us = (t_assert - 150e-6) * 1e6
let t_hold = t_assert + 1e-6
meas tran m_hold_max_v max v(rst_n) from=$&t_hold to=280u

* vref against the tap from 1 us after assertion through the 20 us at 1.40 V
* The tap lags the rail by the divider's own time constant, so the margin starts there.
let margin = v(xdut.xtop.vref) - v(xdut.xtop.tap)
meas tran m_margin min margin from=$&t_hold to=170u
let vref_margin_mv = m_margin * 1e3
meas tran m_vref_step_min_v min v(xdut.xtop.vref) from=150u to=170u

echo "release_fast_us = $&release_fast_us"
echo "assert_us = $&assert_us"
echo "hold_max_v = $&m_hold_max_v"
echo "vref_margin_mv = $&vref_margin_mv"
echo "vref_step_min_v = $&m_vref_step_min_v"
.endc
.end
