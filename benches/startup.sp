rigmac startup: supply ramp from 0 in 1 us, no activation, bias and summing lines settling
.include ../ip/rigmac_column.sp

* SUPPLY RAMP AND REFERENCES
VDD vdd 0 pwl(0 0 1u {vdd})
* The reference reaches the column through a pMOS mirror, so that, like a real reference, it
* cannot drive IREF above the supply while the supply ramps.
IREF0 rp 0 5u
XMR0 rp rp vdd vdd sg13_lv_pmos w=2u l=1u
XMR1 iref rp vdd vdd sg13_lv_pmos w=2u l=1u
RIREF vdd iref 10Meg
VCL vcl_src 0 0.25
RCL vcl_src vclamp 1k
VCM vcm_src 0 0.25
RCM vcm_src vcmp 1k

* COLUMN, ROWS IDLE, LOGIC INPUTS LOW
XCOL act0 act1 act2 act3 act4 act5 act6 act7 act8 act9 act10 act11 act12 act13 act14 act15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 bl blb
+ iref vclamp vcmp 0 0 0 0 0 0 0 cmp 0 clk vdd vdd 0 rigmac_column
XBUF cmpo cmp vdd 0 sg13g2_buf_1
XIA0 act0 vdd vdd 0 sg13g2_inv_4
XIA1 act1 vdd vdd 0 sg13g2_inv_4
XIA2 act2 vdd vdd 0 sg13g2_inv_4
XIA3 act3 vdd vdd 0 sg13g2_inv_4
XIA4 act4 vdd vdd 0 sg13g2_inv_4
XIA5 act5 vdd vdd 0 sg13g2_inv_4
XIA6 act6 vdd vdd 0 sg13g2_inv_4
XIA7 act7 vdd vdd 0 sg13g2_inv_4
XIA8 act8 vdd vdd 0 sg13g2_inv_4
XIA9 act9 vdd vdd 0 sg13g2_inv_4
XIA10 act10 vdd vdd 0 sg13g2_inv_4
XIA11 act11 vdd vdd 0 sg13g2_inv_4
XIA12 act12 vdd vdd 0 sg13g2_inv_4
XIA13 act13 vdd vdd 0 sg13g2_inv_4
XIA14 act14 vdd vdd 0 sg13g2_inv_4
XIA15 act15 vdd vdd 0 sg13g2_inv_4
XIW0 wl0 vdd vdd 0 sg13g2_inv_1
XIW1 wl1 vdd vdd 0 sg13g2_inv_1
XIW2 wl2 vdd vdd 0 sg13g2_inv_1
XIW3 wl3 vdd vdd 0 sg13g2_inv_1
XIW4 wl4 vdd vdd 0 sg13g2_inv_1
XIW5 wl5 vdd vdd 0 sg13g2_inv_1
XIW6 wl6 vdd vdd 0 sg13g2_inv_1
XIW7 wl7 vdd vdd 0 sg13g2_inv_1
XIW8 wl8 vdd vdd 0 sg13g2_inv_1
XIW9 wl9 vdd vdd 0 sg13g2_inv_1
XIW10 wl10 vdd vdd 0 sg13g2_inv_1
XIW11 wl11 vdd vdd 0 sg13g2_inv_1
XIW12 wl12 vdd vdd 0 sg13g2_inv_1
XIW13 wl13 vdd vdd 0 sg13g2_inv_1
XIW14 wl14 vdd vdd 0 sg13g2_inv_1
XIW15 wl15 vdd vdd 0 sg13g2_inv_1
XIBL bl 0 vdd 0 sg13g2_inv_2
XIBLB blb bl vdd 0 sg13g2_inv_2

.control
set wr_singlescale
set wr_vecnames
tran 1n 4u
let vbn = v(xcol.vbn)
let sl = v(xcol.sl)
wrdata startup.txt vbn sl
.endc
.end
