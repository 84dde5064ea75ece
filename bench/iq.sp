blurail-monitor rail current after calibration, clock stopped
.include ip/blurail_monitor.spice
.include bench/whole.spice

vrail rail 0 pwl(0 0 10u 1.8)
rrail rail vdd 10
vsense vdd vip 0
xclk vdd 0 clk bench_clock pulses=130
xdut vip 0 vdd clk vip 0 0 0 rst_n cmp cal_done bm_whole

.control
save v(vdd) v(rst_n) v(cal_done) i(vsense)
tran 100n 175u 0 200n
meas tran done_v find v(cal_done) at=145u
meas tran idd avg i(vsense) from=150u to=170u
let idd_ua = idd * 1e6
echo "cal_done_v = $&done_v"
if done_v > 0.8
  echo "idd_ua = $&idd_ua"
else
  echo "iq: calibration never finished"
end
.endc
.end
