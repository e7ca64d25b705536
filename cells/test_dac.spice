* Test DAC: a feedback-DAC unit on the input node, live only while TEN is high

.subckt test_dac VDD VSS NODE UP UPB DOWN DOWNB TEN TENB VBN VBNC VBP VBPC

* PMOS half
XMP px gate_p_source VDD VDD sg13_lv_pmos w=20u l=6u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ two unit source fingers, 5 uA
XMPO NODE gate_p_out px VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ unit cascode fingers, since it rarely switches and the longer L leaks less onto the input node while off
XMPD VSS gate_p_dump px VDD sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ dump twin of MPO

* NMOS half
XMN nx gate_n_source VSS VSS sg13_lv_nmos w=5u l=4u ng=2 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ two unit sink fingers, 5 uA
XMNO NODE gate_n_out nx VSS sg13_lv_nmos w=2.5u l=1u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ unit cascode fingers, as MPO
XMND VDD gate_n_dump nx VSS sg13_lv_nmos w=2.5u l=1u ng=2 as=0.85p ad=0.475p ps=6.36u pd=3.26u $ dump twin of MNO

* source gates
* With TEN low the sources' own gates go to their rails as well. A source left biased pulls its drain
* to the rail, and the off steering device then leaks tens of nA from NODE at ff_hot.
XMSPN VBP TEN gate_p_source VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate switch, carries no DC current
XMSPP VBP TENB gate_p_source VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate switch
XMSPOFF gate_p_source TEN VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the source off
XMSNN VBN TEN gate_n_source VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate switch
XMSNP VBN TENB gate_n_source VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate switch
XMSNOFF gate_n_source TENB VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the sink off

* driver rails
* Each rail is a cascode line behind a resistor and a local capacitor, which take the gate charge of every edge.
XRP rail_p VBPC VSS rppd w=0.5u l=40u b=0 $ about 20 kohm, 20 ns with the capacitor
XMCP VDD rail_p VDD VDD sg13_lv_pmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 1.1 pF in inversion
XRN rail_n VBNC VSS rppd w=0.5u l=40u b=0 $ as XRP
XMCN VSS rail_n VSS VSS sg13_lv_nmos w=10u l=10u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ about 1.1 pF in inversion

* steering gates
XGPO gate_p_out TEN UP VDD rail_p sg13g2_nand2_1
XGPD gate_p_dump TEN UPB VDD rail_p sg13g2_nand2_1
XGNO gate_n_out TENB DOWNB rail_n VSS sg13g2_nor2_1
XGND gate_n_dump TENB DOWN rail_n VSS sg13g2_nor2_1

.ends test_dac
