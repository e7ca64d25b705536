Integrator pole, both integrators in place, from a pulse into each summing node

.include ../cells/bias_bank.spice
.include ../cells/clock_gen.spice
.include ../cells/input_stage.spice
.include ../cells/feedback_dac.spice
.include ../cells/si_integrator.spice
.include ../cells/comparator.spice

.param period=390.625n
VDD vdd 0 {vdd}

* Both integrators are preloaded to the same state and then held there. The input stage and the
* DAC stay static and cancel on SUM1, and a bench source cancels the copy and the DAC on SUM2.
.param state=0 pulse1=0 pulse2=0
.param ydac={state >= 0 ? 1 : -1}
.param hold2={-(0.5*state + 5u*ydac)}

* Cycle c samples in PH1 from (c + 0.5) periods. The bench sources change only inside PH1, so no
* dump ever carries them: the preload goes in at cycle 1 and the pulse at cycle 2.
.param on2={1.5*period+15n} off2={2*period+4n}
.param on3={2.5*period+15n} off3={3*period+4n}

IREF vdd iref 10u
RREF iref 0 100meg
CREF iref 0 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc bias_bank

VCLK clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
XCLKBUF clk clk_src vdd 0 sg13g2_buf_1
VRST rst_src 0 pwl(0 0 {1.25*period} 0 {1.25*period+1n} {vdd})
XRSTBUF rst_n rst_src vdd 0 sg13g2_buf_1
XCLOCK vdd 0 clk rst_n 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat latb clear clearb clock_gen
VY y_src 0 {ydac > 0 ? vdd : 0}
XYBUF y y_src vdd 0 sg13g2_buf_1
XYBBUF yb y_src vdd 0 sg13g2_inv_1

* static input, half of it cancelling the DAC on SUM1
IIN 0 iin {10u*ydac}
RIN iin 0 100meg
CIN iin 0 1p

* preload and pulse sources on the summing nodes
* Each source has 100 Mohm and a pin-sized 20 fF. With 1 pF, as on the IIN pin, the summing node
* settled too slowly and the bench read 0.83% at -13.6 uA and ff_hot where the integrator gives 0.35%.
ISUM1 0 sum1 pwl(0 0 {on2} 0 {on2+1n} {state} {off2} {state} {off2+1n} 0
+ {on3} 0 {on3+1n} {pulse1} {off3} {pulse1} {off3+1n} 0)
RSUM1 sum1 0 100meg
CSUM1 sum1 0 20f
ISUM2 0 sum2 pwl(0 0 {on2} 0 {on2+1n} {state - 5u*ydac} {off2} {state - 5u*ydac} {off2+1n} {hold2}
+ {on3} {hold2} {on3+1n} {hold2 + pulse2} {off3} {hold2 + pulse2} {off3+1n} {hold2})
RSUM2 sum2 0 100meg
CSUM2 sum2 0 20f

* the loop without its comparator feedback
XIN vdd 0 iin inp sum1 vdd 0 0 vdd vbn vbnc vbp vbpc input_stage
XDAC vdd 0 sum1 sum2 y yb vbn vbnc vbp vbpc feedback_dac
XINT1 vdd 0 sum1 out1 ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vbp vbpc si_integrator
VOUT1 out1 sum2 0
XINT2 vdd 0 sum2 out2 ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vbp vbpc si_integrator
VOUT2 out2 cmpin 0
XCMP vdd 0 cmpin lat latb clear cmp_y cmp_yb vbn vbnc vbp vbpc comparator



* A 1 Tohm shunt on every node keeps the first pseudo-transient step from a singular matrix. It
* draws 0.5 pA from a held gate, 60 nV of droop over a phase.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1

* With two integrators in place, Newton, gmin and source stepping often find no operating point.
* A pseudo-transient of 30 us, long enough for the bias filters, finds it every time.
optran 0 0 0 20n 30u 0

save i(vout1) i(vout2) v(sum1) v(sum2)
let states = vector(5)
let states[0] = 0
let states[1] = 6.8e-6
let states[2] = -6.8e-6
let states[3] = 13.6e-6
let states[4] = -13.6e-6
let amplitude = 2e-6
let k = 0
let run = 0
let read = 0
let t = 0
while k < 5
  let run = 0
  while run < 3
    let st = states[k]
    alterparam state = $&st
    alterparam pulse1 = 0
    alterparam pulse2 = 0
    if run = 1
      alterparam pulse1 = $&amplitude
    end
    if run = 2
      alterparam pulse2 = $&amplitude
    end
    * Issue optran again after every reset, which puts back ngspice's own gmin and source
    * stepping. They fail here every time and cost about 6 s a run before the pseudo-transient.
    reset
    optran 0 0 0 20n 30u 0
    tran 20n 4.296875u

    * each integrator's output at the end of PH1 of cycles 3 to 10
    set first = "$&st $&run"
    set second = "$&st $&run"
    let read = 0
    while read < 8
      let t = (read + 4)*390.625e-9 - 3e-9
      meas tran o1 find i(vout1) at=$&t
      meas tran o2 find i(vout2) at=$&t
      set first = "$first $&o1"
      set second = "$second $&o2"
      let read = read + 1
    end
    if run < 2
      echo "1 $first" >> pole_samples.txt
    end
    if run <> 1
      echo "2 $second" >> pole_samples.txt
    end
    meas tran sum1_low min v(sum1) from=1.1u to=4.296875u
    meas tran sum1_high max v(sum1) from=1.1u to=4.296875u
    meas tran sum2_low min v(sum2) from=1.1u to=4.296875u
    meas tran sum2_high max v(sum2) from=1.1u to=4.296875u
    echo "run $&run at state $&st: sum1 $&sum1_low to $&sum1_high V, sum2 $&sum2_low to $&sum2_high V"
    let run = run + 1
  end
  let k = k + 1
end
.endc
.end
