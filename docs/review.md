# Review findings and what covers them

The plan was reviewed before any circuit was drawn, and the findings R1 to R10 were fixed in it (see
"rigmac architecture" and "rigmac design review of the plan"). This table names, for each finding,
the test or run of this project that shows it closed, and its result. Figures are from the schematic;
each names its bench and corner. "signoff run" is the run that CI made on a clean clone on
2026-12-25; "signoff sim" is a run of one bench at the corner named, made on the same day from the same
sources. A finding whose run is missing or unmet stays open.

| # | Finding | Test or run | Result | State |
|---|---|---|---|---|
| R1 | d_cosim and bridge delays default to 1 ns, so every bit took the last decision | Every delay and edge is 10 ps in `benches/cosim_smoke.sp`, `column`, `column60`; `cosim_smoke` prints the clock-to-LATCH delay and returns its pattern; `column` at every corner | `cosim_smoke` (signoff sim): 149 ps clock to LATCH at tt, 209 ps at ss_cold, codes 16, 21, 10, 0, 31 as driven, 5 DONE pulses; `column` (signoff run): 0 wrong codes of 47 at tt, so `function_tt` is met | closed |
| R2 | LATCH to capture in half a cycle did not fit | Capture a full cycle after LATCH (logic); `column` prints `cmp_margin_ns`, the least time from CMP's last move to its capture edge, at every corner | `column` (signoff run): 0.83 ns at ss_cold, the least, 1.26 ns at tt (at least 0.1 ns needed); `cmp` (signoff sim): CMP settles at most 1.09 ns after LATCH's mid-rise at ss_cold. The logic runs in d_cosim, so the real gates' clock-to-LATCH delay is not in this margin: that is the `latch-loop` item of the pending list | closed in `column`; the real gates' share open |
| R3 | Power over 720 uW, and unseen logic power | Series-switched DAC, s = 1, four flip-flops on the free clock; `power` runs the synthesised SAR on kit-cell transistors | `power` (signoff run) at tt: 719.7 uW in all, 243.7 uW of it logic, no code error | closed, 0.3 uW of margin |
| R4 | Copies on the X side did not see their originals' drains | VCMP = 0.25 V, series switches of 5 mV, wide-swing mirror; `transfer` prints `gain_err_pct` and the Vds - Vdsat margins of clamp, mirror and DAC at N = 0 and 16 | `transfer` (signoff run): gain error 0.11 % (ss_cold) to 0.82 % (ff_hot); the mirror's least Vds - Vdsat at N = 0 is -224 mV (ff_hot) to +14 mV (ss_cold), negative at every corner but ss_cold (its input cascode in triode at low current), and the DAC's least margin is -2.5 mV at ff_hot and -18 mV at fs_hot (see the design notes) | open: gain error over the 0.5 % budget at ff_hot |
| R5 | X swinging rail to rail leaves a memory | Bounds on X, the 2x cascode; `column` prints `x_min_v`, `x_max_v`, `vbn_drift_mv` and `mi_drift_mv` over the sequences 11 and 8 after 0 and 16 | `column` (signoff run): X from 0.050 to 0.651 V (ss_cold), VBN drifts up to 16.9 mV and MI up to 40 mV within a conversion (ff_hot) | open: X leaves the 0.15 to 0.55 V window |
| R6 | Random budget, mirror time constant and settling | s = 1, mirror sized for 0.6 % and 0.6 ns; `step` at its row's corner; `mismatch` over 40 samples; `mirror` at every corner and over 40 samples | `step` (signoff run) 5.79 ns at ss_cold, 8.15 ns at ff_hot (signoff sim); `mismatch` (signoff run) sigma 0.195 LSB of 0.2; `mirror` (signoff sim) 0.65 ns at ff_hot, ratio sigma 0.600 % at tt | open: settling, and the mirror on its line |
| R7 | The mismatch ramp lost flips and cost hours | `mismatch`: operating point of the net current plus a bisection of the flip point over -1.5 to +2.5 LSB; a run with no flip fails | `mismatch` (signoff run): all 40 samples found their flip; the planted 0.4 LSB offset case is not built yet (fault items on the pending list) | open |
| R8 | A NAND SR latch after a pMOS StrongARM reads 1 in precharge | NOR SR latch; `cmp` applies +-0.5 LSB in both orders and reads CMP a quarter cycle after LATCH falls | `cmp` (signoff sim) at tt and ss_cold: no wrong decision | closed |
| R9 | DONE held high; a first-frame DONE; all-ones weights hid writes | One-cycle DONE, none in the first frame; the Icarus bench checks one DONE per 12 cycles with CODE stable; `column` writes a pattern over its complement, reads it back row by row and counts DONE pulses | `sar_rtl` (signoff run): 0 failures, 0 unknowns; `column` (signoff run) at tt reads the pattern back with one DONE a conversion | closed |
| R10 | Headroom at the corners and the VBN decoupling | `transfer` prints `clamp_margin_mv` and `booster_margin_mv` at N = 0 and 16 at every corner; `startup` at every corner | `transfer` (signoff run): clamp margin at least 163 mV, booster margin at least 208 mV (ss_cold, N = 16); `startup` (signoff run) 1.08 to 1.47 us (ff_hot) against 2 us | closed |
