# nene-pixel charge channel

nene-pixel is the analog front-end channel of a SKY130 pixel readout chip for thin-film a-Si:H detectors. It reads a 0.2 pF pixel with 0.5 nA of leakage and turns each hit into a voltage pulse of about 1 us peaking whose height is the collected charge (3000 e for a minimum-ionizing particle). The channel is a PMOS-input folded-cascode charge preamplifier with a biased-MOS continuous reset, pole-zero cancellation by a scaled copy of the reset device, a CR-RC shaper built from res_high_po and MIM around a five-transistor OTA, and a beta-multiplier reference with start-up. It is hand-written SPICE on the kit's devices, with a noise budget in Python.

```
              csa (drawn)                                             shaper
 detector   +----------------------------------------------+        +------------------------------+
 0.2 pF --- in -+- M1 (pfet lvt 45/0.5) - fold - cascode - h - follower - fb -+      vref -- (+)           |
 0.5 nA     |   +-- Cf 25 fF ----------------------------------------+ |      sum -- (-) OTA --+--- out
 hit        |   +-- Mf stack (gate vfb) -----------------------------+ |  C2 || R2 (trimmed)     |
            |   +-- kick, pedestal                                     |  |                     |
            |             50 Mpz stacks, C1 = 50 x Cf ------------ pz -+--- R1 (trimmed) -- sum  |
            +----------------------------------------------+        +------------------------------+
 bias: beta multiplier with start-up, re-armed power-on timer, filtered mirrors, replica of Mf for vfb and vref
```

## Results

The figures below come from `signoff run signoff/channel.toml` on commit 423e2fc, run in the working tree with the shared lock beside it on this machine on 2026-12-24 (19.3 minutes on 8 cores). The `csa` core is drawn (`layout/csa.tcl`) and every bench simulates its extracted netlist with capacitance; the shaper and the bias cell are simulated as schematics with junction areas and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors), ff_hot (ff, 1.98 V, 70 C, low resistors and capacitors), and the two crossings of passives against transistors, ss_cold_rc_low (ss, 1.62 V, 0 C, low passives) and ff_hot_rc_high (ff, 1.98 V, 70 C, high passives). Every row of the specification was met at every corner. The project's own rows below the line were met except four, which stand in `signoff/pending`, so the run ended SIGNOFF OPEN (see Sign-off).

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| ENC (e rms) | at most 200 (stretch 140) | 130.9 | 126.0 | 129.4 | 127.9 | 137.6 |
| Conversion gain (mV/fC) | 40 to 70 | 51.55 | 44.91 | 59.31 | 60.83 | 43.70 |
| Peaking time (us) | 0.8 to 1.3 | 1.053 (code 1) | 0.986 (code 3) | 0.956 (code 2) | 0.992 (code 0) | 1.145 (code 3) |
| Linearity, 300 to 30000 e (%) | at most 1 | 0.16 | 0.30 | 0.11 | 0.17 | 0.22 |
| Residual 15 us after 30000 e (%) | at most 1 | 0.015 | 0.029 | 0.055 | 0.0004 | 0.016 |
| Baseline sigma, 30 mismatch samples (mV) | at most 15 | 7.75 | - | - | - | - |
| Power (uW) | at most 22 at tt | 17.04 | - | - | - | - |
| MIP peak after power-up (mV) | 19.2 to 33.6 | 24.78 | 21.58 | 28.50 | 29.23 | 21.00 |
| Preamplifier phase margin (deg) | at least 60 | 81.7 | 81.1 | 82.3 | 82.9 | 80.5 |
| Shaper phase margin, Tian (deg) | at least 60 | 91.1 | 90.4 | 91.2 | 89.1 | 93.1 |
| Start-up (us) | at most 50 | 38.8 | 45.2 | 33.8 | 35.5 | 48.3 |
| Model against transistors, larger of the 3000 e and 30000 e peak errors (%) | at most 5 | 2.39 | 2.23 | 3.74 | 2.69 | 2.63 |
| *Project rows* | | | | | | |
| Restart after a 5 us dip to 0 V (us) | at most 50 | 29.1 | 37.1 | 24.1 | 28.0 | 37.7 |
| Linearity at 0 / 1 nA (%) | at most 1 | 0.43 / 0.14 | 0.49 / 0.11 | 0.39 / 0.31 | 0.45 / 0.78 | 0.31 / 0.07 |
| Gain at 0 / 1 nA (mV/fC) | 40 to 70 | 50.90 / 52.25 | 44.20 / 45.66 | 58.73 / 60.03 | 59.62 / 61.74 | 43.19 / 44.23 |
| ENC at 1 nA (e) | at most 200 | 166.2 | 159.5 | 161.3 | 163.3 | 172.2 |
| Gain at 30000 e against 3000 e, 0.5 nA (%) | at most 1 | 1.79 | 2.50 | 1.12 | 1.18 | 1.76 |
| The same at 0 / 1 nA (%) | at most 1 | 1.46 / 0.55 | 1.53 / 1.35 | 1.00 / 0.19 | 2.24 / 1.64 | 0.80 / 0.88 |
| Power, vdd and vdd_in (uW) | at most 22 (stretch at every corner) | 17.04 | 14.22 | 22.05 | 21.38 | 15.59 |
| Largest out/vdd, 1 kHz to 1 MHz (V/V) | at most 1 | 0.256 | 0.179 | 0.350 | 0.309 | 0.212 |
| Test charge against detector hit (%) | at most 2 | 0.78 | 0.76 | 0.72 | 0.89 | 0.61 |
| Start-up with no leakage, 300 us window (us) | at most 50 | 39.0 | not within 300 | 33.6 | not within 300 | 49.5 |
| Restart with no leakage, 300 us window (us) | at most 50 | 29.6 | no figure | 24.3 | no figure | 38.4 |

