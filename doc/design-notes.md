# Design notes

Each failure we met while building the column, with its cause and its fix. Figures are from the
schematic, at the corner named, from `signoff sim` runs of the bench named.

## Bias replica left floating

The first `transfer` run at tt read a few nA for every count. The IREF port of `rigmac_bias` was not
wired to the replica stack, so the reference current had nowhere to go and VBN sat at ground. The
replica's drain is now IREF, and a 70 Ohm rsil joins it to the VBN line.

## Standing unit switched off

With the clamp split into its booster and pass device, N = 0 read no current and SL floated to
0.287 V. The pass subcircuit had no VDD port, so the standing unit's switch gates sat on a floating
local node. VDD is now a port of `rigmac_clamp_pass`.

## 6T cells at their balance point in an operating point

The operating points of `transfer` left every cell at Q = QB = 0.56 V, and a `.nodeset` on Q and QB
was not kept by the solver. The static benches now hold every word line on with strong bit-line
drivers, which writes ones during the operating point. The transient benches start the cells with
`.ic` and write them.

## Activation edges kicking VBN

With the read port as planned, a cell that is not counted lets its source device fall into deep
triode, and the next ACT edge moves its channel charge onto VBN (about 7 fC a cell, 0.1 pC for 16
cells, several mV on VBN with a recovery time of hundreds of ns). The first cut added a keeper: two
pMOS devices, on while ACT or the weight is low, fed the source through a diode-connected nMOS. Its
node RK sat near VDD, and when the cell turned on RK emptied through the diode into RD and up into
SL: SL jumped 93 mV at ff_hot before the cells' current arrived (`step`, signoff sim).

The keeper now ends in a follower whose gate is VKP, a line set in `rigmac_bias` by a half-current
replica of an idle keeper whose source is held at VCLAMP by a small OTA. An idle cell's RD then rests
at SL's potential, and when the cell turns on RK empties through the follower at no more than the
unit current, so nothing reaches SL. The activation switch is also minimum width (0.15 um), which
keeps its own channel charge near 0.1 fC. SL's jump at the ACT edge fell to 16 mV at ff_hot
(`step`, signoff sim, schematic).

## Mirror length and headroom

The plan asks for L >= 1 um in the mirror. At the W/L that the cold-corner headroom needs, L = 1 um
puts about 2.8 pF on the gate line and a time constant near 3 ns, far past the 0.6 ns line. The first
cut used five 10/0.5 um instances a unit (0.51 ns at tt, 0.65 ns at ff_hot, 0.600 % ratio sigma at tt
with the mirror alone). The mirror now has five 6/0.6 um instances a unit, at W/L = 10 a little more
overdrive, so the input cascode keeps its margin at the cold corners. The `mirror` deck now drives
the whole core at SL with an ideal current, as the extracted core needs, and takes the ratio between
0 and 16 units, which leaves out the standing and fixed units: 0.49 ns and 0.37 % sigma over 40
samples at tt (signoff sim, schematic). The mirror alone read 0.49 ns at tt, 0.63 ns at ff_hot and
0.60 % at tt with the same units.

## Mirror input cascode in triode at low current

At ff_hot the input cascode of the wide-swing mirror falls into triode at low counts, and the
`headroom` deck shows why no bias line can mend it. The main device's Vsd and the cascode's Vsd add
up to the main device's Vsg, so both are saturated by 30 mV only if Vsg exceeds the sum of the two
Vdsat by 60 mV. At 15 uA (N = 0 with three standing units) the hot, fast pMOS is in weak inversion:
Vsg is 0.28 to 0.32 V and PSP's Vdsat about 0.15 V, so the sum of the two margins is -26 mV at best
(mirror units 5/0.5 um, ff_hot). At N = 16 at 1.08 V the same mirror has to leave MI high enough for
the pass device, which caps the overdrive near 0.25 V.

We tried the VCP diode at 0.3/0.5, 0.3/0.8 and 0.3/1.2 um with 10/0.5, 5/0.5 and 6/0.6 um mirror
units (`headroom` at ff_hot, fs_hot and ss_cold, schematic). The 6/0.6 um units with the 0.3/0.8 um
diode keep every device saturated by 30 mV at ss_cold and at N = 16 at fs_hot, and leave the
cascode in triode at N = 0 at ff_hot, fs_hot and tt. The ratio error this leaves is the gain error
of `transfer` at ff_hot (near 1 %). The row stays on the pending list with these attempts; the
remedy that remains is a larger standing current at the hot corners, which the power row does not
allow, or a mirror with a buffered gate line, which does not fit in 1.08 V.

## Booster offset and loop stability

