Memory-cell output conductance in hold, against the sampling cell's gm

.include ../cells/bias_bank.spice
.include ../cells/si_integrator.spice

VDD vdd 0 {vdd}
IREF vdd iref 10u
RREF iref 0 100meg
CREF iref 0 1p
XBIAS vdd 0 iref vbn vbnc vbp vbpc bias_bank

* booster cascode line, as in the integrator
XMVS vs1 vbp vdd vdd sg13_lv_pmos w=8u l=6u as=2.7e-12 ad=2.7e-12 ps=16.7u pd=16.7u
XMVC vbc vbpc vs1 vdd sg13_lv_pmos w=4u l=1u as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u
XMVCD vbc vbc vm 0 sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u
XMVD vm vm 0 0 sg13_lv_nmos w=4u l=2u ng=2 as=1.0e-12 ad=0.76e-12 ps=6.7u pd=4.4u

* a sampling cell sets the gate level for each current; the held cell then sits on a swept drain
IS vdd nds 0
XS vdd 0 nds gs bos bos vdd 0 vbp vbpc vbc memory_cell
VND ndh 0 0.45
XH vdd 0 ndh gh boh boh 0 vdd vbp vbpc vbc memory_cell
RGH gh ghs 10meg
VGH ghs 0 0.45

.control
set num_threads=1
let cells = vector(3)
let cells[0] = 11.4e-6
let cells[1] = 25e-6
let cells[2] = 38.6e-6
let levels = vector(3)
let drains = vector(3)
let gains = vector(3)
let worst = 0

* diode levels and gm of the sampling cell
let k = 0
while k < 3
  let extra = cells[k] - 25e-6
  alter is dc = extra
  op
  let levels[k] = v(gs)
  let drains[k] = v(xs.x)
  alter is dc = extra + 0.1e-6
  op
  let gains[k] = 0.1e-6/(v(gs) - levels[k])
  let gm_us = gains[k]*1e6
  let icell = cells[k]*1e6
  let vlevel = levels[k]
  let xlevel = drains[k]
  echo "sampling $&icell uA: nd=$&vlevel x=$&xlevel gm_us=$&gm_us"
  let k = k + 1
end

* held cell over the neighbour's drain range
let k = 0
while k < 3
  let vg = levels[k]
  alter vgh dc = vg
  alter vnd dc = vg
  op
  let iheld = -i(vnd)
  let low = levels[0] - 0.03
  let high = levels[2]
  dc vnd $&low $&high 0.005
  let id = -i(vnd)
  let slope = abs(deriv(id))
  meas dc gmax max slope
  let ratio = 100*gmax/gains[k]
  let gns = gmax*1e9
  let icell = cells[k]*1e6
  echo "held $&icell uA: gout_max_ns=$&gns ratio_pct=$&ratio"
  if ratio > worst
    let worst = ratio
  end
  let k = k + 1
end
echo "conductance_ratio_pct = $&worst"
.endc
.end
