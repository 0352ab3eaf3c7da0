# spurguard-txclock

spurguard-txclock is the 4 GHz transmit clock multiplier of an 8 Gb/s half-rate serializer. It multiplies a 250 MHz reference by 14, 16 or 18 and drives complementary 3.5, 4.0 or 4.5 GHz clocks. A five-stage current-starved ring on ASAP7 is injection-locked by edge replacement: once every reference period a window opens around one ring edge, and the injection stage passes the reference edge in place of the ring's own, whether the ring is early or late. A bang-bang detector compares the ring's free-running edge with the injected one, and a digital integral filter in SystemVerilog moves a 10-bit fine current DAC so that the free-running frequency tracks N times the reference. A 7-bit capacitor bank sets the band. The bias current is a fraction of the supply over a resistor, so the ring's speed follows 1/(R·C).

```
 refin ─► refrx ─ref─┬──► window ──W,J──┐
                     │      ▲ tc, A      ▼
                     │     div ◄── injstage ◄─ A ─ stage ×4 ◄─┐   every node: capbank
                     │      │ fdiv     └──────────────────────┘
                     ├─► bbpd ◄── A, J        ▲ vbn, vbp           taps ─► outbuf ─► ckp, ckn
                     │    │ q, noedge        bias ◄── finedac ◄── fine[9:0]
                     └─► filter (SystemVerilog, reference clock)
```

This is a pre-layout design on the ASAP7 predictive models at 0.7 V ±5 % from −40 to 105 °C. It is at its first cut: every analog block is a transistor subcircuit and the loop locks on transistors at the typical corner. The z-domain model, the calibrations, the control logic around the filter, C bring-up and the corners follow.

## Results

The table below gives the figures measured so far. Each names the run that made it and whether it comes from the schematic (transistors) or a model. Rows of the specification that are not yet met or not yet built are listed in `signoff/pending`, which CI prints.

| Figure | Value | Limit | Run | Source |
|---|---|---|---|---|
| Lock from tracking start, 0.2 UI phase error, 4.0 GHz mode | 80 ns | ≤ 120 ns | `make loop`, tt | schematic |
| Locked reference cycles held | 40 | ≥ 40 | `make loop`, tt | schematic |
| Reference spur, 40 held cycles | −37.8 dBc | ≤ −35 dBc (stretch −41) | `make loop`, tt | schematic |
| Supply power of the core, held window | 0.32 mW | ≤ 10 mW | `make loop`, tt | schematic |
| Preset error, start code minus final mean | −9.4 LSB | | `make loop`, tt | schematic |
| Lock, held cycles and spur at ff | 72 ns, 42, −37.3 dBc | as above | `make loop CORNER=ff` | schematic |
| Ring frequency, band 0 to 127 at fine 512 | 5.71 to 1.87 GHz | 3.5 to 4.5 GHz covered | `make tuning`, tt | schematic |
| Fine span about mid code, band 32 | −6.1 % / +5.1 % | ≥ ±3 % | `make tuning`, tt | schematic |
| Detector correction delta | +0.42 ps | abs ≤ 1 ps | `make bbpd`, tt | schematic |
| Fine DAC DNL at the major carries, no mismatch | ≤ 0.1 LSB | ≤ 1 LSB at 3σ | `make dac`, tt | schematic |
| Output duty, bands 40, 27 and 17 | 49.6 to 50.6 % | 50 ±5 % under mismatch | `make duty`, tt | schematic |

At ss the bands do not reach 4.0 GHz (band 0 runs at 3.71 GHz at mid code), so the loop does not lock there, and the rows that hold at every corner stay in `signoff/pending`. `doc/datasheet.rst` has the block figures, `doc/plots/` the tuning curves and the lock transient.

## Tools

The project needs these tools on the machine: ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13 at `/usr/local/bin/iverilog` (ngspice's d_cosim loads its libvvp), Python 3.11 and `signoff`. `signoff` is the project's sign-off command: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Use

On a fresh machine two commands do all the set-up and work:

```
make loop     # the tt lock run of the whole transistor loop and its plot
make test     # the project's tests
```

Both create `.venv` with the packages of `requirements.txt` first. `make signoff` runs the whole sign-off, and `make ring`, `make div`, `make window` and the other bench targets run one block bench at tt (`CORNER=ss` for another corner). `.ci/run` is what CI runs.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/spice/` | one subcircuit a file: the leaf blocks, `txc_ring` and `txc_core` |
| `ip/rtl/` | the integral filter |
| `benches/` | ngspice decks of the blocks, the closed-loop bench, behavioural models |
| `model/` | measurement code (edges, lock criterion, spur, duty) |
| `tests/` | pytest cases, the filter's Icarus testbench, test inputs in `tests/cases/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, plots |
