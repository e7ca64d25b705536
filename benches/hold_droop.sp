Memory-cell hold droop over one held phase, against the held current

.include ../cells/bias_bank.spice
.include ../cells/si_integrator.spice

VDD vdd 0 {vdd}
IREF vdd iref 10u
RREF iref 0 100meg
CREF iref 0 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc bias_bank

* three cells sample 11.4, 25 and 38.6 uA for 180 ns, then hold for 190 ns with the same current
* kept on the node, so the node stays balanced and only the gate moves
VSW sw 0 pwl(0 {vdd} 180n {vdd} 181n 0)
VSWB swb 0 pwl(0 0 180n 0 181n {vdd})
ILOW vdd nlow -13.6u
IMID vdd nmid 0
IHIGH vdd nhigh 13.6u
XLOW vdd 0 nlow glow blow blow sw swb vbp vbpc memory_cell
XMID vdd 0 nmid gmid bmid bmid sw swb vbp vbpc memory_cell
XHIGH vdd 0 nhigh ghigh bhigh bhigh sw swb vbp vbpc memory_cell

.option method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 400n
* gate voltage change from just after the switch opens to 190 ns later
meas tran low_start find v(glow) at=190n
meas tran low_end find v(glow) at=380n
meas tran high_start find v(ghigh) at=190n
meas tran high_end find v(ghigh) at=380n
meas tran mid_start find v(gmid) at=190n
meas tran mid_end find v(gmid) at=380n
let droop_low_uv = (low_end - low_start)*1e6
let droop_mid_uv = (mid_end - mid_start)*1e6
let droop_high_uv = (high_end - high_start)*1e6
echo "droop_low_uv = $&droop_low_uv"
echo "droop_mid_uv = $&droop_mid_uv"
echo "droop_high_uv = $&droop_high_uv"
* gate step per uA of held current, from the three sampled levels
let volts_per_ua = (high_start - low_start)/27.2
* the state-dependent part of the droop, as a share of the state swing, per transfer
let droop_pct = 100*abs(droop_high_uv - droop_low_uv)*1e-6/volts_per_ua/27.2
echo "droop_pct = $&droop_pct"
.endc
.end
