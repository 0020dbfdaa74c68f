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
       its rest level. Pedestal of about 30 pA from ``vped``, since raised to
       about 100 pA (finding 15).
     - Rows ``startup``, ``function_tt`` and ``function``. ``make leakage``
       powers the channel up at 0 and 0.1 nA at tt and ss_cold, and the
       3000 e hit at 60 us reads 25.27 and 25.19 mV at tt (leakage note).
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
     - ``make leakage`` at tt and ss_cold from 0 to 5 nA, with the model's
       ENC from 0.1 to 5 nA: full scale and ENC hold to 1 nA at both corners
       (leakage note).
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
       and during a full-scale hit (the rows hold). ``make leakage`` prints
       ``pz`` - ``fb`` during the hit: 0.259 V at 1 nA and 0.162 V at 3 nA
       at tt.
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
       ss_cold. The timer was reworked for findings 10 and 11.
     - Rows ``startup`` and ``function`` at every corner; the bias bench
       ``benches/blocks/bias_startup.sp`` prints when each line settles.

Review of the first cut
-----------------------

The first cut was reviewed from its netlists and from runs outside CI: the
sign-off benches at the crossings of process, supply, temperature and
passives, leakages from 0 to 5 nA, slow supply ramps, supply dips, a 5 ms idle
run and the tail after a hit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 9
     - NMOS tap switches with their body at ``vss`` beside ``sum`` at
       ``vref`` conduct about 1 MOhm at ss_cold, so the trim loses its range
       there and ss at 1.62 V and 0 C with low passives peaks at 0.78 us. The
       gain falls to 38.4 mV/fC at ff, 1.98 V and 70 C with high passives.
     - serious
     - CMOS transmission gates with their own gate inverters. R1 and R2 are
       31 equal units with codes of 31, 22, 25 and 16 units, so the peaking
       is set by R1 C1 and R2 C2. The OTA tail is 1.5 times the follower
       sink and the OTA carries no load beyond ``out``, so it adds about
       0.1 us. C2 is 0.30 pF for 53 mV/fC at tt with the drawn core.
     - Rows ``peaking`` and ``gain`` at the five corners, including
       ``ss_cold_rc_low`` and ``ff_hot_rc_high``; ``make crossings`` and
       its recorded table in ``doc/crossings.rst``.
   * - 10
     - A supply dip leaves the filtered bias lines to recover through their
       GOhm devices, because the power-on timer never re-arms (``out``
       railed for 1.1 ms after a 20 us dip to 1.0 V at ss_cold).
     - serious
     - A copy of the core current against a chain of long devices at
       ``vdd`` makes ``core_good``, which falls when a supply dip stops the
       core or the core current drops and then empties both timer
       capacitors, so a restart runs the power-up sequence again.
     - Project row ``restart`` at the five corners (awake within 50 us of
       the supply's return after a 5 us dip to 0 V). ``make records`` runs a
       20 us dip to 1.0 V and a 1 ms supply ramp at ss_cold. The slow ramp
       is met since the supply-rise sense was added (Design failures,
       section "Supply-rise sense for the slow ramp"), and one start-up and
       one restart case miss at the crossings (Crossings, section "Cases
       that miss a limit").
   * - 11
     - The lines were released from their fast-charge switches away from
       their DC values, so ``vfb``, ``fb`` and ``out`` kept moving for
       milliseconds after ``startup`` read the channel awake.
     - serious
     - The ``vfb`` boost ends before the hold, so the replica settles
       before the switches open, and the boost of ``fb_level`` is balanced
       by a matching load.
     - Row ``startup`` judged against the operating point of the same deck
       (reference within 5 %, ``out`` within 1 mV, ``fb`` within 5 mV);
       ``noise`` prints ``noise_op_error_mv`` and ``noise_op_fb_error_mv``
       and gives no ENC beyond 1 mV and 5 mV. ``make records`` runs the
       channel to 2 ms at tt: from the awake time (37.4 us) to 2 ms ``out``
       moves 1.2 mV, ``fb`` 1.0 mV and ``vfb`` 0.6 mV with the supply-rise
       sense (0.8 and 0.4 mV for ``fb`` and ``vfb`` before it), against 3,
       45 and 61 mV on the first cut.
   * - 12
     - Above about 1 nA of leakage the shaper baseline climbs and ``pz`` -
       ``fb`` shrinks, so full scale no longer fits.
     - serious beyond the rows
     - The usable leakage range becomes a datasheet figure; a baseline
       holder is the first addition beyond the specification.
     - ``make leakage``: at tt the 30000 e peak is 10.06, 9.76 and 7.02 times
       the 3000 e peak at 1, 3 and 5 nA (commit 423e2fc), so the datasheet
       gives 1 nA as the range at 1.62 V.
   * - 13
     - Each Mpz unit carries 0.935 to 0.957 of the Mf current, so the
       pole-zero residue leaves an undershoot of 1.7 % at tt and 2.3 % at
       ff_hot.
     - moderate
     - 56 Mpz stacks against 50 C1 units (see the design failures for the
       three attempts), since returned to 50 stacks by finding 17, which
       traded the undershoot for a gain that holds over the leakage.
     - ``undershoot_pct`` printed by ``recovery`` at every corner: at most
       0.41 % (ff_hot_rc_high) in the sign-off run of the README.
   * - 14
     - ``linearity``, ``recovery`` and ``function`` always ran code 1.
     - moderate
     - ``benches/trim.spice`` holds the trim search that every
       peaking-dependent deck includes, so each deck finds and runs the code
       of its corner.
     - Rows ``linearity``, ``recovery``, ``function``, ``gain``,
       ``peaking`` and ``enc``.

Review of the drawn core and the model
--------------------------------------

The channel with the drawn ``csa``, the schematic shaper and bias and the
Verilog-A model was reviewed from its netlists, from the sign-off benches at
conditions that no row covered, and from runs outside CI (supply rejection by
AC analysis, overload, rate, supply dips and ramps, tails at 0.1 to 3 nA).
The rows named below are project rows of ``signoff/channel.toml`` beside the
specification's, and each runs at the five corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - With no leakage ``fb`` and ``h`` rise, and at ss, 1.62 V, 0 C with
       low passives the PMOS load leaves saturation (``h`` at 1.341 V,
       ``xmcp`` 0.057 V of Vds against 0.203 V of Vdsat). ``linearity`` read
       1.83 % there on the first drawn core, and no row ran at 0 nA.
     - serious
     - Pedestal of about 100 pA, a follower five times wider, a wider PMOS
       cascode with its bias re-set, and the lower currents of the
       re-centred reference (Design failures, section "Load in triode with
       no leakage").
     - Rows ``linearity_leakage_range`` and ``gain_leakage_range`` (0 and
       1 nA), met at the five corners on commit 423e2fc: at most 0.78 %
       (ss_cold_rc_low, 1 nA, after the OTA load was widened; Design
       failures, section "Output stage compressing at a high baseline") and
       43.19 to 61.74 mV/fC.
   * - 16
     - The beta multiplier sets every branch as about 1/R squared, so tt with
       low passives drew 26.7 uW against 22 uW, and the datasheet's power
       came from the tt run alone.
     - serious
     - The reference resistor went from 195 to 226 kOhm, which lowers every
       branch by about a quarter, and the timers were re-scaled with it.
     - Row ``power`` at tt (17.04 uW on commit 423e2fc) and the stretch row
       ``power_corners`` at every corner (14.22 to 22.05 uW, ff_hot just
       over 22 uW); ``make crossings`` runs ``power`` at tt with low and
       high passives (Crossings).
   * - 17
     - 56 Mpz stacks against 50 C1 units pass the shaper part of the reset
       current, so the gain follows the leakage (+4.3 % from 0 to 1 nA) and
       the hit size (+3.9 % from 3000 to 30000 e).
     - moderate
     - 50 Mpz stacks against 50 C1 units. A cascode that held the Mf drain
       at the level of ``pz`` made things worse and was dropped (Design
       failures, sections "Cascode on the reset device" and "Gain against
       hit size and leakage with 50 Mpz stacks").
     - Rows ``gain_vs_charge`` (0.5 nA), ``gain_vs_charge_leakage_range``
       (0 and 1 nA) and ``gain_leakage_range``; ``undershoot_pct`` printed
       by ``recovery``. The two gain-step rows miss (1.12 to 2.50 % and
       0.19 to 2.24 % on commit 423e2fc) and stand in ``signoff/pending``
       after three recorded attempts.
   * - 18
     - With no leakage only the 30 pA pedestal moved ``fb`` after the boost,
       and the channel did not settle within the start-up window.
     - moderate
     - Pedestal of about 100 pA, and a settling pedestal of about 1 nA after
       the boost that brings ``fb`` down before the hold ends (Design
       failures, section "fb left above its level after the boost").
     - Rows ``startup_no_leakage`` and ``restart_no_leakage`` at 0 nA over a
       300 us window: met at tt, ff_hot and ff_hot_rc_high (at most 49.5 us
       on commit 423e2fc), missed at ss_cold and ss_cold_rc_low, and in
       ``signoff/pending`` after three recorded attempts. The ``noise``
       bench's check of its operating point against the powered-up state,
       which found the fault at 0.5 nA, holds at every corner.
   * - 19
     - No test-charge input, so the trim that the datasheet describes could
       not be done on a chip.
     - moderate
     - Pin ``test_in`` and a 1.1 um MIM injection capacitor on ``in`` in the
       Cf and C1 array. The trim search in ``benches/trim.spice`` runs
       through it.
     - Row ``test_charge`` (0.61 to 0.89 % on commit 423e2fc, with C_inj
       measured in the channel); the trim record (``make trim-record``).
   * - 20
     - ``in`` follows the supply of M1, so 1 mV on ``vdd`` at 100 kHz read as
       0.6 MIP (``out``/``vdd`` of 15.5 at tt).
     - serious for a pixel matrix
     - Pin ``vdd_in`` for M1's source and well, the pedestal, the kick and
       the pedestal's gate reference. The datasheet gives the rule for
       ``vdd_in``.
     - Row ``supply_rejection`` (largest ``out``/``vdd`` from 1 kHz to
       1 MHz, 0.18 to 0.35 on commit 423e2fc); the datasheet's figure of
       ``out``/``vdd`` and ``out``/``vdd_in``; the transient record
       ``supply_100k``.
   * - 21
     - The shaper's phase margin came from voltage injection alone.
     - minor
     - Tian's double injection at the break between ``sum`` and ``inn``, as
       for the preamplifier.
     - Row ``shaper_phase_margin`` (89.1 to 93.1 degrees on commit 423e2fc).
   * - 22
     - ``vdd_in`` rising after ``vdd`` leaves the channel off its operating
       point for milliseconds.
     - serious
     - The datasheet asks for ``vdd_in`` up no later than ``vdd`` and
       describes the dips that leave the core running.
     - No bench. Uncommitted runs on commit 30828f6 (datasheet, section
       "Power-up and restart").
