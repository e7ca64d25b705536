sink_stability: booster loops of the regulated NMOS sinks on the summing nodes, broken for AC at the cascode gate

.include ../cells/bias_bank.spice
.include ../cells/input_stage.spice
.include ../cells/feedback_dac.spice

VDD vdd 0 {vdd}

* bias, with the bench source impedance on IREF
IREF 0 iref DC 10u
RREF iref 0 100meg
CREF iref 0 1p
XBANK vdd 0 iref vbn vbnc vbp vbpc bias_bank

* summing node level, and the input node near its level at IIN = 0
VSUM sum 0 0.45
VINP inp 0 0.52

* input-stage sink, referenced to a copy of a standing unit on INP
* The copies here must follow the cells.
XMNST nst vbn 0 0 sg13_lv_nmos w=9.5u l=10u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u $ copy of MNST1
XMNSTC inp vbnc nst 0 sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ copy of MNST1C
XIS vdd 0 sum nst ibo icg vbn vbp input_sink
VIV icg ibo dc 0 ac 0
III 0 icg dc 0 ac 0

* DAC sink steered to SUM, referenced to a copy of the DAC's unit reference
XMNR nref vbn 0 0 sg13_lv_nmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ copy of the DAC's MNR
XMNRC nload vbnc nref 0 sg13_lv_nmos w=1.25u l=1u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ copy of MNRC
XMPRL nload nload vdd vdd sg13_lv_pmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ copy of MPRL
XDS vdd 0 dz nref dbo dcg vbn vbp dac_sink
XMDO sum vdd dz 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of MNO1, on
XMDD vdd 0 dz 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of MND1, off
VDV dcg dbo dc 0 ac 0
IDI 0 dcg dc 0 ac 0

* DAC sink steered to the dump
XKS vdd 0 kz nref kbo kcg vbn vbp dac_sink
XMKO sum 0 kz 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ copy of MNO1, off
XMKD vdd vdd kz 0 sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ copy of MND1, on
VKV kcg kbo dc 0 ac 0
IKI 0 kcg dc 0 ac 0

.control
set num_threads=1
let worst = 360
let levels = vector(3)
let levels[0] = 0.30
let levels[1] = 0.45
let levels[2] = 0.65
let k = 0
while k < 3
  let level = levels[k]
  alter vsum dc = level

  * input-stage sink
  alter @viv[acmag] = 1
  ac dec 20 1e3 1e10
  let tv = -v(ibo)/v(icg)
  set voltage_plot = $curplot
  alter @viv[acmag] = 0
  alter @iii[acmag] = 1
  ac dec 20 1e3 1e10
  let ib = -i(viv)
  let ti = -ib/(ib + 1)
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac fu when mag=0 fall=1
  meas ac pu find phase at=fu
  let pm = 180 + pu
  let dc_gain = mag[0]
  echo "input sink at $&level V: pm=$&pm fu=$&fu dc_gain_db=$&dc_gain"
  if pm < worst
    let worst = pm
  end
  alter @iii[acmag] = 0

  * DAC sink on SUM
  alter @vdv[acmag] = 1
  ac dec 20 1e3 1e10
  let tv = -v(dbo)/v(dcg)
  set voltage_plot = $curplot
  alter @vdv[acmag] = 0
  alter @idi[acmag] = 1
  ac dec 20 1e3 1e10
  let ib = -i(vdv)
  let ti = -ib/(ib + 1)
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let mag = db(loop)
  let phase = 180/pi*cph(loop)
  meas ac fu when mag=0 fall=1
  meas ac pu find phase at=fu
  let pm = 180 + pu
  let dc_gain = mag[0]
  echo "dac sink at $&level V: pm=$&pm fu=$&fu dc_gain_db=$&dc_gain"
  if pm < worst
    let worst = pm
  end
  alter @idi[acmag] = 0

  let k = k + 1
end

* DAC sink on the dump
alter @vkv[acmag] = 1
ac dec 20 1e3 1e10
let tv = -v(kbo)/v(kcg)
set voltage_plot = $curplot
alter @vkv[acmag] = 0
alter @iki[acmag] = 1
ac dec 20 1e3 1e10
let ib = -i(vkv)
let ti = -ib/(ib + 1)
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac fu when mag=0 fall=1
meas ac pu find phase at=fu
let pm = 180 + pu
let dc_gain = mag[0]
echo "dac sink on the dump: pm=$&pm fu=$&fu dc_gain_db=$&dc_gain"
if pm < worst
  let worst = pm
end

echo "sink_phase_margin_deg = $&worst"
.endc
.end
