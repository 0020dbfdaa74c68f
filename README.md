# nene-pixel charge channel

nene-pixel is the analog front-end channel of a SKY130 pixel readout chip for thin-film a-Si:H detectors. It reads a 0.2 pF pixel with 0.5 nA of leakage and turns each hit into a voltage pulse of about 1 us peaking whose height is the collected charge (3000 e for a minimum-ionizing particle). The channel is a PMOS-input folded-cascode charge preamplifier with a biased-MOS continuous reset, pole-zero cancellation by a scaled copy of the reset device, a CR-RC shaper built from res_high_po and MIM around a five-transistor OTA, and a beta-multiplier reference with start-up. It is hand-written SPICE on the kit's devices, with a noise budget in Python.

```
              csa                                                     shaper
 detector   +----------------------------------------------+        +------------------------------+
 0.2 pF --- in -+- M1 (pfet lvt 45/0.5) - fold - cascode - h - follower - fb -+      vref -- (+)           |
 0.5 nA     |   +-- Cf 25 fF ----------------------------------------+ |      sum -- (-) OTA --+--- out
 hit        |   +-- Mf stack (gate vfb) -----------------------------+ |  C2 || R2 (trimmed)     |
            |   +-- kick, pedestal                                     |  |                     |
            |                      50 Mpz stacks, C1 = 50 x Cf --- pz -+--- R1 (trimmed) -- sum  |
            +----------------------------------------------+        +------------------------------+
 bias: beta multiplier with start-up, power-on timer, filtered mirrors, replica of Mf for vfb and vref
```

## Results

The figures below come from `signoff run signoff/channel.toml`, run on this machine on 2026-12-23 with every block simulated as its schematic (transistors with junction areas and estimated wire loads; no layout is drawn yet). The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high resistors and capacitors) and ff_hot (ff, 1.98 V, 70 C, low resistors and capacitors). The verdict of that run was SIGNOFF OPEN, because the model row is not built.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ENC (e rms) | at most 200 (stretch 140) | 117.2 | 123.2 | 114.9 |
| Conversion gain (mV/fC) | 40 to 70 | 48.07 | 44.90 | 55.32 |
| Peaking time (us) | 0.8 to 1.3 | 1.035 (code 1) | 1.210 (code 3) | 0.920 (code 0) |
| Linearity, 300 to 30000 e (%) | at most 1 | 0.37 | 0.27 | 0.51 |
| Residual 15 us after 30000 e (%) | at most 1 | 0.003 | 0.004 | 0.003 |
| Baseline sigma, 30 mismatch samples (mV) | at most 15 | 7.07 | - | - |
| Power (uW) | at most 22 at tt | 18.56 | - | - |
| MIP peak after power-up (mV) | 19.2 to 33.6 | 23.10 | 20.92 | 26.11 |
| Preamplifier phase margin (deg) | at least 60 | 83.0 | 82.7 | 83.6 |
| Shaper phase margin (deg) | at least 60 | 122.2 | 124.1 | 117.0 |
| Start-up (us) | at most 50 | 30.5 | 41.9 | 24.2 |
| Model against transistors (%) | at most 5 | not built | not built | not built |

The full table, with its units and worst cases, is written to `build/signoff/channel/spec/table.md` by every run. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

### Noise budget against .noise

`budget/enc.py` computes the closed-form ENC of each source for CR-RC shaping with 1 us time constants, from the equations of Appendix B of "Proposed Thin Film Electronics for a-Si:H Pixel Detectors" (Lawrence Berkeley Laboratory, 1989). It takes gm, gate capacitance and the flicker coefficient and exponent of each device from short ngspice runs, and sizes M1 (pfet_01v8_lvt W=45 L=0.5 at 3 uA). `make noise-compare` runs the `noise` bench at tt (.noise from 10 Hz to 100 MHz at `out`, integrated through the real shaper) and prints the difference. This table is from that target, run on 2026-12-23 on the schematic:

| Source | Budget (e) | .noise (e) | Difference |
|---|---|---|---|
| Detector leakage | 75.9 | 66.9 | -12 % |
| Reset device (Mf, Mpz, pedestal, kick) | 82.0 | 84.8 | +3 % |
| M1 thermal | 21.7 | 20.9 | -4 % |
| M1 flicker | 9.0 | 9.3 | +3 % |
| Folded-cascode sources and the bias cell | 29.1 | 30.1 | +3 % |
| Shaper (R1, R2, OTA, follower) | 36.8 | 25.2 | -31 % |
| Total | 123.5 | 117.2 | -5 % |

