compliance: every source on a summing node, summing node swept from 0.2 to 0.8 V

.include ../cells/bias_bank.spice
.include ../cells/input_stage.spice
.include ../cells/feedback_dac.spice

VDD vdd 0 {vdd}

* bias, with the bench source impedance on IREF
IREF 0 iref DC 10u
RREF iref 0 100meg
CREF iref 0 1p
XBANK vdd 0 iref vbn vbnc vbp vbpc bias_bank

* the swept summing node
VS vs 0 0.45

* input stage in normal mode at IIN = 0; its two sources are read from the devices on SUM
IIN 0 iin DC 0
RIIN iin 0 100meg
XIN vdd 0 iin inp vs vdd 0 0 vdd vbn vbnc vbp vbpc input_stage

* feedback DAC held at Y = 1 (PMOS half on SUM1) and at Y = 0 (NMOS half on SUM1)
VA vs sa 0
XDACP vdd 0 sa sp2 vdd 0 vbn vbnc vbp vbpc feedback_dac
VP2 sp2 0 0.45
VB vs sb 0
XDACN vdd 0 sb sn2 0 vdd vbn vbnc vbp vbpc feedback_dac
VN2 sn2 0 0.45

.control
set num_threads=1
save @n.xin.xmpoutc.nsg13_lv_pmos[ids] @n.xin.xmnsubc.nsg13_lv_nmos[ids] i(VA) i(VB)
dc VS 0.2 0.8 0.005

* currents into or out of SUM, in uA, and their slopes, in nS
let in_p = abs(@n.xin.xmpoutc.nsg13_lv_pmos[ids])*1e6
let in_n = abs(@n.xin.xmnsubc.nsg13_lv_nmos[ids])*1e6
let dac_p = abs(i(VA))*1e6
let dac_n = abs(i(VB))*1e6
let in_p_g = abs(deriv(in_p))*1e3
let in_n_g = abs(deriv(in_n))*1e3
let dac_p_g = abs(deriv(dac_p))*1e3
let dac_n_g = abs(deriv(dac_n))*1e3

meas dc in_p_i_030_ua find in_p at=0.30
meas dc in_p_i_045_ua find in_p at=0.45
meas dc in_p_i_065_ua find in_p at=0.65
meas dc in_p_gout_030_ns find in_p_g at=0.30
meas dc in_p_gout_065_ns find in_p_g at=0.65
meas dc in_n_i_030_ua find in_n at=0.30
meas dc in_n_i_045_ua find in_n at=0.45
meas dc in_n_i_065_ua find in_n at=0.65
meas dc in_n_gout_030_ns find in_n_g at=0.30
meas dc in_n_gout_065_ns find in_n_g at=0.65
meas dc dac_p_i_030_ua find dac_p at=0.30
meas dc dac_p_i_045_ua find dac_p at=0.45
meas dc dac_p_i_065_ua find dac_p at=0.65
meas dc dac_p_gout_030_ns find dac_p_g at=0.30
meas dc dac_p_gout_065_ns find dac_p_g at=0.65
meas dc dac_n_i_030_ua find dac_n at=0.30
meas dc dac_n_i_045_ua find dac_n at=0.45
meas dc dac_n_i_065_ua find dac_n at=0.65
meas dc dac_n_gout_030_ns find dac_n_g at=0.30
meas dc dac_n_gout_065_ns find dac_n_g at=0.65
.endc

.end
