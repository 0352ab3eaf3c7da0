# spurguard-txclock

spurguard-txclock is the 4 GHz transmit clock multiplier of an 8 Gb/s half-rate serializer. It multiplies a 250 MHz reference by 14, 16 or 18 and drives complementary 3.5, 4.0 or 4.5 GHz clocks. A five-stage current-starved ring on ASAP7 is injection-locked by edge replacement: once every reference period a window opens around one ring edge, and the injection stage passes the reference edge in place of the ring's own, whether the ring is early or late. A bang-bang detector compares the ring's free-running edge with the injected one, and a digital integral filter in SystemVerilog moves a 10-bit fine current DAC so that the free-running frequency tracks N times the reference. A 7-bit capacitor bank sets the band. The bias current is a fraction of the supply over a resistor, so the ring's speed follows 1/(R·C).

```
 refin ─► refrx ─ref─┬──► window ──W,J──┐
                     │      ▲ tc, A      ▼
                     │     div ◄── injstage ◄─ A ─ stage ×4 ◄─┐   every node: capbank
                     │      │ fdiv     └──────────────────────┘
                     ├─► bbpd ◄── A, J        ▲ vbn, vbp           taps ─► outbuf ─► ckp, ckn
                     │    │ q, noedge        bias ◄── finedac ◄── fine[9:0]
                     └─► ctrl (SystemVerilog: registers, calibrations, filter, lock) ◄── APB
```

This is a pre-layout design on the ASAP7 predictive models at 0.7 V ±5 % from −40 to 105 °C. Every analog block is a transistor subcircuit. The ring's fast end is current-limited, so its bands cover 3.5 to 4.5 GHz at every corner, and the whole transistor loop locks and holds at tt, ss and ff. The control logic runs the start-up, a band search and a gain normalization by frequency counts, starts tracking with a synchronous restart, and detects lock and its loss, behind an APB3 register block with a watchdog on the bus clock. C bring-up code reaches it through the registers alone. A z-domain model of the loop, with a cycle model of the logic, takes its parameters from the block benches at each corner, runs the C bring-up through a shim and is compared with the transistor loop. The jitter estimate, the logic's layout flow and the doubled wire loads follow.

## Results

The table below gives the figures measured so far at each corner, from the schematic (transistors), the model or the RTL as each row says. The blocks, loop and logic figures come from the signoff run of CI on commit 5ce2302 (`.ci/run` on a clean clone: `benches/blocks/blocks.py` with its ring, duty, DAC, detector, short injection sweep and model parts, `benches/loop/loop.py` and `benches/logic/logic.py`), and the full window figures from one `benches/window/window.py --corner c` run a corner on the window of this revision. Rows of the specification that are not yet met or not yet built are listed in `signoff/pending`, which CI prints.

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Slowest band, fine 0 | 1.56 GHz | 1.02 GHz | 2.46 GHz | ≤ 3.5 GHz | blocks, schematic |
| Band 0, full fine code | 8.36 GHz | 6.55 GHz | 10.55 GHz | ≥ 4.5 GHz | blocks, schematic |
| Least adjacent band overlap, 3.5 to 4.5 GHz | 86.9 % | 76.3 % | 92.9 % | ≥ 25 % | blocks, schematic |
| Smaller fine span about mid | 6.5 % | 5.4 % | 7.4 % | ≥ 3 % | blocks, schematic |
| Duty over 16 seeds at three bands | 49.2 to 52.5 % | 49.7 to 54.2 % | 48.7 to 51.2 % | 45 to 55 % | blocks, schematic |
| Fine DAC DNL at the major carries, 16 seeds | 0.09 LSB | 0.11 LSB | 0.08 LSB | ≤ 1 LSB | blocks, dac, schematic |
| Settling after ±1 % steps, worst mode | 0.44 µs | 0.44 µs | 0.44 µs | ≤ 2 µs | blocks, model |
| Limit cycle after settling | 1.0 LSB | 1.5 LSB | 1.0 LSB | ≤ 2 LSB | blocks, model |
| Lock from reset through the C bring-up, worst mode | 15.96 µs | 16.02 µs | 15.94 µs | ≤ 20 µs | blocks, model |
| Lock from tracking start, 0.2 UI phase error | 16 ns | 36 ns | 48 ns | ≤ 120 ns | loop, schematic |
| Locked cycles held | 41 | 41 | 43 | ≥ 40 | loop, schematic |
| Reference spur | −52.6 dBc | −48.5 dBc | −36.6 dBc | ≤ −35 dBc | loop, schematic |
| Closed-loop delta | +0.72 ps | −2.77 ps | +3.41 ps | | loop, schematic |
| −1 % step: slips, missed injections | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, schematic |
| Model against transistors: phase step, code step | 1.7 %, 2.3 % | 1.0 %, 3.6 % | 3.2 %, 3.2 % | ≤ 20 % | loop, model and schematic |
| Supply power of the core | 0.47 mW | 0.35 mW | 0.67 mW | ≤ 10 mW at tt | loop, schematic |
| Logic bench: failures, listed misses; unknown outputs after reset | 0, 2; 0 | | | 0; 0 | logic, RTL |
| Window capture range, 4.0 GHz mode, short sweep | −0.28 to +0.35 UI | −0.30 to +0.35 UI | −0.28 to +0.35 UI | −0.35 to +0.30 UI | blocks, schematic |
| Window time-out after A, both modes | 0.45 to 0.59 UI | 0.46 to 0.61 UI | 0.47 to 0.60 UI | 0.3 to 0.8 UI | window, schematic |
| CPU minutes, loop and blocks benches | 25.4, 31.5 | 25.2, 28.2 | 33.9, 43.7 | | loop, blocks |