The gain and gain-step rows take the gain from detector hits at the code that the trim search chose through `test_in`. "No figure" means that the channel was not awake before the bench's dip at 55 us, so the restart could not be timed. The four missed project rows (both gain-step rows and both rows with no leakage) stand in `signoff/pending` with their three recorded attempts (Design failures). The `recovery` bench also prints the largest undershoot after a 3000 e and a 30000 e hit, as a share of the peak; it is at most 0.41 % (ff_hot_rc_high, the 3000 e hit) in the same run. The `model` bench prints the model's ENC at 0.5 nA beside the transistors' `enc_e`: 125.7, 121.1, 123.6, 123.7 and 132.2 e over the same corners, 3.3 to 4.5 % below the transistors'. The `pulse` bench measured the injection capacitance in the channel at 3.52 fF at tt, 4.43 fF at ss_cold and ff_hot_rc_high and 2.76 fF at ff_hot and ss_cold_rc_low, so 3000 e took a step of 136.5 mV on `test_in` at tt (108.4 to 174.0 mV over the corners).

`signoff run signoff/csa.toml` judges the drawn core alone: DRC clean, LVS matched, the extracted wiring, and a preamplifier phase margin at tt, ss_cold and ff_hot with the bias and shaper schematics beside it (SIGNOFF PASS on commit 423e2fc; 543.8 fF of extracted wiring, and 81.7, 81.1 and 82.3 degrees at tt, ss_cold and ff_hot). The full table, with its units and worst cases, is written to `build/signoff/channel/spec/table.md` by every run, and the datasheet's table (`doc/spec_table.rst`) is generated from the same run's `values.csv` by `doc/plots/spec_table.py`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| View | csa | shaper | bias |
|---|---|---|---|
| Schematic | yes | yes | yes |
| Layout | drawn by `layout/csa.tcl` | not drawn | not drawn |
| DRC, LVS | clean, matched | - | - |
| Simulated in the channel rows | extracted (C) | schematic | schematic |
| Verilog-A model | `model/channel.va`, one model of the whole channel, characterised from the extracted `csa` and the schematic shaper and bias at each corner | (same model) | (same model) |