With 1 um mirrors in the booster, SL settled 8.5 mV above VCLAMP at ff_hot, which put the cells'
drains 8 mV above the DAC's and added 0.5 % of gain error. Longer (2 um) mirrors cut the offset but
put two poles near 100 MHz. The clamp now runs its booster mirrors at 0.3 um for bandwidth, which
costs DC gain: the excursion from N = 0 to 16 is 7 to 11 mV over the corners, within the 15 mV row
but over the plan's 5 mV budget. On the extracted core the loop's phase margin at N = 0 falls to
48 deg at ff_hot (the feedforward line and the drawn SL load the loop's inner nodes), against the
plan's 60 deg and the row's 45 deg.

## Reference current above the supply at power-up

The first `startup` run at ss_cold took 2.4 us: the bench's ideal 5 uA source charged VBN to 2.8 V
while the supply was still below the replica switches' threshold, and VBN then had to come down. A
real reference cannot rise above its supply, so the bench now feeds IREF through a pMOS mirror. The
bias itself is unchanged.

## Slow settling on a full-scale step

The first `step` run at ss_cold (0 to 16 rows, code 0) settled to 0.25 LSB in 11.4 ns against the
4 ns row. A 6 pF MIM capacitor on VCP (the mirror's cascode gates took 0.2 pC from it on each full
step) brought that to 5.1 ns, a long keeper diode to 5.79 ns (see the first cut's notes below), and
a smaller booster capacitor (0.15 pF) to 5.41 ns with 46 deg of margin, not kept. What was left was
a bandwidth problem as much as a slew problem: the error at X is twice C_SL dV_SL/dt, the loop crossed
over near 57 MHz, and the 40 um pass device put about 190 fF of gate on SL.

We then worked on the clamp, one change at a time, reading `step` (0 to 16 and 16 to 0, SL, VG and
MI saved) and `loop` at ss_cold and ff_hot with `signoff sim`. Figures are 0-to-16 settling at
ss_cold / ff_hot, schematic unless marked.

| Change | Settling, ns | Kept |
|---|---|---|
| Pass device 2 x 5/0.5 um, booster mirrors 0.5 um, 0.1 pF; keeper follower on VKP (next note); four extra units through the pass device, sourced into MI | 4.28 / 4.48 (16 to 0 at ff_hot 14.3) | pass, keeper |
| Adaptive tail (class AB) in the booster | 4.35 / 7.73 | yes |
| Three standing units through the mirror in place of the four bypass units; booster mirrors 0.3 um; 0.15 pF | 4.30 / 5.14 | yes |
| Booster currents 1.5 times | 3.69 / 5.91 | no: 69 uW |
| Five standing units | 4.19 / 5.10 | no: power and the mirror's share of sigma |
| 50 fF from VG to SL | 5.61 at ff_hot | no |
| Mirror units 5/0.5 um, VCP diode 0.3/0.8 um | 3.54 / 5.84; ratio sigma 0.71 % | 6/0.6 um kept |
| Extracted core, booster 1.5 times | 4.09 / 7.11 | |
| Feedforward from the keepers (FF) into the booster's pull-up mirror, extracted | 2.90 / 4.17 (tt 3.03) | yes |

The waveforms showed two mechanisms. First, VG did not move for about 0.7 ns after the ACT edge:
SL had to fall some 80 mV before the booster's two-mirror pull-up path reacted, and SL's fall pulled
VG down through the pass device's gate. SL's recovery from that dip then flowed through the pass
device into MI, and the mirror passed it to X as an overshoot of 10 to 24 uA one to two nanoseconds
later, which set the settling time. Second, at the hot corners the mirror runs in weak inversion at
low counts, so MI has to slew some 180 mV through about 0.5 pF of gate line with no more than the
step current.

The feedforward attacks the first: each cell's keeper node RK falls by about 0.9 V exactly when that
cell starts to count, and a 1.2 um square MIM capacitor from RK to a column line FF, which is the
gate of the booster's pull-up mirror, moves VG with the cells' current. SL's dip at ss_cold went
from 90 to 43 mV. The second stays: ff_hot and fs_hot settle in 4 to 6 ns and the 16-to-0 step in 7
to 8.6 ns, since the pull-up kick cannot help the pull-down as much. A capacitor from the pull-up to
the pull-down mirror (schematic, 3.71 ns at ss_cold, 7.9 ns down at ff_hot), and 0.17 and 0.2 pF at
VG with a larger feedforward (3.21 and 3.53 ns at ss_cold, 6.1 and 6.3 ns at ff_hot) were tried and
not kept.

## DAC bits kicking VBN

Each DAC group sits under a series switch and collapses to ground when its bit is off, as planned
(no dump, for power). When a group turns on, its units leave triode and give back a third of their
channel charge to VBN, whose recovery time is hundreds of ns. The `vbn` deck (X held at VCMP, all 16
rows on, the code stepped 0, 15, 23, 19, 17, 16 as in a conversion) read VBN moving 15.4 mV by the
end of the integration window at tt.

Every bit now has compensation devices beside its group: nMOS gates on VBN with a third of the
group's gate area, whose sources and drains sit on the bit's complement from a small inverter. When
the bit turns on, their channels form and take back the charge the group gives up. In the same deck
VBN's step fell to 1.1 mV (signoff sim at tt, schematic). The deck also compares the current at X
over each integration window with an operating point at the same code; that difference is 0.68
LSB with the compensation and 2.6 LSB without. A 200 ns run at code 15 shows the transient current
staying about 3.8 uA off the operating point while VBN recovers, so most of that figure is not VBN's
step, and we have not found its cause; the figure is printed but no row holds it.

At ff_hot the compensation does not hold. `gates` at ff_hot (signoff sim, extracted core, the
kit-cell SAR) reads 17, 13, 14 and 2 for 16, 15, 16 and 1: VBN falls 10 mV when b = 15 is set at c0
and jumps 12 mV at the next change of B, then drifts back over several nanoseconds. We estimate that
the compensation devices' own overlap capacitance is the cause: their sources and drains swing the
full supply, which couples about 0.9 fC a unit onto VBN against some 4 fC of channel charge, and the
channel charge shrinks at the hot corners while the overlap's does not. Driving the compensation
from a swing near the units' own (about 0.25 V) would remove that term; it is not built.

## Comparator kickback and bounds

A StrongARM with its inputs on X and XR kicked both by 90 to 150 mV when LATCH rose, so any mismatch
between X's real load and XR's capacitor became an offset of several uA. The comparator now samples X
and XR onto 40 fF copies that open as LATCH rises, and dummy switches take back the reset switches'
charge. The single StrongARM also became two stages, so that the held copies see only a pMOS input
pair: that pair's tail turns off as soon as one side has decided, and a cross-coupled latch behind it makes
the decision full swing. Its lower bound cannot reach 0.15 V: a source follower strong enough to hold
250 uA there leaks several uA at 0.25 V, and the mismatch of that leak would dominate the offset. X
stayed above 0.031 V in `cmp`'s bound test at tt (0.014 V at ss_cold; signoff sim) and above 0.063 V
in `column` at tt (0.050 V at ss_cold; signoff run), before the bounds' leakage was cut (see "The
comparator's mean and X's load by code" below).

## The first 16 after a 0 at the hot corners

The first cut's signoff run read frame 23, the first 16 after a 0, as 15 at ff_hot and fs_hot: SL
first jumped up as the keepers emptied into it, then dipped, and VG climbed at the booster's class-A
slew. With the keeper follower, the faster clamp and the DAC compensation (the notes above),
`column` at ff_hot read every one of its 47 conversions (signoff sim, schematic core, before the
feedforward and the SAR's hold of B during settling).

## Drawing the core

`layout/rigmac_core.py` draws `rigmac_core` from the kit's PCells, one instance at a time, and wires
it on fixed tracks: Metal1 in the devices, Metal2 risers and spines, Metal3 tracks and exits, Metal4
buses that carry the ports. The first `signoff run signoff/core.toml --only drc,lvs` failed on three
rules and one net:

- M2.d, 297 times: a stacked Via1 and Via2 with no riser leaves a 0.3 x 0.3 um Metal2 pad, under the
  0.144 um2 minimum. Every Metal2 piece between the two vias is now at least 0.5 um long.
- NW.b: the mirror's two pMOS rows were 0.6 um apart, so their wells left a gap under 0.62 um. The
  rows are now 0.7 um apart.
- TM1.b, and in LVS the MIM's top plate on a net of its own: the booster's capacitor sat where the
  bus order had put the VSS line, while its TopMetal1 lead was drawn over the VGO line, so the lead
  missed the plate. The MIM now sits over the bus column with its lead inside the plate.

The next run was clean in DRC and matched in LVS. Its extraction put 72 fF of wiring on X and 30 fF
on SL: X ran the whole height of the core between the DAC's switches, at the bottom, and the mirror,
and lay 0.22 um from the mirror's PA and PB tracks along its 45 um rows. The switch row now sits
on top of the DAC array and the mirror's cascode row faces it, each block leaving on the side that
faces the other, and the tracks in a row spread as far as the fingers allow. The extraction (`signoff
run signoff/core.toml --only drc,lvs,pex`) then gave 37 fF of wiring on X, 21.5 fF on SL and 53 fF on
MI, on top of the devices' own capacitance.

The core was redrawn for the smaller pass device, the adaptive-tail booster, the three standing units
and the DAC's inverters and compensation gates. Two things needed care:

- The 0.15 um activation switches and the 0.25 um inverter pull-down are under the PCell's 0.3 um
  contact width, so it draws them as dog-bones: 0.3 um contact pads, a 0.57 um strip pitch and a
  finger that stops 0.075 um short of the gate bar. The script now takes these from the finger
  width. The first redraw failed five off-grid rules: spreading nine tracks over a 5 um finger gave a
  0.5625 um pitch, so the pitch is now rounded down to 10 nm.
- Each bit's compensation devices have their source and drain on one net, NB; each bit's set is
  drawn as one device of the set's whole width in 8 um fingers, which LVS merges with the
  schematic's parallel 2/3 um devices.

The DAC grid is now 7 x 11 (69 units, the 8 places farthest from the centre hold dummy sources) inside
the ring. `signoff run signoff/core.toml` then passed: DRC clean, LVS with 317 devices and 15 ports
matched, 1020 fF of wiring (41.5 fF on X, 27 fF on SL, 51 fF on MI), and sl_excursion_core on the
extracted core from 6.9 mV (sf_cold) to 11.1 mV (fs_hot) against 15 mV. The schematic reads 8.05 mV
at tt and 11.21 mV at fs_hot (`signoff sim signoff/rigmac.toml transfer`), against 7.95 and 11.08 mV
extracted, so the rise from the first drawn core's 3.2 to 5.5 mV comes from the new clamp, not from
the layout. (Those first figures came from `signoff sim signoff/core.toml transfer` at each corner,
read by `python3 -m meas.transfer` from the run's transfer.txt, since the deck then still stopped at
its device-parameter lines on the extracted netlist.)

## Logic power over its budget

The plan gives the SAR logic with its own clock input buffer 160 uW. The first cut spent 244 uW in
the logic, and the bench's buffer charged its clock input besides. We measured where it went with a
copy of `power` in which each group of synthesised cells, the clock buffer and the column's drivers
had a supply of their own (`signoff sim` at tt, reltol 1e-4, schematic, mean over the same three
conversions as `power`).

| Group | First cut (uW) | Now (uW) |
|---|---|---|
| Clock input buffer (the bench's buf_1 then, the IP's own now) | 39.5 | 17.1 |
| Clock gates on the free-running clock | 75.0 (six) | 28.0 (two) |
| Flip-flops on the free-running clock | 73.2 (the counter) | 0 |
| Turn flag (see below) | | 19.4 |
| Trial register (B and testing) | 44.9 (with CODE, DONE, armed) | 49.0 |
| CODE, DONE and busy | | 17.5 |
| Synchroniser, armed and the two gates chained on the frame clock | 0.0 | 4.8 |
| RSTX and LATCH gates and the active clock's inverter | | 19.0 |
| Other combinational cells | 46.9 | 24.9 |
| Logic with its clock buffer | 279.6 | 179.7 |
| Logic-to-analog drivers (column supply, not counted above) | 27.8 | 28.1 |

The charge that the first cut's logic delivered into B, RSTX and LATCH was 4.1 uW, inside the cells
that drive them. The counter's decoding toggled at 480 MHz, which is most of the first cut's
combinational share.

The logic now has no flip-flop on the free-running clock and two clock gates on it:

| Clock | Edges in a conversion | Registers |
|---|---|---|
| active (lgcp_1 on CLK) | c2 to c11, falling edges | turn |
| RSTX = active AND NOT turn | c2, c4, c6, c8, c10 | B, testing |
| LATCH = active AND turn | c3, c5, c7, c9, c11 | none |
| frame (lgcp_1 on CLK) | c0 and c1, every edge while reset holds | busy, DONE |
| code (lgcp_1 on frame) | c0, once armed | CODE |
| sync (lgcp_1 on frame) | until the first frame after the release has ended | synchroniser, armed |

- The trial register is the cycle count: its trailing ones mark the bit under test, testing marks
  c2 onwards, and busy (clear in c0) clears both asynchronously.
- turn flips on the falling edges of the active clock, so it is steady while that clock is high and
  splits it into RSTX and LATCH without a glitch.
- The IP's clock input buffer (sg13g2_buf_1) sits in `rigmac_column` on the new logic supply port
  VDDL, so `power` counts it in `power_logic_uw`. `rigmac_column` gains the ports CLKI, CLK and VDDL.

`power` (signoff sim at tt, reltol 1e-4) read 628.2 uW in all and 179.7 uW for the logic with its
buffer, against 719.7 and 243.7 (without the buffer) before, with the first test failing as the next
note tells. With the analog changes of the DAC compensation merged, the same run reads 696.3 uW in
all, 167.3 uW for the logic (every code right, so B toggles less), which misses both the plan's
650 uW total (the analog blocks grew) and its 160 uW logic line. Attempts, each from a copy of
`power` split by group at tt before that merge:

- A phase flip-flop on CLK with gates for RSTX, LATCH and the frame on CLK: 195.4 uW (reltol 1e-4).
  The enables that follow the phase toggled every cycle and cost 29 uW of gate switching.
- Two gates and the turn flag, as kept: 181.7 uW; 179.7 uW once armed moved onto the synchroniser's
  gate, which then closes after the first frame.
- Three gates on CLK, with the parity of B's trailing ones copied into a flag at each LATCH in place
  of turn: 192 uW (reltol 1e-3). Two gate enables then toggle every cycle, and lgcp_1 spends about
  32 fJ inside at each enable toggle.
- B4 and testing on a gate of their own chained on RSTX: 184 uW against 185 uW (reltol 1e-3), so
  not kept.

What is left is mostly events that the sequence needs: twelve clock edges a conversion through the
buffer and two gates (45 uW), ten turn flips and thirty trial-register clocks at about 40 fJ each
(68 uW), and the RSTX net with the trial register's six clock pins (part of the 19 uW). The row
`power_logic` stays on the pending list with these attempts.

### Half-rate clock with both edges used

CLK now runs at six times the conversion rate (240 MHz at 40 MS/s, 360 MHz at 60 MS/s) and the
logic uses both of its edges. A conversion is six cycles, k0 to k5. In k1 to k5 RSTX fills the high
half of the cycle and LATCH the low half, so the clock's level tells the two apart and the turn
flag is gone. Bit 4 is tested in k1 and bit 0 in k5, and each decision is captured at the next
rising edge. B is set to b = 15 at k0, so the first test's groups switch while the sum settles
through all of k0.

| Clock | Edges in a conversion | Registers |
|---|---|---|
| RSTX (test gate, lgcp_1 on CLK) | rising edges of k1 to k5 | B, testing, and the clear of DONE |
| LATCH (nor2 of CLK and NOT testing) | falling edges of k1 to k5 | none |
| frame (lgcp_1 on CLK) | rising edge of k0, every edge while reset holds | CODE, DONE, synchroniser and armed |

- testing is set by RSTX's rise at k1 and cleared at k0, so it moves only in high halves and the
  nor2 that makes LATCH cannot glitch. Both paths must settle within the high half (2.08 ns at
  40 MS/s, 1.39 ns at 60 MS/s). At tt the clear at k0 reaches B's outputs 0.59 ns after the IP's
  clock.
- The frame clock's high half loads B with 15 and clears testing asynchronously. The load ends half
  a cycle before RSTX's first rise, and RSTX's rise at k1 then only sets testing.
- The synchroniser has a third stage, armed, which holds CODE and DONE clear until just after the k0
  that ends the first frame. As before, the first frame after the release is not reported.
- DONE is set by the frame clock at k0 and cleared by RSTX at k1, so it is a flip-flop output for
  exactly one cycle.

Each conversion now takes twelve clock edges through the IP's buffer, two gate clock pins and one
nor2 input, thirty trial-register clocks (B and testing on five RSTX pulses), and one frame pulse
into nine flip-flops. The turn flag's ten flips, the second frame pulse and the AND gates of RSTX
and LATCH are gone. No flip-flop sees the free-running clock. The synthesised netlist has 52 cells,
15 of them flip-flops and 2 clock gates.

We measured the power on a copy of the deck that `signoff sim signoff/rigmac.toml power --corner tt`
writes (core extracted, reltol 1e-4), with the clock period set to 4.1667 ns and the new netlist put
in. The window covers the same three whole conversions, from the third k0 after the release
(63.5 ns to 138.5 ns, against 59.33 ns to 134.33 ns at 480 MHz).

| Run at tt | power_logic_uw | power_uw |
|---|---|---|
| `power` as committed, 480 MHz, previous logic | 165.9 | 710.6 |
| Copy at 240 MHz, both edges used | 107.4 | 654.8 |

The logic with its clock buffer saved 58.5 uW. The analog side rose by 2.7 uW. In the copy every
conversion read 16 with one DONE each. The committed deck's DONE windows still follow the 480 MHz
timing, so that copy was checked against windows moved to the new k0 edges. At tt RSTX falls
0.22 ns after the clock's falling edge and LATCH rises 0.15 ns after it, so the two overlap by
about 75 ps. The pulse shaper that cuts RSTX down to the reset pulse ends it well before LATCH
rises. Without it the comparator would begin to decide while X is still being reset.

### Five cycles a conversion, not kept

We also built a SAR that tests in every cycle, five cycles of 5 ns a conversion at 200 MHz, to give
the reset and the integration window 2.5 ns a half instead of 2.08 ns. It read 117 conversions with
0 failures in `make sar_rtl` and `make sar_gates`, and synthesised to 42 cells and 990.6 um2 against
52 cells and 1070.5 um2. We did not keep it. ACT changes at the clock edge that starts a conversion,
and with no k0 the first test's window would end 2.5 ns after that edge. The extracted core settles
a 0-to-16 step in 2.90 ns at ss_cold and 5.76 ns at fs_hot (`step`, CI run), against the 6.25 ns
that k0 and k1 leave the first test now. The first 16 after a 0 would be decided on a sum still
settling. The column was not run with it.

## b held at 0 in c0 and c1 moves the DAC's kick onto the first test

For R16 the logic now holds b = 0 from c0 until the edge that starts c2 and sets b = 15 at that edge
with RSTX. With the present DAC this makes the first test fail. In a copy of `power` with its nodes
saved (`signoff sim` at tt, reltol 1e-3) VBN falls from 397.0 to 381.3 mV while the groups are off in
c0 and c1, jumps to 399.6 mV as b = 15 switches 30 units on at c2, and is still about 2.5 mV above its
settled level (395 mV) through the first integration. The DAC's units answer at once, the cells'
share only through the clamp and the mirror, so the test N >= 16 says no:

- `power` at tt reads 15 in all four conversions of N = 16 (code_errors = 4);
- `column` at tt reads 15 for every 16 (frames 20, 23, 27 and 31) and every other code right;
- `gates` at tt reads 15 for both 16s and 15 and 1 right.

Before the change b = 15 was set at c0 and the same kick settled for two cycles before the first
integration, so `column` at tt read every code. The plan's fix for R16 pairs the held-off groups
with a charge from each bit's complement that cancels the groups' own when they switch; that is in
the DAC, which this change does not touch.

With the DAC compensation merged, the 16s read right but the hold still costs codes at tt:

- `column` reads 7 for 8 three times (frames 18, 30, 32) and 16 for 15 twice (frames 22, 24);
  VBN steps at most 9.6 mV over a reset and 9.9 mV over a capture;
- `gates` reads 16 for the 15 after a 16, with VBN drifting 8.6 mV within a conversion;
- the same `gates` run on a copy of the SAR that keeps b = 15 from c0 reads every code, with 2.1 mV
  of drift.

So the hold as built needs the complement charge of R16's fix before `function_tt` can pass.

## Column bench started from a balanced comparator

A copy of `column` cut to a 0.3 ns transient (`signoff sim` at tt) showed the operating point
leaving the comparator in its evaluate state, with the StrongARM's latch balanced at 0.54 V on both
sides and CMP and CMPB both near 0 V. The solver converged (dynamic gmin stepping) but on a
metastable point. The column decks and `gates` now start the comparator's two SR latches in their
reset state with `.ic` (EVAL low, CMP low) beside the cells; the operating point then converges by
gmin stepping with the latch at the rail at tt, ss_cold and ff_hot, with neither source stepping nor
a transient operating point.

## Column record

The writes took two conversion slots each at 2 ns a row. A row now takes 1.5 ns (a 1 ns word-line
pulse), so each write fits one slot at 40 MS/s (two at 60 MS/s), and the first 16 follows the write,
which reads 0, so the count list no longer starts with its own 0. The record is 44 conversions
instead of 47 and keeps every case of the plan. `column` at tt took 20 minutes on one core.
`column` also prints VBN's step over each reset (RSTX rising to falling) and over each capture (the
edge to half a period later), SL's largest departure from 0.25 V within 2 ns of each conversion's
start, and DONE pulses per conversion.

The CI run took 41 to 52 minutes a corner for `column` on the extracted core, and the readback of
the pattern, row by row, held 16 of its 44 conversions. We now read the pattern back in two
conversions, the rows written 1 together (8) and the rows written 0 together (0), beside the read of
all rows. A 1 that failed to write can only lower the first count and a 0 that failed can only raise
the second, so every cell's written state still shows. The 25 counts keep their order. The record is
30 conversions and 788 ns at 40 MS/s instead of 44 and 1139 ns (32 instead of 46 at 60 MS/s).

- `column` at tt on the extracted core (`signoff sim`, one core) took 1193 CPU seconds (20 minutes),
  against 1596 (27 minutes) for the old record run the same way.
- It read 8 as 7 four times, in both readbacks of 8 and in both 8s of the counts. The old record
  read 2 codes wrong at tt in the same way, the two 8s of the counts; its all-rows 8 followed a
  single row's 1 and read right. A run of the new deck to 140 ns that saved every cell's Q showed
  the complement and then the pattern written in full, so both readback errors are the 8-as-7 error
  (eight read as seven, below), not a write. While that error stands, a readback of 7 cannot tell a
  failed write from it.
- The least capture margin went from 1.134 ns to 1.235 ns at tt, as the old minimum came from that 8
  after a 1. The other figures moved by less than 1 %.
- At ff_hot (`signoff sim`, extracted core) the new record took 1129 CPU seconds against 1557 and
  read 5 codes wrong, the four 8s and the first 16 of the counts as 15, where the old record read
  its three 8s wrong. That 16 now starts at 159 ns instead of 509 ns, while VBN is still climbing
  from its operating point (329.1 mV) to the level the conversions hold it at. It starts the
  conversion at 330.1 mV against 331.5 mV in the old record, and its first decision goes low. At tt
  a like deficit (1.3 mV) leaves that 16 right.
- We kept the transient's 0.1 ns step cap. With a cap of 0.2 ns, or only ngspice's own of a fiftieth
  of the record, `column` at tt read the same codes and moved no figure by more than 0.3 %.
  `column60` at tt read the same 7 codes wrong with the 0.1 ns cap and with none (8 as 7 four times,
  16 as 15 twice, 12 as 11) and its figures within 0.8 % (the deck `signoff sim` writes, run in
  ngspice). It gains little because the solver's error control, not the cap, sets the step. Without
  the cap the record took 33037 time points instead of 34570, the CPU time fell by 3 to 5 % in runs
  side by side, and at 60 MS/s the Newton iterations differed by 0.06 %.

## SAR on kit cells in the loop at ff_hot

The new `gates` bench runs the column with the synthesised SAR on kit-cell transistors through 16
after 0, 15 after 16, 16 after 15 and 1 after 16 (`signoff sim`, schematic, about 5 minutes a corner
on one core). At tt it reads 15 for both 16s, from the kick described above. At ff_hot it reads 15,
13, 15 and 2 (code_errors = 4). A copy of the SAR that keeps b = 15 from c0, as before the R16
change, still reads 17, 16, 15 and 2 at ff_hot (the same bench on that copy's netlist): the last test
of 16 (b = 16, threshold 16.5) says yes as the 2-unit group turns off at c10, so every change of B
still kicks VBN enough at ff_hot to move a decision by one code. With the DAC compensation merged,
`gates` reads 16, 16, 16 and 1 at tt (one error) and 14, 16, 14 and 2 at ff_hot (four). Both wait
for the DAC's fix for R16; the row `gates_code_errors` stays on the pending list.

## Wrong decisions in `gates` at ff_hot came from the solver's step

`gates` at ff_hot read 22, 18, 14 and 4 for 16, 15, 16 and 1, and in two tests of the 15 the
comparator said X > XR with its held gates 24 and 36 mV the other way. We reran a copy of that
deck by hand with the comparator's inner nodes saved (schematic comparator, extracted
core). Its `.option reltol=1e-3`, trapezoidal integration and 0.1 ns step ceiling let the solver
cross each decision in steps of 50 to 100 ps, while the decision itself takes about 100 ps. N1 and
N2 went from 1.15 V to 0.08 V in two steps, and the latch resolved on that step's error. Eight of
the 25 decisions went against the held gates, seven of them by 19 to 36 mV.

The same copy with `.option reltol=1e-4`, and nothing else changed, crossed each decision in steps
of 11 to 34 ps (median 20) and read every code right (code_errors = 0). All 25 decisions followed
the held gates, the smallest by 1.1 mV. When the mean of N1 and N2 fell through 0.3 V, the latch had
already split 230 to 250 mV the right way for held differences of 24 to 26 mV. That run took 4.3
minutes against 7.0 for reltol 1e-3, one process each on the shared machine.

`cmp` did not show the fault because it integrates with gear at reltol 1e-4 under a 10 ps step
ceiling. The other differences between the two benches are not the cause. `cmp_held` gives the
comparator the kit-cell SAR's RSTX and LATCH (its clock gate, turn flag, NORs and the column's
buf_2 drivers, with the trial register's flip-flops on RSTX), 0.6 pF on X, VCMP at 0.25, 0.22 and
0.19 V behind 1 kOhm, and held gates 15 to 39 mV apart with a common mode of 0.16 to 0.28 V. It
captures CMP on RSTX's rise, as the trial register does, and prints the latch's split, signed by the
expected decision, when the mean of N1 and N2 falls through 0.25 V (`signoff sim`, schematic):

| Corner | Errors of 21 | Held difference | Common mode | Split at 0.25 V | LATCH to CMP |
|---|---|---|---|---|---|
| tt | 0 | 19.8 to 36.4 mV | 0.168 to 0.281 V | 141 mV | 776 ps |
| ss_cold | 0 | 15.2 to 36.4 mV | 0.156 to 0.274 V | 128 mV | 1165 ps |
| ff_hot | 0 | 18.3 to 38.3 mV | 0.179 to 0.282 V | 100 mV | 586 ps |
| sf_cold | 0 | 17.9 to 33.7 mV | 0.160 to 0.274 V | 98 mV | 904 ps |
| fs_hot | 0 | 21.7 to 39.0 mV | 0.163 to 0.283 V | 130 mV | 1015 ps |

The latch takes the difference well before its sources reach ground at every corner, so we kept the
second stage as it is. A copy of `cmp_held` run with the column decks' settings (reltol 1e-3,
trapezoidal, 0.1 ns ceiling) also read no error at ff_hot: a step's error depends on the whole
circuit's history, so a bench of the comparator alone cannot stand in for the column deck. The
column decks (`column`, `column60` and `gates`) need reltol 1e-4 before their decisions can be
trusted. `column`'s elevens read as twelve at ff_hot ran on the same settings, and whether the
solver caused those too has not been run.

## Eight read as seven, and the CI run's length

The CI run of the previous state (`signoff run signoff/rigmac.toml` on a clean clone, extracted core)
read the count 8 as 7 in `column` at every corner, and went past CI's 45 minutes: `column` on the
extracted core took about 40 minutes a corner, `mismatch` about 6 CPU minutes a sample.

We cut `column` to a record of nine conversions (the pattern, then 0, 8, 16, 8, 0, 8), saved VCMP,
XR, the held gates, B3, LATCH, the bit-3 group's node and its complement, and ran it on the
extracted core (`signoff sim`, one run a corner). It read every 8 as 7 at tt, with these waveforms
around the test T = 8 (b = 7, right after b = 15):

- In c0 and c1, and after every decision, X rested on its lower bound at 85 mV. The DAC's units went
  into triode there, their channels took charge from VBN, and VBN sank 9 mV; the reset that ends
  each rest gave it back at once.
- When bit 3 turned off, NB3 rose in 0.2 ns but the group's node took 2 ns to fall on the units'
  own current, so VBN first jumped with the compensation devices and then sank with the group.
  At fs_hot it peaked 10 mV above its rest in the reset before T = 8.
- The DAC's share answered VBN at once and the cells' share only through the clamp and the mirror,
  so X rose 6 mV instead of 14 mV in the window, and started 3 mV below XR from the reset's residue.
- VCMP fell 35 mV whenever the reset brought X up from its bound.

The same record with 1 nF on VBN read every code right on the extracted core at tt; with 1 nF on
VCMP and a 1 mOhm source it still read every 8 as 7. VBN's kicks were the cause, not VCMP.

Attempts, each the nine-conversion record on the extracted core (`signoff sim`):

| Change | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| none | 4 wrong | | | 4 wrong | |
| 10 pF more on VBN | right | | | | |
| lower bound switched off inside the window, knee 0.23 V at tt | right | 4 wrong | right | right | 4 wrong |
| as above, and 10 pF more on VBN | right | 4 wrong | | | right |
| as above, 5.6 pF more on VBN (the plan's 8 pF decap) | | 4 wrong | | | right |
| pull-down on each group's node | right | 4 wrong | 4 wrong | right | right |
| pull-down, reset switches twice as wide | | 4 wrong | | | |
| pull-down, VCMP at 0.28 V | | 4 wrong | | | |
| pull-down and switched bound | | 3 wrong | | | right |
| pull-down and switched bound, XR without a bound, EN two gates behind EVAL | right | right | right | 5 high | right |
| as above, knee 0.16 V at tt | right | right | right | 5 high | right |
| as above, the upper bound switched too, follower a third or a fifth as wide | | 4 wrong | | 1 high | |

The switched lower bound was the plan's: off inside the window, so that its leakage never enters an
integration. It cost power, though. `power` at tt (`signoff sim`, extracted core) read 697.9 uW for
the state before this note, 699.7 uW with the pull-downs, and 735.5 to 754.4 uW with every switched
bound we tried, against the locked 720 uW: once the bound comes on after a decision, its follower
charges X from VDD towards its knee and the reset then returns that charge to VCMP, every test. At
ff_hot the version with XR unbounded read high, as the upper bound's leakage then moved XR, on its
smaller capacitance, faster than X. A bound that holds X near 0.2 V at the cold corners without
charging it at the hot ones needs a knee that tracks VCMP, not the replica's threshold; we have not
built it.

We kept the pull-downs alone. In the nine-conversion record they read every code at tt, ff_hot and
fs_hot and still read every 8 as 7 at ss_cold and sf_cold, where X's rest on its bound at 85 mV
still kicks VBN.

The whole record (30 conversions, `signoff sim`, extracted core, the pull-downs and the reworked
comparator) then read every 8 right at tt, ff_hot and fs_hot, but both 11s as 12 at tt, ff_hot and
sf_cold, and 13 as 14 once at ff_hot:

| Corner | tt | ss_cold | sf_cold | ff_hot | fs_hot |
|---|---|---|---|---|---|
| Codes wrong of 30 | 2 | 4 | 6 | 3 | 0 |

The test T = 12 of an 11 follows b = 7, so bit 3 turns on as bit 2 turns off. A code read high is a
DAC current that is short in the window: the group now starts from VSS every time, where before the
pull-downs its node still held part of its charge, and the larger turn-on charge of its units seems
to outweigh the compensation in the first nanoseconds. We have not run its waveforms. `gates` on the
same state read no error at tt, 1 at ss_cold, sf_cold and fs_hot, and 4 at ff_hot.
`function_tt` and `conversion_40ms` stay on the pending list. The CI run of this state (clean
clone, `bash .ci/run`, 2026-12-26) read the same codes at every corner, and `gates` the same errors.
It took 37 minutes of wall time and 241 CPU minutes on the 8 cores, against 71 minutes before the
shorter record and the cheaper `mismatch`, with the core's configuration run beside the column's.

## Eleven read as twelve, and the DAC's edges

The CI run with the DAC's pull-downs read both 11s as 12 at tt, ff_hot and sf_cold. For its waveforms
we cut `column` to a short record (the two writes and one idle conversion, then 0, 11, 16, 11, 0, 8,
16, 8: eleven conversions) and saved X, XR, VCMP, SL, VBN, MI, VG, VCP, the mirror's nodes PA and PB,
B, RSTX, LATCH, EVAL, and the nodes G2, G3, NB2 and NB3 of the DAC's groups; `signoff sim` on the
extracted core, one run a corner. The state of the CI run read 2 codes wrong of 11 at tt (both 11s as
12), 2 at ss_cold (both 8s as 7) and 2 at ff_hot (both 11s as 12).

What the waveforms at tt show around the test T = 12 of an 11, where b goes from 7 to 11 at RSTX's
rise (bit 3 on, bit 2 off):

- VBN rose 8.3 mV in 0.2 ns and fell back within 0.5 ns, to 2.1 mV below its level before the edge.
  The units' own charge moved first: bit 3's units left triode as G3 rose (B3 past 0.6 V at 147.11 ns,
  G3 past 0.1 V at 147.17 ns), and bit 2's cancelling gates let go of theirs as NB2 rose (147.15 ns).
  The charge that cancels them came 0.2 to 0.3 ns later: bit 3's cancelling gates invert only at the
  end of NB3's fall (below 0.05 V at 147.55 ns, on a slow tail through the inverted gates), and G2
  fell through its pull-down only once NB2 was high (below 0.1 V at 147.47 ns).
- The cells answered the spike at once. SL rose 3 mV and then dipped 6 mV, the clamp brought it back
  over 2 ns, and MI sat up to 5 mV low through the window, so the mirror carried up to 4 % more.
- X - XR at LATCH read +3.6 mV, where the tests beside it put this one near -6 mV: some two units
  high. The same edge in the conversion of an 8 moved MI alike, where the test is far from its
  threshold.
- VCP moved 1.3 mV with X's swing to 0.44 V; PA and PB followed MI. The mirror's shared cascode line
  is not the path.

At ss_cold the 8s read as 7 as in the note above: X rested at 0.05 V after each decision and in c0
and c1, and the reset lifted the DAC's units out of triode, so VBN rose 4.9 mV in the 2 ns before
the test T = 8.

Attempts, each the short record on the extracted core (`signoff sim`, one run a corner), and `power`
at tt on the extracted core. Driver widths are per two units of the group (the bit-0 size); the
cancelling gates are 3 um long.

| Change | tt | ss_cold | sf_cold | ff_hot | fs_hot | power (uW) |
|---|---|---|---|---|---|---|
| none (the CI run's state) | 2 | 2 | | 2 | | 699.7 (CI run) |
| VBN's decap 8 pF, the plan's most (was 2.4 pF) | 2 | 2 | | | | |
| NB's inverter three times as wide | 2 | 2 | | | | |
| Lower bound switched by EVAL, its knee referred to VCMP (bound A) | 2 | 0 | 2 | 4 | 0 | |
| bound A and 8 pF on VBN | 2 | 0 | | | | |
| bound A, NB's inverter three times as wide, cancelling gates 1.5 um a pair (was 2 um) | 2 | 0 | | | | |
| bound A with its switch on the follower's drain | 11 | 11 | | 11 | | 738.0 |
| bound A with a keeper on the follower's source | | | | | | 728.3 |
| as above, the replica at a sixth of the follower's density (was a twelfth) | | | | | | 720.6 |
| bound A with a keeper, NB's inverter three times as wide, cancelling gates 1.5 um a pair | 2 | | | 6 | | |
| both bounds switched, XR with the switches' copies only | 2 | 0 | 2 | 4 | 0 | 733.2 |
| as above, NB's inverter three times as wide, cancelling gates 1.5 um a pair | 2 | | 0 | | | |
| switch from NB through a second inverter, cancelling gates on NOR(B, BS), inverters 0.25 um, NOR 0.75 um, bound A with a keeper | 2 | 4 | | 4 | | |
| as above with the first cut's bounds, drivers 0.75 um, B's buffers one size up | 0 | 2 | 0 | 2 | 0 | 779.2 |
| as above, first inverter and switch driver 0.25 um | 2 | 4 | | 2 | | 764.0 |
| as above, switch driver 0.75 um, B's buffers as the first cut but B0 and B1 | 0 | 4 | | 2 | | 765.8 |
| as above, the NOR's pMOS 0.75 um | 0 | | | | | 759.5 |
| as above, NOR 0.5 um (pMOS 1 um), switch driver 0.5 um, B's buffers as the first cut | 2 | | | | | 755.1 |
| switch from NB through a second inverter, cancelling gates on NB, both inverters 0.5 um | 0 | 2 | 0 | 2 | 0 | 718.7 |
| as above from bit 2 up, bits 0 and 1 with their switch on B (kept) | 0 | 0 | | | 0 | 710.6 |

What we learned:

- Bound A holds X at 0.14 to 0.19 V (a follower whose gate sits one replica diode above VCMP) from the
  decision to the reset, and lets go inside the window. It mends the 8s at the cold corners, but its
  follower passes 10 to 30 uA at X = VCMP whenever it is on, and that cost 21 to 34 uW, past the
  locked 720 uW. At ff_hot it read 16 as 17: the test T = 17 of a 16 has 1.7 mV of margin in the short
  record of the CI run's state (the mirror's 0.94 % gain error at ff_hot takes a third of that half
  LSB), and any change in X's or XR's leakage moves it.
- A follower switched on its drain side leaks into X through the window: its drain, charged to VDD in
  the rest, empties through the follower (10 to 30 uA) for some 3 ns by estimate, and every code read
  one high.
- Ordering the DAC's edges mends the elevens. With the switch driven from NB through a second
  inverter, the units turn on while NB ends its fall, and the jump on VBN at T = 12 fell from 8.3 mV
  to 1.9 mV; X - XR at LATCH read -2.6 mV. The NOR that also held the cancelling gates' rise until the
  group was empty cost 55 to 80 uW in drivers and buffers, sized per unit, and delayed the small
  groups' turn-on at ss_cold into the window.
- With the second inverter on every bit, the short record read 11 as 10 at ss_cold: X starts the
  test T = 11 12 mV below XR, as when a group's node still charges from X, and that test turns bit 1
  on. The whole record (30 conversions, `signoff run` on the extracted core, stopped before `vbn`,
  `mismatch` and `gates` at ss_cold had finished) read every code at tt and sf_cold, 2 wrong at
  ff_hot (16 as 17, 11 as 12), but 6 at ss_cold and 4 at fs_hot, both at 1.08 V: 15, 11, 7 and 3 one
  low, the codes whose last test turns bit 1 on. `gates` read 1 wrong at tt. Bit 1's group is a
  quarter of bit 3's and bit 0's an eighth, so they keep the switch on B, and the short record then
  read every code at tt, ss_cold and fs_hot.

We kept the switch driven through a second inverter from bit 2 up, the cancelling gates on NB (1.5 um
a pair, NB's inverter twice the first cut's) and the pull-downs; the bounds stay as they were.
`power` gained a start state for the comparator's two latches, as the column benches have: with the
switched bounds its operating point did not converge without it.

The whole record of the kept version (`signoff run signoff/rigmac.toml`, extracted core, 24 minutes
on 8 cores) read every code at tt, ss_cold, sf_cold and fs_hot, and both 11s as 12 at ff_hot, whose
waveforms we have not run; `gates` read 0 wrong at tt, 1 at ss_cold, sf_cold and fs_hot and 4 at
ff_hot, as before; `power` 710.6 uW; `vbn` 0.34 to 0.62 LSB, worst at fs_hot. `function_tt` is met.
The DAC's new devices change which random draw each device of the extracted core takes in `mismatch`
and `mirror`: the mirror's ratio sigma moved from 0.57 to 0.46 % with the mirror unchanged, and the
net current's share of the error sigma from 0.117 to 0.149 LSB, past its 0.14 LSB row, with the
comparator's at 0.197 and the whole at 0.260 LSB.

The elevens at ff_hot, from the short record of the kept version (`signoff sim`, extracted core, with
the switches' gates BS2 and BS3 saved as well). At the test T = 12 of an 11, VBN jumped 2.8 mV (9.6 mV
before the change) and ended 1.45 mV low (2.5 mV before); MI dipped 2.8 mV (4.3 mV before); X - XR
at LATCH read +0.6 mV, where the tests T = 13 and 14 beside it put it near -6 mV. Two things remain
in the edge: bit 3's units still turn on 0.12 ns before its cancelling gates have inverted (G3 past
0.1 V at 147.12 ns, NB3 below 0.05 V at 147.24 ns; 0.08 ns at tt), and bit 2's cancelling gates let
go of their charge 0.2 ns before its group has emptied (NB2 past 0.05 V at 147.04 ns, G2 below 0.1 V
at 147.24 ns), since the switch now opens a gate after NB rises. The cancelling gates, a quarter of
two units, still leave VBN low after this edge. Not tried yet: a later rise for the cancelling gates
on a turn-off that costs no more than the 9.4 uW left under the power row.

## Error sigma split into its two shares

`mismatch` prints, from the same sample, `err_lsb` and its two shares. `net_lsb` is the core's own
net current at X (an operating point with N = 16 and b = 16, read through a 0 V source at the core's
X port) against the ideal -5 uA. `cmp_lsb` is the rest of the path: comparator offset, reset and
switch charge, the bounds' leakage, and X against XR. The rows `cmp_sigma` (0.03 LSB) and `net_sigma`
(0.14 LSB, the plan's budget for the whole random total) judge their sigmas over 40 samples at tt.
The code and the count are parameters of the deck (`--at code=... --at nact=...`).

The first cut read the net current through VCMP's source. That current also carries the bounds'
leakage on X and on XR (0.76 and 0.74 uA at tt), which cancel in the comparison but were booked into
the net share. Its nominal split at tt was +0.245 and -0.172 LSB; with the core's own current it is
+0.096 and -0.024 LSB, for the same `err_lsb` of +0.072 LSB (`mismatch`, signoff sim, no mismatch,
schematic, first-cut core and comparator). Most of the "cancelling pair" of means in R14 was this
booking.

`spec/values.csv` holds one line a row, the row's statistic. Each sample's inputs stay in its run
folder, so the means and sigmas of every share come from

    python3 -m meas.mismatch RUN/spec/mismatch/tt_sample_*/mismatch.txt

## Mismatch bench read CMP before the comparator had decided

The first corner runs of the split bench gave comparator shares of +0.083 LSB at b = 0 and -0.142 LSB
at b = 16 at ss_cold (`mismatch`, signoff sim, no mismatch, schematic core of that time). A transient
near the flip point showed why. The SR latch's operating point rested between its states (CMP =
0.56 V at ss_cold), and inputs of 0.3 uA had not switched O1 or O2 by 3.4 ns, where the bench read
CMP. The bench now starts CMP at 0 with `.ic` and reads it at 4.1 ns, a cycle after LATCH rises,
where the logic captures it. Its operating point also carries the test current that cancels the
ideal net current, so that X sits where it integrates: at ff_hot and b = 16 the net current read
with no test current was 0.55 uA off.

## Comparator offset against its 0.03 LSB budget

At b = 16 the core puts about 0.48 pF on X (AC at X with the reset open, a copy of the `mismatch`
deck run by hand, schematic core of that time: 476 fF at tt, 432 fF at ss_cold, 600 fF at ff_hot),
against the plan's 100 to 150 fF. One LSB then moves the held gates G1 and G2 by 18 mV (1.79 mV/uA at
tt, first-cut core), so the comparator's 0.03 LSB is 0.54 mV at its input.

