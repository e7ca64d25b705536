* Input stage: IIN steered to a cascoded 2:1 PMOS mirror into SUM, or parked on a replica

* Regulated 6 uA sink for SUM
* The booster holds the sink's drain at REF, the drain of a plain-cascoded standing unit, so the 12:6 ratio holds.
* BO and CG are joined by the parent, and are separate only so that a bench can break the loop.

.subckt input_sink VDD VSS OUT REF BO CG VBN VBP

* sink and cascode
XMS x VBN VSS VSS sg13_lv_nmos w=9.5u l=10u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u $ same as the standing units, so the ratio is set by matching alone
XMC OUT CG x VSS sg13_lv_nmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u $ wide and near weak inversion, as it has only 0.09 V at 0.30 V out when hot

* booster
XMBT tail VBP VDD VDD sg13_lv_pmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2 uA at the unit source density
XMBX BO x tail VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PMOS inputs work with both gates near 0.2 V
XMBR mirror REF tail VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as MBX
XMBLX BO mirror VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for the booster's gain
XMBLR mirror mirror VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MBLX
XMCB VSS BO VSS VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ about 0.3 pF, for a phase margin near 78 degrees

.ends input_sink

.subckt input_stage VDD VSS IIN INP SUM CONN CONNB PARK PARKB VBN VBNC VBP VBPC

* input steering
XMCONN IIN CONN INP VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ with the PMOS, under 20 kohm over the node's range at both extreme corners
XMCONP IIN CONNB INP VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS width for similar drive
XMCONDNL IIN CONNB IIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half-size dummy
XMCONDPL IIN CONN IIN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half-size dummy
XMCONDNR INP CONNB INP VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half-size dummy
XMCONDPR INP CONN INP VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half-size dummy

* input diode, two units
XMPIN1 pin1 INP VDD VDD sg13_lv_pmos w=11u l=8u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ gm/ID 5.8 at 6 uA (tt), 88 um2 for matching and flicker
XMPIN1C INP VBPC pin1 VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ wide and short, so the unit below keeps 0.3 V or more
XMPIN2 pin2 INP VDD VDD sg13_lv_pmos w=11u l=8u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ as MPIN1
XMPIN2C INP VBPC pin2 VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as MPIN1C

* mirror output, one unit
XMPOUT pout INP VDD VDD sg13_lv_pmos w=11u l=8u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ as MPIN1
XMPOUTC SUM VBPC pout VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ as MPIN1C

* standing 12 uA on INP, two units
XMNST1 nst1 VBN VSS VSS sg13_lv_nmos w=9.5u l=10u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u $ L = 10 um for matching and flicker, with W set for 6 uA from VBN at tt
XMNST1C INP VBNC nst1 VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ L = 2 um for output conductance on INP
XMNST2 nst2 VBN VSS VSS sg13_lv_nmos w=9.5u l=10u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u $ as MNST1
XMNST2C INP VBNC nst2 VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as MNST1C

* standing 6 uA off SUM, one unit, its drain held at MNST1's
XSUB VDD VSS SUM nst1 sub_boost sub_boost VBN VBP input_sink

* parking
XMPRKN IIN PARK parked VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ with the PMOS, under 20 kohm over the node's range at both extreme corners
XMPRKP IIN PARKB parked VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ twice the NMOS width for similar drive
XMPRKDNL IIN PARKB IIN VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half-size dummy
XMPRKDPL IIN PARK IIN VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half-size dummy
XMPRKDNR parked PARKB parked VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half-size dummy
XMPRKDPR parked PARK parked VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ half-size dummy
XMPRP1 prp1 parked VDD VDD sg13_lv_pmos w=11u l=8u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ replica of MPIN1
XMPRP1C parked VBPC prp1 VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ replica of MPIN1C
XMPRP2 prp2 parked VDD VDD sg13_lv_pmos w=11u l=8u ng=1 as=3.74p ad=3.74p ps=22.68u pd=22.68u $ replica of MPIN2
XMPRP2C parked VBPC prp2 VDD sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ replica of MPIN2C
XMNRP1 nrp1 VBN VSS VSS sg13_lv_nmos w=9.5u l=10u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u $ replica of MNST1
XMNRP1C parked parked_on nrp1 VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ replica of MNST1C, switched
XMNRP2 nrp2 VBN VSS VSS sg13_lv_nmos w=9.5u l=10u ng=1 as=3.23p ad=3.23p ps=19.68u pd=19.68u $ replica of MNST2
XMNRP2C parked parked_on nrp2 VSS sg13_lv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ replica of MNST2C, switched
* The replica's standing current runs only while parked, because its cascode gates go to VBNC with PARK high and to VSS otherwise.
XPARKON parked_on PARKB VBNC VSS sg13g2_inv_1

.ends input_stage
