Memory-cell settling, cell A of an integrator stepping from 38.6 to 11.4 uA

.include ../cells/bias_bank.spice
.include ../cells/clock_gen.spice
.include ../cells/input_stage.spice
.include ../cells/feedback_dac.spice
.include ../cells/si_integrator.spice

.param period=390.625n stretch=0
VDD vdd 0 {vdd}

IREF vdd iref 10u
RREF iref 0 100meg
CREF iref 0 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc bias_bank

* clock, with the high half of cycle 1 made four times longer in the second run
VCLK clk_src 0 pwl(0 0
+ {0.5*period} 0 {0.5*period+1n} {vdd} {1*period} {vdd} {1*period+1n} 0
+ {1.5*period} 0 {1.5*period+1n} {vdd} {2*period} {vdd} {2*period+1n} 0
+ {2.5*period} 0 {2.5*period+1n} {vdd} {3*period} {vdd} {3*period+1n} 0
+ {3.5*period} 0 {3.5*period+1n} {vdd} {4*period} {vdd} {4*period+1n} 0
+ {4.5*period} 0 {4.5*period+1n} {vdd} {5*period} {vdd} {5*period+1n} 0
+ {5.5*period} 0 {5.5*period+1n} {vdd} {6*period+stretch} {vdd} {6*period+stretch+1n} 0
+ {6.5*period+stretch} 0 {6.5*period+stretch+1n} {vdd} {7*period+stretch} {vdd} {7*period+stretch+1n} 0
+ {7.5*period+stretch} 0 {7.5*period+stretch+1n} {vdd} {8*period+stretch} {vdd} {8*period+stretch+1n} 0
+ {8.5*period+stretch} 0 {8.5*period+stretch+1n} {vdd} {9*period+stretch} {vdd} {9*period+stretch+1n} 0)
XCLKBUF clk clk_src vdd 0 sg13g2_buf_1
VRST rst_src 0 pwl(0 0 {4.25*period} 0 {4.25*period+1n} {vdd})
XRSTBUF rst_n rst_src vdd 0 sg13g2_buf_1
XCLOCK vdd 0 clk rst_n 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat latb clear clearb clock_gen

* the step into SUM1, with the input stage (IIN = 0) and the DAC (Y = 1, +5 uA) on the node as
* loads: cycle 0 stores 38.6 uA in cell A, and cycle 1 stores 11.4 uA. The large negative step is
* applied only while cell A samples, since the dump cannot take it.
ISTEP 0 sum1 pwl(0 8.6u {5.5*period} 8.6u {5.5*period+1n} -32.2u
+ {6*period+stretch+3n} -32.2u {6*period+stretch+4n} -5u)
RSTEP sum1 0 100meg
CSTEP sum1 0 1p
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

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vout)
* the state stored in cycle 1 shows at OUT near the end of PH1 of cycle 2
tran 5n 2.94u
meas tran out_short find i(vout) at=2.72937u
let cell_short_ua = (25u + 2*out_short)*1e6
echo "cell_current_short_ua = $&cell_short_ua"
set short_plot = $curplot
alterparam stretch = 585.9375n
reset
tran 5n 3.52u
meas tran out_long find i(vout) at=3.31531u
let settling_error_pct = 100*abs({$short_plot}.out_short - out_long)*2/27.2u
echo "settling_error_pct = $&settling_error_pct"
.endc
.end