The datasheet (`doc/datasheet.rst`) gives the same rows as Min, Typ and Max over the corners, with the pins, operating conditions, trim, power-up, supply rejection, the leakage range and the use of the model.

### Noise budget against .noise

`budget/enc.py` computes the closed-form ENC of each source for CR-RC shaping with 1 us time constants, from the equations of Appendix B of "Proposed Thin Film Electronics for a-Si:H Pixel Detectors" (Lawrence Berkeley Laboratory, 1989). It takes gm, gate capacitance and the flicker coefficient and exponent of each device from short ngspice runs, and sizes M1 (pfet_01v8_lvt W=45 L=0.5 at 3 uA). `make noise-compare` runs the `noise` bench at tt on the schematics (`--schematic`, so that the devices keep the names by which their shares are grouped), integrates `.noise` from 10 Hz to 100 MHz at `out` through the real shaper, and prints the difference. This table is from that target, run on commit 423e2fc on 2026-12-24:

| Source | Budget (e) | .noise (e) | Difference |
|---|---|---|---|
| Detector leakage | 75.9 | 68.8 | -9 % |
| Reset device (Mf, Mpz, pedestal, kick) | 91.6 | 89.1 | -3 % |
| M1 thermal | 21.7 | 22.3 | +3 % |
| M1 flicker | 9.0 | 8.8 | -2 % |
| Folded-cascode sources and the bias cell | 29.1 | 38.2 | +31 % |
| Shaper (R1, R2, OTA, follower) | 30.2 | 31.1 | +3 % |
| Total | 128.3 | 125.2 | -2 % |

The budget's total exceeds its own allocation of 125 e, because the pedestal of about 100 pA adds its shot noise and that of Mf. With the extracted core the `noise` bench gives 130.9 e at tt (table above). The kit's model gives the weak-inversion reset device about 1.9 times 2qI of drain noise, which the budget's 2qI does not carry. The 50 Mpz stacks add their shot noise, referred to the input by the charge gain of 50. The folded-cascode and bias line reads 31 % above the budget, whose bias-line terms were not brought up to date with the re-centred reference, and that share was not traced further.

### Figures

`make plots` draws the datasheet figures into `doc/`. It builds the core and the model (`make model`) and runs the model bench at the five corners itself. The leakage and noise figures read what `make leakage`, the model bench's run at tt and ss_cold in `build/leakage/model` and `make noise-compare` left in `build/`, and the target stops with the missing file named when one of them is absent. Each script takes its input folder or file and its PNG as arguments, and exits non-zero without drawing when an input is missing, empty or garbled.

| Figure | Script | Data |
|---|---|---|
| `doc/pulse_corners.png` | `doc/plots/pulse.py` | model bench at the five corners: the transistor channel (extracted `csa`, schematic shaper and bias) against the Verilog-A model, 3000 e and 30000 e hits at 0.5 nA |
| `doc/enc_leakage.png` | `doc/plots/enc_leakage.py` | `noise` bench runs of `make leakage` at tt and ss_cold (extracted `csa`, schematic shaper and bias), and the model's ENC sweep from 0.1 to 5 nA |
| `doc/noise_budget.png` | `doc/plots/noise_budget.py` | `make noise-compare`: the closed-form budget against `.noise` at tt on the schematics |
| `doc/supply_rejection.png` | `doc/plots/supply.py` | `supply` bench at tt: `out`/`vdd` and `out`/`vdd_in` against frequency (extracted `csa`, schematic shaper and bias) |
| `doc/csa_layout.png` | `layout/render_png.py` | the drawn core from `make layout` |

The committed figures were drawn on commit 423e2fc on 2026-12-24 by `make plots`, after `make leakage` and `make noise-compare` in the same working tree. In that run of the model bench the model's peaks lie within 2.2 to 3.7 % of the transistors' over the five corners. `make plots` stopped at `doc/enc_leakage.png` in that run, because the script then refused a run without ENC; the script now draws such a run as a cross on the axis (ss_cold at 0.1 nA, where the `noise` bench declines the ENC), and the last three figures were drawn with the commands of the target from the same inputs.

