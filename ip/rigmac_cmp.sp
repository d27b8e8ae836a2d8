.subckt rigmac_cmp X XR VCMP RSTX LATCH CMP VDD VSS
* RESET AND MATCHING LOAD
XMRX X RSTX VCMP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMRR XR RSTX VCMP VSS sg13_lv_nmos w=4u l=0.13u ng=2
XCXR XR VSS cap_cmim w=11.5u l=11.5u
XCVC VCMP VSS cap_cmim w=36u l=36u
* BOUNDS
XMBLX VDD LB X VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMBLR VDD LB XR VSS sg13_lv_nmos w=80u l=0.13u ng=16
XMBHX VSS VSS X VDD sg13_lv_pmos w=40u l=0.13u ng=8
XMBHR VSS VSS XR VDD sg13_lv_pmos w=40u l=0.13u ng=8
* BIAS
XMB1 LB VSS VDD VDD sg13_lv_pmos w=0.15u l=4u
XMB2 LB LB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XCLB LB VSS cap_cmim w=18u l=18u
* LATCH INVERTER
XMIN LATCHB LATCH VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMIP LATCHB LATCH VDD VDD sg13_lv_pmos w=1u l=0.13u
* STRONGARM
XMT T LATCHB VDD VDD sg13_lv_pmos w=4u l=0.13u
XM1 P1 X T VDD sg13_lv_pmos w=8u l=1.2u ng=2
XM2 P2 XR T VDD sg13_lv_pmos w=8u l=1.2u ng=2
XM3 O2 O1 P1 VDD sg13_lv_pmos w=1u l=0.13u
XM4 O1 O2 P2 VDD sg13_lv_pmos w=1u l=0.13u
XM5 O2 O1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XM6 O1 O2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMR1 P1 LATCHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR2 P2 LATCHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR3 O1 LATCHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMR4 O2 LATCHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* OUTPUT BUFFERS
XMQ1N O1B O1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQ1P O1B O1 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMQ2N O2B O2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMQ2P O2B O2 VDD VDD sg13_lv_pmos w=0.45u l=0.13u
XMS1N S1 O1B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS1P S1 O1B VDD VDD sg13_lv_pmos w=0.75u l=0.13u
XMS2N S2 O2B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMS2P S2 O2B VDD VDD sg13_lv_pmos w=0.75u l=0.13u
* NOR SR LATCH
XMNA1 CMP S2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMNA2 CMP CMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPA1 NA S2 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPA2 CMP CMPB NA VDD sg13_lv_pmos w=1u l=0.13u
XMNB1 CMPB S1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMNB2 CMPB CMP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMPB1 NB S1 VDD VDD sg13_lv_pmos w=1u l=0.13u
XMPB2 CMPB CMP NB VDD sg13_lv_pmos w=1u l=0.13u
.ends
