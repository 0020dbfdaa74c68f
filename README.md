# nene-pixel charge channel

nene-pixel is the analog front-end channel of a SKY130 pixel readout chip for thin-film a-Si:H detectors. It reads a 0.2 pF pixel with 0.5 nA of leakage and turns each hit into a voltage pulse of about 1 us peaking whose height is the collected charge (3000 e for a minimum-ionizing particle). The channel is a PMOS-input folded-cascode charge preamplifier with a biased-MOS continuous reset, pole-zero cancellation by a scaled copy of the reset device, a CR-RC shaper built from res_high_po and MIM around a five-transistor OTA, and a beta-multiplier reference with start-up. It is hand-written SPICE on the kit's devices, with a noise budget in Python.

```
              csa (drawn)                                             shaper
 detector   +----------------------------------------------+        +------------------------------+
 0.2 pF --- in -+- M1 (pfet lvt 45/0.5) - fold - cascode - h - follower - fb -+      vref -- (+)           |
 0.5 nA     |   +-- Cf 25 fF ----------------------------------------+ |      sum -- (-) OTA --+--- out
 hit        |   +-- Mf stack (gate vfb) -----------------------------+ |  C2 || R2 (trimmed)     |
            |   +-- kick, pedestal                                     |  |                     |
            |             56 Mpz stacks, C1 = 50 x Cf ------------ pz -+--- R1 (trimmed) -- sum  |
            +----------------------------------------------+        +------------------------------+
 bias: beta multiplier with start-up, re-armed power-on timer, filtered mirrors, replica of Mf for vfb and vref
```

## Results

The figures below come from `signoff run signoff/channel.toml`, as `.ci/run` ran it on a clean clone of commit cf30812, with the shared lock beside it, on this machine on 2026-12-23 (12 minutes for the whole of `.ci/run` on 8 cores). The `csa` core is drawn (`layout/csa.tcl`) and every bench simulates its extracted netlist with capacitance; the shaper and the bias cell are simulated as schematics with junction areas and estimated wire loads. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors), ff_hot (ff, 1.98 V, 70 C, low resistors and capacitors), and the two crossings of passives against transistors, ss_cold_rc_low (ss, 1.62 V, 0 C, low passives) and ff_hot_rc_high (ff, 1.98 V, 70 C, high passives). The verdict was SIGNOFF PASS on both configurations.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| ENC (e rms) | at most 200 (stretch 140) | 127.6 | 123.1 | 124.8 | 125.8 | 133.8 |
| Conversion gain (mV/fC) | 40 to 70 | 53.41 | 46.16 | 61.29 | 59.52 | 45.19 |
| Peaking time (us) | 0.8 to 1.3 | 1.041 (code 1) | 0.969 (code 3) | 0.936 (code 2) | 1.017 (code 0) | 1.111 (code 3) |
| Linearity, 300 to 30000 e (%) | at most 1 | 0.55 | 0.55 | 0.52 | 0.84 | 0.49 |
| Residual 15 us after 30000 e (%) | at most 1 | 0.038 | 0.040 | 0.016 | 0.019 | 0.029 |
| Baseline sigma, 30 mismatch samples (mV) | at most 15 | 8.77 | - | - | - | - |
| Power (uW) | at most 22 at tt | 21.00 | - | - | - | - |
| MIP peak after power-up (mV) | 19.2 to 33.6 | 25.67 | 22.19 | 29.46 | 28.61 | 21.72 |
| Preamplifier phase margin (deg) | at least 60 | 80.8 | 80.4 | 81.5 | 86.8 | 79.7 |
| Shaper phase margin (deg) | at least 60 | 105.0 | 104.4 | 106.5 | 104.7 | 106.2 |
| Start-up (us) | at most 50 | 33.2 | 35.3 | 32.3 | 28.1 | 46.4 |
| Restart after a 5 us dip to 0 V (us), project row | at most 50 | 24.4 | 27.8 | 23.9 | 21.2 | 37.4 |
| Model against transistors, larger of the 3000 e and 30000 e peak errors (%) | at most 5 | 2.08 | 2.39 | 3.08 | 4.14 | 2.17 |