We split the comparator's share by giving mismatch to one group of devices at a time. These runs
used the comparator alone with 420 fF on X, as the core's load at b = 16, with `mm_ok` cleared on
every other device (schematic, scratch decks at tt, bisection of the flip current, 20 samples a
group).

| Devices | Sigma, LSB |
|---|---|
| All (40 samples) | 0.155 |
| Input pair XM1, XM2 | 0.108 |
| Second-stage pair XMD1, XMD2 | 0.101 |
| Latch XMN, XMP, XMPQ | 0.050 |
| Reset switches and dummies | 0.015 |
| Bounds | 0.014 |
| Sampling switches | 0.013 |
| D resets XMR1, XMR2 | 0.011 |

The input pair weighs as much as the second stage. Its gates are held on XCG when the first stage
starts, and the channel that forms then takes a share of their charge, so the pair's 1.1 mV appears
as 1.9 mV at the held input. A larger pair raises that share and loads X through the sampling switch.
Sizing alone got these (same 20 samples, comparator alone; LATCH to CMP at ss_cold for +-0.5 LSB, and
power at tt from a two-decision transient with 420 fF on X):

| Change from the first cut | Sigma, LSB | LATCH to CMP, ss_cold | Power, tt |
|---|---|---|---|
| none | 0.155 (40) | 1.24 ns | 42.5 uW |
| XMD 6u/0.5u | 0.13 (its pair alone 0.062) | 1.40 ns | 48.3 uW |
| XMD 6u/0.5u, latch 2u/0.5u and 1.6u/0.26u | 0.108 | 1.51 ns | 55.8 uW |
| as above, XMT 1.2u/0.2u | 0.097 | 1.67 ns | 49.4 uW |
| XMD 6u/0.5u, pair 32u/0.5u, XCG 80 fF | 0.101 | 1.52 ns | 54.6 uW |
| XMD 4u/0.4u, XCG 80 fF, XMB1 0.15u/6u (kept) | 0.118 | 1.25 ns | 45.6 uW |

