* Regulated-cascode clamp holding SL at VCLAMP

* BOOSTER
* Symmetrical OTA with pMOS inputs at 0.25 V and an adaptive tail (class AB). Each side's current is
* compared with the other's; a surplus of either adds up to three times itself to the tail, so a large
* step at SL drives OUT with several times the standing current. At balance the two rectifiers carry
* 0.5 uA each and the tail is the plain 10 uA.
.subckt rigmac_booster INP INN OUT KICK VBP VDD VSS
XMT1 TS VBP VDD VDD sg13_lv_pmos w=2u l=1u          ; tail, two copies of the 5 uA reference
XMT2 TS VBP VDD VDD sg13_lv_pmos w=2u l=1u          ; copy of XMT1
XMI1 D1 INN TS VDD sg13_lv_pmos w=4u l=0.3u         ; inverting input at SL; its gate is part of SL's load
XMI2 D2 INP TS VDD sg13_lv_pmos w=4u l=0.3u         ; copy of XMI1
XML1 D1 D1 VSS VSS sg13_lv_nmos w=1u l=0.3u         ; diode loads
XML2 D2 D2 VSS VSS sg13_lv_nmos w=1u l=0.3u         ; copy of XML1
XMN1 KICK D1 VSS VSS sg13_lv_nmos w=2u l=0.3u         ; copies at 2x
XMP1 KICK KICK VDD VDD sg13_lv_pmos w=4u l=0.3u         ; diode of the pull-up mirror
XMP2 OUT KICK VDD VDD sg13_lv_pmos w=4u l=0.3u        ; pulls OUT up when INN falls
XMN2 OUT D2 VSS VSS sg13_lv_nmos w=2u l=0.3u        ; pulls OUT down when INP falls
XCC OUT VSS cap_cmim w=10u l=10u                    ; 0.15 pF dominant pole

* ADAPTIVE TAIL
* E1 carries 0.6 I1 - 0.5 I2 when positive, E2 0.6 I2 - 0.5 I1; each adds 1.25 times its current to
* the tail. The loop gain of the tail, 0.75 at full imbalance, stays under one.
XMN3 D6 D2 VSS VSS sg13_lv_nmos w=0.5u l=0.3u       ; I2 / 2
XMP6 D6 D6 VDD VDD sg13_lv_pmos w=1u l=0.3u         ; diode for the copy of I2 / 2
XMA1 E1 D1 VSS VSS sg13_lv_nmos w=0.6u l=0.3u       ; 0.6 I1
XMB1 E1 D6 VDD VDD sg13_lv_pmos w=1u l=0.3u         ; I2 / 2
XME1 E1 E1 VDD VDD sg13_lv_pmos w=1u l=0.3u         ; takes the surplus
XMU1 TS E1 VDD VDD sg13_lv_pmos w=1.25u l=0.3u      ; adds 1.25 times it to the tail
XMA2 E2 D2 VSS VSS sg13_lv_nmos w=0.6u l=0.3u       ; 0.6 I2
XMB2 E2 KICK VDD VDD sg13_lv_pmos w=1u l=0.3u         ; I1 / 2, from the pull-up mirror at 2 I1
XME2 E2 E2 VDD VDD sg13_lv_pmos w=1u l=0.3u         ; copy of XME1
XMU2 TS E2 VDD VDD sg13_lv_pmos w=1.25u l=0.3u      ; copy of XMU1
.ends rigmac_booster

* PASS DEVICE AND STANDING UNITS
.subckt rigmac_clamp_pass MI VG SL VBN VDD VSS
XMC1 MI VG SL VSS sg13_lv_nmos w=5u l=0.5u    ; two of these: Vdsat near 0.15 V at 95 uA, little gate charge on SL
XMC2 MI VG SL VSS sg13_lv_nmos w=5u l=0.5u    ; copy of XMC1
* Three units always on: the clamp's gm never falls near zero at N = 0, and the mirror never runs
* below 15 uA, where its gate line would take over 10 ns to follow a step at the hot corners.
XMSW1 SL VDD SS1_1 VSS sg13_lv_nmos w=0.50u l=0.13u   ; the cell's weight switch, held on
XMSA1 SS1_1 VDD SS2_1 VSS sg13_lv_nmos w=0.15u l=0.13u  ; the cell's activation switch, held on
XMSS1 SS2_1 VBN VSS VSS sg13_lv_nmos w=3u l=3u        ; the cell's unit source
XMSW2 SL VDD SS1_2 VSS sg13_lv_nmos w=0.50u l=0.13u   ; copy of XMSW1
XMSA2 SS1_2 VDD SS2_2 VSS sg13_lv_nmos w=0.15u l=0.13u  ; copy of XMSA1
XMSS2 SS2_2 VBN VSS VSS sg13_lv_nmos w=3u l=3u        ; copy of XMSS1
XMSW3 SL VDD SS1_3 VSS sg13_lv_nmos w=0.50u l=0.13u   ; copy of XMSW1
XMSA3 SS1_3 VDD SS2_3 VSS sg13_lv_nmos w=0.15u l=0.13u  ; copy of XMSA1
XMSS3 SS2_3 VBN VSS VSS sg13_lv_nmos w=3u l=3u        ; copy of XMSS1
.ends rigmac_clamp_pass

.subckt rigmac_clamp SL MI VCLAMP VBN VBP VGO VG FF VDD VSS
XBOOST VCLAMP SL VGO FF VBP VDD VSS rigmac_booster
XPASS MI VG SL VBN VDD VSS rigmac_clamp_pass
.ends rigmac_clamp
