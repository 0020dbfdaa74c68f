Design failures
===============

The charge channel is a folded-cascode preamplifier with a biased-MOS reset,
a pole-zero network of scaled reset copies, a trimmed CR-RC shaper and a
self-biased reference. The failures below were met while it was designed, each
with its cause and its fix, and every figure names the run that made it. Runs
marked "fixture" used a scratch testbench in which the bias cell was replaced
by ideal sources and diode-connected devices; they are not part of the
repository.

Preamplifier loop rang on a full-scale hit
------------------------------------------

The first ``csa`` had no compensation. Its loop gain, broken at ``amp_out``
by a large inductor in a fixture at tt, crossed unity at 36 MHz with 44 degrees
of margin, and a 30000 e hit made ``fb`` ring between 0.05 V and 1.0 V for
more than a microsecond. The cause is that the cascode node ``h`` carried only
its own parasitics, so the loop bandwidth reached the fold and follower poles.
A MIM from ``h`` to ``vss`` now sets the dominant pole (100 fF at first,
200 fF since the entry on full-scale overshoot below). Tian's probe in the
``stability`` bench gives 83 degrees at tt.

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

The ``linearity`` bench at tt, with a stand-in bias of ideal sources, gave 0.70 % and the
30000 e peak 3 % below ten times the 3000 e peak. In weak inversion a 1/4 unit
of ``mf`` gains 9.6 % of current over 0.7 V of drain voltage, and a full-scale
hit raises the drain voltage of ``mf`` by 0.2 V while that of ``mpz`` hardly
moves, so the ratio of the two left 50. ``mf`` and each ``mpz`` are now a
stack of two 1/4 units, whose drain dependence is 4.9 % over the same range,
and the same bench gives 0.22 %.

Cascode gate noise worth 50 e
-----------------------------

With the bias cell in place, the ``noise`` bench at tt gave 130 e. Replacing
``vcn`` by a noiseless source in a scratch deck brought it to 119 e, so the
unfiltered cascode gate line carried about 50 e. Its noise moves ``fold``, and
the output conductance of M1 and of the sink turns that into signal current.
The same deck showed ``fold`` at 0.41 V, which left the new sink (saturation
voltage about 0.45 V) at the edge of triode and made it worse. ``vcn`` now has
a filter device and fast-charge switches like ``vbn``, and its divider has
eight long triode units instead of four, so ``fold`` rests at 0.61 V at tt.
The ``noise`` bench then gave 118.6 e.

Replica of the reset device released unsettled at ss_cold
---------------------------------------------------------

The first whole ``signoff run`` missed two rows at ss_cold: ``startup`` read
50.9 us against 50 us, and ``enc`` printed no figure, because the operating
point of the ``noise`` bench differed from the powered-up transient by 8.6 mV
at ``out``. A transient at ss_cold showed the replica node of ``vfb`` at
0.94 V when the fast-charge switches opened at 45 us, against 1.08 V settled:
50 replica stacks at 26 nA could not charge the ``vfb`` line and the 51 reset
stacks in time once the reference had started late. The replica now runs at
about 100 nA, which sets ``fb`` about 50 mV above ``fb_level``. The next run
gave 41.9 us at ss_cold and an operating point within 0.1 mV of the transient.

Full-scale overshoot of fb
--------------------------

With 100 fF at ``h`` the small-signal margin was 78 degrees, but a 30000 e hit
drove ``fb`` 0.223 V down against 0.191 V for Q / Cf, and ``in`` dipped 3 mV
below its rest level on the way back. The reset current raises the loop gain
during a large hit. The compensation is now 200 fF, and ``fb_overshoot_pct``
of the ``stability`` bench reads 6.6 % at tt.

Peaking time moved by the slower preamplifier
---------------------------------------------

The larger compensation made the peaking time at code 1 1.08 us at tt, and
the trim search chose code 2. Every piece of R1 and R2 was shortened by 6.5 %,
and code 1 now gives 1.035 us.

Long minimum-width devices stop the ss corner
---------------------------------------------

The kit's ss corner ends ngspice with "Pclm is not positive" for an nfet or
pfet of W=0.42 and L of 19 um or more. Every such device is now 18.7 um long
or shorter.

Pole-zero undershoot from the reset's drain voltage
---------------------------------------------------

