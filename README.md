# kappa-fabric

kappa-fabric is a clock multiplier for the on-chip network of a switch ASIC, built
at transistor level in IHP SG13G2 on sg13_lv devices at 1.2 V ±5 % over −40 to
125 °C. An integer-N charge-pump PLL multiplies a 50 MHz reference by N = 16 to
20, so the clock tree receives 800 MHz to 1.0 GHz in 50 MHz steps, with a loop
bandwidth of 2 MHz. It calibrates itself: the control logic picks the
oscillator's band, measures its gain and trims the pump current so that the
bandwidth stays at 2 MHz over bands, ratios and corners.

The charge pump is current-steering. Each of its up and down currents always
flows, either into the loop filter or into an idle branch, and a single-stage
OTA in unity gain holds the idle branch at the control voltage. Switching
therefore moves no charge-sharing step onto the filter. The buffer follows the
pump of "Design of a Phase-Locked Loop Circuit in 180 nm CMOS Technology"
(University of Zagreb, 2021), chapter 4, "Charge pump (CP) and low-pass filter
(LPF)".

```
 ref ──►┌─────┐ up/dn ┌────────────┐ vctrl ┌────────┐ itail ┌──────────┐  ┌─────┐  ┌────────┐
        │ pfd ├──────►│ chargepump ├──┬───►│  v2i   ├──────►│ 3 x ring ├─►│ d2c ├─►│ clkdrv ├─► clk_out
 fdiv ─►└─────┘       │ + buffer   │  │    └────────┘       │  stage   │  └──┬──┘  └────────┘
  ▲                   └─────▲──────┘ ┌┴──────────┐          └────▲─────┘     │
  │            icp[3:0]     │        │loopfilter │      band[3:0]│           │
  │  ┌─────────┐            │        └───────────┘               │           │
  └──┤ divider │◄───────────┼────────────────────────────────────┼───────────┘
     │ 4 x 2/3 │◄── p[3:0]  │            ┌────────────────┐      │
     └─┬────┬──┘            └────────────┤    pll_ctrl    ├──────┘
       │    └── fdiv ──────────────────► │ (SystemVerilog)├── APB, lock
       └─────── fvco/8 (calibration) ──► └────────────────┘
                   bias ──► every block
```

The pump's unit current is a fraction of the supply across an rppd resistor of
the filter resistor's width, so Icp·R moves only with the supply. The logic
counts fvco/8 at two preset control voltages and sets the pump code from
N over that count difference. The register map and the sequencer are in
`doc/registers.rst`, the model in `doc/model.rst`, the loop equations in
`doc/loop.rst` and the noise budget in `doc/noise.rst`.

## Results

The figures come from `signoff run signoff/pll.toml` in the CI run of commit
a885010 on a clean clone, which ended SIGNOFF PASS for both configurations
(45 of 45 rows). That commit brought the shared shift-add of the step check
and the trim, the trim gain of 7450 and the block fit's filter band of 5 MHz,
so the model rows, the logic's area and its timing moved against the CI run
of 3271884, while the benches that run no control logic and no block fit
repeated their figures.
The logic suites, the model's cold starts and the bring-up ran in Verilator,
the reset test in Icarus. In that run every bench that holds the charge pump
(pump, spur, blocks and loop) simulated its extracted layout (Magic,
capacitance only), and every other block its schematic. The ring, temperature,
bypass and bias benches hold no pump, so their figures are from the schematic.
Where a figure of a bench that holds the pump differs by more than 10 % from
the schematic's, which carried estimated wire loads in the pump (CI run of
commit 05812bd), the schematic figure stands beside it. The model figures come
from `pll_analog` and `pll_ctrl` with the parameters that the blocks bench fits
at that corner from its own block runs. The random jitter is an estimate from
simulated sensitivities and device noise, not from a noisy transient.

