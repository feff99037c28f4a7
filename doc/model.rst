Loop model
==========

The loop model is a real-number SystemVerilog model of every analog block, run around the
real control logic in Icarus. It is event driven on the reference clock: each reference
cycle the phase detector compares ph4 with the inverted reference once, the pump moves
vctl once, and the line's delay follows vctl at once. Nothing in it is typed in. The model
bench measures every block at the corner with short ngspice decks, writes the fitted
parameters to a plain text file, and the model reads that file at time zero.

The top is ``model/dll_model.sv``, one module a block beside it, and
``model/dll_model.f`` lists the files in compile order. The parameter file is given by
``+params=PATH``. A missing file, a missing name or a value that does not read as a number
stops the simulation with ``$fatal``. ``model/params_example.txt`` is a typed-in set of round
typical figures for benches that have no corner.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - meaning
   * - fref_mhz
     - in, real
     - reference rate
   * - phase_offset_ps
     - in, real
     - static offset added at the phase detector
   * - delay_scale
     - in, real
     - multiplies the line's delay (drift, a line that cannot reach half a period)
   * - comp_offset_mv
     - in, real
     - comparator input offset, added to the fitted one
   * - ph4_lost
     - in
     - no ph4 edge reaches the phase detector or the guard
   * - rst_n, standby, addr, wdata, we
     - in
     - the logic's own pins
   * - rdata, clk_ctrl, band, dac_code, icp, boost, locked, cal_fail
     - out
     - the logic's outputs and the divided clock
   * - phase_error_ps
     - out, real
     - ph4 against half a period, positive when ph4 is late
   * - vctl_v
     - out, real
     - control voltage

Blocks and their equations
--------------------------

T is the reference period, D the line's delay from its input to ph4, and x the steering
share of the slow path.

.. list-table::
   :header-rows: 1

   * - module
     - equation
     - parameters
   * - dll_model_rx
     - reference edges appear t_rx after bias_en rises and stop when it falls. While the
       input coupling recovers, the high time of ref is off by d(t), taken edge by edge from
       the wake deck, so ref_n reaches the phase detector d(t) late
     - rx_wake_ns, rx_points, rx_time_ns_k, rx_duty_ps_k
   * - dll_model_div4
     - clk_ctrl rises on the first reference edge at least t_div after bias_en, then every fourth edge
     - div_start_ns
   * - dll_model_bias
     - x = table(vctl), linear between measured points; the line and pump work t_bias after bias_en
     - bias_points, bias_vctl_k, bias_x_k, bias_wake_ns
   * - dll_model_line
     - D0 = s · (4 · (d13 + x · (d2 + x · d2c)) + r(x, H)) for the band in use, s = delay_scale;
       r is the settled delay's change from 400 MHz, linear in the half period H before the
       edge between 400, 533 and 600 MHz and linear in x through the two rate points.
       Phase k's rising crossing comes L_k = δ · (c_1 + ... + c_k) early and its falling
       crossing as much late, c_j the duty code of stage j. ph4's rising crossing is the
       compared edge, D = D0 - L_4
     - line_d13_ps_b, line_d2_ps_b, line_d2c_ps_b, line_rate_x0_b, line_rate_x1_b,
       line_rate_s0_533_ps_b, line_rate_s0_600_ps_b, line_rate_s1_533_ps_b, line_rate_s1_600_ps_b,
       line_duty_ps (δ)
   * - dll_model_pfd
     - e = D - T/2, net UP width w = -(e - d(t) + offset_pin - e0) wrapped into one period and
       limited to ±(T/2 - t_rst); with ph4 lost w = -(T - t_rst). Released on the first
       falling ref_n edge after cp_en.
     - pfd_offset_ps (e0), pfd_reset_ps
   * - dll_model_cp
     - Δvctl = g(icp) · β · w each compared cycle, β the boost ratio when boost is high,
       vctl held between the pump's compliance limits; vctl leaks to the standby level while
       bias_en is low
     - cp_gain_mv_per_ps_c, cp_boost_ratio, cp_vctl_min, cp_vctl_max, standby_vctl_v
   * - dll_model_dac
     - tap = v0 + code · LSB; during preset the follower pulls vctl to tap + v_off with time
       constant τ, starting t_start after dac_en
     - dac_tap0_v, dac_lsb_mv, dac_follower_offset_mv, dac_tau_ns, dac_start_ns
   * - dll_model_comp
     - comp = (vctl - tap > v_os + comp_offset_mv) on the rising clk_ctrl edge
     - comp_offset_mv
   * - dll_model_guard
     - guard bit k-1 is high when the reference edge falls in phase k's high time, that is
       when (L_k - k · D0/4) mod T < T/2 + 2 L_k
     - none