The `recovery` bench also prints the largest undershoot after a 3000 e and a 30000 e hit, as a share of the peak. It is at most 0.17 % (ff_hot_rc_high) in the same run. The `model` bench prints the model's ENC at 0.5 nA beside the transistors' `enc_e`. In the same run it gave 122.8, 118.2, 118.7, 122.7 and 128.3 e over the same corners, 2.5 to 4.9 % below the transistors'. Its series flicker comes from the difference of two `.noise` runs with 0.2 and 0.4 pF at the input, with an exponent of 0.89 at tt.

`signoff run signoff/csa.toml` judges the drawn core alone: DRC clean, LVS matched, 543 fF of extracted wiring, and a preamplifier phase margin of 80.8, 80.4 and 81.5 degrees at tt, ss_cold and ff_hot with the bias and shaper schematics beside it. The full table, with its units and worst cases, is written to `build/signoff/channel/spec/table.md` by every run. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

| View | csa | shaper | bias |
|---|---|---|---|
| Schematic | yes | yes | yes |
| Layout | drawn by `layout/csa.tcl` | not drawn | not drawn |
| DRC, LVS | clean, matched | - | - |
| Simulated in the channel rows | extracted (C) | schematic | schematic |
| Verilog-A model | `model/channel.va`, one model of the whole channel, characterised from the extracted `csa` and the schematic shaper and bias at each corner | (same model) | (same model) |

The datasheet (`doc/datasheet.rst`) gives the same rows as Min, Typ and Max over the corners, with the pins, operating conditions, trim, power-up, the leakage range and the use of the model.

### Noise budget against .noise

`budget/enc.py` computes the closed-form ENC of each source for CR-RC shaping with 1 us time constants, from the equations of Appendix B of "Proposed Thin Film Electronics for a-Si:H Pixel Detectors" (Lawrence Berkeley Laboratory, 1989). It takes gm, gate capacitance and the flicker coefficient and exponent of each device from short ngspice runs, and sizes M1 (pfet_01v8_lvt W=45 L=0.5 at 3 uA). `make noise-compare` runs the `noise` bench at tt on the schematics (`--schematic`, so that the devices keep the names by which their shares are grouped), integrates `.noise` from 10 Hz to 100 MHz at `out` through the real shaper, and prints the difference. This table is from that target, run on 2026-12-23:

| Source | Budget (e) | .noise (e) | Difference |
|---|---|---|---|
| Detector leakage | 75.9 | 70.6 | -7 % |
| Reset device (Mf, Mpz, pedestal, kick) | 82.1 | 88.5 | +8 % |
| M1 thermal | 21.7 | 20.4 | -6 % |
| M1 flicker | 9.0 | 8.9 | -2 % |
| Folded-cascode sources and the bias cell | 29.1 | 28.9 | -1 % |
| Shaper (R1, R2, OTA, follower) | 30.2 | 30.0 | -1 % |
| Total | 121.7 | 122.7 | +1 % |

With the extracted core the same bench gives 127.6 e at tt (table above). The kit's model gives the weak-inversion reset device about 1.9 times 2qI of drain noise, which the budget's 2qI does not carry, so the reset line reads high. The 56 Mpz stacks add their shot noise, referred to the input by the charge gain of 50.

### Figures

`make plots` draws the datasheet figures into `doc/`. It builds the core and the model (`make model`) and runs the model bench at the five corners itself. The leakage and noise figures read what `make leakage`, the model bench's run at tt and ss_cold in `build/leakage/model` and `make noise-compare` left in `build/`, and the target stops with the missing file named when one of them is absent. Each script takes its input folder or file and its PNG as arguments, and exits non-zero without drawing when an input is missing, empty or garbled.

| Figure | Script | Data |
|---|---|---|
| `doc/pulse_corners.png` | `doc/plots/pulse.py` | model bench at the five corners: the transistor channel (extracted `csa`, schematic shaper and bias) against the Verilog-A model, 3000 e and 30000 e hits at 0.5 nA |
| `doc/enc_leakage.png` | `doc/plots/enc_leakage.py` | `noise` bench runs of `make leakage` at tt and ss_cold (extracted `csa`, schematic shaper and bias), and the model's ENC sweep from 0.1 to 5 nA |
| `doc/noise_budget.png` | `doc/plots/noise_budget.py` | `make noise-compare`: the closed-form budget against `.noise` at tt on the schematics |
| `doc/supply_rejection.png` | `doc/plots/supply.py` | `supply` bench at tt: `out`/`vdd` and `out`/`vdd_in` against frequency (the committed figure from the schematics) |
| `doc/csa_layout.png` | `layout/render_png.py` | the drawn core from `make layout` |

