Memory-cell sample and hold at a fixed drain voltage: injection and droop against the held current

.include ../cells/bias_bank.spice
.include ../cells/si_integrator.spice

VDD vdd 0 {vdd}
IREF vdd iref 10u
RREF iref 0 100meg
CREF iref 0 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc bias_bank

* cascode and booster lines, as in the integrator
XMLD vbpcl vbpcl vdd vdd sg13_lv_pmos w=5u l=7u as=1.7e-12 ad=1.7e-12 ps=10.7u pd=10.7u
XMLS vbpcl vm 0 0 sg13_lv_nmos w=12u l=2u ng=6 as=2.5e-12 ad=2.5e-12 ps=20u pd=20u
XCLD vdd vbpcl vdd vdd sg13_lv_pmos w=80u l=20u ng=4 as=20e-12 ad=20e-12 ps=100u pd=100u
XMVS vs1 vbp vdd vdd sg13_lv_pmos w=8u l=6u as=2.7e-12 ad=2.7e-12 ps=16.7u pd=16.7u
XMVC vbc vbpc vs1 vdd sg13_lv_pmos w=4u l=1u as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u
XMVCD vbc vbc vm 0 sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
XMVD vm vm 0 0 sg13_lv_nmos w=4u l=2u ng=2 as=1.0e-12 ad=0.76e-12 ps=6.7u pd=4.4u

* diode levels at 11.4, 25 and 38.6 uA, from three cells held sampling
ILOWS vdd nlows -13.6u
IMIDS vdd nmids 0
IHIGHS vdd nhighs 13.6u
XLOWS vdd 0 nlows glows blows blows vdd 0 vbp vbpcl vbc memory_cell
XMIDS vdd 0 nmids gmids bmids bmids vdd 0 vbp vbpcl vbc memory_cell
XHIGHS vdd 0 nhighs ghighs bhighs bhighs vdd 0 vbp vbpcl vbc memory_cell

* Three cells sample with their drains held at those levels, so each takes its own current. The
* gate switch opens at 180 ns with real edges and the drains stay put, so the held current less
* the sampled one is injection, and its drift over the next 190 ns is droop.
VSW sw 0 pwl(0 {vdd} 180n {vdd} 181n 0)
VSWB swb 0 pwl(0 0 180n 0 181n {vdd})
VLOW nlow 0 0.4
VMID nmid 0 0.5
VHIGH nhigh 0 0.6
XLOW vdd 0 nlow glow blow blow sw swb vbp vbpcl vbc memory_cell
XMID vdd 0 nmid gmid bmid bmid sw swb vbp vbpcl vbc memory_cell
XHIGH vdd 0 nhigh ghigh bhigh bhigh sw swb vbp vbpcl vbc memory_cell

.option method=gear reltol=1e-4
.control
set num_threads=1
op
let low_level = v(glows)
let mid_level = v(gmids)
let high_level = v(ghighs)
alter vlow dc = low_level
alter vmid dc = mid_level
alter vhigh dc = high_level
tran 1n 400n
meas tran low_sample find i(vlow) at=175n
meas tran low_hold find i(vlow) at=190n
meas tran low_end find i(vlow) at=380n
meas tran mid_sample find i(vmid) at=175n
meas tran mid_hold find i(vmid) at=190n
meas tran mid_end find i(vmid) at=380n
meas tran high_sample find i(vhigh) at=175n
meas tran high_hold find i(vhigh) at=190n
meas tran high_end find i(vhigh) at=380n

* currents into the cells, in nA
let injection_low_na = (low_sample - low_hold)*1e9
let injection_mid_na = (mid_sample - mid_hold)*1e9
let injection_high_na = (high_sample - high_hold)*1e9
let droop_low_na = (low_hold - low_end)*1e9
let droop_mid_na = (mid_hold - mid_end)*1e9
let droop_high_na = (high_hold - high_end)*1e9
echo "injection_offset_na = $&injection_mid_na"
echo "injection_low_na = $&injection_low_na"
echo "injection_high_na = $&injection_high_na"
echo "droop_low_na = $&droop_low_na"
echo "droop_mid_na = $&droop_mid_na"
echo "droop_high_na = $&droop_high_na"

* the state-dependent parts, as shares of the state swing, per transfer
let injection_gain_pct = 100*abs(injection_high_na - injection_low_na)*1e-9/27.2e-6
let droop_pct = 100*abs(droop_high_na - droop_low_na)*1e-9/27.2e-6
echo "injection_gain_pct = $&injection_gain_pct"
echo "droop_pct = $&droop_pct"
.endc
.end