The loop is first order. Near lock a phase error e moves to (1 - a) e in one cycle, with
the per-cycle gain a = g(icp) · dD/dvctl. The gain of the line comes from the measured x
against vctl and the measured delay against x, never from the steering pair's formula.

Fitting decks
-------------

Each deck includes the corner's header and netlist, with ``analog/dll_line.sp`` where the
line is needed, runs on one thread with trap integration, and prints ``deck.name = value``
lines. The script stops on a missing figure, a garbled value, an ngspice error line or a
deck that does not reach its last line. The phase detector is placed by its port names,
so that both its present ports and a reference converter inside it can be fitted.

.. list-table::
   :header-rows: 1

   * - deck
     - what it measures
     - fitted
   * - bias
     - .op of the window ends, x against vctl from 0.05 to 0.85 V by unit tail devices on
       ifast and islow, DAC taps and follower output at codes 0, 31, 32 and 63
     - x table, tap0, LSB, follower offset
   * - pump_low, pump_high
     - UP current at vmid, one operating point for each code and for codes 3 and 7
       boosted. A group switch settles over tens of nanoseconds, so a stepped transient
       does not serve
     - current per code, boost ratio (the smaller of the two)
   * - pump_range
     - UP and DN current against vctl at code 0
     - compliance, where the current keeps 90% of its value at mid range
   * - line_low, line_high
     - in-to-ph4 delay at 400 MHz in bands 0 to 3 and 4 to 7 at vlo, vmid and vhi, CML
       drive through 2 kΩ, every phase loaded as by the interpolator and a converter
     - d13, d2, d2c per band through the three points
   * - line_rate_low, line_rate_high
     - settled in-to-ph4 delay (second cycle) at 533 and 600 MHz in bands 0 to 3 and 4
       to 7 at vlo and vmid, as line_low, whose own vlo and vmid points give the 400 MHz
       delay; a delay beyond a period is read to the next ph4 edge and put back into the
       period that the band's fit gives
     - the change from 400 MHz at 533 and 600 MHz at each point, and the points' x
   * - pfdcp_late, pfdcp_early
     - phase detector and pump at code 3 on the real loop capacitor, ph4 30 ps late or
       early at 533 MHz, vctl step a cycle over cycles 5 to 9
     - g(3) = (Δv_early - Δv_late) / 60 ps, e0 = 30 ps + Δv_late / g(3), reset width
   * - wake
     - bias, receiver, reference stage, line (band 2) and divider from bias_en at 600 MHz
       over 100 ns, under bench bias's gate load, vctl held at vmid through an ideal buffer
     - t_bias, the later of the tail currents within 1% (averaged over a control clock)
       and the line's rising and falling delays to ph4 within 5 ps of their final values
       (the true and complement phases), t_rx (first reference edge), d(t) (high time of
       every reference cycle against the last), t_div (first clk_ctrl edge)
   * - follower
     - bias and DAC follower (code 32) from bias_en, vctl from ground
     - τ and t_start of the follower (10% to 90% rise)
   * - duty
     - one stage with its duty DAC at 533 MHz in band 1 at vmid, driven by a stage and
       loaded by the next stage, an interpolator pair and a converter and 125 µm of wire:
       input-to-output delay of the rising and falling crossings (third cycle) at codes -32,
       0 and +31
     - δ, the least-squares slope of the rising crossing's delay against the code, negated.
       The falling crossing's slope is printed beside it (duty_fall_ps), and the fit stops
       unless the rising crossing comes earlier and the falling one later at every higher
       code