With 50 Mpz stacks against 50 C1 units, the ``recovery`` bench at tt
(``signoff sim signoff/channel.toml recovery --corner tt``, schematic) showed
an undershoot of 1.70 % of the peak after a 3000 e hit and 1.08 % after a
30000 e hit. Each Mpz stack sits at about 0.3 V of drain voltage and Mf at
about 1 V, and an operating point of one stack at those voltages gave an Mpz
current of 0.952, 0.956 and 0.961 times the Mf current at ss 0 C, tt and
ff 70 C. Three fixes were tried on the same bench.

1. Stacks of four units instead of two raised the ratio to 0.977 at tt, but
   the undershoot only fell to 1.39 % and 0.98 %, and every channel transient
   took about twice as long (3 min 58 s against 2 min 0 s for the same
   ``pulse`` deck with its four trim runs at 5 ns steps). The stacks were taken
   back to two units.
2. 52 and 54 Mpz stacks against the same 50 C1 units gave 0.98 % and 0.83 %,
   then 0.37 % and 0.60 % at tt. At 54 the undershoot was still 0.89 % and
   0.84 % at ff_hot. The count therefore has to cover more than the current
   ratio, by about 3 %. That share was found by the sweep and is not
   explained by the ratio alone.
3. 56 Mpz stacks give no undershoot after a 3000 e hit at tt and 0.28 % at
   ff_hot, 0.62 % after a 30000 e hit at both, and 0.17 % at ss_cold, with
   the residual 15 us after a full-scale hit below 0.03 %. This is the design.
   These runs still had the first cut's shaper. With the new shaper and the
   drawn core, the sign-off run of the README gives at most 0.20 %.

Start-up device made the core look awake
----------------------------------------

With the start-up device injecting into ``nbias``, its own current lifted the
node that the core-current sense reads, so the sense saw a running core before
the beta multiplier had started. At ss_cold the core then took 25 us to
start (``startup`` bench, schematic). The start-up device now pulls ``pbias``
to ``vss``, and the core starts during the supply ramp, by about 8 us at
every corner.

Hold time against the restart at the passive corners
----------------------------------------------------

The hold timer runs from the reference, whose current follows the resistor
corner, so the hold at ff_hot_rc_high is about twice that at ss_cold_rc_low
and ``startup`` reads 44.5 us there against 50 us (``signoff run
signoff/channel.toml``). A smaller hold capacitor shortened it, but the
``restart`` bench at ss_cold_rc_low then found ``vfb`` 6 mV from its operating
point when the lines were released, so the capacitor was kept.

Slow supply ramp released the lines early
-----------------------------------------

Once the timers ran from the reference instead of the supply, a 1 ms supply
ramp at ss_cold (bench ``ramp_1ms``, all three cells as schematics, before the
new shaper and the drawn core) left ``out`` 47 mV low at 1.3 ms. With the drawn
core and the new shaper (``make records``), ``out`` and ``fb`` are still
outside 1 mV and 5 mV of the operating point at 1.2 ms, the end of the run. The
reference settles at 890 us, but the timers run out while the supply is still
near 1.2 V, so the filtered lines are released before their raw nodes reach DC
and then follow through their GOhm devices. The first cut passed this case only
because its hold timer slowed down at low supply. A detector of supply rise
would hold the timers for 22 us or more after any fast edge and push
``restart`` past 50 us, and a supply-level threshold below 1.62 V at ss_cold
leaves little room against a false trip at the fast corners. A sense of supply
rise that acts on the line switches instead of the timers closed the case (next
section).

Supply-rise sense for the slow ramp
-----------------------------------

A scratch copy of the bias cell in which an ideal source held the switch gates
high until a set time showed how late the lines may be released (``ramp_1ms``
at ss_cold through ``signoff sim`` on a scratch configuration, extracted
``csa``, shaper and bias schematics). Released at 960 us, ``out`` settled at
1012.8 us but ``fb`` stayed outside 5 mV to the end of the run. Released at
1000 us, as the ramp ends, ``fb`` was still outside at 1.2 ms. Released at
1010 us, the channel was awake at 1010.2 us. While the supply rises at
1.62 V/ms its displacement current into ``in`` takes part of the 0.5 nA
leakage off the reset, so ``fb`` sits about 40 mV above its operating point.
When the ramp stops ``fb`` falls back, and a released ``vfb`` follows it by
about 30 mV through the gates of the reset stacks. The lines must therefore
stay shorted until a few microseconds after the supply stops rising, at any
supply level, which neither a timer nor a supply threshold provides. A rise
sense was added that keeps ``hold`` high beside the hold timer, so after a
fast edge it costs nothing as long as its tail ends before the timer does.
Two versions were tried, on a scratch copy of the cell with copies of
``startup.sp`` and ``ramp_1ms.sp`` that also wrote the timer nodes.

