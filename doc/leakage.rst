Detector leakage
================

The detector leakage flows from ``in`` through the reset device Mf to ``fb``.
Mf works in weak inversion, so its conductance is the reset current over
n UT, and the reset time constant Cf n UT / I shortens as the leakage rises.
The reset current is the leakage plus the pedestal of about 100 pA from
``vped``.

The 50 Mpz stacks, one for each C1 unit, share the gate and source of Mf. Each
carries a little less than the Mf current, because its drain sits at ``pz``
and that of Mf at ``in``, so together they draw nearly N = 50 times the reset
current out of ``pz``. The OTA holds ``sum`` at ``vref`` and C2 blocks DC, so
that current comes from ``out`` through R2 and R1. The shaper baseline
therefore rests at ``vref`` + N I R2 and climbs with the leakage, while ``pz``
rests at ``vref`` - N I R1 and falls towards ``fb``. The C1 and Mpz network has
its zero near the reset time constant and follows it, so the pole-zero
cancellation holds while Mpz stays saturated.

Two margins shrink as the leakage rises. The climbing baseline leaves less room
for a large pulse under ``vdd``, and the falling ``pz`` narrows ``pz`` - ``fb``,
which must keep Mpz saturated during a hit. Both limit the 30000 e hit at high
leakage.

Running the sweep
-----------------

The benches take the leakage as the parameter ``ileak`` (0.5 nA unless it is
set). ``make leakage`` runs the ``function``, ``recovery`` and ``noise``
benches at tt and ss_cold and at 0, 0.1, 0.5, 1, 3 and 5 nA, four runs at a
time, each bench with:

.. code-block:: none

   signoff sim signoff/channel.toml BENCH --corner tt,ss_cold -j 4 \
       --at ileak=0,0.1n,0.5n,1n,3n,5n --out build/leakage/BENCH

Each run has its own folder under ``build/leakage/BENCH/spec/BENCH/`` (for
example ``tt_ileak_0.5n``), and its ``run.log`` holds the figures that the bench
prints. ``benches/leakage_table.py`` then reads every run, writes the table
below to ``build/leakage/table.rst`` and prints it. Set ``LEAKAGE_JOBS`` to
change the number of parallel runs.

``signoff sim`` exits with status 1 whenever a row misses its limit at some
point of the sweep, which ``enc`` and ``function`` do at the higher leakages.
The target prints that status and does not stop on it. A run that fails prints
no figures, and the table script then exits non-zero with the missing folder or
figure, so the target fails. The script also stops on a garbled number, and
never writes a blank or a zero in its place.

The 0 nA point runs. The detector diode then has a saturation current of zero,
and only the pedestal flows through Mf.

Results
-------

The tables were made by ``make leakage`` on commit 423e2fc on 2026-12-24.
Every run simulates the drawn ``csa`` core as extracted by Magic
(capacitance only) with the shaper and the bias cell as schematics, which is
what ``signoff sim`` does in this project. ``signoff sim`` reports its rows
as "on the schematic", while the ``cells.spice`` of every run holds the
``csa`` as extracted by Magic. ``benches/leakage_table.py`` wrote the first
table to ``build/leakage/table.rst`` and the model's to
``build/leakage/model_table.rst``.

======= ============ ============ ================ ================= ========== ============== ====================================================================
Corner  Leakage (nA) out rest (V) 3000 e peak (mV) 30000 e peak (mV) Peak ratio Undershoot (%) ENC (e)
======= ============ ============ ================ ================= ========== ============== ====================================================================
tt      0            0.8620       24.46            248.27            10.149     0.071          75.4
tt      0.1          0.8741       24.46            250.07            10.223     0.099          90.7
tt      0.5          0.9233       24.78            252.25            10.181     0.077          130.9
tt      1            0.9851       25.11            252.56            10.057     -0.005         166.2
tt      3            1.2310       25.42            248.18            9.763      -0.016         262.3
tt      5            1.5580       23.76            166.84            7.021      -0.024         362.5
ss_cold 0            0.9509       21.24            215.50            10.144     -0.057         not printed: operating point of fb differs from the powered-up state
ss_cold 0.1          0.9616       21.26            217.77            10.245     -0.042         not printed: operating point of fb differs from the powered-up state
ss_cold 0.5          1.0021       21.59            221.26            10.250     -0.026         126.0
ss_cold 1            1.0521       21.94            222.39            10.135     -0.030         159.5
ss_cold 3            1.2518       22.36            212.81            9.519      -0.032         250.5
ss_cold 5            1.6104       0.07             0.40              5.484      0.534          2988.0
======= ============ ============ ================ ================= ========== ============== ====================================================================

The columns are the figures that the benches print:

=================== ========= =========================================================
Column              Bench     Figure
=================== ========= =========================================================
out rest            function  ``rest_out_v``, mean of ``out`` from 58 to 60 us
3000 e peak         function  ``mip_mv``, peak above that rest level
30000 e peak        function  ``full_scale_mv``, peak above the level just before the hit
Peak ratio          function  ``full_scale_mv`` / ``mip_mv``
Undershoot          recovery  ``undershoot_pct``, larger of the two hits, of its peak
ENC                 noise     ``enc_e``, ``.noise`` at the trimmed code
=================== ========= =========================================================

