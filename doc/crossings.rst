Crossings
=========

The five sign-off corners hold every row of ``signoff/channel.toml``. The
specification's ranges also allow the crossings of process, supply,
temperature and passives, and the benches of each block were run there
outside CI. ``make crossings`` runs ``pulse`` (shaper and trim), ``startup``
and ``restart`` (bias), ``function`` (the whole channel), ``noise`` and
``power`` on the ss and ff corners with both passive settings, each at 0 and
70 C and at 1.62 and 1.98 V, and the same benches at tt with low and with high
passives at 0 and 70 C and 1.8 V:

.. code-block:: none

   signoff sim signoff/channel.toml BENCH --corner ss_cold,ss_cold_rc_low,ff_hot,ff_hot_rc_high \
       --at temp=0,70 --at vdd=1.62,1.98
   signoff sim benches/records/records.toml BENCH --corner tt_rc_low,tt_rc_high --at temp=0,70

The table below is from that target, run on commit 423e2fc on 2026-12-24
with the drawn and extracted ``csa`` and the shaper and bias schematics, at
0.5 nA of leakage. Process ss with high passives at 0 C and 1.62 V is the
corner ``ss_cold``, ss with low passives ``ss_cold_rc_low``, ff with low
passives at 70 C and 1.98 V ``ff_hot`` and ff with high passives
``ff_hot_rc_high``. The code is the one that the trim search picks through
``test_in``, and the MIP peak and the ``pz`` - ``fb`` minimum during a
30000 e hit come from the ``function`` bench at that code.

======= ======== ==== ==== ==== ======= ======= ======== ========= ===== ======= ===== =====
Process Passives Temp VDD  Code Gain    Peaking Start-up Restart   MIP   pz - fb ENC   Power
                 (C)  (V)       (mV/fC) (us)    (us)     (us)      (mV)  min (V) (e)   (uW)
======= ======== ==== ==== ==== ======= ======= ======== ========= ===== ======= ===== =====
ss      high     0    1.62 3    44.9    0.986   45.2     37.1      21.59 0.362   126.0 14.22
ss      high     0    1.98 3    44.9    0.964   44.7     34.8      21.57 0.365   125.3 18.49
ss      high     70   1.62 3    44.5    1.031   37.7     27.7      21.38 0.255   131.4 15.40
ss      high     70   1.98 3    44.6    1.012   44.3     35.4      21.45 0.258   130.2 19.95
ss      low      0    1.62 0    60.8    0.992   35.5     28.0      29.23 0.330   127.9 21.39
ss      low      0    1.98 0    60.7    0.973   31.6     22.5      29.16 0.334   127.3 27.75
ss      low      70   1.62 0    60.3    1.036   30.1     20.9      28.98 0.251   130.6 23.16
ss      low      70   1.98 0    60.2    1.018   31.1     22.0      28.91 0.254   130.0 30.19
ff      low      0    1.62 2    59.8    0.943   30.1     24.5      28.75 0.276   122.3 14.86
ff      low      0    1.98 0    59.7    1.080   37.4     27.9      28.70 0.267   131.2 19.28
ff      low      70   1.62 2    59.3    0.973   31.1     21.6      28.50 0.201   130.2 17.20
ff      low      70   1.98 2    59.3    0.956   33.8     24.1      28.50 0.206   129.4 22.05
ff      high     0    1.62 3    43.9    1.137   45.2     60.7      21.12 0.305   130.6 9.88
ff      high     0    1.98 3    43.9    1.109   55.8     no figure 21.11 0.310   129.7 13.84
ff      high     70   1.62 3    43.7    1.167   37.7     27.3      20.99 0.202   138.3 11.53
ff      high     70   1.98 3    43.7    1.145   48.3     37.7      21.00 0.206   137.6 15.59
tt      low      0    1.8  0    60.5    1.033   33.2     23.3      29.06 0.298   129.3 20.46
tt      low      70   1.8  0    60.0    1.076   31.2     21.8      28.82 0.221   134.6 22.88
tt      high     0    1.8  3    44.5    1.041   40.3     30.2      21.37 0.336   127.8 13.64
tt      high     70   1.8  3    44.2    1.083   44.6     34.5      21.24 0.230   134.1 15.23
======= ======== ==== ==== ==== ======= ======= ======== ========= ===== ======= ===== =====

The limits are 40 to 70 mV/fC, 0.8 to 1.3 us, 50 us for start-up and restart,
19.2 to 33.6 mV for the MIP and 200 e for the ENC. Gain, peaking, the MIP and
the ENC hold at every crossing, and so does ``test_charge`` (at most 0.91 %,
ff with low passives, 0 C). The power limit of 22 uW is set at tt. At tt
with low passives and 27 C the ``power`` bench gives 21.47 uW and with high
passives 14.28 uW (``signoff sim benches/records/records.toml power --corner
tt_rc_low,tt_rc_high``, same commit). It grows with the supply and falls with
the resistor corner, so it reaches 22.88 uW at tt with low passives and
70 C, and 30.19 uW at ss with low passives, 70 C and 1.98 V.

Cases that miss a limit
-----------------------

Both cases are at ff with high passives and 0 C, where the reference current
is lowest and the hold longest.

- Start-up at 1.98 V takes 55.8 us. ``out`` leaves its 1 mV band for the last
  time at the release of the hold. In the same run the restart bench prints no
  figure, because the channel is not awake before its dip at 55 us.
- The restart at 1.62 V takes 60.7 us. It now comes within its bands, where
  the earlier cell left ``fb`` 58 mV from its operating point. The nodes of
  this run were not written, so which of the changes below did that was not
  traced.

Three changes since the previous run of this record bear on these two cases:
the hold timer's capacitor 6 % smaller, the settling pedestal, and the wider
core-current copy that keeps ``core_good`` high at 1.98 V (Design failures,
sections "fb left above its level after the boost" and "Core sense lost at
the cold ff crossing"). Start-up at 1.98 V went from 54.2 to 55.8 us, so the
miss stays in ``signoff/pending`` after these three attempts. The hold
follows the reference current, which is lowest at high resistors.

The ``pz`` - ``fb`` margin falls to 0.20 V at 70 C on the ff corners, as it
does at ff_hot, so Mpz stays saturated with less margin than the 0.35 V aimed
for. The leakage range at the crossings was not run here.