1. A 2 pF MIM from ``vdd`` drove a diode-connected nfet_01v8 (W=0.42, L=4)
   whose current was mirrored 16 times against two series L=18 PMOS copies of
   the reference (about 40 nA at ss_cold), and ``hold`` became a NAND of
   ``timer_b`` and the sense output. ``ramp_1ms`` at ss_cold read 1012.2 us,
   but after a 10 us ramp the diode node decays logarithmically and
   ``startup`` read 52.7, 64.8 and 52.4 us at tt, ss_cold and ff_hot_rc_high.
   A mirror of 7 gave 42.3 us at ss_cold but released the lines at 1.31 V on
   the ramp, which then never settled (``ramp_awake_us`` 1200). The margin on
   the slow ramp and the tail after a fast edge both grow with the same product
   of capacitance and mirror ratio, so no size met both.
2. The diode and mirrors are nfet_01v8_lvt at L=1, which gives 32 mV per
   e-fold of current at ss and 0 C against 39 mV for the long device, and a
   clamp switches a diode four times the size in parallel while a second
   mirror, two thirds of the first, still exceeds its own reference. A fast
   edge then leaves the node barely above the slow-ramp level, and after a
   10 us ramp the sense output returns 16 to 22 us after the ramp at tt,
   ss_cold and ff_hot_rc_high, before the hold timer ends. Without the clamp
   the lvt sense either missed the ramp at ss_cold or released the lines
   5.8 us after it, too early for ``out``, and with a steady mirror of 11
   instead of 16 the ramp was missed at ff_hot and ss_cold_rc_low. This is
   the design.

The runs of the second version on ``circuits/bias.spice``, with the extracted
``csa`` and the shaper and bias schematics:

======================== ======= ======= ======= ============== ==============
Run                      tt      ss_cold ff_hot  ss_cold_rc_low ff_hot_rc_high
======================== ======= ======= ======= ============== ==============
``startup`` (us)         33.2    35.3    32.3    28.1           46.4
``restart`` (us)         24.4    27.8    23.9    21.2           37.4
``function`` MIP (mV)    25.67   22.19   29.46   28.61          21.72
======================== ======= ======= ======= ============== ==============

``signoff sim signoff/channel.toml BENCH --corner
tt,ss_cold,ff_hot,ss_cold_rc_low,ff_hot_rc_high -j 3`` made the rows, and
``signoff sim benches/records/records.toml ramp_1ms --corner ss_cold`` gave
``ramp_awake_us`` = 1011.8 us (reference 890.0 us, ``out`` 1011.8 us, ``fb``
1002.8 us). The copy of the ramp deck on the same cell read 1009.2 us at
ff_hot and 1015.7 us at ss_cold_rc_low. ``dip_1v0`` at ss_cold gave 27.1 us
and ``drift_2ms`` at tt moved ``out`` by 1.2 mV, ``fb`` by 1.0 mV and ``vfb`` by
0.6 mV from the awake time (37.4 us) to 2 ms. The sense hangs gates on
``pbias``, so ``noise`` was run at tt and gave 127.6 e, and ``power`` at tt
gave 21.00 uW. With ``tests/faults/startup_gate_grounded.patch`` applied to a
copy, ``startup`` printed no figure at any of the five corners. At the
crossings outside CI the restart at ff with low passives, 0 C and 1.62 V now
reads 24.2 us, while the two cases at ff with high passives and 0 C still miss
(Crossings, section "Cases that miss a limit").

Drawn core lowered the gain
---------------------------

