# kappa-fabric

kappa-fabric is a clock multiplier for the on-chip network of a switch ASIC, built
at transistor level in IHP SG13G2 on sg13_lv devices at 1.2 V ±5 % over −40 to
125 °C. An integer-N charge-pump PLL multiplies a 50 MHz reference by N = 16 to
20, so the clock tree receives 800 MHz to 1.0 GHz in 50 MHz steps, with a loop
bandwidth of 2 MHz.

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
     │ 4 x 2/3 │◄── p[3:0]  │                                    │
     └─┬────┬──┘            └───────── codes from the control logic (not built yet)
       │    └── fdiv
       └─────── fcal = fvco/8, for calibration counts
                   bias ──► pump, v2i
```

## Results

Every figure below comes from a transistor-level schematic simulation in
ngspice (no layout is extracted yet), run by `signoff` on the bench named in
the table. Figures of the model and the logic are not available yet; those rows
are listed in `signoff/pending`.

The figures come from `signoff run signoff/pll.toml` in the CI run of
commit d531dd9 on a clean clone.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Lowest frequency of the band set | at most 800 MHz | 507 MHz | 370 MHz | 712 MHz | ring |
| Highest frequency of the band set | at least 1000 MHz | 1596 MHz | 1210 MHz | 2094 MHz | ring |
| Least overlap of adjacent bands | at least 10 % | 31.3 % | 14.6 % | 38.0 % | ring |
| Tuning over 0.35 to 0.85 V (plan 12 to 16 %) | none | 14.4 to 16.6 % | 12.5 to 14.2 % | 14.6 to 17.1 % | ring |
| v2i pole (plan at least 150 MHz) | none | 526 MHz | 364 MHz | 705 MHz | ring |
| Static phase error, 6 mismatch samples | at most 150 ps | 89 ps (5 samples) | 127 ps (5 samples) | 115 ps | pump |
| Idle branch error, 6 mismatch samples | at most 15 mV | 2.4 mV (5 samples) | 5.2 mV (5 samples) | 2.1 mV | pump |
| Loop hold at N = 20 after a 1 ns step | at least 20 cycles | 55 cycles | 45 cycles | 67 cycles | loop |
| Count error over the held cycles | 0 | 0 | 0 | 0 | loop |
| Supply power in lock at 1.0 GHz | at most 14 mW | 3.53 mW | 3.00 mW | 4.42 mW | loop |

At tt the loop picks band 4, presets vctrl to 0.505 V from its ring fit and
settles at 0.502 V, with a static phase error of 45 ps (fdiv lagging). At the
slow corner it picks band 1 and settles at 0.520 V, and at the fast corner
band 9 and 0.542 V. The loop run took 59 CPU minutes at tt, 52 at slow and 66
at fast, so a whole transistor loop of 2 us takes longer than the 30 minutes
that a corner was budgeted. One pump sample at tt (seeded 3) and one at slow
(seeded 4) stopped in ngspice before their end, so both pump rows stay open
(see `signoff/pending`).

![Lock transient at tt](doc/plots/lock_transient.png)

The plot shows the loop run at tt (schematic): vctrl and the detector's phase
error in each reference cycle after the 1 ns step.

## Use

| Command | What it does |
|---|---|
| `make` | Runs the closed loop on transistors at the typical corner and prints its figures (about an hour of CPU). |
| `make test` | Runs the pytest suite and `signoff run` on each configuration in `signoff/`. |
| `make ring`, `make pump` | Run one bench at one corner (`CORNER=slow` or `fast` selects another). |
| `make plots` | Redraws `doc/plots/lock_transient.png` from the last `make` run. |

The tools needed are ngspice 45 with the OSDI device models of the PDK, the IHP
SG13G2 PDK under `$PDK_ROOT`, GNU make, Python 3 with NumPy and pytest
(matplotlib for the plots), and `signoff`, the project's sign-off command. The
last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failed item stands in `signoff/pending` with its
reason. `.ci/run` installs the Python packages in a virtual environment and
runs `make test`.

## Files

| Path | Contents |
|---|---|
| `circuits/` | One hand-written SPICE subcircuit per block. `vco`, `divider` and `pll` are parents of the leaf cells. |
| `benches/` | ngspice decks `ring.sp` and `pump.sp` with `post.py`, which turns their logs into figures, the loop script `loop.py`, and the block decks `bias.sp` and `divider.sp`, which are run by hand. |
| `measure/` | Edge, phase-error, hold, count and power measurements used by the loop script, with tests in `tests/`. |
| `signoff/` | `pll.toml` (cells and benches), the specification's locked limits and `pending`. |
| `doc/` | `design_review.rst`, the datasheet notes, the design failure notes in `failures/` and the plots. |
