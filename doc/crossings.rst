Crossings
=========

The five sign-off corners hold every row of ``signoff/channel.toml``. The
specification's ranges also allow the crossings of process, supply,
temperature and passives, and the shortest bench of each block was run there
once, outside CI. ``make crossings`` runs ``pulse`` (shaper and trim),
``startup`` and ``restart`` (bias) and ``function`` (the whole channel) on the
ss and ff corners with both passive settings, each at 0 and 70 C and at 1.62
and 1.98 V:

.. code-block:: none

   signoff sim signoff/channel.toml BENCH --corner ss_cold,ss_cold_rc_low,ff_hot,ff_hot_rc_high \
       --at temp=0,70 --at vdd=1.62,1.98

The table below is from that target, run on 2026-12-23 with the drawn and
extracted ``csa`` and the shaper and bias schematics. The bias cell then gained
its supply-rise sense (Design failures, section "Supply-rise sense for the
slow ramp"), and the start-up and restart columns come from a second run of those
two benches at the same corners and crossings (``-j 3``). Code, gain, peaking
and the MIP are from the first run and were not repeated with the new cell.
Process ss with high passives is the corner ``ss_cold``, ss with low passives
``ss_cold_rc_low``, ff with low passives ``ff_hot`` and ff with high passives
``ff_hot_rc_high``. The code is the one that the trim search picks, and the
MIP peak comes from the ``function`` bench at that code.

======== ========= ===== ===== ==== ======= ======= ========= ========= ====== =========
Process  Passives  Temp  VDD   Code Gain    Peaking Start-up  Restart   MIP    pz - fb
                   (C)   (V)        (mV/fC) (us)    (us)      (us)      (mV)   min (V)
======== ========= ===== ===== ==== ======= ======= ========= ========= ====== =========
ss       high      0     1.62  3    46.2    0.969   35.3      27.8      22.19  0.357
ss       high      0     1.98  3    46.3    0.949   40.6      31.8      22.26  0.361
ss       high      70    1.62  3    45.8    1.006   36.3      27.4      22.03  0.252
ss       high      70    1.98  3    46.0    0.988   40.8      32.3      22.10  0.255
ss       low       0     1.62  0    59.5    1.017   28.1      21.2      28.59  0.325
ss       low       0     1.98  0    62.8    0.980   30.8      22.6      30.16  0.331
ss       low       70    1.62  0    56.4    1.061   25.7      17.7      27.13  0.247
ss       low       70    1.98  0    62.1    1.014   29.9      21.4      29.86  0.250
ff       low       0     1.62  0    62.4    1.103   28.1      24.2      29.97  0.257
ff       low       0     1.98  0    62.3    1.083   35.9      27.7      29.93  0.265
ff       low       70    1.62  2    61.2    0.951   27.5      18.7      29.42  0.198
ff       low       70    1.98  2    61.3    0.936   32.3      23.9      29.45  0.201
ff       high      0     1.62  3    45.5    1.101   45.2      missed    21.86  0.303
ff       high      0     1.98  3    45.4    1.077   54.2      no figure 21.84  0.307
ff       high      70    1.62  3    45.0    1.129   41.9      32.5      21.64  0.198
ff       high      70    1.98  3    45.2    1.111   46.4      37.4      21.72  0.202
======== ========= ===== ===== ==== ======= ======= ========= ========= ====== =========

The limits are 40 to 70 mV/fC, 0.8 to 1.3 us, 50 us for start-up and restart,
and 19.2 to 33.6 mV for the MIP. Gain, peaking and the MIP hold at every
crossing. The design target for the trimmed peaking, 0.92 to 1.12 us, is missed
by 9 ns at ff with high passives, 70 C and 1.62 V.

Cases that miss a limit
-----------------------

The cases below are listed, not mended. Both are at ff with high passives and
0 C.

- Start-up at 1.98 V takes 54.2 us. The hold timer runs from the reference,
  whose current is lowest at high resistors, and the hold is longest there.
  A copy of the bench that also wrote the timer nodes shows the hold ending at
  53.1 us, and ``out`` leaves its 1 mV band for the last time at the release.
  A shorter hold made the restart at ss with low passives miss (see the design
  failures). In the same run the restart bench prints no figure, because the
  channel is not awake before its dip at 55 us.
- Restart at 1.62 V never comes within 1 mV. In a copy of the bench that also
  wrote the timer nodes, ``fb`` is at 0.92 V 20 us after the supply returns
  and falls at about 16 mV/us, so it is still about 70 mV above its operating
  point when the hold ends at 99 us. The released ``vfb`` follows it down by
  69 mV, and ``fb`` ends 58 mV below its operating point. The lines then relax
  through their filters over milliseconds. A hit after such a restart was not
  simulated.

The restart at ff with low passives, 0 C and 1.62 V missed before the rise
sense was added and now reads 24.2 us. With the sense, ``hold`` rises with the
supply's return edge, 1.1 us before the timer logic raised it, and ``fb``,
``fb_raw`` and ``ref_raw`` are within 0.5 mV of their final values when the
hold ends at 84.9 us, against 3 to 5 mV in the same deck on the earlier cell. The hold ends at the same
time as before, and the cause was not traced further. The 1 ms supply ramp at
ss_cold (``make records``) now wakes the channel at 1011.8 us.

The ``pz`` - ``fb`` margin falls to 0.20 V at 70 C on the ff corners, as it does
at ff_hot, so Mpz stays saturated with less margin than the 0.35 V aimed for.
The leakage range, the crossings of tt with high and low passives, and the
noise at the crossings were not run here.
