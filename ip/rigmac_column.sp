* The whole analog column: bias, array, core, comparator, drivers, the logic's clock buffer, wire loads
.include rigmac_array.sp
.include rigmac_reset.sp

.subckt rigmac_column ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB
+ IREF VCLAMP VCMP BI0 BI1 BI2 BI3 BI4 RSTXI LATCHI CMP CLKI CLK VDD VDDL VSS

* ANALOG BLOCKS
XBIAS IREF VCLAMP VBN VCP VBP VKP VDD VSS rigmac_bias
XARRAY SL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB
+ ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 VBN VKP FF VDD VSS rigmac_array
XCORE SL VCLAMP X VBN VCP VBP B0 B1 B2 B3 B4 VG VG FF VDD VSS rigmac_core
XCMP X XR VCMP RSTX LATCH CMP VDD VSS rigmac_cmp

* LOGIC TO ANALOG DRIVERS
XDB0 B0 BI0 VDD VSS sg13g2_buf_1    ; 2.5 um switch
XDB1 B1 BI1 VDD VSS sg13g2_buf_1    ; 5 um switch
XDB2 B2 BI2 VDD VSS sg13g2_buf_2    ; 10 um switch
XDB3 B3 BI3 VDD VSS sg13g2_buf_2    ; 20 um switch
XDB4 B4 BI4 VDD VSS sg13g2_buf_4    ; 40 um switch
XDL LATCH LATCHI VDD VSS sg13g2_buf_2 ; the evaluate latch's NOR inputs, a sharp start to each decision

* RESET PULSE
XRS RSTXI RSTX VDD VSS rigmac_reset

* CLOCK INPUT
* The logic's own clock buffer sits on the logic supply VDDL, so that the logic's power counts the
* charge of its clock pins.
XCLK CLK CLKI VDDL VSS sg13g2_buf_1 ; two clock-gate pins and the route, about 15 fF

* WIRE LOADS
cw_sl SL VSS 20f       ; array to clamp
cw_x X VSS 5f          ; core to comparator
cw_xr XR VSS 10f       ; its matched dummy route
cw_vbn VBN VSS 30f     ; bias to array and DAC
cw_b0 B0 VSS 5f       ; logic to the block, estimated route
cw_b1 B1 VSS 5f       ; logic to the block, estimated route
cw_b2 B2 VSS 5f       ; logic to the block, estimated route
cw_b3 B3 VSS 5f       ; logic to the block, estimated route
cw_b4 B4 VSS 5f       ; logic to the block, estimated route
cw_rstx RSTX VSS 5f       ; logic to the block, estimated route
cw_latch LATCH VSS 5f       ; logic to the block, estimated route
cw_cmp CMP VSS 5f       ; logic to the block, estimated route
cw_clk CLK VSS 5f       ; buffer to the logic, estimated route
.ends rigmac_column
