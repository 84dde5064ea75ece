blurail-monitor comparator offset before and after calibration, at the corner's rail

* rail, from zero current
vrail rail 0 pwl(0 0 10u {vdd})
rrail rail vdd 10

* comparator path with its own reference, switches, DAC and sequencer
xref vdd 0 vref nbias pbias ref_ok bm_ref
xcalsw vdd 0 cal_en tap vref inp inn bm_calsw
xcomp vdd 0 nbias inp inn cal_done trim_l trim_r cmp bm_comp
xdac vdd 0 nbias vref cal_en dac4 dac3 dac2 dac1 dac0 trim_l trim_r bm_dac
xseq vdd 0 clk por_ok ref_ok cmp cal_en dac4 dac3 dac2 dac1 dac0 cal_done bm_seq_cosim
cw_vref vref 0 20f
cw_tap tap 0 15f

* tap = vref + delta through the divider's own impedance
* raw sweep 20-84 us, calibration from 86 us, calibrated sweep 150-238 us
etap tapx 0 vref 0 1
vdelta tapsrc tapx pwl(0 0 20u -16m 52u 16m 84u -16m 85u 50m 149u 50m 150u 22m 194u -22m 238u 22m 240u 22m)
rtap tapsrc tap 300k
vprobe delta 0 pwl(0 0 20u -16m 52u 16m 84u -16m 85u 50m 149u 50m 150u 22m 194u -22m 238u 22m 240u 22m)

* sequencer held in reset until 86 us
vpor porsrc 0 pwl(0 0 86u 0 86.1u {vdd})
rpor porsrc por_ok 1k

* The clock runs from 85.5 us, half a period before the release, to 150.5 us, on the same
* edges as a clock from 0.5 us. While por_ok holds the sequencer its edges only cost time
* steps: in one tt mismatch sample a run with them from 0.5 us took 64 s against 36 s, with
* the calibrated offset 0.1 uV and the raw offset 0.4 uV apart.
xclk vdd 0 clk bench_clock pulses=65 start=85.5u
.include bench/whole.spice

.control
save v(vdd) v(cmp) v(delta) v(cal_done) v(cal_en) v(vref)
tran 50n 240u 0 100n

* before calibration: trips of the rising and the falling input, hysteresis off
meas tran raw_up find v(delta) when v(cmp)=0.8 rise=1 from=20u to=52u
meas tran raw_down find v(delta) when v(cmp)=0.8 fall=1 from=52u to=84u
let offset_raw_mv = (raw_up + raw_down) / 2 * 1e3

* after calibration, hysteresis on
meas tran cal_down find v(delta) when v(cmp)=0.8 fall=1 from=150u to=194u
meas tran cal_up find v(delta) when v(cmp)=0.8 rise=1 from=194u to=238u
let offset_mv = (cal_up + cal_down) / 2 * 1e3
let hyst_in_mv = (cal_up - cal_down) * 1e3
meas tran done_v find v(cal_done) at=149u
meas tran vref_v find v(vref) at=239u

* hysteresis at the rail, for the divider ratio that trims the trip to 1.50 V
let hyst_rail_mv = hyst_in_mv * 1.50 / vref_v

* no figure from a run that never calibrated
echo "cal_done_v = $&done_v"
if done_v > 0.8
  echo "offset_raw_mv = $&offset_raw_mv"
  echo "offset_mv = $&offset_mv"
  echo "hyst_in_mv = $&hyst_in_mv"
  echo "hyst_rail_mv = $&hyst_rail_mv"
else
  echo "cal: calibration never finished"
end
.endc
.end
