* Wide-swing cascode pMOS mirror, 1 : 2
.subckt rigmac_mirror MI X VCP VDD

* Three equal units of five instances each, 6/0.6 um: W/L = 50 a unit puts Vov near 0.25 V at 95 uA,
* so MI clears the clamp at the cold corners and the input cascode keeps its margin there; a time
* constant of 0.48 ns at tt and 0.58 ns at ff_hot (mirror bench on the core). Five instances a unit
* average the length mismatch.

* INPUT UNIT
XMA1 PA MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMA2 PA MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMA3 PA MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMA4 PA MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMA5 PA MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XCA1 MI VCP PA VDD sg13_lv_pmos w=6u l=0.6u        ; cascodes sized as the mains, Vsd of the mains about 0.3 V
XCA2 MI VCP PA VDD sg13_lv_pmos w=6u l=0.6u
XCA3 MI VCP PA VDD sg13_lv_pmos w=6u l=0.6u
XCA4 MI VCP PA VDD sg13_lv_pmos w=6u l=0.6u
XCA5 MI VCP PA VDD sg13_lv_pmos w=6u l=0.6u

* OUTPUT UNITS
XMB1 PB MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMB2 PB MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMB3 PB MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMB4 PB MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMB5 PB MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMC1 PB MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMC2 PB MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMC3 PB MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMC4 PB MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XMC5 PB MI VDD VDD sg13_lv_pmos w=6u l=0.6u
XCB1 X VCP PB VDD sg13_lv_pmos w=6u l=0.6u         ; keeps X's swing off PB and MI
XCB2 X VCP PB VDD sg13_lv_pmos w=6u l=0.6u
XCB3 X VCP PB VDD sg13_lv_pmos w=6u l=0.6u
XCB4 X VCP PB VDD sg13_lv_pmos w=6u l=0.6u
XCB5 X VCP PB VDD sg13_lv_pmos w=6u l=0.6u
XCC1 X VCP PB VDD sg13_lv_pmos w=6u l=0.6u
XCC2 X VCP PB VDD sg13_lv_pmos w=6u l=0.6u
XCC3 X VCP PB VDD sg13_lv_pmos w=6u l=0.6u
XCC4 X VCP PB VDD sg13_lv_pmos w=6u l=0.6u
XCC5 X VCP PB VDD sg13_lv_pmos w=6u l=0.6u
.ends rigmac_mirror
