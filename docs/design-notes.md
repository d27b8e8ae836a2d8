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
