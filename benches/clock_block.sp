clock generator block testbench
.include ../cells/clock_gen.spice

VDD vdd 0 PWL(0 0 20n {vdd})
VDDG vddg 0 PWL(0 0 20n {vdd})

* Inputs through kit buffers
* CLK rises at every whole period of 390.625 ns. RST_N is low for the first four rising edges,
* and CLRQ is high for the edges at 9 and 10 periods.
VCLK clk_src 0 PULSE(0 {vdd} 390.625n 0.5n 0.5n 194.8125n 390.625n)
VRST rst_src 0 PWL(0 0 1757.8125n 0 1758.3125n {vdd})
VREQ req_src 0 PWL(0 0 3126n 0 3126.5n {vdd} 3907.25n {vdd} 3907.75n 0)
XBCLK clk clk_src vdd 0 sg13g2_buf_1 $ kit driver
XBRST rst_n rst_src vdd 0 sg13g2_buf_1 $ kit driver
XBREQ clrq req_src vdd 0 sg13g2_buf_1 $ kit driver, launched 1 ns after CLK like a flip-flop

XDUT vddg 0 clk rst_n clrq ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb lat latb clear clearb clock_gen

* Switch gate loads
* Channels sit at a summing-node level. Each device gives 0.4 pF of gate charge over a full
* swing at tt (NMOS 5.8 fF and PMOS 2.9 fF per um2, the PMOS only weakly inverted there).
VSUM sum 0 0.45
XL1 sum ph1 sum 0 sg13_lv_nmos w=68u l=1u ng=8 as=23.1p ad=23.1p ps=141.4u pd=141.4u $ 0.4 pF
XL2 sum ph1e sum 0 sg13_lv_nmos w=68u l=1u ng=8 as=23.1p ad=23.1p ps=141.4u pd=141.4u $ 0.4 pF
XL3 sum ph2 sum 0 sg13_lv_nmos w=68u l=1u ng=8 as=23.1p ad=23.1p ps=141.4u pd=141.4u $ 0.4 pF
XL4 sum ph2e sum 0 sg13_lv_nmos w=68u l=1u ng=8 as=23.1p ad=23.1p ps=141.4u pd=141.4u $ 0.4 pF
XL5 sum ph1b sum vdd sg13_lv_pmos w=140u l=1u ng=14 as=47.6p ad=47.6p ps=289.5u pd=289.5u $ 0.4 pF
XL6 sum ph1eb sum vdd sg13_lv_pmos w=140u l=1u ng=14 as=47.6p ad=47.6p ps=289.5u pd=289.5u $ 0.4 pF
XL7 sum ph2b sum vdd sg13_lv_pmos w=140u l=1u ng=14 as=47.6p ad=47.6p ps=289.5u pd=289.5u $ 0.4 pF
XL8 sum ph2eb sum vdd sg13_lv_pmos w=140u l=1u ng=14 as=47.6p ad=47.6p ps=289.5u pd=289.5u $ 0.4 pF

* Comparator and clear loads
XL9 0 lat 0 0 sg13_lv_nmos w=3.4u l=1u as=1.16p ad=1.16p ps=7.48u pd=7.48u $ 20 fF
XL10 0 latb 0 0 sg13_lv_nmos w=3.4u l=1u as=1.16p ad=1.16p ps=7.48u pd=7.48u $ 20 fF
XL11 0 clear 0 0 sg13_lv_nmos w=3.4u l=1u as=1.16p ad=1.16p ps=7.48u pd=7.48u $ 20 fF
XL12 0 clearb 0 0 sg13_lv_nmos w=3.4u l=1u as=1.16p ad=1.16p ps=7.48u pd=7.48u $ 20 fF

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(ph1) v(ph1b) v(ph1e) v(ph2) v(ph2e) v(lat) v(clear) v(vddg) i(VDDG)
tran 0.1n 4900n 0 2n

meas tran vsup find v(vddg) at=1000n
let vh = vsup/2
let vlo = 0.1*vsup
let vhi = 0.9*vsup

* Phase timing in period 6, after reset
meas tran t_ph2_fall when v(ph2)=vh fall=1 td=2343.75n
meas tran t_ph2e_fall when v(ph2e)=vh fall=1 td=2343.75n
meas tran t_ph1_rise when v(ph1)=vh rise=1 td=2343.75n
meas tran t_ph1e_rise when v(ph1e)=vh rise=1 td=2343.75n
meas tran t_lat_rise when v(lat)=vh rise=1 td=2343.75n
meas tran t_lat_fall when v(lat)=vh fall=1 td=2343.75n
meas tran t_ph1_fall when v(ph1)=vh fall=1 td=2539.0625n
meas tran t_ph1e_fall when v(ph1e)=vh fall=1 td=2539.0625n
meas tran t_ph2_rise when v(ph2)=vh rise=1 td=2539.0625n
meas tran t_ph2e_rise when v(ph2e)=vh rise=1 td=2539.0625n
let gap_ph1_ph2 = (t_ph2_rise - t_ph1_fall)*1e9
let gap_ph2_ph1 = (t_ph1_rise - t_ph2_fall)*1e9
let lead_ph1e = (t_ph1_fall - t_ph1e_fall)*1e9
let lead_ph2e = (t_ph2_fall - t_ph2e_fall)*1e9
let lag_ph1e = (t_ph1e_rise - t_ph1_rise)*1e9
let lag_ph2e = (t_ph2e_rise - t_ph2_rise)*1e9
let lat_delay = (t_lat_rise - t_ph2_fall)*1e9
let lat_width = (t_lat_fall - t_lat_rise)*1e9
echo "gap_ph1_ph2_ns = $&gap_ph1_ph2"
echo "gap_ph2_ph1_ns = $&gap_ph2_ph1"
echo "lead_ph1e_ns = $&lead_ph1e"
echo "lead_ph2e_ns = $&lead_ph2e"
echo "rise_lag_ph1e_ns = $&lag_ph1e"
echo "rise_lag_ph2e_ns = $&lag_ph2e"
echo "lat_delay_ns = $&lat_delay"
echo "lat_width_ns = $&lat_width"