The first channel run with the extracted ``csa`` (``signoff sim
signoff/channel.toml function --corner tt,ss_cold``, first drawing with stacks
of four units and the first cut's shaper) gave a MIP of 20.88 mV at tt and
19.28 mV at ss_cold against 23.13 mV and 20.92 mV on the schematic,
0.4 % above the floor of the ``function`` row. Magic extracts about 1.3 fF of
fringe on every MIM unit, and ``in`` gains 1.8 fF to ``fb`` and 0.5 fF to
``pz``. A schematic run with only those two capacitances added gave 21.27 mV at
tt, so they explain most of the loss. C2 was reduced from 12.5 um to 12.0 um
square and R2 lengthened to keep R2 C2, and R1 and R2 were both shortened by
4 % to centre the trimmed peaking. The ``pulse`` bench with the extracted core
then gave 45.2 to 61.3 mV/fC and 0.94 to 1.11 us over the five corners.

Stability bench read Cf by name
-------------------------------

The ``stability`` bench divided the ``fb`` step by
``@c.xcsa.xcf.c1[capacitance]``. The extracted netlist renumbers its devices,
so every run on the drawn core stopped with an error after it had printed
``csa_pm_deg``. The bench now compares the full-scale edge of ``fb`` with ten
times the edge of a 3000 e hit in the same run, which needs no device name.

Model peaks far from the transistors
------------------------------------

The model bench compares the peaks of a 3000 e and a 30000 e hit between the
channel and the Verilog-A model, both characterised at the same corner. Each
attempt below was run with ``signoff sim`` on a configuration that held only
the ``model`` bench, at the corners named, with the extracted ``csa`` and the
shaper and bias as schematics.

1. The first model held the reset as one exponential of ``fb`` with the band
   conductance of the ``csa`` block, and the pole-zero node as C1 and Mpz
   alone. At tt the model's 3000 e peak was 31.3 mV against 25.7 mV (24 %).
   The block runs showed three causes. ``fb`` couples onto the filtered
   ``vfb`` line through the gates of all 57 stacks, so the reset's band
   conductance is 0.57 of its DC value, and ``pz`` carries about 0.35 pF of
   drawn wiring and Mpz drain to ground. The model got a gate node that
   follows ``fb`` above the filter's corner and an admittance at ``pz``,
   both measured on the block. The error fell to 6.0 % at tt.
2. The reset and Mpz currents lag their gate drive through the middle node
   of each stack, which the held ``pz`` current shows as a real part that
   falls above 100 kHz. A two-pole lag, Cf and the capacitance at ``in``
   fitted through the measured loop gain, a right-half-plane zero in the
   shaper and a reset conductance that grows as the current to the power
   0.87 (towards moderate inversion) gave 1.9 to 3.0 % at four corners and
   6.7 % at ss_cold_rc_low, where the 30000 e peak was high.
3. At ss_cold_rc_low the ``csa`` has an open-loop gain of only 163 at rest,
   because ``h`` rests at 1.26 V and leaves the PMOS load 0.36 V at 1.62 V.
   A gain that rises as ``fb`` falls, taken from the block at a raised reset
   current (1135), made the large peak worse (10.1 %) and was dropped. The
   full channel then showed ``pz`` within 2 % of the model after 0.4 us,
   while ``out`` was 6.7 % high at its peak, so the error sat in the shaper.
   ``out`` rests at 1.07 V there and a 30000 e pulse takes it to 1.37 V,
   where the OTA output compresses. A cubic taken from a DC sweep of the
   shaper block's output brought every corner within 4.2 % (tt 2.1,
   ss_cold 2.4, ff_hot 3.1, ss_cold_rc_low 4.2, ff_hot_rc_high 2.2 %).

The low gain of the ``csa`` at ss_cold_rc_low is a design margin of its own.
Every row holds there, but the load devices sit in triode at rest, and the
next change to the preamplifier should give ``h`` more room.

Load in triode with no leakage
------------------------------

With no detector leakage only the 30 pA pedestal set the rest level of
``fb``, which then sat about 70 mV higher than at 0.5 nA, and ``h`` followed
it. At ss, 1.62 V, 0 C with low passives ``h`` rested at 1.341 V, which left
the PMOS cascode ``xmcp`` 0.057 V of Vds against 0.203 V of Vdsat (schematic
operating point), and the first drawn core's ``linearity`` bench read 1.83 %
there. Four changes give the load its room. The pedestal is three units of
the old device (about 100 pA), so ``fb`` rises less when the leakage goes.
The follower is five times wider and works in weak inversion. The cascode is
twice as wide, with its bias triodes shortened from 11.4 to 8 um so that the
source device keeps its share. The re-centred reference lowers every
Vdsat. At the same corner with 0 nA the operating point now gives ``h`` at
1.204 V, ``xmcp`` 0.164 V against 0.097 V and ``xmsrc`` 0.251 V against
0.218 V (schematic, scratch operating-point deck on the committed circuits).

