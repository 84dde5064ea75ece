blurail-monitor first release on a slow ramp through the hysteresis band
.include ip/blurail_monitor.spice
.include bench/whole.spice

* 1.47 V in 10 us, then 0.18 V/ms to 1.58 V, so that calibration ends with the rail
* inside the band. Then a fall at 2 mV/us to 1.45 V and a rise to 1.60 V measure the
* trips on the same part.
vrail rail 0 pwl(0 0 10u 1.47 621u 1.58 686u 1.45 761u 1.60 770u 1.60)
rrail rail vdd 10
xclk vdd 0 clk bench_clock pulses=770
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cmp) v(cal_done) v(xdut.cal_en)
tran 100n 770u 0 200n

* first release, and the rail when calibration ended
meas tran t_release when v(rst_n)=0.9 rise=1
meas tran m_release_v find v(vdd) at=$&t_release
meas tran t_done when v(cal_done)=0.75 rise=1
meas tran m_done_rail_v find v(vdd) at=$&t_done

* reset stays released to the end of the slow ramp
let t_after = t_release + 1e-6
let rst_share = v(rst_n) / v(vdd)
meas tran m_released_min min rst_share from=$&t_after to=621u

* trips on the same part, from rst_n
meas tran m_fall_v find v(vdd) when v(rst_n)=0.75 fall=1 from=621u
meas tran m_rise_v find v(vdd) when v(rst_n)=0.75 rise=1 from=686u
let release_margin_mv = (m_release_v - m_rise_v) * 1e3
let hyst_mv = (m_rise_v - m_fall_v) * 1e3

echo "release_v = $&m_release_v"
echo "cal_done_rail_v = $&m_done_rail_v"
echo "released_min_share = $&m_released_min"
echo "fall_v = $&m_fall_v"
echo "rise_v = $&m_rise_v"
echo "release_margin_mv = $&release_margin_mv"
echo "hyst_mv = $&hyst_mv"
.endc
.end
