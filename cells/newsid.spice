* Newsid: second-order switched-current delta-sigma modulator with self-test
.include bias_bank.spice
.include clock_gen.spice
.include input_stage.spice
.include test_dac.spice
.include si_integrator.spice
.include feedback_dac.spice
.include comparator.spice
.include newsid_logic.spice

.subckt newsid VDD VSS IIN IREF CLK RST_N TEST LEVEL1 LEVEL0 BS
+ COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE
XCORE VDD VSS IIN IREF CLK RST_N BS PARK PARKB UP UPB DOWN DOWNB TEN TENB CLRQ newsid_core
XLOGIC VDD VSS CLK RST_N TEST LEVEL1 LEVEL0 BS PARK PARKB UP UPB DOWN DOWNB TEN TENB
+ CLRQ COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0 DONE newsid_logic
.ends newsid

* the analog modulator and its drivers, without the test logic
.subckt newsid_core VDD VSS IIN IREF CLK RST_N BS PARK PARKB UP UPB DOWN DOWNB TEN TENB CLRQ

* bias and clocks
XBIAS VDD VSS IREF VBN VBNC VBP VBPC bias_bank
XCLOCK VDD VSS CLK RST_N CLRQ PH1 PH1B PH1E PH1EB PH2 PH2B PH2E PH2EB LAT LATB CLEAR CLEARB clock_gen

* input and test DAC
XINPUT VDD VSS IIN INP SUM1 PARKB PARK PARK PARKB VBN VBNC VBP VBPC input_stage
XTEST VDD VSS INP UP UPB DOWN DOWNB TEN TENB VBN VBNC VBP VBPC test_dac

* loop
XINT1 VDD VSS SUM1 SUM2 PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB VBP VBPC si_integrator
XINT2 VDD VSS SUM2 CMPIN PH1 PH1B PH2 PH2B PH1E PH1EB PH2E PH2EB VBP VBPC si_integrator
XCMP VDD VSS CMPIN LAT LATB CLEAR Y YB VBN VBNC VBP VBPC comparator
XDAC VDD VSS SUM1 SUM2 Y YB VBN VBNC VBP VBPC feedback_dac
XBS BS Y VDD VSS sg13g2_buf_2 $ pin driver for the bitstream

* wire load estimates
* Phase lines run along both integrators, about 300 um each. Bias lines reach every block.
CWPH1 PH1 VSS 40f
CWPH1B PH1B VSS 40f
CWPH1E PH1E VSS 40f
CWPH1EB PH1EB VSS 40f
CWPH2 PH2 VSS 40f
CWPH2B PH2B VSS 40f
CWPH2E PH2E VSS 40f
CWPH2EB PH2EB VSS 40f
CWVBN VBN VSS 50f
CWVBNC VBNC VSS 50f
CWVBP VBP VSS 50f
CWVBPC VBPC VSS 50f
CWSUM1 SUM1 VSS 20f
CWSUM2 SUM2 VSS 20f
CWINP INP VSS 20f
CWY Y VSS 20f
CWLAT LAT VSS 20f $ LAT crosses from the clock generator to the comparator, as Y comes back
CWYB YB VSS 20f

.ends newsid_core
