* non-inverting lossless switched-current integrator
.include memory_cell.spice

.subckt integrator_switch A B EN ENB VDD VSS
XN A EN B VSS sg13_lv_nmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u $ about 4 kohm with the PMOS at 0.3 to 0.65 V
XP A ENB B VDD sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.7u pd=8.7u $ twice the NMOS width for the mobility
XDN B ENB B VSS sg13_lv_nmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.7u pd=2.7u $ half-size dummy on the cell side
XDP B EN B VDD sg13_lv_pmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u $ half-size dummy on the cell side
.ends integrator_switch

.subckt output_copy VDD VSS OUT G BO CG VBP VBPC VBC

* copy device and cascode
XMCP OX G VSS VSS sg13_lv_nmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u $ one finger of the memory transistor, half its width
XMCC OUT CG OX VSS sg13_lv_nmos w=16u l=1u ng=2 as=2.7e-12 ad=3.4e-12 ps=21u pd=24u $ two of the cascode's fingers

* booster
* A copy of the cell's booster holds OX at cell B's X level, so the copy keeps its ratio while OUT moves.
XMBO BBO OX VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.0e-12 ad=0.76e-12 ps=6.7u pd=4.4u $ as the cell's booster device
XMBOC BO VBC BBO VSS sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u $ as the cell's booster cascode
XMBOL BOL VBP VDD VDD sg13_lv_pmos w=8u l=6u as=2.7e-12 ad=2.7e-12 ps=16.7u pd=16.7u $ 2 uA
XMBOLC BO VBPC BOL VDD sg13_lv_pmos w=4u l=1u as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u $ cascode at the unit density
XCBO VSS BO VSS VSS sg13_lv_nmos w=4u l=4u as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u $ 0.17 pF, as in the cell

.ends output_copy

.subckt si_integrator VDD VSS SUM OUT PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB VBP VBPC

* bias line filter
XRF VBP VBPF VSS rhigh w=0.5e-6 l=34e-6 $ 100 kohm against about 18 pF of source gates, corner near 90 kHz

* local cascode line
* Each integrator makes its own PMOS cascode line and leaves the bank's VBPC unused. On the shared
* line, the drain swings of one integrator's cascodes moved the other's sources, and the pulse
* response drifted off a geometric sequence (0.30 to 0.61% pole error over eight reads at tt).
XMLD VBPCL VBPCL VDD VDD sg13_lv_pmos w=5u l=7u as=1.7e-12 ad=1.7e-12 ps=10.7u pd=10.7u $ 6 uA, near the bank's level; 3 um starved the cascodes and 8 um the sources at ss_cold
XMLS VBPCL VM VSS VSS sg13_lv_nmos w=12u l=2u ng=6 as=2.5e-12 ad=2.5e-12 ps=20u pd=20u $ three booster-device copies, 6 uA
XCLD VDD VBPCL VDD VDD sg13_lv_pmos w=80u l=20u ng=4 as=20e-12 ad=20e-12 ps=100u pd=100u $ about 11 pF in inversion, takes the cascodes' edge charge

* booster cascode line
* VBC sits one booster Vgs plus one cascode Vgs above VSS, so each booster device has X's level
* across it. The capacitor keeps one booster's edges from reaching the other two through the line.
XMVS VS1 VBPF VDD VDD sg13_lv_pmos w=8u l=6u as=2.7e-12 ad=2.7e-12 ps=16.7u pd=16.7u $ 2 uA at the unit density
XMVC VBC VBPC VS1 VDD sg13_lv_pmos w=4u l=1u as=1.4e-12 ad=1.4e-12 ps=8.7u pd=8.7u $ on the bank line, since on the local line it would also feed the local line and could stay off
XMVCD VBC VBC VM VSS sg13_lv_nmos w=2u l=1u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u $ as the booster cascodes
XMVD VM VM VSS VSS sg13_lv_nmos w=4u l=2u ng=2 as=1.0e-12 ad=0.76e-12 ps=6.7u pd=4.4u $ as the booster devices
XCVC VSS VBC VSS VSS sg13_lv_nmos w=10u l=10u as=3.4e-12 ad=3.4e-12 ps=20.7u pd=20.7u $ about 1 pF

* cells A and B
XA VDD VSS NA GA CA CA PH1E PH1EB VBPF VBPCL VBC memory_cell
XB VDD VSS NB GB CB CB PH2E PH2EB VBPF VBPCL VBC memory_cell

* summing node switches
XSA SUM NA PH1 PH1B VDD VSS integrator_switch
XSB SUM NB PH1 PH1B VDD VSS integrator_switch
XSAB NA NB PH2 PH2B VDD VSS integrator_switch

* half-size copy of cell B
XCOPY VDD VSS OUT GB CO CO VBPF VBPCL VBC output_copy
XMCS OPS VBPF VDD VDD sg13_lv_pmos w=50u l=6u ng=5 as=10e-12 ad=10e-12 ps=56u pd=56u $ 12.5 uA, half the cell source
XMCK OUT VBPCL OPS VDD sg13_lv_pmos w=25u l=1u ng=3 as=5e-12 ad=5e-12 ps=30u pd=30u $ cascode at the unit density

* dump, holds SUM while cell A is not sampling
XSD SUM DUMP PH1B PH1 VDD VSS integrator_switch
XMD DUMP DUMP VSS VSS sg13_lv_nmos w=2u l=2u as=0.68e-12 ad=0.68e-12 ps=4.7u pd=4.7u $ half memory device at 12.5 uA, near the SUM level
XMDS DPS VBPF VDD VDD sg13_lv_pmos w=50u l=6u ng=5 as=10e-12 ad=10e-12 ps=56u pd=56u $ 12.5 uA
XMDK DUMP VBPCL DPS VDD sg13_lv_pmos w=25u l=1u ng=3 as=5e-12 ad=5e-12 ps=30u pd=30u $ cascode at the unit density

.ends si_integrator