Cascode on the reset device
---------------------------

Each Mpz unit carried about 0.956 of the Mf current because the Mf drain sits
at ``in`` and the Mpz drains at ``pz``. A low-Vt cascode (W = 2 um,
L = 0.5 um) with its gate on ``vfb`` was put between ``in`` and the Mf drain,
so that the drain (``rst``) sat a fixed 0.15 to 0.2 V above ``fb`` at every
leakage, as ``pz`` does, with 50 Mpz stacks against 50 C1 units. A scratch
deck that runs the schematic channel from its operating point with a 3000 e
hit at 20 us and a 30000 e hit at 60 us (code 1, tt, 0 nA) then gave a gain
per electron 11.0 % higher at 30000 e than at 3000 e, against 1.5 % with
the Mf drain on ``in``. The cause is that ``rst`` follows ``fb``, because
both ends of the stack move with the log of the reset current, and the few
femtofarads on ``rst`` are charged through Mf but have no copy on the Mpz
side. A minimum cascode (W = 0.42 um, L = 0.15 um) still gave 9.6 %, and a
cascode of the same density on every Mpz stack gave 2.7 %, with ``pz`` then
too close to the cascodes' sources at ff_hot. The cascode was dropped, and
the Mf drain is on ``in`` again.

Gain against hit size and leakage with 50 Mpz stacks
----------------------------------------------------

With 50 Mpz stacks and no cascode the same scratch deck gave the gain step
from 3000 to 30000 e below (schematic, code 1). The specification's rows at
0.5 nA are not affected, but the project rows ``gain_vs_charge`` and
``gain_vs_charge_leakage_range`` ask for 1 % at 0, 0.5 and 1 nA.

================ ======= =======
Corner           0 nA    1 nA
================ ======= =======
tt               +1.49 % -0.70 %
ss_cold          +1.40 % -2.22 %
ff_hot           +1.49 % -0.71 %
ss_cold_rc_low   +1.88 % -3.51 %
ff_hot_rc_high   +1.00 % -1.77 %
================ ======= =======

The step falls with the leakage, because a faster reset returns more of the
Mpz deficit within the shaping time, and at ss_cold_rc_low with 1 nA the
30000 e peak also meets the OTA's output compression. 52 stacks moved tt to
+2.04 and +0.67 %, and 48 stacks to +0.94 and -2.13 %, so no count holds
both leakages. The count stays at 50 (the C1 count) and the rows stand in
``signoff/pending`` with the sign-off run's figures.

Start-up slowed by the re-centred reference
-------------------------------------------

The reference resistor went from 195 to 226 kOhm to bring tt with low
passives within 22 uW (21.4 uW, ``power`` on the records corner tt_rc_low,
schematic), which lowers every branch by about a quarter, the timer currents
too. With the timer capacitors unchanged, ``startup`` at ff_hot_rc_high took
51.7 us against 50 us (``signoff sim signoff/channel.toml startup restart``
at the five corners, extracted ``csa``). Both timer capacitors were scaled
by 0.8 with the current, and the same run at ff_hot_rc_high, ff_hot and tt
gave 45.6, 32.4 and 37.2 us for start-up and 35.9, 23.5 and 21.8 us for the
restart.

Injection capacitor measured beside the channel
-----------------------------------------------

The first trim search measured C_inj on a kit capacitor of the same size on
a source of its own, so that the deck did not reach into the netlist. With
the extracted core the ``pulse`` bench then gave ``test_charge_pct`` of 9 to
15.5 % at the five corners, because Magic extracts about 0.37 fF of fringe
beside the 1.1 um plate (11 % of it), which the lone kit capacitor does not
have. The search now holds ``in`` at AC ground through a capacitor that is
negligible except during one AC point at 1 MHz, and reads C_inj from the
current in that hold, so every capacitance from ``test_in`` to ``in`` counts,
the wiring included. ``signoff sim signoff/channel.toml pulse --corner tt``
then gave ``cinj_ff`` 3.52 fF and ``test_charge_pct`` 0.78 % on the extracted
core.

