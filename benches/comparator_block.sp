comparator block testbench
.include ../cells/comparator.spice

.param period=390.625n

VDD vdd 0 PWL(0 0 20n {vdd})
VDDC vddc 0 PWL(0 0 20n {vdd})

* Bias lines
* Stand-ins for the bias bank, each a diode-connected unit stack fed with 2.5 uA.
IBN vdd vbn PWL(0 0 20n 2.5u)
XBN1 bn1 vbn 0 0 sg13_lv_nmos w=2.5u l=4u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ sink unit at 2.5 uA
XBN2 vbn vbnc bn1 0 sg13_lv_nmos w=1.25u l=1u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ cascode unit, so the sink sees the same drain voltage as in use
IBNC vdd vbnc PWL(0 0 20n 2.5u)
XBNC1 bnc1 vbnc 0 0 sg13_lv_nmos w=0.6u l=4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ narrow, in triode, sets the sink drain near 0.2 V
XBNC2 vbnc vbnc bnc1 0 sg13_lv_nmos w=1.25u l=1u as=0.425p ad=0.425p ps=3.18u pd=3.18u $ cascode unit
IBP vbp 0 PWL(0 0 20n 2.5u)
XBP1 bp1 vbp vdd vdd sg13_lv_pmos w=10u l=6u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ source unit at 2.5 uA
XBP2 vbp vbpc bp1 vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ cascode unit
IBPC vbpc 0 PWL(0 0 20n 2.5u)
XBPC1 bpc1 vbpc vdd vdd sg13_lv_pmos w=4u l=6u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ narrow, in triode, sets the source drain near VDD - 0.2 V
XBPC2 vbpc vbpc bpc1 vdd sg13_lv_pmos w=5u l=1u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ cascode unit

* Second integrator output
XOS os vbp vdd vdd sg13_lv_pmos w=50u l=6u ng=5 as=17p ad=17p ps=103.4u pd=103.4u $ 12.5 uA source
XOC in vbpc os vdd sg13_lv_pmos w=25u l=1u ng=5 as=8.5p ad=8.5p ps=53.4u pd=53.4u $ its cascode
XON on vbn 0 0 sg13_lv_nmos w=12.5u l=4u ng=5 as=4.25p ad=4.25p ps=28.4u pd=28.4u $ 12.5 uA sink in 2.5 um fingers like the unit, as wider fingers gave 20% more current
XONC in vbnc on 0 sg13_lv_nmos w=6.25u l=1u ng=5 as=2.125p ad=2.125p ps=15.9u pd=15.9u $ its cascode, unit fingers

* Input current
* Each value is set at a half period, after LAT falls, and decided by the next LAT. Four
* periods of +5 uA let the bias settle and leave Y at 0. Then come -5, -1, -0.2, +0.2, +1, +5,
* -0.2 after +5, -5, +0.2 after -5, +8 and -8 uA.
IIN 0 in PWL(0 0
+ 195.3125n 0 205.3125n 5u
+ 1757.8125n 5u 1767.8125n -5u
+ 2148.4375n -5u 2158.4375n -1u
+ 2539.0625n -1u 2549.0625n -0.2u
+ 2929.6875n -0.2u 2939.6875n 0.2u
+ 3320.3125n 0.2u 3330.3125n 1u
+ 3710.9375n 1u 3720.9375n 5u
+ 4101.5625n 5u 4111.5625n -0.2u
+ 4492.1875n -0.2u 4502.1875n -5u
+ 4882.8125n -5u 4892.8125n 0.2u
+ 5273.4375n 0.2u 5283.4375n 8u
+ 5664.0625n 8u 5674.0625n -8u)
RIN in 0 100meg
CIN in 0 1p

* Latch clock
* LAT rises 3.5 ns into each period and falls at its middle, as from clock_gen.
VLAT lat_src 0 PULSE(0 {vdd} {period+3.5n} 0.5n 0.5n {0.5*period-4n} {period})
VLATB latb_src 0 PULSE({vdd} 0 {period+3.5n} 0.5n 0.5n {0.5*period-4n} {period})
XBL lat lat_src vdd 0 sg13g2_buf_1 $ kit driver
XBLB latb latb_src vdd 0 sg13g2_buf_1 $ kit driver

XDUT vddc 0 in lat latb 0 y yb vbn vbnc vbp vbpc comparator

* Feedback DAC steering drivers
XLY1 ly1 y vdd 0 sg13g2_inv_1 $ DAC load
XLY2 ly2 y vdd 0 sg13g2_inv_1 $ DAC load
XLB1 lb1 yb vdd 0 sg13g2_inv_1 $ DAC load
XLB2 lb2 yb vdd 0 sg13g2_inv_1 $ DAC load

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(in) v(lat) v(y) v(yb) v(vddc) i(VDDC)
tran 0.1n 6055n 0 1n

meas tran vsup find v(vddc) at=1000n
let vh = vsup/2

* Decisions, 10 ns after LAT
meas tran y5 find v(y) at=1966.62n
let decision_m5 = y5 gt vh
echo "decision_m5 = $&decision_m5"
meas tran y6 find v(y) at=2357.25n
let decision_m1 = y6 gt vh
echo "decision_m1 = $&decision_m1"
meas tran y7 find v(y) at=2747.88n
let decision_m0p2 = y7 gt vh
echo "decision_m0p2 = $&decision_m0p2"
meas tran y8 find v(y) at=3138.5n
let decision_p0p2 = y8 gt vh
echo "decision_p0p2 = $&decision_p0p2"
meas tran y9 find v(y) at=3529.12n
let decision_p1 = y9 gt vh
echo "decision_p1 = $&decision_p1"
meas tran y10 find v(y) at=3919.75n
let decision_p5 = y10 gt vh
echo "decision_p5 = $&decision_p5"
meas tran y11 find v(y) at=4310.38n
let decision_m0p2_after_p5 = y11 gt vh
echo "decision_m0p2_after_p5 = $&decision_m0p2_after_p5"
meas tran y13 find v(y) at=5091.62n
let decision_p0p2_after_m5 = y13 gt vh
echo "decision_p0p2_after_m5 = $&decision_p0p2_after_m5"
meas tran y14 find v(y) at=5482.25n
let decision_p8 = y14 gt vh
echo "decision_p8 = $&decision_p8"
meas tran y15 find v(y) at=5872.88n
let decision_m8 = y15 gt vh
echo "decision_m8 = $&decision_m8"

* Delay from LAT to Y where the decision changes
meas tran d5 trig v(lat) val=vh td=1953.12n rise=1 targ v(y) val=vh td=1953.12n cross=1
meas tran d8 trig v(lat) val=vh td=3125n rise=1 targ v(y) val=vh td=3125n cross=1
meas tran d11 trig v(lat) val=vh td=4296.88n rise=1 targ v(y) val=vh td=4296.88n cross=1
meas tran d13 trig v(lat) val=vh td=5078.12n rise=1 targ v(y) val=vh td=5078.12n cross=1
meas tran d15 trig v(lat) val=vh td=5859.38n rise=1 targ v(y) val=vh td=5859.38n cross=1
compose delays values $&d5 $&d8 $&d11 $&d13 $&d15
let lat_to_y = vecmax(delays)*1e9
echo "lat_to_y_ns = $&lat_to_y"

* IN range, -8 to +8 uA
meas tran vin_low min v(in) from=1562.5n to=6055n
meas tran vin_high max v(in) from=1562.5n to=6055n
echo "in_min_v = $&vin_low"
echo "in_max_v = $&vin_high"

* Supply current
meas tran iavg avg i(VDDC) from=1562.5n to=5859.375n
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
