rigmac headroom: saturation margins of the clamp, mirror and DAC devices at N = 0 and 16, schematic only
.include ../ip/rigmac_array.sp
.include ../ip/rigmac_clamp.sp
.include ../ip/rigmac_mirror.sp
.include ../ip/rigmac_dac.sp
.include lib/supplies.sp
.include lib/array.sp
.include lib/weights_one.sp

* BLOCKS
XBIAS iref vclamp vbn vcp vbp vkp vdd 0 rigmac_bias
* The core's blocks are instantiated one by one, so this deck keeps reading device parameters of the
* schematic when the configuration simulates the extracted core.
XCLAMP sl mi vclamp vbn vbp vg vg vdd 0 rigmac_clamp
XMIRROR mi x vcp vdd rigmac_mirror
XDAC x b0 b1 b2 b3 b4 vbn vdd 0 rigmac_dac

* X HELD AT VCMP THROUGH A 0 V PROBE
VX x 0 0.25

* COUNT AND CODE
* Stimulus sources whose value is the count and the DAC code; kit cells drive the analog gates.
VN nact 0 0
VB bcode 0 0
BA0 ain0 0 V = v(nact) > 0.5 ? 0 : {vdd}
BA1 ain1 0 V = v(nact) > 1.5 ? 0 : {vdd}
BA2 ain2 0 V = v(nact) > 2.5 ? 0 : {vdd}
BA3 ain3 0 V = v(nact) > 3.5 ? 0 : {vdd}
BA4 ain4 0 V = v(nact) > 4.5 ? 0 : {vdd}
BA5 ain5 0 V = v(nact) > 5.5 ? 0 : {vdd}
BA6 ain6 0 V = v(nact) > 6.5 ? 0 : {vdd}
BA7 ain7 0 V = v(nact) > 7.5 ? 0 : {vdd}
BA8 ain8 0 V = v(nact) > 8.5 ? 0 : {vdd}
BA9 ain9 0 V = v(nact) > 9.5 ? 0 : {vdd}
BA10 ain10 0 V = v(nact) > 10.5 ? 0 : {vdd}
BA11 ain11 0 V = v(nact) > 11.5 ? 0 : {vdd}
BA12 ain12 0 V = v(nact) > 12.5 ? 0 : {vdd}
BA13 ain13 0 V = v(nact) > 13.5 ? 0 : {vdd}
BA14 ain14 0 V = v(nact) > 14.5 ? 0 : {vdd}
BA15 ain15 0 V = v(nact) > 15.5 ? 0 : {vdd}
BB0 bin0 0 V = floor(v(bcode) / 1 + 0.01) - 2 * floor(v(bcode) / 2 + 0.01) > 0.5 ? {vdd} : 0
XIB0 b0 bin0 vdd 0 sg13g2_buf_4
BB1 bin1 0 V = floor(v(bcode) / 2 + 0.01) - 2 * floor(v(bcode) / 4 + 0.01) > 0.5 ? {vdd} : 0
XIB1 b1 bin1 vdd 0 sg13g2_buf_4
BB2 bin2 0 V = floor(v(bcode) / 4 + 0.01) - 2 * floor(v(bcode) / 8 + 0.01) > 0.5 ? {vdd} : 0
XIB2 b2 bin2 vdd 0 sg13g2_buf_4
BB3 bin3 0 V = floor(v(bcode) / 8 + 0.01) - 2 * floor(v(bcode) / 16 + 0.01) > 0.5 ? {vdd} : 0
XIB3 b3 bin3 vdd 0 sg13g2_buf_4
BB4 bin4 0 V = floor(v(bcode) / 16 + 0.01) - 2 * floor(v(bcode) / 32 + 0.01) > 0.5 ? {vdd} : 0
XIB4 b4 bin4 vdd 0 sg13g2_buf_4

.control
set num_threads=1

* MARGINS AT N = 0 AND 16, EVERY DAC GROUP ON
* Vds - Vdsat in mV of the pass device, the mirror's four kinds of device, one unit source of every
* DAC group and of the fixed units, and the booster's swing left at the top (VDD - VG less its
* pull-up's Vdsat) and at the bottom (VG less its pull-down's Vdsat).
alter VB dc = 31
let worst = 1e3
foreach count 0 16
  alter VN dc = $count
  op
  let clamp = @n.xclamp.xpass.xmc1.nsg13_lv_nmos[vds] - @n.xclamp.xpass.xmc1.nsg13_lv_nmos[vdss]
  let mirror = @n.xmirror.xma1.nsg13_lv_pmos[vds] - @n.xmirror.xma1.nsg13_lv_pmos[vdss]
  let mirror = min(mirror, @n.xmirror.xca1.nsg13_lv_pmos[vds] - @n.xmirror.xca1.nsg13_lv_pmos[vdss])
  let mirror = min(mirror, @n.xmirror.xmb1.nsg13_lv_pmos[vds] - @n.xmirror.xmb1.nsg13_lv_pmos[vdss])
  let mirror = min(mirror, @n.xmirror.xcb1.nsg13_lv_pmos[vds] - @n.xmirror.xcb1.nsg13_lv_pmos[vdss])
  let dac = @n.xdac.xsf_0.nsg13_lv_nmos[vds] - @n.xdac.xsf_0.nsg13_lv_nmos[vdss]
  let dac = min(dac, @n.xdac.xs0_0.nsg13_lv_nmos[vds] - @n.xdac.xs0_0.nsg13_lv_nmos[vdss])
  let dac = min(dac, @n.xdac.xs1_0.nsg13_lv_nmos[vds] - @n.xdac.xs1_0.nsg13_lv_nmos[vdss])
  let dac = min(dac, @n.xdac.xs2_0.nsg13_lv_nmos[vds] - @n.xdac.xs2_0.nsg13_lv_nmos[vdss])
  let dac = min(dac, @n.xdac.xs3_0.nsg13_lv_nmos[vds] - @n.xdac.xs3_0.nsg13_lv_nmos[vdss])
  let dac = min(dac, @n.xdac.xs4_0.nsg13_lv_nmos[vds] - @n.xdac.xs4_0.nsg13_lv_nmos[vdss])
  let top = v(vdd) - v(vg) + @n.xclamp.xboost.xmp2.nsg13_lv_pmos[vds] * 0
  let top = top - @n.xclamp.xboost.xmp2.nsg13_lv_pmos[vdss]
  let bottom = v(vg) - @n.xclamp.xboost.xmn2.nsg13_lv_nmos[vdss]
  let clamp_mv = clamp * 1000
  let mirror_mv = mirror * 1000
  let dac_mv = dac * 1000
  let booster_mv = min(top, bottom) * 1000
  let worst = min(worst, min(clamp_mv, min(mirror_mv, dac_mv)))
  echo "clamp_margin_mv_n$count = $&clamp_mv"
  echo "mirror_margin_mv_n$count = $&mirror_mv"
  echo "dac_margin_mv_n$count = $&dac_mv"
  echo "booster_margin_mv_n$count = $&booster_mv"
end
echo "margin_mv = $&worst"
.endc
.end
