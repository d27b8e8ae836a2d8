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
cells, several mV on VBN with a recovery time of hundreds of ns). We added a keeper to every cell: two
pMOS devices, on while ACT or the weight is low, feed the source device through a diode-connected nMOS,
so the source keeps its current and stays near saturation whether or not it is counted. In `step` at
ss_cold (0 to 16, code 0) VBN then moves by under 1 mV. The keeper draws up to 5 uA for every cell
that is not counted, which costs no power at full activity. Its diode is long and narrow (see the
next notes), so RD rests near the source's knee at low supply and near 0.2 V at 1.32 V.

## Mirror length and headroom

The plan asks for L >= 1 um in the mirror. At the W/L that the cold-corner headroom needs (Vov near
0.18 V at 85 uA, W/L = 100), L = 1 um puts 2.8 pF on the gate line and a time constant near 3 ns, far
past the 0.6 ns line. The mirror uses L = 0.5 um, five 10 um instances a unit, about 0.7 pF on the gate
line. Length mismatch (2 nm an instance) then adds about 0.2 % to the ratio sigma.

Against the plan's line of 0.6 ns and 0.6 %, the `mirror` bench (the mirror alone at N = 16, ideal
input, X held at VCMP; `signoff sim` at each corner named) reads a time constant of 0.51 ns at tt,
0.45 ns at ss_cold and 0.65 ns at ff_hot, the slowest, where the hot pMOS has the least gm; and a
ratio error sigma over 40 mismatch samples of 0.600 % at tt (0.67 % at ss_cold, 0.54 % at ff_hot).
Both sit on or just past the line, and both stay on the pending list. The plan's way out is to buffer
the gate line rather than trade one figure against the other; the whole error sigma at threshold
16.5, with this mirror in it, is 0.195 LSB of the 0.2 allowed (`mismatch`, signoff run at tt).

## Mirror input cascode in triode at low current

At ff_hot the input cascode of the wide-swing mirror falls into triode at low counts (Vds 4 mV at
N = 0), because the hot, fast pMOS threshold (0.23 V) is smaller than the main device's Vsd plus the
cascode's Vdsat. The two main devices then see different Vsd and the ratio moves with the count. A
lower VCP makes it worse, since the main devices' Vsd grows while their Vsg does not. We kept VCP at
VDD - |Vt| - 0.35 V (0.3/0.5 um diode at one unit), which gives the smallest gain error over the
corners: 0.82 % at ff_hot, 0.35 % or less elsewhere (`transfer`, signoff run). INL stays at or below 0.035 LSB.

## Booster offset and loop stability

With 1 um mirrors in the booster, SL settled 8.5 mV above VCLAMP at ff_hot, which put the cells'
drains 8 mV above the DAC's and added 0.5 % of gain error. Longer (2 um) mirrors cut the offset but put
two poles near 100 MHz, and with three-times copies for slew the phase margin fell to 12 deg. The
booster now has 1 um mirrors with two-times copies into its output and 0.2 pF at VG: phase margin 54 to
70 deg and 51 to 66 MHz over the five corners (`loop`).

## Reference current above the supply at power-up

The first `startup` run at ss_cold took 2.4 us: the bench's ideal 5 uA source charged VBN to 2.8 V
while the supply was still below the replica switches' threshold, and VBN then had to come down. A
real reference cannot rise above its supply, so the bench now feeds IREF through a pMOS mirror. The
bias itself is unchanged.

## Slow settling on a full-scale step

The first `step` run at ss_cold (0 to 16 rows, code 0) settled to 0.25 LSB in 11.4 ns against the
4 ns row, and `column` at tt read 15 for the first 16 after a 0. Three causes showed in the
waveforms:

- VCP, the mirror's cascode gate line, jumped 146 mV at tt, because the twenty cascode gates take
  about 0.2 pC from it when the mirror current rises 17 times, and its diode at 5 uA has some 20 kOhm.
  The mains then fell out of saturation and the ratio crept back over 30 ns. A 6 pF MIM capacitor on
  VCP (to VSS, so that VCP starts low and the diode charges it fast at power-up) holds it within
  6 mV. `step` at ss_cold went from 11.4 to 5.1 ns, and `column` at tt reads every code.