C2 sized for the drawn core
---------------------------

With 50 Mpz stacks the shaper's C2 was raised to 0.32 pF for a gain near
57 mV/fC on the schematic. The extracted core gives less gain than the
schematic, because its fringe adds to Cf, and the ``pulse`` bench read
39.49 mV/fC at ss_cold with no leakage (limit 40) and 40.89 mV/fC at
ff_hot_rc_high. C2 went back to 0.30 pF and R2 to 120 kOhm units, which keep
the peaking; the same bench at tt then gave 51.7 mV/fC.

Stability margin counted one turn high
--------------------------------------

With the Mf drain on ``in`` the loop phase at the first point of the
``stability`` sweep (100 Hz) is already below 180 degrees, and the bench
took the margin as the phase at unity gain less a start that was one turn
off. It printed about 441 degrees for every trim code, and the row read the
starting value of 360. The bench now wraps the phase at the crossing into one
turn before it takes 180 degrees off, for the preamplifier and for the
shaper, which is measured by Tian's double injection as well.

fb left above its level after the boost
---------------------------------------

The full ``signoff run signoff/channel.toml`` after the changes above found
the ``noise`` bench at ss_cold with no ENC: the operating point put ``fb``
43 mV away from the powered-up transient. A scratch deck of the same netlist
at ss_cold, code 3, 0.5 nA showed the cause. While the boost runs the
preamplifier swings between its rails with a period of about 6 us, and the
trim code decides where in that swing the pedestal boost ends. At code 3 it
ended with ``fb`` at 0.93 V against 0.565 V at rest. Above its level ``fb``
falls only at the leakage rate (24 mV/us at 0.5 nA, 4 mV/us with no
leakage), so the hold ended at 37.5 us with ``fb`` still falling, and the
reset gates carried the last 90 mV of that fall onto ``vfb`` at a ratio near
one half. The filter then keeps the error for milliseconds. The same
mechanism is why ``startup_no_leakage`` never settled at ss_cold and
ss_cold_rc_low.

Keying the pedestal boost to the hold timer instead lengthened start-up at
ff_hot_rc_high to the hold's end. A faster ``vfb`` filter (the gate diode fed
from the reference at 25 to 50 nA) let the error decay within about 10 us but
changed the rest level of ``fb`` by 12 mV. The fix kept is a second, weak
pedestal (about 1 nA) that stays on after the boost until ``timer_b`` reaches
the trip point of a wide low-Vt device against 20 nA, about two thirds of the
way to the hold. It brings ``fb`` down at about 50 mV/us to some 50 mV below
its level without overloading the follower, and ``fb`` then rises to its
level at the reset's rate before the hold ends. In the scratch deck (detector
40 um, hold timer not yet shortened) ``fb`` at 60 us then lay within 0.5 mV (ss_cold, code 3, 0.5 nA), 0.3 mV (tt, code 1)
and 0.1 mV (ff_hot_rc_high, code 3) of the operating point, against 38 mV at
ss_cold before. The detector's width sets where the pedestal ends: at 20 um
the ``startup`` bench read 100 us at ss_cold_rc_low, at 80 um 53.1 us at
ff_hot_rc_high, and at 40 um, with the hold timer's capacitor 6 % smaller,
48.8 us at ff_hot_rc_high and at most 45.3 us elsewhere (``signoff sim
signoff/channel.toml startup`` at the five corners on copies of the project).
The whole ``signoff run signoff/channel.toml`` then met every row of the
specification.

With no leakage at ss_cold the pedestal ends while ``fb`` is still coming
down, and ``fb`` rises through the rest of the hold at the slow reset's rate
(about 8 us per e-fold at 100 pA). In the scratch deck at code 3 it ended
14 mV above its operating point, against 33 mV below before. In the
``startup`` bench of commit 423e2fc (code 1, printed by a copy of the run's
deck) ``fb`` is still 8.3 mV (ss_cold) and 8.5 mV (ss_cold_rc_low) and
``out`` 1.2 and 1.4 mV from their operating points at 300 us, so
``startup_no_leakage`` and ``restart_no_leakage`` still miss there.

