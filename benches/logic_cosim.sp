Test logic in d_cosim: count, DONE and clear timing at LEVEL 01

.include ../cells/newsid_logic.spice

.param period=390.625n
.param half={period/2}

VDD vdd 0 {vdd}

* Clock at 2.56 MHz, first rising edge half a period in
Vclk clk_src 0 pulse(0 {vdd} {half} 1n 1n {half-1n} {period})
Xclk clk clk_src vdd 0 sg13g2_buf_4 $ real clock edges into the logic

* Reset over four rising edges, released between a falling and a rising edge
Vrst rst_n 0 pwl(0 0 {4.25*period} 0 {4.25*period+1n} {vdd})

* Bitstream 1, 1, 1, 0 from each rising edge on, 5 ns late like the comparator, so 96 of any 128 bits
Vbs bs 0 pulse(0 {vdd} {half+5n} 1n 1n {3*period-1n} {4*period})

* TEST rises between two rising edges, about three cycles after the reset, with LEVEL held at 01
Vtest test 0 pwl(0 0 3u 0 3.001u {vdd})
Vlevel1 level1 0 0
Vlevel0 level0 0 {vdd}

Xlogic vdd 0 clk rst_n test level1 level0 bs park parkb up upb down downb ten tenb
+ clrq count7 count6 count5 count4 count3 count2 count1 count0 done newsid_logic

.control
set num_threads=1
save vdd clk test park up down ten clrq done count7 count6 count5 count4 count3 count2 count1 count0
tran 10n 62u

let mid = v(vdd)[0]/2
let period = 390.625e-9
let last = length(time) - 1

meas tran test_rise when v(test)=$&mid rise=1
meas tran park_rise when v(park)=$&mid rise=1
meas tran clrq_rise when v(clrq)=$&mid rise=1
meas tran clrq_fall when v(clrq)=$&mid fall=1
meas tran done_rise when v(done)=$&mid rise=1

* COUNT pins and test DAC selects at the end of the run
let count = 128*(v(count7)[last] gt mid) + 64*(v(count6)[last] gt mid) + 32*(v(count5)[last] gt mid)
let count = count + 16*(v(count4)[last] gt mid) + 8*(v(count3)[last] gt mid) + 4*(v(count2)[last] gt mid)
let count = count + 2*(v(count1)[last] gt mid) + (v(count0)[last] gt mid)
let up_final = v(up)[last] gt mid
let down_final = v(down)[last] gt mid

* Timing in clock periods from TEST crossing mid-rail
let park_delay_cycles = (park_rise - test_rise)/period
let clrq_delay_cycles = (clrq_rise - test_rise)/period
let clrq_high_cycles = (clrq_fall - clrq_rise)/period
let done_delay_cycles = (done_rise - test_rise)/period

echo "count = $&count"
echo "up_final = $&up_final"
echo "down_final = $&down_final"
echo "park_delay_cycles = $&park_delay_cycles"
echo "clrq_delay_cycles = $&clrq_delay_cycles"
echo "clrq_high_cycles = $&clrq_high_cycles"
echo "done_delay_cycles = $&done_delay_cycles"
rusage time
.endc

.end