The committed figures were drawn on 2026-12-23 by `make plots`, after `make leakage` and `make noise-compare` in the same working tree. In that run of the model bench the model's peaks lie within 2.1 to 4.2 % of the transistors' over the five corners. These figures and the leakage runs behind `enc_leakage.png` were made before the supply-rise sense was added to the bias cell, which is idle once the supply has settled, and were not drawn again with it.

## Quick start

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Magic, netgen, KLayout, OpenVAF, Python 3 with numpy and matplotlib, and the `signoff` command, which is the project's sign-off and must be on `PATH`. Then:

```
make setup      # installs the Python packages the project imports (numpy, pytest, matplotlib)
make check      # unit tests, the drawn core, the model, the MIP pulse at tt, then signoff run on each configuration
```

`make mip` runs only the main job, the channel powered from zero with a 3000 e and a 30000 e hit at tt. `make model` compiles the Verilog-A model into `build/model/channel.osdi`. `make budget` prints the noise budget and the corner peaking table, and `make noise-compare` the table above. `make leakage` runs the channel and the model from 0 to 5 nA of leakage at tt and ss_cold (about 25 minutes on 4 cores), and `make plots` draws the datasheet figures. `.ci/run` calls the two commands above and prints `signoff/pending`.

The datasheet, written as a user guide with pins, operating conditions, trim, characteristics over the corners, power-up, leakage range and the model, is `doc/datasheet.rst`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `in` | input | detector node; positive charge flows in |
| `out` | output | shaped pulse, rests 76 mV above `vref` at tt and 58 mV at ss_cold with 0.5 nA of leakage; drives the next stage (0.5 pF) |
| `tp0`, `tp1` | input | static peaking-time trim, logic levels |
| `test_in` | input | test charge, a voltage step on the injection capacitor (3.1 fF at tt) whose top plate is `in`; 154 mV gives 3000 e at tt |
| `vdd_in` | supply | input branch (M1 source and well, pedestal, kick) and the pedestal gate reference, at the level of `vdd`, from a quiet rail |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

| Code (`tp1 tp0`) | R1 and R2 units | Scale | Peaking at tt (us) | Gain at tt (mV/fC) |
|---|---|---|---|---|
| 0 (00) | 31 | 1.41 | 1.391 | 55.06 |
| 1 (01) | 22 | 1.00 | 1.041 | 53.41 |
| 2 (10) | 25 | 1.14 | 1.155 | 54.68 |
| 3 (11) | 16 | 0.73 | 0.807 | 51.90 |

`tp1` shorts six units of each chain and `tp0` nine, so code 2 lies between codes 0 and 1. The switches are CMOS transmission gates, which conduct at every corner. The peaking times and gains per code are from the `pulse` bench at tt in the run above. Every bench whose figure depends on the peaking (`pulse`, `noise`, `linearity`, `recovery`, `function`) includes `benches/trim.spice`. It powers the channel up at each code with a 3000 e step on `test_in`, sized by the injection capacitor measured at the corner, and keeps the code whose peaking lies nearest 1.02 us. The deck's own detector hit then runs at that code and gives the gain and peaking that the benches use. The `pulse` bench prints `test_charge_pct`, the larger of the gain and peaking differences between the test charge and the detector hit. `make trim-record` chooses the code at 27 C at each corner, holds it at 0 and 70 C and at 1.62 and 1.98 V, and writes `doc/trim_record.rst`.

## Files

| Path | Contents |
|---|---|
| `circuits/csa.spice` | preamplifier: M1, folded cascode, follower, Cf, Mf, 56 Mpz stacks, 50 C1 units, kick and pedestal |
| `circuits/shaper.spice` | R1 and R2 with trim segments and transmission gates, C2, five-transistor OTA |
| `circuits/bias.spice` | beta multiplier, start-up, re-armed power-on timer, filtered lines, replicas for `vfb` and `vref` |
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

