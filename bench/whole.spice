* whole supervisor with its sequencer in d_cosim, reset output loaded as in use
.include $ROOT/bench/seq_cosim.spice

.subckt bm_whole vdd vss vbench clk trim3 trim2 trim1 trim0 rst_n cmp cal_done
xtop vdd vss trim3 trim2 trim1 trim0 rst_n por_ok ref_ok cmp cal_en dac4 dac3 dac2 dac1 dac0
+ cal_done blurail_monitor
xseq vdd vss clk por_ok ref_ok cmp cal_en dac4 dac3 dac2 dac1 dac0 cal_done bm_seq_cosim

* reset load: a kit buffer on the bench's rail and a long wire
xload rst_n vss vss vbench vbench rst_load sky130_fd_sc_hd__buf_2
cw_rst rst_n vss 50f
.ends bm_whole

* 1 MHz bench clock at rail level, 2 ns edges, count pulses from the first edge then stop
* (start stays on the 0.5 us phase of the 1 us grid, so every bench's edges fall alike)
.subckt bench_clock vdd vss clk params: pulses=130 start=0.5u
vsrc src vss pulse(0 1.8 {start} 2n 2n 498n 1u {pulses})
xbuf src vss vss vdd vdd drive sky130_fd_sc_hd__buf_2
rsrc drive clk 1k
.ends bench_clock

* Trim codes that the trip bench picks at 27 C for each corner with bm_ref, bm_comp and bm_dac
* extracted, told apart by the corner's rail
.param trimmed = {vdd < 1.7 ? 8 : (vdd > 1.9 ? 10 : 9)}

* Rail inside the hysteresis band, a third of the way up from the falling trip, from the
* trip bench's falling trip and hysteresis at each corner at the codes above
.param band_return = {vdd < 1.7 ? 1.511 : (vdd > 1.9 ? 1.538 : 1.509)}

* trim pins tied to the rail or ground through 1 kohm, as a static code
.subckt bench_trim vdd vss trim3 trim2 trim1 trim0 params: code=8
.param b3 = {code >= 8 ? 1 : 0}
.param b2 = {code - 8 * b3 >= 4 ? 1 : 0}
.param b1 = {code - 8 * b3 - 4 * b2 >= 2 ? 1 : 0}
.param b0 = {code - 8 * b3 - 4 * b2 - 2 * b1}
rhigh3 vdd trim3 {b3 > 0.5 ? 1k : 1e12}
rlow3 trim3 vss {b3 > 0.5 ? 1e12 : 1k}
rhigh2 vdd trim2 {b2 > 0.5 ? 1k : 1e12}
rlow2 trim2 vss {b2 > 0.5 ? 1e12 : 1k}
rhigh1 vdd trim1 {b1 > 0.5 ? 1k : 1e12}
rlow1 trim1 vss {b1 > 0.5 ? 1e12 : 1k}
rhigh0 vdd trim0 {b0 > 0.5 ? 1k : 1e12}
rlow0 trim0 vss {b0 > 0.5 ? 1e12 : 1k}
.ends bench_trim
