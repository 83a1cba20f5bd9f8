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

RESULTS_TABLE

## Running it

You need the tools that the project's machine image provides: ngspice 45, xschem, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command that judges every figure against the specification's limits. `.ci/run` installs the system and Python packages and checks that the tools are there.

To simulate the loop at the typical corner and print its results:

```
make lock
```

To run the tests that CI runs (pytest, then `signoff run signoff/makfrac.toml` whole, then the list of open items):

```
make test
```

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