The shaper is not an ideal CR-RC filter. Its OTA is loaded by 1.17 pF, so the closed-loop pole of the OTA supplies part of the peaking time and R1 C1 = R2 C2 is only about 0.65 us. Its noise bandwidth is therefore narrower than the budget assumes, which is why the detector and shaper lines read low. The kit's model gives the weak-inversion reset device about 1.9 times 2qI of drain noise, which the budget's 2qI does not carry.

## Quick start

You need the SKY130 kit under `$PDK_ROOT`, ngspice, Python 3 with numpy, and the `signoff` command, which is the project's sign-off and must be on `PATH`. Then:

```
make setup      # installs the Python packages the project imports (numpy, pytest)
make check      # unit tests, the MIP pulse at tt, then signoff run on each configuration
```

`make mip` runs only the main job, the channel powered from zero with a 3000 e and a 30000 e hit at tt. `make budget` prints the noise budget and the corner peaking table, and `make noise-compare` the table above. `.ci/run` calls the same two commands and prints `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| `in` | input | detector node; positive charge flows in |
| `out` | output | shaped pulse, rests about 50 mV above `vref` at 0.5 nA of leakage; drives the next stage (0.5 pF) |
| `tp0`, `tp1` | input | static peaking-time trim, logic levels |
| `vdd`, `vss` | supply | 1.62 to 1.98 V |

| Code (`tp1 tp0`) | R1 and R2 scale | Peaking at tt (us) |
|---|---|---|
| 0 (00) | 1.12 | 1.11 |
| 1 (01) | 1.00 | 1.035 |
| 2 (10) | 0.88 | 0.955 |
| 3 (11) | 0.76 | 0.88 |

The peaking times per code are from the `pulse` bench at tt, schematic. The OTA pole does not scale with the code, so the steps are smaller than the resistor steps. The `pulse` and `noise` benches choose the code nearest 1.02 us at each corner.

## Files

| Path | Contents |
|---|---|
| `circuits/csa.spice` | preamplifier: M1, folded cascode, follower, Cf, Mf, 50 Mpz stacks, C1, kick and pedestal |
| `circuits/shaper.spice` | R1 and R2 with trim segments, C2, five-transistor OTA |
| `circuits/bias.spice` | beta multiplier, start-up, power-on timer, filtered lines, replicas for `vfb` and `vref` |
| `circuits/channel.spice` | the three cells joined, with the wire loads between them |
| `benches/*.sp` | the sign-off benches, one for each row, and their measurement scripts |
| `benches/blocks/` | block benches for the bias and the shaper |
| `budget/enc.py` | the noise budget |
| `signoff/` | the sign-off configuration, the locked limits and the open items |
| `tests/` | unit tests of the budget and the measurement scripts, and the planted faults |
| `doc/` | design review and design failures |

## Sign-off

`signoff run signoff/channel.toml` simulates every bench at every corner, runs the 30-sample mismatch run for the baseline, checks the locked copy of the limits, and plants each fault of `tests/faults/` in a copy of the project. The fault `startup_gate_grounded.patch` ties the gate of the reference's start-up device to `vss`, and must make the `startup` row fail. The locked limits in `signoff/channel.limits.toml` are a copy that is never edited.

Open items are listed in `signoff/pending`: the Verilog-A model and its row, the drawn and extracted `csa` core with its own configuration, the faults that come with them, the runs at the crossings of the corners and at leakages from 0 to 5 nA, and the datasheet. Every row above is therefore judged on the schematic, not yet on an extracted layout.

## Known limits of this cut

- At ff_hot `pz` - `fb` rests at 0.19 V and falls to 0.19 V during a full-scale hit (`function` bench), because `vref` falls with temperature faster than `fb`. Mpz stays saturated, but with less margin than the 0.35 V aimed for.
- At ff_hot `in` rests only 0.13 V below `vdd`, which leaves the pedestal and kick devices near the edge of saturation.
- The bias cell ties the bodies of its filter switches and pseudo-resistors to their own nodes. In layout these NMOS devices need isolated p-wells (deep n-well).
- The timer capacitors of the bias cell have no discharge path, so a restart after a short supply dip is not handled.