| Row | Limit | tt | slow | fast | Bench and run | Source |
|---|---|---|---|---|---|---|
| Lowest frequency of the band set | at most 800 MHz | 511 MHz | 366 MHz | 719 MHz | ring | schematic |
| Highest frequency of the band set | at least 1000 MHz | 1599 MHz | 1203 MHz | 2098 MHz | ring | schematic |
| Least overlap of adjacent bands | at least 10 % | 27.8 % | 15.7 % | 34.8 % | ring | schematic |
| Tuning over 0.35 to 0.85 V (plan 12 to 16 %) | none | 13.9 to 15.9 % | 12.8 to 14.4 % | 13.9 to 16.4 % | ring | schematic |
| Least frequency step between adjacent levels across the verified window (project row) | at least 0.5 MHz | 1.54 MHz | 3.39 MHz | 12.1 MHz | ring | schematic |
| Bandwidth after trim, ratios 16 to 20 | 1.5 to 2.5 MHz | 1.93 to 2.11 MHz | 1.91 to 2.13 MHz | 2.00 to 2.05 MHz | blocks and gain, model after the fit | model, fitted with the extracted pump |
| Phase margin, ratios 16 to 20 | at least 55° | 62.5° | 61.4° | 62.7° | blocks and gain, model after the fit | model, fitted with the extracted pump |
| Cold start to lock, ratios 16 to 20 | at most 20 µs | 14.84 µs | 14.84 µs | 14.84 µs | blocks, model cold start with pll_ctrl | model, fitted with the extracted pump |
| Longest lock of the corner's logic suites on its own fit, fine sweeps across a band threshold included (project row) | at most 20 µs | 15.91 µs | 15.49 µs | 15.49 µs | blocks, pll_ctrl around the fitted model in Verilator | model |
| Random jitter, 10 kHz to 25 MHz, N = 20 | at most 12 ps (9 ps stretch) | 9.5 ps | 10.7 ps | 7.9 ps | blocks, noise budget | model (estimate), extracted pump |
| Logic suites of the corner on its own fit (project row) | 0 failures | 0 | 0 | 0 | blocks, pll_ctrl around the fitted model in Verilator | model |
| Accepted control window inside the verified one (project row) | at least 0 mV | 16.9 mV | 20.3 mV | 14.9 mV | blocks, the check's rule on the fitted tables | model |
| Bring-up checks failed on the corner's own fit (project row) | 0 | 0 of 18 | 0 of 18 | 0 of 18 | blocks, C driver around pll_ctrl and the fitted model in Verilator | model |
| Bandwidth at every code that the bring-up met (project rows) | 1.5 to 2.5 MHz | 1.93 to 2.11 MHz (codes 8, 7, 7) | 2.03 to 2.12 MHz | 2.03 to 2.04 MHz | blocks, loop equations at the bring-up's codes | model |
| Bandwidth and phase margin after trim at ss, 1.14 V, −40 °C (project rows) | 1.5 to 2.5 MHz, at least 55° | not a row | 2.01 to 2.25 MHz, 61.3° | not a row | gain at the slow corner at −40 °C | model, fitted with the extracted pump |
| Reference spur, worst band and code | at most −35 dBc | −54.0 dBc (schematic −60.7) | −51.2 dBc (schematic −61.2) | −60.4 dBc (schematic −57.3) | spur, detector, pump and filter with the ring's gain | schematic, extracted pump |
| Static phase error, 6 mismatch samples | at most 150 ps | 63.7 ps | 64.0 ps | 57.4 ps (schematic 35.4) | pump | schematic, extracted pump |
| Idle branch error, 6 mismatch samples | at most 15 mV | 2.70 mV | 4.45 mV | 2.36 mV | pump | schematic, extracted pump |
| Static phase error of the drawn pump alone, 6 mismatch samples | at most 150 ps | 75.7 ps | 48.7 ps (signoff sim) | 56.1 ps (signoff sim) | pumpcell, in `signoff/chargepump.toml`, which runs its samples at tt | extracted pump |
| Hold after a 1 ns step, N = 20 | at least 20 cycles | 35 cycles (final error −7.4 ps) | 38 cycles (−13.7 ps) | 37 cycles (−20.6 ps) | loop, settling run of 1.6 µs (oscillator and divider as a fitted phase accumulator) | schematic, extracted pump |
| Count error over ten divider periods | 0 | 0 | 0 | 0 | loop, ten cycles on transistors | schematic, extracted pump |
| Corrections of the wrong sign | 0 | 0 | 0 | 0 | loop, ten cycles on transistors | schematic, extracted pump |
| Supply power in lock at 1.0 GHz | at most 14 mW | 4.03 mW | 3.40 mW | 5.26 mW (no row) | loop, ten cycles on transistors | schematic, extracted pump |
| Model against transistors, first five cycles after the step | at most 20 % | 0.57 % | 1.68 % | 2.47 % | loop, model on the transistor run's step | model and schematic, extracted pump |
| Logic bench failures | 0 | 0 | no corner | no corner | logic, RTL around the model in Verilator on the parameter files of `tests/cases/`, forced band steps between bands 0 and 1 and between middle bands, a step whose band still misses the target, and the slow N = 20 sweep across the band 0/1 threshold, which must step, included | model |
| Unknown outputs after reset | 0 | 0 | no corner | no corner | reset, RTL in Icarus | RTL |
| Setup slack of the routed logic, flow's slow and fast Liberty corners, 5 % derate | at least 0 ns | slow 1.262 ns, fast 2.621 ns | no corner | no corner | flow, stock OpenROAD flow (`doc/flow.rst`) | routed layout, OpenRCX |
| Hold slack of the routed logic, same corners and derate | at least 0 ns | slow 0.199 ns, fast 0.055 ns | no corner | no corner | flow, as above | routed layout, OpenRCX |
| Violations after detailed routing | 0 | 0 | no corner | no corner | flow, as above | routed layout |
| Derate, early and late | at least 5 % | 5 % | no corner | no corner | flow, as above | flow setting, read from the timing reports |
| Cell area of the logic after synthesis (project row) | at most 53,683 µm² | 49,536 µm² | no corner | no corner | flow, synthesis on the typical Liberty | synthesized netlist |
| Bring-up checks failed (cold start, ratio 16 to 20 and back) | 0 | 0 of 18 | no corner | no corner | bringup, C driver against the model in Verilator (`doc/bringup.rst`) | model |
| Duty cycle at the clock-tree input, distance from 50 %, 6 mismatch samples (stretch) | at most 3 % | 1.97 % | 2.08 % | 1.68 % | clock, ring outputs through d2c, clkdrv and `sg13g2_buf_16` with 100 fF (`doc/clock.rst`) | schematic |
| Band held from −40 to 125 °C and back (margin to the window), for the band nearest the target at vdd/2 (the search can end on its neighbour when a count falls near its threshold, which holds with less margin) | at least 0 mV | not a row | 95.5 mV | 128.2 mV | temperature | schematic |
| Static phase error and idle branch error at ss, 1.14 V, −40 °C, no mismatch (project rows) | at most 150 ps and 15 mV | not a row | 71.1 ps, 4.67 mV | not a row | pump at the slow corner at −40 °C (`doc/crossings.rst`) | schematic, extracted pump |
| Tail current from 1.3 µs after pd falls, deviation, with each ring stage's inputs held apart, so the tails carry only part of their running current | at most 1 % | 0.02 % | 0.01 % | 0.04 % | bypass | schematic |
| Icp·R/vdd of one pump unit, within 10 % of the trim law's 0.0455 (project row) | 0.04095 to 0.05005 | 0.0443 | 0.0441 | 0.0452 | bias, half the pump reference current on a replica of the filter resistor | schematic |

