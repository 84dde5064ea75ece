blurail-monitor falling trip at trim codes 15, 8 and 0, after calibration
.include ip/blurail_monitor.spice
.include bench/whole.spice

* calibrated at 1.8 V by 112 us, then a fall at 4 mV/us through the trip of each code
* The code changes while the rail is back at 1.8 V. Code 0 is measured on cmp, since its
* trip lies close to ref_ok's at ss_cold, where rst_n would show ref_ok instead.
vrail rail 0 pwl(0 0 10u 1.8 112u 1.8 115u 1.76 160u 1.58 163u 1.8 165u 1.60 215u 1.40
+ 218u 1.8 220u 1.42 258u 1.27)
rrail rail vdd 10
vcode3 code3 0 pwl(0 1.8 216u 1.8 216.1u 0)
vcode2 code2 0 pwl(0 1.8 161u 1.8 161.1u 0)
vcode1 code1 0 pwl(0 1.8 161u 1.8 161.1u 0)
vcode0 code0 0 pwl(0 1.8 161u 1.8 161.1u 0)
rcode3 code3 trim3 1k
rcode2 code2 trim2 1k
rcode1 code1 trim1 1k
rcode0 code0 trim0 1k
xclk vdd 0 clk bench_clock pulses=130
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(cmp) v(cal_done)
tran 50n 258u 0 100n
meas tran done_v find v(cal_done) at=112u
meas tran m_trip15_v find v(vdd) when v(cmp)=0.6 fall=1 from=115u to=160u
meas tran m_trip8_v find v(vdd) when v(cmp)=0.6 fall=1 from=165u to=215u
meas tran m_trip0_v find v(vdd) when v(cmp)=0.6 fall=1 from=220u to=258u
let span_high_pct = (m_trip15_v / m_trip8_v - 1) * 100
let span_low_pct = (m_trip0_v / m_trip8_v - 1) * 100

echo "cal_done_v = $&done_v"
if done_v > 0.8
  echo "trip15_v = $&m_trip15_v"
  echo "trip8_v = $&m_trip8_v"
  echo "trip0_v = $&m_trip0_v"
  echo "span_high_pct = $&span_high_pct"
  echo "span_low_pct = $&span_low_pct"
else
  echo "trim: calibration never finished"
end
.endc
.end
