blurail-monitor comparator offset before and after calibration, one drawn block, the others as schematics
* All four blocks of the comparator path come in as schematics. signoff drops the copy of the
* block that the configuration lists and supplies its extraction, so the same deck serves
* bm_dac and bm_calsw. Compared with bench/cal.sp the sweeps are faster and the sequencer is
* released earlier, for the same figures: the midpoint of the two input trips before
* calibration (hysteresis off) and after it (hysteresis on).

.include ip/bm_ref.spice
.include ip/bm_calsw.spice
.include ip/bm_comp.spice
.include ip/bm_dac.spice
.include bench/whole.spice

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
* raw sweep 20-70 us at 2 mV/us, calibration from 70 us, calibrated sweep 141-241 us at 1 mV/us
etap tapx 0 vref 0 1
vdelta tapsrc tapx pwl(0 0 20u -25m 45u 25m 70u -25m 71u 50m 140u 50m 141u 25m 191u -25m 241u 25m)
rtap tapsrc tap 300k
vprobe delta 0 pwl(0 0 20u -25m 45u 25m 70u -25m 71u 50m 140u 50m 141u 25m 191u -25m 241u 25m)

* sequencer held in reset until 70 us; the clock runs from half a period before the release
* until calibration is over (69.5 to 140.5 us), as in bench/cal.sp (in one tt mismatch sample
* a run with it from 0.5 us took 48 s against 32 s, the calibrated offsets 1 nV apart and the
* raw ones 18 uV)
vpor porsrc 0 pwl(0 0 70u 0 70.1u {vdd})
rpor porsrc por_ok 1k
xclk vdd 0 clk bench_clock pulses=71 start=69.5u

.control
save v(vdd) v(cmp) v(delta) v(cal_done)
tran 50n 241u 0 100n

* before calibration: trips of the rising and the falling input, hysteresis off
meas tran raw_up find v(delta) when v(cmp)=0.8 rise=1 from=20u to=45u
meas tran raw_down find v(delta) when v(cmp)=0.8 fall=1 from=45u to=70u
let offset_raw_mv = (raw_up + raw_down) / 2 * 1e3

* after calibration, hysteresis on
meas tran cal_down find v(delta) when v(cmp)=0.8 fall=1 from=141u to=191u
meas tran cal_up find v(delta) when v(cmp)=0.8 rise=1 from=191u to=241u
let offset_mv = (cal_up + cal_down) / 2 * 1e3
let hyst_in_mv = (cal_up - cal_down) * 1e3
meas tran done_v find v(cal_done) at=139u
let halfrail = v(vdd)[length(v(vdd)) - 1] / 2

* no calibrated figure from a run that never finished its calibration
echo "offset_raw_mv = $&offset_raw_mv"
echo "cal_done_v = $&done_v"
if done_v > halfrail
  echo "offset_mv = $&offset_mv"
  echo "hyst_in_mv = $&hyst_in_mv"
end
.endc
.end