- `signoff/channel.toml` (kind `models`) simulates every bench at the five corners with the extracted core, runs the 30-sample mismatch run for the baseline, and runs the `model` command bench (`model/bench.py`). That bench characterises the `csa` and the shaper with the real bias cell at the corner (AC, `.noise`, DC steps and a DC sweep of the shaper output), writes the model's parameters, and compares the model with the transistor channel on a 3000 e and a 30000 e hit. It plants two circuit faults: `tests/faults/startup_gate_grounded.patch` ties the gate of the reference's start-up device to `vss` and must make the `startup` row fail, and `tests/faults/pz_wire_load_picofarads.patch` enters the wire load on `pz` as 10 pF instead of 10 fF, which the blocks do not see, and must make the `model` row fail. It adds the project row `restart` to the locked rows.
- `signoff/csa.toml` (kind `analog`) runs DRC, LVS and extraction on the drawn core and its phase margin row at tt, ss_cold and ff_hot. It plants `tests/faults/mf_drain_via_open.patch`, which leaves out a via1 of the Mf drain and must fail LVS.

The locked limits in `signoff/*.limits.toml` are copies that are never edited. Open items are listed in `signoff/pending`: the two misses at the crossings run outside CI (see the known limits).

`make crossings` runs `pulse`, `startup`, `restart` and `function` at the ss and ff corners of both passive settings, each at 0 and 70 C and at 1.62 and 1.98 V. `doc/crossings.rst` keeps the table of the last run. `make records` runs the supply events that are too long for CI.

## Known limits

- The line switches stay closed while the supply rises faster than about 0.6 V/ms at ss_cold (about 1.2 V/ms at ff_hot), and for 10 to 25 us after it stops. A supply that ramps over 1 ms therefore wakes the channel at ss_cold 1011.8 us after the ramp starts, and after a 20 us dip to 1.0 V at ss_cold the channel is awake 27.1 us after the supply returns (`make records`, benches `ramp_1ms` and `dip_1v0`). The slopes are estimated from the sense current at which the switches release. A rise steep and long enough to trip the sense shorts the filters while it lasts. A ripple of 20 mV at 10 kHz (slopes up to 1.26 V/ms) does not trip it at tt or ss_cold (`signoff sim benches/records/records.toml ripple_10k --corner tt,ss_cold`, bench `ripple_10k`), but it moves `out` by 87 mV (tt) and 98 mV (ss_cold) peak to peak, so the channel needs a clean supply. The same run on the cell before the sense gave the same output.
- At ff_hot and ff_hot_rc_high `pz` - `fb` rests at 0.20 V and stays there during a full-scale hit (`function` bench), because `vref` falls with temperature faster than `fb`. Mpz stays saturated, but with less margin than the 0.35 V aimed for.
- Full scale and the ENC limit hold up to 1 nA of detector leakage at tt and ss_cold, and not at 3 nA (`make leakage`, `doc/leakage.rst`). The model puts the ENC limit near 1.5 nA at tt.
- At ss_cold_rc_low the preamplifier's open-loop gain is only about 160 at rest, because `h` rests at 1.26 V and leaves the PMOS load 0.36 V at 1.62 V, so the load sits in triode. Every row holds there, and the model meets its row with its largest error (4.1 %) at that corner.
- At the ff corners `in` rests only 0.11 to 0.13 V below `vdd`, which leaves the pedestal and kick devices near the edge of saturation.
- The bias cell ties the bodies of its filter switches and pseudo-resistors to their own nodes. In layout these NMOS devices need isolated p-wells (deep n-well).
- Start-up at ff_hot_rc_high takes 46.4 us against the 50 us limit (44.5 us before the supply-rise sense), because the hold timer's current follows the resistor corner. At the crossings outside CI it takes 54.2 us at ff, high passives, 0 C and 1.98 V, and a restart at ff, high passives, 0 C and 1.62 V ends with `fb` 58 mV from its operating point (Crossings, section "Cases that miss a limit").
