# DDR3 strobe-timing DLL

A multiphase delay-locked loop for the read and write strobe timing of a DDR3 PHY, on IHP SG13G2
with sg13_lv devices at 1.2 V ±5% and -40 to 125 °C. The command clock (400 to 600 MHz) passes a
differential receiver with a duty-cycle corrector and a reference stage into a line of four
McNeill interpolating stages. A phase-frequency detector and charge pump move one control voltage
until the line delays exactly half a period. True and complement stage outputs give eight phases
at 45°, and a CML phase interpolator places the DQS clock in 128 steps over the period. A
SystemVerilog controller at a quarter of the reference rate searches the band, tracks the control
voltage with a DAC and comparator, detects lock and false lock, and saves and restores its codes
over standby. Every analog block is a hand-written ngspice subcircuit in `analog/`, the logic is in
`rtl/`, and a real-number model of every block, fitted at each corner, is in `model/`. The drawn
line and the logic's flow are not built yet.

```
ck_p/n -> [dll_rx + duty corrector] -> [reference stage] -line_p/n-> [stage1]..[stage4] -ph4-> [dll_pfd]
             |ref                          |            |ph1..ph3                                 |up/dn
        [dll_div4]-clk_ctrl-> (dll_logic)  +--> [dll_guard]   [dll_dac + dll_comp] <-> vctl <- [dll_cp]
          [dll_bias: replica bias + PMOS steering pair] --ifast/islow/vtail--> stages
          eight phases --> [dll_pi + CMOS buffer] --> dqs_clk
```

The PFD compares ph4 with the falling edge of the line's own input through twin converters, so
both of its paths carry the same converter, load and edge shape. Its two edge cells and reset
gate are transistors, fast enough to pair every edge at 600 MHz at the slow corner. The receiver's
duty corrector senses the line input after the reference stage, so one loop holds line_p/line_n
at 50% duty for a command clock of 47 to 53% duty at its pins (bench `rx`, 400, 533 and 600 MHz,
every corner); that is the supported range. The reference stage has no servo of its own.

## Results

Every figure below comes from `.ci/run` on a clean clone of commit 72a7658 in a folder whose
path has capitals, with an empty HOME (its `signoff run signoff/dll.toml` on 8 cores; its
circuits, benches and logic are those of this tree), each at the corner of its column. The
whole `.ci/run` took 20 minutes (1,204 s) and 126 minutes of CPU (7,558 s of user time); its
sign-off verdict was SIGNOFF OPEN, exit 0, with the three planted faults caught. Figures are
schematic figures with wire loads estimated from the planned U-folded floor plan (no layout
exists yet); bandwidth, relock and the logic cases come from the real-number model fitted to
that corner's block benches in the same run.

| row | limit | typical | slow | fast | bench | source | state |
|---|---|---|---|---|---|---|---|
| range_low | at most 400 MHz | 271 | 273 | 295 | `line` | schematic | met |
| range_high | at least 600 MHz | 969 | 754 | 1127 | `line` | schematic | met |
| band_overlap | at least 10% | 100 | 97.8 | 100 | `line` | schematic | met |
| phase_spacing | at most 15 ps, 10 samples | 5.6 to 26.4 (two over 15) |  |  | `spacing` | schematic | not met |
| interp_monotonic | 1 | 1 | 1 | 1 | `interp` | schematic | met |
| interp_dnl | at most 0.5 LSB | 0.266 | 0.341 | 0.275 | `interp` | schematic | met |
| lock_typical | 1 | 1 |  |  | `loop` | schematic | met |
| lock_corners | 1 | 1 | 1 | 1 | `loop` | schematic | met |
| static_phase_error | at most 30 ps | 8.87 | 10.0 | 7.23 | `loop` | schematic | met |
| power | at most 8 mW | 7.26 analog |  |  | `loop` | schematic | not judged (logic power not in) |
| model_agreement | at most 20% | 5.88 | 3.40 | 9.72 | `loop` | model and schematic | met |
| bandwidth_min | at least 4 MHz | 6.98 | 4.56 | 10.2 | `model` | model | met |
| bandwidth_max | at most 12 MHz | 8.42 | 4.96 | 11.1 | `model` | model | met |
| relock | at most 64 cycles | 40 | 58 | 35 | `model` | model | met |
| random_jitter | at most 2.5 ps rms |  |  |  | `jitter` | estimate | not built |
| logic_bench | 0 | 0 |  |  | `logic` | model and RTL | met |
| logic_reset | 0 | 0 |  |  | `logic` | RTL | met |
| flow_routing | 0 |  |  |  | `flow` | flow | not built |
| flow_setup | at least 0 ns |  |  |  | `flow` | flow | not built |
| flow_hold | at least 0 ns |  |  |  | `flow` | flow | not built |

