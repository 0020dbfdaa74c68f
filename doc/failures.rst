Design failures
===============

Each entry is a failure met while the channel was designed, with its cause and
its fix. Every figure names the run that made it. Runs marked "fixture" used a
scratch testbench in which the bias cell was replaced by ideal sources and
diode-connected devices; they are not part of the repository.

Preamplifier loop rang on a full-scale hit
------------------------------------------

The first ``csa`` had no compensation. Its loop gain, broken at ``amp_out``
by a large inductor in a fixture at tt, crossed unity at 36 MHz with 44 degrees
of margin, and a 30000 e hit made ``fb`` ring between 0.05 V and 1.0 V for
more than a microsecond. The cause is that the cascode node ``h`` carried only
its own parasitics, so the loop bandwidth reached the fold and follower poles.
A 100 fF MIM from ``h`` to ``vss`` now sets the dominant pole. Tian's probe in
the ``stability`` bench gives about 73 degrees at tt.

Power-up kick limit-cycled
--------------------------

The first kick was a full-strength PMOS from ``vdd`` to ``in``, switched by an
NMOS detector on ``fold``. In a fixture at tt the loop kept re-triggering it
while it settled, and ``in`` stayed near 1.7 V with the kick on. The kick is
now limited to about 80 nA by a long PMOS on ``vbp``, so a false trigger only
adds a small charge that the reset removes.

Kick ended with fb far above its rest level
-------------------------------------------

With the kick switched off as soon as the loop left its rail, ``fb`` was left
near 0.98 V, because ``Cf`` had been charged the wrong way while the loop sat
railed. Only the detector leakage could then pull ``fb`` down, at 20 mV/us for
0.5 nA (24 us in the fixture) and about 30 times slower with the pedestal
alone. ``kick_gate`` now rises slowly through a 50 fF MIM and a current-limited
pull-up, so the kick runs on for about a microsecond after the loop takes over
and pulls ``fb`` to its rest level. In the fixture ``fb`` settled within
1 mV by 20 us.

Replica detector for the kick never armed
-----------------------------------------

A wide copy of ``mf`` was tried as the kick detector, so that the kick would
run exactly while the reset was off. When ``fb`` sits above ``kick_sense`` the
copy conducts backwards, which holds ``kick_sense`` near 0.6 V, and in the
fixture the kick never switched on. The copy was dropped for an lvt PMOS
detector on ``fold``.

Folded-cascode sink over its noise budget
-----------------------------------------

The noise budget (``budget/enc.py`` at tt) gave the first sink, an
nfet_01v8 of W=4 L=4 at 4 uA, 50 e against a budget of 30 e, because it works
in moderate inversion with the model's excess noise factor near 2. The sink is
now W=1 L=8 with about 0.4 V of saturation voltage, and the budget gives the
folded-cascode sources 29.1 e and the channel 121.3 e in all.

Full-scale hits compressed by the reset's drain voltage
-------------------------------------------------------

The ``linearity`` bench at tt, with the stand-in bias, gave 0.70 % and the
30000 e peak 3 % below ten times the 3000 e peak. In weak inversion a 1/4 unit
of ``mf`` gains 9.6 % of current over 0.7 V of drain voltage, and a full-scale
hit raises the drain voltage of ``mf`` by 0.2 V while that of ``mpz`` hardly
moves, so the ratio of the two left 50. ``mf`` and each ``mpz`` are now a
stack of two 1/4 units, whose drain dependence is 4.9 % over the same range,
and the same bench gives 0.22 %.
