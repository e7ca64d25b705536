* non-overlapping clock generator with clear

.subckt clock_gen VDD VSS CLK RST_N CLRQ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB LAT LATB CLEAR CLEARB

* clock taps
* c is the buffered clock, d1 follows it by about 2 ns and d3 by 7 ns. The gap between the
* phases is d3 - d1, and the early phases fall d1 ahead of the others.
XI0N cn CLK VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u $ clock input, one kit-buffer load
XI0P cn CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XI1N c cn VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u $ drives the taps and the flip-flop
XI1P c cn VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XD1N d1n c VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u $ 1 ns into 18 fF
XD1P d1n c VDD VDD sg13_lv_pmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XD1C VSS d1n VSS VSS sg13_lv_nmos w=1.2u l=1.2u as=0.408e-12 ad=0.408e-12 ps=3.08u pd=3.08u $ MOS load of the stage
XD2N d1 d1n VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u $ 1 ns into 18 fF
XD2P d1 d1n VDD VDD sg13_lv_pmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XD2C VSS d1 VSS VSS sg13_lv_nmos w=1.2u l=1.2u as=0.408e-12 ad=0.408e-12 ps=3.08u pd=3.08u $ MOS load of the stage
XD3N d3n d1 VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u $ 3 ns into 75 fF
XD3P d3n d1 VDD VDD sg13_lv_pmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XD3C VSS d3n VSS VSS sg13_lv_nmos w=2u l=4u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u $ MOS load of the stage
XD4N d3 d3n VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u $ 3 ns into 75 fF
XD4P d3 d3n VDD VDD sg13_lv_pmos w=1u l=1u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XD4C VSS d3 VSS VSS sg13_lv_nmos w=2.9u l=4u as=0.986e-12 ad=0.986e-12 ps=6.48u pd=6.48u $ MOS load of the stage, with the gate area of the delay stage that LAT no longer needs

* clear register
* keep = RST_N and not CLRQ, taken on the rising clock edge, so CLEAR moves only in the gap
* before PH1. The master is open while the clock is low, the slave while it is high.
XR0N rstb RST_N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u $ minimum logic
XR0P rstb RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XK0N keep rstb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u $ minimum logic
XK1N keep CLRQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XK0P kx rstb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XK1P keep CLRQ kx VDD sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XM1N keep cn m VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u $ master input gate
XM1P keep c m VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XM2N mb m VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u $ master
XM2P mb m VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XM3N mf mb VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u $ weak keeper
XM3P mf mb VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
XM4N mf c m VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u $ keeper gate
XM4P mf cn m VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
XS1N mb c s VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u $ slave input gate
XS1P mb cn s VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u
XS2N q s VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u $ slave, q = keep
XS2P q s VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u
XS3N sf q VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u $ weak keeper
XS3P sf q VDD VDD sg13_lv_pmos w=0.3u l=0.5u as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
XS4N sf cn s VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u $ keeper gate
XS4P sf c s VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102e-12 ad=0.102e-12 ps=1.28u pd=1.28u
XC0N CLEAR q VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u $ drives the phase gates and the pin
XC0P CLEAR q VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XC1N CLEARB CLEAR VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u $ complement
XC1P CLEARB CLEAR VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u

* PH1 = d1 and d3 and not CLEAR
XA1 PH1B d1 a1 VSS sg13_lv_nmos w=3u l=0.13u as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u $ three in series, 1 ns into 0.4 pF
XA2 a1 d3 a2 VSS sg13_lv_nmos w=3u l=0.13u as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
XA3 a2 CLEARB VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
XA4 PH1B d1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u $ parallel pull-ups
XA5 PH1B d3 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XA6 PH1B CLEARB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XA7N PH1 PH1B VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u $ line driver, 0.4 pF
XA7P PH1 PH1B VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* PH1E = (c and d3) or CLEAR
XB1 PH1EB c b1 VSS sg13_lv_nmos w=3u l=0.13u as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u $ and-or-invert, 1 ns into 0.4 pF
XB2 b1 d3 VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
XB3 PH1EB CLEAR VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
XB4 b2 c VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XB5 b2 d3 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XB6 PH1EB CLEAR b2 VDD sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XB7N PH1E PH1EB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u $ line driver, 0.4 pF
XB7P PH1E PH1EB VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* PH2 = not d1 and not d3 and not CLEAR
XE1 PH2 d1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u $ three-input NOR, 1 ns into 0.4 pF
XE2 PH2 d3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
XE3 PH2 CLEAR VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51e-12 ad=0.51e-12 ps=3.68u pd=3.68u
XE4 e1 d1 VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04e-12 ad=2.04e-12 ps=12.7u pd=12.7u $ three in series
XE5 e2 d3 e1 VDD sg13_lv_pmos w=6u l=0.13u as=2.04e-12 ad=2.04e-12 ps=12.7u pd=12.7u
XE6 PH2 CLEAR e2 VDD sg13_lv_pmos w=6u l=0.13u as=2.04e-12 ad=2.04e-12 ps=12.7u pd=12.7u
XE7N PH2B PH2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u $ line driver, 0.4 pF
XE7P PH2B PH2 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* PH2E = not (c or d3) or CLEAR, an or-and-invert with CLEARB
XF1 PH2E CLEARB f1 VSS sg13_lv_nmos w=3u l=0.13u as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u $ or-and-invert, 1 ns into 0.4 pF
XF2 f1 c VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
XF3 f1 d3 VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02e-12 ad=1.02e-12 ps=6.68u pd=6.68u
XF4 PH2E CLEARB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u
XF5 f2 c VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XF6 PH2E d3 f2 VDD sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u
XF7N PH2EB PH2E VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68e-12 ad=0.68e-12 ps=4.68u pd=4.68u $ line driver, 0.4 pF
XF7P PH2EB PH2E VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36e-12 ad=1.36e-12 ps=8.68u pd=8.68u

* LAT = d3: rises in the gap after PH2 falls and falls with d3 in the gap after PH1, as PH2
* rises, so the comparator decides once and then rests in reset through PH2. Both edges follow
* a clock edge by about 5 ns, where the simulator's steps are still short. An earlier LAT fell
* 20 ns into PH1 from a 27 ns delay tap, whose slow ramp let the steps grow to 1 to 3 ns before
* the edge, and Newton failed on that edge in 3 of 10 runs of 30 us at trtol 7.
XG1 LAT d3n VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u $ inverter, drives the comparator
XG2 LAT d3n VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u $ the rise of the former two-input NOR with its two 2 um PMOS in series
XG5N LATB LAT VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17e-12 ad=0.17e-12 ps=1.68u pd=1.68u $ complement for the comparator
XG5P LATB LAT VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34e-12 ad=0.34e-12 ps=2.68u pd=2.68u

.ends clock_gen
