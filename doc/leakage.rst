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

The table was made by ``make leakage`` on 2026-12-23. Every run simulates the
drawn ``csa`` core as extracted by Magic (capacitance only) with the shaper and
the bias cell as schematics, which is what ``signoff sim`` does in this
project. ``signoff sim`` reports its rows as "on the schematic", while the
``cells.spice`` of every run holds the ``csa`` as extracted by Magic.

These runs and the model's sweep below were made before the supply-rise sense
was added to the bias cell (Design failures, section "Supply-rise sense for
the slow ramp"). The sense is idle once the supply has settled, and the sweep
was not run again with it.

======= ============ ============ ================ ================= ========== ============== =======
Corner  Leakage (nA) out rest (V) 3000 e peak (mV) 30000 e peak (mV) Peak ratio Undershoot (%) ENC (e)
======= ============ ============ ================ ================= ========== ============== =======
tt      0            0.8703       25.27            253.36            10.026     -0.330         62.0
tt      0.1          0.8839       25.19            258.94            10.279     -0.207         82.1
tt      0.5          0.9394       25.67            267.62            10.425     -0.031         127.6
tt      1            1.0089       26.34            271.31            10.298     -0.022         165.7
tt      3            1.2850       27.18            256.86            9.451      -0.022         265.5
tt      5            1.6309       15.96            104.68            6.560      -0.345         405.9
ss_cold 0            0.9587       21.48            217.18            10.111     -0.197         61.7
ss_cold 0.1          0.9697       21.66            222.85            10.290     -0.272         80.2
ss_cold 0.5          1.0146       22.19            231.25            10.423     -0.030         123.1
ss_cold 1            1.0711       22.79            233.29            10.235     -0.016         159.5
ss_cold 3            1.2944       22.40            186.40            8.323      -0.020         259.4
ss_cold 5            1.6013       0.24             0.90              3.714      -0.023         1074.9
======= ============ ============ ================ ================= ========== ============== =======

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
hit, so there is no undershoot. The noise bench printed ``enc_e`` at every
point, because its operating point agreed with the powered-up transient
within 1 mV on ``out`` and 5 mV on ``fb`` everywhere. At 0.5 nA and tt the
ENC equals the tt figure of the sign-off run (127.6 e), listed under Results
in the project overview.

Over 0 to 3 nA the rest level climbs by 138 mV/nA at tt (code 1, 22 units
of R2) and by 112 mV/nA at ss_cold (code 3, 16 units on the high resistor
corner). From 3 to 5 nA it climbs faster at tt, because the trim search moves
to code 2.

The figures below come from the same ``function`` runs and show which margin
runs out. The code is the one that the trim search picked, and the two last
columns are taken during the 30000 e hit.

======= ============ ==== =========== ================ =================
Corner  Leakage (nA) Code pz rest (V) out maximum (V)  pz - fb minimum (V)
======= ============ ==== =========== ================ =================
tt      1            1    0.826       1.280            0.259
tt      3            1    0.753       1.542            0.162
tt      5            2    0.639       1.736            0.048
ss_cold 1            3    0.922       1.304            0.342
ss_cold 3            3    0.860       1.481            0.259
ss_cold 5            2    0.577       1.602            0.011
======= ============ ==== =========== ================ =================

Usable range
~~~~~~~~~~~~

The 30000 e hit is taken to fit while its peak is at least 9.9 times the
3000 e peak, which is 99 % of the ideal ratio and is read from the 1 %
linearity row. The ``linearity`` bench itself was not run over the leakage.
By that criterion full scale fits from 0 to 1 nA at both corners. At 3 nA the
ratio is 9.451 at tt and 8.323 at ss_cold, so the limit lies between 1 and
3 nA, which the points run do not resolve further. At ss_cold and 3 nA ``out``
reaches 1.481 V with a 1.62 V supply while ``pz`` - ``fb`` keeps 0.259 V, so
the output headroom is what runs out there.

ENC stays within the specification's 200 e from 0 to 1 nA at both corners
(165.7 e at tt and 159.5 e at ss_cold at 1 nA). At 3 nA it is 265.5 e and
259.4 e, so this limit also lies between 1 and 3 nA.

At 5 nA the channel no longer works as an amplifier. ``out`` rests at 1.631 V
at tt (1.8 V supply) and at 1.601 V at ss_cold (1.62 V supply), and
``pz`` - ``fb`` falls to 0.048 V and 0.011 V during the large hit. The trim
search picks code 2 at both corners, and at ss_cold the 3000 e peak is
0.24 mV, so the ENC of 1074.9 e there only shows that the gain is gone. The
``function`` row (19.2 to 33.6 mV) is missed at 5 nA at both corners, and the
``enc`` row at 3 and 5 nA.

Against the first cut
~~~~~~~~~~~~~~~~~~~~~

The first cut of the channel was recorded at tt with the ENC below and a
30000 e peak of 9.16 times the 3000 e peak at 5 nA. They are quoted as the
first cut's figures. The runs that made them are not part of this sweep, and
whether they simulated a schematic or an extracted netlist is not recorded
with them.

============ =================== ================
Leakage (nA) First cut ENC (e)   This run ENC (e)
============ =================== ================
0.1          76                  82.1
0.5          117                 127.6
1            151                 165.7
3            255                 265.5
5            330                 405.9
============ =================== ================

Up to 3 nA the present channel is 4 to 10 % noisier than the first cut. At
5 nA it is 23 % noisier, and its peak ratio of 6.560 against the first cut's
9.16 shows that it loses full scale where the first cut still kept most of it.

Model against leakage
---------------------

The ``model`` bench characterises the blocks at 0.5 nA, then runs the
Verilog-A model at eleven leakages with only its ``ileak`` parameter changed.
The model finds its own reset current, ``fb`` level and rest level of ``out``
at each leakage from the weak-inversion law of Mf, and its ``.noise`` gives
the ENC with the shaping of the code that the trim search picked at 0.5 nA.
The model columns come from the same command that ``make leakage`` runs
(``signoff sim signoff/channel.toml model --corner tt,ss_cold``, runs in
``build/leakage/model``), run again on 2026-12-23 after the model's series
noise fit was changed, while the transistor columns above are from the first
``make leakage`` of that day, with the extracted ``csa`` and the shaper and
bias as schematics in the characterisation.

============ ========== =============== =============== ====================
Leakage (nA) tt ENC (e) tt out rest (V) ss_cold ENC (e) ss_cold out rest (V)
============ ========== =============== =============== ====================
0.1          73.9       0.8839          72.0            0.9700
0.2          88.7       0.8979          85.8            0.9813
0.3          101.4      0.9118          97.8            0.9927
0.5          122.8      0.9397          118.2           1.0154
0.7          140.6      0.9676          135.3           1.0381
1            163.4      1.0095          157.3           1.0723
1.5          195.1      1.0793          187.6           1.1291
2            221.9      1.1490          213.3           1.1857
3            267.0      1.2883          256.4           1.2974
4            305.5      1.4271          293.0           1.4060
5            339.9      1.5651          325.8           1.5101
============ ========== =============== =============== ====================

Where the transistor channel still works, the model follows it. At 0.1 to
3 nA the model's ENC lies within 11 % of the transistor points (73.9 against
82.1 e at 0.1 nA, 163.4 against 165.7 e at 1 nA, 267.0 against 265.5 e at
3 nA, all at tt), and its rest level of ``out`` within 4 mV. By the model the
ENC reaches the specification's 200 e between 1.5 and 2 nA at both corners.
The model's output has no supply rail, so it keeps its gain
at 5 nA, where the transistor channel has lost it. Read the model's curve as
the channel's noise only while ``out`` at rest plus a full-scale pulse stays
below ``vdd`` - 0.15 V, which by the transistor points holds to 1 nA at
1.62 V.

``doc/enc_leakage.png`` (``doc/plots/enc_leakage.py``, from ``make plots``)
draws both.
