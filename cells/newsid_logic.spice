* Test logic: RTL in Icarus through d_cosim, with kit drivers on every output

.subckt newsid_logic VDD VSS CLK RST_N TEST LEVEL1 LEVEL0 BS PARK PARKB UP UPB DOWN DOWNB TEN TENB
+ CLRQ COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE

* Inputs
* One threshold at mid-rail, so that an edge never passes through the unknown state. With two
* thresholds every clock edge reached the RTL as two rising edges.
ain [CLK RST_N TEST LEVEL1 LEVEL0 BS] [d_clk d_rst_n d_test d_level1 d_level0 d_bs] newsid_logic_in $ no band between thresholds

* RTL
* Port order is the module's: inputs clk rst_n test level[1:0] bs, outputs park up down
* test_enable clear_request count[7:0] done, each vector most significant bit first.
artl [d_clk d_rst_n d_test d_level1 d_level0 d_bs]
+ [d_park d_up d_down d_ten d_clrq d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done]
+ newsid_logic_rtl $ delay near a flip-flop's clock to output

* Outputs
* COUNT and DONE leave from the bridge, since they reach only the pins. The switch controls
* pass through kit inverters, so their edges and loads are real.
aout [d_park d_up d_down d_ten d_clrq d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0 d_done]
+ [park_in up_in down_in ten_in clrq_in COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE]
+ newsid_logic_out $ rails at the corner's VDD

* Switch drivers
Xparkb PARKB park_in VDD VSS sg13g2_inv_1 $ IIN steering gates, complement first
Xpark PARK PARKB VDD VSS sg13g2_inv_2 $ then the true line
Xupb UPB up_in VDD VSS sg13g2_inv_1 $ test DAC steering
Xup UP UPB VDD VSS sg13g2_inv_1 $ test DAC steering
Xdownb DOWNB down_in VDD VSS sg13g2_inv_1 $ test DAC steering
Xdown DOWN DOWNB VDD VSS sg13g2_inv_1 $ test DAC steering
Xtenb TENB ten_in VDD VSS sg13g2_inv_1 $ test DAC bias switches
Xten TEN TENB VDD VSS sg13g2_inv_1 $ test DAC bias switches
Xclrqb clrqb clrq_in VDD VSS sg13g2_inv_1 $ into the clock generator's clear register
Xclrq CLRQ clrqb VDD VSS sg13g2_inv_1 $ into the clock generator's clear register

* Bridge and RTL models
* An unknown output goes to mid-rail, where it shows in the waveforms instead of passing for a 0.
.model newsid_logic_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model newsid_logic_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/rtl/newsid_test.vvp"] delay=100p)
.model newsid_logic_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

.ends newsid_logic
