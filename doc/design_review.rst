Design review
=============

The channel plan was reviewed before any circuit existed, by reviewers who saw
only the specification and the plan, and the first cut was reviewed again from
its netlists and from runs outside CI. The tables keep each finding, the fix
that the design carries and the row or run that covers it. Rows named here are
rows of the sign-off configuration ``signoff/channel.toml``, and their latest
figures are in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power-up with the detector on a fixed bias leaves ``in`` low and the
       loop railed with the reset cut off; only the leakage could lift ``in``
       (hundreds of microseconds, never at zero leakage).
     - serious
     - Current-limited kick into ``in`` while ``fold`` sits near ``vdd``, held
       about a microsecond after the loop takes over so that ``fb`` reaches
       its rest level. Pedestal of about 30 pA from ``vped``.
     - Rows ``startup``, ``function_tt`` and ``function``. The recorded runs at
       0 and 0.1 nA of leakage are not made yet (open, listed in
       ``signoff/pending``).
   * - 2
     - The passive corners move the peaking time by 0.78 to 1.25 times
       typical, so no untrimmed design holds 0.8 to 1.3 us.
     - serious
     - ``tp[1:0]`` scales R1 and R2 together (1.12, 1.00, 0.88, 0.76). The
       ``pulse`` and ``noise`` benches pick the code nearest 1.02 us at each
       corner.
     - Row ``peaking`` at every corner; corner table of ``budget/enc.py``.
   * - 3
     - Leakage lifts the shaper baseline by about 130 mV/nA, so full scale
       does not fit at high leakage and low supply.
     - serious
     - Gain aimed at 48 mV/fC and ``vref`` near 0.85 V. A baseline holder is
       the first addition beyond the specification.
     - Recorded leakage run from 0.1 to 5 nA, not made yet (open, listed).
   * - 4
     - The first noise budget left out the bias lines, ``vref``, the OTA path
       and the sink's flicker in weak inversion.
     - moderate
     - Every filtered line (``vbn``, ``vbp``, ``vcn``, ``vfb``, ``vref``,
       ``vsf``, ``vota``) has a MOS pseudo-resistor and a MIM capacitor; the
       sink works deep in strong inversion (W=1 L=8); the budget carries
       every term.
     - Row ``enc``; ``make noise-compare`` prints the budget against the
       ``.noise`` share of each source.
   * - 5
     - A standard-Vt follower puts ``h`` above ``vdd`` - 0.3 V at ss_cold, and
       a 20 fF Cf lets a full-scale hit take ``fb`` to 0.26 V.
     - moderate
     - Follower in nfet_01v8_lvt (W=4 L=0.5) at 2 uA, Cf of 25 fF.
     - Rest levels and full-scale minima printed by ``function`` at every
       corner.
   * - 6
     - On a full-scale edge the reset current raises the loop gain and the
       follower must sink about 1 uA, which can leave little phase margin.
     - moderate
     - Follower at 2 uA, M1 at 3 uA, dominant pole of 200 fF at ``h``.
     - Rows ``csa_phase_margin`` and ``linearity``; ``fb_overshoot_pct``
       printed by ``stability`` (6.6 % at tt against Q / Cf; it was 17 % with
       100 fF, see the design failures).
   * - 7
     - ``pz`` - ``fb`` shrinks during a large hit and at high leakage, so
       Mpz can leave saturation and the cancellation fails.
     - moderate
     - ``pz`` - ``fb`` of about 0.33 V at rest; Mf and Mpz are stacks of two
       long units, which also halves their drain-voltage dependence.
     - Rows ``linearity`` and ``recovery``; ``full_pz_fb_min_v`` printed by
       ``function``. Still open at ff_hot, where ``vref`` falls with
       temperature faster than ``fb`` and ``pz`` - ``fb`` is 0.19 V at rest
       and during a full-scale hit (the rows hold). The high-leakage case
       waits for the leakage run.
   * - 8
     - Mf and Mpz at the kit's minimum width would make their ratio alone
       worth 13 to 19 mV of baseline sigma.
     - moderate
     - Units 1 um wide and 4 um long, in stacks of two.
     - Row ``baseline_mismatch`` (30 samples).
   * - 8a
     - Bias filters well below 10 kHz cannot settle within the 50 us
       start-up limit; ``vbn`` would still be 8 % low at 50 us.
     - serious
     - A power-on timer in the bias cell closes a switch pair across every
       filter device until about 26 us at tt, and the replica of Mf runs at
       about 100 nA so that ``vfb`` settles before the switches open at
       ss_cold.
     - Rows ``startup`` and ``function`` at every corner; the bias bench
       ``benches/blocks/bias_startup.sp`` prints when each line settles.
