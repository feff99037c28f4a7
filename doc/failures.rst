Design failures
===============

Each note gives the symptom, the cause, the fix and the run that showed it. Runs are
``signoff sim signoff/dll.toml BENCH --corner CORNER`` on schematics unless said
otherwise. Figures are schematic figures.

Bias (dll_bias)
---------------

* **Swing off by 30 mV.** Bench ``bias``, typical. The replica node sat 30 mV from its
  reference because the amplifier's output device had only 0.11 V across it and little
  gain. The amplifier was made to drive a PMOS gate at the level of its mirror, which left
  0.4 mV. It was replaced in the second pass (below).
* **Unit current 20.8 uA instead of 25 uA.** Bench ``bias``, typical. A hand estimate of
  rppd missed the head resistance (the model gives 257 ohm/sq plus about 70 ohm a head).
  The replica load was lengthened to 31.2 um (16 kohm a unit).
* **Sum of the steered currents 11% high.** Bench ``bias``, typical. The stage tails sit
  near 0.65 V of drain voltage while the ifast and islow diodes sit at 0.33 to 0.47 V, and
  0.5 um devices follow their drain voltage strongly at low current. The steering pair's
  tail was trimmed from 20 to 18 fingers and the bench loads were made CML-like stacks so
  that their drain voltage is realistic.
* **Window ends at x = 0.17 and 0.86.** Bench ``bias``, typical. Quarter-scale replicas of
  the pair meant to make vlo and vhi ran in weak inversion and missed. They were replaced
  by taps of the reference string, which track the supply but not the pair (x at vlo runs
  from 0.05 to 0.18 over the corners, still open).
* **Replica loop ringing at fast.** Bench ``bias``, fast. The loop oscillated by about
  40 mV on vtail. A 340 fF compensation capacitor stopped it, but the amplifier output then
  slewed from vdd through it, so the bias took 64 to 68 ns to settle and had not settled
  after 80 ns at slow. In the second pass the amplifier drives vtail directly, so the
  distributed tail gates are the dominant pole, the PMOS reference runs at 50 uA with half
  the fingers, and a 5 ns start-up pulse holds vtail and vbp near their working levels.
  Settling became 39 ns typical, 45 ns slow and 30 ns fast. The budget of 20 ns is not met
  yet: when the pulse ends, vtail dips by 30 to 45 mV and recovers in about 15 ns.
* **Standby leakage of tens of uA.** Bench ``bias``, typical, second pass. With en low,
  vtail sat at 0.15 V because current ran from the amplifier's pull-up through both inputs
  into the vtail pull-down. The string's standby switch was moved to the top so that every
  tap is at 0 V when off.
* **Start-up pulse too strong.** Bench ``bias``, typical, second pass. vtail reached
  0.63 V and the unit 60 uA during the pulse because its feed resistor was 730 ohm instead
  of 3.6 kohm. Corrected.
* **Sum error 14.5% at slow, -40 C, 1.14 V.** Bench ``bias`` at slow with
  ``--at temp=-40,vdd=1.14``. The pair keeps 0.09 V of saturation margin, so this is not
  the headroom fault of the review. The error is about -10% across the whole window,
  because the pair's tail relies on the stage tails' higher drain voltage to make up two
  units, which holds at typical but not cold. In the third pass a quarter-scale copy of the
  pair held at x = 0.5 feeds a one-unit replica stack, and an amplifier sets the pair's
  tail so that the copy's sum equals one vtail unit. The error became 2.7% there and 2.5
  to 3.1% at the other corners and crossings.
* **Sum loop ringing at about 50 MHz.** Bench ``bias``, typical, third pass. Closed
  directly through one ifast and one islow unit, the loop had the heavily loaded ifast
  and islow nets inside it. The quarter-scale copy keeps the loop off those nets.
* **Sum loop left 5.5% against vref.** Bench ``bias``, typical, third pass. The vtail
  amplifier holds the replica 15 mV below vref, so the sum loop compares with the replica
  node instead.