## Running

```
make test
make loop CORNER=slow
```

`make test` runs the pytest suite beside `signoff run` on each configuration
in `signoff/`, as CI does, and prints the suite's log before theirs; either
one failing fails it. The last line of `signoff run` is its verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item
stands in `signoff/pending` with its reason.

`make loop CORNER=slow` runs one bench at one corner while working, here
`signoff sim signoff/pll.toml loop --corner slow`. `make ring` and `make pump`
do the same for their benches, and the corner defaults to `tt`.

## Notes on the results

The band search accepts a lock point between 7·vdd/24 and 17·vdd/24 for a
straight tuning curve, so its window follows the supply (`doc/registers.rst`).
The pump and spur benches therefore run their end levels at 0.35 and 0.85 V
widened, with 10 mV to spare, to that window at the corner's supply: 0.34 and
0.86 V at tt, 0.3225 and 0.85 V at slow, 0.35 and 0.9025 V at fast. The ring
bench adds those ends to its own levels, while its range and overlap rows keep
0.35 to 0.85 V.

The hold counts only cycles whose final error lies within the 150 ps static
phase error, and the settling run now ends 80 reference cycles after the step,
so it holds 35 to 37 cycles where the 2 µs run of the CI run of 7e1a4bd held
52 to 57 (`doc/loop.rst`). Against XSPICE `d_osc` at a 5 ps step, the phase
accumulator stayed within 5.2 ps at tt (`make loop-reference`, a run outside
CI). Against the CI run of 7e1a4bd, the pump bench's worst static phase error
moved from 62.3 (five samples), 74.1 and 67.2 ps to 63.9, 65.9 and 67.7 ps at
tt, slow and fast, and its idle error at fast from 2.49 to 2.80 mV, with the
end levels moved to the verified window and the trim settling for 140 ns
(`doc/failures/pump-bench-window.rst`, `doc/failures/pump-bench-trim-settling.rst`).
With the down cascodes redrawn in fewer fingers (commit 8bfbe9a) the figures
are those of the table; the kit draws mismatch for each device instance, so a
sample of a given number does not carry the same mismatch before and after
(`doc/failures/ci-cpu-cascode-fingers.rst`).
The pumpcell figures at slow and fast come from `signoff sim
signoff/chargepump.toml pumpcell --corner slow,fast --samples 6` on the drawing
of 8bfbe9a, run at commit ce6c7e5 (18.0 to 48.7 ps and 24.9 to 56.1 ps). On the
drawing before 8bfbe9a they were 22.3 to 70.1 ps and 30.2 to 71.4 ps.