A third attempt kept the pedestal and made the ``vfb`` filter capacitor
1.0 pF and 1.5 pF instead of 0.5 pF, so that the reset gates carry less of
the late rise of ``fb`` onto it. In the scratch deck with no leakage ``fb``
then ended 7.2 and 6.6 mV above its operating point at ss_cold (code 3,
before the wider core-current copy) and
8.3 and 7.8 mV at ss_cold_rc_low (code 0), against the 5 mV that the restart
asks for, and ``out`` 1.7 mV from its own at ss_cold_rc_low. It does not meet
the rows and it would change the reset's band conductance, which the model
is fitted to, so it was not kept. The two rows stay in ``signoff/pending``.

Output stage compressing at a high baseline
-------------------------------------------

The baseline of ``out`` climbs with the leakage, because the Mpz stacks pass
N times the detector current through R2, and it is highest at
ss_cold_rc_low, where code 0 puts all 31 R2 units in the path at 1.62 V.
There a 30000 e pulse drives ``out`` towards the supply, where the OTA's PMOS
load (2/4 um at about 1.5 uA, some 0.35 V of Vdsat by the square law) leaves
saturation, and the full sign-off run read
``linearity_leakage_range`` 2.19 % and ``gain_vs_charge_leakage_range``
7.0 % at ss_cold_rc_low with 1 nA, and ``linearity`` 0.94 % at 0.5 nA. Both
load devices are now 8/4 um, which halves their Vdsat by the same law. ``signoff sim
signoff/channel.toml linearity --corner ss_cold_rc_low,ss_cold --at
ileak=0,0.5n,1n`` then read 0.78, 0.17 and 0.45 % at ss_cold_rc_low (1 nA,
0.5 nA, 0 nA), and ``gain_vs_charge_pct`` -1.64 % at 1 nA there. Without the
compression the hit-size step of the reset is no longer partly offset, and
``gain_vs_charge`` at ss_cold with 0.5 nA rose from 2.13 to 2.50 %.

Core sense lost at the cold ff crossing
---------------------------------------

The mismatch record of ``core_good`` (``benches/records/core_good_mismatch.sp``,
the bias cell alone with the stand-in loads of the block bench) found the cell
re-armed for good at ff with high passives, 0 C and 1.98 V, with no mismatch
at all. The re-centred reference gives the core-current copy ``xgood_src``
about 0.21 uA there, while the chain of 20 low-Vt devices with their gates at
``vdd`` takes about 0.31 uA (a scratch DC deck of the cell), so ``core_good`` settled at 0.54 V against a
trip point of 0.64 V and the timers were held empty. Of 30 mismatch samples
one powered up. In the whole channel a ``make crossings`` run on commit
6fc4dc7, stopped once this was known, read 3.10 mV/fC from the ``pulse``
bench at that crossing, against 43.9 mV/fC in the crossings record after the
fix below. A copy twice as wide still left
``core_good`` 5 mV under the trip point, and 2.5 times gave a margin of
0.36 V with the release at 66.9 us. At four times (1.68 um) ``core_good``
settles at 1.85 V at that crossing and the release comes at 53.6 us, and the
releases at tt, ss_cold and ff_hot_rc_high move by less than 0.05 us
(``signoff sim benches/records/records.toml core_good_mismatch --samples 0``
on copies of the project). The copy only feeds the chain's own current once
``core_good`` is high, so the idle power does not change.

With mismatch the wider copy is not enough. The record's 30 samples at that
crossing (``signoff sim benches/records/records.toml core_good_mismatch
--corner ff_cold_rc_high_1v98 --samples 30``, runs in
``build/records/core_good_mismatch``) left 7 samples with ``core_good``
settled near the trip point of the re-arm inverter, where it holds the timers
partly empty, and the lowest margin was -0.63 V. In a copy of a failing
sample that wrote the sequence nodes, ``core_good`` sits at about 0.65 V with
``rearm`` between the rails and ``timer_a`` stuck near 0.25 V, and even the
sample without mismatch sits at 0.75 to 0.8 V until ``timer_a`` passes about
0.9 V. The cause of that low level during the boost was not traced. Moving
the trip point with the re-arm inverter's NMOS, on a copy of the project,
gave 15 failing samples at 0.72 V (0.42/4 um) and 4 at 0.58 V (4/0.5 um), so
neither was kept. The record stands in ``signoff/pending`` after these three
attempts.
