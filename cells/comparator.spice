* Regenerative-latch current comparator

.subckt comparator VDD VSS IN LAT LATB CLEAR Y YB VBN VBNC VBP VBPC

* Input diode
* IN sits on a diode fed with 11.6 uA, so it stays low-impedance and between 0.35 and 0.8 V for
* net input currents of -8 to +8 uA at tt, ss_cold and ff_hot. LATB, VBN and VBNC are unused.
XPS PS VBP VDD VDD sg13_lv_pmos w=45u l=6u ng=9 as=15.3p ad=15.3p ps=96.12u pd=96.12u $ 11.6 uA, nine 5 um fingers at the unit density
XPC IN VBPC PS VDD sg13_lv_pmos w=22.5u l=1u ng=9 as=7.65p ad=7.65p ps=51.12u pd=51.12u $ cascode at the unit density
XND IN IN VSS VSS sg13_lv_nmos w=3.06u l=8u ng=9 as=1.04p ad=1.04p ps=12.24u pd=12.24u $ long and narrow, so 3.6 to 19.6 uA span 0.38 to 0.77 V over corners

* Reference
XRPS RS VBP VDD VDD sg13_lv_pmos w=5u l=6u as=1.7p ad=1.7p ps=10.68u pd=10.68u $ one finger of XPS
XRPC REF VBPC RS VDD sg13_lv_pmos w=2.5u l=1u as=0.85p ad=0.85p ps=5.68u pd=5.68u $ one finger of XPC
XRND REF REF VSS VSS sg13_lv_nmos w=0.34u l=8u as=0.1156p ad=0.1156p ps=1.36u pd=1.36u $ one finger of XND, so REF is IN at zero input
XRC VSS REF VSS VSS sg13_lv_nmos w=10u l=10u as=3.4p ad=3.4p ps=20.68u pd=20.68u $ MOS capacitor, holds REF against latch kickback

* Latch
XNT TAIL LAT VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ tail switch
XN1 D1 IN TAIL VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small, to keep kickback onto IN low
XN2 D2 REF TAIL VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches XN1
XN3 O1 O2 D1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
XN4 O2 O1 D2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
XP3 O1 O2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
XP4 O2 O1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
XR1 O1 LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
XR2 O2 LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
XR3 D1 LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset
XR4 D2 LAT VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ reset

* latch wire loads
* A drawn latch carries at least this much wiring. With it the latch regenerates over several
* simulator steps, where without it a 0.3 ns step held the whole decision.
CWO1 O1 VSS 5f
CWO2 O2 VSS 5f
CWD1 D1 VSS 3f
CWD2 D2 VSS 3f
CWT TAIL VSS 3f
CWS1 S1 VSS 2f
CWS2 S2 VSS 2f

* Output buffers
* The hold latch loads O1 and O2 unequally, depending on its state, and that alone gave a
* decision memory of more than 0.2 uA. Inverters isolate it. Their threshold (0.44 to 0.52 V)
* sits below the 0.64 V that the losing side dips to during regeneration.
XB1N S2 O2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong pull-down
XB1P S2 O2 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, lowers the threshold
XB2N S1 O1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong pull-down
XB2P S1 O1 VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, lowers the threshold

* Hold latch
XH1 Y S1 YB CLEAR VDD VSS sg13g2_nor3_1 $ smallest cell, Y is cleared when IN is above REF and held low during CLEAR
XH2 YB S2 Y VDD VSS sg13g2_nor2_1 $ smallest cell, YB is cleared when IN is below REF

.ends comparator
