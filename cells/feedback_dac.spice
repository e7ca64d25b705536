* Feedback DAC: one switched 5 uA unit of each type on each summing node

* Regulated 5 uA sink
* The booster holds the sink's drain at REF, the drain of a plain-cascoded unit. The kit's NMOS gains several
* percent of current between 0.17 and 0.3 V of drain, so any other drain voltage would set the sink apart from
* the bank's units and from the PMOS half.
* BO and CG are joined by the parent, and are separate only so that a bench can break the loop.

.subckt dac_sink VDD VSS OUT REF BO CG VBN VBP

* sink and cascode
XMS x VBN VSS VSS sg13_lv_nmos w=5u l=4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ two unit sink fingers, 5 uA
XMC OUT CG x VSS sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ near weak inversion for room at 0.30 V out, and no wider because its drain overlap kicks BO at each steering edge

* booster
XMBT tail VBP VDD VDD sg13_lv_pmos w=8u l=6u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2 uA at the unit source density
XMBX BO x tail VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ PMOS inputs work with both gates near 0.2 V
XMBR mirror REF tail VDD sg13_lv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ as MBX
XMBLX BO mirror VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long for the booster's gain
XMBLR mirror mirror VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as MBLX
XMCB VSS BO VSS VSS sg13_lv_nmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ about 0.3 pF, for a phase margin near 77 degrees

.ends dac_sink

.subckt feedback_dac VDD VSS SUM1 SUM2 Y YB VBN VBNC VBP VBPC

* drain reference for both NMOS halves
XMNR nref VBN VSS VSS sg13_lv_nmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ one unit sink finger
XMNRC nload VBNC nref VSS sg13_lv_nmos w=1.25u l=1u ng=1 as=0.425p ad=0.425p ps=3.18u pd=3.18u $ one unit cascode finger, so nref sits at the bank's drain voltage
XMPRL nload nload VDD VDD sg13_lv_pmos w=10u l=6u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ unit source finger as a diode puts the cascode's drain near VBP, as in the bank, because with it on VDD nref sat 13 mV high

* SUM1 unit

* PMOS half
XMP1 px1 VBP VDD VDD sg13_lv_pmos w=20u l=6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ two unit source fingers, 5 uA
XMPO1 SUM1 gate_p_out1 px1 VDD sg13_lv_pmos w=3.5u l=0.35u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ unit cascode W/L at short L, so each edge puts little charge on the rail
XMPD1 VSS gate_p_dump1 px1 VDD sg13_lv_pmos w=3.5u l=0.35u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ dump twin of MPO1

* PMOS driver rail
* The rail is a cascode line behind a resistor and a local capacitor, which take the gate charge of every edge.
XRP1 rail_p1 VBPC VSS rppd w=0.5u l=40u b=0 $ about 20 kohm, 20 ns with the capacitor
XMCP1 VDD rail_p1 VDD VDD sg13_lv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 1.1 pF in inversion

* NMOS half
* The switches sit above the regulated cascode, so the regulated node stays put when Y changes.
XSN1 VDD VSS nz1 nref nbo1 nbo1 VBN VBP dac_sink
XMNO1 SUM1 gate_n_out1 nz1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ driven to VDD, so it drops only some mV at 0.30 V
XMND1 VDD gate_n_dump1 nz1 VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so nz1 sits at 0.46 to 0.64 V while dumped, not near 0.77 V, which cuts the falling-edge glitch by about a third

* steering drivers
XDPO1 gate_p_out1 Y VDD rail_p1 sg13g2_inv_1
XDPD1 gate_p_dump1 YB VDD rail_p1 sg13g2_inv_1
XDNO1 gate_n_out1 Y VDD VSS sg13g2_inv_1
XDND1 gate_n_dump1 YB VDD VSS sg13g2_inv_1

* SUM2 unit

* PMOS half
XMP2 px2 VBP VDD VDD sg13_lv_pmos w=20u l=6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ two unit source fingers, 5 uA
XMPO2 SUM2 gate_p_out2 px2 VDD sg13_lv_pmos w=3.5u l=0.35u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ unit cascode W/L at short L, so each edge puts little charge on the rail
XMPD2 VSS gate_p_dump2 px2 VDD sg13_lv_pmos w=3.5u l=0.35u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ dump twin of MPO2

* PMOS driver rail
XRP2 rail_p2 VBPC VSS rppd w=0.5u l=40u b=0 $ about 20 kohm, 20 ns with the capacitor
XMCP2 VDD rail_p2 VDD VDD sg13_lv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 1.1 pF in inversion

* NMOS half
XSN2 VDD VSS nz2 nref nbo2 nbo2 VBN VBP dac_sink
XMNO2 SUM2 gate_n_out2 nz2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as MNO1
XMND2 VDD gate_n_dump2 nz2 VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak, so nz2 sits at 0.46 to 0.64 V while dumped, not near 0.77 V, which cuts the falling-edge glitch by about a third

* steering drivers
XDPO2 gate_p_out2 Y VDD rail_p2 sg13g2_inv_1
XDPD2 gate_p_dump2 YB VDD rail_p2 sg13g2_inv_1
XDNO2 gate_n_out2 Y VDD VSS sg13g2_inv_1
XDND2 gate_n_dump2 YB VDD VSS sg13g2_inv_1

.ends feedback_dac