- SL first jumps up (115 mV at tt, 190 mV at ff_hot) as the keepers' drains, held at VDD less a
  diode drop, empty into it, and the booster pulls VG down before the cells' current arrives. With
  that keeper `column` read 15 for the first 16 after a 0 at ff_hot and fs_hot. A long, narrow keeper
  diode (0.15/2 um) cannot pass 5 uA with much less than VDD - 0.2 V across it, so RD rests near 0.2 V
  at 1.32 V and at the source's knee at 1.08 V, and the jump shrinks. In `step` the error over the
  first integration window (5.2 to 6.25 ns) went from -22..-0.5 uA to -12..+2.5 uA at ff_hot;
  `step` at ss_cold went from 5.09 to 5.79 ns, since the source now leaves saturation a little.
- The booster then slews VG up by about 0.12 V with 20 uA into 0.3 pF, while SL dips near 0.15 V.
  A smaller compensation capacitor (0.15 pF) raised the bandwidth but left more overshoot (5.4 ns)
  and 46 deg of phase margin, so it was not kept. More booster current would help, but the power row
  has no room left (719.7 uW of 720 at tt).

The row stays on the pending list with these attempts: 11.4, 5.09, 5.41 (not kept) and 5.79 ns.

## DAC bits kicking VBN

Each DAC group sits under a series switch and collapses to ground when its bit is off, as planned
(no dump, for power). When a group turns on, its units leave triode and their channel charge lifts
VBN: `column` at tt shows VBN moving up to 14.7 mV within a conversion. Cells and DAC share VBN, so
the error at X is the kick times the net current (one unit at a threshold), and no code error came
of it at tt. It is listed against R5.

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

The signoff run at every corner read one code wrong in `column` at ff_hot and at fs_hot: frame 23,
the first 16 after a 0, read 15; tt, ss_cold and sf_cold read every code. The first test (T = 16,
threshold 15.5, half an LSB = 5 uA at X) integrates from 5.2 to 6.25 ns after the ACT edge.
`step` at ff_hot with SL, VG and MI saved (`signoff sim` at ff_hot, the nodes added to a copy of its
deck) shows the summed current arriving late: SL first rises from 0.26 to 0.37 V as the sixteen read
ports' inner nodes empty into it, so the booster pulls VG down for half a nanosecond; SL then falls
to 0.14 V, and VG has to climb 0.16 V (0.32 to 0.48 V, the pass device's gate swing from 1 to 17
units) at about 32 mV/ns, the booster's whole output current (20 uA) into the compensation capacitor
and the pass gates. The current at X first comes within 2.5 uA of its final value 5.5 ns after the
edge, overshoots by 4.3 uA and stays within 2.5 uA from 8.1 ns (5.8 ns at ss_cold, the row's corner).
In that run the first window's current averages 0.5 uA short, starting 8 uA short. `column` drives
ACT through kit inverters and wire loads and has the DAC and comparator on X; it was not rerun with
these nodes saved, so how the last few uA were lost there is not shown.

The long keeper diode (see the settling note) was the first attempt at this fault; SL's first jump
at ff_hot went from 190 to 110 mV, but the slew stayed. The booster is class A, so its slew current
equals its standing output current, and the power row has 0.3 uW left at tt. The fix that remains is
a class-AB output for the booster (slew current not bound to the tail), paid for out of the logic's
244 uW. The row `conversion_40ms` stays on the pending list with these figures, beside `settling`.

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

`power` (signoff sim at tt, reltol 1e-4) now reads 628.2 uW in all and 179.7 uW for the logic with
its buffer, against 719.7 and 243.7 (without the buffer) before. The plan's 650 uW total is met; the
160 uW logic line is not. Attempts, each from a copy of `power` split by group at tt:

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
the DAC, which this change does not touch. Until it is built `function_tt` fails.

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

## SAR on kit cells in the loop at ff_hot

The new `gates` bench runs the column with the synthesised SAR on kit-cell transistors through 16
after 0, 15 after 16, 16 after 15 and 1 after 16 (`signoff sim`, schematic, about 5 minutes a corner
on one core). At tt it reads 15 for both 16s, from the kick described above. At ff_hot it reads 15,
13, 15 and 2 (code_errors = 4). A copy of the SAR that keeps b = 15 from c0, as before the R16
change, still reads 17, 16, 15 and 2 at ff_hot (the same bench on that copy's netlist): the last test
of 16 (b = 16, threshold 16.5) says yes as the 2-unit group turns off at c10, so every change of B
still kicks VBN enough at ff_hot to move a decision by one code. Both wait for the DAC's fix for R16;
the row `gates_code_errors` stays on the pending list.
