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

* the swept summing node, which also steps by 0.1 V down and back in the transient
VS vs 0 DC 0.45 PWL(0 0.45 1u 0.45 1.001u 0.35 2.5u 0.35 2.501u 0.45)

* input stage in normal mode at IIN = 0
* Its PMOS output is read from the device and its NMOS sink from the net current through VI, because the
* device's channel current departs from its drain current by tens of nA once the cascode nears triode.
IIN 0 iin DC 0
RIIN iin 0 100meg
VI vs si 0
XIN vdd 0 iin inp si vdd 0 0 vdd vbn vbnc vbp vbpc input_stage

* feedback DAC held at Y = 1 (PMOS half on SUM1) and at Y = 0 (NMOS half on SUM1)
VA vs sa 0
XDACP vdd 0 sa sp2 vdd 0 vbn vbnc vbp vbpc feedback_dac
VP2 sp2 0 0.45
VB vs sb 0
XDACN vdd 0 sb sn2 0 vdd vbn vbnc vbp vbpc feedback_dac
VN2 sn2 0 0.45

.control
set num_threads=1
save @n.xin.xmpoutc.nsg13_lv_pmos[ids] i(VI) i(VA) i(VB)
dc VS 0.2 0.8 0.005

* currents into or out of SUM, in uA, and their slopes, in nS
let in_p = abs(@n.xin.xmpoutc.nsg13_lv_pmos[ids])*1e6
let in_n = (i(VI) + abs(@n.xin.xmpoutc.nsg13_lv_pmos[ids]))*1e6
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
meas dc in_p_gout_045_ns find in_p_g at=0.45
meas dc in_p_gout_065_ns find in_p_g at=0.65
meas dc in_n_i_030_ua find in_n at=0.30
meas dc in_n_i_045_ua find in_n at=0.45
meas dc in_n_i_065_ua find in_n at=0.65
meas dc in_n_gout_030_ns find in_n_g at=0.30
meas dc in_n_gout_045_ns find in_n_g at=0.45
meas dc in_n_gout_065_ns find in_n_g at=0.65
meas dc dac_p_i_030_ua find dac_p at=0.30
meas dc dac_p_i_045_ua find dac_p at=0.45
meas dc dac_p_i_065_ua find dac_p at=0.65
meas dc dac_p_gout_030_ns find dac_p_g at=0.30
meas dc dac_p_gout_045_ns find dac_p_g at=0.45
meas dc dac_p_gout_065_ns find dac_p_g at=0.65
meas dc dac_n_i_030_ua find dac_n at=0.30
meas dc dac_n_i_045_ua find dac_n at=0.45
meas dc dac_n_i_065_ua find dac_n at=0.65
meas dc dac_n_gout_030_ns find dac_n_g at=0.30
meas dc dac_n_gout_045_ns find dac_n_g at=0.45
meas dc dac_n_gout_065_ns find dac_n_g at=0.65

* largest slope over the summing node's range
meas dc in_p_gout_max_ns max in_p_g from=0.30 to=0.65
meas dc in_n_gout_max_ns max in_n_g from=0.30 to=0.65
meas dc dac_p_gout_max_ns max dac_p_g from=0.30 to=0.65
meas dc dac_n_gout_max_ns max dac_n_g from=0.30 to=0.65

* settling after the summing-node steps, to 5 nA of the final current
* The input stage is read as its net current, because its PMOS output settles within a few ns.
tran 1n 4u
meas tran in_low avg i(VI) from=2.3u to=2.5u
meas tran in_high avg i(VI) from=3.8u to=4u
meas tran dn_low avg i(VB) from=2.3u to=2.5u
meas tran dn_high avg i(VB) from=3.8u to=4u
let in_err_down = abs(i(VI) - in_low)
let in_err_up = abs(i(VI) - in_high)
let dn_err_down = abs(i(VB) - dn_low)
let dn_err_up = abs(i(VB) - dn_high)
meas tran in_ts_down when in_err_down=5n fall=last from=1u to=2.5u
meas tran in_ts_up when in_err_up=5n fall=last from=2.5u to=4u
meas tran dn_ts_down when dn_err_down=5n fall=last from=1u to=2.5u
meas tran dn_ts_up when dn_err_up=5n fall=last from=2.5u to=4u
let v = (in_ts_down - 1u)*1e9
echo "in_step_down_settle_ns = $&v"
let v = (in_ts_up - 2.5u)*1e9
echo "in_step_up_settle_ns = $&v"
let v = (dn_ts_down - 1u)*1e9
echo "dac_n_step_down_settle_ns = $&v"
let v = (dn_ts_up - 2.5u)*1e9
echo "dac_n_step_up_settle_ns = $&v"
.endc

.end