`make crossings` (25 minutes on 8 cores here), `make trim-record` and `make records` write the records outside CI: `doc/crossings.rst`, `doc/trim_record.rst`, and the supply events and the `core_good` mismatch record cited in the known limits.

## Quick start

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, netgen, KLayout, OpenVAF, Python 3 with numpy and matplotlib, and the `signoff` command, which is the project's sign-off and must be on `PATH`. Then:

```
make setup      # installs the Python packages the project imports (numpy, pytest, matplotlib)
make check      # unit tests, the drawn core, the model, the MIP pulse at tt, then signoff run on each configuration
```

`make mip` runs only the main job, the channel powered from zero with a 3000 e and a 30000 e hit at tt. `make model` compiles the Verilog-A model into `build/model/channel.osdi`. `make budget` prints the noise budget and the corner peaking table, and `make noise-compare` the table above. `make leakage` runs the channel and the model from 0 to 5 nA of leakage at tt and ss_cold (11 minutes with `LEAKAGE_JOBS=8` on this machine), and `make plots` draws the datasheet figures. `.ci/run` calls the two commands above and prints `signoff/pending`.

The datasheet, written as a user guide with pins, operating conditions, trim, characteristics over the corners, power-up, leakage range and the model, is `doc/datasheet.rst`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `in` | input | detector node; positive charge flows in |
| `out` | output | shaped pulse above a baseline that climbs with the detector leakage (N I R2); drives the next stage (0.5 pF) |
| `tp0`, `tp1` | input | static peaking-time trim, logic levels |
| `test_in` | input | test charge, a voltage step on the injection capacitor whose top plate is `in`; the trim search measured 3.52 fF at tt with the drawn core, so 136.5 mV gives 3000 e at tt |
| `vdd_in` | supply | input branch (M1 source and well, pedestal, kick) and the pedestal gate reference, at the level of `vdd` and up no later than `vdd` (datasheet, section "Power-up and restart"), from a quiet rail |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

| Code (`tp1 tp0`) | R1 and R2 units | Scale | Peaking at tt (us) | Gain at tt (mV/fC) |
|---|---|---|---|---|
| 0 (00) | 31 | 1.41 | 1.373 | 52.33 |
| 1 (01) | 22 | 1.00 | 1.053 | 51.15 |
| 2 (10) | 25 | 1.14 | 1.159 | 52.23 |
| 3 (11) | 16 | 0.73 | 0.836 | 49.84 |

`tp1` shorts six units of each chain and `tp0` nine, so code 2 lies between codes 0 and 1. The switches are CMOS transmission gates, which conduct at every corner. The peaking times and gains per code are from the `pulse` bench at tt in the run above, taken with the test charge through `test_in` as the trim search takes them. Every bench whose figure depends on the peaking (`pulse`, `noise`, `linearity`, `recovery`, `function`) includes `benches/trim.spice`. It measures the injection capacitance in the channel by one AC point with `in` held at AC ground, so the extracted wiring between `test_in` and `in` counts, powers the channel up at each code with a 3000 e step on `test_in` sized by that capacitance, and keeps the code whose peaking lies nearest 1.02 us. The deck's own detector hit then runs at that code and gives the gain and peaking that the benches use. The `pulse` bench prints `test_charge_pct`, the larger of the gain and peaking differences between the test charge and the detector hit. `make trim-record` chooses the code at 27 C at each corner, holds it at 0 and 70 C and at 1.62 and 1.98 V, and writes `doc/trim_record.rst`.

## Files