The line and rate decks drive the line from a balanced start. Both clock inputs sit at
their mean at the operating point, so every stage is balanced (and a duty servo on a stage
would start at zero correction). The clock then steps to its high level at the middle of the first high
half period, where the running integral of a square wave crosses its mean, so the start
leaves no DC offset in the line, and the later edges are those of a pulse source of the
deck's period. The timed edges are found by time, not by count, because the balanced start
wanders about zero. With the duty servos of ``doc/failures.rst`` in the line, a static start
left every servo at its limit, and in bands 6 and 7 at 533 and 600 MHz at slow ph4 then
missed its crossings. A step from the mean at the
first edge itself kicked the servos as well: at slow it read band 7 at 400 MHz 69 ps short
of its delay at the tenth cycle at vmid and 217 ps short at vhi, and lost ph4 at 600 MHz.
From the mid-period start the second cycle reads the mean delay within 5 ps of its value at
the tenth cycle in bands 0 and 7 at vlo and in band 0 at vmid, within 17 ps in band 7 at
vmid and 21 ps short in band 7 at vhi (slow). Both
decks run a 40 ps step, which reads the delays 0.1 to 1.8 ps longer than a 20 ps step and
saves about 15% of their time.

Two parameters are stated rather than fitted:

* comp_offset_mv is 0. The comparator's input pair is symmetric, so it has no systematic
  offset, and its random offset is not measured here. Its share in the wake start is the
  10 mV (3σ) budget of the architecture, and the comparator bench checks decisions at
  ±5 mV.
* standby_vctl_v is 0 V. In standby nothing drives vctl, and a held analog state leaks to a
  rail within about 0.1 ms at 125 °C, so the model starts every wake with vctl at ground,
  where the follower deck measures its rise over the whole window. A start from vdd is
  not measured.

Figures
-------

All figures are at normal gain unless stated. Rates are 400, 533 and 600 MHz.

* Cold start: a reset of the model at each rate. The bench prints the reference cycles to
  the locked flag (cold_start_cycles), the cycles until the phase error stays within
  20 ps of its settled value (lock_cycles), and the band, DAC code and pump code found.
* Per-cycle gain (gain): a phase step at the band found, started as the transistor loop
  is started. Band and a DAC code about 150 ps early are preloaded through the register
  port with boost disabled, then standby is released. a is fitted to the phase error
  between 90% and 10% of its first deviation from the settled value.
* Bandwidth (bandwidth_mhz, bandwidth_min_mhz, bandwidth_max_mhz): the -3 dB frequency
  of the closed-loop phase transfer H(z) = a z⁻¹ / (1 - (1 - a) z⁻¹) of the fitted
  discrete loop, cos(2π f/fref) = (1 + (1 - a)² - 2 a²) / (2 (1 - a)). For small a it is
  a · fref / 2π.
* Relock (relock_cycles): after the cold start the model enters standby for 2000
  reference cycles. During standby the line's delay at the held vctl moves by the worst
  start, 130 ps of drift plus the comparator offset (10 mV), the follower offset (5 mV or
  the measured one if larger) and one LSB, each converted to time by the line's measured
  gain at the held point. The figure is the reference cycles from the end of standby
  until the phase error stays within 20 ps of the phase held before standby, worst of the
  three rates, with the line moved late and early.

  Drift in standby moves the line between two temperatures inside the range. A line locked
  at the slow corner (slow devices, 1.14 V, 125 °C) can therefore only have been faster than
  that corner's line, and one locked at the fast corner only slower. Each wake moves the line
  by the shift, the first away from the corner's own line and the second back to it, so the
  late wake runs first at the typical and fast corners and the early wake runs first at slow.
  The bench takes the corner from ``SIGNOFF_CORNER`` and stops before its first deck when the
  variable is missing or names a corner that it does not know. Each start is the whole shift
  s on the line's delay D, so the second wake leaves the line a factor 1 - (s/D)² from the
  corner's own, about 4% faster at 600 MHz and 3% at 400 MHz. At slow that is inside the
  corners. At fast it is that much faster than the fast corner's line, which we keep rather
  than shorten the early start.
* Logic failures (logic_failures): failed checks of the cases that the corner bears on,
  run around the logic with this corner's fit. Cold start at each rate (locks, holds lock
  and band for 4000 cycles, settles within 5 ps of e0, guard 000, no cal_fail), wake at
  each rate and both signs (locks again, same band, no cal_fail), a duty code step at each
  rate after the wakes (stage 1 written to -32 and then to +31: lock, band and no cal_fail
  held over both moves, and the line lengthened by 63 δ within 10%), and a line that cannot
  reach half a period at 400 MHz (delay_scale 0.4: cal_fail in band 7 and no lock).
* cpu_s: processor time of the whole bench, decks and Icarus included.

