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

This is a pre-layout design on the ASAP7 predictive models at 0.7 V ±5 % from −40 to 105 °C. Every analog block is a transistor subcircuit. The ring's fast end is current-limited, so its bands cover 3.5 to 4.5 GHz at every corner, and the whole transistor loop locks and holds at tt, ss and ff. A window that times out for want of a reference edge leaves the ring about 0.4 UI late, and the next reference, which then comes early, is injected at W's rise about 0.2 UI before A, so a missing pulse stretches one half-period and shortens one or two, and no output edge is lost; the ring is never held standing. The control logic runs the start-up, a band search and a gain normalization by frequency counts, starts tracking with a synchronous restart, and detects lock and its loss, behind an APB3 register block with a watchdog on the bus clock. C bring-up code reaches it through the registers alone. A z-domain model of the loop, with a cycle model of the logic, takes its parameters from the block benches at each corner, runs the C bring-up through a shim and is compared with the transistor loop. The control logic goes through the kit's stock OpenROAD flow in the signoff run. The blocks bench estimates the integrated jitter from simulated sensitivities and device noise, and `make wires` reports every row's margin with the estimated wire loads doubled.

## Results

The figures below come from the signoff run of `.ci/run` on a clean clone of 939dc71 (`signoff run signoff/txclock.toml`: the loop, blocks, logic and flow benches at their corners, schematic).

