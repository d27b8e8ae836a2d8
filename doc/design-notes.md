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
stays above 0.031 V in `cmp`'s bound test at tt (0.014 V at ss_cold; signoff sim) and above 0.063 V
in `column` at tt (0.050 V at ss_cold; signoff run).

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

## Eight read as seven, and the CI run's length

The CI run of this state (`signoff run signoff/rigmac.toml` on a clean clone, extracted core) read
the count 8 as 7 in `column` at every corner (twice at tt, three times at ss_cold, sf_cold and
ff_hot, with 12 read as 11 once at fs_hot). The test T = 8 comes after b moves from 15 to 7, when bit
3's group of 16 units turns off and its compensation devices' sources and drains rise to VDD. A code
that reads low is a DAC current that is too large, which fits VBN kicked up by that rise (see the
note on the DAC bits); we have not yet run the waveforms of that test to show it.

That run also went past CI's 45 minutes: `column` on the extracted core took about 40 minutes a
corner with five corners and the mismatch samples sharing the 8 cores, and `mismatch` about 6 CPU
minutes a sample. Its last lines were not in when this state was recorded; the README quotes the
parts that were.
