Design review of the plan
=========================

The plan was reviewed twice before and while the first circuits were built. The reviewers had only
the specification and the plan, and worked concrete cases through it by hand; nothing was simulated
in the reviews themselves. The first round gave the findings R1 to R10, which were fixed in the plan
before any circuit. The second round gave three further cases, each checked here with the shortest
simulation that shows it. The table keeps the failing case, its severity, the fix or the reason for
none, and the test or run that covers it. The project's own table for R1 to R10, with results, is in
the review findings document (docs).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - d_cosim and bridge delays default to 1 ns; every bit takes the previous decision.
     - fatal
     - Every d_cosim and bridge delay and edge set to 10 ps; kit buffers give the real delay.
     - ``cosim_smoke`` and ``column`` at tt.
   * - R2
     - LATCH to capture in half a cycle does not fit at ss_cold.
     - fatal
     - CMP captured a full cycle after LATCH rises (A and B cycles).
     - ``column`` prints ``cmp_margin_ns`` at every corner.
   * - R3
     - Power over 720 uW; logic power unseen in d_cosim.
     - binding row
     - Series-switched DAC, s = 1, at most six free-running flip-flops; ``power`` runs the
       synthesised SAR on kit-cell transistors.
     - ``power`` at tt.
   * - R4
     - X-side copies do not see their originals' drains; gain error 1 to 3.5 %.
     - fatal at ss_cold
     - X reset to VCMP = 0.25 V, 5 mV series switches, wide-swing mirror.
     - ``transfer`` prints ``gain_err_pct`` and device margins at every corner.
   * - R5
     - X swings rail to rail and leaves a memory in the next decision.
     - code error
     - Bounds on X with copies on XR, the 2x cascode.
     - ``column`` prints X's range and the VBN and MI drift within a conversion.
   * - R6
     - The random budget does not close; the mirror's time constant.
     - binding row
     - s = 1, mirror sized against 0.6 % and 0.6 ns.
     - ``step`` and ``mismatch``.
   * - R7
     - A ramp loses flips beyond +-0.5 LSB and costs hours.
     - check cannot run
     - Operating point of the net current plus a bisection over +-2 LSB; no flip fails the run.
     - ``mismatch``.
   * - R8
     - A NAND SR latch reads 1 through every precharge.
     - fatal
     - NOR SR latch, CMP = 1 when X > XR.
     - ``cmp`` at every corner.
   * - R9
     - DONE held high, a first-frame DONE, writes not shown.
     - fatal
     - One-cycle DONE, none in the first frame; a written pattern read back row by row.
     - ``sar_rtl`` and ``column``.
   * - R10
     - Headroom at the corners; VBN decoupling against start-up.
     - binding rows
     - Mirror overdrive near 0.2 V, clamp L of 0.5 um, a booster output reaching VG, VBN decap at
       most 8 pF.
     - ``transfer`` margins and ``startup`` at every corner.
   * - 2.1
     - Activating the cells kicks VBN, so the summed current cannot settle in 4 ns. A ``step`` with
       the DAC code at 16 hides it, since the DAC shares VBN.
     - binding row
     - Held: without a keeper, ``step`` at tt (code 0) shows VBN 8 mV up and the summed current
       still 1 LSB off after 40 ns. Each cell now has a keeper that holds its source device
       saturated while it is not counted, so ACT edges no longer move its channel charge; VBN then
       moves by under 1 mV. ``step`` holds the code at 0 and measures against the operating point
       at N = 16.
     - ``step`` at ss_cold.
   * - 2.2
     - No row times the LATCH-to-CMP loop through the real logic at the slow corner: d_cosim gives
       0.15 ns from clock to LATCH where the synthesised gates give 0.66 ns at ss_cold.
     - code error at ss_cold
     - Held by estimate (0.66 ns gate, 1.09 ns comparator at ss_cold, 0.1 ns setup: 1.85 ns of the
       2.08 ns cycle), not yet by a run. Open: the flow's constraint on CMP's arrival and the logic's
       output delays in ``column`` come with the SAR flow.
     - Listed as pending (``latch-loop``).
   * - 2.3
     - C_X is several times the budget and changes with the code, which a fixed XR cannot match.
     - code error
     - Partly held. The comparator samples X and XR onto held copies before it decides, so its
       kickback does not depend on C_X, and dummy switches take back the reset charge (1 mV left on
       X). ``mismatch`` runs the comparator with the core attached at code 16. A load on XR switched
       with the code is not built.
     - ``mismatch``; the rest listed as pending (``cx-match``).
