Whole modulator at a DC input, bitstream mean over bits 17 to 144

.include ../cells/newsid.spice

.param period=390.625n
VDD vdd 0 {vdd}

* reference and input currents, each from a source with 100 Mohm and 1 pF
IREF vdd iref 10u
RREF iref 0 100meg
CREF iref 0 1p
IIN 0 iin {iin}
RIN iin 0 100meg
CIN iin 0 1p
VIIN iin_value 0 {iin}

* clock and controls through kit buffers
VCLK clk_src 0 pulse(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
XCLK clk clk_src vdd 0 sg13g2_buf_1
VRST rst_src 0 pwl(0 0 {4.25*period} 0 {4.25*period+1n} {vdd})
XRST rst_n rst_src vdd 0 sg13g2_buf_1
VTEST test_src 0 0
XTEST test test_src vdd 0 sg13g2_buf_1
XLEVEL1 level1 test_src vdd 0 sg13g2_buf_1
XLEVEL0 level0 test_src vdd 0 sg13g2_buf_1

XDUT vdd 0 iin iref clk rst_n test level1 level0 bs
+ count7 count6 count5 count4 count3 count2 count1 count0 done newsid

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(bs) v(xdut.lat) v(xdut.clear) v(iin_value) v(iin)
tran 2n {152*390.625n}
wrdata bits.txt v(bs) v(xdut.lat) v(xdut.clear) v(iin_value)
meas tran iin_pin_v avg v(iin) from={10*390.625n} to={150*390.625n}
.endc
.end
