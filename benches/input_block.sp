input_block: input stage, IIN swept in normal mode, then parked

.include ../cells/bias_bank.spice
.include ../cells/input_stage.spice
.include ../cells/test_dac.spice

.option method=gear reltol=1e-4

VDD vdd 0 {vdd}
* the input stage has a supply of its own, so its current can be read
VDDI vddi 0 {vdd}

* bias, with the bench source impedance on IREF
IREF 0 iref DC 10u
RREF iref 0 100meg
CREF iref 0 1p
XBANK vdd 0 iref vbn vbnc vbp vbpc bias_bank

* IIN into the pin: -10, -5, 0, 5, 10 uA in normal mode, then -10, 0, 10 uA parked
IIN 0 iin PWL(0 -10u 10u -10u 10.1u -5u 20u -5u 20.1u 0 30u 0 30.1u 5u 40u 5u 40.1u 10u
+ 50u 10u 50.1u -10u 60u -10u 60.1u 0 70u 0 70.1u 10u)
RIIN iin 0 100meg
CIIN iin 0 1p

* mode: connected until 50 us, parked after
VCONN conna 0 PWL(0 {vdd} 50u {vdd} 50.001u 0)
VCONNB connba 0 PWL(0 0 50u 0 50.001u {vdd})
VPARK parka 0 PWL(0 0 50u 0 50.001u {vdd})
VPARKB parkba 0 PWL(0 {vdd} 50u {vdd} 50.001u 0)
XBCONN conn conna vdd 0 sg13g2_buf_1
XBCONNB connb connba vdd 0 sg13g2_buf_1
XBPARK park parka vdd 0 sg13g2_buf_1
XBPARKB parkb parkba vdd 0 sg13g2_buf_1

XIN vddi 0 iin inp sum conn connb park parkb vbn vbnc vbp vbpc input_stage

* the test DAC sits on INP, off (TEN low) throughout
XTDAC vdd 0 inp 0 vdd 0 vdd 0 vdd vbn vbnc vbp vbpc test_dac

* SUM held at 0.45 V by a voltage source; the current into SUM is read through it
VSUM sum 0 0.45

.control
set num_threads=1
save iin inp sum xin.parked i(VSUM) i(VDDI)
tran 20n 80u

meas tran is_m10 avg i(VSUM) from=8u to=10u
meas tran is_m5 avg i(VSUM) from=18u to=20u
meas tran is_0 avg i(VSUM) from=28u to=30u
meas tran is_p5 avg i(VSUM) from=38u to=40u
meas tran is_p10 avg i(VSUM) from=48u to=50u
meas tran vpin_m10 avg v(iin) from=8u to=10u
meas tran vpin_0 avg v(iin) from=28u to=30u
meas tran vpin_p10 avg v(iin) from=48u to=50u
meas tran vinp_m10 avg v(inp) from=8u to=10u
meas tran vpin_m5 avg v(iin) from=18u to=20u
meas tran vinp_m5 avg v(inp) from=18u to=20u
meas tran vpin_p5 avg v(iin) from=38u to=40u
meas tran vinp_p5 avg v(inp) from=38u to=40u
meas tran vinp_p10 avg v(inp) from=48u to=50u
meas tran vpk_m10 avg v(xin.parked) from=58u to=60u
meas tran vpk_p10 avg v(xin.parked) from=78u to=80u
meas tran vpark_m10 avg v(iin) from=58u to=60u
meas tran vpark_0 avg v(iin) from=68u to=70u
meas tran vpark_p10 avg v(iin) from=78u to=80u
meas tran ispark_m10 avg i(VSUM) from=58u to=60u
meas tran ispark_p10 avg i(VSUM) from=78u to=80u
meas tran idd_normal avg i(VDDI) from=28u to=30u
meas tran idd_test avg i(VDDI) from=68u to=70u

* least-squares line through the five points, IIN in uA
let x = vector(5)*5 - 10
let y = vector(5)
let y[0] = is_m10*1e6
let y[1] = is_m5*1e6
let y[2] = is_0*1e6
let y[3] = is_p5*1e6
let y[4] = is_p10*1e6
let gain = mean(x*y)/mean(x*x)
let icept = mean(y)
let offset_na = icept/gain*1000
let resid = y - icept - gain*x
let nonlin_na = vecmax(abs(resid))*1000

let v = y[0]
echo "sum_m10_ua = $&v"
let v = y[1]
echo "sum_m5_ua = $&v"
let v = y[2]
echo "sum_0_ua = $&v"
let v = y[3]
echo "sum_p5_ua = $&v"
let v = y[4]
echo "sum_p10_ua = $&v"
echo "gain = $&gain"
echo "offset_na = $&offset_na"
echo "nonlinearity_na = $&nonlin_na"
echo "pin_m10_v = $&vpin_m10"
echo "pin_0_v = $&vpin_0"
echo "pin_p10_v = $&vpin_p10"
let v = abs(vpin_m10 - vinp_m10)/10u/1000
echo "connect_ron_m10_kohm = $&v"
let v = abs(vpin_m5 - vinp_m5)/5u/1000
echo "connect_ron_m5_kohm = $&v"
let v = abs(vpin_p5 - vinp_p5)/5u/1000
echo "connect_ron_p5_kohm = $&v"
let v = abs(vpin_p10 - vinp_p10)/10u/1000
echo "connect_ron_p10_kohm = $&v"
let v = abs(vpark_m10 - vpk_m10)/10u/1000
echo "park_ron_m10_kohm = $&v"
let v = abs(vpark_p10 - vpk_p10)/10u/1000
echo "park_ron_p10_kohm = $&v"
echo "parked_pin_m10_v = $&vpark_m10"
echo "parked_pin_0_v = $&vpark_0"
echo "parked_pin_p10_v = $&vpark_p10"
let v = (ispark_p10 - ispark_m10)*1e9
echo "parked_sum_change_na = $&v"
let v = -idd_normal*1e6
echo "supply_normal_ua = $&v"
let v = -idd_test*1e6
echo "supply_test_ua = $&v"
.endc

.end