| own row | typical | slow | fast | state |
|---|---|---|---|---|
| bias_steering_sum (%), worst of -40 and 125 °C at 1.14 V | 4.18 | 4.41 | 4.05 | met |
| bias_settling (ns) | 16.5 | 16.7 | 16.8 | met |
| bias_swing_match (%), worst of -40 and 125 °C at 1.14 V | 1.00 | 1.38 | 0.953 | met |
| line_band7_margin (-) | 0.599 | 0.565 | 0.648 | met |
| pump_match (%) | 0.341 | 0.519 | 0.275 | met |
| pump_match_at_vhi (%), -40 °C, 1.14 V |  | 0.0376 |  | met |
| pfd_sense, pfd_release_early, pfd_release_late, pfd_track (-) | 1 | 1 | 1 | met |
| pfd_reset_width (ps) | 262 | 371 | 188 | met |
| guard_correct / guard_false (-) | 0 / 2 | 0 / 2 | 0 / 2 | met |
| dac_settling (ns) | 6.36 | 8.36 | 5.89 | met |
| dac_tap_ripple (LSB) | 0.179 | 0.284 | 0.117 | met |
| dac_settle_at_vhi (ns), -40 °C, 1.14 V |  | 9.02 |  | met |
| comp_decision (-) | 1 | 1 | 1 | met |
| comp_decision_at_vhi (-), -40 °C, 1.14 V |  | 1 |  | met |
| comp_offset (mV), 10 samples | -3.77 to 4.57 | | | met |
| divider_ratio / divider_start (-) | 4 / 1 | 4 / 1 | 4 / 1 | met |
| pump_release (-) | 0 | 0 | 0 | met |
| pump_offset (ps) | 6.10 | 5.36 | 4.93 | not met |
| pump_charge_gain (-), worst of both signs at vlo, vmid and vhi | 1.08 | 1.17 | 1.10 | not met |
| pump_ripple (mV) | 1.47 | 1.32 | 1.83 | met |
| model_logic_failures (-) | 0 | 0 | 0 | met |
| model_gain (%) | 1.38 | 13.3 | 3.86 | met |
| rx_duty (%), 47, 50 and 53% at 400, 533 and 600 MHz | 0.161 | 0.305 | 0.108 | met |
| rx_wake (ns) | 10.5 | 18.1 | 17.9 | met |
| interp_min_pulse (%) | 47.1 | 45.1 | 48.9 | met |
| duty_phase_error (ps), 47% / 53% | 6.66 / 12.1 | | | met |
| duty_spacing (ps), 47% / 53% | 2.79 / 4.57 | | | met |

Since that run the `dac` bench loads the DAC's tap with the clocked comparator, and the
`rx`, `spacing` and `interp` benches carry dll_top's 22.5 fF of wire on line_p and line_n
(3.4 fF before). The figures below are from one `signoff sim` run of each bench on this tree
(schematic figures, not yet from `.ci/run`).

| row | typical | slow | fast | state |
|---|---|---|---|---|
| dac_settling (ns) | 6.23 | 8.65 | 5.89 | met |
| dac_tap_ripple (LSB) | 0.362 | 0.430 | 0.324 | met |
| dac_settle_at_vhi (ns), -40 °C, 1.14 V |  | 9.01 |  | met |
| comp_decision (-) | 1 | 1 | 1 | met |
| comp_decision_at_vhi (-), -40 °C, 1.14 V |  | 1 |  | met |
| comp_offset (mV), 10 samples | -2.51 to 2.05 |  |  | met |
| rx_duty (%) / rx_wake (ns) | 0.168 / 10.5 |  |  | met |
| interp_dnl (LSB) / interp_min_pulse (%) / interp_monotonic | 0.241 / 47.1 / 1 |  |  | met |
| phase_spacing (ps), 10 samples | 6.72 to 26.85 (two over 15) |  |  | not met |
| duty_spacing (ps), 47% / 53% | 2.16 / 6.01 |  |  | met |