With the extracted pump the reference spur rose by 6 and 10 dB at tt and slow,
and the worst static phase error at fast rose by more than half (35.4 to
57.4 ps), while every row stays within its limit.

Run without mismatch on the pump bench (`doc/layout.rst`, Schematic against
extraction), the extraction's wiring capacitance and its device form move the
static phase error by similar amounts in opposite directions. The capacitance
moves it by +17.5 and +9.7 ps on average over the segments at tt and fast, and
the device form by −24.5 and −14.1 ps, most of that from the kit's
`pre_layout` flag, which the extraction sets to 0 and which changes only the
charge model. The full extraction therefore lies within 7 ps of the schematic
on average. The 35.4 to 57.4 ps above compares the worst of six mismatch
samples with a schematic that carried estimated wire loads, and the kit draws
mismatch for each device instance, so that shift also holds different
mismatch draws and does not measure the source-node capacitance.

By source, the jitter at N = 20 is tt: ring 7.2, bias 6.2, pump 0.53 and filter 0.71 ps; slow: ring 9.1, bias 5.7, pump 0.57 and filter 0.73 ps; fast: ring 5.8, bias 5.4, pump 0.43 and filter 0.58 ps (extracted pump).
The loop bench took the band and code of the model's cold start at N = 20
(band 4 with code 7, 1 with code 11, 10 with code 6 at tt, slow and fast).

![Lock transient at tt](doc/plots/lock_transient.png)

The plot shows the loop bench at tt in the CI run of 08ba406 (extracted pump,
every other block from its schematic): the settling run's detector phase error
and vctrl after the 1 ns step, and the ten transistor cycles against the model
on the same step. It was drawn by `doc/plots/lock_transient.py` from that run's
folder.

The whole 2 µs transistor loop (`make loop-full`, outside CI, on the circuits
of commit 26ecafd with the extracted pump) held 47, 29 and 55 cycles at tt,
slow and fast with final errors of −4.4, −23.1 and −9.2 ps and no count error
(`doc/loop.rst`).

At the six crossings that the specification's ranges allow (ss at 1.14 V and
−40 °C, ff at 1.14 V and 125 °C, tt with wcs and with bcs passives, sf and fs),
each block's shortest bench ran once without mismatch (`make crossings` at
commit 2633409, `doc/crossings.rst`), and every block works and meets its
rows there. The pump bench found no operating point at ss, −40 °C until it was
given `rshunt`, and that case is now a pair of project rows in CI.

The CPU time of the CI runs and of each bench, and the target that keeps
`ci_cpu` in `signoff/pending`, are in `doc/cpu.rst`.

## Use