A weak tail (XMT 0.6u/0.26u) left the decision unfinished at ss_cold. We kept the last line, the
second-stage pair first as planned, since the power row then had 0.3 uW left. Of the first cut's
42.5 uW in the scratch transient, the first stage took 17 uW, the latch 7.1, the EVAL latch 5.5, the
SR latch 3.6, the bounds and their bias 3.5, the output inverters 2.9, the dummy driver 2.9 and the
tail logic 2.4. The comparator was over the plan's 40 uW before this change.

`cmp` with the kept sizes (signoff sim, comparator schematic) reads LATCH to CMP of 783 ps at tt,
1127 ps at ss_cold and 561 ps at ff_hot, against 749, 1093 and 532 ps before, and 54.3 uW at tt
(51.1 uW before). Run again on this state, it reads 783 ps and 54.3 uW at tt, and 1127 ps and
40.1 uW at ss_cold. The bench decides every second cycle, 240 M
decisions/s against the column's 200 M.

The row stays out of reach by sizing. For a sampled pair, the input-referred current is about
sigma_Vt (C_X + C_h)(C_h + c A) / (C_h T) for a pair of area A, hold capacitance C_h and window T,
with c near 4 fF/um2 (fitted to the input pair's figure above). Its best over A and C_h is about
4 A_VT sqrt(c C_X) / T, some 0.05 LSB at C_X = 0.5 pF for the input pair alone. A pair on X itself,
biased all the time, does not share its charge, but by the same estimate its best is still about
0.035 LSB. Reaching 0.03 LSB needs either a smaller C_X from the core (the bit switches and their
groups add about 14 fF a code step at tt) or offset storage during the reset, for example a
preamplifier whose offset is held while X and XR sit at VCMP. For the gain it needs inside a 1 ns
window, we estimate such a preamplifier at 30 to 60 uW, more than the comparator's budget.

## The comparator's mean and X's load by code

X's load grows with the code, and XR's is fixed (AC, schematic core of that time with three standing
units, scratch decks):

| Corner | C_X at b = 0 | C_X at b = 16 | C_X at b = 23 | C_XR |
|---|---|---|---|---|
| tt | 252 fF | 476 fF | 573 fF | 266 fF |
| ss_cold | 247 fF | 432 fF | 513 fF | 286 fF |
| ff_hot | 287 fF | 600 fF | 731 fF | 261 fF |

Any current or charge that reaches X and XR alike becomes an offset in proportion to C_X / C_XR - 1.
The largest was the bounds' leakage, 0.76 uA a node at tt, 0.08 uA at ss_cold and 2.66 uA at ff_hot
as first cut. With the comparator's new sizes and the first cut's bound bias, the comparator's share
at ff_hot moved from 0.000 LSB at b = 0 to -0.106 LSB at b = 16 (linear interpolation of the held
difference, scratch decks). XMB1 at 6 um instead of 3 um sets LB some 40 mV lower and cuts the
leakage to 0.28, 0.024 and 1.10 uA, and the move at ff_hot to 0.028 LSB. The price is the lower
bound: X falls to -0.0003 V at tt, -0.012 V at ss_cold and 0.010 V at ff_hot in `cmp`'s 250 uA bound
test (signoff sim), against 0.031, 0.014 and 0.047 V before.

We also tried a load on XR switched with the code: per bit a MIM capacitor of 9.1 fF a code step,
switched at its bottom plate by an nMOS on B_k. It moved the change from b = 0 to b = 16 from 0.037 to
0.019 LSB at tt and from 0.035 to 0.011 LSB at ss_cold, but from 0.028 to 0.034 LSB at ff_hot, where
C_X grows half as fast again. It was not kept: it needs the bits at the comparator, loads the bit
drivers, and the fixed load already meets the budget.

The comparator's share with the fixed load (`mismatch`, signoff sim, no mismatch, schematic core of
that time; b = 0 with N = 0, b = 16 and b = 23 with N = 16):

