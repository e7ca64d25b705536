Booster loop phase margin, memory cell in place, sampling and holding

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

* sampling: the cell under test is diode-connected and takes the node current
IXS vdd nds 0
XS vdd 0 nds gs bos cgs vdd 0 vbp vbpcl vbc memory_cell
VINS cgs bos dc 0 ac 0
IINS 0 cgs dc 0 ac 0

* holding: the gate sits at the sampled level and the node on a sampling neighbour
IXH vdd ndh 0
XH vdd 0 ndh gh boh cgh 0 vdd vbp vbpcl vbc memory_cell
XN vdd 0 ndh gn bon bon vdd 0 vbp vbpcl vbc memory_cell
RGH gh ghs 10meg
VGH ghs 0 0.45
VINH cgh boh dc 0 ac 0
IINH 0 cgh dc 0 ac 0

* output copy: its gate at the held level and its drain on a summing node
XC vdd 0 outc gh boc cgc vbp vbpcl vbc output_copy
VOUTC outc 0 0.45
VINC cgc boc dc 0 ac 0
IINC 0 cgc dc 0 ac 0

.control
set num_threads=1
let worst = 360
let cells = vector(3)
let cells[0] = 11.4e-6
let cells[1] = 25e-6
let cells[2] = 38.6e-6
let outs = vector(3)
let j = 0
let k = 0
let level = 0

* the summing node's range in the sampling phase, from the diode levels at both ends less 50 mV of switch drop
alter ixs dc = -13.6e-6
op
let outs[0] = v(gs) - 0.05
alter ixs dc = 13.6e-6
op
let outs[2] = v(gs)
let outs[1] = (outs[0] + outs[2])/2

let k = 0
while k < 3

  * sampling
  let extra = cells[k] - 25e-6
  alter ixs dc = extra
  alter ixh dc = extra
  op
  let vgate = v(gs)
  alter vgh dc = vgate

  alter @vins[acmag] = 1
  alter @iins[acmag] = 0
  ac dec 20 1e4 1e10
  let tv = -v(bos)/v(cgs)
  set voltage_plot = $curplot
  alter @vins[acmag] = 0
  alter @iins[acmag] = 1
  ac dec 20 1e4 1e10
  let ib = -i(vins)
  let ti = -ib/(ib + 1)
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac fu when mag=0 fall=1
  meas ac pu find phase at=fu
  let pm = 180 + pu
  let icell = cells[k]
  echo "sample icell=$&icell pm=$&pm fu=$&fu"
  if pm < worst
    let worst = pm
  end
  alter @iins[acmag] = 0

  * holding
  alter @vinh[acmag] = 1
  alter @iinh[acmag] = 0
  ac dec 20 1e4 1e10
  let tvh = -v(boh)/v(cgh)
  set voltage_plot = $curplot
  alter @vinh[acmag] = 0
  alter @iinh[acmag] = 1
  ac dec 20 1e4 1e10
  let ibh = -i(vinh)
  let tih = -ibh/(ibh + 1)
  let looph = ({$voltage_plot}.tvh*tih - 1)/({$voltage_plot}.tvh + tih + 2)
  let magh = db(looph)
  let phaseh = 180/pi*cph(looph)
  meas ac fuh when magh=0 fall=1
  meas ac puh find phaseh at=fuh
  let pmh = 180 + puh
  let icell = cells[k]
  echo "hold icell=$&icell pm=$&pmh fu=$&fuh"
  if pmh < worst
    let worst = pmh
  end
  alter @iinh[acmag] = 0

  * output copy over the summing node's range
  let j = 0
  while j < 3
    let level = outs[j]
    alter voutc dc = level
    alter @vinc[acmag] = 1
    alter @iinc[acmag] = 0
    ac dec 20 1e4 1e10
    let tvc = -v(boc)/v(cgc)
    set voltage_plot = $curplot
    alter @vinc[acmag] = 0
    alter @iinc[acmag] = 1
    ac dec 20 1e4 1e10
    let ibc = -i(vinc)
    let tic = -ibc/(ibc + 1)
    let loopc = ({$voltage_plot}.tvc*tic - 1)/({$voltage_plot}.tvc + tic + 2)
    let magc = db(loopc)
    let phasec = 180/pi*cph(loopc)
    meas ac fuc when magc=0 fall=1
    meas ac puc find phasec at=fuc
    let pmc = 180 + puc
    let gainc = magc[0]
    let icell = cells[k]
    echo "copy icell=$&icell out=$&level pm=$&pmc fu=$&fuc dc_gain_db=$&gainc"
    if pmc < worst
      let worst = pmc
    end
    alter @iinc[acmag] = 0
    let j = j + 1
  end

  let k = k + 1
end
echo "phase_margin_deg = $&worst"
.endc
.end
