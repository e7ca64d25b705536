Whole modulator at a DC input, bitstream mean over bits 17 to 144

.include ../cells/newsid.spice

.param period=390.625n
VDD vdd 0 {vdd}

* reference and input currents, each from a source with 100 Mohm and 1 pF
IREF vdd iref 10u
RREF iref 0 100meg
CREF iref 0 1p
* IIN rises from zero over the first microsecond, inside the reset. With the full current from
* t = 0 the operating point at -5 uA fails at ss_cold (and at tt with reltol 1e-4): Newton drives
* the pin through its 100 Mohm far negative and a model returns NaN.
IIN 0 iin pwl(0 0 1u {iin})
RIN iin 0 100meg
CIN iin 0 1p
VIIN iin_value 0 {iin}

* clock through a kit buffer, reset through 1 kohm
VCLK clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
XCLK clk clk_src vdd 0 sg13g2_buf_1
VRST rst_src 0 pwl(0 0 {4.25*period} 0 {4.25*period+1n} {vdd})
RRST rst_src rst_n 1k

* The test logic does not act in normal mode: from reset on it holds PARK, UP, DOWN, TEN and
* CLRQ low. This run therefore takes the core with those lines at their idle levels and leaves
* out the d_cosim instance and its Icarus process.
XDUT vdd 0 iin iref clk rst_n bs 0 vdd 0 vdd 0 vdd 0 vdd 0 newsid_core

* ngspice's default trtol of 7. The runs that stopped at this setting stopped on LAT's falling
* edge, which came from a slow delay tap; LAT now falls about 5 ns after a clock edge (clock_gen).
.option method=gear
.control
set num_threads=1
* With the extracted integrators Newton, gmin and source stepping find no operating point at
* ss_cold, and ngspice's own fallback of 10 us fails too; a pseudo-transient of 30 us in
* 20 ns steps finds it. At ff_hot that pseudo-transient fails and gmin stepping succeeds.
optran 1 1 1 20n 30u 0
save v(bs) v(xdut.lat) v(xdut.clear) v(iin_value) v(iin)
tran 10n 59.375u
wrdata bits.txt v(bs) v(xdut.lat) v(xdut.clear) v(iin_value)
meas tran iin_pin_v avg v(iin) from=3.90625u to=58.5938u
.endc
.end
