Integrator pole, two runs from the same preloaded state, with and without one input pulse

.include ../cells/bias_bank.spice
.include ../cells/clock_gen.spice
.include ../cells/input_stage.spice
.include ../cells/feedback_dac.spice
.include ../cells/si_integrator.spice

.param period=390.625n
VDD vdd 0 {vdd}

* preload and pulse, in current into SUM1 (state units); the input stage gives -IIN/2 and the DAC 5 uA y
.param state=0 pulse_run=0
.param ydac={state >= 0 ? 1 : -1}
.param first={abs(state) > 10u ? 10u*ydac : state}
.param second={state - first}
.param iin_first={-2*(first - 5u*ydac)}
.param iin_second={-2*(second - 5u*ydac)}
.param iin_hold={10u*ydac}
.param iin_pulse={iin_hold - 2u*ydac*pulse_run}

IREF vdd iref 10u
RREF iref 0 100meg
CREF iref 0 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc bias_bank

* IIN changes as PH2 starts, while SUM1 is dumped, so the input stage has settled before the
* next PH1. Cycle s samples in PH1 from 4.5 + s periods.
IIN 0 iin pwl(0 {iin_first}
+ {5*period} {iin_first} {5*period+1n} {iin_second}
+ {6*period} {iin_second} {6*period+1n} {iin_hold}
+ {7*period} {iin_hold} {7*period+1n} {iin_pulse}
+ {8*period} {iin_pulse} {8*period+1n} {iin_hold})
RIN iin 0 100meg
CIN iin 0 1p

VCLK clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
XCLKBUF clk clk_src vdd 0 sg13g2_buf_1
VRST rst_src 0 pwl(0 0 {4.25*period} 0 {4.25*period+1n} {vdd})
XRSTBUF rst_n rst_src vdd 0 sg13g2_buf_1
VY y_src 0 {ydac > 0 ? vdd : 0}
XYBUF y y_src vdd 0 sg13g2_buf_1
XYBBUF yb y_src vdd 0 sg13g2_inv_1
XCLOCK vdd 0 clk rst_n 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat latb clear clearb clock_gen

* first integrator with the input stage and the DAC on its summing node
XIN vdd 0 iin inp sum1 vdd 0 0 vdd vbn vbnc vbp vbpc input_stage
XDAC vdd 0 sum1 sum2 y yb vbn vbnc vbp vbpc feedback_dac
XINT1 vdd 0 sum1 out1 ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vbp vbpc si_integrator
VOUT out1 sum2 0

* the second summing node held by a replica of a sampling memory cell (its 25 uA source and a
* diode-connected memory device), which takes either sign of current without running away
XLOADS sum2s vbp vdd vdd sg13_lv_pmos w=100u l=6u ng=10 as=20e-12 ad=20e-12 ps=108u pd=108u
XLOADC sum2 vbpc sum2s vdd sg13_lv_pmos w=50u l=1u ng=5 as=10e-12 ad=10e-12 ps=56u pd=56u
XLOAD sum2 sum2 0 0 sg13_lv_nmos w=4u l=2u ng=2 as=1.0e-12 ad=0.76e-12 ps=6.7u pd=4.4u

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vout) v(sum1)
let states = vector(5)
let states[0] = 0
let states[1] = 6.8e-6
let states[2] = -6.8e-6
let states[3] = 13.6e-6
let states[4] = -13.6e-6
let k = 0
while k < 5
  let run = 0
  while run < 2
    let st = states[k]
    alterparam state = $&st
    alterparam pulse_run = $&run
    reset
    tran 5n 5.08203u
    * OUT near the end of PH1 of cycles 5 to 8 carries the state after cycles 4 to 7. The
    * pulse went in at cycle 3, and the first cycle after it is left out, since it still holds
    * the input stage's settling tail.
    meas tran out5 find i(vout) at=3.90125u
    meas tran out6 find i(vout) at=4.29188u
    meas tran out7 find i(vout) at=4.6825u
    meas tran out8 find i(vout) at=5.07313u
    meas tran sum_low min v(sum1) from=1.95312u to=5.078125u
    meas tran sum_high max v(sum1) from=1.95312u to=5.078125u
    echo "$&st $&run $&out5 $&out6 $&out7 $&out8" >> pole_samples.txt
    echo "sum1 range at state $&st: $&sum_low to $&sum_high V"
    let run = run + 1
  end
  let k = k + 1
end
.endc
.end