The comparator's pair coupled vctl's preset ramp and its own clock edges into the tap. The
comparator is now cut off from the tap while preset is high, and its input pair is smaller
with its wells on vdd, which meets the three DAC rows again ("Design failures", section
"Comparator cut off from the tap during preset"). With the heavier line input the
interpolator bench's search ends in band 1 at typical instead of band 0, and the bench took
446 s of CPU there.

The receiver's duty corrector senses the line input after the reference stage, so the
complement phases no longer carry the receiver's own offset, and eight of the ten mismatch
samples meet phase_spacing. Each stage still adds its own duty error. A duty servo beside
each stage meets the row in all ten samples (4.12 to 7.76 ps in its own spacing run), but with
it in the line the model missed bandwidth_min (3.81 MHz) and relock (90 cycles) at slow, and
it draws 56 µA a stage against 50, so it is not in the line (`doc/failures.rst`, sections
"Duty servo on the faster stage" and "Duty servo in the line, third integration", and
`signoff/pending`).

The loop runs with 1,050 MOS devices and a 20 ps step. The logic's XSPICE bridges make ngspice
cut its truncation tolerance (trtol) from 7 to 1 for the whole circuit, so the deck sets it
back to 7 (`set xtrtol=7`) and caps the step at 20 ps. The clock is a B-source that follows
the pulse waveform without forcing a time point at each corner. The bench chooses its
preload code by bisection on the model at the corner, so that ph4 starts near half a period,
writes band 2 and that code with the wake's boost disabled through the register port,
releases standby at 600 MHz, and lets the logic run the wake on transistors through d_cosim.
51 cycles after the pump's release the clock steps to 533 MHz, and the response to that step
is compared with the model's response to the same sequence (a 30-cycle lead left the slow
wake in the compared response, `doc/failures.rst`). After the step the run lasts as many
533 MHz cycles as the model takes to settle, plus the 32-cycle window and 8 spare cycles, at
most 80; the settled window, the phase error and the power are taken there. In the run above
the loop bench took 447, 434 and 444 s of CPU at typical, slow and fast, with the fit of the
preloaded band. The runs at 47% and 53% duty are judged on their settled phase error alone,
so they wake at 533 MHz, run 98 cycles with no rate step and fit no model (about 370 s each).
The interpolator bench takes 232 to 268 s a corner. Its output loads (the logic's inputs and
clock tree, the strobe's first buffer) sit on the bench's own supply, so the analog power is
the IP's alone: 7.26, 5.87 and 9.25 mW at typical, slow and fast. What is not met or not
built is listed in `signoff/pending`, which every sign-off run prints.

### Power by block

The loop bench splits the IP's supply power by block from the static currents of every device
with a terminal on vdd, summed by instance (no source sits inside the IP). The split below is
from the typical run above, in lock at 533 MHz; the blocks add to within 1.3% of the supply's
figure. The logic's share is an estimate from `make logic-power`: Yosys maps `rtl/` onto the
kit's typical cells (1.2 V, 25 °C), and the clock energy of each flip-flop and clock gate comes
from the Liberty at 133 MHz (clock pin internal energy at a 0.1 ns edge plus the pin's
capacitance charged to 1.2 V). The logic maps to 821 cells with 127 flip-flops, 59 of them
behind two kit clock gates (sg13g2_lgcp_1) that stay closed while locked. That estimate
leaves out the clock tree's buffers and the data toggling, so the table carries the plan's
0.70 mW for the logic with its clock tree beside it. The power row itself waits for the logic
on transistors.

| block, typical, locked at 533 MHz | mW | source |
|---|---|---|
| receiver and its duty corrector | 0.629 | schematic |
| reference stage | 0.898 | schematic |
| four stages and the ph4 dummy | 3.628 | schematic |
| bias | 0.416 | schematic |
| PFD | 0.361 | schematic |
| pump | 0.563 | schematic |
| guard and its converter | 0.354 | schematic |
| DAC and comparator | 0.204 | schematic |
| interpolator and buffer | 0.253 | schematic |
| divider | 0.049 | schematic |
| analog, from the supply | 7.261 | schematic |
| logic clock, gated | 0.279 | estimate, Liberty |
| logic clock, without gating | 0.510 | estimate, Liberty |
| total with the gated clock | 7.54 | schematic and estimate |
| total with the plan's 0.70 mW for the logic and its tree | 7.96 | schematic and plan |

Against 8 mW the margin is 0.46 mW with the gated clock estimate and 0.04 mW with the plan's
allowance for the clock tree, so the 0.4 mW of margin that the plan asks for is not shown yet.
The stages' output gates went from 250 to 300 µA to carry the estimated routes at slow, and
the replica now sets the stages' own 0.4 V swing (0.374 V before at typical), which raised
the tails with it. Most of the rise of the analog power from 6.53 to 7.26 mW comes from these
two changes, and 0.07 mW from the receiver's larger corrector.

![line range](doc/line_bands.png) ![rate step at typical](doc/lock_typical.png)

The two plots are drawn by `scripts/plots.py` (it needs matplotlib) from the run folders of the
whole sign-off run above: the line's bands at each corner, and ph4's error against half a period
after the rate step at typical on transistors beside the model's response to the same sequence
(schematic and model figures).

## Commands

| command | what it does |
|---|---|
| `make loop` | the main job: the model fitted at typical, then the closed loop on transistors with the logic in it (d_cosim and Icarus), woken at 600 MHz and stepped to 533 MHz, printing lock, phase error, analog power, device count, CPU time and the comparison with the model |
| `make test` | the tests: the measurement scripts' own cases, then `signoff run signoff/dll.toml` whole (this is what `.ci/run` calls) |
| `make bench BENCH=line CORNER=slow` | one block bench at one corner while designing |
| `make model CORNER=slow` | the model bench at one corner: block fits, bandwidth, relock and the logic cases with that corner's fit |
| `make logic` | the self-checking logic bench and the reset test in Icarus |
| `make logic-power` | the logic synthesised onto the kit's cells with Yosys, printing cell and flip-flop counts and the clock and leakage power with and without gating |
| `make mismatch` | outside CI: ten fixed-seed mismatch samples of the PFD path's zero-charge point at slow, the interpolator's DNL at typical and phase_spacing at slow and fast, written with their run into `doc/mismatch.rst` (CPU_PLACEHOLDER) |
| `make loop-behavioural` | a bench-only behavioural loop used to set the loop arithmetic; it never enters the IP |

The project needs the `signoff` command, which is the project's sign-off. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed
stands on the pending list, and `make test` then exits 0.

`make loop`, `make model` and `make bench` run `signoff sim`, which judges every row of the bench
it runs and does not read the pending list. They end with make's `Error 1` whenever one of those
rows is missed or prints no figure, pending rows included: `make loop` does so today, because the
power row has no figure until the logic's own power on transistors is in it. The figures printed
above that line still stand, and a row that no longer belongs on the pending list shows as met
there. It also needs ngspice 45 (with its d_cosim code model and ivlng) and
the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13 (`iverilog`, `vvp`), GNU make and Python 3.
`make test` runs the tests with the system's interpreter (`/usr/bin/python3`) and Debian's
`python3-pytest`, and stops with an error if pytest is missing, so it reaches no package
registry. `.ci/run` installs `python3`, `python3-pytest` and `make` with apt.

## Layout of the repository

| path | contents |
|---|---|
| `analog/` | one subcircuit a block, `dll_line` and `dll_top` as parents |
| `rtl/` | the control logic: `dll_logic` (top), `dll_ctrl` (sequencer), `dll_regs` (registers), `dll_clock_gate` (the kit's clock gate) |
| `model/` | the real-number model, one module a block, read from a parameter file |
| `benches/` | one ngspice deck a bench; `model_bench.py` (the fits and bench `model`), `loop_run.py` (bench `loop`, which imports the fits) and `loop_figures.py` (its measurements), `logic/` (the logic bench), `mismatch/` (the decks and configuration of `make mismatch` and two sizing aids, kept out of `signoff/` so that the sign-off run never runs them) |
| `benches/dev/` | the behavioural loop (development aid only) |
| `signoff/` | `dll.limits.toml` and `dll_line.limits.toml` (the specification's rows, locked copies), `dll.toml` (cells, benches, own rows, faults), `pending` |
| `doc/` | block interfaces, design review, design failures, the logic, the model and the mismatch figures (`doc/mismatch.rst`, generated by `make mismatch`) |
| `tests/` | tests of the measurement scripts with their cases in `tests/cases/`, and the planted faults in `tests/faults/` |
