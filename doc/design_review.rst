Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who
worked concrete cases through it by hand. A second reading of the plan added five cases
(R1 to R5 below), a reading of the work after the first loop five more (11 to 15), and the
review of the first loop one (16), and the second integration of the loop two (17 and 18). Each finding is kept here with its failing case, the fix and the test
or run that covers it. A run named here is a bench of ``signoff/dll.toml``; "open" means
the part that will cover it is not built yet and stands in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 1
     - An NMOS degenerated steering pair at 1.14 V needs vmid above 0.83 V. The pump
       stalls near x = 0.55, band 0 stops short of 208 ps and the slow corner never locks.
     - high
     - PMOS rppd-degenerated pair into NMOS diodes, window low in the supply (see R2).
     - bench ``bias`` (x against vctl at every corner, row bias_steering_sum) and bench
       ``cp`` (UP and DN current at vlo, vmid and vhi, row pump_match).
   * - 2
     - Released by cp_en about 0.5 ns after ref, the PFD pairs ref_n of one cycle with
       ph4 of the next, pumps down every cycle and sticks at vlo with a correct guard.
     - high
     - PFD held in reset during every preset and released by a kit flip-flop on ref_n
       (moved by R3).
     - bench ``pfd`` (rows pfd_release_early and pfd_release_late) and bench ``pfdcp``
       (release swept over a period at 400, 533 and 600 MHz, both signs of error, row
       pump_release).
   * - 3
     - A settled noiseless loop never toggles a lag flip-flop, so a dither-based lock
       flag never rises.
     - high
     - Lock from the guard pattern and the comparator-tracked code.
     - bench ``logic`` (row logic_bench), cases with static offsets of -30, 0 and +30 ps
       on the noiseless model: lock rises and holds in all three parameter sets.
   * - 4
     - Band 0 at 600 MHz, slow corner, gives 3.8 MHz of bandwidth (2.5 MHz with the
       pair's 1/gm).
     - high
     - Per-band pump current table, model from the measured dx/dvctl.
     - bench ``model`` at every corner (rows bandwidth_min and bandwidth_max), each rate
       at the band and code where the logic's own search locks, printing band, code and
       the fitted per-cycle gain.
   * - 5
     - At fast, -40 C, 400 MHz, band 7 needs x at the cal_fail threshold.
     - high
     - Bands widened to about 100 to 420 ps, band step at x = 0.8.
     - bench ``line`` prints the x at which band 7 reaches 400 MHz (row line_band7_margin,
       0.66 at fast), and the logic bench runs a +10 mV comparator offset.
   * - 6
     - Small slow-gate pairs put the summed offset of the line on the complement phases.
     - high
     - Stage input pairs sized for sigma Vos at most 1.6 mV.
     - bench ``spacing``, all eight crossings, ten fixed-seed mismatch samples (row
       phase_spacing, open in ``signoff/pending``).
   * - 7
     - Relock needs 68 cycles even with an ideal preset.
     - high
     - Wake-only unity-gain follower, PFD released by its flip-flop, doubled pump.
     - bench ``dac`` (row dac_settling), bench ``bias`` (row bias_settling: 12.5, 19.3 and
       12.9 ns), bench ``model`` (row relock from a stated worst start at every corner and
       rate: 39, 45 and 34 cycles at typical, slow and fast with a 48-cycle boost), and the logic bench's
       standby and wake case.
   * - 8
     - Kit flip-flops make the PFD reset about 0.5 ns, so 3% pump mismatch gives 15 ps.
     - high
     - Reset budgeted at 0.55 ns, amplifier-equalised pump matched within 1%.
     - bench ``pfd`` (row pfd_reset_width, 371 ps at slow with the transistor cells of
       finding 17), bench ``pfdcp`` (zero-charge
       offset at vlo, vmid and vhi, row pump_offset, open) and bench ``cp`` (row
       pump_match).
   * - 9
     - An interpolator output pole like a stage node gives steps of 4 to 71 ps.
     - medium
     - Output node slowed to about 0.55 ns with rppd and cap_cmim.
     - bench ``interp`` at every corner, all 128 codes, driven by the real line.
   * - 10
     - Waiting for the logic's lock flag makes the loop run 29 to 44 minutes a corner.
     - medium
     - Loop judged from the transistor guard samples and the phase error over 32 cycles.
     - bench ``loop`` prints its CPU time.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Locked in band 2 at x = 0.75, the die cools and the line speeds up by 4%. The loop
       raises x past 0.8, the band-step rule fires with a preset to vlo, and the quarter
       cycle jumps by about 240 ps during traffic.
     - high
     - Bands step only during the search, with a search threshold low enough to leave
       room up to x = 0.9 for temperature and supply drift.
     - bench ``logic``, a drift ramp over the whole temperature and supply range while
       locked: no band step and no loss of lock.
   * - R2
     - With vctl at 0.75 V and vmid 0.55 V the PMOS steering pair has no headroom at
       1.14 V, slow and cold, and I_fast + I_slow no longer equals IB.
     - high
     - Window moved low in the supply (0.22 to 0.55 V at typical), and a replica loop sets
       the pair's tail so that the steered sum equals one tail unit whatever the drain
       voltages (2.7% at slow, -40 C, 1.14 V, from 14.5%).
     - bench ``bias`` at every corner, -40 and 125 C, 1.14 V (row bias_steering_sum).
   * - R3
     - On wake with a line 130 ps long, a release about 100 ps after ref_n misses the
       late ph4 of the same cycle, and the PFD drives vctl to the rail.
     - high
     - PFD released on the falling edge of ref_n, half a period after the ref_n edge, so
       that a ph4 up to 150 ps early or late pairs with its own ref_n edge.
     - bench ``pfd`` (rows pfd_release_early and pfd_release_late) and bench ``pfdcp``
       (row pump_release). The loop run starts from an early ph4 only so far.
   * - R4
     - Normal drift after lock moves the tracked code beyond plus or minus 3 LSB while the
       phase error stays small, and loss of lock is reported.
     - high
     - The lock reference code follows slow drift. Loss is declared only on a fast code
       change, a code at the end of its range or a guard failure.
     - bench ``logic``, the same drift ramp, and the lock reference following it.
   * - R5
     - A control voltage stuck at code 63 or code 0 with a guard reading 000 is reported
       as lock.
     - high
     - comp still high at code 63, or still low at code 0, is out of range. Lock is
       blocked and the search restarts or cal_fail is set.
     - bench ``logic``, a line that cannot reach half a period (cal_fail, code 63) and
       lost ph4 edges (code 0, no lock), and bench ``model`` (row model_logic_failures, a
       calibration that cannot succeed with each corner's fit).

After the first loop
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 11
     - A loop run started as after a wake runs with the doubled pump, so the compared step
       never shows the normal gain. A response normalised by its step hides a gain 50% high
       under 16%.
     - high
     - The loop bench writes the boost-disable bit and a preload of band and code through
       the register port, and compares at normal gain. The fitted per-cycle gains are
       compared as a second figure, and both settled offsets are printed.
     - bench ``loop`` at every corner (rows model_agreement and model_gain), on a 600 to
       533 MHz rate step from a settled loop, with a test case of a 50% gain error whose
       normalised difference is 15.2%.
   * - 12
     - With a 47 to 60 ps lock offset, "within 20 ps" of half a period is never reached,
       and from a noiseless preset it is reached at once.
     - high
     - Relock is counted against the phase held before standby, from a stated worst start
       of both signs (130 ps of drift, comparator and follower offsets, one LSB), with the
       receiver's recovery and the divider's restart in the model's wake.
     - bench ``model`` at every corner and rate (row relock: 39 typical, 45 slow, 34 fast).
   * - 13
     - A logic bench with no corners cannot use each corner's fit.
     - high
     - Cold start, a calibration that cannot succeed and wake run in the model bench with
       the corner's fit. The corner-free logic bench uses three typed-in parameter sets.
     - bench ``model`` (row model_logic_failures) and bench ``logic`` (row logic_bench).
   * - 14
     - The drawn line moves what the logic was tuned to.
     - medium
     - The pump table and the search threshold are registers whose reset values come from
       the measured gain.
     - register map in the logic note; every bench reruns on the extracted line once it
       is drawn.
   * - 15
     - CPU time piles up in the loop bench.
     - medium
     - Fitting decks under a minute each, the pump cut from 571 to 75 MOS devices, the DAC
       from 277 to 185, the interpolator from 167 to 48, ngspice's truncation tolerance
       restored to 7 under the logic's bridges with a 20 ps step, and the run after the rate
       step sized by the corner's model.
     - each bench's CPU time at every corner is recorded with the landing. The loop run took
       439 to 457 s of CPU a corner in ``.ci/run`` of c62b4b2.
   * - 16
     - The lock point and the complement phases follow the command clock's duty cycle,
       84 ps for a 45/55 clock at typical.
     - high
     - A duty-cycle corrector in the receiver holds the line input at 50% for 47 to 53%
       at its input.
     - bench ``rx`` at every corner (row rx_duty: within 0.18% of 50%), bench ``loop`` at
       47 and 53% (row duty_phase_error) and bench ``spacing`` at 47 and 53% (row
       duty_spacing).
   * - 17
     - At the slow corner at 600 MHz the kit flip-flops' reset loop (0.4 ns clock to Q,
       0.5 ns reset to Q) took 1.55 ns of the 1.667 ns period, so with ph4 more than about
       100 ps late the next reference edge fell in the reset and the loop pumped the wrong
       way. The release rows only checked the first pulse.
     - high
     - Two precharged edge cells and one reset gate in transistors, with a stretched
       overlap.
     - bench ``pfd`` at every corner (row pfd_track: the net width of four cycles at
       600 MHz has the sign of a 350 ps error, late and early).
   * - 18
     - The line's settled delay falls by about 30 ps in band 2 at vmid from 533 to 600 MHz
       at slow, because the slow gates' swing does not settle within a half period, and a
       model fitted at 400 MHz alone missed it on a rate step (29% against 20%).
     - medium
     - The model bench measures the settled delay at 400, 533 and 600 MHz and the line
       model follows the half period before each edge.
     - bench ``loop`` (row model_agreement: 7.1, 6.5 and 8.0% at typical, slow and fast),
       and the rate fit's own tests.

Repairs after the first loop
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - repair
     - change
     - row or run
   * - PFD paths
     - The reference converter moved into the PFD as a twin of the ph4 converter, fed from
       the line's input pair. The twins still differed by about 60 ps because the
       receiver's edges are about four times sharper than a stage's, so a reference stage
       now sits between the receiver and the line.
     - bench ``pfdcp`` (row pump_offset, open), bench ``loop`` (row static_phase_error,
       open)
   * - Pump charge
     - Pump rebuilt with sized devices, the code setting the current into the source diode,
       and a common-phase switch driver. The net upward charge fell from 4 to 5 fC to 0.1 to
       1.4 fC a cycle.
     - bench ``cp`` (rows pump_match, pump_ripple and pump_charge_gain, the last now the
       worst of both signs at vlo, vmid and vhi and open at slow and fast)
   * - Loop CPU time
     - Device counts cut (pump, DAC, interpolator), trtol restored to 7 under the logic's
       bridges and a 20 ps step, with the lock point compared against a 15 ps step and
       against trtol 1 (within 0.32 ps at typical and fast).
     - bench ``loop`` prints its CPU time, solver counts and device count (439 to 457 s a
       corner)
   * - Pump table
     - Turned round from the measured line gain and pump current: codes 5, 2, 1, 1, 1, 0, 0,
       0 for bands 0 to 7.
     - bench ``model`` (rows bandwidth_min and bandwidth_max)
   * - Wake time
     - Bias start-up and DAC tree reworked, and the model bench's wake deck no longer loads
       vmid's string with the loop capacitor.
     - bench ``bias`` and bench ``dac`` (rows bias_settling and dac_settling), bench
       ``model`` (row relock, at most 45 cycles, so 19 cycles of margin)
   * - Interpolator DNL
     - Binary-weighted tails, bank switches sized with their bit, no summing capacitor,
       and the line driven through the real receiver in the bench.
     - bench ``interp`` (row interp_dnl: 0.314, 0.375 and 0.254 LSB)
   * - Set-up
     - ``make test`` installs pytest in a private virtual environment when the interpreter
       lacks it.
     - the README's two commands in a fresh shell
   * - Interpolator code ramp
     - The code ramp is made by PULSE sources from parameters in the deck.
     - bench ``interp``
   * - Duty cycle
     - Duty-cycle corrector in the receiver (finding 16).
     - bench ``rx`` (row rx_duty)

Review of the second integration
--------------------------------

The whole sign-off run of the second integration and a reading of its netlists, benches,
logic and model gave findings 19 to 34. Each is kept with its failing case, severity, fix and
the row or run that covers it. Figures are those of the whole run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 19
     - Complement phases 4.9 to 64.5 ps from k·T/8 over ten fixed-seed samples: each stage
       adds 6 to 10 ps σ of high-time error from its 0.8 µm² pairs, the receiver's corrector
       sensed its own output through a 2 µm² pair, and the line summed the errors.
     - high
     - The receiver's corrector senses the line input through a 50 µm² pair. A duty servo
       beside each line stage (a 4 µm² slicer on the stage output, averaged and amplified,
       and an offset pair behind cascodes into the stage's loads) met the row in all ten
       samples (4.12 to 7.76 ps in its third pass), but with it in the line the model
       missed bandwidth_min and relock at slow and the loop missed model_agreement at fast,
       so it is not in the line yet (``signoff/pending``, servo). A first servo with a
       16 µm² slicer had cut range_high to 691 MHz at typical.
     - bench ``spacing`` (row phase_spacing, ten samples, pending, with each stage's
       high-time error printed), bench ``rx``.
   * - 20
     - With preset low the DAC follower ran a 4.6 ns limit cycle and moved the
       comparator's tap by 25 to 34 mV.
     - high
     - Output stage cut at the cascode drains with preset low, follower output parked on
       the tap while idle, biases kept on with en.
     - bench ``dac`` (row dac_tap_ripple, at most 0.5 LSB, every corner).
   * - 21
     - The loop bench's output loads were wired output first on the IP's supply.
     - high
     - Loads output first on the bench's supply; power split by block from the devices'
       currents on vdd.
     - bench ``loop`` (analog power and ``power_BLOCK_mw`` figures).
   * - 22
     - Wire loads at 0.034 fF/µm, five times low, and a straight row putting the PFD's
       inputs about 120 µm apart.
     - high
     - Estimates at 0.18 fF/µm on the U-folded floor plan of ``doc/blocks.rst``: 125 µm
       on line_p/line_n and on every phase.
     - bench ``loop`` at every corner; a typical run with 10 fF more on ph4 moved the
       phase error by 1.6 ps (notes in ``doc/failures.rst``).
   * - 23
     - PMOS tails and input pairs out of headroom near vhi at slow and -40 °C.
     - medium
     - Comparator pair and tail resized, pump amplifier pairs with their wells at their
       sources and tails on their own diode. The follower's pair still leaves its tail in
       triode at vhi (0.54 V of pair and 0.08 V of tail in 0.62 V); its settling there is
       held by a compensation capacitor switched in with preset, and an input stage that
       fits the budget stands in ``signoff/pending`` (follower_headroom).
     - rows comp_decision_at_vhi, pump_match_at_vhi and dac_settle_at_vhi (slow, -40 °C,
       1.14 V).
   * - 24
     - The replica set a swing 8.7% (typical) to 9.1% (slow, -40 °C) smaller than the
       stages'.
     - medium
     - Replica built as one unit of the stage pair at its current density with a load of
       eight stage-load segments.
     - bench ``bias`` (row bias_swing_match, at most 3%, at -40 and 125 °C at 1.14 V).
   * - 25
     - A trim write moved pi_code by up to 127 codes in one clk_ctrl cycle.
     - high
     - TRIM is a target and pi_code steps one code a cycle toward it.
     - bench ``logic`` (checks registers_trim_steps, trim_toggle_steps), bench ``interp``
       (row interp_min_pulse).
   * - 26
     - A search that never locks restarted forever without cal_fail.
     - medium
     - cal_fail after four restarts without a lock between them.
     - bench ``logic`` (checks ph4_lost_cal_fail, comp_stuck_cal_fail).
   * - 27
     - Logic checks that could not fail: the wake check read the band only, the pump-table
       write equalled its reset value, and lock could follow a partial first window.
     - medium
     - Checks on the restored DAC code, a table write of the complement of its reset
       value, relock bounded without boost, lock after four whole windows.
     - bench ``logic`` (checks wake_codes_restored, registers_icp_write,
       wake_relock_no_boost, whole_windows), each shown to fail on the old logic or a
       mutant.
   * - 28
     - pump_offset took its errors in one order, pump_charge_gain ran one sign at vmid,
       interp never checked that the line reached T/2, rx_duty was timed one stage before
       the line input.
     - medium
     - Each phase error from its own reset; both signs at vlo, vmid and vhi; no interp
       figure unless the line is within 0.5 ps of T/2 inside [vlo, vhi] in the search's
       band; rx_duty at the line input with the top's loads at 400, 533 and 600 MHz.
     - benches ``pfdcp``, ``cp``, ``interp`` and ``rx``.
   * - 29
     - The loop bench failed in a folder whose path has capitals.
     - medium
     - The logic's image named relative to the run folder.
     - ``.ci/run`` on a clean clone under a path with capitals.
   * - 30
     - Two duty loops on the line input would fight.
     - high
     - One loop: the receiver's corrector senses line_p/line_n; the reference stage has
       no servo.
     - bench ``rx`` at 400, 533 and 600 MHz with 47, 50 and 53% input (row rx_duty).
   * - 31
     - ±40 ps of servo range does not fit 15 µA.
     - medium
     - 50 µA a stage; the servo of the second pass gave 43.9 ps at fast on the 1.6 kOhm
       loads and 40.1 ps on the faster stage's 1.33 kOhm loads. The third pass gives
       44.2 ps at fast with a wider offset pair and tail, at 56 µA.
     - open with the servo (``signoff/pending``, servo).
   * - 32
     - A held analog servo state leaks to a rail in standby.
     - high
     - The servo holds nothing and starts from zero at each wake. Its third pass (a
       faster bias filter and a smaller average) settles its stage's high time in 20.2,
       22.1 and 55.9 ns at typical, slow and fast, with the eight phases within 15 ps 64
       cycles after en, but the model's wake deck reads ph4's delay settled only 86 ns
       after en at slow, which takes relock to 90 cycles.
     - open with the servo (``signoff/pending``, servo); the model bench's wake deck
       carries the reference stage and dll_line.
   * - 33
     - Powering the follower only during preset would break dac_settling.
     - medium
     - Biases on with en; only the output stage is switched with preset.
     - bench ``dac`` (row dac_settling).
   * - 34
     - A W/L of 4 on the tails does not give headroom at vhi: the PMOS input pairs'
       gate-source voltage is the limit.
     - medium
     - Gate-source plus saturation voltage budgeted beside each input stage against
       vdd - vhi = 0.62 V at slow and -40 °C.
     - as finding 23.

Review of the third integration
-------------------------------

Three reviewers read the project at 21df15a (netlists, benches, logic, model and the figures
of the whole sign-off run) with short simulations of copied cells and mutated copies of the
RTL, which gave findings 35 to 48. One more reviewer read the plan's changes and gave 49 to
56. "Not built yet" means that the work which covers a finding has not landed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 32

   * - #
     - failing case
     - severity
     - fix
     - test or run
   * - 35
     - With the duty servos in the line the model missed bandwidth_min (3.81 MHz) and
       relock (90 cycles) at slow, from 86 ns of servo settling after a wake. A stage's
       duty error comes from the fast gate's pair XM1 (6.5 ps sigma of about 8 ps), not
       from the 12 µm² XM4 that was sized for offset (under 1 ps).
     - high
     - Duty codes: a steering DAC beside each stage, one shared slicer detector, codes
       found by the logic after lock and held over standby. The stage's size comments and
       the block note name XM1 as the source.
     - the duty-code DAC's rows (see 54). The detector, the logic's calibration and
       phase_spacing with the codes it reaches are not built yet.
   * - 36
     - A correction shifts the output level by about 1 mV per ps while a ps of duty moves
       the average by 0.43 mV, so nulling an average removes about 40% of the error. 1% on
       one reference-stage load left the line input 2.06 ps off with its average nulled.
     - medium
     - A slicer ahead of every duty sense, and ten mismatch samples in the rx bench.
     - not built yet
   * - 37
     - The PFD's twin converters (1/0.13 µm pairs, about 15 mV sigma) put about 10.5 ps
       sigma between the two paths on ph4's edge, against 8 ps at 3 sigma in the budget,
       and static_phase_error runs without mismatch.
     - high
     - The spread is a datasheet figure from ten samples with the corner's real edges and
       loads. The pairs grow only within their share of the wake margin.
     - ``make mismatch``, outside CI, and the mismatch note it writes.
   * - 38
     - The interpolator's 4/0.13 µm pairs (about 7.6 mV sigma) give about 3.7 ps sigma a
       phase slot (0.25 LSB) against 0.12 LSB in the DNL budget, and bench ``interp`` runs
       no mismatch.
     - medium
     - DNL over ten samples as a datasheet figure. The pairs grow only within their share of
       the wake margin.
     - as finding 37
   * - 39
     - At fast and 533 MHz in band 2 the transistor loop's per-cycle gain from cycle 5 is
       0.146 (13.4 MHz), the model's 0.1225 (11.1 MHz), and bandwidth_max passes on the
       model.
     - high
     - One fit for both responses after the receiver's transient, model_gain within 8%, a
       pump code by band and region of the locked code, 4.4 to 10.8 MHz on the model.
     - not built yet
   * - 40
     - model_gain is fitted from the first cycle after the rate step, where the line input's
       high time moves by up to 21 ps at fast (1.4, 13.3 and 3.9% against 14, 7 and 16%
       after cycle 5). The bench preloads band 2 where the logic picks 1, 0 and 2.
     - high
     - Fit after the receiver has settled, and preload the logic's own band at each corner.
     - not built yet
   * - 41
     - The model's wake deck has no pump, so the pump runs at full gain from bias_ready
       although its bias gates slew for 40 to 70 ns. Relock at slow is 58 of 64 cycles.
     - medium
     - The pump in the wake deck, with its charge per cycle after release fitted.
     - not built yet
   * - 42
     - At slow the error rises from -11.5 to -7.4 ps across the 32-cycle window with
       locked = 1, and -10.0 ps is reported.
     - medium
     - The run lasts until the window's halves agree within 1 ps, and locked requires it.
     - not built yet
   * - 43
     - The pump's main sink, three times its replica, errs by three times the replica
       node's charging current through its 0.35 pF Miller capacitor, so the charge gain is
       1.08 to 1.17 in both directions (0.94 to 1.01 with a 1:1 replica, hand deck).
     - medium
     - 1:1 replica, the gain as a slope for each sign, the offset read after the pump has
       settled.
     - not built yet (pump_charge_gain and pump_offset stay pending)
   * - 44
     - Restarting on one bad guard sample, and keeping the restart count at lock, both pass
       the logic bench. Without the clear a part that relocks five times ends in cal_fail.
     - medium
     - A case for each rule.
     - bench ``logic``, its cases for both rules.
   * - 45
     - The logic's power figure counts 68 free-running clock pins, 2 clock gates and
       leakage (279 µW), and leaves out the clock tree, data toggling and combinational
       cells.
     - medium
     - The logic on transistors in the loop bench, and the guard sampled one window in 64.
     - not built yet (power stays pending)
   * - 46
     - comp_decision_at_vhi passes with a tail partly in triode, and the follower's tail is
       in triode at vhi at slow, -40 °C and 1.14 V.
     - medium
     - Each input stage's saturation margin printed at that crossing.
     - not built yet
   * - 47
     - The dac bench's tap carried 20 fF and no comparator, and benches ``rx``, ``spacing``
       and ``interp`` put 3.4 fF of wire on line_p and line_n where dll_top puts 22.5 fF.
     - low
     - The comparator on the tap, enabled with the DAC and clocked by a 133 MHz clock
       through 1 kOhm on clk_ctrl's wire. The top's 22.5 fF on line_p and line_n, and its
       3.4 fF on ref_line, in the three benches.
     - bench ``dac`` (dac_settling, dac_tap_ripple and dac_settle_at_vhi, met again with
       the comparator cut off from the tap during preset, see the failure notes, sections
       "DAC bench with the comparator on its tap" and "Comparator cut off from the tap
       during preset"), benches ``rx``, ``spacing`` and ``interp``.
   * - 48
     - .ci/run installs python3-pytest for /usr/bin/python3, but the Makefile's interpreter
       lacked pytest and built a virtual environment with pip.
     - low
     - The tests run with /usr/bin/python3 and Debian's python3-pytest, with no virtual
       environment and no pip. ``make unit`` stops with an error if pytest is missing.
     - ``make unit`` (173 tests passed on this machine) and the log of ``.ci/run``.
   * - 49
     - An RC average fast enough for 80 ns decisions leaves 15 to 27 LSB of clock ripple,
       and one slow enough takes 50 to 90 µs of calibration. A 3.2 µs search on
       transistors takes hours a sample.
     - high
     - A detector that integrates over whole reference periods (ripple at most 0.5 LSB at
       400 MHz). The spacing bench measures each sample's errors, slopes and decision
       points, runs the RTL's search on them and sets the codes it reaches.
     - not built yet
   * - 50
     - Sized converter and interpolator pairs, DAC cascodes and switches add about 5 µm² of
       gate a phase. The servo's 4 µm² slicer alone moved band 0 at vlo at slow from 663 to
       757 ps against the late wake's 698 ps.
     - high
     - Final loads on every stage output first, the 35 ps left at band 0, vlo and slow
       shared out, range and wake checked again, pump values refitted.
     - bench ``model``, row line_wake_margin (every corner), and bench ``line``'s range rows.
   * - 51
     - The loop run ends about 131 reference cycles after release, before a lock
       declaration (256), so the guard draws its 0.35 mW through the measured window and
       the power row would read 8.06 mW.
     - high
     - A register bit puts the guard into its locked duty cycle for the measured window, and
       the row says so.
     - not built yet
   * - 52
     - A pump code chosen by the tracked code's region changes inside the compared response,
       and in lock a ±1 LSB dither across a boundary toggles the pump every 16 cycles.
     - medium
     - Region from the lock reference with at least 2 LSB of hysteresis. The pump code
       changes only at a preset, a lock declaration or a window's end.
     - not built yet
   * - 53
     - A register write of a duty code from -15 to +15 moves the stage, every later phase
       and dqs_clk by 37.5 ps in one cycle, and vctl by about 4 DAC LSBs, beyond the lock's
       ±3.
     - medium
     - A written code is a target that steps one LSB a clk_ctrl cycle. A search that ends
       at a rail in both polarities sets a flag.
     - bench ``logic``, its duty-code cases.
   * - 54
     - A 5-bit signed code cannot give both the LSB and the range: +40 ps in 15 steps needs
       2.67 ps at fast, and the step is about 1.5 times longer at slow (4 ps against 3).
     - medium
     - LSB at most 3 ps and ±40 ps at every corner, 6 bits where 5 cannot give both.
     - the duty-code DAC's rows at every corner: duty_dac_lsb, duty_dac_range_low,
       duty_dac_range_high, duty_dac_monotonic and duty_dac_delay_shift.
   * - 55
     - The loop bench presets at 600 MHz and steps to 533 MHz, where the locked code moves
       8 to 11 LSB, so model_gain and the transistor bandwidth can use another region's
       pump code than the model's 533 MHz figure.
     - medium
     - The bench presets the band and region of the 533 MHz locked code, holds the region
       by a register bit and prints the pump code.
     - not built yet
   * - 56
     - Ten samples of pfdcp and of the interpolator add about 42 minutes of CPU against the
       39 left in CI, and pfdcp's 40 ps edges read a converter's offset about six times
       smaller in time than ph4's 1.4 to 2.1 V/ns edges do.
     - medium
     - A make target outside CI runs them with the corner's real edges and loads, and the
       datasheet quotes the figures with their run.
     - as finding 37
