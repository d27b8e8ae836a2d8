# Crossings

The five corners of the specification pair slow silicon with low supply and cold, and fast with high
supply and heat. We also ran each block's shortest bench once at the crossings that the ranges
allow: slow at 1.32 V and -40 C, fast at 1.08 V and 105 C, fs at 1.32 V and 105 C, and typical
transistors with the passives (resistors and MIM capacitors) at their worst and best sections. These
runs are outside CI. The first three are `signoff sim signoff/rigmac.toml BENCH --corner C --at
vdd=V` on the extracted core. For the passives, the typical deck that `signoff sim` wrote was run
again by ngspice with `res_wcs cap_wcs` (or `bcs`) in place of `res_typ cap_typ`, and its post was
run on the result. All runs were made on 2026-12-25 from the sources of the CI run in the README.

| Bench | Point | Figure | Verdict |
|---|---|---|---|
| `transfer` | ss, 1.32 V, -40 C | excursion 5.7 mV, INL 0.003 LSB, gain error 0.17 % | met |
| `transfer` | ff, 1.08 V, 105 C | excursion 10.9 mV, INL 0.024 LSB, gain error 0.21 % | met |
| `transfer` | fs, 1.32 V, 105 C | excursion 10.1 mV, INL 0.009 LSB, gain error 0.60 % | rows met; gain error past the plan's 0.5 % |
| `transfer` | tt, passives wcs and bcs | excursion 7.9 mV, INL 0.001 LSB, gain error 0.12 % (both) | met |
| `loop` | ss, 1.32 V, -40 C | phase margin 53 deg, crossover 108 MHz | row met, plan's lines missed |
| `loop` | ff, 1.08 V, 105 C | 52 deg, 89 MHz | row met, plan's lines missed |
| `loop` | fs, 1.32 V, 105 C | 49 deg, 98 MHz | row met, plan's lines missed |
| `loop` | tt, passives wcs / bcs | 54 / 50 deg, 94 / 107 MHz | row met, plan's lines missed |
| `step` | ss, 1.32 V, -40 C | 0 to 16 in 5.18 ns; SL dip 78 mV, rise 81 mV | **missed**: over the 4 ns of the settling row |
| `step` | ff, 1.08 V, 105 C | 5.12 ns; dip 38 mV, rise 108 mV | plan's 3.5 ns missed (the row's corner is ss_cold) |
| `step` | fs, 1.32 V, 105 C | 3.57 ns; dip 51 mV, rise 117 mV | plan's 3.5 ns missed |
| `step` | tt, passives wcs / bcs | 3.14 / 2.94 ns; dip 62 / 58 mV | met but for the dip at wcs |
| `startup` | ss 1.32 V / ff 1.08 V / fs 1.32 V | 0.98 / 1.54 / 1.56 us | met |
| `startup` | tt, passives wcs / bcs | 1.30 / 1.15 us | met |
| `cmp` | ss 1.32 V / ff 1.08 V / fs 1.32 V | no wrong decision; 662 / 737 / 649 ps to decide | met |
| `cmp` | tt, passives wcs / bcs | no wrong decision; 748 / 749 ps | met |

The step at the slow corner with the high supply is the one case where a block misses a row. Its
waveforms (SL, VG and MI saved by the deck) show VG overshooting its final level by 26 mV and SL
rising 24 mV above its own before both settle over about 4 ns, while the current at X stays 3 to
6 uA short. The feedforward's charge is a fixed capacitor times the swing of the keeper node, which
grows with VDD, while the gate swing the clamp needs does not. The case stays on the pending list as
`crossing-ss-high-supply` until the feedforward's charge no longer follows the supply.
