nene-pixel charge channel
=========================

The channel reads one pixel of a thin-film a-Si:H detector and turns the
charge of each hit into a voltage pulse of about 1 us peaking time whose height
is the charge. It is built on SKY130 from the kit's devices and runs from
1.62 to 1.98 V on two supply pins at the same level, ``vdd_in`` for the input
branch and ``vdd`` for the rest. A minimum-ionizing particle (3000 e) gives about
25 mV at ``out``, and the channel carries 30000 e within 1 % of a straight
line.

The signal path is a charge preamplifier, a pole-zero network and a CR-RC
shaper. The preamplifier is a folded cascode with a wide low-Vt PMOS input and
a 25 fF feedback capacitor Cf. A stack of two long NMOS devices (Mf) in weak
inversion discharges Cf continuously and carries the detector leakage. Fifty
copies of that stack (Mpz) and fifty copies of Cf (C1) pass the charge to the
shaper as a current, so the long reset tail cancels and the shaper sees N times
the detector current. The shaper is R1 and R2 of res_high_po around a
five-transistor OTA with C2 of MIM. A beta-multiplier reference with start-up
and power-on timers biases every line through MOS pseudo-resistors and MIM
filters.

The preamplifier core (``csa``) is drawn and extracted. The shaper and the
bias cell are schematics with junction areas and estimated wire loads.

Pins
----

=========== ========= ========================================================
Pin         Direction Description
=========== ========= ========================================================
``in``      input     detector node, positive charge flows in; rests 0.10
                      to 0.47 V below ``vdd_in``
``out``     output    shaped pulse above a baseline that sits N I R2 above
                      the internal ``vref`` (0.92 V at tt with 0.5 nA) and
                      climbs with the leakage; drives the next stage (0.5 pF)
``tp0``     input     peaking trim, bit 0, static logic level
``tp1``     input     peaking trim, bit 1, static logic level
``test_in`` input     test charge, a voltage step on the bottom plate of the
                      injection capacitor C_inj whose top plate is ``in``;
                      rests at 0 V
``vdd_in``  supply    input branch (M1 source and well, pedestal, kick) and
                      the pedestal gate reference, at the level of ``vdd``
                      and up no later than ``vdd`` (see Power-up and
                      restart); feed it from a quiet rail (see Supply
                      rejection)
``vdd``     supply    1.62 to 1.98 V, every other branch
``vss``     supply    ground
=========== ========= ========================================================

Operating conditions
--------------------

============================ =============================================
Condition                    Range
============================ =============================================
Supply                       1.62 to 1.98 V
Temperature                  0 to 70 C
Detector capacitance         0.2 pF
Detector leakage             0.5 nA nominal; full scale and ENC hold to
                             1 nA (see Leakage)
Supply ripple                see Supply rejection
Load on ``out``              0.5 pF
Charge per hit               300 to 30000 e, positive into ``in``
============================ =============================================

Peaking trim
------------

The passive corners move R1 C1 and R2 C2 by about -22 % to +25 %, which no
fixed setting can absorb in the 0.8 to 1.3 us window. ``tp1`` and ``tp0``
short segments of R1 and R2 together through CMOS transmission gates, so the
ratio R2/R1 and therefore the gain change little with the code.

==== ========= ============ ===== ==================== =====================
Code ``tp1``   ``tp0``      Units Peaking at tt (us)   Gain at tt (mV/fC)
==== ========= ============ ===== ==================== =====================
0    0         0            31    1.373                52.33
1    0         1            22    1.053                51.15
2    1         0            25    1.159                52.23
3    1         1            16    0.836                49.84
==== ========= ============ ===== ==================== =====================

The peaking times and gains per code come from the ``pulse`` bench at tt
(extracted core), taken with the test charge as the trim search takes them, in
the ``signoff run signoff/channel.toml`` on commit 423e2fc (2026-12-24) that
made the characteristics below.

