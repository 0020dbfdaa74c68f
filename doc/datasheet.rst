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
inversion discharges Cf continuously and carries the detector leakage. Fifty-six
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
``in``      input     detector node, positive charge flows in; rests 0.11
                      to 0.46 V below ``vdd``
``out``     output    shaped pulse above a baseline 58 to 76 mV above the
                      internal ``vref`` at 0.5 nA of leakage (0.94 V at tt);
                      drives the next stage (0.5 pF)
``tp0``     input     peaking trim, bit 0, static logic level
``tp1``     input     peaking trim, bit 1, static logic level
``test_in`` input     test charge, a voltage step on the bottom plate of the
                      injection capacitor whose top plate is ``in``; rests at
                      0 V
``vdd_in``  supply    input branch (M1 source and well, pedestal, kick) and
                      the pedestal gate reference, at the level of ``vdd``;
                      feed it from a quiet rail (see Supply rejection)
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
0    0         0            31    1.391                55.06
1    0         1            22    1.041                53.41
2    1         0            25    1.155                54.68
3    1         1            16    0.807                51.90
==== ========= ============ ===== ==================== =====================

The peaking times and gains per code come from the ``pulse`` bench at tt
(extracted core) in the clean-clone ``.ci/run`` of 2026-12-23 that made the
characteristics below.

Choose the code once per chip through ``test_in``. Step ``test_in`` by
3000 e over the injection capacitor C_inj with an edge of about 20 ns, measure
the peaking time at each code, and keep the code nearest 1.02 us. C_inj is
3.13 fF at tt, 4.03 fF with high and 2.37 fF with low capacitors, so 3000 e
takes a step of 154 mV at tt (119 to 202 mV over the corners). The sign-off
benches do the same in ``benches/trim.spice``, with C_inj measured at the
corner on a kit capacitor of the same size and the detector hit off, and then
take the gain and peaking of every figure from a detector hit at the chosen
code. At the five corners the test charge's gain and peaking lie within
0.0021 % of the detector hit's (``pulse`` bench, ``test_charge_pct``, all
three cells as schematics). The note Trim record gives the code chosen this
way at 27 C and held at 0 and 70 C and 1.62 and 1.98 V. Its run at ff with
high passives, 0 C and 1.98 V reads 4.4 mV/fC and 0.31 us, because the hit at
60 us meets a channel that has not settled there. ``out`` rests at 1.93 V and
``pz`` only 24 mV above ``fb`` (``function`` bench at that crossing), and the
``startup`` bench there reads more than 100 us, all on the schematics.

The peaking does not depend on the size of the step, but the charge does.
C_inj (1.1 by 1.1 um) is small enough for its edge to count. An AC run on
single kit capacitors puts it 29 % above and 24 % below its typical value at
the capacitor corners, against 18 % and 16 % for a Cf unit. A step sized for
the typical C_inj therefore reads the gain up to 29 % high on a die with high
capacitors. To calibrate the gain with ``test_in`` you need C_inj of the die,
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
is from the clean-clone ``.ci/run`` of 2026-12-23, whose ``values.csv``
``doc/plots/spec_table.py`` turns into ``doc/spec_table.rst``.

.. include:: spec_table.rst

The trim search picked code 1 at tt, 3 at ss_cold, 2 at ff_hot, 0 at
ss_cold_rc_low and 3 at ff_hot_rc_high. The power is judged at tt alone and
the baseline sigma over 30 mismatch samples at tt, untrimmed. The restart row
is the project's own, beside the specification's rows. The model row takes
the larger of the peak errors of a 3000 e and a 30000 e hit. The model's own
ENC at 0.5 nA lies 2.5 to 4.9 % below the transistors' at the five corners
(122.8 e at tt).

Power-up and restart
--------------------

Nothing needs to be sequenced. When ``vdd`` rises the reference starts
through its start-up device, a power-on timer shorts every filtered bias line
to its raw node until the raw nodes have settled, and a kick device lifts
``in`` until the preamplifier loop takes over. The channel is then awake,
which here means that the reference current is within 5 % and ``out`` within
1 mV of their operating point (``fb`` within 5 mV for a restart). A 10 us
supply ramp from zero gives an awake channel after the times in the table
above. The timers re-arm when the supply or the reference drops, so after a
dip the channel goes through the same sequence as after power-up. The lines
also stay shorted while the supply is still rising, so a slow ramp is handled
as well. A ramp over 1 ms at ss_cold gives an awake channel 1011.8 us after it
starts (``make records``, schematic bias and shaper, extracted ``csa``).

Two cases at the crossings run outside CI are known to fall outside that
behaviour, both at ff with high passives and 0 C. Start-up takes 54.2 us at
1.98 V, and a restart at 1.62 V ends with ``fb`` 58 mV from its operating
point. Both are listed in ``signoff/pending`` and described in the crossings
note.

Supply rejection
----------------

