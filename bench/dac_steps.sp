bm_dac steps and span with bm_comp, bm_calsw and bm_ref, one mismatch sample a run
* One transient. The code counts from 0 to 31 in 4 us slots, then code 16 with cal_en, and
* each slot's differential current is read through ammeters between the DAC and the
* comparator's load nodes. The span is then the shift of the comparator's trip (inp - inn at
* which the first output inverter switches, hysteresis off) at codes 0 and 31 against code 16,
* each taken on a rising 1 mV/us ramp so that the comparator's delay cancels.

* rail, from zero current
vrail rail 0 pwl(0 0 10u {vdd})
rrail rail vdd 10
xref vdd 0 vref nbias pbias ref_ok bm_ref

* tap = vref + delta through the divider's impedance
etap tapx 0 vref 0 1
vdelta tapsrc tapx pwl(0 0 192u 0 192.1u -20m 196u -20m 236u 20m 236.1u -60m 240u -60m 300u 0
+ 304u 0 364u 60m)
rtap tapsrc tap 290k
cw_tap tap 0 15f

* logic pins through 1k
vd4 d4_s 0 pwl(0u 0 124u 0 124.02u {vdd} 236u {vdd} 236.02u 0 300u 0 300.02u {vdd})
vd3 d3_s 0 pwl(0u 0 92u 0 92.02u {vdd} 124u {vdd} 124.02u 0 156u 0 156.02u {vdd} 188u {vdd}
+ 188.02u 0 300u 0 300.02u {vdd})
vd2 d2_s 0 pwl(0u 0 76u 0 76.02u {vdd} 92u {vdd} 92.02u 0 108u 0 108.02u {vdd} 124u {vdd}
+ 124.02u 0 140u 0 140.02u {vdd} 156u {vdd} 156.02u 0 172u 0 172.02u {vdd} 188u {vdd} 188.02u 0
+ 300u 0 300.02u {vdd})
vd1 d1_s 0 pwl(0u 0 68u 0 68.02u {vdd} 76u {vdd} 76.02u 0 84u 0 84.02u {vdd} 92u {vdd} 92.02u 0
+ 100u 0 100.02u {vdd} 108u {vdd} 108.02u 0 116u 0 116.02u {vdd} 124u {vdd} 124.02u 0 132u 0
+ 132.02u {vdd} 140u {vdd} 140.02u 0 148u 0 148.02u {vdd} 156u {vdd} 156.02u 0 164u 0
+ 164.02u {vdd} 172u {vdd} 172.02u 0 180u 0 180.02u {vdd} 188u {vdd} 188.02u 0 300u 0
+ 300.02u {vdd})
vd0 d0_s 0 pwl(0u 0 64u 0 64.02u {vdd} 68u {vdd} 68.02u 0 72u 0 72.02u {vdd} 76u {vdd} 76.02u 0
+ 80u 0 80.02u {vdd} 84u {vdd} 84.02u 0 88u 0 88.02u {vdd} 92u {vdd} 92.02u 0 96u 0
+ 96.02u {vdd} 100u {vdd} 100.02u 0 104u 0 104.02u {vdd} 108u {vdd} 108.02u 0 112u 0
+ 112.02u {vdd} 116u {vdd} 116.02u 0 120u 0 120.02u {vdd} 124u {vdd} 124.02u 0 128u 0
+ 128.02u {vdd} 132u {vdd} 132.02u 0 136u 0 136.02u {vdd} 140u {vdd} 140.02u 0 144u 0
+ 144.02u {vdd} 148u {vdd} 148.02u 0 152u 0 152.02u {vdd} 156u {vdd} 156.02u 0 160u 0
+ 160.02u {vdd} 164u {vdd} 164.02u 0 168u 0 168.02u {vdd} 172u {vdd} 172.02u 0 176u 0
+ 176.02u {vdd} 180u {vdd} 180.02u 0 184u 0 184.02u {vdd} 188u {vdd} 188.02u 0 300u 0
+ 300.02u {vdd})
vcal cal_s 0 pwl(0u 0 188u 0 188.02u {vdd} 192u {vdd} 192.02u 0)
rcal cal_s cal_en 1k
rd4 d4_s dac4 1k
rd3 d3_s dac3 1k
rd2 d2_s dac2 1k
rd1 d1_s dac1 1k
rd0 d0_s dac0 1k

xsw vdd 0 0 tap vref inp inn bm_calsw
xcomp vdd 0 nbias inp inn 0 trim_l trim_r cmp bm_comp
vml trim_l trim_l_dac dc 0
vmr trim_r trim_r_dac dc 0
xdac vdd 0 nbias vref cal_en dac4 dac3 dac2 dac1 dac0 trim_l_dac trim_r_dac bm_dac
xlp cmpb cmp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xln cmpb cmp 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.option method=gear

.control
set num_threads=1
save v(vdd) v(vref) v(tapsrc) v(tapx) v(xcomp.up) i(vml) i(vmr)
tran 20n 364u 0 200n
let halfrail = v(vdd)[length(v(vdd))-1]/2
set halfv = "$&halfrail"
meas tran vref_v find v(vref) at=58u
let diffcur = i(vmr) - i(vml)
let delta = v(tapsrc) - v(tapx)

* differential current over the second half of each slot
let idiff = vector(33)
let slot = 0
while slot < 33
  let start = 62e-6 + 4e-6*slot
  let stop = start + 1.9e-6
  set startv = "$&start"
  set stopv = "$&stop"
  meas tran sample avg diffcur from=$startv to=$stopv
  let idiff[slot] = sample
  let slot = slot + 1
end

* steps against the average step
let lsb_na = (idiff[31] - idiff[0])/31*1e9
let steps = (idiff[1,31] - idiff[0,30])*1e9/lsb_na - 1
let dnl_max_lsb = vecmax(abs(steps))
let cal_shift_lsb = (idiff[32] - idiff[16])*1e9/lsb_na

* trips on the three ramps
meas tran trip16 find delta when v(xcomp.up)=$halfv cross=1 from=196u to=236u
meas tran trip0 find delta when v(xcomp.up)=$halfv cross=1 from=240u to=300u
meas tran trip31 find delta when v(xcomp.up)=$halfv cross=1 from=304u to=364u
let trip_c16_mv = trip16*1e3
let span_neg_mv = (trip0 - trip16)*1e3
let span_pos_mv = (trip31 - trip16)*1e3
let lsb_mv = (trip31 - trip0)/31*1e3

echo "lsb_na = $&lsb_na"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "cal_shift_lsb = $&cal_shift_lsb"
echo "trip_c16_mv = $&trip_c16_mv"
echo "lsb_mv = $&lsb_mv"
echo "span_neg_mv = $&span_neg_mv"
echo "span_pos_mv = $&span_pos_mv"
.endc
.end