* Edges, 10 to 90%
meas tran t_r10 when v(ph1)=vlo rise=1 td=2343.75n
meas tran t_r90 when v(ph1)=vhi rise=1 td=2343.75n
meas tran t_f90 when v(ph1)=vhi fall=1 td=2539.0625n
meas tran t_f10 when v(ph1)=vlo fall=1 td=2539.0625n
meas tran t_br10 when v(ph1b)=vlo rise=1 td=2539.0625n
meas tran t_br90 when v(ph1b)=vhi rise=1 td=2539.0625n
let ph1_rise = (t_r90 - t_r10)*1e9
let ph1_fall = (t_f10 - t_f90)*1e9
let ph1b_rise = (t_br90 - t_br10)*1e9
echo "ph1_rise_ns = $&ph1_rise"
echo "ph1_fall_ns = $&ph1_fall"
echo "ph1b_rise_ns = $&ph1b_rise"

* CLEAR, set at 9 and released at 11 periods
meas tran t_clk9 when v(clk)=vh rise=1 td=3476.5625n
meas tran t_ph2_fall9 when v(ph2)=vh fall=1 td=3476.5625n
meas tran t_clear_rise when v(clear)=vh rise=1 td=3476.5625n
meas tran t_clk11 when v(clk)=vh rise=1 td=4257.8125n
meas tran t_clear_fall when v(clear)=vh fall=1 td=4257.8125n
meas tran t_ph1_rise11 when v(ph1)=vh rise=1 td=4257.8125n
let clear_rise_delay = (t_clear_rise - t_clk9)*1e9
let clear_fall_delay = (t_clear_fall - t_clk11)*1e9
let clear_after_ph2 = (t_clear_rise - t_ph2_fall9)*1e9
let clear_before_ph1 = (t_ph1_rise11 - t_clear_fall)*1e9
echo "clear_rise_delay_ns = $&clear_rise_delay"
echo "clear_fall_delay_ns = $&clear_fall_delay"
echo "clear_after_ph2_fall_ns = $&clear_after_ph2"
echo "clear_before_ph1_rise_ns = $&clear_before_ph1"

* Phase pulses while CLEAR is high
* Counted in each half period up to 12 periods where CLEAR is high at its middle. The window
* opens 5 ns in, after the previous phase has fallen.
let ph1_pulses = 0
let ph2_pulses = 0
foreach half 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  let t_start = $half*195.3125e-9 + 5e-9
  let t_mid = $half*195.3125e-9 + 97.65625e-9
  let t_end = ($half + 1)*195.3125e-9
  meas tran clear_mid find v(clear) at=t_mid
  meas tran ph1_peak max v(ph1) from=t_start to=t_end
  meas tran ph2_peak max v(ph2) from=t_start to=t_end
  let ph1_pulses = ph1_pulses + (clear_mid gt vh)*(ph1_peak gt vh)
  let ph2_pulses = ph2_pulses + (clear_mid gt vh)*(ph2_peak gt vh)
end
echo "ph1_pulses_in_clear = $&ph1_pulses"
echo "ph2_pulses_in_clear = $&ph2_pulses"

* Levels while CLEAR is high, from the request at 9 periods
meas tran ph1_max_clear max v(ph1) from=t_clear_rise to=t_clear_fall
meas tran ph2_max_clear max v(ph2) from=t_clear_rise to=t_clear_fall
let t_held = t_clear_rise + 2e-9
meas tran ph1e_min_clear min v(ph1e) from=t_held to=t_clear_fall
meas tran ph2e_min_clear min v(ph2e) from=t_held to=t_clear_fall
echo "ph1_max_in_clear_v = $&ph1_max_clear"
echo "ph2_max_in_clear_v = $&ph2_max_clear"
echo "ph1e_min_in_clear_v = $&ph1e_min_clear"
echo "ph2e_min_in_clear_v = $&ph2e_min_clear"

* Supply current over periods 6 and 7
meas tran iavg avg i(VDDG) from=2343.75n to=3125n
let idd = -iavg*1e6
echo "idd_ua = $&idd"
.endc
.end