| Corner | b = 0 | b = 16 | b = 23 |
|---|---|---|---|
| tt | +0.007 LSB | +0.045 LSB | +0.077 LSB |
| ss_cold | -0.003 LSB | +0.031 LSB | +0.062 LSB |
| ff_hot | +0.010 LSB | +0.042 LSB | +0.069 LSB |

From b = 0 to b = 16 the offset moves by at most 0.037 LSB, inside the 0.05 LSB systematic budget,
so XR's fixed load is enough for every threshold from 0.5 to 16.5, which answers the pending item
`cx-match`. At b = 23 it moves by up to 0.070 LSB, but codes above 16 are tested only with N = 16, at
least 1.5 LSB from their threshold. The b = 23 runs hold X balanced with a 73 uA test current, since
no count reaches that threshold. The part that still grows with the code may be the DAC's output
conductance (about 65 uS at b = 16 and tt) acting on X's step when the reset opens; we have not shown
that.

## The net current's mean

The first cut's +0.25 LSB held +0.149 LSB of bounds' leakage (see above). The core's own +0.096 LSB at
tt (first-cut core, operating point with probes on the mirror, the DAC and MI, scratch copy of the
`mismatch` deck) was the sum of three parts:

- the mirror's ratio, 2.0044: its output cascode has 0.70 V across it against the input cascode's
  0.26 V, so PB sits 5.8 mV below PA, and the output mains, at 0.24 V near their edge of saturation,
  carry 0.22 % more (+0.037 LSB);
