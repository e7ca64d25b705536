* second-generation memory cell with a gain-boosted cascode

.subckt memory_cell VDD VSS ND G BO CG SW SWB VBP VBPC VBC

* bias source, 25 uA
XMP1 PS VBP VDD VDD sg13_lv_pmos w=100u l=6u ng=10 as=20e-12 ad=20e-12 ps=108u pd=108u $ unit density, L=6u for low gds on the node
XMP2 ND VBPC PS VDD sg13_lv_pmos w=50u l=1u ng=5 as=10e-12 ad=10e-12 ps=56u pd=56u $ cascode at the unit density, keeps 0.2 V under PS

* memory transistor and cascode
XM1 X G VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.0e-12 ad=0.76e-12 ps=6.7u pd=4.4u $ gm/ID near 6 at 25 uA, puts SUM high enough for the cascode at 11.4 uA
XMC ND CG X VSS sg13_lv_nmos w=32u l=1u ng=4 as=5.1e-12 ad=6.1e-12 ps=42u pd=48u $ near weak inversion, so it keeps saturation 0.1 V above X

* booster
* X is held at the Vgs of MB, a copy of the memory device at 0.5 uA/um. That level follows the
* memory device's own Vgs at the bottom of its range, less the cascode's room, which is where the
* drain must sit when a cell holds 38.6 uA with its neighbour sampling 11.4 uA on ND.
XMB BB X VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.0e-12 ad=0.76e-12 ps=6.7u pd=4.4u $ the memory device itself, at 0.5 uA/um
XMBC BO VBC BB VSS sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u $ cascode for about 60 dB of booster gain
XMBL BL VBP VDD VDD sg13_lv_pmos w=8u l=6u as=2.7e-12 ad=2.7e-12 ps=16.7u pd=16.7u $ 2 uA at the unit density
XMBLC BO VBPC BL VDD sg13_lv_pmos w=4u l=1u as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u $ cascode at the unit density
XCB VSS BO VSS VSS sg13_lv_nmos w=4u l=4u as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u $ 0.17 pF, crossover below the pole at X

* gate switch with dummies
XSN ND SW G VSS sg13_lv_nmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u $ on-resistance below 20 kohm with the PMOS
XSP ND SWB G VDD sg13_lv_pmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u $ covers the upper end of the gate range
XDN G SWB G VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.7u pd=1.7u $ half-size dummy takes back the NMOS charge
XDP G SW G VDD sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u $ half-size dummy for the PMOS

* gate capacitance
* PMOS capacitors with the well on VSS run in depletion, where gate leakage is about
* 25 times lower for each pF than in an inverted NMOS, so held gates droop far less when hot
XC1 VSS G VSS VSS sg13_lv_pmos w=50u l=10u ng=5 as=10e-12 ad=8e-12 ps=64u pd=52u $ five 10/10 um fingers, 1.6 pF at 0.45 V, 1.7 pF on G with M1

.ends memory_cell
