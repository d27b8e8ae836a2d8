* Clamp, mirror and DAC: the drawn core
.include rigmac_clamp.sp
.include rigmac_mirror.sp
.include rigmac_dac.sp

.subckt rigmac_core SL VCLAMP X VBN VCP VBP B0 B1 B2 B3 B4 VGO VG FF VDD VSS
XCLAMP SL MI VCLAMP VBN VBP VGO VG FF VDD VSS rigmac_clamp
XMIRROR MI X VCP VDD rigmac_mirror
XDAC X B0 B1 B2 B3 B4 VBN VDD VSS rigmac_dac
.ends rigmac_core
