blurail-monitor reset held on a 100 us ramp, and on re-ramps after brown-outs that kept cal_done
.include ip/blurail_monitor.spice
.include bench/whole.spice

* 18 mV/us (0 to 1.8 V in 100 us) up to the corner's rail, where calibration runs.
* From 190 us the rail sweeps down from 1.55 V to 1.40 V at 2 mV/us, which gives this part's
* falling trip, and rests at 1.40 V, above ref_ok's trip and below the falling trip, so cmp
* alone holds reset with cal_done kept. It comes back from 1.44 V at 2 mV/us. The release
* there is this part's rising trip, and it must lie at least the least hysteresis (20 mV)
* above its falling trip. The rail moves fast above 1.55 V and below 1.44 V, where no trip
* of a working part lies.
* At 367 us it falls to 1.28 V, between the POR's fall and ref_ok's trip at ss_cold, so
* cal_done is kept while ref_ok is low, then ramps back at 18 mV/us.
.param t_top = {100u * vdd / 1.8}
.param t_back = {389u + 100u * (vdd - 1.28) / 1.8}
vrail rail 0 pwl(0 0 {t_top} {vdd} 190u {vdd} 191u 1.62 198u 1.55 273u 1.40 278u 1.40 282u 1.44
+ 362u 1.60 363u 1.62 367u 1.62 369u 1.28 389u 1.28 {t_back} {vdd} 442u {vdd})
rrail rail vdd 10
xclk vdd 0 clk bench_clock pulses=190
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cmp) v(cal_done) v(xdut.ref_ok) v(xdut.por_ok)
tran 50n 442u 0 100n

* first ramp, from 1.0 V to 1.60 V, and the release at the corner's rail
meas tran t_low when v(vdd)=1.0 rise=1
meas tran t_high when v(vdd)=1.60 rise=1
meas tran m_ramp_rst_max_v max v(rst_n) from=$&t_low to=$&t_high
meas tran m_low_rst_max_v max v(rst_n) from=0 to=$&t_low
meas tran t_release when v(rst_n)=0.8 rise=1
let release_us = (t_release - t_high) * 1e6
meas tran done_v find v(cal_done) at=189u

* this part's falling trip on the sweep down, and its rising trip, the release on the
* re-ramp from 1.40 V, both from rst_n at 2 mV/us
meas tran t_fall when v(rst_n)=0.7 fall=1 from=191u to=278u
meas tran fall_v find v(vdd) at=$&t_fall
meas tran t_rise when v(rst_n)=0.8 rise=1 from=$&t_fall to=367u
meas tran rise_v find v(vdd) at=$&t_rise
let hyst_mv = (rise_v - fall_v) * 1e3
let reramp_hyst_margin_mv = (rise_v - fall_v - 0.020) * 1e3

* Hold on the re-ramp from 1 us after assertion. It ends 2 mV (1 us) below the release,
* because the release itself is the rising trip here.
let t_cmp_hold = t_fall + 1e-6
let below_v = rise_v - 0.002
meas tran t_below when v(vdd)=$&below_v rise=1 from=278u
meas tran m_cmp_reramp_rst_max_v max v(rst_n) from=$&t_cmp_hold to=$&t_below
meas tran m_cmp_reramp_por_min_v min v(xdut.por_ok) from=$&t_fall to=$&t_rise
meas tran m_cmp_reramp_ref_ok_min_v min v(xdut.ref_ok) from=$&t_fall to=$&t_rise
meas tran m_cmp_reramp_done_min_v min v(cal_done) from=$&t_fall to=$&t_rise

* re-ramp after the dip to 1.28 V, from its start to this part's rising trip
meas tran t_rehigh when v(vdd)=$&rise_v rise=1 from=389u
meas tran m_reramp_rst_max_v max v(rst_n) from=389u to=$&t_rehigh
meas tran m_reramp_por_min_v min v(xdut.por_ok) from=369u to=$&t_rehigh
meas tran m_reramp_ref_ok_max_v max v(xdut.ref_ok) from=389u to=$&t_rehigh
meas tran m_reramp_cmp_max_v max v(cmp) from=389u to=$&t_rehigh
meas tran m_reramp_done_min_v min v(cal_done) from=369u to=$&t_rehigh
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