Choose the code once per chip through ``test_in``. Step ``test_in`` by
3000 e over the injection capacitor C_inj with an edge of about 20 ns, measure
the peaking time at each code, and keep the code nearest 1.02 us. With the
drawn core C_inj, its wiring to ``in`` included, is 3.52 fF at tt, 4.43 fF
with high and 2.76 fF with low capacitors, so 3000 e takes a step of 136.5 mV
at tt (108.4 to 174.0 mV over the corners). The sign-off benches do the same
in ``benches/trim.spice``: they measure C_inj in the channel by one AC point
at 1 MHz with ``in`` held at AC ground and the detector hit off, choose the
code with the test charge, and then take the gain and peaking of every figure
from a detector hit at the chosen code. At the five corners the test charge's
gain and peaking lie within 0.61 to 0.89 % of the detector hit's (``pulse``
bench, ``test_charge_pct``, extracted core, same run). The note Trim record
(``make trim-record`` on commit 423e2fc) gives the code chosen this way at
27 C at each corner. It is the code that a search with detector hits picks at
5 of 5 corners. Held at 0 and 70 C and at 1.62 and 1.98 V, that code gives
0.964 to 1.167 us of peaking and 43.68 to 60.83 mV/fC, with the test charge
within 0.92 % of the detector hit in every run.

A 30000 e test charge takes 1.37 V at tt and 1.74 V with low capacitors,
so with low capacitors and a 1.62 V supply one step from 0 V reaches at most
about 28000 e.

The peaking does not depend on the size of the step, but the charge does.
C_inj (1.1 by 1.1 um) is small enough for its edge to count. The in-channel
measurement above puts it 26 % above and 22 % below its typical value at the
capacitor corners, against 18 % and 16 % for a Cf unit on single kit
capacitors. A step sized for the typical C_inj therefore reads the gain up to
26 % high on a die with high capacitors. To calibrate the gain with ``test_in`` you need C_inj of the die,
for example from a capacitor test structure. The ratio from pixel to pixel on
one die holds to the MIM mismatch.

Characteristics
---------------

Every row of the specification is judged by ``signoff run
signoff/channel.toml`` at five corners: tt (1.8 V, 27 C), ss_cold (ss,
1.62 V, 0 C, high resistors and capacitors), ff_hot (ff, 1.98 V, 70 C, low
passives), ss_cold_rc_low (ss, 1.62 V, 0 C, low passives) and ff_hot_rc_high
(ff, 1.98 V, 70 C, high passives). Min and Max are taken over those corners
and Typ is tt. The preamplifier core is simulated as extracted (capacitance
only) and the shaper and bias as schematics. The detector is 0.2 pF with
0.5 nA of leakage, ``out`` drives 0.5 pF, and every bench that depends on the
peaking runs the code that the trim search picks at its corner. The table
is from ``signoff run signoff/channel.toml`` on commit 423e2fc in the working
tree on 2026-12-24, whose ``values.csv`` ``doc/plots/spec_table.py`` turns into
``doc/spec_table.rst``. Rows that stand open in ``signoff/pending`` are marked
so, with the corners where the run gave no figure.

.. include:: spec_table.rst

The trim search picked code 1 at tt, 3 at ss_cold, 2 at ff_hot, 0 at
ss_cold_rc_low and 3 at ff_hot_rc_high. The power is judged at tt alone and
the baseline sigma over 30 mismatch samples at tt, untrimmed. Over the five
corners the idle power of ``vdd`` and ``vdd_in`` together is 14.22 uW (Min,
ss_cold), 17.04 uW (Typ, tt) and 22.05 uW (Max, ff_hot), from the
``power_corners`` row of the same run. The restart row
is the project's own, beside the specification's rows. The model row takes
the larger of the peak errors of a 3000 e and a 30000 e hit. The model's own
ENC at 0.5 nA lies 3.3 to 4.5 % below the transistors' at the five corners
(125.7 e at tt).