| Figure | tt | ss | ff | Limit | Run |
|---|---|---|---|---|---|
| Lock from tracking start, 0.2 UI phase error | 24.0 ns | 4.0 ns | 24.0 ns | ≤ 120 ns | loop, schematic |
| Locked cycles held, worst of the three modes | 40 | 40 | 40 | ≥ 40 | loop, schematic |
| Reference spur, worst mode (3.5 GHz at every corner) | −44.3 dBc | −55.2 dBc | −37.1 dBc | ≤ −35 dBc (stretch −41) | loop, schematic |
| Delta from the free periods, 3.5 / 4.0 / 4.5 GHz | −1.72 / −0.02 / +0.36 ps | −0.44 / +0.23 / +0.19 ps | −3.95 / −0.83 / +0.31 ps | \|delta\| ≤ 1 ps (design) | loop, schematic |
| −1 % step: slips, missed injections | 0, 0 | 0, 0 | 0, 0 | 0, 0 | loop, schematic |
| One reference pulse left out in lock: periods until every cycle is within 5 ps of A; shortest ckp half-period | 4; 47.2 % (CI run of bf482ea) | 4 (the same run's gap cycles; the bench timed out) | 4; 48.2 % (`loop.py --corner ff --lock-gap 2` on d94f675) | ≤ 2; ≥ 25 % | loop, schematic |
| Model against transistors: phase step, code step | 3.0 %, 10.8 % | 5.8 %, 9.5 % | 4.7 %, 8.8 % | ≤ 20 % | loop, model and schematic |
| Supply power of the core | 0.58 mW | 0.43 mW | 0.82 mW | ≤ 10 mW at tt | loop, schematic |
| Slowest band, fine 0 | 1.55 GHz | 1.03 GHz | 2.42 GHz | ≤ 3.5 GHz | blocks, schematic |
| Duty of ckp and ckn over 16 seeds at three bands | 48.4 to 51.2 % | 48.0 to 52.1 % | 48.3 to 51.6 % | 45 to 55 % | blocks, schematic (`.ci/run` on a clean clone of ecb1622) |
| Settling after ±1 % steps; limit cycle after settling, worst mode | 0.47 µs; 1.0 LSB | 0.54 µs; 1.0 LSB | 0.47 µs; 0.5 LSB | ≤ 2 µs; ≤ 2 LSB | blocks, model |
| Lock from reset through the C bring-up, worst mode and delta | 15.96 µs | 15.92 µs | 15.90 µs | ≤ 20 µs | blocks, model |
| Integrated jitter 10 kHz to 100 MHz, worst mode, estimate (edge after each injection only, reads low; row unmet) | 1.08 ps (4.5 GHz) | 0.91 ps (3.5 GHz) | 1.14 ps (4.0 GHz) | ≤ 3.5 ps (stretch 2.5) | blocks, model from .noise and charge kicks |
| Logic bench: failures, listed misses; unknown outputs after reset | 0, 2; 0 | | | 0; 0 | logic, RTL |
| Routed logic: worst slack at the slow and fast cell corners; routing violations | 10.2 ps, 5.8 ps; 0 | | | ≥ 0 ps; 0 | flow |
| CPU minutes of the loop bench | 86 | 80 | 102 | | loop |

In `.ci/run` on a clean clone of ecb1622, with the output buffer centred on both outputs, the loop bench's gap run at tt, ss and ff kept every ckp and ckn half-period between 28.8 and 91.9 %, 32.3 and 98.1 %, and 26.4 and 88.1 % of the period through one missing pulse, and after a 0.6 UI early phase hit the lock detector's RTL, fed with the run's own noedge and tmo, left lol clear with the ring back in phase within 3, 4 and 3 periods; the −1 % step held with no slip or missed window, step_agree read 4.1, 5.8 and 4.1 % and fstep_agree 8.3, 3.9 and 7.7 %, and the worst spur was −42.8, −44.7 and −41.2 dBc. The table above is the older run's, but for its duty row, which comes from that run. Every mode locks and holds 40 cycles at every corner, and the −1 % step holds with no slip. The worst spur is the 3.5 GHz mode at ff in both runs: −37.1 dBc in the older one, where the free cycles ran 3.9 ps fast, and −41.2 dBc in that of ecb1622, so it meets −35 dBc and only just the −41 dBc stretch. The model built from the block benches agrees with the transistor loop within 11 %. `doc/datasheet.rst` has the block, window, divider, crossing, loop and flow figures, and `doc/plots/` the tuning curves at three corners, the lock transient and the routed logic.

## Tools

The project needs these tools on the machine: ngspice 45 with the OSDI BSIM-CMG model of the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13 at `/usr/local/bin/iverilog` (ngspice's d_cosim and cocotb both use it), gcc and make, Python 3.11 and `signoff`. The flow bench and `make flow` also need OpenROAD-flow-scripts under `$FLOW_HOME`, with its Yosys (slang built in) and OpenROAD, and `make flow-plot` the klayout module of `$PYTHON_EXE`. The Python packages, cocotb among them, come from `requirements.txt`. `signoff` is the project's sign-off command: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Use

Every target is run from the root of the repository, and every target that runs Python first creates `.venv` with the packages of `requirements.txt` (`make setup`). A bench runs at tt unless `CORNER=ss` or `CORNER=ff` is given, and writes its run folder under `build/`, which `make clean` removes. The times below come from the signoff run of CI on commit 5ce2302 unless another run is named, and those of `make` and `make test` from one run of each on this revision. A target with no time given has none recorded.

The targets of daily work are listed below.

| Command | What it runs | Time | Results |
|---|---|---|---|
| `make` | `make build` (the control logic in Icarus, the C bring-up and its shim), then `make test` | about as long as `make test` | `build/rtl/`, `build/sw/` |
| `make test` | the pytest cases of `tests/`, with the logic's Icarus testbenches and the C bring-up against a scripted bus, and no circuit simulation | 103 s beside loop benches on all cores | the terminal |
| `make loop` | the loop bench: free runs and the injection-path bench in each mode, the 4.0 GHz lock run and −1 % step run and a spur run in the 3.5 and 4.5 GHz modes, of the whole transistor core with the filter's RTL, the model beside them, and the lock transient plot | about 100 CPU minutes and 37 minutes wall at tt (`signoff sim signoff/txclock.toml loop` with the three corners side by side), four ngspice processes from one pool of the machine's cores | `build/loop/CORNER/`; the plot goes to `doc/plots/lock_transient.png` at tt and to the run folder at ss and ff |
| `make blocks` | the blocks bench's ring, duty, DAC, short injection sweep, injection-path, noise and model parts, with the C bring-up against the model (`PARTS=...` chooses parts, `delta` adds the detector's 16 mismatch seeds) | 50 minutes wall and 97 CPU minutes at tt with the detector part (`blocks.py --corner tt`, loaded machine) | `build/blocks/CORNER/`, with the model's table `params.json` |
| `make bringup-check` | the C bring-up against the model in every mode at tt, ss and ff side by side, each corner on one ring run of the mode bands at codes 0, 512 and 1023 and bands 0 and 127 at 512, with the injection figures of `tests/cases/model/params_CORNER.json`; it fails when the bring-up does not lock, and fault_circuit_model runs it | 1.4 to 2.0 CPU minutes a corner, 3 minutes wall for the three corners on two cores (`make bringup-check` with `TXC_CORES=2`) | `build/bringup-check/CORNER/`, with the model's table `params.json` |
| `make logic` | the control logic's cocotb bench, the RTL in Icarus around the model | 63 s on one core (on commit e4a085c) | `build/logic/` |
| `make signoff` | `signoff run signoff/txclock.toml`: the loop, blocks and dac benches at tt, ss and ff, the logic and flow benches, and the four planted faults fault_circuit, fault_logic, fault_circuit_model and fault_layout | most of the 80 min 40 s and 561.7 CPU minutes that `.ci/run` took on 8 cores on commit 939dc71, which ended SIGNOFF PASS | `build/signoff/txclock/`, which holds `report.json` (verdict, figures, checks) and each tool's command line and log; the verdict is also the last line printed |
| `make pending` | prints `signoff/pending` | | the terminal |

`.ci/run` is what CI runs on a clean clone. It checks the tools, makes `.venv` afresh, runs `make build` and `make test`, runs `signoff run` on every configuration in `signoff/`, prints `signoff/pending` and ends with its own time.

The runs kept out of CI are listed below. They are longer or serve one question.

| Command | What it runs | Time | Results |
|---|---|---|---|
| `make window` | the full window sweep of the core in the 3.5 and 4.5 GHz modes | | `build/window/CORNER/` |
| `make div` | the divider bench with a chirp and cut phases in the three modes (`TEMP=` and `VDD=` for a crossing) | 6.0 CPU minutes and 6.0 minutes wall at tt on this revision (`benches/div/div.py --corner tt`) | `build/bench/div/CORNER/` |
| `make ring`, `bias`, `dac`, `bbpd`, `refrx`, `outbuf`, `duty` | one block deck through `benches/spicerun.py` (`make benches` runs them all with `div` and `window`) | | `build/bench/NAME/CORNER/` |
| `make tuning` | the ring's coverage over band and fine code in the core, and its plot | | `build/tuning/CORNER/`, with `tuning.png` |
| `make tuning-corners` | the blocks bench's ring part at tt, ss and ff, then `benches/ring/plot_corners.py` | | `build/tuning-corners/`, and `doc/plots/tuning_corners.png` |
| `make crossings` | the blocks bench through `signoff sim` at the four crossings, each in its own copy of the tracked files | | `build/crossings/blocks/NAME/`, and `doc/crossings.rst` |
| `make step-up` | the loop started in lock with the fine code moved by +1 % | 8.6 CPU minutes at tt (datasheet section 6) | `build/step-up/CORNER/` |
| `make refgap` | the loop with reference pulses left out in every mode: one, three in a row, one then a stopped reference | | `build/refgap/CORNER/` |
| `make stepcompare` | the loop bench with the largest time step in use and with `STEP=` (3.5 ps unless given): every mode at tt and the 3.5 GHz mode at ss and ff (`CORNERS=tt` runs tt alone, as after a change to a circuit of the loop), and the 3.5 GHz mode at tt with 1.25 ps for reference; it prints delta, spur, lock and the step run's figures side by side and the rows that moved by a tenth of their margin or more | | `build/stepcompare/`, with `table.txt` |
| `make flow` | the control logic through the stock OpenROAD-flow-scripts flow on asap7 (`$FLOW_HOME`), each routed corner timed alone with a 5 % derate; the signoff run's bench `flow` runs it with four threads | 13 minutes with 3 threads beside other runs (`flow/flow.py --threads 3`) | `build/flow/`, the figures on the terminal |
| `make flow-plot` | `flow/plot_layout.py` through `$PYTHON_EXE` (klayout) on the last flow run's GDS | | `doc/plots/flow_layout.png` |
| `make wires` | the blocks, loop and dac benches through `signoff sim` at every corner at wire = 1 and 2, or at wire = 2 alone with `SINGLE=` naming a sign-off run's folder for wire = 1, then every row's worst figure and margin at each load | 102 minutes wall on 8 cores shared with other work (`signoff sim signoff/txclock.toml blocks loop dac --at wire=2` on e2921f8), where the blocks benches at tt and ff reached their time-out (their seeded runs held the bench's threads) and were rerun alone in 26 and 33 minutes | `build/wires/`, and `doc/wire_margins.rst` |
| `make clockdelay` | the loop bench at tt with the logic's reference clock 0, 60 and 120 ps late, and the lock runs' fine codes compared cycle by cycle | about 27 CPU minutes a delay; the three runs side by side took about 45 minutes beside the three corners' loop benches, with equal codes in all 42 cycles | `build/clockdelay/` |
| `make injpath` | the injection-path bench in every mode, bands and presets from its own free runs (`MODES=`, `LADDER=wide` or `updown`) | about 7 CPU minutes a mode at tt alone | `build/injpath/CORNER/` |
| `make window-timeout` | the window's time-out in the 3.5 and 4.5 GHz modes at wire = 1 and 2 (`AT=` for a crossing) | | `build/window-timeout/CORNER/` |
| `make noise` | the jitter estimate alone on a blocks bench's run folder (`build/blocks/CORNER/`): charge kicks for the impulse sensitivity, .noise of the ring at points of its cycle, the bias, DAC, receiver and injected edge, shaped by the injection share | about 5 CPU minutes a corner (`benches/noise/noise.py --corner ff`) | `build/noise/CORNER/`, with `noise.json` and `phase_noise.png` |
| `make noise-plot` | `benches/noise/plot.py` on the last `make noise` at `CORNER` | | `doc/plots/phase_noise.png` |
| `make injection` | the injection transfer over the reference's offset | | `build/injection/CORNER/` |
| `make cosim` | the filter's RTL built for and run in ngspice's d_cosim | | `build/bench/cosim/` |
| `make behavioural` | the closed loop on the behavioural models, with the filter's RTL | | `build/behavioural/` |
| `make model-plot` | the model's bring-up from reset on `tests/cases/model/params_tt.json` (`MODEL_PARAMS=` for another table) | | `build/model_plot/`, and `doc/plots/model_bringup.png` |

## Layout of the repository

| Path | Contents |
|---|---|
| `ip/spice/` | one subcircuit a file: the leaf blocks, `txc_ring` and `txc_core` |
| `ip/rtl/` | the control logic: registers, sequencer, calibrations, integral filter, lock detector |
| `sw/` | C bring-up through the registers, and the shim that runs it against the model |
| `benches/` | ngspice decks of the blocks, the closed-loop bench, the logic's cocotb bench, behavioural models |
| `model/` | the z-domain model and the logic's cycle model, the phase-noise arithmetic, the comparison with the loop runs, measurement code (edges, lock criterion, spur, duty, divider, capture, mismatch, the model's parameter table) |
| `tests/` | pytest cases, the logic's Icarus testbenches, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review table, design failures, plots |
