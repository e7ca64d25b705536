Supply current in normal operation, mean VDD current plus IREF

.include ../cells/newsid.spice

.param period=390.625n
VDD vdd 0 {vdd}

IREF vdd iref 10u
RREF iref 0 100meg
CREF iref 0 1p
IIN 0 iin 0
RIN iin 0 100meg
CIN iin 0 1p

VCLK clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
XCLK clk clk_src vdd 0 sg13g2_buf_1
VRST rst_src 0 pwl(0 0 {4.25*period} 0 {4.25*period+1n} {vdd})
RRST rst_src rst_n 1k

* the kit buffers of the bench have their own supply, so VDD carries the modulator alone
* The test logic does not act in normal mode: from reset on it holds PARK, UP, DOWN, TEN and
* CLRQ low, and its kit drivers draw only leakage. This run therefore takes the core with those
* lines at their idle levels and leaves out the d_cosim instance.
XDUT vdd_dut 0 iin iref clk rst_n bs 0 vdd_dut 0 vdd_dut 0 vdd_dut 0 vdd_dut 0 newsid_core
VDUT vdd vdd_dut 0

* ngspice's default trtol of 7. The runs that stopped at this setting stopped on LAT's falling
* edge, which came from a slow delay tap; LAT now falls about 5 ns after a clock edge (clock_gen).
.option method=gear
.control
set num_threads=1
* With the extracted integrators Newton, gmin and source stepping find no operating point at
* ss_cold, and ngspice's own fallback of 10 us fails too; a pseudo-transient of 30 us in
* 20 ns steps finds it. At ff_hot that pseudo-transient fails and gmin stepping succeeds.
optran 1 1 1 20n 30u 0
save i(vdut)
tran 10n 15.625u
meas tran idut avg i(vdut) from=3.125u to=15.625u
let idd_ua = (idut + 10u)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