Power-up and restart
--------------------

Bring ``vdd_in`` up together with ``vdd`` or before it. A ``vdd_in`` that
rises after ``vdd`` has finished its ramp, or more slowly than ``vdd``, fails:
the power-on timers watch ``vdd`` alone, and the channel can stay off its
operating point for milliseconds with gain and peaking outside their limits.
A dip of ``vdd_in`` alone does not re-arm the timers.

When ``vdd`` rises the reference starts
through its start-up device, a power-on timer shorts every filtered bias line
to its raw node until the raw nodes have settled, and a kick device lifts
``in`` until the preamplifier loop takes over. After the boost a weak
pedestal of about 1 nA brings ``fb`` just below its level, so that the reset
settles from below before the lines are released. The channel is then awake,
which here means that the reference current is within 5 % and ``out`` within
1 mV of their operating point, and ``fb`` within 5 mV. A 10 us supply ramp
from zero gives an awake channel after the times in the table above. The
timers re-arm when a dip of ``vdd`` stops the core, and the channel then goes
through the same sequence as after power-up. A shallower dip does not re-arm
them, and ``fb`` can then take milliseconds to return to its level through its
filter. In the run at tt below, a hit during that time kept its gain and
peaking. A 20 us dip to 1.0 V re-arms them at ss_cold but not at
ff_hot_rc_high, where ``core_good`` falls only to 0.84 V, although the channel there is awake 30.3 us after the supply returns
(``dip_1v0`` bench at ff_hot_rc_high, code 1, on commit 30828f6, with
``core_good`` from an uncommitted copy of its deck that saves it). The lines
also stay shorted while the supply is still rising, so a slow ramp is handled
as well.
A ramp over 1 ms at ss_cold gives an awake channel 1010.2 us after it starts,
and after a 20 us dip to 1.0 V at ss_cold the channel is awake 36.4 us after
the supply returns (benches ``ramp_1ms`` and ``dip_1v0`` of
``benches/records/records.toml`` on commit 423e2fc, schematic bias and
shaper, extracted ``csa``).

With no detector leakage the channel wakes within 50 us at tt, ff_hot and
ff_hot_rc_high. At ss_cold and ss_cold_rc_low it does not settle within
300 us: at the end of that window ``fb`` is still 8.3 and 8.5 mV and ``out``
1.2 and 1.4 mV from their operating points (``startup`` bench, same run).
At the crossings run outside CI, at ff with high passives and 0 C, start-up
at 1.98 V takes 55.8 us and a restart at 1.62 V 60.7 us (Crossings note). At
that crossing 7 of 30 mismatch samples of the bias cell alone never release
the hold at 1.98 V. At 1.62 V one of 20 samples fails the same way, which the
record does not run (``core_good_mismatch`` at that crossing with
``--at vdd=1.62 --samples 20`` on commit 30828f6). These cases are listed in
``signoff/pending``.

No bench of the project moves the two supplies apart or dips them without
stopping the core. The figures for those cases come from uncommitted decks
built from the ``dip_1v0`` deck and the bench fixture, run on commit 30828f6
(extracted ``csa``, schematic shaper and bias, the code given with each case
held through the run, 3000 e hits, peaking taken as the time of the maximum
on a 50 ns step):

- ``vdd_in`` starting 30 us after ``vdd``: a hit at 130 us peaked at 6.3 mV
  after 0.27 us on a drifting baseline at ss_cold_rc_low (code 0), and at tt
  (code 1) ``out`` rested 38.6 mV above its operating point at 130 us and
  19.4 mV at 3 ms. With ``vdd_in`` 5 us after ``vdd`` the hit at
  ss_cold_rc_low gave 29.3 mV, peaking at 0.99 us (code 0).
- both starting at zero, ``vdd_in`` ramping over 50 us: a hit at 100 us gave
  15.0 mV, peaking at 1.34 us (ss_cold_rc_low, code 0).