A negative undershoot means that ``out`` stays above its rest level after the
hit, so there is no undershoot. The noise bench prints ``enc_e`` only where
its operating point agrees with the powered-up transient within 1 mV on
``out`` and 5 mV on ``fb``. At ss_cold with 0 and 0.1 nA it does not, because
the slow reset leaves ``fb`` 5.9 and 7.0 mV from its operating point at
60 us after power-up (Design failures, section "fb left above its level after the
boost"), so no ENC is given there. At 0.5 nA the ENC equals the figure of the
sign-off run in the project overview (130.9 e at tt, 126.0 e at ss_cold).

Over 0 to 3 nA the rest level climbs by 123 mV/nA at tt (code 1, 22 units of
R2) and by 100 mV/nA at ss_cold (code 3, 16 units on the high resistor
corner). At 5 nA the trim search moves to code 2 at tt and code 0 at ss_cold.

The figures below come from the same ``function`` runs and show which margin
runs out. The code is the one that the trim search picked, and the two last
columns are taken during the 30000 e hit.

======= ============ ==== =========== ================ =================
Corner  Leakage (nA) Code pz rest (V) out maximum (V)  pz - fb minimum (V)
======= ============ ==== =========== ================ =================
tt      1            1    0.813       1.238            0.265
tt      3            1    0.747       1.479            0.177
tt      5            2    0.659       1.725            0.080
ss_cold 1            3    0.912       1.275            0.348
ss_cold 3            3    0.857       1.465            0.275
ss_cold 5            0    0.549       1.611            0.005
======= ============ ==== =========== ================ =================

Usable range
~~~~~~~~~~~~

Every project row over the leakage holds from 0 to 1 nA at the five corners
(``linearity_leakage_range``, ``gain_leakage_range`` and
``enc_leakage_range`` in ``signoff/channel.toml``), except the start-up with
no leakage at ss_cold and ss_cold_rc_low. Beyond 1 nA the sweep above takes
the 30000 e hit to fit while its peak is at least 9.9 times the 3000 e peak,
99 % of the ideal ratio. At 3 nA the ratio is 9.763 at tt and 9.519 at
ss_cold, so by that criterion full scale is lost between 1 and 3 nA at both
corners. At ss_cold and 3 nA ``out`` reaches 1.465 V with a 1.62 V supply
while ``pz`` - ``fb`` keeps 0.275 V, so the output headroom is what runs out
there.

ENC stays within the specification's 200 e to 1 nA at both corners (166.2 e
at tt and 159.5 e at ss_cold). At 3 nA it is 262.3 e and 250.5 e, so this
limit lies between 1 and 3 nA.

At 5 nA the channel no longer works as an amplifier at ss_cold. ``out`` rests
at 1.610 V with a 1.62 V supply, ``pz`` - ``fb`` falls to 0.005 V during the
large hit, and the 3000 e peak is 0.07 mV, so the ENC of 2988 e there only
shows that the gain is gone. At tt the 30000 e peak is 7.02 times the 3000 e
peak. The ``function`` row (19.2 to 33.6 mV) is missed at 5 nA at ss_cold,
and the ``enc`` row at 3 and 5 nA at both corners.

Model against leakage
---------------------

The ``model`` bench characterises the blocks at 0.5 nA, then runs the
Verilog-A model at eleven leakages with only its ``ileak`` parameter changed.
The model finds its own reset current, ``fb`` level and rest level of ``out``
at each leakage from the weak-inversion law of Mf, and its ``.noise`` gives
the ENC with the shaping of the code that the trim search picked at 0.5 nA.
The model columns come from the same ``make leakage``
(``signoff sim signoff/channel.toml model --corner tt,ss_cold``, runs in
``build/leakage/model``).

===== ============ ========== =============== =============== ====================
Tag   Leakage (nA) tt ENC (e) tt out rest (V) ss_cold ENC (e) ss_cold out rest (V)
===== ============ ========== =============== =============== ====================
0p1na 0.1          81.3       0.8738          78.9            0.9617
0p2na 0.2          94.7       0.8862          91.5            0.9718
0p3na 0.3          106.2      0.8986          102.4           0.9818
0p5na 0.5          125.7      0.9234          121.1           1.0020
0p7na 0.7          142.3      0.9482          137.0           1.0222
1na   1            163.9      0.9854          157.6           1.0524
1p5na 1.5          194.3      1.0474          186.6           1.1029
2na   2            220.3      1.1095          211.3           1.1534
3na   3            264.9      1.2336          253.3           1.2541
4na   4            303.4      1.3575          289.3           1.3544
5na   5            338.1      1.4810          321.6           1.4541
===== ============ ========== =============== =============== ====================

Where the transistor channel still works, the model follows it. At 0.1 to
3 nA the model's ENC lies within 11 % of the transistor points (81.3 against
90.7 e at 0.1 nA, 163.9 against 166.2 e at 1 nA, 264.9 against 262.3 e at
3 nA, all at tt), and its rest level of ``out`` within 3 mV. By the model the
ENC reaches the specification's 200 e between 1.5 and 2 nA at both corners.
The model's output has no supply rail, so it keeps its gain at 5 nA, where
the transistor channel has lost it at ss_cold. Read the model's curve as the
channel's noise only while ``out`` at rest plus a full-scale pulse stays
below ``vdd`` - 0.15 V, which by the transistor points holds to 1 nA at
1.62 V.

``doc/enc_leakage.png`` (``doc/plots/enc_leakage.py``, from ``make plots``)
draws both.
