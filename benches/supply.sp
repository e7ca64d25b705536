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
XRST rst_n rst_src vdd 0 sg13g2_buf_1
VTEST test_src 0 0
XTEST test test_src vdd 0 sg13g2_buf_1
XLEVEL1 level1 test_src vdd 0 sg13g2_buf_1
XLEVEL0 level0 test_src vdd 0 sg13g2_buf_1

* the kit buffers of the bench have their own supply, so VDD carries the modulator alone
XDUT vdd_dut 0 iin iref clk rst_n test level1 level0 bs
+ count7 count6 count5 count4 count3 count2 count1 count0 done newsid
VDUT vdd vdd_dut 0

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vdut)
tran 2n {40*390.625n}
meas tran idut avg i(vdut) from={8*390.625n} to={40*390.625n}
let idd_ua = (idut + 10u)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
