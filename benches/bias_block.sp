bias_block: bias bank from power-up, loaded by unit pairs into fixed drains

.include ../cells/bias_bank.spice

.option method=gear reltol=1e-4

* supplies: bank and loads apart, so the bank's own current can be read
VDD vdd 0 PWL(0 0 5u {vdd})
VDDL vddl 0 PWL(0 0 5u {vdd})

* reference, with the bench source impedance
IREF 0 iref DC 10u
RREF iref 0 100meg
CREF iref 0 1p

XBANK vdd 0 iref vbn vbnc vbp vbpc bias_bank

* NMOS unit pairs
XN030 nx030 vbn 0 0 sg13_lv_nmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XNC030 nd030 vbnc nx030 0 sg13_lv_nmos w=1.25u l=1u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
VN030 nd030 0 0.30
XN045 nx045 vbn 0 0 sg13_lv_nmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XNC045 nd045 vbnc nx045 0 sg13_lv_nmos w=1.25u l=1u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
VN045 nd045 0 0.45
XN080 nx080 vbn 0 0 sg13_lv_nmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XNC080 nd080 vbnc nx080 0 sg13_lv_nmos w=1.25u l=1u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u
VN080 nd080 0 0.80

* PMOS unit pairs
XP065 px065 vbp vddl vddl sg13_lv_pmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPC065 pd065 vbpc px065 vddl sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
VP065 pd065 0 0.65
XP045 px045 vbp vddl vddl sg13_lv_pmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPC045 pd045 vbpc px045 vddl sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
VP045 pd045 0 0.45
XP020 px020 vbp vddl vddl sg13_lv_pmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPC020 pd020 vbpc px020 vddl sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
VP020 pd020 0 0.20

.control
set num_threads=1
save vdd vbn vbnc vbp vbpc iref nx045 px045 i(VDD) i(VN030) i(VN045) i(VN080) i(VP065) i(VP045) i(VP020)
tran 20n 60u

* figures at the end of the run
meas tran at_vbn find v(vbn) at=59u
meas tran at_vbnc find v(vbnc) at=59u
meas tran at_vbp find v(vbp) at=59u
meas tran at_vbpc find v(vbpc) at=59u
meas tran at_iref_pin find v(iref) at=59u
meas tran n_sink_x_v find v(nx045) at=59u
meas tran p_source_x_v find v(px045) at=59u
meas tran vdd_v find v(vdd) at=59u
meas tran n030 avg i(VN030) from=55u to=59u
meas tran n045 avg i(VN045) from=55u to=59u
meas tran n080 avg i(VN080) from=55u to=59u
meas tran p065 avg i(VP065) from=55u to=59u
meas tran p045 avg i(VP045) from=55u to=59u
meas tran p020 avg i(VP020) from=55u to=59u
meas tran ibank avg i(VDD) from=55u to=59u

* start-up: last time any line is 5 mV from where it ends
let drift = abs(v(vbn)-at_vbn) + abs(v(vbnc)-at_vbnc) + abs(v(vbp)-at_vbp) + abs(v(vbpc)-at_vbpc)
meas tran settle_s when drift=5m fall=last

echo "vbn_v = $&at_vbn"
echo "vbnc_v = $&at_vbnc"
echo "vbp_v = $&at_vbp"
echo "vbpc_v = $&at_vbpc"
echo "iref_pin_v = $&at_iref_pin"
echo "n_sink_vds_v = $&n_sink_x_v"
let p_vsd = vdd_v - p_source_x_v
echo "p_source_vsd_v = $&p_vsd"
let x = -n030*1e6
echo "n_unit_030_ua = $&x"
let x = -n045*1e6
echo "n_unit_045_ua = $&x"
let x = -n080*1e6
echo "n_unit_080_ua = $&x"
let x = p065*1e6
echo "p_unit_065_ua = $&x"
let x = p045*1e6
echo "p_unit_045_ua = $&x"
let x = p020*1e6
echo "p_unit_020_ua = $&x"
let x = -ibank*1e6
echo "bank_supply_ua = $&x"
let x = 10 - ibank*1e6
echo "bank_total_ua = $&x"
let x = settle_s*1e6
echo "startup_us = $&x"
.endc

.end