- ``vdd_in`` alone at 0 V for 5 us: the timers did not re-arm, and ``fb`` was
  9.5 mV from its level 100 us after the return (ff_hot, code 2).
- both supplies dipping to 1.2 V for 20 us (1 us fall, 10 us return) at tt:
  the timers did not re-arm, ``fb`` was 37.6 mV above its level 100 us after
  the return and 22.2 mV 3 ms after it, and a hit at either time gave
  24.8 mV, peaking at 1.04 us (code 1). Linearity and recovery were not run
  after a dip.

Supply rejection
----------------

The preamplifier holds the source-gate voltage of M1, so ``in`` follows
``vdd_in`` and the detector capacitance turns every movement of ``vdd_in`` into
charge. ``vdd_in`` feeds only the input branch and must come from a quiet rail
that rises with ``vdd`` or before it, so a filter on ``vdd_in`` must not slow
its rise, and the detector's bias is best decoupled to ``vdd_in`` rather than
to ground. Every other branch is on ``vdd``, which reaches ``out`` far more
weakly.

======================= ===== ===== ===== ===== ===== ===== ===== =====
Transfer to ``out``     ``vdd`` (V/V)           ``vdd_in`` (V/V)
----------------------- ----------------------- -----------------------
Corner                  Worst 10k   100k  1M    Worst 10k   100k  1M
======================= ===== ===== ===== ===== ===== ===== ===== =====
tt                      0.256 0.032 0.214 0.100 17.7  1.94  15.1  5.35
ss_cold                 0.179 0.031 0.164 0.074 16.1  2.22  15.1  4.04
ff_hot                  0.350 0.034 0.254 0.151 19.6  1.67  14.5  7.26
ss_cold_rc_low          0.309 0.033 0.211 0.163 19.8  1.61  13.8  8.62
ff_hot_rc_high          0.212 0.034 0.203 0.062 15.7  2.31  15.2  3.29
======================= ===== ===== ===== ===== ===== ===== ===== =====

Worst is the largest magnitude from 1 kHz to 1 MHz, and the other columns are
at 10 kHz, 100 kHz and 1 MHz. Both transfers peak between 126 and 251 kHz
(178 kHz at tt), in the shaper's band. The figures come from the ``supply``
bench in the ``signoff run signoff/channel.toml`` on commit 423e2fc: an AC
analysis from the operating point of the channel at the corner's code after
it has been checked against the powered-up transient, with the detector on its
fixed bias, the extracted core and the shaper and bias as schematics. A
transient of 1 mV at 100 kHz on ``vdd`` at tt (record ``supply_100k``)
gives 0.222 V/V against 0.214 V/V from the AC analysis at 100 kHz, with
``vdd_in`` quiet (same commit, extracted core).

Referred to the input with the gain at each corner's code, the rule is:

- each microvolt of ripple on ``vdd_in`` near the peak reads as 2.0 to 2.3 e
  at ``out``, so keep ``vdd_in`` within 5 uV in the shaper's band to hold the
  pickup near 10 e, well below the ENC;
- each millivolt on ``vdd`` near the peak reads as 25 to 37 e.

Leakage
-------

The reset carries the detector leakage, and the 50 Mpz stacks carry nearly
50 times that current through R2. The baseline of ``out`` therefore climbs by
about 123 mV/nA at tt (about 100 mV/nA at ss_cold, where the trim picks the
shortest code), and the reset's shot noise grows with it. From 0 to 1 nA the
project rows hold at the five corners (at most 0.78 % of linearity, 43.19 to
61.74 mV/fC of gain and at most 172.2 e of ENC at 1 nA, sign-off run of
commit 423e2fc), except start-up with no leakage at ss_cold and
ss_cold_rc_low, and the gain step between 3000 and 30000 e, which reaches
2.24 % (see Characteristics).

