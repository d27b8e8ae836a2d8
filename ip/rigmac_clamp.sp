* Regulated-cascode clamp holding SL at VCLAMP

* BOOSTER
* Symmetrical OTA, pMOS inputs at 0.25 V. Its one high-impedance node is OUT, which swings to within
* a Vdsat of either rail, past what the clamp gate needs at the cold corners.
.subckt rigmac_booster INP INN OUT VBP VDD VSS
XMT1 TS VBP VDD VDD sg13_lv_pmos w=2u l=1u          ; tail, two copies of the 5 uA reference
XMT2 TS VBP VDD VDD sg13_lv_pmos w=2u l=1u          ; copy of XMT1
XMI1 D1 INN TS VDD sg13_lv_pmos w=4u l=0.5u         ; inverting input, gm/Id near 15
XMI2 D2 INP TS VDD sg13_lv_pmos w=4u l=0.5u         ; copy of XMI1
XML1 D1 D1 VSS VSS sg13_lv_nmos w=1u l=1u           ; diode loads, long so the copies match at unequal drains
XML2 D2 D2 VSS VSS sg13_lv_nmos w=1u l=1u           ; copy of XML1
XMN1 D5 D1 VSS VSS sg13_lv_nmos w=2u l=1u           ; copies at 3x: 30 uA into OUT when SL steps, a 1 ns slew
XMP1 D5 D5 VDD VDD sg13_lv_pmos w=4u l=1u           ; diode of the pull-up mirror, 1 um long so that XMP2 copies it at unequal drains
XMP2 OUT D5 VDD VDD sg13_lv_pmos w=4u l=1u          ; pulls OUT up when INN falls
XMN2 OUT D2 VSS VSS sg13_lv_nmos w=2u l=1u          ; pulls OUT down when INP falls
XCC OUT VSS cap_cmim w=12u l=12u                    ; 0.2 pF dominant pole, keeps the SL pole at N = 0 and the mirror poles outside the loop bandwidth
.ends rigmac_booster

* PASS DEVICE AND STANDING UNIT
.subckt rigmac_clamp_pass MI VG SL VBN VDD VSS
XMC1 MI VG SL VSS sg13_lv_nmos w=10u l=0.5u   ; four of these: gm near 1 mS at 85 uA, Vdsat near 0.13 V
XMC2 MI VG SL VSS sg13_lv_nmos w=10u l=0.5u   ; copy of XMC1
XMC3 MI VG SL VSS sg13_lv_nmos w=10u l=0.5u   ; copy of XMC1
XMC4 MI VG SL VSS sg13_lv_nmos w=10u l=0.5u   ; copy of XMC1
* One unit always on, so the clamp's gm never falls to zero at N = 0.
XMSW SL VDD SS1 VSS sg13_lv_nmos w=0.50u l=0.13u   ; the cell's weight switch, held on
XMSA SS1 VDD SS2 VSS sg13_lv_nmos w=0.50u l=0.13u  ; the cell's activation switch, held on
XMSS SS2 VBN VSS VSS sg13_lv_nmos w=3u l=3u        ; the cell's unit source, one unit
.ends rigmac_clamp_pass

.subckt rigmac_clamp SL MI VCLAMP VBN VBP VGO VG VDD VSS
XBOOST VCLAMP SL VGO VBP VDD VSS rigmac_booster
XPASS MI VG SL VBN VDD VSS rigmac_clamp_pass
.ends rigmac_clamp
