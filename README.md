# DDR3 strobe-timing DLL

A multiphase delay-locked loop for the read and write strobe timing of a DDR3 PHY, on IHP SG13G2
with sg13_lv devices at 1.2 V ±5% and -40 to 125 °C. The command clock (400 to 600 MHz) passes a
differential receiver into a line of four McNeill interpolating stages, and a phase-frequency
detector and charge pump move one control voltage until the line delays exactly half a period.
True and complement stage outputs give eight phases at 45°, and a CML phase interpolator places
the DQS clock in 128 steps over the period. Every analog block is a hand-written ngspice
subcircuit in `analog/`. The control logic, the real-number model and the drawn line are not
built yet.

```
ck_p/n -> [dll_rx] --CML--> [stage1]->[stage2]->[stage3]->[stage4] --ph4--> [dll_pfd]<-ref_n
             |                 |ph1      |ph2      |ph3          |             |up/dn
             |                 +---------+---------+----> [dll_guard]      [dll_cp]--vctl--+
             +--CMOS ref--> [dll_div4] --clk_ctrl--> (logic)  <--comp-- [dll_dac + dll_comp]
          [dll_bias: replica bias + PMOS steering pair] --ifast/islow/vtail--> stages
          eight phases --> [dll_pi + CMOS buffer] --> dqs_clk
```

## Results

| row | limit | typical | slow | fast | run | source | state |
|---|---|---|---|---|---|---|---|
| range_low, f_min | at most 400 MHz | 273.9 | 281.8 | 296.6 | bench `line` | schematic | met |
| range_high, f_max | at least 600 MHz | 1070.7 | 836.9 | 1229.2 | bench `line` | schematic | met |
| band_overlap | at least 10% | 100.2 | 98.5 | 100.3 | bench `line` | schematic | met |
| interp_monotonic | 1 | 1 | 1 | 1 | bench `interp` | schematic | met |
| interp_dnl | at most 0.5 LSB | 0.56 | 0.73 | 0.47 | bench `interp` | schematic | not met |
| lock_typical | 1 | 1 | | | bench `loop` | schematic | met |
| lock_corners | 1 | 1 | 1 | 1 | bench `loop` | schematic | met |
| static_phase_error | at most 30 ps | 51.1 | 110.9 | 27.1 | bench `loop` | schematic | not met |
| power (analog only, logic not built) | at most 8 mW | 6.97 | | | bench `loop` | schematic | not judged |
| phase_spacing, bandwidth, relock, random_jitter, model_agreement, logic, flow | | | | | | | not built |

The figures are from `signoff run signoff/dll.toml`, each at the corner of its column.
The project's own rows (bias headroom, PFD sense and release, pump matching and charge,
guard patterns, divider, comparator, DAC and bias settling) are printed by the same run.
The loop run starts from held band 2, pump code 0 and DAC code 28, with ph4 about 165 ps
early, and runs 96 reference cycles. It settles in about 27 cycles at typical and locks at
every corner, but 51 ps (typical) and 111 ps (slow) away from half a period, so the static
phase error is not met yet. Its CPU time on one core is 1619 s at typical, 1450 s at slow
and 1559 s at fast, over the 20-minute aim (see doc/failures.rst).

![line range](doc/line_bands.png) ![lock at typical](doc/lock_typical.png)

The two plots are drawn by `scripts/plots.py` from the run folders of a whole sign-off run
(schematic figures).

Figures come from the schematic with estimated wire loads (no layout exists yet). The run is the
bench of `signoff/dll.toml` at the corner named. What is not met or not built is listed in
`signoff/pending`, which every sign-off run prints.

## Commands

| command | what it does |
|---|---|
| `make loop` | the main job: the closed loop on transistors at 533 MHz, typical corner, printing lock, phase error, power and CPU time |
| `make test` | the tests: the measurement scripts' own cases, then `signoff run signoff/dll.toml` whole (this is what `.ci/run` calls) |
| `make bench BENCH=line CORNER=slow` | one block bench at one corner while designing |
| `make loop-behavioural` | a bench-only behavioural loop used to set the loop arithmetic; it never enters the IP |

The project needs the `signoff` command, which is the project's sign-off. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands on the pending list. It also needs ngspice 45 with the IHP SG13G2 PDK under `$PDK_ROOT`,
GNU make and Python 3 with pytest (Debian's `python3-pytest`, which `.ci/run` installs).

## Layout of the repository

| path | contents |
|---|---|
| `analog/` | one subcircuit a block, `dll_line` and `dll_top` as parents |
| `benches/` | one ngspice deck a bench, and the loop's measurement script |
| `benches/dev/` | the behavioural loop (development aid only) |
| `signoff/` | `dll.limits.toml` (the specification's rows, a locked copy), `dll.toml` (cells and benches), `pending` |
| `doc/` | block interfaces, design review, design failures, the logic's rules |
| `tests/` | tests of the measurement scripts, with their cases in `tests/cases/` |