The preamplifier holds the source-gate voltage of M1, so ``in`` follows
``vdd_in`` and the detector capacitance turns every movement of ``vdd_in`` into
charge. ``vdd_in`` feeds only the input branch and must come from a quiet rail,
and the detector's bias is best decoupled to ``vdd_in`` rather than to ground.
Every other branch is on ``vdd``, which reaches ``out`` far more weakly.

======================= ===== ===== ===== ===== ===== ===== ===== =====
Transfer to ``out``     ``vdd`` (V/V)           ``vdd_in`` (V/V)
----------------------- ----------------------- -----------------------
Corner                  Worst 10k   100k  1M    Worst 10k   100k  1M
======================= ===== ===== ===== ===== ===== ===== ===== =====
tt                      0.288 0.032 0.235 0.094 20.6  1.95  17.0  5.51
ss_cold                 0.201 0.031 0.182 0.068 18.3  2.19  16.8  4.12
ff_hot                  0.387 0.033 0.273 0.142 23.0  1.70  16.3  7.58
ss_cold_rc_low          0.345 0.035 0.227 0.147 23.7  1.58  15.4  8.98
ff_hot_rc_high          0.232 0.034 0.221 0.058 17.8  2.36  17.0  3.34
======================= ===== ===== ===== ===== ===== ===== ===== =====

Worst is the largest magnitude from 1 kHz to 1 MHz, and the other columns are
at 10 kHz, 100 kHz and 1 MHz. Both transfers peak near 180 kHz, in the
shaper's band. The figures come from the ``supply`` bench, an AC analysis from
the operating point of the channel at code 1 after it has been checked against
the powered-up transient, with the detector on its fixed bias and all three
cells as schematics. The codes change the worst ``vdd`` figure at tt by less
than 2 % (0.285 to 0.292). A transient of 1 mV at 100 kHz on ``vdd`` at tt
(record ``supply_100k``) gives 0.249 V/V against 0.235 from the AC analysis.
The 6 % lies in the state of the bias cell's supply-rise sense, whose node
still rests at 0.26 V 100 us after power-up while the operating point holds it
at 0 V.

Referred to the input with the gain at each corner's code, the rule is:

- each microvolt of ripple on ``vdd_in`` near 180 kHz reads as 2.0 to 2.2 e
  at ``out``, so keep ``vdd_in`` within 5 uV in the shaper's band to hold the
  pickup near 10 e, well below the ENC;
- each millivolt on ``vdd`` near 180 kHz reads as 24 to 34 e.

Leakage
-------

The reset carries the detector leakage, and the 56 Mpz stacks carry 52 to 55
times that current through R2. The baseline of ``out`` therefore climbs by
about 140 mV/nA at tt (about 110 mV/nA at ss_cold, where the trim picks the
shortest code), and the reset's shot noise grows with it.

======= ============ ============ ================ ================= =======
Corner  Leakage (nA) out rest (V) 3000 e peak (mV) 30000 e peak (mV) ENC (e)
======= ============ ============ ================ ================= =======
tt      0            0.870        25.27            253.4             62.0
tt      0.5          0.939        25.67            267.6             127.6
tt      1            1.009        26.34            271.3             165.7
tt      3            1.285        27.18            256.9             265.5
ss_cold 0            0.959        21.48            217.2             61.7
ss_cold 0.5          1.015        22.19            231.3             123.1
ss_cold 1            1.071        22.79            233.3             159.5
ss_cold 3            1.294        22.40            186.4             259.4
======= ============ ============ ================ ================= =======

The table comes from ``make leakage`` on 2026-12-23 (extracted core, shaper
and bias as schematics), which also ran 0.1 and 5 nA. It was run before the
supply-rise sense was added to the bias cell. The sense is idle once the
supply has settled, and it was not run again with it. The leakage note keeps
the full table. At 3 nA the 30000 e peak is only 9.45 (tt) and 8.32
(ss_cold) times the 3000 e peak, and at 5 nA the baseline sits within 0.2 V
of ``vdd`` and the channel has lost its gain.

Figure ``doc/enc_leakage.png`` (script ``doc/plots/enc_leakage.py``) shows
the model's ENC from 0.1 to 5 nA with the transistor points. Keep the leakage
at or below 1 nA at 1.62 V, where both full scale and the ENC limit of 200 e
hold at tt and ss_cold.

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
   Script ``doc/plots/enc_leakage.py``, from ``make leakage`` and
   ``make plots``.

.. figure:: noise_budget.png

   Noise budget against ``.noise`` by source at tt, on the schematics.
   Script ``doc/plots/noise_budget.py``, from ``make noise-compare``.

.. figure:: supply_rejection.png

   ``out``/``vdd`` and ``out``/``vdd_in`` against frequency at tt, code 1.
   Script ``doc/plots/supply.py``, from the ``supply`` bench run by
   ``make plots``. The committed figure comes from a run with all three cells
   as schematics.

.. figure:: csa_layout.png

   The drawn preamplifier core, 91.7 x 63.7 um. Script
   ``layout/render_png.py``, from ``make layout``.
