bm_comp and bm_dac vref-to-current loops on the real bias, loop gain from the closed-loop follower response
* Each loop forces its vset node to follow vref (inn in bm_comp) and nothing else feeds
* vset, so with H = vset/vref the loop gain is T = H/(1 - H). bm_ref sets nbias and the DC
* of vref; a large inductor passes that DC on and a large capacitor adds the AC drive.

vsrc src 0 {vdd}
rsrc src vdd 10
xref vdd 0 vref_dc nbias pbias ref_ok bm_ref
lfeed vref_dc vref 1e9
cdrive drive vref 1
vdrive drive 0 dc 0 ac 1
cw_vref vref 0 20f
cw_nbias nbias 0 20f

* comparator path as in the top, divider at code 8
xdiv vdd 0 vdd 0 0 0 tap bm_div
xsw vdd 0 0 tap vref inp inn bm_calsw
xcomp vdd 0 nbias inp inn 0 trim_l trim_r cmp bm_comp
xdac vdd 0 nbias vref 0 0 0 0 0 0 trim_l trim_r bm_dac

.control
ac dec 40 10 100meg
let hc = v(xcomp.vset)/v(inn)
let hd = v(xdac.vset)/v(vref)
let tc = hc/(1 - hc)
let td = hd/(1 - hd)
let tcm = db(tc)
let tdm = db(td)
let tcp = 180/pi*cph(tc)
let tdp = 180/pi*cph(td)
meas ac dc_gain_comp find tcm at=10
meas ac dc_gain_dac find tdm at=10
meas ac ugf_comp when tcm=0 fall=1
meas ac ugf_dac when tdm=0 fall=1
meas ac ph_comp find tcp at=ugf_comp
meas ac ph_dac find tdp at=ugf_dac
let pm_comp_deg = 180 + ph_comp
let pm_dac_deg = 180 + ph_dac
let ugf_comp_khz = ugf_comp/1e3
let ugf_dac_khz = ugf_dac/1e3
echo "loop_gain_comp_db = $&dc_gain_comp"
echo "loop_gain_dac_db = $&dc_gain_dac"
echo "ugf_comp_khz = $&ugf_comp_khz"
echo "ugf_dac_khz = $&ugf_dac_khz"
echo "pm_comp_deg = $&pm_comp_deg"
echo "pm_dac_deg = $&pm_dac_deg"
.endc
.end
