* Feedback DAC: one switched-cascode unit on each summing node

.subckt feedback_dac VDD VSS SUM1 SUM2 Y YB VBN VBNC VBP VBPC

* SUM1 unit

* PMOS half
XMP1 px1 VBP VDD VDD sg13_lv_pmos w=20u l=6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ two unit source fingers, 5 uA
XMPO1 SUM1 gate_p_out1 px1 VDD sg13_lv_pmos w=3.5u l=0.35u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ unit cascode W/L at short L, so each edge puts little charge on the rail
XMPD1 VSS gate_p_dump1 px1 VDD sg13_lv_pmos w=3.5u l=0.35u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ dump twin of MPO1

* NMOS half
XMN1 nx1 VBN VSS VSS sg13_lv_nmos w=5u l=4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ two unit sink fingers, 5 uA
XMNO1 SUM1 gate_n_out1 nx1 VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half the unit cascode's gate area at about the same Vgs
XMND1 VDD gate_n_dump1 nx1 VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ dump twin of MNO1

* driver rails
* Each rail is a cascode line behind a resistor and a local capacitor, which take the gate charge of every edge.
XRP1 rail_p1 VBPC VSS rppd w=0.5u l=40u b=0 $ about 20 kohm, 20 ns with the capacitor
XMCP1 VDD rail_p1 VDD VDD sg13_lv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 1.1 pF in inversion
XRN1 rail_n1 VBNC VSS rppd w=0.5u l=40u b=0 $ as XRP1
XMCN1 VSS rail_n1 VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 1.1 pF in inversion

* steering drivers
* Each driver runs between a cascode rail and the off rail, so the source drains stay put when Y moves.
XDPO1 gate_p_out1 Y VDD rail_p1 sg13g2_inv_1
XDPD1 gate_p_dump1 YB VDD rail_p1 sg13g2_inv_1
XDNO1 gate_n_out1 Y rail_n1 VSS sg13g2_inv_1
XDND1 gate_n_dump1 YB rail_n1 VSS sg13g2_inv_1

* SUM2 unit

* PMOS half
XMP2 px2 VBP VDD VDD sg13_lv_pmos w=20u l=6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ two unit source fingers, 5 uA
XMPO2 SUM2 gate_p_out2 px2 VDD sg13_lv_pmos w=3.5u l=0.35u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ unit cascode W/L at short L, so each edge puts little charge on the rail
XMPD2 VSS gate_p_dump2 px2 VDD sg13_lv_pmos w=3.5u l=0.35u ng=1 as=1.19p ad=1.19p ps=7.68u pd=7.68u $ dump twin of MPO2

* NMOS half
XMN2 nx2 VBN VSS VSS sg13_lv_nmos w=5u l=4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ two unit sink fingers, 5 uA
XMNO2 SUM2 gate_n_out2 nx2 VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ half the unit cascode's gate area at about the same Vgs
XMND2 VDD gate_n_dump2 nx2 VSS sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ dump twin of MNO2

* driver rails
XRP2 rail_p2 VBPC VSS rppd w=0.5u l=40u b=0 $ about 20 kohm, 20 ns with the capacitor
XMCP2 VDD rail_p2 VDD VDD sg13_lv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 1.1 pF in inversion
XRN2 rail_n2 VBNC VSS rppd w=0.5u l=40u b=0 $ as XRP2
XMCN2 VSS rail_n2 VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 1.1 pF in inversion

* steering drivers
XDPO2 gate_p_out2 Y VDD rail_p2 sg13g2_inv_1
XDPD2 gate_p_dump2 YB VDD rail_p2 sg13g2_inv_1
XDNO2 gate_n_out2 Y rail_n2 VSS sg13g2_inv_1
XDND2 gate_n_dump2 YB rail_n2 VSS sg13g2_inv_1

.ends feedback_dac