The loop bench (``benches/loop_run.py``) imports ``benches/model_bench.py``, and no module
imports a later one: the fits come first, the model's runs second and the loop run last.
``fit_corner(workdir, band)`` runs the decks and writes ``model_params.txt``. The loop bench
gives the band that it preloads, so its line decks measure that band alone, and every other
band of the model takes the nearest fitted band's curve (the step run checks that the band
holds). ``model_step_response(workdir, params_path, fref_mhz, band, dac_code, cycles)``
returns the phase error of each cycle from the phase detector's release after a preloaded
wake with boost disabled.

Results
-------

Model figures fitted to the schematic blocks of each corner (bench ``model`` of the whole
sign-off run in ``.ci/run`` of commit 72a7658), with the logic's reset pump table 2, 1, 1, 1,
1, 0, 0, 0 for bands 0 to 7, the 2 pF loop capacitor and the pump's base current of 1.8 units.
The line carries no duty servos.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - bandwidth_min_mhz (at least 4)
     - 6.98
     - 4.56
     - 10.2
   * - bandwidth_max_mhz (at most 12)
     - 8.42
     - 4.96
     - 11.1
   * - relock_cycles (at most 64)
     - 40
     - 58
     - 35
   * - logic_failures (at most 0)
     - 0
     - 0
     - 0
   * - per-cycle gain at 400, 533, 600 MHz
     - 0.124, 0.079, 0.077
     - 0.075, 0.053, 0.047
     - 0.157, 0.123, 0.102
   * - band, DAC code and pump code found at 400, 533, 600 MHz
     - 4/44/1, 1/38/1, 0/36/2
     - 3/40/1, 0/34/2, 0/24/2
     - 6/44/0, 2/40/1, 0/44/2
   * - cold start to locked, cycles, at 400, 533, 600 MHz
     - 3919, 1626, 861
     - 3123, 830, 669
     - 5382, 2389, 992
   * - bias wake, line delays settled, follower settling, receiver duty settling (ns)
     - 24.3, 20.0, 27.4, 20.7
     - 40.3, 48.5, 36.8, 45.9
     - 20.3, 17.4, 20.5, 24.0
   * - zero-charge error e0, reset width (ps)
     - 5.4, 253
     - 5.4, 360
     - 3.7, 180

With the wake order by corner, the worst relock at slow is the early wake at 600 MHz, which
now runs first (58 cycles; the late wake that follows takes 48). With the late wake first,
the whole sign-off run of fee00a9 gave 56 cycles at slow.

At fast, 400 MHz locks in band 6 at pump code 0, the lowest. The pump gain a code differs
by about 2.1 between the slow and fast corners (0.018 and 0.038 mV a ps of net UP at code 0),
while the line's gain differs by about 1.2. The bandwidth therefore spreads by a factor of
about 2.1 over the corners at one rate, which leaves little room in the 4 to 12 MHz window
for a single pump table.

The wake deck used to hang vctl and its 2 pF on vmid through 1 kohm. vmid is a tap of the
38 kohm swing string and drives nothing else in the IP, so the string charged the loop
capacitor with a time constant of about 20 ns, vref moved with it and the tail currents
took 67 ns to come within 1% at slow. The DAC follower holds vctl in the IP, so the deck
now buffers vmid onto vctl and carries the gate load of bench ``bias``. With the bias of
the fifth pass the bias wake was 26 ns at slow and relock 45 cycles there. The deck now
also carries the reference stage and the line, whose tails load the bias (40.3 ns at slow
in the run above), and at slow the line's delays settle 48.5 ns after en, because the
receiver's duty recovery moves the stages' rising and falling delays apart for tens of
nanoseconds.

With the duty servos in the line
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The servo of the second pass was in the line for runs ``m3_typical``, ``m3_slow`` and
``m3_fast`` of commit 3bee9b3 (same table, same logic). They gave bandwidth_min 6.89, 3.77
and 9.23 MHz, bandwidth_max 7.36, 4.18 and 10.3 MHz and relock 53, 80 and 45 cycles at
typical, slow and fast, with no logic failure, so bandwidth_min and relock were missed at
slow. With the third pass's servo run ``t1_model_slow`` gave bandwidth_min 3.81 MHz and relock
90 cycles at slow. This is why the servos are not in the line
(``doc/failures.rst``, "Duty servo in the line, third integration").