- the DAC's drains 7.1 mV below SL (X 3.2 mV below SL through VCMP's source resistance and the reset
  switch, then 3.8 mV across the bit switch), at 0.038 % a mV, so each DAC unit carries 0.28 % less
  than a cell (+0.047 LSB);
- the unit itself, 4.88 uA against the 5 uA that the LSB is counted in (+0.012 LSB).

The core with three standing units, before the 6/0.6 um mirror units and the feedforward, gave with X
balanced (same method, schematic):

| Corner | Mirror ratio | PA - PB | SL - VCLAMP | DAC drains - SL | From the mirror | From the drains | Net share |
|---|---|---|---|---|---|---|---|
| tt | 2.0047 | 5.6 mV | -3.4 mV | +0.6 mV | +0.043 LSB | -0.005 LSB | +0.051 LSB |
| ss_cold | 2.0033 | 3.1 mV | -17.9 mV | +10.8 mV | +0.030 LSB | -0.077 LSB | -0.033 LSB |
| ff_hot | 2.0086 | 12.2 mV | +11.9 mV | -11.8 mV | +0.081 LSB | +0.118 LSB | +0.202 LSB |

The unit's own scale adds +0.013, +0.013 and +0.003 LSB. At ff_hot SL sits 11.9 mV above VCLAMP, so
the cells' drains sit above the DAC's, and PB sits 12.2 mV below PA. These are the clamp's and the
mirror's, and they are not changed here. VCMP, which the plan lets move by 50 mV, would only follow
the DAC's drains to SL at one corner, since SL's own offset changes sign between ss_cold and ff_hot.
The present extracted core reads net shares of +0.048 LSB at tt, -0.036 LSB at ss_cold and +0.203 LSB
at ff_hot (`mismatch`, signoff sim `--samples 0`, no mismatch).