| Path | Contents |
|---|---|
| `circuits/csa.spice` | preamplifier: M1, folded cascode, follower, Cf, Mf, 50 Mpz stacks, 50 C1 units, injection capacitor, kick and pedestal |
| `circuits/shaper.spice` | R1 and R2 with trim segments and transmission gates, C2, five-transistor OTA |
| `circuits/bias.spice` | beta multiplier, start-up, re-armed power-on timer, settling pedestal, supply-rise sense, filtered lines, replicas for `vfb` and `vref` |
| `circuits/channel.spice` | the three cells joined, with the wire loads between them |
| `layout/csa.tcl` | the drawn `csa` core in Magic; `make layout` builds it into `build/layout` |
| `benches/*.sp` | the sign-off benches, with `setup.spice` (supply, trim drive, detector, load) and `trim.spice` (trim search) that they share |
| `benches/records/` | supply events too long for CI (`make records`) |
| `benches/trim_record.py` | table and note of `make trim-record` |
| `benches/blocks/` | block benches for the bias and the shaper |
| `budget/enc.py` | the noise budget |
| `model/channel.va` | the Verilog-A model of the channel (`make model`) |
| `model/bench.py`, `model/fit.py` | the `model` command bench: block characterisation, fits, model against transistors, ENC against leakage |
| `signoff/` | the sign-off configurations, the locked limits and the open items |
| `tests/` | unit tests of the budget, the measurement scripts and the figure scripts, and the planted faults |
| `doc/` | datasheet, leakage note, layout note, crossings, design review, design failures and the figures, with their scripts in `doc/plots/` |

## Sign-off

`signoff` is the project's sign-off tool and must be on `PATH`. `make check` builds the core from its script and then runs `signoff run` on each configuration in `signoff/`. Only a last line of SIGNOFF PASS is signed off.

- `signoff/channel.toml` (kind `models`) simulates every bench at the five corners with the extracted core, runs the 30-sample mismatch run for the baseline, and runs the `model` command bench (`model/bench.py`). That bench characterises the `csa` and the shaper with the real bias cell at the corner (AC, `.noise`, DC steps and a DC sweep of the shaper output), writes the model's parameters, and compares the model with the transistor channel on a 3000 e and a 30000 e hit. It plants two circuit faults: `tests/faults/startup_gate_grounded.patch` ties the gate of the reference's start-up device to `vss` and must make the `startup` row fail, and `tests/faults/pz_wire_load_picofarads.patch` enters the wire load on `pz` as 10 pF instead of 10 fF, which the blocks do not see, and must make the `model` row fail. It adds project rows to the locked ones: `restart`, the rows over the leakage range (`linearity_leakage_range`, `gain_leakage_range`, `enc_leakage_range`, `gain_vs_charge`, `gain_vs_charge_leakage_range`, `startup_no_leakage`, `restart_no_leakage`), `power_corners` (a stretch row), `supply_rejection` and `test_charge`.
- `signoff/csa.toml` (kind `analog`) runs DRC, LVS and extraction on the drawn core and its phase margin row at tt, ss_cold and ff_hot. It plants `tests/faults/mf_drain_via_open.patch`, which leaves out a via1 of the Mf drain and must fail LVS.

The locked limits in `signoff/*.limits.toml` are copies that are never edited. Open items are listed in `signoff/pending`: the two gain-step rows and the two rows with no leakage, each missed after three recorded attempts (Design failures), the two misses at the crossings run outside CI, the mismatch record of `core_good` at the cold ff crossing (see the known limits), and the drawn shaper. The shaper is not drawn yet, so the row on the extracted shaper in `signoff/shaper.limits.toml` has no configuration and is not run, and the shaper's phase margin is judged on its schematic by the channel's `shaper_phase_margin` row. With them listed, `signoff run signoff/channel.toml` ends SIGNOFF OPEN, not SIGNOFF PASS, and `signoff run signoff/csa.toml` ends SIGNOFF PASS.

`make crossings` runs `pulse`, `startup`, `restart`, `function`, `noise` and `power` at the ss and ff corners of both passive settings, each at 0 and 70 C and at 1.62 and 1.98 V, and the same benches at tt with low and with high passives at 0 and 70 C. `doc/crossings.rst` keeps the table of the last run. `make records` runs the supply events that are too long for CI.

