* Sixteen cells on one summing line, with the loads of the other fifteen columns
* Typed out by ip/rigmac_array.py; edit that script, not this file.

* One row of the other columns as seen by an activation line: their activation switches and
* keepers, gates only, one finger a column.
.subckt rigmac_actload ACT VDD VSS
XN VSS ACT VSS VSS sg13_lv_nmos w=2.25u l=0.13u ng=15
XP VDD ACT VDD VDD sg13_lv_pmos w=2.25u l=0.13u ng=15
.ends rigmac_actload

.subckt rigmac_array SL WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 BL BLB ACT0 ACT1 ACT2 ACT3 ACT4 ACT5 ACT6 ACT7 ACT8 ACT9 ACT10 ACT11 ACT12 ACT13 ACT14 ACT15 VBN VKP VDD VSS

* CELLS
XC0 SL WL0 BL BLB ACT0 VBN VKP VDD VSS rigmac_cell
XC1 SL WL1 BL BLB ACT1 VBN VKP VDD VSS rigmac_cell
XC2 SL WL2 BL BLB ACT2 VBN VKP VDD VSS rigmac_cell
XC3 SL WL3 BL BLB ACT3 VBN VKP VDD VSS rigmac_cell
XC4 SL WL4 BL BLB ACT4 VBN VKP VDD VSS rigmac_cell
XC5 SL WL5 BL BLB ACT5 VBN VKP VDD VSS rigmac_cell
XC6 SL WL6 BL BLB ACT6 VBN VKP VDD VSS rigmac_cell
XC7 SL WL7 BL BLB ACT7 VBN VKP VDD VSS rigmac_cell
XC8 SL WL8 BL BLB ACT8 VBN VKP VDD VSS rigmac_cell
XC9 SL WL9 BL BLB ACT9 VBN VKP VDD VSS rigmac_cell
XC10 SL WL10 BL BLB ACT10 VBN VKP VDD VSS rigmac_cell
XC11 SL WL11 BL BLB ACT11 VBN VKP VDD VSS rigmac_cell
XC12 SL WL12 BL BLB ACT12 VBN VKP VDD VSS rigmac_cell
XC13 SL WL13 BL BLB ACT13 VBN VKP VDD VSS rigmac_cell
XC14 SL WL14 BL BLB ACT14 VBN VKP VDD VSS rigmac_cell
XC15 SL WL15 BL BLB ACT15 VBN VKP VDD VSS rigmac_cell

* OTHER COLUMNS ON THE ACTIVATION LINES
XL0 ACT0 VDD VSS rigmac_actload
XL1 ACT1 VDD VSS rigmac_actload
XL2 ACT2 VDD VSS rigmac_actload
XL3 ACT3 VDD VSS rigmac_actload
XL4 ACT4 VDD VSS rigmac_actload
XL5 ACT5 VDD VSS rigmac_actload
XL6 ACT6 VDD VSS rigmac_actload
XL7 ACT7 VDD VSS rigmac_actload
XL8 ACT8 VDD VSS rigmac_actload
XL9 ACT9 VDD VSS rigmac_actload
XL10 ACT10 VDD VSS rigmac_actload
XL11 ACT11 VDD VSS rigmac_actload
XL12 ACT12 VDD VSS rigmac_actload
XL13 ACT13 VDD VSS rigmac_actload
XL14 ACT14 VDD VSS rigmac_actload
XL15 ACT15 VDD VSS rigmac_actload

* WIRE LOADS
* Column lines run 16 rows of 3 um at about 0.2 fF/um; row lines cross 16 columns of 12 um.
cw_sl SL VSS 15f
cw_bl BL VSS 12f
cw_blb BLB VSS 12f
cw_vbn VBN VSS 15f
cw_vkp VKP VSS 15f
cw_act0 ACT0 VSS 40f
cw_act1 ACT1 VSS 40f
cw_act2 ACT2 VSS 40f
cw_act3 ACT3 VSS 40f
cw_act4 ACT4 VSS 40f
cw_act5 ACT5 VSS 40f
cw_act6 ACT6 VSS 40f
cw_act7 ACT7 VSS 40f
cw_act8 ACT8 VSS 40f
cw_act9 ACT9 VSS 40f
cw_act10 ACT10 VSS 40f
cw_act11 ACT11 VSS 40f
cw_act12 ACT12 VSS 40f
cw_act13 ACT13 VSS 40f
cw_act14 ACT14 VSS 40f
cw_act15 ACT15 VSS 40f
cw_wl0 WL0 VSS 40f
cw_wl1 WL1 VSS 40f
cw_wl2 WL2 VSS 40f
cw_wl3 WL3 VSS 40f
cw_wl4 WL4 VSS 40f
cw_wl5 WL5 VSS 40f
cw_wl6 WL6 VSS 40f
cw_wl7 WL7 VSS 40f
cw_wl8 WL8 VSS 40f
cw_wl9 WL9 VSS 40f
cw_wl10 WL10 VSS 40f
cw_wl11 WL11 VSS 40f
cw_wl12 WL12 VSS 40f
cw_wl13 WL13 VSS 40f
cw_wl14 WL14 VSS 40f
cw_wl15 WL15 VSS 40f
.ends rigmac_array