The servos' loads make the line slower, most at slow, where band 0 at vlo takes 755 ps in
the line deck (757 ps in bench ``line``, 663 ps there without the servos). The loop
therefore locks lower in the window and in lower bands (band 0 at DAC code 12 at 600 MHz,
band 1 at 400 MHz), where the line's gain is lower, and the per-cycle gain at slow falls to
0.039 to 0.057. With a pump table that moves band 0 to code 3 and band 1 to code 2 (a copy
of the logic, rerun on the fits of the runs above) bandwidth_min at slow becomes 4.39 MHz,
but bandwidth_max at fast becomes 12.02 MHz, both in band 0 at 600 MHz, so no reset table
meets both rows there. The same copy gives relock 73 cycles at slow.

With the servos the model's per-cycle gain is 4.8% above the transistors' at typical, 22.5%
at slow (0.0507 against 0.0413) and 5.7% at fast (loop bench, band 2 at 533 MHz, runs
``l1_typical``, ``l1_slow`` and ``l1_fast``), against 2.1, 10.6 and 0.7% without them. The
line decks' start does not cause it: fitted from the decks with the step at the first edge
and a 20 ps step, the model gives 22.7% at slow.

With the second pass's servos the bias wake is 59 ns at typical and 78 ns at slow. Each
servo's bias is fed from vtail through 160 kΩ onto 63 fF and its tail gates, and the four
of them draw charge from vtail for tens of nanoseconds. In a hand copy of the wake deck at
slow vtail is 12 mV below its final value 30 ns after en with the servos and 1 mV without
them. The servos also ring as they settle and move ph4's rising and falling delays apart by
up to 76 ps (979 and 1056 ps at 51 ns), so the line's delays settle at 78 ns, against
49 ns in the same copy without the servos. The line in band 2 at vmid settles at 1023 ps
there, against 923 ps without them. With the third pass's servo (64 kΩ bias filter) the
bias wake at slow is 62.6 ns and the line's delays settle at 86.0 ns (run
``t1_model_slow``).

Duty codes
~~~~~~~~~~

The duty deck ran on the steering DAC as it stood in its designer's work (``dll_duty_dac``,
not yet in this tree) in model benches at typical and slow (``signoff sim``, schematic and
model figures). The rising crossing moves 0.828 ps a code at typical and 1.132 ps at slow,
and the falling crossing 0.829 and 1.134 ps the other way, so a code lengthens the high time
by 1.66 and 2.27 ps. The duty step from -32 to +31 kept lock at every rate at both corners
and lengthened the line by 52.2 and 71.3 ps. Bandwidth, relock and logic failures read as in the
table above (6.98, 8.42 MHz and 40 cycles at typical, 4.56, 4.96 MHz and 58 cycles at slow). The deck took 14.7 and 9.7 s of CPU, and the whole bench 336 and 248 s.
The fast corner was not run.

On the slow fit, a copy of the logic whose lock reference does not follow a moving duty code
loses lock in the step at 533 and 600 MHz (320 cycles unlocked each), and one whose code
jumps to its target loses it for 256 to 288 cycles. A copy of the model whose line ignores
the codes fails duty_moved at every rate. These copies were run outside the tree.

Planted fault
-------------

``tests/faults/model_loop_cap.patch`` draws the loop capacitor with its side doubled
instead of its area (about 8 pF). On a copy of the project at the typical corner the
fitted gain fell from 0.144 to 0.045 at 400 MHz, bandwidth_min fell to 2.92 MHz and
relock rose to 83 cycles, while the unpatched project of the same time gave 9.93 MHz and 47
cycles (model bench, typical).

Limits of the model
-------------------

* The pump is one linear gain a code, fitted at ±30 ps. At ±100 ps the charge a ps of
  error is about 8% lower. The transistor pump moves more
  charge up than down, which the fit keeps only as the zero-charge error e0.
* The bias switches from off to settled at t_bias: before it the line runs at x = 0 and
  the pump moves no charge.
* The receiver's duty recovery is measured at 600 MHz and used at every rate as a time
  table in nanoseconds.
* Boost scales every code by the smaller of the ratios measured at codes 3 and 7.
* A duty code's shift is measured at one point, band 1 at vmid and 533 MHz, and used in
  every band, at every x and rate and for all four stages. The falling crossing is taken to
  move by as much as the rising one.
