Memory-cell and output-copy conductance in hold, and the memory device's saturation margin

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

* a sampling cell sets the gate level for each current
IS vdd nds 0
XS vdd 0 nds gs bos bos vdd 0 vbp vbpcl vbc memory_cell

* a held cell and the output copy, both on that gate level and on swept drains
VND ndh 0 0.45
XH vdd 0 ndh gh boh boh 0 vdd vbp vbpcl vbc memory_cell
RGH gh ghs 10meg
VGH ghs 0 0.45
VOUT outc 0 0.45
XC vdd 0 outc gh boc boc vbp vbpcl vbc output_copy

.control
set num_threads=1
let cells = vector(3)
let cells[0] = 11.4e-6
let cells[1] = 25e-6
let cells[2] = 38.6e-6
let levels = vector(3)
let gains = vector(3)
let copies = vector(3)
let worst = 0
let worst_copy = 0
let k = 0
let j = 0
let vg = 0
let gchord = 0
let icell = 0
let margin = 0
let isample = 0
let drain = 0
let g = 0
let ratio = 0
let gns = 0
let icopy = 0
let ilow = 0
let low = 0
let level = 0
let xlevel = 0
let copy = 0

* diode levels and gm of the sampling cell, and M1's margin above its saturation voltage
while k < 3
  let extra = cells[k] - 25e-6
  alter is dc = extra
  op
  let levels[k] = v(gs)
  let level = v(gs)
  let xlevel = v(xs.x)
  let margin = v(xs.x) - @n.xs.xm1.nsg13_lv_nmos[vdss]
  let icell = cells[k]*1e6
  echo "sampling $&icell uA: nd $&level V, x $&xlevel V, m1 vds - vdsat $&margin V"
  if k = 2
    echo "m1_sat_margin_v = $&margin"
  end
  alter is dc = extra + 0.1e-6
  op
  let gains[k] = 0.1e-6/(v(gs) - levels[k])
  let k = k + 1
end

* Held cell: its drain moves from its own sampling level to each level a neighbour can hold it
* at, the low end less 30 mV of switch drop. The conductance is the largest chord over the gm.
let k = 0
while k < 3
  let vg = levels[k]
  alter vgh dc = vg
  let gchord = 0
  let j = 0
  while j < 3
    alter vnd dc = vg
    op
    let isample = i(vnd)
    let drain = levels[j]
    if j = 0
      let drain = levels[0] - 0.03
    end
    if abs(drain - vg) > 0.01
      alter vnd dc = drain
      op
      let g = abs(i(vnd) - isample)/abs(drain - vg)
      if g > gchord
        let gchord = g
      end
    end
    let j = j + 1
  end
  let ratio = 100*gchord/gains[k]
  let gns = gchord*1e9
  let icell = cells[k]*1e6
  echo "held $&icell uA: conductance $&gns nS, ratio $&ratio %"
  if ratio > worst
    let worst = ratio
  end
  let k = k + 1
end
echo "conductance_ratio_pct = $&worst"

* Output copy on the second summing node's range, the same as the cell's. Its ratio is the copy
* current over the held cell current, both at the cell's own sampling level. The cell's source
* gives 25 uA of the current through VND, and the copy has no source here.
let k = 0
while k < 3
  let vg = levels[k]
  alter vgh dc = vg
  alter vnd dc = vg
  alter vout dc = vg
  op
  let copies[k] = -i(vout)/(25e-6 - i(vnd))
  let copy = copies[k]
  let icopy = i(vout)
  let low = levels[0] - 0.03
  alter vout dc = low
  op
  let ilow = i(vout)
  alter vout dc = levels[2]
  op
  let g = abs(i(vout) - ilow)/(levels[2] - low)
  let gns = g*1e9
  let icell = cells[k]*1e6
  echo "copy at $&icell uA: ratio $&copy, conductance $&gns nS"
  if gns > worst_copy
    let worst_copy = gns
  end
  let k = k + 1
end
let copy_gain_error_pct = 100*((copies[2]*cells[2] - copies[0]*cells[0])/(0.5*(cells[2] - cells[0])) - 1)
echo "copy_gain_error_pct = $&copy_gain_error_pct"
echo "copy_conductance_ns = $&worst_copy"
.endc
.end
