Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who
worked concrete cases through it by hand. A second reading of the plan added five cases
(R1 to R5 below). Each finding is kept here with its failing case, the fix and the test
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
     - open: the logic bench on the noiseless model with static offsets of -30, 0 and
       +30 ps.
   * - 4
     - Band 0 at 600 MHz, slow corner, gives 3.8 MHz of bandwidth (2.5 MHz with the
       pair's 1/gm).
     - high
     - Per-band pump current table, model from the measured dx/dvctl.
     - open: model bandwidth at every corner and rate.
   * - 5
     - At fast, -40 C, 400 MHz, band 7 needs x at the cal_fail threshold.
     - high
     - Bands widened to about 100 to 420 ps, band step at x = 0.8.
     - bench ``line`` prints the x at which band 7 reaches 400 MHz (row line_band7_margin,
       0.66 at fast).
   * - 6
     - Small slow-gate pairs put the summed offset of the line on the complement phases.
     - high
     - Stage input pairs sized for sigma Vos at most 1.6 mV.
     - open: the spacing bench with ten fixed-seed samples.
   * - 7
     - Relock needs 68 cycles even with an ideal preset.
     - high
     - Wake-only unity-gain follower, PFD released by its flip-flop, doubled pump.
     - bench ``dac`` (row dac_settling, and the wake with the bias at slow, 57 ns against
       30 ns, open); open: model relock.
   * - 8
     - Kit flip-flops make the PFD reset about 0.5 ns, so 3% pump mismatch gives 15 ps.
     - high
     - Reset budgeted at 0.55 ns, amplifier-equalised pump matched within 1%.
     - bench ``pfd`` (row pfd_reset_width, 519 ps at slow), bench ``pfdcp`` (zero-charge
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
     - open: the logic, and a model case drifting over both ranges while locked.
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
     - open: the logic bench with a drift ramp.
   * - R5
     - A control voltage stuck at code 63 or code 0 with a guard reading 000 is reported
       as lock.
     - high
     - comp still high at code 63, or still low at code 0, is out of range. Lock is
       blocked and the search restarts or cal_fail is set.
     - open: the logic bench with the line too slow and with ph4 lost.