## The mismatch bench's cost

The CI run spent about 6 CPU minutes a sample in `mismatch`. In a copy of one sample's deck run by
hand with `rusage` (tt, extracted core, sample 1) each decision cost about 20 s: 3.1 s to reload the
circuit after `alterparam`, 2.2 s for the transient's operating point (308 iterations, of which 101
in a direct Newton attempt that always failed before gmin stepping), and 14.7 s for the transient
itself, 846 points held to the 5 ps step and 2042 iterations. Twelve decisions made a sample.

The bench now keeps the same measurement and spends less on each part:

- ITEST is changed with `alter`, so the circuit is loaded once; `option noopiter` skips the failing
  Newton attempt.
- The transient runs with a 50 ps step ceiling and saves only its last 0.1 ns. With a bracket of
  0.005 uA on the same sample, the flip point read 3.1125 uA at 5 ps, 3.1076 at 20 ps, 3.1173 at
  50 ps and 3.1027 at 100 ps, so the ceiling moves it by less than 0.001 LSB.
- The search starts where the test current cancels the core's own net current (read in the first
  operating point), steps 1.25 uA to the side the first decision points to, doubling on a miss up to
  2 LSB, and halves the bracket to 0.04 uA, the old bisection's resolution. A sample takes 7 to 10
  decisions instead of 12.

Same four samples (`signoff sim signoff/rigmac.toml mismatch --corner tt --samples 4`, extracted
core, each sample on a core of its own):

| Sample | err_lsb before | err_lsb now | cmp_lsb before | cmp_lsb now | Time before | Time now |
|---|---|---|---|---|---|---|
| 1 | 0.18945 | 0.18851 | 0.17868 | 0.17773 | 265 s | 50 s |
| 2 | 0.58789 | 0.58996 | 0.33192 | 0.33398 | 316 s | 75 s |
| 3 | 0.15039 | 0.15254 | 0.16386 | 0.16602 | 307 s | 53 s |
| 4 | 0.37305 | 0.37517 | 0.10921 | 0.11133 | 298 s | 43 s |

`net_lsb` is unchanged (0.010775, 0.255976, -0.013472, 0.263842), and every change stays within
0.0022 LSB. The whole command took 1175 CPU-s before and 223 CPU-s now, extraction included.

## Error sigma with the reworked comparator

`mismatch` over 40 samples at tt (`signoff sim signoff/rigmac.toml mismatch --corner tt --samples
40`, extracted core, the bench and comparator above), aggregated with `meas.mismatch`:

| Figure | Sigma | Mean | Row |
|---|---|---|---|
| err_lsb | 0.217 LSB | +0.089 LSB | error_sigma, at most 0.2: missed |
| net_lsb | 0.129 LSB | +0.055 LSB | net_sigma, at most 0.14: met |
| cmp_lsb | 0.162 LSB | +0.034 LSB | cmp_sigma, at most 0.03: missed |

The CI run with the first-cut comparator read 0.236, 0.129 and 0.186 LSB. The net share is the same
to three places, so these are the CI run's draws. The comparator's share fell by 13 %, less than
the comparator alone with 420 fF on X suggested (0.155 to 0.118). The samples averaged 7.7 decisions
and 46 CPU-s each (67 s at most), 31 CPU minutes for the 40. Without mismatch at the same settings
the bench reads `err_lsb` +0.100 LSB at tt, +0.009 LSB at ss_cold and +0.244 LSB at ff_hot, with
comparator shares of +0.053, +0.045 and +0.041 LSB.

The CI run of the state with the DAC's pull-downs (clean clone, 2026-12-26) drew other samples, as
the added devices move the draws: 0.261 LSB in all (mean +0.040), 0.117 LSB for the net current
(+0.035) and 0.207 LSB for the comparator (+0.005). Over 40 samples a sigma is known to about
11 %, so the two runs' comparator shares, 0.162 and 0.207 LSB, differ by about twice that. Both
miss. `error_sigma` and `cmp_sigma` stay on the pending list.

## The column decks' solver

The column decks ran at reltol 1e-4 on ngspice's default sparse solver, and `gates` took about 22
minutes at ss_cold against 4 at ff_hot on the same number of time points. A copy of `gates` cut to
40 ns with `rusage` (schematic comparator, extracted core) showed why: 6608 Newton iterations on
1600 time points at ss_cold and 6928 on 1790 at ff_hot, but 207 s of matrix factorisation at
ss_cold against 10 s at ff_hot. The same ss_cold copy with `.option klu` took 6609 iterations on
the same 1600 points, 2.2 s of factorisation and 72 s in all against 363 s, and X, XR, CMP, VBN and
SL stayed within 11 uV of the sparse run. The column decks (`column`, `column60`, `gates`) and
`power` now select KLU. `column` at tt on the sparse solver took 42 minutes of wall time on the
shared machine and read every code (code_errors 0, cmp_margin_ns 1.143, x_reset_mv 64.2 with the
reset's end read at RSTX's half-supply crossing).

