blurail-monitor reset held on a 100 us ramp, and on re-ramps after brown-outs that kept cal_done
.include ip/blurail_monitor.spice
.include bench/whole.spice

* 18 mV/us (0 to 1.8 V in 100 us) up to the corner's rail, where calibration runs.
* From 190 us the rail moves to 1.62 V and sweeps down to 1.45 V and back at 2 mV/us, which
* gives this part's own falling and rising trips.
* At 365 us it steps to 1.40 V, above ref_ok's trip and below the falling trip, so reset
* rests on cmp alone, and comes back at the sweep's 2 mV/us. The release on that re-ramp
* must lie at least the least hysteresis (20 mV) above the part's falling trip.
* At 490 us it falls to 1.28 V, between the POR's fall and ref_ok's trip at ss_cold, so
* cal_done is kept while ref_ok is low, then ramps back at 18 mV/us.
.param t_top = {100u * vdd / 1.8}
.param t_back = {512u + 100u * (vdd - 1.28) / 1.8}
vrail rail 0 pwl(0 0 {t_top} {vdd} 190u {vdd} 191u 1.62 276u 1.45 361u 1.62 365u 1.62
+ 366u 1.40 376u 1.40 486u 1.62 490u 1.62 492u 1.28 512u 1.28 {t_back} {vdd} 565u {vdd})
rrail rail vdd 10
xclk vdd 0 clk bench_clock pulses=190
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cmp) v(cal_done) v(xdut.ref_ok) v(xdut.por_ok)
tran 50n 565u 0 100n

* first ramp, from 1.0 V to 1.60 V, and the release at the corner's rail
meas tran t_low when v(vdd)=1.0 rise=1
meas tran t_high when v(vdd)=1.60 rise=1
meas tran m_ramp_rst_max_v max v(rst_n) from=$&t_low to=$&t_high
meas tran m_low_rst_max_v max v(rst_n) from=0 to=$&t_low
meas tran t_release when v(rst_n)=0.8 rise=1
let release_us = (t_release - t_high) * 1e6
meas tran done_v find v(cal_done) at=189u

* this part's trips, from rst_n on the 2 mV/us sweep
meas tran t_fall when v(rst_n)=0.7 fall=1 from=191u to=276u
meas tran fall_v find v(vdd) at=$&t_fall
meas tran t_rise when v(rst_n)=0.8 rise=1 from=276u to=361u
meas tran rise_v find v(vdd) at=$&t_rise
let hyst_mv = (rise_v - fall_v) * 1e3

* re-ramp from 1.40 V: hold from 1 us after assertion to this part's rising trip, and the
* rail at release against the falling trip plus the least hysteresis
meas tran t_cmp_assert when v(rst_n)=0.7 fall=1 from=365u to=376u
let t_cmp_hold = t_cmp_assert + 1e-6
meas tran t_cmp_high when v(vdd)=$&rise_v rise=1 from=376u
meas tran m_cmp_reramp_rst_max_v max v(rst_n) from=$&t_cmp_hold to=$&t_cmp_high
meas tran t_cmp_release when v(rst_n)=0.8 rise=1 from=$&t_cmp_assert
meas tran cmp_release_v find v(vdd) at=$&t_cmp_release
let reramp_hyst_margin_mv = (cmp_release_v - fall_v - 0.020) * 1e3
meas tran m_cmp_reramp_por_min_v min v(xdut.por_ok) from=365u to=$&t_cmp_release
meas tran m_cmp_reramp_ref_ok_min_v min v(xdut.ref_ok) from=365u to=$&t_cmp_release
meas tran m_cmp_reramp_done_min_v min v(cal_done) from=365u to=$&t_cmp_release

* re-ramp after the dip to 1.28 V, from its start to this part's rising trip
meas tran t_rehigh when v(vdd)=$&rise_v rise=1 from=512u
meas tran m_reramp_rst_max_v max v(rst_n) from=512u to=$&t_rehigh
meas tran m_reramp_por_min_v min v(xdut.por_ok) from=492u to=$&t_rehigh
meas tran m_reramp_ref_ok_max_v max v(xdut.ref_ok) from=512u to=$&t_rehigh
meas tran m_reramp_cmp_max_v max v(cmp) from=512u to=$&t_rehigh
meas tran m_reramp_done_min_v min v(cal_done) from=492u to=$&t_rehigh
let rst_max_v = m_ramp_rst_max_v
if m_cmp_reramp_rst_max_v > rst_max_v
  let rst_max_v = m_cmp_reramp_rst_max_v
end
if m_reramp_rst_max_v > rst_max_v
  let rst_max_v = m_reramp_rst_max_v
end

* Reset-valid floor: the highest rail on the first ramp, below the rising trip, at which
* rst_n is still above 0.2 V. Above it reset holds up to the rising trip; 0 if it never rose
* (the added 0 turns the -0 of a slightly negative rail into 0). low_rst_max_v is the highest
* reset output below a 1.0 V rail.
meas tran t_trip_first when v(vdd)=$&rise_v rise=1
let early = time lt t_trip_first
let loose = v(rst_n) gt 0.2
let floor_v = vecmax(early * loose * v(vdd)) + 0

echo "cal_done_v = $&done_v"
if done_v > 0.8
  echo "rst_max_v = $&rst_max_v"
  echo "ramp_rst_max_v = $&m_ramp_rst_max_v"
  echo "release_us = $&release_us"
  echo "floor_v = $&floor_v"
  echo "low_rst_max_v = $&m_low_rst_max_v"
  echo "fall_v = $&fall_v"
  echo "rise_v = $&rise_v"
  echo "hyst_mv = $&hyst_mv"
  echo "cmp_reramp_rst_max_v = $&m_cmp_reramp_rst_max_v"
  echo "cmp_release_v = $&cmp_release_v"
  echo "reramp_hyst_margin_mv = $&reramp_hyst_margin_mv"
  echo "cmp_reramp_por_min_v = $&m_cmp_reramp_por_min_v"
  echo "cmp_reramp_ref_ok_min_v = $&m_cmp_reramp_ref_ok_min_v"
  echo "cmp_reramp_cal_done_min_v = $&m_cmp_reramp_done_min_v"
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