## Known limits

- Both gain-step rows miss: the zero-intercept gain at 30000 e lies 1.12 to 2.50 % above that at 3000 e at 0.5 nA, and up to 2.24 % at 0 and 1 nA. Each Mpz stack carries a little less than Mf, because its drain sits at `pz` and that of Mf at `in`, and a large hit returns more of that deficit within the shaping time. A cascode on Mf made it worse, and 48 or 52 stacks only move the step between 0 and 1 nA (Design failures).
- With no detector leakage the channel wakes within 50 us at tt and at the ff corners, but not at ss_cold and ss_cold_rc_low, where at the end of the 300 us window `fb` is still 8.3 and 8.5 mV and `out` 1.2 and 1.4 mV from their operating points (bands 5 mV and 1 mV; `startup` bench of commit 423e2fc, printed by a copy of the run's deck). The 100 pA reset is too slow to finish its last rise within the hold, and the reset gates carry the rest onto `vfb`, whose filter keeps it for milliseconds.
- The baseline of `out` climbs with the leakage (N I R2, about 123 mV/nA at tt, `make leakage` on commit 423e2fc), which limits full scale at high leakage. From 0 to 1 nA the linearity, gain and ENC rows hold at the five corners, while the gain-step and no-leakage start-up rows do not (above); `make leakage` gives the range beyond (leakage note).
- The line switches stay closed while the supply rises faster than about 0.6 V/ms at ss_cold (about 1.2 V/ms at ff_hot), and for 10 to 25 us after it stops. A supply that ramps over 1 ms therefore wakes the channel at ss_cold 1010.2 us after the ramp starts, and after a 20 us dip to 1.0 V at ss_cold the channel is awake 36.4 us after the supply returns (benches `ramp_1ms` and `dip_1v0` of `benches/records/records.toml`, run with the commands of `make records` on commit 423e2fc into `build/records2`). At ff_hot_rc_high the same dip does not re-arm the timers, though the channel is awake 30.3 us after the return (`dip_1v0` at that corner on commit 30828f6, with `core_good` from an uncommitted copy of its deck that saves it). The slopes are estimated from the sense current at which the switches release. A ripple of 20 mV at 10 kHz on `vdd` alone, with `vdd_in` quiet, moves `out` by 1.22 mV peak to peak at ss_cold and does not trip the sense (bench `ripple_10k`, same run).
- At ff_hot and ff_hot_rc_high `pz` - `fb` falls to 0.206 V during a full-scale hit (`function` bench of the run above), because `vref` falls with temperature faster than `fb`. Mpz stays saturated, but with less margin than the 0.35 V aimed for.
- At the ff corners `in` rests only 0.10 to 0.12 V below `vdd_in` (1.861 V at ff_hot and 1.885 V at ff_hot_rc_high with 1.98 V, `function` bench of the run above), which leaves the pedestal and kick devices near the edge of saturation.
- The bias cell ties the bodies of its filter switches and pseudo-resistors to their own nodes. In layout these NMOS devices need isolated p-wells (deep n-well).
- At ff with high passives, 0 C and 1.98 V, 7 of 30 mismatch samples of the bias cell never release the hold, because `core_good` settles near the re-arm trip point (record `core_good_mismatch`, `signoff/pending`). The nominal cell releases at 53.6 us there. At 1.62 V one of 20 samples fails the same way, which the record does not run (`core_good_mismatch` at that crossing with `--at vdd=1.62 --samples 20` on commit 30828f6).
- At the crossings outside CI, at ff with high passives and 0 C, start-up at 1.98 V takes 55.8 us and the restart at 1.62 V 60.7 us, against 50 us, because the hold follows the reference current, which is lowest at high resistors (Crossings, section "Cases that miss a limit").
- Over the crossings the idle power reaches 30.2 uW (ss, low passives, 70 C, 1.98 V), and 22.9 uW at tt with low passives and 70 C. The limit of 22 uW is set at tt, where low passives at 27 C give 21.47 uW (Crossings).