In the CI run of the six-cycle logic (clean clone, 8 cores) `column` took 33 to 36 minutes at each
corner and `column60` 34 minutes, 208 of the run's 296 CPU minutes, and the run took 48.8 minutes of
wall time, both over CI's budget. Two cheaper settings were tried on a 250 ns copy of `column` at
tt: `trtol=14` gave the same 37788 time points (the option had no effect), and reltol 2e-4 gave
29522 against 37788 and 602 s against 750 s, whose decisions we have not checked. Breakpoints every
20 ps through each decision at reltol 1e-3 left the solver at about 4 ps steps there and saved
little (7827 points in the first 60 ns). The cost is not cut yet (`ci-time` on the pending list).

## The integrating node under the kit-cell logic

`gates` with the six-cycle logic (`signoff sim` at each corner, extracted core, reltol 1e-4) read
every code at tt and sf_cold, 17 for both 16s at ff_hot, and 14 for the 15 at ss_cold and fs_hot.
We read X, XR, the trial bits and RSTX through each window:

- The bench's VCMP node (2 pF behind 1 kOhm) swings with each reset. At ff_hot it fell from 0.254
  to 0.201 V in the reset that started b = 23 against N = 16, and at ss_cold X's return from its
  upper bound lifted it by about 30 mV. XR follows VCMP faster than X does (C_XR about 0.27 pF
  against 0.48 to 0.60 pF), so a moving VCMP leaves X and XR apart when the switches open.
- With X and XR some 35 mV below 0.25 V at ff_hot the bounds' leakage lifted XR by about 9 mV/ns
  and X by half that, and the DAC's drains sat below the cells'. The b = 16 window of a 16 moved
  X - XR by -0.4 mV where one unit moves it by about 2.3 mV.
- At ss_cold the trial register's new B reached the DAC 0.3 ns after the reset began and the bit-3
  group took its charge from X 0.33 ns before the reset ended, so X was still 10 to 16 mV from its
  settled level as the window opened, and the window itself lasted 0.46 ns to the clock's fall.

Experiments in `gates` (copies of its deck, or the sources changed for one run), none kept:

| Copy | tt | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| as committed | 0 | 1 (15 as 14) | 2 (16 as 17) | 0 | 1 (15 as 14) |
| bench's VCMP source at 1 mOhm (not a design) | | 1, x_reset 16 mV | 0 (earlier run) | | 0, x_reset 12 mV |
| XR's MIM 275 fF instead of 200 | | 1 (15 as 13) | 0 | 1 (15 as 14) | 1 |
| reset shaper without its third delay gate | | 1 (15 as 11) | | | |
| XR's switch and dummy scaled by C_XR / C_X (3.4 and 1.13 um), so XR lags VCMP as X does | 0 | 1 (15 as 14) | 3 (16 as 17, 15 as 16) | 1 (15 as 14) | 1 (15 as 14) |

x_reset in this table was read at RSTX's half-supply crossing. A stiff VCMP mends the hot corners
but not ss_cold, where the reset ends before X has settled on the new B. Ending the reset earlier makes ss_cold worse, so the window can only grow if B reaches
the DAC earlier.

## A local VCMP line, not kept

A line of the comparator's own (`rigmac_vcmp`, built on a branch and not merged) fed the reset
switches from a pMOS-input error amplifier with a cascoded mirror, a lag network of 390 kOhm and
860 fF, an nMOS pass device into a pMOS diode mirrored ten times into a 20/0.25 um pMOS from VDD, a
3 uA sink and 49 pF of pMOS gates to VDD. It was stable at every corner (crossover 0.4 to 4.5 MHz,
phase margin 35 to 64 degrees with the loop broken in a scratch copy), but a 10 uA step moved its
output 9 to 67 mV and took 870 to 950 ns to settle within 1 mV, so the line followed the average
of the last few hundred ns and not the conversion in hand. In its own bench (the real comparator,
the column's shaper, the ideal SAR's net currents) X ended the near-count resets 20 to 44 mV from
VCMP's source with the switches still closed. In the column `gates` read 3 codes wrong at ff_hot
(16 as 17 twice, 15 as 16) and every code at tt, and `power` at tt read 702.9 uW against 679.0,
about 7 uW of it the line's bias and the rest the resets' average, which the bench's source had
supplied. A line that meets 3 mV against a load that changes with every conversion needs a
crossover near 10 MHz, some ten times the amplifier's current, which the power row cannot take.
The earlier follower line (also on a branch) could only sink, and XR drifted from 0.232 to 0.206 V.

## The decision clocking the trial register, not kept

The reset can only end once the new B has reached the DAC and X has settled, and with B written at
RSTX's rise that was 1.6 ns after the clock at ss_cold, leaving 0.46 ns to the clock's fall. The
comparator has decided long before: LATCH to CMP takes 0.59 to 1.18 ns over the corners
(`cmp_held`), and at ss_cold CMP settled 0.58 ns before the capture edge. We built a form in which
the trial register takes each decision when the comparator reports it.

- `rigmac_cmp` gained an output DEC: an AOI of O1 with CMP and of O2 with CMPB, then an inverter,
  so DEC rose only once the SR latch held the decision. It fell when the next RSTX reset the
  comparator.
- `rigmac_column` buffered CMP (buf_2, the register's five inputs) and passed DEC through a
  dlygate4sd2_1, which covered CMP's three gates to the register's inputs and their setup.
- In `rigmac_sar` B was clocked by DEC, and after k5 it held the whole code, which CODE took at k0.
  testing and last came from a thermometer of RSTX's rises, not from B's marker, since a slow
  decision may write B after the next RSTX.
- `make sar_rtl` and `make sar_gates` read 116 conversions with 0 failures and 18020 samples with no
  unknown output bit.

Two earlier forms of DEC failed in `gates` (`signoff sim`, extracted core). With DEC an inverter on
UND behind a dlygate4sd1 it reached the pins 90 ps after CMP at tt and every capture took the
previous decision (4 codes wrong at every corner). Behind a dlygate4sd3 it came after the next RSTX
at ss_cold, so last, then read from B's marker, missed k5 and no DONE came.

With DEC from the SR latch and the outputs, `gates` read every code at tt, ss_cold, sf_cold and
fs_hot and 16 as 17 twice at ff_hot, with x_xr_start_mv 5.8 to 10.4 and x_reset_mv 14.3 to 28.8 over
the corners. `column` (signoff sim, the register on DEC and last from a thermometer of RSTX's rises)
undid it:

| Corner | Codes wrong of 30 |
|---|---|
| tt | 2: both 11s read 12 |
| ss_cold | 4: every 8 read 7 |
| ff_hot | 8: four 16s read 17, both 11s read 12, 13 read 14, 14 read 15 |
| fs_hot | 2: both 11s read 12 |
| sf_cold | not finished |

`function_tt` was met before, so we went back to the register on RSTX. `power` at tt read 718.9 uW
with the thermometer (logic 129.7 uW), against 679.0 uW without DEC. The column's own supply rose
by 18 uW, from the delay gate, DEC's five clock pins, the buffer and the comparator's new gates
(not split by a run). A Johnson count of three flip-flops in place of the thermometer's five read
706.4 uW (logic 117.2 uW), but `gates` at ss_cold then read the 1 as 0: k5's DEC came as late as
k0's edge, where CODE took B. Taking bit 0 from CMP itself, as the register on RSTX does, passed
`make sar_rtl` and `make sar_gates` and was not run in the column. Why the 11s read 12 with B written early has not been found. One difference that no run has
isolated: at tt B reached the DAC up to 0.6 ns before the reset, so bit 3's group switched while X
floated in the latch half, where before it switched inside the reset.

## The kit-cell logic's timing in the d_cosim decks

With d_cosim's 10 ps bridges `column` saw none of the logic's delay, while the kit-cell SAR in
`gates` raised RSTX 0.35 to 0.8 ns after the clock and put B on the DAC 0.4 to 0.6 ns later (R22).
We put kit cells in the bridges' outputs, one for each cell between the netlist's input and its
output (RSTX through an lgcp_1, LATCH through a buf_1, each B through an lgcp_1, a dlygate4sd1_1 and a
buf_1), and made the reset a block of its own, `rigmac_reset`: three delay gates after the logic's
RSTX rises, a nor2b_1 ends the pulse, so that the reset lasts until the new B has reached the DAC.
With these, the six-cycle logic and reltol 1e-4, `column` read every code at tt and ff_hot (CI
run), where ff_hot had read both 11s as 12 before. The cold corners now read every 8 as 7, which the
earlier decks did not show (design notes, eight read as seven); no run has separated the three
changes.

The two decks still do not see one timing. From the clock at the column's CLK pin to half supply
(CI run, median of RSTX's rises, range over B's edges within 2 ns of a clock edge):

| Corner | RSTX, `column` | RSTX, `gates` | B, `column` | B, `gates` |
|---|---|---|---|---|
| tt | 295 ps | 415 ps | 347 to 512 ps | 552 to 762 ps |
| ss_cold | 450 ps | 666 ps | 535 to 797 ps | 883 to 1234 ps |
| ff_hot | 221 ps | 285 ps | 259 to 368 ps | 383 to 549 ps |

The cells in the bridges' outputs carry almost no load, where the netlist's RSTX drives six clock
pins and its B outputs drive the column's bit buffers, so the d_cosim decks lead by 64 to 216 ps on
RSTX and by up to 440 ps on B. Matching them needs those loads in the decks and a `column` run at
each corner to check; it stays open (`cosim-timing` on the pending list).