| Command | What it does |
|---|---|
| `make` | Sets up `build/venv`, then runs the loop bench at the typical corner and prints its figures (19.2 CPU minutes in the CI run of 08ba406). |
| `make loop CORNER=slow` | The same at another corner (`tt`, `slow` or `fast`). |
| `make loop-full` | The whole 2 µs loop on transistors at the three corners (`CORNER=` picks one), about 45 CPU minutes a corner. It is recorded, not run in CI. |
| `make loop-reference CORNER=...` | The settling run with its phase accumulator against XSPICE `d_osc` at a 5 ps step (`doc/loop.rst`). It is recorded, not run in CI. |
| `make ring`, `make pump`, `make gain` | Run one bench at one corner. |
| `make gds` | Draws the pump and its buffer into `build/gds/chargepump.gds` (`layout/chargepump.py`, run by `$PYTHON_EXE`); the benches and `make test` build it first. |
| `make logic-bench`, `make reset-test` | The logic's self-checking bench around the model in Verilator with assertions on, and its reset test in Icarus. |
| `make flow` | The logic through the stock OpenROAD flow for ihp-sg13g2, timed at its slow and fast corners (`doc/flow.rst`), about 10 minutes on two cores. |
| `make bringup` | The C bring-up code against the model in Verilator (`doc/bringup.rst`). |
| `make cold-start` | The model's cold start over ratios, corner fits, ring speeds and fcal phases, 7,500 cases in about 9 CPU minutes (`doc/registers.rst`). It is recorded, not run in CI. |
| `make crossings` | Each block's shortest bench at the six crossings of the specification's ranges (`doc/crossings.rst`). It is recorded, not run in CI. |
| `make crossings-blocks` | The blocks bench (block fit, model, logic suites, bring-up and noise budget) at the same six crossings (`doc/crossings.rst`). It is recorded, not run in CI. |
| `make test` | Runs the pytest suite beside `signoff run` on each configuration in `signoff/`. |
| `make plots` | Redraws `doc/plots/lock_transient.png` from the last `make` run, `doc/plots/chargepump_layout.png` from the GDS and `doc/plots/tuning_curves.png` and `doc/plots/phase_noise.png` from the ring and blocks benches of the last `make test`. |

The tools needed are ngspice 45 with the OSDI device models of the PDK, the IHP
SG13G2 PDK under `$PDK_ROOT`, a Python with the klayout module (`$PYTHON_EXE`), Icarus Verilog 13, Verilator 5, Yosys, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME`, gcc, GNU make, Python 3 with its venv module, and `signoff`, the
project's sign-off command.
`make` and `make test` first make a virtual environment in `build/venv` with
NumPy and pytest from PyPI (`make plots` adds matplotlib), and the benches that
signoff starts run in it. `.ci/run` installs make, rsync, patch and
time, checks that the other tools and the flow are installed and runs `make test`.

## Files

| Path | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit per block. `vco`, `divider` and `pll` are parents of the leaf cells. |
| `rtl/` | `pll_ctrl.sv`, the control logic. |
| `flow/` | `run.sh`, the logic's run through the stock OpenROAD flow, with its design configuration, constraints and the timing script of each corner. |
| `sw/` | The C bring-up code (driver, hardware access layer, bring-up program) and its Verilator harness with `run.sh`. |
| `model/` | The real-number SystemVerilog models of the analog blocks around the logic, their runner `run.py`, the loop equations `loopgain.py` and the noise budget `noise.py`. |
| `benches/` | The ring and pump decks with `post.py`, `ring_segments.py` (the generator of the ring deck's segment lines), the command benches `loop.py` (blocks, gain, loop and the whole loop; gain is the blocks bench's fit, cold starts and loop equations alone, on which the pump reference fault fails `trimmed_bandwidth_low`), `fit.py` (the block runs that fit the model), `noise_runs.py`, `spur.py` and `temperature.py`, the decks `bypass.sp` and `bias.sp` (the bias block, with the pump unit's Icp·R/vdd of the row `pump_unit_icp_r`), the clock path deck `clock.sp`, the logic bench `logic_tb.sv` with its runner `logic_bench.sh` and reset test `reset_tb.sv`, `ngspice_cpu.sh` (the CPU figure that every deck prints), the cold-start sweep `cold_sweep.py`, the block deck `divider.sp`, and the configurations of the runs outside CI, `long.toml` (the whole loop and the settling run's reference) and `crossings.toml` (the six crossing corners). |
| `layout/` | `chargepump.py`, the pump's layout script, with one script for each of its groups (`chargepump_sources.py`, `chargepump_switches.py`, `chargepump_buffer.py`, `chargepump_ladder.py`) and the kit setup and drawing primitives in `pcells.py`. |
| `measure/` | Edge, phase-error, lock, pump, band, spur and temperature measurements, with tests in `tests/`. |
| `signoff/` | `pll.toml` (cells, benches, the design's own rows and the planted faults), `chargepump.toml` (the drawn pump, its bench `pumpcell` and its layout fault; every bench of both configurations simulates the extracted pump), the specification's locked limits and `pending`. |
| `tests/` | The pytest suite, its inputs in `cases/`, and the planted faults in `faults/`. |
| `doc/` | The register map, the model, the loop equations, the noise budget, the pump's layout, the CPU time of CI (`cpu.rst`), `design_review.rst`, the design failure notes in `failures/` and the plots. |
