blurail-monitor dip of the rail into a running calibration search
.include ip/blurail_monitor.spice
.include bench/whole.spice

* 10 us dip from 65 us, inside the search on the 10 us ramp
* At ss_cold the dip goes to 1.28 V, below ref_ok's trip with por_ok high. At tt and
* ff_hot ref_ok trips near or below the POR, so the dip goes to 1.10 V, below both.
* 1.28 V is only a little below ref_ok's trip at ss_cold, where ref_ok takes 5 to 6 us to
* fall (okfall_us), so the dip lasts 10 us. A 4.5 us dip restarted the search only because
* ref_ok's fall, once begun, ran on after the rail was back.
.param dip = {vdd < 1.7 ? 1.28 : 1.10}
vrail rail 0 pwl(0 0 10u 1.8 65u 1.8 65.5u {dip} 75u {dip} 75.5u 1.8 200u 1.8)
rrail rail vdd 10
xclk vdd 0 clk bench_clock pulses=200
xtrim vdd 0 trim3 trim2 trim1 trim0 bench_trim code={trimmed}
xdut vdd 0 vdd clk trim3 trim2 trim1 trim0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cal_done) v(xdut.cal_en) v(xdut.ref_ok) v(xdut.por_ok)
tran 50n 200u 0 100n
meas tran m_cal_en_at_dip_v find v(xdut.cal_en) at=64.9u
meas tran t_okfall when v(xdut.ref_ok)=0.64 fall=1 from=65u
let okfall_us = (t_okfall - 65.5e-6) * 1e6
meas tran t_recal when v(xdut.cal_en)=0.9 rise=1 from=75.5u
let recal_start_us = (t_recal - 75.5e-6) * 1e6
meas tran t_ok when v(vdd)=1.62 rise=1 from=75u
meas tran t_release when v(rst_n)=0.9 rise=1
let release_us = (t_release - t_ok) * 1e6
meas tran m_dip_rail_v min v(vdd) from=65u to=76u
echo "cal_en_at_dip_v = $&m_cal_en_at_dip_v"
echo "okfall_us = $&okfall_us"
echo "recal_start_us = $&recal_start_us"
echo "release_us = $&release_us"
echo "dip_rail_v = $&m_dip_rail_v"
.endc
.end