* **Settling still 38 to 46 ns.** Bench ``bias``, all corners, third pass. The steering
  pair's source node rises by about 0.9 V late in the start-up pulse and couples into vmid
  (+0.19 V) and through the string into vref (+60 mV), which cuts vtail to about 14 uA
  until about 30 ns. A pulse boosting the pair's current did not help and was removed.
  Followers on vmid and vref are the next step (15 to 25 uA). The 20 ns budget of the
  architecture is not met, and the bias power at fast is 0.43 mW against 0.4 mW.

Receiver and divider (dll_rx, dll_div4)
---------------------------------------

* **Input pair out of headroom at a 0.6 V common mode.** Device check for ``rx``, all
  corners. An NMOS pair at 50 uA needs 0.53 V of VGS and leaves its tail at 0.07 V, and a
  PMOS pair with its well at the source puts its source at 1.11 V. The clock is AC coupled
  (486 fF into 39 kohm, 19 ns) onto an NMOS pair biased at 3/4 vdd. The coupling sets a
  wake time of several time constants that the relock budget must carry.
* **Receiver swing 357 to 414 mV.** Bench ``rx``, slow and fast. The 2 kohm loads of
  w = 1 um do not scale with the replica's 16 kohm unit of w = 0.5 um, whose heads weigh
  differently, so the swing follows the corner by a few percent. Open: align the load
  geometry of the stages and receiver with the replica.

Line (dll_stage, dll_line)
--------------------------

* **d1 + d3 of 111 ps.** Bench ``stage``, typical. The output node was too heavily loaded
  for a 200 uA interpolator. The interpolator tails went to 10 + 10 units on 1.6 kohm, and
  d1 + d3 became 91 ps (105 ps slow).
* **Slow pair did not steer fully.** Bench ``stage``, typical. An 8/1.5 um pair did not
  switch on a 0.4 V swing. It became 12/1 um, the same area (sigma Vos 1.6 mV).
* **Band 7 never crossed at x = 1.** Bench ``stage``, typical. A slow gate at 100 uA on
  4 kohm left too little band ratio against the slow pair's fixed gate capacitance. It
  went back to 200 uA on 2 kohm.
* **Band 7 at x = 0.9 missed its edge.** Bench ``line``, typical. The slow node swung only
  about 63%. The LSB capacitor went from 5.2 to 4.5 um square.
* **Line power 3.2 mW against a 2.9 mW share.** Bench ``stage``, typical (0.79 mW a stage).
  The interpolator current that brought d1 + d3 under 90 ps costs it.