In the 4.0 GHz mode the whole transistor loop locks, holds 40 cycles and meets the spur at every corner, and holds a −1 % frequency step with no slip; the detector compares A with 0.48·VDD from ideal resistors, so its threshold follows no threshold voltage. The loop bench now judges the spur in all three modes. At ff the 3.5 GHz mode gives −31.7 dBc, since the ring there runs 7.4 ps fast in every reference cycle, and three spur runs started from the free-running preset do not hold 40 cycles in 50 (3.5 GHz at tt and ff, 4.5 GHz at ss). Both are in datasheet section 6 and listed in `signoff/pending`. The C bring-up locks the model from reset in 16 µs at every corner, and the model settles ±1 % steps in 0.44 µs and agrees with the transistor runs within 4 %. The window captures late references to +0.35 UI and early ones to about −0.3 UI in the 4.0 GHz mode, short of −0.35 UI, and earlier references can cut the ring's pulse or stall it until the time-out (listed in `signoff/pending`). `doc/datasheet.rst` has the block, window, divider, crossing and loop figures, and `doc/plots/` the tuning curves at three corners and the lock transient.

## Tools

The project needs these tools on the machine: ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13 at `/usr/local/bin/iverilog` (ngspice's d_cosim and cocotb both use it), gcc and make, Python 3.11 and `signoff`. The Python packages, cocotb among them, come from `requirements.txt`. `signoff` is the project's sign-off command: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Use

On a fresh machine two commands do all the set-up and work:

```
make          # builds the control logic, the C bring-up and its shim, then runs the tests
make loop     # the tt runs of the whole transistor loop in its three modes, and the lock plot
make blocks   # the blocks bench at tt, with the model and the C bring-up against it
make logic    # the control logic's cocotb bench around the model
make test     # the project's tests
```

They create `.venv` with the packages of `requirements.txt` first. `make signoff` runs the whole sign-off, and `make ring`, `make div`, `make window` and the other bench targets run one block bench at tt (`CORNER=ss` for another corner). `make crossings`, `make tuning-corners`, `make step-up` and `make refgap` are the longer runs kept out of CI. `.ci/run` is what CI runs.

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/spice/` | one subcircuit a file: the leaf blocks, `txc_ring` and `txc_core` |
| `ip/rtl/` | the control logic: registers, sequencer, calibrations, integral filter, lock detector |
| `sw/` | C bring-up through the registers, and the shim that runs it against the model |
| `benches/` | ngspice decks of the blocks, the closed-loop bench, the logic's cocotb bench, behavioural models |
| `model/` | the z-domain model and the logic's cycle model, the comparison with the loop runs, measurement code (edges, lock criterion, spur, duty, divider, capture, mismatch, the model's parameter table) |
| `tests/` | pytest cases, the logic's Icarus testbenches, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, plots |
