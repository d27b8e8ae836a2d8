.subckt rigmac_reset RSTXI RSTX VDD VSS
* The logic's RSTX lasts the whole high half. The reset ends three delay gates after it rises, so
* that the trial register's new B has reached the DAC and X has settled at every corner; the gates
* track the register's clock-to-output and the bit drivers over the corners. Each delay gate costs
* about 40 fJ a pulse, so the chain is no longer than ss_cold needs.
XRD1 D1 RSTXI VDD VSS sg13g2_dlygate4sd3_1
XRD2 D2 D1 VDD VSS sg13g2_dlygate4sd3_1
XRD3 D3 D2 VDD VSS sg13g2_dlygate4sd1_1
XRP RSTXP D3 RSTXI VDD VSS sg13g2_nor2b_1 ; RSTXI and not its delayed copy
XDR RSTX RSTXP VDD VSS sg13g2_buf_2     ; two 6 um reset switches and the dummies' inverter
.ends rigmac_reset
