Settling of cell A in the drawn integrator, phases from bench sources, step from 38.6 to 11.4 uA

.include ../cells/bias_bank.spice
.include ../cells/input_stage.spice
.include ../cells/feedback_dac.spice
.include ../cells/si_integrator.spice

.param period=390.625n gap=5n early=2n stretch=0
VDD vdd 0 {vdd}

IREF vdd iref 10u
RREF iref 0 100meg
CREF iref 0 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc bias_bank

* phases as the clock generator makes them: both gate switches on until cycle 2 (the clear), then
* PH1 in the first half of each period and PH2 in the second, each gap late, with PH1E and PH2E
* falling early before them. The second run stretches PH1 of cycle 3 to four times its length; that
* single pulse gets a long period, since ngspice cuts a pulse that is wider than its period.
VPH1A ph1_a 0 pulse(0 {vdd} {2*period+gap} 1n 1n {period/2-gap-1n} {period} 1)
VPH1B ph1_b ph1_a pulse(0 {vdd} {3*period+gap} 1n 1n {period/2-gap-1n+stretch} {10*period} 1)
VPH1C ph1_src ph1_b pulse(0 {vdd} {4*period+gap+stretch} 1n 1n {period/2-gap-1n} {period} 2)
VPH1EA ph1e_a 0 pwl(0 {vdd} {2.5*period-early} {vdd} {2.5*period-early+1n} 0)
VPH1EB ph1e_b ph1e_a pulse(0 {vdd} {3*period+gap} 1n 1n {period/2-gap-early-1n+stretch} {10*period} 1)
VPH1EC ph1e_src ph1e_b pulse(0 {vdd} {4*period+gap+stretch} 1n 1n {period/2-gap-early-1n} {period} 2)
VPH2A ph2_a 0 pulse(0 {vdd} {2.5*period+gap} 1n 1n {period/2-gap-1n} {period} 1)
VPH2B ph2_src ph2_a pulse(0 {vdd} {3.5*period+gap+stretch} 1n 1n {period/2-gap-1n} {period} 2)
VPH2EA ph2e_a 0 pwl(0 {vdd} {2*period-early} {vdd} {2*period-early+1n} 0)
VPH2EB ph2e_b ph2e_a pulse(0 {vdd} {2.5*period+gap} 1n 1n {period/2-gap-early-1n} {period} 1)
VPH2EC ph2e_src ph2e_b pulse(0 {vdd} {3.5*period+gap+stretch} 1n 1n {period/2-gap-early-1n} {period} 2)

* kit buffers and inverters make the phases and their complements
XPH1 ph1 ph1_src vdd 0 sg13g2_buf_2
XPH1B ph1b ph1_src vdd 0 sg13g2_inv_2
XPH1E ph1e ph1e_src vdd 0 sg13g2_buf_2
XPH1EB ph1eb ph1e_src vdd 0 sg13g2_inv_2
XPH2 ph2 ph2_src vdd 0 sg13g2_buf_2
XPH2B ph2b ph2_src vdd 0 sg13g2_inv_2
XPH2E ph2e ph2e_src vdd 0 sg13g2_buf_2
XPH2EB ph2eb ph2e_src vdd 0 sg13g2_inv_2

* the step into SUM1, with the input stage (IIN = 0) and the DAC (Y = 1, +5 uA) on the node as in
* the modulator: cycle 2 stores 38.6 uA in cell A and cycle 3 stores 11.4 uA. The large negative
* step is applied only while cell A samples, since the dump cannot take it.
ISTEP 0 sum1 pwl(0 8.6u {3*period} 8.6u {3*period+1n} -32.2u
+ {3.5*period+stretch+1n} -32.2u {3.5*period+stretch+2n} -5u)
* The step source has a pin-sized 20 fF, as SUM1 carries in the modulator. With 1 pF on the node
* the bench measured mostly its own source.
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

* known answer: an ideal RC of 25 ns sampled in cell A's slot and passed on in cell B's, in volts
* for microamps at OUT, read by the same measurements. It must read 100*exp(-188.3n/25n),
* 0.054%, since PH1E of cycle 3 is on for 188.3 ns between its half-supply crossings.
VKNOWN known_src 0 pwl(0 19.3 {3*period} 19.3 {3*period+1n} 5.7)
SKNOWNA known_src known_r ph1e 0 ideal_switch
RKNOWN known_r known_a 25k
CKNOWNA known_a 0 1p
EKNOWN known_buf 0 known_a 0 1
SKNOWNB known_buf known_b ph2e 0 ideal_switch
CKNOWNB known_b 0 1p
.model ideal_switch sw vt={vdd/2} vh=0 ron=1 roff=1e15

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vout) v(sum1) v(ph1) v(ph2) v(ph1e) v(ph2e) v(known_b)
* cell A's sample of cycle 3 reaches cell B in PH2 and shows at OUT late in PH1 of cycle 4
tran 2n 1.80u
meas tran out_short find i(vout) at=1.74781u
meas tran known_short find v(known_b) at=1.74781u
let cell_current_short_ua = (25u + 2*out_short)*1e6
echo "cell_current_short_ua = $&cell_current_short_ua"
set short_plot = $curplot
alterparam stretch = 585.9375n
reset
tran 2n 2.39u
meas tran out_long find i(vout) at=2.33375u
meas tran known_long find v(known_b) at=2.33375u
let settling_error_pct = 100*abs({$short_plot}.out_short - out_long)*2/27.2u
echo "settling_error_pct = $&settling_error_pct"
let known_answer_pct = 100*abs({$short_plot}.known_short - known_long)*2/27.2
echo "known_answer_pct = $&known_answer_pct"
.endc
.end