* **Bands nest instead of stepping.** Bench ``line``, every corner. Every band starts near
  the same delay at x = 0.1 (band order even flips by up to 7% there, through the slow
  pair's Cgd), so the overlap figure is about 100%. The range rows hold, and band 0 alone
  reaches T/2 at 533 MHz at x = 0.7.
* **Only the slow pair meets sigma Vos 1.6 mV.** The fast-gate, slow-gate and fast
  interpolator pairs are 4/0.2 um (sigma Vos about 6 mV, about 0.8 ps each at their fast
  edges), because 1.6 mV pairs would add about 50 fF to every phase and nearly double
  d1 + d3. The spacing bench with mismatch must settle this.

Converters, phase detector and guard (dll_c2c, dll_pfd, dll_guard)
------------------------------------------------------------------

* **Slow converter.** Bench ``c2c``, typical. A symmetric push-pull converter took 207 to
  310 ps, and a larger mirror was slower. A mirror-load converter with two kit inverters
  gives 161/171 ps (rise/fall) at 66 uW.
* **Reset 578 ps at slow.** Bench ``pfd``, slow. dn to RESET_B took 167 ps and RESET_B to
  Q 422 ps. Flip-flops of double drive and a double-drive a21oi gave 519 ps.
* **PFD sense inverted at integration.** First loop runs at typical. The PFD was built
  with up set by ref_n (the usual sense), while the pump raises vctl on up and a higher
  vctl lengthens the line, so the loop pushed away from lock. The flip-flop clocks were
  exchanged so that an early ph4 sets up, and the bench ``pfd`` checks the sense.
* **Offset from the ref_n wire.** Bench ``pfd``. Each femtofarad on ref_n moves the
  zero-charge point by about 4 ps, so the wire from the receiver to the PFD must be
  matched by the same load on the PFD's internal ph4 node.

DAC and comparator (dll_dac, dll_comp)
--------------------------------------

* **Wide single fingers carried a fifth of their current.** Hand deck, typical. Fingers of
  24 to 40 um ran the follower tail at 19 uA instead of 100 uA. Wide devices are split
  into fingers of 10 um or less.
* **Follower offset of 11 to 16 mV.** Bench ``dac``, typical. Gain was only about 35 and
  the mirrors ran at unequal drain voltages. Wide-swing cascodes on all four mirrors gave
  1.5 mV or less.
* **Follower settles in 17 ns (26 ns slow, 13 ns fast) against 10 ns.** Bench ``dac``.
  When the tail turns on, the input pair kicks the selected tap from 0.55 to 0.77 V. The
  tap sits behind about 10 kohm and recovers with about 3 ns, and the follower chases the
  kick. Raising the bias to 50 uA and taking the cascode gate from the reference string
  brought it from 28 to 17 ns. Open: keep the reference and cascode biases on while en is
  high, or cancel the kick.
* **Follower fixes that did not reach 10 ns.** Bench ``dac`` and hand decks, second pass.
  The selected tap sits behind 20 kohm (code 32) to 28 kohm (code 63), not 10 kohm, because
  the tree's transmission gates are weak near 0.55 V, and it stays kicked by 40 to 70 mV
  for the whole slew. The cascoded output mirrors fall into triode at slew current, so the
  slew is about 0.1 V/ns. A smaller input pair gave 13.9 ns typical and 18.5 ns slow but
  about twice the offset sigma. Keeping a 20 uA bias on while en is high gave 13.9 and
  19.5 ns. None was kept. The wake case with the bias (finding 7) takes 40.5 ns typical,
  57.3 ns slow and 29.6 ns fast against 30 ns.
* **Comparator decided wrongly at -5 mV, 0.25 V common mode.** Bench ``comp``, typical.
  The latch kick reached the soft tap through the preamplifier. Smaller latch inputs, a
  preamplifier gain of about 6 and cascodes fixed it, and brought kickback onto vctl from
  0.47 mV to 0.06 mV.

Pump (dll_cp)
-------------

* **vctl fell 5 mV a cycle.** Bench ``cp``, typical. The dummy node sat 20 mV low because a
  one-stage follower could not absorb the idle UP and DN difference. A two-stage follower
  with a 20 uA output stage holds it.
* **Mismatch 4.2% at vhi.** Bench ``cp``, typical. Shared switches dropped 130 mV that the
  replica did not see. Every current group now has its own switches built from the
  replica's switch finger (0.6%, then 0.14% with the loop below).
* **vctl stepped by up to 9 mV a cycle.** Bench ``cp``, typical. One switch gate lagged the
  other by an inverter, so both switches were partly off together. A matched complement path
  and make-before-break drive (about 100 ps of overlap) fixed it.
* **Mismatch 2.2% at vlo.** Bench ``cp``, typical. The PMOS-input loop amplifier could not
  lift the source gate to 0.68 V. The loop drives the sink gates instead.
* **Zero-charge error of 9 ps at typical and 18 ps at fast.** Bench ``cp``, with UP and DN
  pulsed together for 0.5 ns. The switches' charge cancellation moves with vctl. The share
  in the static phase error budget is 3 ps. Open.
* **Pump power 176 uW at code 0 against a 150 uW share.** Bench ``cp``, typical. The
  steering keeps the sources on all the time. Open.
* **Pump table and line gain disagree.** Bench ``line`` and bench ``cp``, typical. The
  line's gain runs from 1.8 ns/V (band 0) to 4.2 ns/V (band 7) over the window, so a
  per-cycle gain of 0.094 needs 103 uA in band 0 falling to 45 uA in band 7. The pump gives
  68.5 to 228 uA (6 + 2 code units of 11.4 uA), so bands 3 to 7 run above the gain target
  even at code 0 (0.144 in band 7). The loop run uses band 2 at code 0 (0.093). The table
  must be turned round or scaled before the bandwidth rows are judged.
* **Mixed loop sense in the first loop run.** Loop at typical, first 60 ns. With the pump
  enabled by cp_en, its dummy-branch amplifier started at 0 V, and at the first pulse the
  switches shared vctl's charge with the dummy node, pulling vctl from 0.355 to 0.21 V in
  one cycle. The pump now runs with bias_en, so its dummy node sits at vctl before the PFD
  is released.

* **The pump moves 10 to 30% of its charge in the loop.** Loop at typical, then bench
  ``cp`` with vctl floating and bench ``pfdcp`` at slow. The PFD gives up 520 ps and dn
  377 ps wide (143 ps net), which should move vctl by 4.9 mV, but vctl moves 0.15 to
  0.2 mV a cycle and the loop's per-cycle gain is about 0.006 instead of 0.094. During the
  one-sided part of the pulse the idle sink still pulls its current from the dummy node,
  whose follower has a 20 uA class-A output and a 4 to 7 ns time constant, so dum falls by
  about 10 mV. The make-before-break overlap is about 240 ps (not 100 ps), and through it
  vctl equalises with the lagging dum at every trailing edge. The switches of disabled
  groups toggle too and carry most of that path. With an ideal follower the pump delivers
  0.87 of its charge. Within the cycle vctl swings by about 10 mV, which moves the line
  delay by some 27 ps. The earlier cp bench missed all of this because it forced vctl from
  a source and pulsed up and dn equally. It now has a floating-vctl case (charge_gain,
  ripple_mv).
* **Pump fix, first pass.** Short deck with vctl floating, typical, code 0, up 520 ps and
  dn 377 ps. Charge gain went from 0.18 (and -0.24 with dn wider) to 1.12 (-0.89) in three
  steps: only the enabled groups' switches toggle (0.58), the dummy follower's output stage
  carries 280 uA with a 2 pF dummy capacitor (0.93), and the switch delay chain was cut from
  four stages to two, which brought the trailing overlap from about 240 ps to 70 to 93 ps
  (1.12). A first, larger follower output device put about 4 pF on the amplifier's inner
  node and made the gain worse (0.52). Still open: a net upward charge of about 0.46 mV a
  cycle at code 0 (0.9 mV at code 3) that grows with the pump current, dum lagging vctl by
  5 to 15 mV during a ramp, follower drive for codes 4 to 7 and boost, and about 265 uA more
  supply current.
* **Zero-charge point 47 to 60 ps from zero error.** Bench ``pfdcp`` after the pump's first
  fix, all corners. The release sweep moves vctl the right way in all 24 cases at every
  corner, but the PFD and pump move no net charge only at 47 to 60 ps of phase error, far
  beyond the 5.5 ps share. The pump's net upward charge grows with its current, and the
  bench runs at code 7. The bench now takes about 25 minutes a corner with the larger pump.
  Open.
* **vctl carries 2.45 to 2.48 pF, not 2 pF.** Bench ``cp`` (AC at each window point). The
  amplifier inputs and switches add about 0.33 pF to the 2 pF capacitor, and the bias and
  bench loads the rest, so the per-cycle gain is about 14% under plan whatever the pump
  does.

Interpolator (dll_pi)
---------------------

* **Steps bow inside each octant when the real line drives it.** Bench ``interp``, DNL
  0.76 LSB typical, 2.57 LSB and non-monotonic slow, 0.53 LSB fast. With ideal 40 ps bench
  phases the same interpolator gives 0.11 LSB. At full weight (400 uA) a 4 um pair does not
  switch fully on the line's slow edges and its phase lands late, while a low-weight pair
  switches hard, so the effective phase moves with weight. A copy with 12 um pairs cut the
  in-octant steps at typical from 10.9 to 20.8 ps down to 14.7 to 19.6 ps.
* **Second pass: core current cut to 50 uA.** Bench ``interp`` (run from copies of the
  generated decks). With the 16 steps at about 2.9 uA each the pairs switch harder on the
  line's edges, and DNL became 0.56 LSB typical, 0.73 slow and 0.47 fast, monotonic at every
  corner. Wider pairs broke the bench's vctl search at slow, and a CML buffer per phase
  gave about 0.54 whatever its current, because its own edge is as slow as the line's.
  The worst steps now sit just after the ph4 to ph1_n octant boundary (codes 49 to 51 and
  113 to 115 at slow), which points at the line's phase spacing there. Open.
* **Code changes take about 3 ns to settle.** Bench ``interp``, typical. A bank with zero
  weight and the newly selected pair's tail float, and a single 25 uA step recharges them.
  The bench allows two periods per code. A trim-code change in use needs the same time.
  Keepers of 50 to 80 nA on each bank now hold the idle bank. A first keeper of 10 um
  length drew 8 to 10% of a step and enlarged the boundary steps, so it was lengthened to
  40 um.

Closed loop
-----------

* **Loop run over its CPU budget.** A first 10 ns of the transistor loop at typical with a
  2 ps print step took 250 s of CPU (1023 time points for 2 ns, about 12 ms a Newton
  iteration for about 1,000 PSP devices). With a 10 ps step the run takes about 8 s of CPU
  a nanosecond on the loaded machine, so 120 cycles (225 ns) took about 30 minutes against
  the 20-minute budget. The run was cut to 96 cycles (180 ns), which is enough once the
  loop has its design gain (0.094 a cycle settles 150 ps to under 2 ps in 45 cycles, then
  32 cycles of window). If it stays over 20 minutes a corner, the two-run form of the
  specification (settling on the model, ten cycles on transistors started in lock) takes
  its place once the model exists.
* **Start transient from the receiver's coupling.** Loop at typical, first 60 ns. The bench
  clock started at one rail of its pulse, so the operating point charged the receiver's
  coupling capacitors with 0.4 V of differential offset, which decayed with 19 ns and moved
  the receiver's duty cycle, and with it ref_n, by about 100 ps. The bench clock now starts
  at its mean, as a running clock would leave it.
* **ref_n wire against the PFD's own ph4 node.** Loop at typical. With a 14 fF wire estimate
  on ref_n the PFD's lock point sat about 35 ps from the line's half period (the PFD bench
  gives about 4 ps a femtofarad). The receiver's converters are placed beside the PFD and
  the wire estimate is 2 fF. A reference converter inside the PFD, fed from the receiver's
  CML output, would match the two paths by construction and is the better fix.
* **Loop did not settle with the first pump.** Loop at typical, 120 cycles, band 2, pump
  code 0, DAC code 28. The phase error fell from 163 ps to 49 ps, with vctl rising about
  0.3 mV a cycle, because of the pump's charge loss above. With the pump's first fix the
  loop settles in about 27 cycles and locks at every corner (``signoff run``, 96 cycles).
* **Lock point away from half a period.** Loop, ``signoff run``: ph4 settles 51 ps early at
  typical, 111 ps at slow and 27 ps at fast, against 30 ps. Suspects are the two converter
  paths into the PFD (the receiver's ref_n converter is driven by the receiver's CML gate,
  the PFD's by the last stage, with different edges and loads, more so at slow), the
  receiver's duty cycle (49.4% at typical) and the pump's net upward charge (0.46 mV a cycle
  at code 0, about 16 ps). Open.
* **Loop CPU time 24 to 27 minutes a corner.** ``signoff run``: 1619 s typical, 1450 s slow,
  1559 s fast for 96 cycles, after the pump's fix added about 300 devices.
