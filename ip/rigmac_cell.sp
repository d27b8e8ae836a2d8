* 6T cell with a current read port
.subckt rigmac_cell SL WL BL BLB ACT VBN VKP VDD VSS

* STORAGE
XMPU1 Q QB VDD VDD sg13_lv_pmos w=0.15u l=0.13u   ; minimum pull-up, loses to the access device on write
XMPU2 QB Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u   ; copy of XMPU1
XMPD1 Q QB VSS VSS sg13_lv_nmos w=0.40u l=0.13u   ; cell ratio 2 over the access device for read-free hold
XMPD2 QB Q VSS VSS sg13_lv_nmos w=0.40u l=0.13u   ; copy of XMPD1
XMAX1 BL WL Q VSS sg13_lv_nmos w=0.20u l=0.13u    ; half the pull-down, still beats the 0.15 um pull-up on write
XMAX2 BLB WL QB VSS sg13_lv_nmos w=0.20u l=0.13u  ; copy of XMAX1

* READ PORT
XMW SL Q RM VSS sg13_lv_nmos w=0.50u l=0.13u      ; weight switch at SL, 1 mV drop at 5 uA
XMA RM ACT RD VSS sg13_lv_nmos w=0.15u l=0.13u    ; activation switch below it, minimum width: its channel and overlap charge on an ACT edge stay near 0.1 fC
XMS RD VBN VSS VSS sg13_lv_nmos w=3u l=3u         ; unit source: 9 um2 for 1.3 % sigma at gm/Id near 10, saturated above 0.12 V

* KEEPER
* While the cell is not counted a follower on VKP carries the source's current and parks RD at SL's
* potential, so an ACT edge neither moves VBN nor shares charge between RD and SL. When the cell
* turns on, RK empties through the follower at no more than the unit current, never into SL.
XMKA RK ACT VDD VDD sg13_lv_pmos w=0.15u l=0.13u  ; on while ACT is low, minimum: RK empties through the follower in under 0.2 ns
XMKQ RK Q VDD VDD sg13_lv_pmos w=0.15u l=0.13u    ; on while the weight is 0
XMKF RK VKP RD VSS sg13_lv_nmos w=1u l=0.3u       ; keeper follower, Vgs near 0.65 V at ss_cold so VKP stays 0.15 V under VDD
.ends rigmac_cell
