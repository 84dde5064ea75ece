blurail-monitor slow fall from 1.5 to 0.9 V after calibration, with every flag
.include ip/blurail_monitor.spice
.include bench/whole.spice

* calibrated at 1.8 V by 110 us, then 1.5 V and a fall at 4 mV/us to 0.9 V
vrail rail 0 pwl(0 0 10u 1.8 110u 1.8 112u 1.5 262u 0.9 270u 0.9)
rrail rail vdd 10
xclk vdd 0 clk bench_clock pulses=130
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cmp) v(cal_done) v(xdut.ref_ok) v(xdut.por_ok) v(xdut.xtop.vref) v(xdut.xtop.tap)
tran 50n 270u 0 100n
meas tran done_v find v(cal_done) at=110u

* rail at which each flag falls through half the rail
let cmp_share = v(cmp) / v(vdd)
let ref_ok_share = v(xdut.ref_ok) / v(vdd)
let por_ok_share = v(xdut.por_ok) / v(vdd)
let rst_share = v(rst_n) / v(vdd)
meas tran m_cmp_fall_v find v(vdd) when cmp_share=0.5 fall=1 from=112u
meas tran m_ref_ok_fall_v find v(vdd) when ref_ok_share=0.5 fall=1 from=112u
meas tran m_por_fall_v find v(vdd) when por_ok_share=0.5 fall=1 from=112u
meas tran t_assert when rst_share=0.5 fall=1 from=110u
meas tran m_rst_fall_v find v(vdd) at=$&t_assert

* vref against the tap from 1 us after assertion down to ref_ok's fall, and the reset
* hold after assertion
meas tran t_ref_ok_fall when ref_ok_share=0.5 fall=1 from=112u
let t_hold = t_assert + 1e-6
let margin = v(xdut.xtop.vref) - v(xdut.xtop.tap)
meas tran m_margin min margin from=$&t_hold to=$&t_ref_ok_fall
let vref_margin_mv = m_margin * 1e3
meas tran m_vref_at_ref_ok_fall_v find v(xdut.xtop.vref) at=$&t_ref_ok_fall
meas tran m_rst_max_v max v(rst_n) from=$&t_hold to=270u

echo "cal_done_v = $&done_v"
if done_v > 0.8
  echo "rst_fall_v = $&m_rst_fall_v"
  echo "cmp_fall_v = $&m_cmp_fall_v"
  echo "ref_ok_fall_v = $&m_ref_ok_fall_v"
  echo "por_fall_v = $&m_por_fall_v"
  echo "vref_margin_mv = $&vref_margin_mv"
  echo "vref_at_ref_ok_fall_v = $&m_vref_at_ref_ok_fall_v"
  echo "rst_max_v = $&m_rst_max_v"
else
  echo "fall: calibration never finished"
end
.endc
.end
