dac_block: feedback DAC on two summing-node loads and the test DAC on a held input node

.include ../cells/bias_bank.spice
.include ../cells/feedback_dac.spice
.include ../cells/test_dac.spice

.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
* the two DACs have supplies of their own, so their currents can be read
VDDD vddd 0 {vdd}
VDDT vddt 0 {vdd}

* bias, with the bench source impedance on IREF
IREF 0 iref DC 10u
RREF iref 0 100meg
CREF iref 0 1p
XBANK vdd 0 iref vbn vbnc vbp vbpc bias_bank

* comparator stand-in: Y changes once a period (2.56 MHz) from 2 us
VYA ya 0 PULSE(0 {vdd} 2u 100p 100p 390.525n 781.25n)
VYB yb0 0 PULSE({vdd} 0 2u 100p 100p 390.525n 781.25n)
XBY y ya vdd 0 sg13g2_buf_2
XBYB yb yb0 vdd 0 sg13g2_buf_2

XDAC vddd 0 sum1 sum2 y yb vbn vbnc vbp vbpc feedback_dac

* summing-node loads: a memory-like diode at 25 uA, current read through VM1 and VM2
VM1 sum1 s1 0
XL1 s1 s1 0 0 sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
IL1 vdd s1 25u
VM2 sum2 s2 0
XL2 s2 s2 0 0 sg13_lv_nmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
IL2 vdd s2 25u

* test DAC: TEN low to 1.5 us, then up, neither and down for 1.5 us each
VTEN tena 0 PWL(0 0 1.5u 0 1.5001u {vdd})
VTENB tenba 0 PWL(0 {vdd} 1.5u {vdd} 1.5001u 0)
VUP upa 0 PWL(0 {vdd} 3u {vdd} 3.0001u 0)
VUPB upba 0 PWL(0 0 3u 0 3.0001u {vdd})
VDN dna 0 PWL(0 0 4.5u 0 4.5001u {vdd})
VDNB dnba 0 PWL(0 {vdd} 4.5u {vdd} 4.5001u 0)
XBTEN ten tena vdd 0 sg13g2_buf_1
XBTENB tenb tenba vdd 0 sg13g2_buf_1
XBUP up upa vdd 0 sg13g2_buf_1
XBUPB upb upba vdd 0 sg13g2_buf_1
XBDN dn dna vdd 0 sg13g2_buf_1
XBDNB dnb dnba vdd 0 sg13g2_buf_1
XTDAC vddt 0 node up upb dn dnb ten tenb vbn vbnc vbp vbpc test_dac
* the input node sits near 0.52 V at tt with IIN = 0
VNODE node 0 0.52

.control
set num_threads=1
save y yb vbnc vbpc i(VM1) i(VM2) i(VNODE) i(VDDD) i(VDDT)
tran 1n 6u

* levels: Y = 1 during (3.563, 3.953) us, Y = 0 during (3.953, 4.344) us, clear of the test DAC's steps
meas tran i1_y1 avg i(VM1) from=3.85u to=3.95u
meas tran i1_y0 avg i(VM1) from=4.24u to=4.34u
meas tran i2_y1 avg i(VM2) from=3.85u to=3.95u
meas tran i2_y0 avg i(VM2) from=4.24u to=4.34u

* edges of Y at the half-supply crossing
meas tran t_rise when v(y)=0.6 rise=3
meas tran t_fall when v(y)=0.6 fall=3

* settling to 0.1% of the final current
let err_r = abs(i(VM1) - i1_y1)
let err_f = abs(i(VM1) - i1_y0)
let band_r = 1e-3*abs(i1_y1)
let band_f = 1e-3*abs(i1_y0)
meas tran ts_r when err_r=band_r fall=last from=3.56u to=3.95u
meas tran ts_f when err_f=band_f fall=last from=3.95u to=4.34u

* glitch: charge beyond an ideal step at the Y crossing, over 200 ns
meas tran q_r integ i(VM1) from=t_rise to=3.7625u
meas tran q_f integ i(VM1) from=t_fall to=4.153u

* supply currents
meas tran idd_y1 avg i(VDDD) from=3.85u to=3.95u
meas tran idd_y0 avg i(VDDD) from=4.24u to=4.34u
meas tran iddt_off avg i(VDDT) from=1.2u to=1.45u
meas tran iddt_up avg i(VDDT) from=2.7u to=2.95u
meas tran iddt_zero avg i(VDDT) from=4.2u to=4.45u
meas tran iddt_down avg i(VDDT) from=5.7u to=5.95u

* test DAC levels
meas tran it_off avg i(VNODE) from=1.2u to=1.45u
meas tran it_up avg i(VNODE) from=2.7u to=2.95u
meas tran it_zero avg i(VNODE) from=4.2u to=4.45u
meas tran it_down avg i(VNODE) from=5.7u to=5.95u

* line ripple while Y toggles
meas tran vbnc_max max v(vbnc) from=3.5u to=4.4u
meas tran vbnc_min min v(vbnc) from=3.5u to=4.4u
meas tran vbpc_max max v(vbpc) from=3.5u to=4.4u
meas tran vbpc_min min v(vbpc) from=3.5u to=4.4u
meas tran vbnc_avg avg v(vbnc) from=3.5625u to=4.344u
meas tran vbpc_avg avg v(vbpc) from=3.5625u to=4.344u

let x = i1_y1*1e6
echo "sum1_y1_ua = $&x"
let x = i1_y0*1e6
echo "sum1_y0_ua = $&x"
let x = i2_y1*1e6
echo "sum2_y1_ua = $&x"
let x = i2_y0*1e6
echo "sum2_y0_ua = $&x"
let x = (ts_r - t_rise)*1e9
echo "settle_rise_ns = $&x"
let x = (ts_f - t_fall)*1e9
echo "settle_fall_ns = $&x"
let x = (q_r - i1_y1*(3.7625u - t_rise))*1e15
echo "glitch_rise_fc = $&x"
let x = (q_f - i1_y0*(4.153u - t_fall))*1e15
echo "glitch_fall_fc = $&x"
let x = it_off*1e6
echo "test_off_ua = $&x"
let x = it_up*1e6
echo "test_up_ua = $&x"
let x = it_zero*1e6
echo "test_zero_ua = $&x"
let x = it_down*1e6
echo "test_down_ua = $&x"
let x = -idd_y1*1e6
echo "dac_supply_y1_ua = $&x"
let x = -idd_y0*1e6
echo "dac_supply_y0_ua = $&x"
let x = -iddt_off*1e6
echo "test_supply_off_ua = $&x"
let x = -iddt_up*1e6
echo "test_supply_up_ua = $&x"
let x = -iddt_zero*1e6
echo "test_supply_zero_ua = $&x"
let x = -iddt_down*1e6
echo "test_supply_down_ua = $&x"
let x = (vbnc_max - vbnc_min)*1e3
echo "vbnc_ripple_mv = $&x"
let x = (vbpc_max - vbpc_min)*1e3
echo "vbpc_ripple_mv = $&x"
echo "vbnc_avg_v = $&vbnc_avg"
echo "vbpc_avg_v = $&vbpc_avg"
.endc

.end
