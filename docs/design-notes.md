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
so the source keeps its 5 uA and stays saturated whether or not it is counted. Its drain then swings
only between about 0.23 and 0.6 V. In `step` at ss_cold (0 to 16, code 0) VBN moves by 1.3 mV and is
back within 0.1 mV by 15 ns. The keeper draws 5 uA for every cell that is not counted, which costs no
power at full activity.

## Mirror length and headroom

The plan asks for L >= 1 um in the mirror. At the W/L that the cold-corner headroom needs (Vov near
0.18 V at 85 uA, W/L = 100), L = 1 um puts 2.8 pF on the gate line and a time constant near 3 ns, far
past the 0.6 ns line. The mirror uses L = 0.5 um, five 10 um instances a unit, about 0.7 pF on the gate
line. Length mismatch (2 nm an instance) then adds about 0.2 % to the ratio sigma.

## Mirror input cascode in triode at low current

At ff_hot the input cascode of the wide-swing mirror falls into triode at low counts (Vds 4 mV at
N = 0), because the hot, fast pMOS threshold (0.23 V) is smaller than the main device's Vsd plus the
cascode's Vdsat. The two main devices then see different Vsd and the ratio moves with the count. A
lower VCP makes it worse, since the main devices' Vsd grows while their Vsg does not. We kept VCP at
VDD - |Vt| - 0.35 V (0.3/0.5 um diode at one unit), which gives the smallest gain error over the
corners: 0.6 % at ff_hot, 0.3 % or less elsewhere (`transfer`). INL stays at or below 0.035 LSB.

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

## Summing line dip on a full-scale step

In `step` at ss_cold SL dips by 110 mV when all 16 rows turn on, because the booster must slew VG by
about 100 mV (the clamp's Vgs from 5 to 85 uA) through 0.3 pF. The summed current settles to
0.25 LSB in 11.4 ns against the 4 ns row. This row is on the pending list.
