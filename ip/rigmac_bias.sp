* Bias lines from the 5 uA reference
.subckt rigmac_bias IREF VBN VCP VBP VDD VSS

* VBN REPLICA
* Diode-connected copy of the cell's read stack, both switches on, fed by IREF.
XMRW IREF VDD RRM VSS sg13_lv_nmos w=0.50u l=0.13u   ; weight switch copy
XMRA RRM VDD RRD VSS sg13_lv_nmos w=0.50u l=0.13u   ; activation switch copy
XMRS RRD IREF VSS VSS sg13_lv_nmos w=3u l=3u        ; unit source copy
XRBN IREF VBN VSS rsil w=0.5u l=5u                  ; 70 Ohm between the diode and the line
XCBN VBN VSS cap_cmim w=40u l=40u                   ; 2.4 pF beside 6 pF of unit gates, 5 uA still charges it in 1 us

* VCP
* Cascode gate for the mirror: one unit through a narrow pMOS diode whose Vsg is the mirror cascode's
* Vsg plus the main device's Vsd at full scale, tracking the pMOS threshold.
XMCS VCP VBN VSS VSS sg13_lv_nmos w=3u l=3u         ; unit sink
XMCP VCP VCP VDD VDD sg13_lv_pmos w=0.3u l=0.5u     ; Vsg near |Vt| + 0.35 V at 5 uA: mains at Vsd near 0.3 V at full scale
XCCP VCP VSS cap_cmim w=63u l=63u                   ; 6 pF holds VCP within 30 mV of the 0.2 pC that the cascode gates take on a full-scale step

* VBP
* Booster tail reference, one unit into a pMOS diode.
XMBS VBP VBN VSS VSS sg13_lv_nmos w=3u l=3u         ; unit sink
XMBP VBP VBP VDD VDD sg13_lv_pmos w=2u l=1u         ; tail reference, copied twice in the booster
.ends rigmac_bias
