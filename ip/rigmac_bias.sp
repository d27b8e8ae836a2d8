* Bias lines from the 5 uA reference
.subckt rigmac_bias IREF VCLAMP VBN VCP VBP VKP VDD VSS

* VBN REPLICA
* Diode-connected copy of the cell's read stack, both switches on, fed by IREF.
XMRW IREF VDD RRM VSS sg13_lv_nmos w=0.50u l=0.13u   ; weight switch copy
XMRA RRM VDD RRD VSS sg13_lv_nmos w=0.15u l=0.13u   ; activation switch copy
XMRS RRD IREF VSS VSS sg13_lv_nmos w=3u l=3u        ; unit source copy
XRBN IREF VBN VSS rsil w=0.5u l=5u                  ; 70 Ohm between the diode and the line
XCBN VBN VSS cap_cmim w=40u l=40u                   ; 2.4 pF beside 6 pF of unit gates, 5 uA still charges it in 1 us

* VCP
* Cascode gate for the mirror: one unit through a narrow pMOS diode whose Vsg is the mirror cascode's
* Vsg plus the main device's Vsd at full scale, tracking the pMOS threshold.
XMCS VCP VBN VSS VSS sg13_lv_nmos w=3u l=3u         ; unit sink
XMCP VCP VCP VDD VDD sg13_lv_pmos w=0.3u l=0.8u     ; Vsg near |Vt| + 0.45 V at 5 uA: mains saturated at 95 uA at the cold corners
XCCP VCP VSS cap_cmim w=63u l=63u                   ; 6 pF holds VCP within 30 mV of the 0.2 pC that the cascode gates take on a full-scale step

* VBP
* Booster tail reference, one unit into a pMOS diode.
XMBS VBP VBN VSS VSS sg13_lv_nmos w=3u l=3u         ; unit sink
XMBP VBP VBP VDD VDD sg13_lv_pmos w=2u l=1u         ; tail reference, copied twice in the booster

* VKP
* Gate line of the cells' keeper followers. A half-current replica of an idle cell's keeper has its
* source held at VCLAMP by a small symmetrical OTA, so an idle cell's RD rests at SL's potential.
XKS KD VSS VDD VDD sg13_lv_pmos w=0.15u l=0.13u    ; keeper switch copy, held on
XKF KD VKP KS VSS sg13_lv_nmos w=0.5u l=0.3u       ; half the keeper follower at half the unit
XKU KS VBN VSS VSS sg13_lv_nmos w=1.5u l=3u        ; half a unit source
XKT KT VBP VDD VDD sg13_lv_pmos w=1u l=1u          ; OTA tail, half the booster's tail copy
XKI1 K1 VCLAMP KT VDD sg13_lv_pmos w=2u l=0.5u     ; reference input
XKI2 K2 KS KT VDD sg13_lv_pmos w=2u l=0.5u         ; replica input
XKL1 K1 K1 VSS VSS sg13_lv_nmos w=1u l=1u          ; diode loads, long: only DC matters here
XKL2 K2 K2 VSS VSS sg13_lv_nmos w=1u l=1u          ; copy of XKL1
XKN1 K3 K2 VSS VSS sg13_lv_nmos w=1u l=1u          ; copy of XKL2 into the pull-up mirror
XKP1 K3 K3 VDD VDD sg13_lv_pmos w=2u l=1u          ; diode of the pull-up mirror, its output reaches VDD - 0.1 V
XKP2 VKP K3 VDD VDD sg13_lv_pmos w=2u l=1u         ; pulls VKP up when KS falls
XKN2 VKP K1 VSS VSS sg13_lv_nmos w=1u l=1u         ; pulls VKP down when KS rises
XCKP VKP VSS cap_cmim w=26u l=26u                  ; 1 pF: the dominant pole, and the reservoir for the followers' gate charge on ACT edges
.ends rigmac_bias
