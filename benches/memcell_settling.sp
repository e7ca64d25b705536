Memory-cell settling, cells A and B of an integrator stepping from 38.6 to 11.4 uA

.include ../cells/bias_bank.spice
.include ../cells/clock_gen.spice
.include ../cells/input_stage.spice
.include ../cells/feedback_dac.spice
.include ../cells/si_integrator.spice

.param period=390.625n high=0 low=0
VDD vdd 0 {vdd}

IREF vdd iref 10u
RREF iref 0 100meg
CREF iref 0 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc bias_bank

* clock, with the high half of cycle 3 longer by high and its low half longer by low
VCLK clk_src 0 pwl(0 0
+ {0.5*period} 0 {0.5*period+1n} {vdd} {1*period} {vdd} {1*period+1n} 0
+ {1.5*period} 0 {1.5*period+1n} {vdd} {2*period} {vdd} {2*period+1n} 0
+ {2.5*period} 0 {2.5*period+1n} {vdd} {3*period} {vdd} {3*period+1n} 0
+ {3.5*period} 0 {3.5*period+1n} {vdd} {4*period+high} {vdd} {4*period+high+1n} 0
+ {4.5*period+high+low} 0 {4.5*period+high+low+1n} {vdd} {5*period+high+low} {vdd} {5*period+high+low+1n} 0
+ {5.5*period+high+low} 0 {5.5*period+high+low+1n} {vdd} {6*period+high+low} {vdd} {6*period+high+low+1n} 0)
XCLKBUF clk clk_src vdd 0 sg13g2_buf_1
VRST rst_src 0 pwl(0 0 {2.25*period} 0 {2.25*period+1n} {vdd})
XRSTBUF rst_n rst_src vdd 0 sg13g2_buf_1
XCLOCK vdd 0 clk rst_n 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat latb clear clearb clock_gen

* Steps into SUM1, on top of the DAC's 5 uA (Y = 1) and the static input stage (IIN = 0). The
* first value goes in while cell A samples in cycle 2 and the second in cycle 3, each only inside
* PH1 since the dump cannot take a negative current. For cell A the stored value goes from 38.6
* to 11.4 uA, and for cell B (which stores 50 uA less A) from 38.6 to 11.4 uA in the PH2 after.
.param first=8.6u second=-32.2u
ISTEP 0 sum1 pwl(0 -5u {2.5*period+15n} -5u {2.5*period+16n} {first} {3*period+4n} {first}
+ {3*period+5n} -5u {3.5*period+15n} -5u {3.5*period+16n} {second} {4*period+high+4n} {second}
+ {4*period+high+5n} -5u)
* The step source has a pin-sized 20 fF. With 1 pF on the summing node, cell A's settling read
* 0.119% at ff_hot against 0.003% with the node as it is in the modulator.
RSTEP sum1 0 100meg
CSTEP sum1 0 20f
IIN 0 iin 0
RIN iin 0 100meg
CIN iin 0 1p
VY y_src 0 {vdd}
XYBUF y y_src vdd 0 sg13g2_buf_1
XYBBUF yb y_src vdd 0 sg13g2_inv_1
XIN vdd 0 iin inp sum1 vdd 0 0 vdd vbn vbnc vbp vbpc input_stage
XDAC vdd 0 sum1 sum2 y yb vbn vbnc vbp vbpc feedback_dac
XINT1 vdd 0 sum1 out1 ph1 ph1b ph2 ph2b ph1e ph1eb ph2e ph2eb vbp vbpc si_integrator
VOUT out1 sum2 0

* the second summing node held by a replica of a sampling memory cell (its 25 uA source and a
* diode-connected memory device), which takes either sign of current without running away
XLOADS sum2s vbp vdd vdd sg13_lv_pmos w=100u l=6u ng=10 as=20e-12 ad=20e-12 ps=108u pd=108u
XLOADC sum2 vbpc sum2s vdd sg13_lv_pmos w=50u l=1u ng=5 as=10e-12 ad=10e-12 ps=56u pd=56u
XLOAD sum2 sum2 0 0 sg13_lv_nmos w=4u l=2u ng=2 as=1.0e-12 ad=0.76e-12 ps=6.7u pd=4.4u

.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save i(vout)

* as in the pole bench, the operating point comes from a pseudo-transient
optran 0 0 0 20n 30u 0
let settling_a_pct = 0
let settling_b_pct = 0
let droop_b_pct = 0
let droop_a_pct = 0
let settling_a = 0
let slope = 0
let settled = 0

* Cell A, a normal and a four times longer PH1 in cycle 3. OUT carries cell B's copy, so its
* drift over the longer phase is cell B's droop, which moves cell A's target and is taken out.
* Cell A's value shows at OUT at the end of PH1 in cycle 4.
tran 5n 2.2u
meas tran b_short find i(vout) at=1.5595u
meas tran a_short find i(vout) at=1.95016u
set short_plot = $curplot
alterparam high = 585.9375n
reset
tran 5n 2.8u
meas tran b_long find i(vout) at=2.14544u
meas tran a_long find i(vout) at=2.53606u
let droop_b_pct = 100*abs({$short_plot}.b_short - b_long)*2/27.2u
let settling_a = 2*(({$short_plot}.a_short - a_long) - ({$short_plot}.b_short - b_long))
let settling_a_pct = 100*abs(settling_a)/27.2u
echo "cell_a_droop_correction_pct = $&droop_b_pct"
echo "settling_a_pct = $&settling_a_pct"

* Cell B, a four times longer PH2 in cycle 3, with the step reversed. OUT follows cell B's gate
* while it samples. Cell A droops during the longer phase, so the settled level at the normal
* end of the phase comes from a line through two late reads.
alterparam high = 0
alterparam low = 585.9375n
alterparam first = -18.6u
alterparam second = 22.2u
reset
tran 5n 2.8u
meas tran b_normal find i(vout) at=1.75481u
meas tran b_late find i(vout) at=2.14544u
meas tran b_end find i(vout) at=2.34075u
let slope = (b_end - b_late)/195.3125n
let settled = b_late - slope*390.625n
let settling_b_pct = 100*abs(b_normal - settled)*2/27.2u
let droop_a_pct = 100*abs(b_end - b_late)*2/27.2u
echo "cell_b_droop_correction_pct = $&droop_a_pct"
echo "settling_b_pct = $&settling_b_pct"
let settling_error_pct = settling_a_pct
if settling_b_pct > settling_a_pct
  let settling_error_pct = settling_b_pct
end
echo "settling_error_pct = $&settling_error_pct"
.endc
.end
