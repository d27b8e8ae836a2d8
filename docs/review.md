# Review findings and what covers them

The plan was reviewed before any circuit was drawn, and the findings R1 to R10 were fixed in it (see
"rigmac architecture" and "rigmac design review of the plan"). This table names, for each finding,
the test or run of this project that shows it closed, and its result. Figures are from the schematic;
each names its bench and corner. A finding whose run is missing or unmet stays open.

| # | Finding | Test or run | Result | State |
|---|---|---|---|---|
| R1 | d_cosim and bridge delays default to 1 ns, so every bit took the last decision | Every delay and edge is 10 ps in `benches/cosim_smoke.sp`, `column`, `column60`; `cosim_smoke` prints the clock-to-LATCH delay and returns its pattern; `column` at tt | cosim_smoke at tt: 149 ps clock to LATCH, codes 16, 21, 10, 0, 31 as driven; `column` tt: see the README | closed when `function_tt` is met |
| R2 | LATCH to capture in half a cycle did not fit | Capture a full cycle after LATCH (logic); `column` prints `cmp_margin_ns`, the least time from CMP's last move to its capture edge, at every corner | tt 1.12 ns (at least 0.1 ns needed); ss_cold from the CI run | open until ss_cold is read |
| R3 | Power over 720 uW, and unseen logic power | Series-switched DAC, s = 1, four flip-flops on the free clock; `power` runs the synthesised SAR on kit-cell transistors | `power` tt: 713.7 uW in all, 243.5 uW of it logic, no code error | closed, 6 uW of margin |
| R4 | Copies on the X side did not see their originals' drains | VCMP = 0.25 V, series switches of 5 mV, wide-swing mirror; `transfer` prints `gain_err_pct` and the Vds - Vdsat margins of clamp, mirror and DAC at N = 0 and 16 | gain error 0.14 to 0.6 % over the corners; the mirror's input cascode is in triode at N = 0 (see the design notes) | open: gain error over 0.5 % at ff_hot |
| R5 | X swinging rail to rail leaves a memory | Bounds on X, the 2x cascode; `column` prints `x_min_v`, `x_max_v`, `vbn_drift_mv` and `mi_drift_mv` over the sequences 11 and 8 after 0 and 16 | tt: X from 0.067 to 0.56 V, VBN drifts 14 mV within a conversion | open: the lower bound sits below 0.15 V |
| R6 | Random budget, mirror time constant and settling | s = 1, mirror sized for 0.6 % and 0.6 ns; `step` at every corner; `mismatch` over 40 samples | `step` ss_cold 11.4 ns; `mismatch` from the CI run | open: settling |
| R7 | The mismatch ramp lost flips and cost hours | `mismatch`: operating point of the net current plus a bisection of the flip point over +-2 LSB; a run with no flip fails | bisection in `benches/mismatch.sp`; the planted 0.4 LSB offset case is not built yet | open |
| R8 | A NAND SR latch after a pMOS StrongARM reads 1 in precharge | NOR SR latch; `cmp` applies +-0.5 LSB in both orders and reads CMP a quarter cycle after LATCH falls | `cmp` tt: no wrong decision | closed |
| R9 | DONE held high; a first-frame DONE; all-ones weights hid writes | One-cycle DONE, none in the first frame; the Icarus bench checks one DONE per 12 cycles with CODE stable; `column` writes a pattern over its complement, reads it back row by row and counts DONE pulses | `sar_rtl`: 0 failures, 0 unknowns; `column` tt reads the pattern back | closed |
| R10 | Headroom at the corners and the VBN decoupling | `transfer` prints `clamp_margin_mv` and `booster_margin_mv` at N = 0 and 16 at every corner; `startup` at every corner | tt: clamp 319 mV, booster 376 mV at N = 16; `startup` ss_cold 1.11 us | closed at tt; corners from the CI run |
