Design review
=============

The plan was reviewed three times. The first round read the specification and the plan before any
circuit and gave R1 to R10. The second round read the first circuits and gave cases 2.1 to 2.3, each
checked with the shortest simulation that shows it. The third read the first cut's netlists, benches
and ``column`` waveforms and gave R11 to R16. The reviewers worked concrete cases by hand; nothing was
simulated in the reviews themselves. Every fix went into the plan, and none eased a requirement.

The table keeps, for each finding, the failing case, its severity, the fix, the test or run that
covers it, the result of that run and the state. "signoff run" is the run of both configurations
recorded in the README; "signoff sim" is one bench at the corner named, from the same sources unless
said. Figures are from the schematic except where the extracted core is named. A finding whose run
is missing or unmet stays open, and its row is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 20 7 20 16 22 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
     - State
   * - R1
     - d_cosim and bridge delays default to 1 ns; every bit takes the previous decision.
     - fatal
     - Every d_cosim and bridge delay and edge set to 10 ps; kit buffers give the real delay.
     - ``cosim_smoke`` and ``column`` at tt.
     - ``column`` reads every code at tt (signoff run).
     - closed
   * - R2
     - LATCH to capture in half a cycle does not fit at ss_cold.
     - fatal
     - CMP captured a full cycle after LATCH rises (A and B cycles).
     - ``column`` prints ``cmp_margin_ns`` at every corner; ``gates`` runs the kit-cell logic.
     - ``gates`` (signoff sim, extracted core): CMP settles 0.93 ns before its capture at tt and
       1.20 ns at ff_hot with the real gates in the loop.
     - closed
   * - R3
     - Power over 720 uW; logic power unseen in d_cosim.
     - binding row
     - Series-switched DAC, at most six free-running flip-flops; ``power`` runs the synthesised SAR on
       kit-cell transistors.
     - ``power`` at tt.
     - See R11.
     - see R11
   * - R4
     - X-side copies do not see their originals' drains; gain error 1 to 3.5 %.
     - fatal at ss_cold
     - X reset to VCMP = 0.25 V, 5 mV series switches, wide-swing mirror.
     - ``transfer`` prints ``gain_err_pct`` at every corner; ``headroom`` the device margins.
     - Gain error within 0.5 % at the cold corners and tt, near 1 % at ff_hot, where the mirror's input
       cascode is in triode at low counts (design notes, mirror input cascode).
     - open (``gain_error``, ``device_margin``)
   * - R5
     - X swings rail to rail and leaves a memory in the next decision.
     - code error
     - Bounds on X with copies on XR, the 2x cascode; the SAR holds B at 0 while the sum settles.
     - ``column`` prints X's range and the VBN and MI drift within a conversion.
     - See R16.
     - see R16
   * - R6
     - The random budget does not close; the mirror's time constant.
     - binding row
     - Mirror sized against 0.6 % and 0.6 ns.
     - ``mirror`` (time constant and ratio sigma over 40 samples) and ``mismatch``.
     - ``mirror`` on the core: 0.49 ns and 0.37 % at tt (signoff sim).
     - see R14
   * - R7
     - A ramp loses flips beyond +-0.5 LSB and costs hours.
     - check cannot run
     - Operating point of the net current plus a bisection of the flip point; no flip fails the run.
     - ``mismatch``.
     - Every sample finds its flip (signoff run).
     - closed
   * - R8
     - A NAND SR latch reads 1 through every precharge.
     - fatal
     - NOR SR latch, CMP = 1 when X > XR.
     - ``cmp``.
     - No wrong decision at tt and ss_cold (signoff sim).
     - closed
   * - R9
     - DONE held high, a first-frame DONE, writes not shown.
     - fatal
     - One-cycle DONE, none in the first frame; a written pattern read back row by row.
     - ``sar_rtl`` and ``column``.
     - 0 failures and 0 unknowns; one DONE a conversion (signoff run).
     - closed
   * - R10
     - Headroom at the corners; VBN decoupling against start-up.
     - binding rows
     - Mirror overdrive near 0.2 V, clamp L of 0.5 um, a booster output reaching VG, VBN decap at
       most 8 pF.
     - ``headroom`` (clamp and booster margins) and ``startup`` at every corner.
     - Clamp and booster margins positive at every corner; start-up within its row (signoff run).
     - closed
   * - 2.1
     - Activating the cells kicks VBN, so the summed current cannot settle in 4 ns.
     - binding row
     - A keeper holds each source device's current while its cell is not counted; it now ends in a
       follower on VKP that parks RD at SL's potential.
     - ``step`` at every corner.
     - See R13.
     - see R13
   * - 2.2
     - No row times the LATCH-to-CMP loop through the real logic at the slow corner.
     - code error at ss_cold
     - ``gates`` runs the column with the synthesised SAR on kit-cell transistors at every corner.
     - ``gates``; the flow's constraint on CMP's arrival comes with the SAR flow.
     - ``gates`` reads every code at tt and four wrong at ff_hot, from VBN's kicks (R16).
     - open until the SAR flow (``latch-loop``)
   * - 2.3
     - C_X changes with the code, which a fixed XR cannot match.
     - code error
     - The comparator samples X and XR onto held copies before it decides.
     - ``mismatch`` without mismatch at b = 0, 16 and 23, at tt, ss_cold and ff_hot, with XR's fixed
       load, and once with a load on XR switched with the code.
     - The comparator's offset moves at most 0.037 LSB from b = 0 to b = 16 with the fixed load
       (design notes, the comparator's mean and X's load by code); the switched load was not kept.
     - closed
   * - R11
     - The power row's margin is 0.3 uW; the logic's clock input is charged from the bench.
     - binding row
     - The logic and its own clock input buffer within 160 uW; the whole column within 650 uW.
     - ``power`` at tt, reltol 1e-4, prints ``power_uw`` and ``power_logic_uw``.
     - 696.3 uW in all, 167.3 uW of it the logic with its own clock buffer (signoff sim at tt,
       extracted core); the logic's split and four attempts in the design notes.
     - power row met; plan's 160 and 650 uW open
   * - R12
     - Benches go blind once the core is drawn: device parameters, sub-blocks built in the decks.
     - check cannot run
     - Rows' benches read node voltages; device margins in the schematic-only ``headroom`` deck; the
       core brings out VGO and VG; ``loop`` and ``mirror`` instantiate the core.
     - ``signoff run`` with the core drawn: every bench on the extracted core.
     - ``transfer``, ``loop``, ``mirror``, ``step`` run on the extracted core (signoff run).
     - closed
   * - R13
     - Settling is a bandwidth problem: slow crossover, SL jumping at the ACT edge, then dipping.
     - binding row
     - Small pass device, class-AB (adaptive tail) booster, keeper follower, three standing units,
       and a feedforward from the keepers into the booster's pull-up mirror.
     - ``step`` both ways at every corner with ``settle_ns``, ``sl_dip_mv``, ``sl_rise_mv``; ``loop``.
     - Extracted core, signoff sim: 2.90 ns at ss_cold, 3.03 ns at tt, 4.17 ns at ff_hot; the
       16-to-0 step, SL's rise and the crossover miss the plan's lines (design notes, settling).
     - settling row met; plan rows open
   * - R14
     - Error sigma 0.195 of 0.2; the comparator side five times its budget.
     - binding row
     - Enlarge the larger share first; print both shares from the same samples.
     - ``mismatch`` at tt, 40 samples, with the split.
     - With the reworked comparator (larger second-stage pair and hold capacitors) and the DAC's
       second inverters, 0.260 LSB in all, 0.149 LSB for the net current and 0.197 LSB for the
       comparator (40 samples at tt, extracted core, CI run; 0.261, 0.117 and 0.207 LSB before the
       DAC's new devices changed the draws, 0.217, 0.129 and 0.162 LSB on other draws, signoff sim);
       the estimate of the best a sampled pair can do is in the design notes.
     - open (``error_sigma``, ``cmp_sigma``, ``net_sigma``)
   * - R15
     - The excursion row is static, while SL moves 230 mV during a step.
     - row of the plan
     - ``step`` prints SL's dip and rise as the project's own rows.
     - ``step`` at every corner.
     - Dip within 60 mV at the cold corners, rise 60 to 120 mV (extracted core, signoff sim).
     - open (``sl_dip``, ``sl_rise``)
   * - R16
     - VBN moves with X and with every change of B; the first 16 after a 0 reads 15 hot.
     - code error
     - Compensation devices on VBN cancel each group's channel charge as it switches, and a pull-down
       on each group's node makes the group turn off with them; from bit 2 up the group's switch is
       driven from the bit's complement through a second inverter, so that the group turns on while
       the compensation devices take its charge. (B held at 0 while the sum settles, switched bounds
       and a NOR on the compensation devices were tried and not kept.)
     - ``vbn`` (code steps as in a conversion); ``column`` prints VBN's step at each reset and capture;
       short ``column`` records with VBN, VCMP, XR, SL, MI and the groups' nodes saved.
     - ``column`` reads every code at tt, ss_cold, sf_cold and fs_hot and both 11s as 12 at ff_hot;
       ``vbn`` 0.34 to 0.62 LSB (signoff run, extracted core; design notes, eight read as seven and
       eleven read as twelve).
     - open (``vbn_memory``, ``conversion_40ms``)
   * - R17
     - The error sigma, met at the first landing, reads 0.260 LSB; the comparator's share in the column
       exceeds the comparator alone.
     - row once met
     - Comparator share <= 0.07 LSB (offset stored during the reset, or a first stage with gain of 8
       or more); the excess found group by group inside the column's deck.
     - ``mismatch`` at tt, 40 samples, with the split; the group-by-group table.
     - Not yet worked on.
     - open (``error_sigma``, ``cmp_sigma``)
   * - R18
     - VCMP's node sags with each reset, so X ends its resets short of VCMP's source and the DAC's
       drains sit below the cells'.
     - code error
     - A local low-impedance VCMP line; X within 3 mV of VCMP's source at the end of every reset whose
       net current is within two units.
     - ``column`` prints ``x_reset_mv`` at every corner, ``gates`` too; the line's own benches.
     - A sourcing line (amplifier, mirrored pass device, 49 pF of pMOS gates) was stable but settled in
       some 900 ns, read 3 codes wrong in ``gates`` at ff_hot and took ``power`` to 702.9 uW
       (signoff sim, not kept). ``x_reset_mv`` 58.3 at tt in ``column``, 25 to 39 over the corners in
       ``gates``; ``gates`` reads both 16s as 17 at ff_hot. The bench's VCMP at 1 mOhm, an experiment,
       mended ff_hot and fs_hot but not ss_cold (signoff sim, extracted core; design notes, the
       integrating node under the kit-cell logic).
     - open (``x_reset``, ``gates_code_errors``)
   * - R19
     - Every change of B steps VBN by 6.6 to 9.8 mV at each reset and capture, and VCP and VBP drift
       after it.
     - code error
     - The cancelling charge timed with the group's own; VBN's step <= 2 mV; VCP and VBP shielded.
     - ``column`` prints VBN's steps at every corner, as rows of the project's own; ``vbn``.
     - Not mended: 7.55 mV at each reset and 7.90 mV at each capture at tt in ``column``, 4.1 to 16.9 mV
       over the corners in ``gates`` (signoff sim, extracted core).
     - open (``vbn_step_reset``, ``vbn_step_capture``, ``vbn_memory``)
   * - R20
     - Power 710.6 uW of 720 with the logic unrouted, and the fixes of R17 and R18 need up to 40 uW.
     - binding row
     - The cut measured first; <= 680 uW at tt with the VCMP line, <= 700 uW with the comparator's
       change.
     - ``power`` at tt, extracted core.
     - The clock at six times the conversion rate with both edges used: 679.0 uW, 107.8 uW of it the
       logic, against 710.6 and 165.9 (signoff sim at tt). The VCMP line would have added 24 uW and the
       decision-clocked register 27 uW; neither was kept.
     - power row and the amended 680 uW met without the VCMP line; the plan's 650 uW open
   * - R21
     - Withdrawn amendment: per-bit cascodes in place of the DAC's switches with VCMP at 0.45 V.
     - none
     - Not built.
     - None.
     - Recorded so that the case is not tried again without answers to its four points.
     - closed, not built
   * - R22
     - With the kit-cell SAR the resets end before the new B has reached the DAC and X has settled, and
       at ff_hot decisions went against the held gates.
     - code error
     - The d_cosim decks carry the kit-cell logic's delays; the reset is shaped in the column and lasts
       until B has reached the DAC; the column decks at reltol 1e-4; ``cmp_held`` in CI.
     - ``gates`` at every corner; ``cmp_held`` at every corner; ``column`` with the logic's delays.
     - ``gates`` reads every code at tt and sf_cold, 15 as 14 at ss_cold and fs_hot, and both 16s as 17
       at ff_hot (R18); X against XR 4.9 to 7.9 mV at the windows' start (signoff sim, extracted
       core). ``cmp_held`` decides 21 of 21 right at every corner. A trial register clocked by the
       comparator's decision read every ``gates`` code but ff_hot's and broke ``column`` at tt (design
       notes, not kept). The wrong decisions at ff_hot came from the solver's step at reltol 1e-3.
       The d_cosim decks' RSTX and B still lead the kit-cell SAR's by up to 0.22 and 0.44 ns (CI run,
       ``column`` against ``gates``).
     - open (``gates_code_errors``, ``x_xr_start``, ``cosim-timing``)
