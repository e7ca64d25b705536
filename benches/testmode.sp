Self-test count with a live current on the parked input

.include ../cells/newsid.spice

.param period=390.625n
.param test_cycle=24
.param level_msb={level < 0 ? 1 : 0}
.param level_lsb={level != 0 ? 1 : 0}
VDD vdd 0 {vdd}

* reference and the live sense current, each from a source with 100 Mohm and 1 pF
IREF vdd iref 10u
RREF iref 0 100meg
CREF iref 0 1p
IIN 0 iin {iin}
RIN iin 0 100meg
CIN iin 0 1p

* clock through a kit buffer, slow controls through 1 kohm
* TEST rises after 20 cycles of normal operation, with both integrators driven to their limits
* by the full-scale input.
VCLK clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
XCLK clk clk_src vdd 0 sg13g2_buf_1
VRST rst_src 0 pwl(0 0 {4.25*period} 0 {4.25*period+1n} {vdd})
RRST rst_src rst_n 1k
VTEST test_src 0 pwl(0 0 {test_cycle*period} 0 {test_cycle*period+1n} {vdd})
RTEST test_src test 1k
VLEVEL1 level1_src 0 {level_msb*vdd}
RLEVEL1 level1_src level1 1k
VLEVEL0 level0_src 0 {level_lsb*vdd}
RLEVEL0 level0_src level0 1k

XDUT vdd 0 iin iref clk rst_n test level1 level0 bs
+ count7 count6 count5 count4 count3 count2 count1 count0 done newsid

.option method=gear
.control
set num_threads=1
* The d_cosim bridges would make ngspice cut trtol from 7 to 1. xtrtol keeps the 7 of the
* normal-mode runs, whose step control was judged against reltol 1e-4 (design notes, "Whole
* runs: step control judged against reltol 1e-4").
set xtrtol=7
* With the extracted integrators Newton, gmin and source stepping find no operating point at
* ss_cold, and ngspice's own fallback of 10 us fails too; a pseudo-transient of 30 us in
* 20 ns steps finds it. At ff_hot that pseudo-transient fails and gmin stepping succeeds.
optran 1 1 1 20n 30u 0
save v(test) v(done) v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0) v(iin) v(bs)
tran 10n 69.5312u
meas tran test_rise when v(test)=0.6 rise=1
meas tran done_rise when v(done)=0.6 rise=1
meas tran iin_pin_v avg v(iin) from=11.7188u to=66.4062u
let done_cycles = (done_rise - test_rise)/390.625n
echo "done_cycles = $&done_cycles"
let tend = 175.5*390.625n
meas tran pin7 find v(count7) at=69.3359375u
meas tran pin6 find v(count6) at=69.3359375u
meas tran pin5 find v(count5) at=69.3359375u
meas tran pin4 find v(count4) at=69.3359375u
meas tran pin3 find v(count3) at=69.3359375u
meas tran pin2 find v(count2) at=69.3359375u
meas tran pin1 find v(count1) at=69.3359375u
meas tran pin0 find v(count0) at=69.3359375u
echo "$&done_cycles $&pin7 $&pin6 $&pin5 $&pin4 $&pin3 $&pin2 $&pin1 $&pin0" > count.txt
.endc
.end
