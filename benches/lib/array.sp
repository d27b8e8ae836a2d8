* The sixteen cells on sl, rows driven from ain0..ain15 through kit inverters sized for a row
* of sixteen columns
XARRAY sl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb
+ act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15 vbn vkp vdd 0 rigmac_array
XIA0 act0 ain0 vdd 0 sg13g2_inv_4
XIA1 act1 ain1 vdd 0 sg13g2_inv_4
XIA2 act2 ain2 vdd 0 sg13g2_inv_4
XIA3 act3 ain3 vdd 0 sg13g2_inv_4
XIA4 act4 ain4 vdd 0 sg13g2_inv_4
XIA5 act5 ain5 vdd 0 sg13g2_inv_4
XIA6 act6 ain6 vdd 0 sg13g2_inv_4
XIA7 act7 ain7 vdd 0 sg13g2_inv_4
XIA8 act8 ain8 vdd 0 sg13g2_inv_4
XIA9 act9 ain9 vdd 0 sg13g2_inv_4
XIA10 act10 ain10 vdd 0 sg13g2_inv_4
XIA11 act11 ain11 vdd 0 sg13g2_inv_4
XIA12 act12 ain12 vdd 0 sg13g2_inv_4
XIA13 act13 ain13 vdd 0 sg13g2_inv_4
XIA14 act14 ain14 vdd 0 sg13g2_inv_4
XIA15 act15 ain15 vdd 0 sg13g2_inv_4
