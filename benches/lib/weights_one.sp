* Every word line held on with strong bit-line drivers keeps ones in all sixteen cells; a nodeset on
* the cells is not kept by the solver.
VWL wl_on 0 {vdd}
XIWL wl_off wl_on vdd 0 sg13g2_inv_1
XIW0 wl0 wl_off vdd 0 sg13g2_inv_1
XIW1 wl1 wl_off vdd 0 sg13g2_inv_1
XIW2 wl2 wl_off vdd 0 sg13g2_inv_1
XIW3 wl3 wl_off vdd 0 sg13g2_inv_1
XIW4 wl4 wl_off vdd 0 sg13g2_inv_1
XIW5 wl5 wl_off vdd 0 sg13g2_inv_1
XIW6 wl6 wl_off vdd 0 sg13g2_inv_1
XIW7 wl7 wl_off vdd 0 sg13g2_inv_1
XIW8 wl8 wl_off vdd 0 sg13g2_inv_1
XIW9 wl9 wl_off vdd 0 sg13g2_inv_1
XIW10 wl10 wl_off vdd 0 sg13g2_inv_1
XIW11 wl11 wl_off vdd 0 sg13g2_inv_1
XIW12 wl12 wl_off vdd 0 sg13g2_inv_1
XIW13 wl13 wl_off vdd 0 sg13g2_inv_1
XIW14 wl14 wl_off vdd 0 sg13g2_inv_1
XIW15 wl15 wl_off vdd 0 sg13g2_inv_1
XIBL bl 0 vdd 0 sg13g2_inv_16
XIBLB blb bl vdd 0 sg13g2_inv_16
