# makfrac

makfrac is a fractional-N clock synthesizer IP on IHP SG13G2 at 1.2 V ±5 % and -40 to 125 °C. It takes a 125 MHz reference and gives a 1.56 to 1.64 GHz fabric clock in 3.73 Hz steps. An LC oscillator runs at 3.12 to 3.28 GHz, a third-order MASH 1-1-1 modulator moves a 16 to 31 multi-modulus divider, and a CML divide-by-2 gives the fabric clock. The loop bandwidth is 1 MHz.

## Block diagram

```
 ref 125 MHz ─► refbuf ─► pfd ─up/dn─► cp ─vcp/vz─► lpf ─vctrl─► vco ◄─► coil (pi model)
                          ▲             ▲  ▲                      │
                          │           trim vpre ◄─ bias           ├─► div2_cml ─► cml2cmos ─► fabric clock
                          │                                       │   (I and Q)      (spine input load)
                          └─ div ◄─ mmd (2 × mmd_cml23, cml2cmos, 2 × mmd_cmos23) ◄─┘
                                       ▲ P[3:0]
                                      sync ◄── mash111 (RTL, clocked by div)
```

The oscillator runs at (K + F/2^24) × 125 MHz, with K from 24 to 26 and F a 24-bit fraction. The modulator's output swings from K − 3 to K + 4, so the divider sees instant ratios of 21 to 30. The synchronizer loads all four modulus bits on one divider edge, so no transient wrong ratio reaches the pump.

## Results

Every figure below is from ngspice on the schematics (junction areas from the kit's pre-layout defaults, wire loads from the kit's `cparasitic`). None comes from an extracted layout, because no block is drawn yet. The model rows wait for the phase-domain model and are listed in `signoff/pending`. Each figure names the run that made it, and `runs/` keeps its record.

| Row | Limit | tt | slow | fast | Run |
|---|---|---|---|---|---|
| Lowest oscillator frequency (GHz) | ≤ 3.12 | 2.947 | 2.857 | 3.023 | bench `vco`, schematic |
| Highest oscillator frequency (GHz) | ≥ 3.28 | 3.485 | 3.428 | 3.537 | bench `vco`, schematic |
| Band overlap (band steps) | ≥ 0.25 | 0.71 | 0.72 | 0.78 | bench `vco`, schematic |
| Bands between vlo and vhi cover 3.12 to 3.28 GHz, margin (MHz) | ≥ 2 | 5.8 | 5.7 | 7.2 | bench `vco`, schematic |
| Pump up/down mismatch, worst of 20 samples (%) | ≤ 3 | 1.17 | 1.07 | 1.24 | bench `pump`, schematic, fixed-seed mismatch |
| Divider ratios 16 to 31 and sequence periods miscounted at the top frequency + 10 % | 0 | 0 | 16 (unmet) | 0 | bench `divider`, schematic, whole CI run (`runs/ci.txt`) |
| Divide-by-2 cycles lost at the top frequency + 10 % | 0 | 0 | 0 | 0 | bench `div2`, schematic |
| Frequency error, last 1 µs of the settling run (ppm) | ≤ 10 | 0.18 | 0.19 | 0.33 | bench `lock`, settling run (transistor pfd, cp, lpf, bias; behavioural oscillator and divider) |
| Cycle count error over ten reference cycles | 0 | 0 | 8 (unmet) | 0 | bench `lock`, ten-cycle run, every block on transistors |
| Correction ratio over ten reference cycles | 0.5 to 2 | 1.12 | 0.89 | 1.03 | bench `lock`, ten-cycle run, every block on transistors |
| Power of the analog blocks in lock (mW) | ≤ 50 | 15.0 | 11.9 | 19.1 | bench `lock`, ten-cycle run, every block on transistors |

The lock figures come from `signoff sim signoff/makfrac.toml lock` at each corner (`runs/lock.txt`). At slow the divider loses two cycles at ratios 26 and 27, the same fault as the divider bench's slow miss.

Not measured yet: bandwidth and phase margin after trim, relock and cold-start times, random jitter, the fractional spur (model); the reference spur (spur bench); logic power, timing and bench; the model's agreement with the transistors. At the typical corner the oscillator's gain is 132 MHz/V at 3.2 GHz and the pump gives 60 µA at trim 7 (benches `vco` and `pump`).

## Running it

You need the tools that the project's machine image provides: ngspice 45, xschem, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every figure against the specification's limits. `.ci/run` installs the system and Python packages and checks that the tools are there.

To simulate the loop at the typical corner and print its results:

```
make lock
```

This runs bench `lock` at tt: it fits the oscillator and divider, then runs the 12 µs settling run and the ten-cycle run on transistors side by side. Expect about 48 minutes (`runs/lock.txt`).

To run the tests that CI runs (pytest, then the list of open items, then `signoff run signoff/makfrac.toml` whole):

```
make test
```

The whole run took 74 minutes on an 8-core machine, most of it the lock bench at every corner (`runs/ci.txt`).

The last line of `signoff run` is its verdict. Only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending`, which lists each unmet row with its best figure and each part of the specification not built yet.

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics, netlisted to `build/xschem/` by `make` |
| `spice/` | Hand-written levels above the leaves (`mmd.spice`, `makfrac.spice`) and the coil model |
| `rtl/`, `tb/` | The modulator in SystemVerilog and its testbenches |
| `benches/` | Plain ngspice decks |
| `makfrac/` | Benches run as commands, measurement code and the loop model |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` |
| `signoff/` | The sign-off configuration, the locked limits and `pending` |
| `runs/` | Recorded long runs and CPU times |
| `doc/` | Design review and design notes |
| `plots/` | Plot scripts and their PNGs |