======= ============ ============ ================ ================= =======
Corner  Leakage (nA) out rest (V) 3000 e peak (mV) 30000 e peak (mV) ENC (e)
======= ============ ============ ================ ================= =======
tt      0            0.862        24.46            248.3             75.4
tt      0.5          0.923        24.78            252.3             130.9
tt      1            0.985        25.11            252.6             166.2
tt      3            1.231        25.42            248.2             262.3
ss_cold 0            0.951        21.24            215.5             \-
ss_cold 0.5          1.002        21.59            221.3             126.0
ss_cold 1            1.052        21.94            222.4             159.5
ss_cold 3            1.252        22.36            212.8             250.5
======= ============ ============ ================ ================= =======

The table comes from ``make leakage`` on commit 423e2fc (extracted core,
shaper and bias as schematics), which also ran 0.1 and 5 nA. At ss_cold with
no leakage the ``noise`` bench gives no ENC, because its operating point does
not match the powered-up state (``fb`` 5.9 mV away at 60 us, against the
bench's 5 mV). The leakage note
keeps the full table. At 3 nA the 30000 e peak is only 9.76 (tt) and 9.52
(ss_cold) times the 3000 e peak, and at 5 nA at ss_cold the baseline sits
within 10 mV of ``vdd`` and the channel has lost its gain.

Figure ``doc/enc_leakage.png`` (script ``doc/plots/enc_leakage.py``) shows
the model's ENC from 0.1 to 5 nA with the transistor points. Keep the leakage
at or below 1 nA at 1.62 V, where full scale and the ENC limit of 200 e hold.

Behavioural model
-----------------

``model/channel.va`` is a Verilog-A model of the channel for system
simulation. It integrates the detector current on Cf, discharges Cf with the
weak-inversion law of Mf (including the coupling of ``fb`` onto the filtered
gate line and the lag of the stack's middle node), passes N times the reset
current and the C1 current into R1, and shapes with the measured integrator,
OTA pole, right-half-plane zero and output compression. Its noise sources are
named ``leakage``, ``reset``, ``series_white``, ``series_flicker`` and
``shaper``, so ``.noise`` on the model gives the ENC and its parts.

Compile it with ``make model`` (OpenVAF, into ``build/model/channel.osdi``)
and load it in ngspice with ``pre_osdi``. The model has the ports ``in``,
``out`` and ``vss``. It is valid at the trim code that its parameters were
taken at, and the detector's leakage is its parameter ``ileak``, so attach
only the detector capacitance to ``in``. The parameters of every corner come
from the ``model`` bench (``model/bench.py``), which simulates the ``csa`` and
the shaper with the real bias cell at that corner and writes them to
``model_parameters.txt`` in its run folder.

Figures
-------

.. figure:: pulse_corners.png

   Output pulse for 3000 e and 30000 e at the five corners, transistors
   (extracted core) against the model. Script ``doc/plots/pulse.py``, from
   ``make plots``.

.. figure:: enc_leakage.png

   ENC against leakage at tt and ss_cold, model curve and transistor points.
   A cross on the axis marks a run where the ``noise`` bench gave no ENC.
   Script ``doc/plots/enc_leakage.py``, from ``make leakage`` and
   ``make plots``.

.. figure:: noise_budget.png

   Noise budget against ``.noise`` by source at tt, on the schematics.
   Script ``doc/plots/noise_budget.py``, from ``make noise-compare``.

.. figure:: supply_rejection.png

   ``out``/``vdd`` and ``out``/``vdd_in`` against frequency at tt, code 1.
   Script ``doc/plots/supply.py``, from the ``supply`` bench run by
   ``make plots``, with the extracted core and the shaper and bias as
   schematics.

.. figure:: csa_layout.png

   The drawn preamplifier core, 91.7 x 63.7 um. Script
   ``layout/render_png.py``, from ``make layout``.
