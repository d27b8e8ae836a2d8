.subckt rigmac_cmp X XR VCMP RSTX LATCH CMP VDD VSS
* RESET TO VCMP
* The dummies are driven one gate after the switches open, so they take back the switches' channel charge.
XMRX X RSTX VCMP VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ 190-350 Ohm, X from a bound in one reset
XMRR XR RSTX VCMP VSS sg13_lv_nmos w=6u l=0.13u ng=3 $ copy of XMRX
XMRIN RSTXB RSTX VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ dummy driver
XMRIP RSTXB RSTX VDD VDD sg13_lv_pmos w=1u l=0.13u $ dummy driver
XMDX X RSTXB X VSS sg13_lv_nmos w=2u l=0.13u $ third of XMRX, takes back injection
XMDR XR RSTXB XR VSS sg13_lv_nmos w=2u l=0.13u $ copy of XMDX
XCXR XR VSS cap_cmim w=11.5u l=11.5u $ 200 fF, mirror and DAC load on X
XCVC VCMP VSS cap_cmim w=36u l=36u $ 2 pF, holds VCMP under reset current

* BOUNDS
XMBLX VDD LB X VSS sg13_lv_nmos w=48u l=0.13u ng=12 $ 250 uA near 0 V, 0.3 uA leak at 0.25 V
XMBLR VDD LB XR VSS sg13_lv_nmos w=48u l=0.13u ng=12 $ copy of XMBLX
XMBHX VSS VSS X VDD sg13_lv_pmos w=24u l=0.13u ng=6 $ 250 uA below 0.72 V, nA leak at 0.25 V
XMBHR VSS VSS XR VDD sg13_lv_pmos w=24u l=0.13u ng=6 $ copy of XMBHX
XMB1 LB VSS VDD VDD sg13_lv_pmos w=0.15u l=6u $ 1 uA, no start-up loop
XMB2 LB LB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ replica diode, tracks XMBLX threshold
XCLB LB VSS cap_cmim w=18u l=18u $ 0.5 pF against X's swing

* EVALUATE LATCH
* EVAL rises with LATCH and falls with RSTX: a decision finishing after LATCH falls is still kept.
XMEN1 EVALB LATCH VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NOR
XMEN2 EVALB EVAL VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NOR
XMEP1 NE1 EVAL VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ NOR, series pair
XMEP2 EVALB LATCH NE1 VDD sg13_lv_pmos w=1.2u l=0.13u $ NOR, series pair
XMFN1 EVAL RSTX VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NOR
XMFN2 EVAL EVALB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NOR
XMFP1 NE2 RSTX VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ NOR, series pair
XMFP2 EVAL EVALB NE2 VDD sg13_lv_pmos w=1.2u l=0.13u $ NOR, series pair

* TAIL ENABLE
* TG is low from EVAL until one output rises, so the first stage stops once decided.
XMGN1 TG EVAL NG VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND
XMGN2 NG UND VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND
XMGP1 TG EVAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND
XMGP2 TG UND VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND
XMUN1 UND O1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ undecided NOR
XMUN2 UND O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ undecided NOR
XMUP1 NU O1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ undecided NOR
XMUP2 UND O2 NU VDD sg13_lv_pmos w=0.6u l=0.13u $ undecided NOR

* SAMPLING SWITCHES
* The gates G1 and G2 follow X and XR until EVALB falls; the first stage then starts on held copies, so its
* kickback stays off X and XR, whose capacitances need not match.
XMSX G1 EVALB X VSS sg13_lv_nmos w=1u l=0.13u $ 1.2-2.4 kOhm, G1 tracks X
XMSR G2 EVALB XR VSS sg13_lv_nmos w=1u l=0.13u $ copy of XMSX
XCG1 G1 VSS cap_cmim w=7.2u l=7.2u $ 80 fF, twice XM1's share when it turns on
XCG2 G2 VSS cap_cmim w=7.2u l=7.2u $ copy of XCG1

* FIRST STAGE
XMT T TG VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ short, limits input overdrive
XM1 D1 G1 T VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ 8 um2 for 1.1 mV pair sigma
XM2 D2 G2 T VDD sg13_lv_pmos w=16u l=0.5u ng=4 $ copy of XM1
XMR1 D1 EVALB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ D1 reset
XMR2 D2 EVALB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ D2 reset

* SECOND STAGE
XMD1 N1 D1 VSS VSS sg13_lv_nmos w=4u l=0.4u $ 1.6 um2, 4.4 mV pair sigma behind a gain of 3
XMD2 N2 D2 VSS VSS sg13_lv_nmos w=4u l=0.4u $ copy of XMD1
XMN1 Q1 Q2 N1 VSS sg13_lv_nmos w=1u l=0.26u $ latch, long for matching
XMN2 Q2 Q1 N2 VSS sg13_lv_nmos w=1u l=0.26u $ copy of XMN1
XMP1 Q1 Q2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ latch, restores winner
XMP2 Q2 Q1 VDD VDD sg13_lv_pmos w=0.8u l=0.13u $ copy of XMP1
XMPQ1 Q1 EVAL VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ precharge high
XMPQ2 Q2 EVAL VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ copy of XMPQ1

* OUTPUT BUFFERS
* Q1 and Q2 both rest high, so these inverters load them alike whatever CMP holds.
XMO1N O1 Q2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ O1 high when X > XR
XMO1P O1 Q2 VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives the NOR pair
XMO2N O2 Q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ O2 high when X < XR
XMO2P O2 Q1 VDD VDD sg13_lv_pmos w=1u l=0.13u $ drives the NOR pair

* NOR SR LATCH
* O1 and O2 rest low, so CMP holds through every precharge.
XMNA1 CMP O2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ reset by O2
XMNA2 CMP CMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ hold
XMPA1 NA O2 VDD VDD sg13_lv_pmos w=2u l=0.13u $ series pair drives buf_1
XMPA2 CMP CMPB NA VDD sg13_lv_pmos w=2u l=0.13u $ series pair drives buf_1
XMNB1 CMPB O1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ set by O1
XMNB2 CMPB CMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ hold
XMPB1 NB O1 VDD VDD sg13_lv_pmos w=2u l=0.13u $ matches CMP side
XMPB2 CMPB CMP NB VDD sg13_lv_pmos w=2u l=0.13u $ matches CMP side
.ends
