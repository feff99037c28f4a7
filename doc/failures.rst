Design failures
===============

Each note gives the symptom, the cause, the fix and the run that showed it. Runs are
``signoff sim signoff/dll.toml BENCH --corner CORNER`` on schematics unless said
otherwise. Figures are schematic figures. The notes are kept in the order they were met,
so a later section supersedes the figures of an earlier one (the sections after "Closed
loop" come from the repairs after the first loop).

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

Pump redesign (dll_cp)
----------------------

The pump was rebuilt with sized devices and now has 75 MOS devices instead of 571. The code
sets the current into the source diode (a two-unit base and groups of half, one and two units,
each with a source switch of its own width), and boost turns off half of the diode, so the
output devices never switch. One source, one sink, a replica pair at a third of the output,
eight switch devices and two identical gate drivers remain. All figures here are schematic
figures.

* **Switch gates crossing at mid-supply broke the current path.** Hand deck, typical, code 7,
  equal UP and DN pulses. With one true and one complement phase from an inverter and a pass
  gate 40 ps apart, the NMOS halves of the transmission gates broke before they made. The
  source node rose 200 mV and the sink node fell 200 mV at each edge, and vctl stepped
  4.4 mV a cycle. Skewed drivers for each of the four gates (make before break for both
  halves) cut this to 1.9 mV, but left a net upward charge of 4 to 5 fC a cycle at every code.
* **The net upward charge came from gate kicks into the switch nodes.** Hand deck with vctl
  held, 460 ps pulses, typical. The charge hardly changed with the code (4.0 fC at code 0,
  4.4 fC at code 7) and halved with half-width switches. UP alone delivered 1.7 fC more than
  its current times its width and DN alone 2.9 fC less, because the fast gate edges kicked
  the switch nodes while only some of the switches were on. Dummy devices on vctl or on the
  source node, wider PMOS halves and a current-free dummy branch moved it by at most 2 fC and
  never flat over the window. The fix drives all four gates of a side from one true and one
  complement phase, with a cross-coupled pair that pulls the two to one crossing, 0.05 pF on
  each switch node, and a pass gate of 0.64 um that sets the complement's delay. Bench
  ``cp``: 0.1 to 0.5 fC at code 0 and 0.2 to 1.4 fC at code 7 over the window, all corners.
* **Dummy follower and matching loop offsets.** Operating point, typical. dum sat 2.4 mV and
  the replica node 4.4 mV below vctl, because the amplifier loads ran at 0.49 V against output
  devices at 0.31 to 0.39 V. Resized loads bring both under 0.5 mV over the window.
* **Slow matching loop (charge gain up to 1.4 with vctl floating).** Hand deck, typical,
  UP 520 ps and DN 377 ps, vctl floating. vctl steps grew from 3.1 to 4.9 mV over ten cycles
  and the sink gate drifted 12 mV, because the replica node had to be dragged along a vctl
  ramp through a 0.7 pF Miller capacitor by an unbalanced replica. A 0.35 pF Miller capacitor,
  a smaller amplifier pair and a replica at a third of the output (not a sixth) settle the
  steps in about five cycles. Two other cures failed: a resistor from the replica node to vctl
  leaked 0.8 uA into vctl (gain 0.73), and one to dum gave 1.7 to 3.5% mismatch from the
  amplifier offsets and from dum collapsing when the boosted sink idles into it.
* **Mismatch 1.0 to 1.9% at slow.** Bench ``cp``, slow, boosted code 7 at vlo. The 48 um sink
  left saturation at 0.21 V. A 96 um sink gives 0.67%.
* **Charge gain 0.87 at slow and 1.07 at fast.** Bench ``cp``: 0.958 to 1.033 typical, 0.873
  to 0.966 slow, 1.000 to 1.069 fast. The follower's lag during a ramp shares charge between
  dum and vctl at each edge, and a faster follower (0.2 pF Miller capacitor) lifts every
  figure by about 5%, which passes slow (0.92 to 1.02) but fails typical (up to 1.07). Open.
* **Pump zero-charge offset of 7 to 9 ps.** Bench ``cp``, new ``offset_ps``. The worst sits
  at vmid and code 7 at every corner (-9.2 ps typical, -9.4 ps slow, -7.4 ps fast), where a
  residual 1.1 to 1.4 fC remains. At vlo and vhi it is 5 ps or less except 7.5 ps at slow vhi,
  code 0. Bench ``pfdcp`` with this pump, at vlo, vmid and vhi: 3.1, 9.6 and 2.0 ps
  (typical), 6.4, 11.5 and -0.7 ps (slow), 2.3, 6.5 and 4.5 ps (fast), against 47 to 60 ps
  with the earlier pump, with no release case of 24 wrong at any corner and about 3 minutes
  of CPU a corner. Open at vmid.
* **One band table cannot hold the per-cycle gain at every corner.** Bench ``line`` at each
  corner (mean slope over the window) with the pump currents and vctl capacitance of bench
  ``cp``. The pump reference gives 0.82 times its typical current at slow and 1.29 times at
  fast, and with the capacitor's corners the gain at one code moves by 1.86 between slow and
  fast, against the 2.0 that the 0.063 to 0.126 range allows. With the table below, bands 4,
  6 and 7 reach 0.131, 0.127 and 0.136 at fast, and no linear 3-bit map does better than
  0.067 to 0.132. Open.

Pump current and loop gain
--------------------------

UP current at vmid in uA (bench ``cp``). Boost gives 1.88 to 1.90 times these.

==========  =====  =====  =====  =====  =====  =====  =====  =====
corner      0      1      2      3      4      5      6      7
==========  =====  =====  =====  =====  =====  =====  =====  =====
typical     58.2   70.8   85.1   97.3   111.2  122.9  136.4  147.8
slow        47.6   57.8   69.7   79.5   90.9   100.4  111.6  120.8
fast        75.1   91.7   109.7  125.7  143.0  158.5  175.3  190.3
==========  =====  =====  =====  =====  =====  =====  =====  =====

Line gain in ns/V (bench ``line``, mean slope from vlo to vhi) and vctl capacitance of 2.31 pF
(typical), 2.51 pF (slow) and 2.08 pF (fast):

==========  =====  =====  =====  =====  =====  =====  =====  =====
corner      0      1      2      3      4      5      6      7
==========  =====  =====  =====  =====  =====  =====  =====  =====
typical     1.83   2.27   2.71   3.08   3.42   3.71   3.97   4.20
slow        1.90   2.32   2.70   3.01   3.26   3.47   3.66   3.83
fast        1.58   1.95   2.32   2.66   2.98   3.26   3.53   3.76
==========  =====  =====  =====  =====  =====  =====  =====  =====

Band table and the resulting per-cycle gain:

======  ====  =======  =====  =====
band    code  typical  slow   fast
======  ====  =======  =====  =====
0       5     0.097    0.076  0.120
1       3     0.096    0.074  0.118
2       2     0.100    0.075  0.122
3       1     0.094    0.069  0.117
4       1     0.105    0.075  0.131
5       0     0.093    0.066  0.118
6       0     0.100    0.069  0.127
7       0     0.106    0.072  0.136
======  ====  =======  =====  =====

Receiver duty cycle, PFD paths and pump offset (dll_rx, dll_pfd, dll_top)
-------------------------------------------------------------------------

Figures are schematic figures from ``signoff sim`` runs, or from hand decks built from the
deck a run wrote, where said.

* **Duty corrector with too little gain.** Bench ``rx``, typical, first pass. The output
  pair was averaged (100 kohm and 0.49 pF) and fed back through one resistor-loaded stage
  into an offset pair on the slow input gate. A 53% input gave 50.66% and a 47% input
  49.10%. The amplifier's inputs sat at 1.02 V, 0.11 V above its drains, so its pair ran
  near triode and gave a gain of about 4. A second stage brought the amplifier to about 16.
* **Offset leaking into the output levels.** Hand deck from bench ``rx``, typical, 53%
  input. With the larger gain the output still sat at 50.65%, while the averaged output
  read nearly zero. The correction moves the high levels of the input gate's two sides
  apart by its offset, and the output gate's tail node follows whichever gate is high, so
  the two output low levels differed by 7 to 9 mV. The average, and equally a pair of twin
  CMOS converters used as the sense (50.58% and 49.41%), then report a balanced duty that
  is not there. An ideal output tail in the hand deck gave 50.35%, which confirmed the
  cause. A wider output pair and a longer tail device did not help. Fix: twin converters
  now drive the output gate rail to rail, so its on side always sees vdd, and the output
  levels match within 2 mV. Bench ``rx``, typical: 49.92% and 50.14% for 47% and 53%.
* **Slow wake at slow.** Bench ``rx``, slow. With 0.97 pF across the averaging pair the
  corrector took 46 ns from en to a duty within 0.5% of its settled value (21 ns typical
  and fast). Halving the capacitor gave 27 ns at slow with the duty still within 0.04%.
* **Output tail starved at every edge.** Hand deck from bench ``rx``, typical. The
  converters rise about 67 ps later than they fall, so both gates of the output pair were
  low together at each edge, its tail node collapsed and tgate dipped by 30 mV. The output
  gate is now driven through an inverter from each converter, so its gates overlap high
  instead. tgate and vtail then move by 10 mV at the clock rate. The rail-to-rail gates
  kick out_p and out_n up to about 65 mV above vdd through the pair's gate-drain
  capacitance (80 mV with double-drive inverters).
* **Zero-charge point still 24 to 36 ps from zero error.** Bench ``pfdcp``, typical, with
  the PFD's reference converter now a twin of its ph4 converter on the line input, and the
  first pump (571 devices) at code 7. Change per cycle at vmid is 2328, 1567 and
  629 uV for ph4 20 ps early, on time and 20 ps late, so the zero point is 35.5 ps (23.8 ps
  at vlo, 32.5 ps at vhi). The PFD's own up and dn widths at zero error differ by under
  1 ps (bench ``pfd``, typical).
* **Pump offset with ideal pulses.** Hand deck from bench ``pfdcp``, typical, vmid, code 7,
  with the PFD replaced by pulse sources of 387 ps (30 ps edges through 200 ohm). vctl
  moves -274, 1041 and 2366 uV a cycle for up 20 ps shorter, equal and 20 ps longer, so
  the pump alone moves no net charge only when up is 15.8 ps shorter than dn.
  Driven by the PFD in the same deck at zero error, up is 386.7 ps and dn 387.7 ps wide,
  with rise times of 56.1 and 56.7 ps and fall times of 48.4 and 47.5 ps, so the PFD's
  own share is about 1 ps and the pump holds the offset. Slower pulse edges (70 ps) moved
  the pump's figure by 3%.
* **pump_offset depends on the order of the errors.** Bench ``pfdcp``, typical. vctl's
  change per cycle at zero error reads 1567 uV after three cycles at -20 ps but 1041 uV
  with equal pulses from the start, most likely because the pump's dummy follower still
  lags the ramp of the earlier cycles. With two cycles at each error instead of three the figure fell
  from 35.5 to 29.5 ps. The bench keeps three cycles, so that its figure compares with
  earlier runs.
* **pfdcp took about 25 minutes a corner.** The release sweep ran with a 10 ps step cap
  and three ph4 copies at different errors, whose edges each added time points. Only the
  sign of the release moves counts, so the sweep now caps the step at a fiftieth of the
  period and sets all three copies to the same error (18% fewer time points). The offset
  part keeps its 20 ps cap, which is seldom reached. KLU and a looser reltol changed the
  CPU time by under 6%, because the PSP devices' evaluation dominates. With the first pump
  the bench took 489 s of CPU at typical and 625 s at slow, on a machine loaded with other
  runs. With the second pump (75 devices) it takes 187 s typical, 152 s slow and 198 s fast.
* **pump_offset with the second pump.** Bench ``pfdcp`` with the pump of 75 devices: the
  zero point is 3.1, 9.6 and 2.0 ps at vlo, vmid and vhi at typical, 6.4, 11.5 and -0.7 ps
  at slow and 2.3, 6.5 and 4.5 ps at fast, against 5.5 ps. Hand decks from those runs at
  vmid: with ideal equal pulses the pump moves no net charge when up is 4.5 ps (typical),
  5.7 ps (slow) and 4.6 ps (fast) shorter than dn, so the pump holds the offset, and the
  order of the errors in the bench adds the rest. Driven by the PFD, up is 1.0 ps
  (typical), 1.3 ps (slow) and 0.5 ps (fast) narrower than dn. At slow its rise takes
  126 ps against dn's 120 ps. UP and DN drive different input pins of the PFD's own nand2 and a21oi,
  which is the likely cause (not yet simulated on its own). Open: balance those pins, for
  example with a second nand2 and a21oi with the inputs exchanged.
* **Overlap above 550 ps with the pump's load.** Bench ``pfdcp``, slow, second pump: up and
  dn overlap for 580.7 ps at zero error, while bench ``pfd`` with its lighter bench loads
  gives 523.4 ps. The pump's input stage loads the flip-flops more than the bench's
  inverter. Open: buffer up and dn between the flip-flops and the pump, so that the reset
  loop sees only the PFD's own gates.

DAC, follower and bias wake (dll_dac, dll_bias, dll_comp)
---------------------------------------------------------

The DAC tree and the preset follower were rebuilt, and the bias start-up pulse was reworked
for the wake. The DAC now has 185 MOS devices instead of 277 (205 with the kit cells, from
295): 158 in the tree, 27 in the follower. The bias grew from 73 to 82 MOS devices and the
comparator is unchanged at 19. All figures here are schematic figures. Hand decks are copies
of the bench transients run on a scratch copy of the block.

* **Tree too large for the loop run.** The full transmission-gate tree held 252 of the
  DAC's 277 devices. Over most of the window the PMOS halves do little: with the slow process at
  1.14 V and 27 C a 2 um PMOS with its well at vdd passes 0.4 V through more than 5 Mohm
  while a 1 um NMOS gives 4 kohm, and even at 0.55 V the PMOS (57 kohm) is weaker than the
  NMOS (27 kohm). The tree is now a
  binary tree of 4 um NMOS switches, with an 8 um PMOS only on the 32 branches that can carry
  taps 48 to 63. Hand deck, code 63 from 0 V: 8.05 ns typical and 7.75 ns slow, against
  8.10 and 7.78 ns with a full tree of the same widths. An NMOS-only tree (126 devices) gave 11.1 ns at
  slow, so the top PMOS branches were kept. The selected tap now sits behind 1.5, 9.1 and
  5.6 kohm at codes 0, 32 and 63 (typical, window ends held by sources), against 7.3, 20.4
  and 29.2 kohm with the old tree, and 2.3 to 11.4 kohm at slow.
* **Follower idle for 2.5 ns after preset and tap kicked to 0.73 V.** Hand deck, typical,
  code 63 from 0 V, 16.9 ns. The whole amplifier started from off at preset, so its mirror
  gates had to charge before vctl moved, and the input pair's source node, which carries the
  pair's well, jumped and kicked the tap behind its 20 to 28 kohm. The reference, the
  cascode gates and an eighth of the tail (25 uA) now run whenever en is high, so the
  amplifier already follows the tap when preset rises, and preset adds a switched 200 uA
  tail with mirrors scaled to match. Idle supply current is 180 uA at typical (bench
  ``dac``, figure idle_ua), and 650 uA during preset.
* **dac_settling still missed at slow.** Hand decks, code 0 from vdd at slow: the output
  NMOS cascode leaves its mirror device about 0.1 V at slew current, so the first 0.3 V of
  the fall runs at 0.1 V/ns, and the end undershoots by about 3 LSB while the PMOS mirror
  gate recovers. Attempts:

  ==============================================  ============  =========================
  change                                          slow, fall    note
  ==============================================  ============  =========================
  idle amplifier, tail doubled, new tree          11.2 ns       kept
  NMOS cascode twice as wide                      not settled   rings, offset -8 mV, out
  NMOS mirror and cascode 1.5 times as wide       not settled   offset -54 mV, out
  0.5 pF on each cascode gate (vcn, vcp)          10.9 ns       kept
  ==============================================  ============  =========================

* **Bias settling.** Bench ``bias`` transient in hand decks (settling in ns from en):

  ================================================  =======  =====  =====  ====
  change (on top of the kept rows above it)         typical  slow   fast   kept
  ================================================  =======  =====  =====  ====
  starting point (third pass)                       38.5     46.0   32.7
  ifast and islow parked by diodes                  38.7                   no
  st fed from vdd during the pulse                  40.0                   no
  reference string at twice the current             37.3                   no
  om parked at vbp during the pulse                 31.0                   yes
  om mirror at the PMOS unit's density              32.3                   yes
  parks released by NMOS switches on the node       33.7                   yes
  vmid follower (30 uA)                             37.9                   no
  string copy at an eighth of the resistance        33.0                   yes
  pulse of 7 to 10 ns                               28-38                  no
  om mirror length 0.5 um                           23.9     36.3   25.0   yes
  4 um switches on the vtail park                   23.6     37.0   20.1   yes
  swing amplifier inputs 1 um long instead of 4 um  21.4     28.7   23.0   yes
  vhi driver sourcing 40 uA (for the DAC wake)      24.9     29.9   22.6   yes
  ================================================  =======  =====  =====  ====

  The swing amplifier's om node was the slowest pole of the vtail loop: it sat near vdd
  during the pulse and took about 10 ns to reach its working level, so every park was
  released into a loop that could not hold it. The vtail and vbp parks also dipped at
  release because the feed switch and the diode switch were of opposite types and opened
  one gate delay apart. What remains is the steering pair: its source node only rises
  after vbp is parked, late in the pulse, so ifast and islow come up 8 to 10 ns after en
  and the rise still kicks vmid and vref after release.
* **dac_settling at slow: the PMOS mirrors were in triode.** Hand decks at slow, code 0
  from vdd, a deck that repeats the bench's rise, fall and code-32 runs (10.965 ns, as the
  bench). The PMOS cascode gate sat only 0.15 V under pb, so the output mirror devices had
  about 0.16 V across them at preset current, and the mirror gate had to travel from its
  idle level (0.67 V) to its preset level (0.26 V) with little gain, at the end of the fall
  while the NMOS side kept sinking (the 3 LSB undershoot). The NMOS cascode sank 3.75 times
  its reference, close to its 4x ratio, so the note above had the wrong device. Attempts
  (slow fall and rise in ns, worst offset):

  ======================================================  ===============================  ===================
  change                                                  slow down/up                     offset (mV)
  ======================================================  ===============================  ===================
  before                                                  10.97 / 7.58                     3.44 slow, 1.72 typ
  PMOS cascode reference resistor 11 to 20 um             7.50 / 8.00                      3.73 slow, 2.56 typ
  and NMOS cascodes twice as wide                         7.33 / 7.65                      2.00 typ
  and a lower vcn (XRCN 4 to 9 um)                        7.3 to 9.1                       1.96 to 2.95 typ
  slew assist on the old design                           10.6 to 10.7                     undershoot grew
  NMOS cascodes 2x and XRS 1.5 to 7 um at MN3C's drain    7.3 to 9.5                       all offsets lower
  and XCN 25 um                                           8.97 (junction areas corrected)
  mirrors 0.33 um long, same area                         8.46                             4.1 at code 0
  NMOS cascodes 2x, XRS 2.5 um, XCN 25 um, XRB1 24 um     7.29 / 8.20                      2.14 slow, 1.62 typ
  MN3C back at 16 um (for standby current)                10.6 / 16.4                      -2 to -6.5
  ======================================================  ===============================  ===================

  Kept: the second last row. Bench ``dac``: settle_ns 6.54, 8.20 and 6.14 (typical, slow,
  fast), offset 1.62, 2.14 and 1.57 mV, wake_ns 29.75, 40.19 and 21.43 (30.50, 50.41 and
  22.97 before). Standby current rose by 5.6, 2.1 and 4.9% (2.08 nA, 71.0 nA and 0.97 nA),
  because the doubled MN3C and MN3 leak from p3, which is held at vdd in standby.
* **Bias settling, fourth pass.** Bench ``bias`` and hand decks of its enable transient,
  after the window ends moved to a string of their own. Starting point 23.76, 28.2 and
  19.38 ns (typical, slow, fast). Causes found: ifast and islow had no park and sat near
  0 V until about 17 ns, and at release st rose with the pair's source and kicked vmid up
  by 135 mV; the sum loop's replica node was about 400 mV off at release, so vbs rang with
  a period near 10 ns; the vtail and vbp parks' NMOS switches at the parked node had only
  about 0.5 V of gate drive, which left vtail 45 mV low and vbp 25 to 47 mV high at slow;
  and the vbp park's forty diode gates stayed on vbp after the pulse. The old park's drain
  switch also held kbd near vdd, so its diodes never set the park level.

  ===================================================================  ======  =====  =====  ====
  change (on top of the kept rows above it)                            typ     slow   fast   kept
  ===================================================================  ======  =====  =====  ====
  ifast and islow parked by eight unit diodes each                     23.1                  yes
  st and sq fed from vdd by resistors                                  25.18                 no
  st and sq tied to the string copy's vref tap                         16.02   24.7   12.82  yes
  vbs park switches 4 um                                               19.46   25.12  14.96  yes
  um parked at vbp                                                     20.12   25.04  17.2   yes
  vtail feed resistor l = 12 um                                        19.8    24.98  14.16  yes
  ifast and islow diodes switched off the node after the pulse         20.12   24.28  14.76  yes
  dummy switch on vtail                                                19.62   24.18  10.7   yes
  wider vtail tie (8 um) with a 6 um dummy                             19.96   24.34  13.98  no
  vtail feed l = 10 um                                                 18.8    24.12  12.82  yes
  feed switches moved to the rails                                     20.82   23.2   15.94  yes
  16 um NMOS vbp tie                                                   20.72   23.52  17.76  no
  PMOS half on the vbp tie                                             19.6    23.94  16.94  yes
  sum amplifier tail doubled to 20 uA                                  21.32   21.64  19.14  no
  vbp park diodes' gates off vbp, feed from their drain side           19.42   23.98  16.88  yes
  both feeds l = 12 um                                                 15.62   23.56  10.8   yes
  both feeds l = 10 um                                                 15.88   22.32  13.98  yes
  ===================================================================  ======  =====  =====  ====

  The doubled sum amplifier tail made the sum loop ring with a period of about 7 ns. With
  the kept rows bench ``bias`` gives 15.88, 22.32 and 13.98 ns, so bias_settling is met at
  typical and fast and missed at slow, where vbs sits 20 to 30 mV off at release and the
  sum loop, which compares against the vtail replica, corrects it slowly. The vtail
  overshoot early in the transient rose from 0.2 to 3 to 5% with the stronger feed (not a
  row). bias.power_mw and the steering sum are unchanged; dac.wake_ns went from 30.5, 50.4
  and 23.0 ns to 29.5, 48.4 and 22.8 ns.

  Not kept. Bench ``model`` at slow with this bias: the wake deck's tail currents, which
  bench ``bias`` does not time, came within 1% only after 71.6 ns against 67.3 ns before,
  and relock went from 66 to 69 cycles. In both the currents decay with a time constant of
  about 22 ns (the swing amplifier's loop on the whole vtail net), which a 1% voltage
  criterion hides. bias_settling exists for the wake, so a bias that meets it at two
  corners while the wake gets longer is no repair. The next step is a faster vtail loop.
* **DAC wake held back by vhi.** Hand deck, bench ``dac`` wake, typical. With the bias at
  the third pass the new DAC woke in 54.8 ns: the vhi driver sourced 20 uA, of which the
  ladder took 14 uA, so vhi rose at about 12 mV/ns. Forty uA brought the wake to 33.7 ns.
* **Tap sweep needed gmin stepping.** Bench ``dac``, typical. With the idle amplifier
  running, about one operating point in seven needed gmin stepping and one fell back to a
  transient operating point, and the bench ran past 18 minutes of CPU. The tap sweep now
  runs with en low, and the start-up diodes' drains in dll_bias are held at a rail outside
  the pulse, so no node floats in standby. A single DC sweep of a bench code source did not
  finish in 10 minutes, so the 64 operating points stay.
* **Final figures.** ``signoff sim`` of benches ``bias``, ``dac``, ``comp`` and ``div4`` with
  the blocks as they now stand:

  ========================  =======  =====  =====
  figure                    typical  slow   fast
  ========================  =======  =====  =====
  bias.settle_ns            24.9     29.9   22.5
  bias.sum_error_pct        2.77     2.69   3.22
  dac.settle_ns             8.1      11.0   7.5
  dac.offset_mv             1.7      3.4    2.0
  dac.wake_ns               33.1     55.2   26.8
  dac.idle_ua               180      146    230
  comp.offset_mv            -0.19    -0.17  -0.20
  comp.decision_ps          654      957    446
  div4.start_ns             1.26     1.39   1.17
  ========================  =======  =====  =====

  bias.sum_error_pct is the worst of -40 and 125 C at 1.14 V. bias_settling is still missed
  at every corner and dac_settling at slow, where the fall from vdd takes 11.0 ns. The bias
  draws 0.47 mW at fast against its 0.4 mW share, 0.04 mW more than before because of the
  vhi driver and the faster amplifier.

Delay line and interpolator (dll_stage, dll_line, dll_pi)
---------------------------------------------------------

All figures are schematic figures. Runs are ``signoff sim`` of the named bench at the named
corner, from scratch copies of the blocks until they went into the design.

Device count
~~~~~~~~~~~~

The interpolator's 16 tail units were each eight unit mirror devices in series. They became
five binary-weighted devices of 4 um length (one, two, four, eight and one units) mirrored
from a local diode of eight units, which copies one vtail unit through a PMOS mirror. A long
device alone did not track the short vtail diode: at 0.3 V of drain it gave 5.8 uA typical,
5.1 uA slow and 6.3 uA fast against 2.8 uA for the stack. With the local diode a unit carries
3.26 uA at typical.

==========  ==============  ======
block       MOS before      after
==========  ==============  ======
dll_pi      167             48
dll_stage   18              18
dll_line    75 (4 stages)   75
==========  ==============  ======

Bench ``pi``, typical: step from code 0 to 1 16.4 ps before and 16.6 ps after, output pole
537 and 541 ps, power 0.167 and 0.237 mW (the local reference draws 26 uA). Bench
``interp`` with the ramp source of the time: DNL 0.559 LSB typical and 0.696 slow, against
0.56 and 0.73 before, monotonic at both.

Phase spacing
~~~~~~~~~~~~~

* **Octants on either side of ph4 short.** Bench ``spacing``, typical, no mismatch, the
  receiver before its duty corrector. The line set to T/2 in band 1 (x = 0.67) gave stage
  delays of 227, 238, 238 and 236 ps, so ph1 to ph3 sat 7, 4 and 1 ps early and ph1_n 9 ps
  early (largest error 8.9 ps). We take the fast first stage to come from the receiver's
  output edge, which is sharper than a stage output's (its 12/1 um slow-path pair spreads
  the edge). The ph4 dummy input leaves stage 4 about 2 ps faster than stages 2 and 3.
* **Matching load on the line input.** Same run with 10 fF and 20 fF of cap_cmim on each
  line input: stage 1 came within 7.2 and 5.1 ps of stage 2, largest error 6.5 and 4.9 ps.
  At slow in band 2 the octant after ph4 was 30 ps narrow in bench ``interp``, so the
  load needed grows with x and band and no fixed capacitor matches at every corner. Not
  kept.
* **Complement phases follow the receiver's duty corrector.** Bench ``spacing``, typical,
  10 fixed-seed mismatch samples, with the receiver that now holds a duty corrector. ph1_n
  to ph4_n came 20 to 170 ps early against k T/8 (largest error 52 to 170 ps a sample),
  and moved by up to 32 ps between ph1_n and ph4_n within one cycle. ph1 to ph3 stayed
  within 14 ps (sample 2: -11.2, -14.0 and -4.3 ps), and x at the setting ran from 0.645
  to 0.675, so mismatch does move the figures. Each run of the bench starts from the
  operating point, where the corrector's averaging node sits far from its running value,
  and the corrector is still slewing during the bench's 9 ns runs. Open: the corrector
  needs a start near its settled state, or the bench a settling run, which would cost
  several minutes of CPU a sample. Without mismatch the complement phases came 116 to 119
  ps early with a 47% clock and 64 to 69 ps early with a 53% clock, while ph1 to ph3 stayed
  within 8 ps.

Interpolator DNL
~~~~~~~~~~~~~~~~

Every octant has small steps just after a pure phase (codes 16k + 1 to 16k + 3) and large
ones just before the next (16k + 14 and 16k + 15), and the octants after ph4 and ph4_n are
the narrowest. Attempts at interp_dnl, bench ``interp``:

==  ==========================================================  =========  =========  ======
#   change                                                      typical    slow       CPU s
==  ==========================================================  =========  =========  ======
0   before this work (pulse source at the line input)           0.56       0.73
1   binary tail devices, code ramp from parameters              0.559      0.696      366
2   line driven through the receiver, as in the loop            0.595      0.635      481
3   as 2, three periods a code instead of two                   0.606                 685
4   as 2, summing capacitor 2.7 um square instead of 3.8 um     0.571      0.491      516
5   as 4, a whole fifth stage on ph4 instead of the dummy       0.575      0.491      614
6   as 4, receiver with its duty corrector, codes 64 periods    0.516      0.471      717
    after the alignment edge
==  ==========================================================  =========  =========  ======

The CPU column is the typical run. Attempt 6 gave 0.471 LSB at slow (655 s) and 0.395 at
fast (821 s), monotonic at both.

* Attempt 2: with the pulse source the octant from ph4 to ph1_n was 39 ps narrow at slow,
  with the receiver 30 ps. The boundary steps (49 to 51, 113 to 115) stayed the smallest.
* Attempt 3 moved no step by more than 1 ps, so the bow is static and not a settling
  effect of the two-period bench.
* Attempt 4 moves the output pole from 541 to 402 ps (bench ``pi``, typical). It lets the
  output pole's own bow (large steps early in an octant) offset part of the pairs' bow
  (large steps late in an octant). Kept then; the capacitor was later removed (below).
* Attempt 5 moved no step at slow by more than 0.1 ps, so the ph4 dummy is not what narrows
  the octant after ph4. Not kept, because it costs 0.79 mW.
* Attempt 6: the worst step is the last one before ph1 (code 127, 22.2 ps), and the octant
  from ph4_n to ph1 is 15 ps narrow against 6 ps for the one from ph4 to ph1_n, so the
  receiver's output duty and the first stage's speed both reach the DNL.
* **Search run too short at slow.** Bench ``interp``, slow, attempt 6. The receiver with its
  corrector delays the line input by about 0.67 ns more, and at vhi the falling ph4 edge
  fell after the end of the 8.6 ns search run, so a measure failed and the secant step
  divided by zero. The search runs are now 9.6 ns long.

* **Bow and short carries inside each octant.** Hand decks of the interpolator driven by
  the eight phases captured from a line run at typical (vctl 0.4187 V), 14 codes of one
  octant; they reproduced the bench's steps on codes 0 to 33 (20.2 to 21.4 ps at the ends
  against 20.6 ps). Ideal tail currents gave the same large last step, so the bow sits in
  the pairs and the load, not in the bank DAC. The line's differential phases take about
  350 ps from -60% to +60%, longer than the 234 ps between phases, so the pairs' currents
  already interpolate, and the summing capacitor only added bow. Separately, the bit 2 bank
  switch (0.5 um) dropped more than the others and left that bit 0.2 of a unit light, so
  every carry into it came out short. Worst step error over the 14 codes at typical:

  ==  ====================================================  ==========
  #   change                                                LSB
  ==  ====================================================  ==========
  0   as before                                             0.424
  1   20 fF on each bank node                               0.427
  2   20 fF on each tail node                               0.418
  3   pairs 12 um wide                                      0.713
  4   pairs 1.5 um wide                                     0.389
  5   rppd of 5, 10 and 20 kohm into each phase's gates     0.460 to 0.496
  6   summing capacitor removed                             0.257
  7   summing capacitor 4 and 6 um square                   0.482, 0.559
  8   6 and pairs 2 um                                      0.206
  9   6 and rppd 10 kohm                                    0.311
  10  6 and pairs 3 um                                      0.231
  11  10 and bank switches sized with their bit             0.140
  12  6 and bank switches sized with their bit (kept)       0.197
  ==  ====================================================  ==========

  The 4 um pairs were kept, because narrower ones raise the pairs' offset spread. Bench
  ``interp``: DNL 0.314, 0.420 and 0.259 LSB (typical, slow, fast; 0.529, 0.450 and 0.395
  before), monotonic at every corner. At slow the last step of each octant is still the
  largest (code 127, 20.8 ps). Bench ``pi``: the output time constant fell from 402 to 247
  ps at typical and dqs_clk comes about 130 ps earlier at code 0, at the same power.

Control logic (dll_logic)
-------------------------

All figures here come from the logic testbench on the real-number model with typed-in
parameter sets (model figures, not transistor figures).

* **Tracker stepping every clk_ctrl cycle never locks.** Logic testbench, hand run on a
  scratch copy with one tracker step a cycle, all three parameter sets. The comparator
  answers for a code four cycles after it is set (its own clock edge and the two
  synchroniser flops), so the code overshot and swung by more than the ±1 LSB that lock
  allows. Locked never rose in every case that needs lock (68 failed checks). Fix: the
  tracker steps once every four cycles and settles to a one-LSB dither, so every case
  passes (0 failed checks).
* **Model bias missed an enable that was high from time zero.** Logic testbench, first
  hand run. With rst_n low and standby low from time zero, bias_en was high before the
  model's bias process started waiting for a change, so the bias never became ready, vctl
  stayed at 0 V and the search restarted forever. The logic was not at fault. Fix in the
  testbench: standby is held high and rst_n is driven high and then low, so that bias_en
  rises as reset takes effect, as it does on silicon after power-up.
* **Icarus compares strings in a case statement wrongly.** Logic testbench, first hand
  run. Every case name selected the same branch, and one case ran under every name. Fix:
  an if-else chain of string comparisons selects the case, and an unknown name stops the
  run with an error.
* **A wait on an edge that never comes hung the testbench.** Logic testbench with the
  guard check disabled on a scratch copy. The run did not finish within 10 minutes. The
  harmonic case waited without a bound for the preset edge of a restart that this copy
  never makes, while the model's clocks kept simulated time running. A second attempt
  stalled in the fast set's offset_m30 case for 12 minutes of CPU while the model files
  were being changed, and was stopped; we could not reproduce it. Fix: every wait now counts
  clk_ctrl cycles, and a watchdog ends a case after 1 ms of simulated time as a failed
  check. The same copy then finished in about 30 s with the harmonic case failing.

Loop model (model bench)
------------------------

* Bandwidth above 12 MHz (model bench, typical and fast). With the logic's first pump
  table (codes 7 and 6 in bands 0 and 1) and the first pump, the fitted per-cycle gain
  was 0.15 to 0.16 at typical (up to 15.7 MHz at 600 MHz) and up to 0.23 at fast (23.9
  MHz), while slow gave 8.3 to 10.6 MHz (model figures). With the revised pump and the
  lower reset table, typical gives 6.65 to 10.15 MHz, slow 4.89 to 6.56 MHz and fast
  10.48 to 13.15 MHz, so bandwidth_max still misses at fast (band 1 at 600 MHz, code 3).
  Cause: the pump's gain a code is 2.1 times larger at fast than at slow (0.034 against
  0.016 mV a ps of net UP at code 0, from 75 against 48 uA and a charge per pulse that is
  closer to the ideal at fast), while the line's gain changes by only 1.2. Not fixed here:
  the pump reference must track the corner less, or the table must hold codes that fit
  both slow at 400 MHz (4.89 MHz now) and fast at 600 MHz.
* Relock above 64 cycles at the slow corner (model bench, slow).
  First attempt, receiver model without edges until its duty had settled within 5 ps
  (64 ns): 76 cycles at 600 MHz. The transistor receiver gives edges about 2 ns after
  bias_en, so the receiver model now gives edges from the first one and adds the
  measured high-time error of each cycle at the phase detector (typical went from 64 to
  50 cycles on the same fit). With the revised pump, receiver and pump table: 65 cycles
  at 600 MHz, the line moved early, against 64. The bias wakes in 68 ns (41 cycles at
  600 MHz), the phase detector is released as the bias settles, and the loop then takes
  24 cycles from 185 ps early at a gain of 0.066 with boost for part of that time. A trial
  in the model with the logic's wake wait raised from 2 to 8 control cycles gave 66, so a
  longer wait does not help. Not fixed here: the bias wake (budget 20 ns), or more boost.
* Bias wake much longer than its 20 ns budget (model bench wake deck, every corner). The
  tail currents stay outside 1% of their final value for 50 ns (fast) to 68 ns (slow)
  after bias_en, averaged over a control clock. The follower settles within one LSB from
  ground in 26 to 42 ns. Both enter the relock figure as measured.
* Pump code steps settle slowly (model bench pump deck, fast). A transient stepping the
  code every 10 or 25 ns read currents still moving by 2 to 3% at the end of a step, and a
  boost ratio of 1.38 that is 2.0 at its operating point. The deck now takes one
  operating point a code.

Closed loop with the logic
--------------------------

The loop run now wakes the IP through the control logic (RTL in Icarus, inside the
transistor deck through d_cosim). The bench preloads band 2 and DAC code 28 with the wake's
boost disabled, then releases standby. All figures below are schematic figures, bench
loop, run by the bench's own script with the blocks in analog/ at the time. CPU times
are the ngspice process's user and system time (loop.cpu_s) where given, otherwise
ngspice's own analysis time, which runs 10% to 15% above it on this machine.

* **Loop CPU time still over 10 minutes a corner.** Loop, typical, 25 ps step: 1639 s
  of analysis time for 221 ns (7 ns of preload, 42 ns of wake, 92 cycles after the pump's
  release). dll_top holds 1,705 MOS devices counted from the run's netlist with every
  kit cell expanded (pump 571, interpolator 331, DAC 295, PFD 138, guard 126). The run
  took 15,131 time points, about 131 a cycle in lock against 75 from the step alone, so
  most points come from edges (the bench clock's corners alone are four breakpoints a
  cycle), and the time a point varied from 68 ms to 108 ms with the load on the machine. A 35 ps step (53 steps a cycle) saved only 8% of the points
  (13,918, 1585 s) and moved the lock point by 1.1 ps, so the step stays at 25 ps. The
  10 ps run took 1915 s for 24,178 points. With the new pump in (dll_top down to 1,043
  MOS devices, pump 75) the typical run took 894 s of CPU (loop.cpu_s) for 13,954
  points. The old pump's runs took 1452 s (typical) and 1785 s (fast) of CPU. The rest
  has to come from a shorter wake and fewer devices. Open.
* **Lock point against the time step.** Loop, typical, same blocks and logic: settled
  offset -52.81 ps with a 10 ps step, -52.57 ps with 25 ps and -51.68 ps with 35 ps,
  analog power 7.373, 7.375 and 7.373 mW. Cycle by cycle the step responses differ from
  the 10 ps one by at most 1.1 ps (25 ps) and 1.7 ps (35 ps).
* **Wrong-way excursion at the pump's release.** Loop, typical. With ph4 142 ps early at
  the release (cp_en at 49.4 ns), ph4 went on to 516 ps early over 8 cycles while vctl
  fell from 377 mV to 205 mV in about 4 ns, far faster than the pump moves it in
  normal operation. The loop then slewed back at 20 to 25 ps a cycle and settled about
  50 cycles after the release. The first comparisons after the release pump the wrong
  way with pulses of nearly a period, which points at the PFD's release on ref_n or at
  the wake's bias still settling (42 ns from standby to the release against a measured
  bias settling of 38 to 46 ns). Open.
* **Comparator kick on vctl breaks the lock window.** Loop, typical. vctl jumps by
  2 to 4 mV on every clk_ctrl edge and returns within about 0.5 ns, and where the tracked
  code dithers the net charge moves ph4 by up to 10 ps (cycles 64 and 81 after the
  release). The spread over the last 32 cycles is 10.2 ps against the lock rule of 5 ps,
  so the run counts as not locked although the guard pattern is right throughout. With
  the new PFD and receiver the kicks reach 25 ps at typical (spread 25.1 ps) and 10.7 ps
  at fast. With the new pump the kicks come exactly every 16 reference cycles, which is
  the tracker's step (every fourth clk_ctrl cycle), and move ph4 by up to 25 ps (spread
  24.7 ps at typical). Open.
* **Lock point still away from half a period.** Loop, typical: settled offset -52.6 ps
  (ph4 early) against 30 ps, about the 51 ps of the held-code bench. Loop, slow (35 ps
  step, same blocks): about -113 ps. With the PFD's own reference converter and the
  receiver's duty-cycle corrector in (old pump): -54.2 ps at typical and -24.0 ps at
  fast. With the new pump (pump code 2 from the logic's table): -61.5 ps at typical.
  Open.
* **Slow corner not settled at the end of the run.** Loop, slow, 35 ps step. ph4 started
  21 ps late, went the wrong way to 381 ps early, and was still drifting by 10 ps across
  the last 32 cycles (from -104 ps to -120 ps), so the step response has no settled
  value and the run prints no figure. 1380 s of analysis time. Open.
* **Model and transistors disagree on the step.** Loop, typical, 25 ps step, compared
  with the model's step response from the same band, code and pump setting (band 2,
  code 28, pump code 5, boost disabled), with the model's parameters fitted at typical
  to the blocks of the time. The model settles from -128 ps to +20.5 ps with a gain of
  0.172 a cycle. The transistors settle to -52.6 ps, and after the wrong-way excursion
  above a first-order fit gives 0.037 a cycle. The largest normalised difference is
  495% and the gain error 362%, against 20% each. The excursion at the release and the
  recovery at a nearly constant 20 to 25 ps a cycle are not in the model. With the new
  pump (pump code 2) the excursion is smaller (from -103 ps to -309 ps) and the loop
  settles in about 30 cycles. The model, fitted at typical to the blocks then in
  analog/, settles from -123 ps to +8.1 ps at 0.085 a cycle: 546% largest normalised
  difference (the transistors' step is only 41 ps, so the excursion counts six times
  over) and 67% gain error. Open.
* **Duty cycle of the command clock.** Loop, typical, new pump, 25 ps step: settled
  offset -63.1 ps with a 47% clock against -61.5 ps at 50%, so the receiver's corrector
  holds the lock point within 2 ps there. With a 53% clock, on a later receiver and DAC
  and pump code 1 from the logic's table, -60.3 ps. The row still fails on the lock
  point itself (63 ps and 60 ps against 30 ps). 819 s and 749 s of CPU. Open.

Line front end in the spacing and interpolator benches (spacing, interp)
------------------------------------------------------------------------

All figures are schematic figures from ``signoff sim`` runs of the named bench, or from hand
decks built from the deck a run wrote, where said. The benches now drive the line as the
parent does: receiver, reference stage, then the line, with the PFD's and the guard's
converters, the dummy gates and 3.4 fF of wire on the line input and 6 fF on the receiver's
output. The eight phases are timed against the line input.

* **Seeding the duty corrector's averaging pair does not settle the receiver.** Bench
  ``spacing``, typical, no mismatch, 47% and 53% clock. One 36 ns settling run from the
  operating point gave the averaging pair's mean over its last two cycles (differential
  -1.14 and +1.14 mV, changing by under 0.01 mV over the last 6 ns), and every search run
  then started from it by ``.ic``. The rising phases came within 1.1 ps of k T/8, but the
  line input's high time was still 89 ps (47%) and 80 ps (53%) short of T/2, so ph1_n to
  ph4_n sat 82 to 101 ps early (largest error 101.4 and 90.1 ps). CPU time 8.5 min for the
  two runs, five search runs each.
* **Cause: the corrector's forward path, not its average, holds the slow state.** Hand decks
  from that run, 53% clock, band 1, vctl 0.440 V, one 36 ns run each. From the operating
  point and from the seeded pair alike, the line input's high time was 61 ps short at 5 ns,
  22 ps at 9 ns, 8 ps at 11 ns, within 5 ps of T/2 from 13 ns on and 2.5 ps long from
  27 ns on, while the pair's differential wandered between -0.5 and 2.6 mV. Seeding the
  pair therefore buys nothing. vtail and vcm stayed within 2 mV over the run. Which node
  holds the slow state is not yet found.
* **Fix: one long timed run after the search.** The search runs still last 4.5 periods and
  time only the line input and ph4 rising, which the corrector hardly moves. The final
  setting is then run once more with 16 more periods (about 36 ns) ahead of the timed
  cycle, and that run gives every figure. The bench prints input_high_drift_ps, the change
  of the line input's high time over the last three periods, to show that the corrector
  has settled.
* **ph4 moves while the corrector settles.** Bench ``spacing``, typical, no mismatch, with
  the long run added. The search left ph4 within 0.1 ps of T/2 in its short runs, but in
  the long run ph4 came 6.4 ps (47%) and 3.9 ps (53%) early, so ph4 itself set the largest
  error (6.7 and 3.9 ps). Every phase met 15 ps, and the line input's high time was 2.0 ps
  short and 2.5 ps long, with 0.08 and 0.03 ps of drift over the last three periods. CPU
  time 9.7 min for the two runs. Fix: one more long run at a secant step with the search's
  last slope when ph4 is more than 0.5 ps from T/2.
* **Spacing with the second long run.** Bench ``spacing``, typical, no mismatch: ph4 within
  0.014 ps of T/2, largest error 1.30 ps (47%) and 5.02 ps (53%), line input high time
  2.0 ps short and 2.5 ps long. CPU time 13.5 min for the two runs, five search runs and
  two long runs each. The complement phases now follow the line input's high time, and
  the rising phases stay within 1.3 ps.

  ============  =======  =======  =======  =======  =======  =======  =======  =======
  clock duty    ph1      ph2      ph3      ph4      ph1_n    ph2_n    ph3_n    ph4_n
  ============  =======  =======  =======  =======  =======  =======  =======  =======
  47%           1.30     1.21     0.82     0.01     -1.20    -1.12    -0.65    -0.28
  53%           1.29     1.20     0.89     0.01     3.51     3.78     4.37     5.02
  ============  =======  =======  =======  =======  =======  =======  =======  =======

  Errors in ps against k T/8.
* **Slow corner.** Bench ``spacing``, slow, no mismatch, 53% clock: band 0, x = 0.598, one
  long run was enough (ph4 0.04 ps early), largest error 7.43 ps (ph4_n), line input high
  time 4.1 ps long with 0.41 ps of drift over the last three periods. With a 47% clock the
  largest error was 4.77 ps (ph1_n), ph4 0.16 ps early after the second long run, and the
  high time still drifted by 1.9 ps over the last three periods. CPU time 8.7 min for both.
* **Fast corner.** Bench ``spacing``, fast, no mismatch, 50% clock: band 2, x = 0.692, largest
  error 2.97 ps (ph4_n), ph4 0.13 ps late, high time 1.2 ps long. CPU time 9.2 min with six
  search runs and two long runs, on a loaded machine.
* **Mismatch misses phase_spacing.** Bench ``spacing``, typical, 50% clock, fixed-seed
  mismatch samples 1 to 3: largest error 40.0, 36.6 and 37.7 ps against 15 ps, with ph4
  within 0.04 ps of T/2 and the corrector settled (under 0.15 ps of drift). Without
  mismatch the same run gives 2.36 ps. The rising phases stay within 7.6 ps, but the line
  input's high time is 20.1, 11.3 and 3.6 ps short, and the line's own stages take up to
  19.9, 25.3 and 34.1 ps more off the complement phases (errors with the input's share
  removed), so ph3_n and ph4_n sit 32 to 40 ps early. CPU time 28.5 min for the three
  samples and the run without mismatch. The receiver and
  the stages' pair offsets each move the rise and fall crossings apart, and nothing in the
  loop corrects the duty after the receiver. The fix lies in the blocks, not the bench.

  ========  =======  =======  =======  =======  =======  =======  =======  =======
  sample    ph1      ph2      ph3      ph4      ph1_n    ph2_n    ph3_n    ph4_n
  ========  =======  =======  =======  =======  =======  =======  =======  =======
  1         -7.57    -7.42    2.52     -0.03    -18.83   -19.07   -37.76   -39.98
  2         5.33     3.52     6.43     0.03     -20.79   -26.78   -36.59   -34.20
  3         1.56     6.27     1.71     0.00     -11.31   -27.36   -31.99   -37.73
  ========  =======  =======  =======  =======  =======  =======  =======  =======

  Errors in ps against k T/8.

Interpolator
~~~~~~~~~~~~

* **DNL with the reference stage.** Bench ``interp``, typical: DNL 0.529 LSB, monotonic,
  steps from 10.5 to 22.4 ps, line set to 938.1 ps at vctl 0.418 V, CPU time 875 s. Every
  octant now lies within 3.1 ps of T/8 (ph4 to ph1_n 0.0 ps, ph4_n to ph1 -1.5 ps), against
  6 and 15 ps narrow with the receiver driving the line directly. The worst step is still
  the last before ph1 (code 127, 22.4 ps), and codes 63, 95 and 111 follow within 1.3 ps,
  so what remains is the bow inside every octant (small steps after a pure phase, large
  ones before the next), which belongs to the interpolator, not to the front end.
  interp_dnl stays missed. The runs need no settling change, because the codes start 64
  periods after the alignment edge and the search times both edges of ph4.

Integration of the loop
-----------------------

* **Twin PFD converters 60 ps apart.** Loop, typical (run of the loop bench with the logic,
  25 ps step): ph4 settled 61.5 ps early with the PFD's reference converter fed from the
  receiver. The receiver's output edges reach 5.8 V/ns at the crossing against 1.4 V/ns at
  ph4, and a hand deck of two dll_c2c at typical gave 137 ps of delay for a 6 V/ns input
  edge against 215 ps for a 1.5 V/ns edge. A reference stage (a copy of dll_stage on the
  same bias and band) now drives line_p and line_n, and the guard samples on a converter
  of the line input, because the extra stage moved ph3 onto the receiver's ref edge and
  the logic restarted the search. The loop then settled 6.9 ps from half a period at
  typical (4.0 ps at 47% and 9.0 ps at 53% duty), at 7.86 mW of analog power and 692 s of
  CPU time.
* **Tracker steps kick the line.** Loop, typical, the run above: every 16 reference cycles,
  when the logic moves the DAC code, ph4 jumps by 10 to 20 ps and recovers within about
  ten cycles, so the last 32 cycles spread by 19.8 ps against the lock window of 5 ps and
  the run counts as not locked. Hand deck at typical with dll_bias, dll_dac and dll_comp,
  vctl floating on 2.4 pF and the code toggled every 30 ns: a 31 to 32 step drives the tap
  from 0.34 to 0.53 V, vhi from 0.33 to 0.70 V, vlo from -0.03 to 0.37 V and vmid by
  -45 and +27 mV about its 0.388 V, while vctl moves by 1 mV (0.4 mV without the
  comparator). A 28 to 29 step, which toggles only code0, still moves vmid by -25 and
  +15 mV, because code0 drives the 32 leaf switches that touch the ladder. Open. The
  next step is to put the least significant bit at the root of the tree (leaf level on the
  most significant bit, taps wired in bit-reversed order), so that a dithering tracker
  toggles two switches away from the ladder, and to take vmid's string out of reach of
  the vlo and vhi drivers.
* **Wrong-way excursion after the release.** Loop, typical, same runs: after cp_en rises
  with ph4 about 80 ps early, vctl falls by some 80 mV over five cycles and ph4 reaches
  about 350 ps early before the loop turns and slews back. The PFD and pump benches pass
  their release rows, so the cause lies in the wake state that only the loop has. Open.
* **Pump table against bandwidth_max at fast.** Bench ``model``, fast: with codes 5, 3,
  2, 1, 1, 0, 0, 0 the search locks in band 2 at 533 MHz and band 1 at 600 MHz, giving
  12.01 and 13.15 MHz. Codes 5, 2, 1, 1, 1, 0, 0, 0 give 9.92 and 11.36 MHz there, and
  typical and slow stay within the rows (6.65 to 10.15 MHz and 4.89 to 6.56 MHz).

Second integration of the loop
------------------------------

Figures are schematic figures from the loop bench (``model_bench.py loop`` with the corner's
header, the logic in the deck) unless stated.

* **Tracker steps kick vmid through the shared string (lock rows).** The DAC's code steps
  kicked vlo, vhi and vmid by up to 0.13 V through the ladder followers' input pairs, which
  sat on taps of vmid's own string. Fix: the window ends come from a second rppd string of
  the same segments. Loop with the response taken from the release: locked at typical and
  slow, spread over the last 32 cycles 1.21 and 1.62 ps, against 19.8 and 5.8 ps before
  (9.3 ps at fast before; 1.20 ps at fast with the rate step below).
* **Pump bias gates slew for 40 to 70 ns after a wake (wrong-way excursion).** Hand decks
  from the loop, typical: in standby nbias and vbp sit at vdd and vcpf at ground, and 10 to
  25 uA slews their gates, so the dummy still sits near ground when the PFD is released and
  the switch nodes take 40 to 100 fC from vctl each cycle. Fix: cap_cmim kicks from the
  enable's own edge onto the three gates (0.94, 0.6 and 0.15 pF). Bench ``cp`` and
  ``pfdcp`` rows moved by under 0.4 ps and 0.01 of charge gain.
* **Model agreement on a rate step.** The loop bench now wakes at 600 MHz, lets the loop
  settle for 51 cycles at normal gain, and steps the clock to 533 MHz; the compared
  response starts with the first cycle of the new rate, and the model runs the same
  sequence. The old comparison from the release mixed the wake with the step.
* **Phase detector pumps the wrong way at slow, 600 MHz.** Loop at slow with the rate step:
  after the release ph4 was 151 ps late, and the error grew to 588 ps over 48 cycles, with
  vctl rising 20 mV every third cycle. A hand deck of the same run to 64 ns with the PFD's
  nodes saved showed the cause: the kit flip-flops took 0.4 ns from clock to Q and 0.5 ns
  from RESET_B to Q, so RESET_B rose only 121 ps before the next ref_n edge, which the DN
  flop then missed, and UP ran for a whole period. The reset loop took 1.55 ns of the
  1.667 ns period. Bench ``pfd`` only checked the first pulse after release. A hand deck of
  the PFD with the pump drivers' input as load, 600 MHz, slow, net UP minus DN width over
  four cycles: +277 ps for ph4 150 ps late (the wrong sign) and -294 ps for 150 ps early.
  Attempts, same deck:

  ==  =====================================================  ================================
  #   change                                                 result
  ==  =====================================================  ================================
  1   precharged transistor edge cells, one reset gate       right sign from -400 to +450 ps
                                                             at slow; net width 1.3 times the
                                                             error near zero (the later pulse
                                                             is a runt); bench ``model``
                                                             bandwidth_max 13.5 and 14.6 MHz
                                                             at typical and fast
  2   as 1, reset stretched by a slow inverter pair          slope 1.06 to 1.15, but -5.4 ps
                                                             at zero error from the order of
                                                             the reset gate's series stack
  3   as 2, the series stack in both orders in parallel      -1.1 ps at zero error, slope 1.06
                                                             at 100 ps; kept
  ==  =====================================================  ================================

  Bench ``pfd`` (with the pump drivers' input now as its load and a new pairing check at
  600 MHz, row pfd_track): every row met at every corner, reset width 262, 371 and 188 ps
  (typical, slow, fast; 373, 523 and 273 ps with the kit flip-flops). pump_offset went from
  9.98, 11.8 and 6.87 ps to 5.91, 6.85 and 5.33 ps.
* **pump_offset and pump_charge_gain, fourth pass (pump unchanged).** Bench ``cp`` offset
  case at code 7 and hand decks with probes on the switches. Cause of the offset: one true
  and one complement phase drive all four gates of a side, so the NMOS and PMOS halves
  cannot both make before they break, and in the middle of the window both are off at the
  crossing. The complement phase lags the true phase by 6 to 11 ps with slower edges (60
  against 47 to 55 ps), and the phases cross at 0.72 V rising and 0.53 V falling. The
  offset moves by 1.3 to 1.5 ps per ps of lag, in opposite directions at vlo and vhi. With
  ideal equal-slope phases it is flat over the window (-4.4 to -4.6 ps, typical, code 7),
  and unequal rise and fall slopes add a fixed charge of up to 5 fC a pulse. Attempts:
  (1) XCPU and XCND removed, doubled, or XCPU alone 5 to 8 um: vmid stays at -8.7 to
  -9.8 ps. (2) Every switch twice and half as wide with its driver: -10.5 and -10.1 ps.
  (3) Final driver NMOS 1.5 to 5 um against pass gates of 0.4 to 1.0 um (21 points), a
  skewed first stage, no latch, a NAND driver: when vlo and vhi balance, vmid sits 5 to
  10 ps below them. (4) The DN vctl switch alone made wider: tilts towards vhi or adds up
  to -1 fC at code 0. (5) XWDVP 7 fingers, with the new PFD: pump_offset 4.38, -6.73 and
  4.12 ps (typical, slow, fast), charge gain 0.934, 0.874 and 1.046, so each row trades
  against the other; not kept. The spread from vlo to vhi at slow is about 11 ps with
  either pump, so no uniform shift meets ±5.5 ps. The next step is a driver whose two
  phases have equal slopes and a fixed lead of a gate delay on both edges. The charge gain
  (0.92 slow, 0.99 typical, 1.035 fast at the mean of both signs) follows the dummy
  follower's lag and was not worked on.
* **The line's delay moves with the clock rate.** Loop at slow with the new PFD:
  model_error_pct 29.1 with the first cycle after the rate step jumping by 32 ps where the
  model moved by 5 ps. Per cycle, the line's delay (line input to ph4) jumped by 26 ps one
  cycle after the step, beyond the pump's 7 ps. Hand decks of the line alone at slow,
  settled delay in band 2 at vlo, vmid and vhi: 602, 1000 and 1472 ps at 400 MHz, 593, 947
  and 1380 ps at 533 MHz, 586, 916 and 1328 ps at 600 MHz. The slow gates' swing does not
  settle within a half period, so a shorter half period leaves less swing and less delay.
  Fix in the model: a rate deck measures the settled delay of every band at vlo and vmid at
  400, 533 and 600 MHz, and the line model adds its change from 400 MHz, linear in the
  half period between the rates and in x between the two points. First attempt, change
  taken from fref at once: 29.6%, because the model then jumped before its first compare.
  Second, the change follows the half period before each edge, as the swing does: 6.4% and
  gain error 7.9% on the same transistor run (model figures re-run by hand on its
  parameters).
* **The rate-aware line model lengthens relock at slow.** Bench ``model``, slow: relock
  went from 64 to 66 cycles when the line model took its rate term, because the line's gain
  at 600 MHz is lower than the 400 MHz fit gave. The wake is set by the bias: the wake
  deck's tail currents settle within 1% in 67 ns at slow (40 cycles at 600 MHz), and the
  logic's 32-cycle boost, which starts with cp_en, had mostly run out by then. The new DAC
  follower moved nothing (66). Fix: the boost lasts 12 clk_ctrl cycles (48
  reference cycles); bench ``model`` at slow then gives 61 cycles, worst at 600 MHz with
  the line moved early.
* **Interpolator search divided by zero at slow.** Bench ``interp``, slow: the secant search
  converged after four steps, the fifth point repeated the fourth, and the step after it
  divided by zero. The search now keeps its point once the delays of its two points agree.
* **Phase spacing, three attempts.** Hand decks of the line alone put the stage duty step at
  sigma 8.1 ps from the fast-gate pair, 5.2 ps from the slow-gate pair, 2.9 ps from the loads
  and 1.9 ps from the interpolator pairs, and the receiver corrector's first pair moves the
  line input's high time by 2.4 ps/mV. (1) Fast-gate and slow-gate pairs both 16/0.2 um:
  range_high 581 MHz at slow, not kept. (2) Fast-gate pair alone 16/0.2 um: bench
  ``spacing``, 10 samples, largest error 7.3 to 33.3 ps (40.0 before), five samples over
  15 ps, sample 8 still fails its operating point; range_high 679 MHz at slow (836
  before), which leaves too little for the extracted line. (3) Receiver corrector pairs 16/2
  and 8/1 um: rx_wake 27.2 ns and no settled duty at fast with a 53% clock, reverted. A duty
  trim inside the line was tried in hand decks only and not kept.

* **Loop CPU time, third pass (bench ``loop``).** Baseline at typical on the blocks of
  6a95a04, 25 ps step, 78 cycles at 600 MHz and 82 at 533 MHz (284 ns): 683 s of CPU, 18,987
  accepted and 5,564 rejected time points and 94,511 Newton iterations. Loading the devices
  took 547 s of the 683 s and factoring and solving the matrix 102 s, so the time goes with
  devices times iterations. In the settled window a 533 MHz cycle takes 124 time points, and
  only 19% of the steps reach the 25 ps cap. The rest are cut by the edges of the line, the
  converters and the PFD, so the step cap is not what limits the run. The runs, all at
  typical unless said, on the loaded machine (cycles simulated before and after the rate
  step):

  =====  ===========================================  =====  ===============  ==========  =======  =====  =====
  run    settings                                     CPU s  points           iterations  error    model  gain
                                                             (accepted /                  ps       %      %
                                                             rejected)
  =====  ===========================================  =====  ===============  ==========  =======  =====  =====
  base   25 ps, 78 + 82 cycles                        683    18,987 / 5,564   94,511      6.18     7.06   17.35
  a1     33 ps, clock with four corners a cycle,      725    18,035 / 6,346   95,102      5.85     7.49   17.99
         only the probed vectors saved
  b1     as a1 with KLU, 46 + 82 cycles:              –      –                –           –        –      –
         the operating point fails
  n1     25 ps, 46 + 74 cycles                        491    13,814 / 3,961   69,115      5.83     8.73   21.47
  n2     slow, 25 ps, 46 + 82 cycles                  422    12,796 / 2,810   58,556      13.49    100.9  94.8
  =====  ===========================================  =====  ===============  ==========  =======  =====  =====

  (1) A 33 ps step (50 steps a cycle at 600 MHz) took 5% fewer accepted points but 14% more
  rejected ones, and the same number of iterations, so the step stays at 25 ps. The lock
  point moved by 0.3 ps. (2) KLU (``.options klu``) fails the operating point: singular
  matrix at xdll.xcp.vbp and xdll.ifast, and both gmin and source stepping fail, so the
  default solver stays. (3) The clock PWL wrote each cycle's mean, which lies on its rising
  edge, as a fifth corner. Every corner is a breakpoint after which ngspice restarts with
  a tenth of its step, so only the first is written now. Only the probed vectors are saved.
  Neither changes a figure. (4) With the rate step 19 cycles after the release (46 in all)
  the typical run took 491 s, but model_gain rose to 21.5% against 20. After the release
  ph4 drifts from 3 to 12 ps over about 25 cycles, and an earlier step adds that drift to
  the compared response (fitted gain 0.113 against 0.108). At slow, ph4 is 146 ps late at
  the release and closes at about 0.045 a cycle, so it was still 75 ps late at the step,
  which cancelled most of the 104 ps step (model_error_pct 100.9). The step stays 51 cycles
  after the release. (5) After the rate step the run now lasts as long as the model's own
  response at that corner takes to settle (settling_cycle of the model, preloaded band and
  code, the same lead), plus the 32-cycle window and 8 spare cycles, at most 80. The
  model settles slower than the transistors at typical (gain 0.089 against 0.108). This
  gives 72 cycles at typical, 65 at fast and 80 at slow. Cutting the baseline's typical
  response to 72 cycles by hand moves the phase error from 6.18 to 6.10 ps, model_error_pct
  from 7.06 to 6.75 and model_gain_error_pct from 17.35 to 17.14. (6) None of dll_dac,
  dll_pi, dll_guard and dll_div4 has a unit left that is repeated as separate instances or
  in series, so no device was merged (table below). dll_top holds 1,014 MOS devices:

  ==========================================  ===
  block                                       MOS
  ==========================================  ===
  dll_pi (48 own, the decoder's kit cells,    212
  the converter and the output inverters)
  dll_dac (185 own, most in the switch tree)  205
  dll_guard (three converters and three kit   126
  flip-flops)
  dll_pfd                                     88
  dll_bias                                    83
  dll_line (four stages and the dummy pair)   75
  dll_cp                                      75
  dll_rx                                      53
  dll_div4                                    34
  dll_comp                                    33
  reference stage, its two load devices and   30
  the line input converter
  ==========================================  ===
* **Loop with the third pass's settings.** Bench ``loop``, one ``signoff sim`` a corner at
  50% duty with the blocks of 6a95a04, 25 ps step, 78 cycles before the rate step and the
  model-sized run after it. The last line is a hand run of the same deck at typical with a
  15 ps step, from the typical run's own fit. CPU is loop.cpu_s.

  ========  =====  ======  ======  =====  ======  =====  ======  =================
  corner    step   cycles  locked  error  spread  model  gain    CPU s (points,
            ps     after           ps     ps      %      %       iterations)
  ========  =====  ======  ======  =====  ======  =====  ======  =================
  typical   25     72      1       5.68   1.51    7.29   17.68   587 (17,427,
                                                                 87,475)
  slow      25     80      1       16.07  1.87    6.59   8.09    598 (15,983,
                                                                 73,491)
  fast      25     65      1       7.08   1.29    7.92   15.75   666 (19,331,
                                                                 100,084)
  typical   15     72      1       5.67   1.60    7.08   17.89   669 (21,226,
                                                                 88,187)
  ========  =====  ======  ======  =====  ======  =====  ======  =================

  The 15 ps step moves the lock point by 0.01 ps and adds 1% of iterations (fewer rejected
  points make up for more accepted ones), so the 25 ps step costs no accuracy. Against the
  baseline above (25 ps, 80 cycles after the step, 6.18 ps at typical) the lock point at
  typical moved by 0.5 ps. The loop now takes 14% less CPU at typical and 19% less
  at fast. Slow runs as long as before (598 s here against 562 s in the whole sign-off run
  of 533c093, on a machine loaded by other runs). Fast is still over 600 s, slow is at the
  limit, and no corner reaches the 450 s aim. Open. The next step is to size the wake by corner in
  the same way as the run after the step. Slow needs the 51 cycles to close its 146 ps
  release error, while typical only needs the drift of 3 to 12 ps after the release to end,
  which takes about 30 cycles in the baseline run.
* **Loop CPU time, fourth pass: trtol under the logic's bridges.** The run's log says
  "Reducing trtol to 1 for xspice 'A' devices": ngspice lowers the truncation tolerance of
  the whole circuit from 7 to 1 as soon as any XSPICE device is present, and the loop's
  bridges and d_cosim are such devices. That is why a quarter of its time points were
  rejected and a longer step cap saved nothing. ``set xtrtol=7`` restores the usual value.
  Hand runs of the fast and typical decks of the third pass (blocks of 6a95a04), four to six
  runs at once on the 8-core machine, so the CPU seconds of different rows compare only
  roughly; iterations compare exactly:

  =====================================  =======  =====  ==========  =======  =====  =====
  fast, settings                         CPU s    rej.   iterations  error    model  gain
                                                  pts                ps       %      %
  =====================================  =======  =====  ==========  =======  =====  =====
  trtol 1, 25 ps (third pass)            806      6,061  100,084     7.08     7.91   15.75
  trtol 1, 25 ps, reltol 2e-3            654      3,593  77,009      6.74     8.09   16.17
  trtol 1, 25 ps, abstol 0.1 nA,         786      6,079  97,697      7.09     7.88   15.86
  vntol 10 uV
  xtrtol 3, 25 ps                        522      2,414  69,006      6.61     7.97   16.30
  xtrtol 7, 25 ps                        459      49     54,714      6.09     7.56   15.94
  xtrtol 7, 15 ps                        591      0      77,464      7.15     7.76   16.06
  xtrtol 7, 20 ps (kept)                 476      0      63,150      7.39     7.46   15.27
  =====================================  =======  =====  ==========  =======  =====  =====

  At typical, xtrtol 7 with a 20 ps step gives 5.36 ps, model_error_pct 7.28 and
  model_gain_error_pct 18.56 in 466 s (62,289 iterations), against 5.68 ps, 7.29 and 17.68
  with trtol 1 at 25 ps (87,475 iterations) and 5.67 ps at 15 ps. With trtol 7 the lock
  point follows the step cap (1 ps at fast between 25 and 15 ps), so the loop keeps a 20 ps
  cap (83 steps a cycle at 600 MHz): the lock point sits within 0.32 ps of the finer runs
  at both corners, with 37 and 29% fewer iterations than the third pass. In ``.ci/run`` on
  a clean clone of c62b4b2 (eight runs at once) the loop took 451, 450 and 439 s of ngspice
  CPU at typical, slow and fast, and 457 and 453 s at 47% and 53% duty, against 678, 562 and
  827 s in the whole run of 533c093. Lock point there: 5.36, 15.3 and 7.39 ps;
  model_gain_error_pct 18.5, 4.09 and 15.2 (19.2 at 53% duty, which no row judges).
* **Loop bench loads wired input first.** The kit's cells list their output pin first
  (``sg13g2_inv_1 Y A VDD VSS``), but the loop bench's six output loads named the IP's
  output first, so comp, guard0 to guard2, clk_ctrl and dqs_clk each fought a cell output
  driven from a floating input, on the IP's own supply. The loads are now wired output
  first on the bench's supply. Bench ``loop``, one ``signoff sim`` a corner (which also
  runs the 47% and 53% duty cases there): analog power 6.53, 5.23 and 8.40 mW at
  typical, slow and fast against 7.83, 5.90 and 10.31 mW, lock point 5.33, 15.3 and
  7.92 ps against 5.36, 15.3 and 7.39 ps, and every corner locked. At slow, 47% and 53%
  duty give 20.5 and 11.3 ps, and at fast 4.59 and 7.03 ps (no row judges these).
* **Loop bench in a folder whose path has capitals.** ngspice lowercases the d_cosim
  argument, so an absolute path to the logic's image with capitals is not found. The deck
  now names the image relative to the run folder, where ngspice runs.

Bias wake and relock margin (dll_bias, wake deck)
-------------------------------------------------

All figures are schematic figures. Hand decks are copies of the bench decks that a
``signoff sim`` run wrote, with the bias taken from a scratch copy.

* **The wake deck's 22 ns tail was the deck, not the vtail loop.** Bench ``model`` at slow
  before any change: bias_wake_ns 67.3, relock 61 cycles (41 and 45 at 400 MHz, 49 and 54
  at 533 MHz, 55 and 61 at 600 MHz, late and early). The wake deck tied vctl, with the
  2 pF loop capacitor, to vmid through 1 kohm. vmid is a tap of the 38 kohm swing string
  (about 9 kohm seen from the tap) and drives nothing else in the IP, so the string charged
  2.1 pF with a time constant near 20 ns. vref, two taps up, sagged with it and the replica
  loop followed, so the vtail probe read 3.7% high at 30 ns and 0.9% at 60 ns, decaying by
  about 0.63 each 10 ns. Bench ``bias`` drives vctl from a source and never saw this. Hand
  wake decks at slow (worst of the three tail currents, 1% of the average over four
  periods, ns from en):

  ======================================================  ============  ===============
  wake deck                                               bias as was   fourth pass
  ======================================================  ============  ===============
  as it was (vctl on vmid through 1 kohm)                 67.3          71.7
  vctl from an ideal buffer of vmid                       25.4
  bench bias's whole-IP gate load added, vctl on vmid     69.3
  buffer and gate load                                    30.3          25.2
  ======================================================  ============  ===============

  In the IP the DAC follower holds vctl, and its own wake is fitted by the follower deck.
  The wake deck now copies vmid onto vctl through an ideal buffer and 1 kohm, and carries
  the DAC ladder and the gate load of bench ``bias`` (eight 4-unit tails on vtail, four
  each on ifast, islow and vcp, four 32-unit tails on vtail and one each on ifast and
  islow), because the old deck had a single stage tail on vtail. With the bias as it was,
  bench ``model`` at slow then gave bias_wake_ns 32.7 and relock 45 cycles (37 and 41,
  36 and 43, 36 and 45). rx_wake_ns went from 2.4 to 4.1 and rx_settle_ns from 54.2 to
  57.6 under the heavier vtail. The fourth pass was therefore rejected on the deck's error,
  and it is shorter than the old bias in the corrected deck.
* **Bias settling, fifth pass.** The fourth pass (commit 8693b76) was taken back and
  worked on in hand decks of bench ``bias``. At slow its pulse lasted about 7.5 ns, after
  which islow and ifast came back from about 20% low with the sum loop (vbs some 7 mV
  high at 20 ns) and islow was last within 1%. Attempts at slow, settling in ns from en:

  ====================================================  ======  =====  =====  ====
  change (on top of the fourth pass)                    typ     slow   fast   kept
  ====================================================  ======  =====  =====  ====
  fourth pass                                           15.88   22.32  13.98  yes
  sum amplifier inputs 2 um wide                                21.94         no
  sum amplifier tail 15 uA                                      21.38         no
  no vbs park                                                   35.44         no
  no um park                                                    22.26         no
  pulse resistor XKR l = 62 um                                  20.86         no
  XKR l = 54 um                                                 20.16         no
  XKR l = 46 um                                         12.9    19.62  13.24  yes
  XKR l = 38 um                                                 19.5          no
  XKR 46 um and sum inputs 2 um wide                    19.4    19.1   22.14  no
  vbs park switches 8 um                                        20.46         no
  vbp park feed XKBR l = 8 um                           12.46   19.26  12.88  yes
  and vtail feed XKTR l = 8 um                          17.48   17.74  17.44  no
  and a sum tail of 15 uA with 6 um mirror devices              19.64         no
  ====================================================  ======  =====  =====  ====

  The shorter pulse (3.4 ns typical, 4.2 ns slow) hands over to the loops before the
  parks' small errors grow into the pair's source node. The sum amplifier changes rang or
  moved the sum's offset. With XKR at 46 um, bench ``model`` gave bias_wake_ns 16.9, 27.0
  and 17.7 and relock 39, 45 and 34 cycles (typical, slow, fast). The XKBR row then moved
  the wake to 19.1, 26.3 and 17.7 ns with the same relock, so it trades 2.2 ns of wake at
  typical for 0.4 ns of bias_settling margin at slow, the corner that sets both rows.
* **Result.** ``signoff sim`` of benches ``bias`` and ``model`` with the kept rows:

  ======================================  ===================  ===================  ===================
  figure                                  typical              slow                 fast
  ======================================  ===================  ===================  ===================
  bias.settle_ns, before / after          23.76 / 12.46        28.2 / 19.26         19.38 / 12.88
  bias.sum_error_pct (worst of -40, 125)  2.77                 2.69                 3.17
  bias.power_mw                           0.404                0.324                0.517
  bias.standby_ua                         0.0093               0.121                0.0044
  model.bias_wake_ns                      19.1                 26.3                 17.7
  model.relock_cycles, before / after     49 / 39              61 / 45              41 / 34
  relock at 400 MHz (late, early)         34, 36               37, 41               29, 31
  relock at 533 MHz (late, early)         35, 39               36, 43               32, 34
  relock at 600 MHz (late, early)         33, 37               36, 45               31, 34
  ======================================  ===================  ===================  ===================

  Relock before at typical and fast is the whole sign-off run of 533c093, and at slow a
  run of bench ``model`` on 6a95a04. bias_settling is met at every corner and relock keeps
  15 cycles of margin (at most 49) at every corner and rate. At slow the margin on
  bias_settling is 0.7 ns, and at slow, -40 C and 1.14 V (not a row) settling is 19.98 ns.
  Relock at slow stayed at 45 cycles with bias wakes of 32.7 and 26.3 ns, so it is now set
  by the logic's wake sequence (cp_en about 33 ns after the restart) rather than by the
  bias. The 48-cycle boost was left as it is. The bias's power is unchanged, and over its
  0.4 mW share at fast (0.517 mW at 1.26 V). Standby current rose by about 0.5, 3 and 1 nA
  (typical, slow, fast) from the added park devices, and the bias grew from 83 to 99 MOS
  devices. Bench ``loop`` was not run with this bias.

Pump charge gain, offset and ripple, fifth pass (dll_cp)
--------------------------------------------------------

Figures are schematic figures from ``signoff sim`` runs of bench ``cp`` or ``pfdcp``, or
from hand decks built from the deck of that corner's ``cp`` run, where said. The hand decks
repeat the bench's offset and charge-gain transients with the pump under test and give the
bench's figures to within 0.01 of gain and 0.1 ps.

* **The charge-gain bench ran DN wider at vmid only.** The row is the worst of vlo, vmid and
  vhi and both signs, so bench ``cp`` now runs all six cases. With the pump of 96bba31 the
  row reads 0.959 (typical), 0.869 (slow) and 1.072 (fast), and the six cases span 0.959 to
  1.037, 0.869 to 1.082 and 1.001 to 1.072. pump_ripple is the worst of the same runs and
  became 1.60, 1.51 and 2.03 mV (1.16, 1.17 and 1.39 with four runs), so it was missed at
  fast. pump_match is unchanged (0.408, 0.673 and 0.337%).
* **The sign spread of the charge gain is the pump's own offset at code 0.** With 143 ps of
  net width, an offset of t ps moves the two signs apart by about 2t/143. The code 0 offsets
  of the same runs at vlo, vmid and vhi are -1.8, -8.6 and -3.2 ps (typical), -4.7, -9.2 and
  +7.6 ps (slow) and -0.8, -7.6 and -7.0 ps (fast), and at vmid and vhi they account for the
  spread case by case. The mean of the two signs still moves with vctl and corner: 0.98,
  0.99 and 1.03 at typical, 0.89, 0.92 and 1.02 at slow, 1.03, 1.04 and 1.05 at fast.
* **Where the offset comes from.** Hand deck at typical, vmid, code 7, equal 460 ps pulses,
  with 0 V probes in series with each side's switches. The phases cross at 0.72 V on the
  rising edge and 0.54 V on the falling edge, both below the NMOS halves' threshold of about
  0.9 V at vmid, and the PMOS halves hardly conduct there, so both switches of a side are off
  for some 20 ps. In that gap the source node rises by 71 mV but the sink node falls only
  37 mV, because its falling voltage turns the NMOS halves back on and the sink draws partly
  from dum. The source node's extra charge reaches vctl at the rising edge. UP delivers
  65.5 fC and DN 64.1 fC where 68 fC is due, and the rising edges alone give UP 2.1 fC more.
* **Where the fast ripple comes from.** Hand deck at fast, DN wider from vlo. Over ten
  cycles vctl falls from 0.232 to 0.180 V, below the window, and at each rising edge it jumps
  by 2.2 mV. There the NMOS halves of both vctl switches form a full channel while the PMOS
  halves stay off, and the channel's charge is taken from vctl. dum sits 5 to 12 mV above
  vctl, because the follower's input pair is near the end of its range.
* **Attempts on the charge gain.** The result is the range of the six cases, or the row's
  figure at typical, slow and fast:

  ==  ==================================================  ==================================
  #   change                                              result
  ==  ==================================================  ==================================
  1   XCPU and XCND removed (hand deck)                   every case up by 6 to 9%: slow
                                                          0.925 to 1.070, fast 0.994 to
                                                          1.155
  2   follower tail 40 uA (XA1T 32 um) and a 0.2 pF       slow 0.85 to 1.26, fast 0.97 to
      Miller capacitor (hand deck)                        1.21; the larger tail moves dum's
                                                          offset, which adds a fixed charge
  3   0.2 pF follower Miller capacitor and 0.25 pF        slow 0.915 to 1.129, every case up
      matching Miller capacitor XCM (hand deck)           about 5%
  4   final driver pull-downs 2.5 um, not kept (bench     0.940, 0.881 and 1.092; ripple
      ``cp``)                                             1.80, 1.44 and 2.27 mV
  5   as 4, switches of 3 fingers, replica switches of    slow: mismatch 1.46%, gain 0.880
      1 finger, drivers half as wide (bench ``cp``)       to 1.163; fast: 1.036 to 1.078,
                                                          ripple 1.11 mV
  6   as 5 with switches of 4 fingers and drivers of      slow: mismatch 1.49% (boosted
      two thirds (bench ``cp``)                           code 7 at vlo), gain 0.881 to
                                                          1.140
  ==  ==================================================  ==================================

  Attempt 1 shows that the switch nodes' capacitance takes a share of each step when dum and
  vctl differ at an edge, and that a second effect raises the gain. The matching loop must
  drag the replica node along a vctl ramp, so the sink current errs by three times the
  replica node's charging current for as long as DN is on, which raises the gain for both
  signs. The follower's lag lowers it for both signs, and only the lag moves much with the
  corner. Attempts 5 and 6 narrow the sign spread at fast but break pump_match at slow. With
  the means found, the two signs may differ by about 4% at most, which needs the code 0
  offset within about 3 ps at every point. Open.
* **Attempts on the offset.** Hand decks at typical, the pump's own offset (bench ``cp``
  definition) at vlo, vmid and vhi:

  ==  ==================================================  ==================================
  #   change                                              result (ps)
  ==  ==================================================  ==================================
  0   none                                                code 0: -1.8, -8.6, -3.2;
                                                          code 7: -4.7, -9.6, -4.9
  1   every driver device twice as wide                   code 7: -5.4, -12.4, -3.7
  2   every driver device half as wide                    code 7: -5.2, -9.3, -6.3
  3   final pull-downs 1 um, latch NMOS 0.5 um and latch  code 0: 22.3, 16.5, 6.3;
      PMOS 4 um                                           code 7: 7.9, 4.2, 2.1
  4   final pull-downs 1.5 um                             code 0: 15.0, 1.9, -1.1;
                                                          code 7: 3.6, -3.5, -2.9
  5   final pull-downs 2 um                               code 0: 8.1, -3.0, -2.2;
                                                          code 7: 0.2, -6.2, -3.8
  6   final pull-downs 2.5 um                             code 0: 2.4, -6.4, -2.8;
                                                          code 7: -2.5, -8.1, -4.4
  7   as 6 with half-size dummies on vctl (NMOS on the    code 0: 5.2, -5.3, -2.6;
      complement phase, PMOS on the true phase)           code 7: -1.6, -8.0, -4.9
  8   as 6 with the NMOS dummies alone                    code 0: 8.4, -3.7, -2.4;
                                                          code 7: -0.1, -7.1, -5.0
  ==  ==================================================  ==================================

  Faster edges make the gap's charge larger, not smaller. Weaker final pull-downs lift the
  crossing towards the NMOS threshold and shrink the dip at vmid, but the code 0 offset at
  vlo grows faster than the code 7 one, so each step helps pump_offset and widens the
  gain's sign spread at vlo. Bench ``pfdcp`` at vlo, vmid and vhi:

  ====================  ======================  ======================  ======================
  final pull-downs      typical                 slow                    fast
  ====================  ======================  ======================  ======================
  2 um                  0.99, 4.54, -3.87       2.78, 3.93, -6.58       not run
  2.25 um               2.14, 4.91, -3.19       4.01, 4.29, -5.87       not run
  2.5 um                3.07, 5.27, -2.64       5.08, 4.51, -5.26       1.77, 4.66, -0.29
  2.75 um, dummies      not run                 7.70, 5.65, -3.73       4.32, 6.37, 0.80
  2.5 um, dummies       not run                 6.65, 5.48, -4.37       3.65, 5.98, 0.24
  2.25 um, dummies      3.21, 6.27, -2.56       5.40, 5.21, -5.07       2.90, 5.52, -0.39
  2.5 um, NMOS dummies  not run                 9.57, 9.90, -1.50       6.42, 9.14, 3.61
  ====================  ======================  ======================  ======================

  With 2.5 um pull-downs and no dummies pump_offset is 5.27, -5.26 and 4.66 ps, met at
  every corner with 0.23 ps to spare, and release_wrong_sign stays 0. The spread from vlo to
  vhi at slow is still about 10 ps, so the margin cannot grow without the driver the fourth
  pass named, which gives each switch half its own make-before-break. This change was not
  kept, because it breaks pump_ripple at fast (below).
* **Attempts on the fast ripple.** The dummies take the channel charge back: the fast case
  of DN wider from vlo falls from 2.27 to 1.61 mV (bench ``cp`` with attempt 7 above: 1.21 mV
  at slow, charge gain 0.872 at slow and 1.077 at fast; with 2.25 um pull-downs 1.55 mV and
  0.932 at typical) and to 1.19 mV with the NMOS dummies alone (hand deck). Both load the
  switch phases, though, and move pump_offset by 1 to 4 ps at vmid, beyond what the
  pull-downs can take back (table above). Switches of three or four fingers cut the ripple
  to 1.11 mV at fast but break pump_match at slow (attempts 5 and 6 on the gain). pump_ripple
  with the kept pump is 1.80, 1.44 and 2.27 mV, missed at fast in a case that runs vctl up
  to 52 mV below vlo. Open.
* **Ripple runs outside the window.** The DN-wider run from vlo and the UP-wider run from
  vhi moved vctl up to 52 mV beyond the window, where the loop never works. Bench ``cp`` now
  starts those two runs inside the window by their expected travel (10.5 steps from the
  measured currents and capacitance), so that their measured cycles end at vlo and vhi.
  Hand decks of the fast ``cp`` deck, per run: with the 2.5 um pull-downs the DN-wider run
  ending at vlo still gives 2.05 mV of ripple, with the pump of 96bba31 1.82 mV.
* **Kept.** The pump of 96bba31, with the six-run bench above. Bench ``cp``
  (``signoff sim``, typical, slow and fast): charge_gain 0.959, 0.871 and 1.075 (missed at
  slow and fast; the six runs span 0.959 to 1.040, 0.871 to 1.082 and 1.001 to 1.075),
  ripple 1.46, 1.42 and 1.82 mV, mismatch 0.408, 0.673 and 0.337%. pump_offset stays at
  5.91, 6.85 and 5.33 ps (bench ``pfdcp`` of 533c093, the pump unchanged since), missed at
  typical and slow. Both rows stay open until the driver with a make-before-break for each
  switch half is built.

Bench run time (interp, spacing, dac)
-------------------------------------

The three benches took 675 s (``interp``), 292 s (``spacing``, one run) and 389 s (``dac``)
of CPU at typical, and the whole CI run has to come under 200 minutes of CPU. Figures are
schematic figures from ``signoff sim`` runs of the named bench, or from hand decks copied
from the deck such a run wrote, where said. CPU times are the user time of the ngspice run
(``/usr/bin/time``) on the shared 8-core machine.

Where the time went:

* Every operating point in the three benches fails plain Newton iteration and finishes by
  dynamic gmin stepping. In a hand deck of the DAC with nine taps, ``option noopiter``
  (gmin stepping at once) took 13.4 s against 20.0 s, with every tap the same to six
  digits. KLU alone gave 14.0 s and both together 14.1 s.
* The transients are limited by the maximum step, not by the truncation error. The
  ``interp`` search runs took 1116 points for 10.4 ns at 10 ps, its code ramp 35413 points
  for 611 ns at 20 ps, and each DAC transient 3014 points for 30 ns at 10 ps. Nearly all of
  the 16% above the step limit in the code ramp comes from the clock source's corners, after
  each of which ngspice restarts from a step of a tenth of the gap.
* Device evaluation takes about 90% of a time point (7.4 of 8.2 s of transient time in a
  6 ns ``interp`` hand deck, at about four Newton iterations a point). KLU halves the factor
  and solve time, which is 7% of the run. Saving only the timed nodes changes the time very
  little but takes the memory from 820 MB to about 100 MB.
* KLU is not kept. With it, the gmin stepping of ``spacing`` mismatch sample 1 and of
  ``interp`` at fast met singular matrices (xstage0.cap0p, xrx.tail_a and others) and had to
  retry its steps. The runs with the default solver listed below met none.

Interpolator bench, typical (step changes against the run before, over all 128 steps):

==  ===========================================================  ======  =========  ==========
#   change                                                       CPU s   DNL (LSB)  step rms
==  ===========================================================  ======  =========  ==========
0   before                                                       675     0.3136
1   codes 16 periods after the alignment edge instead of 64,     419     0.696      4.7 ps
    alignment edge from the last search run, search ending
    within 0.02 ps, search at 20 ps, code ramp at 40 ps
2   as 1, search at 10 ps, code ramp at 30 ps                    488     0.355      2.0 ps
3   as 1, code ramp at 20 ps                                     551     0.3136     0.10 ps
4   as 3 without KLU, step 127 ending at a second code 0 (kept)  563     0.3136     0.10 ps
==  ===========================================================  ======  =========  ==========

Attempts 1 and 2 are hand decks, 3 and 4 are ``signoff sim``. All four run with
``noopiter`` and only the timed nodes saved, and 1 to 3 with KLU (below). The step rms of
attempt 4 leaves out step 127, which moved by 0.46 ps.

* Attempts 1 and 2: the output edge moves by T/128 a code against the clock, whose corners
  reset the time grid every period, so at a step of 30 ps the grid falls alternately early
  and late on the edge, and even and odd steps came out about 2 ps apart. At 40 ps the steps
  ran from 4.7 to 24.9 ps. The code ramp stays at 20 ps. With 20 ps in the search the line
  was set 0.014 ps from the 10 ps result (938.077 against 938.091 ps), and vctl moved by
  0.14 mV.
* Attempt 3 moved no step by more than 0.3 ps, and 0.1 ps is the resolution of the measured
  edge times (``meas`` keeps seven digits). The worst step is still code 95 (19.25 ps).
  The alignment edge now comes from the 10.4 ns search run instead of a 14 ns run, where the
  receiver's corrector has not settled, so the edges land 3.58 to 3.59 ns after their code
  change instead of 3.61 to 3.62 ns; they still lie inside their one-period windows.
* Attempt 3 at slow (without KLU): DNL 0.441 LSB against 0.420, because step 127 grew from
  20.8 to 21.12 ps, while fast gave 0.2595 against 0.259. Step 127 ran from code 127 at the
  end of the ramp back to the first code 0, and that code 0 now comes only 16 periods after
  the search's last edge. Fix (attempt 4, kept): the ramp runs one pitch longer and ends with
  code 0 again, and step 127 ends at that code 0, two periods after code 127 like every
  other step. Steps 0 to 126 at slow came out the same to the last digit, and step 127 fell
  to 19.75 ps, so the first code 0 sat 1.36 ps later than the last one. The 20.8 ps of the
  run before was therefore mostly drift over the whole ramp at slow (about 1 ps from its
  first code 0 at about 130 ns to the end, from a node we have not found), not a step of
  the interpolator: interp_dnl at slow is now 0.375 LSB, set by code 79 (20.15 ps), the
  last step before ph2_n.
* interp stays above 300 s. The code ramp alone is 128 codes of two periods (482 ns) at
  20 ps, about 28000 points at about 16 ms each.

``signoff sim`` of bench ``interp`` with the kept bench, against README's run of 533c093
(CPU before: this section's typical run, and the last whole run at slow and fast):

==========  ================  ================  ================
figure      typical           slow              fast
==========  ================  ================  ================
DNL (LSB)   0.314 / 0.314     0.420 / 0.375     0.259 / 0.2595
monotonic   1 / 1             1 / 1             1 / 1
CPU s       675 / 563         693 / 547         819 / 587
==========  ================  ================  ================

At typical step 127 went from 18.42 to 17.95 ps and every other step moved by at most
0.3 ps (0.10 ps rms), with code 95 (19.25 ps) still the worst. At fast step 127 went from
17.37 to 17.15 ps with the new wrap and the worst step is code 2 (18.37 ps) in both. The
three runs met no singular matrix. Runs on the shared machine vary by about 15% in CPU
time: the same slow deck without the wrap change took 460 s.

Spacing bench, hand decks of one run at typical with a 53% clock and no mismatch: 292 s
before, 187 s with ``noopiter``, KLU, only the timed nodes saved and a step of 20 ps instead
of 10 ps in the search and long runs (the kept bench drops KLU). Both took band 1, five
search runs and two long runs. The phases are differential CML crossings with edges of about 350 ps, so the coarser step
moved no phase error by more than 0.06 ps, and max_error_ps stayed at 5.287 ps:

======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ===========
step    ph1    ph2    ph3    ph4    ph1_n  ph2_n  ph3_n  ph4_n  vctl   high time
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ===========
10 ps   1.33   1.23   0.88   0.01   3.62   3.92   4.52   5.29   0.4422  2.58
20 ps   1.28   1.23   0.82   0.01   3.63   3.95   4.52   5.29   0.4420  2.64
======  =====  =====  =====  =====  =====  =====  =====  =====  =====  ===========

Errors and the line input's high time against T/2 in ps, vctl in V.

DAC bench: the 64 tap operating points and the standby points run with ``noopiter``, and
the transients take a step of at most 50 ps instead of 10 ps. The settling and wake times
are now interpolated between the two time points on either side of the last exit from the
1 LSB band instead of taken at the last point outside it, which had read up to one step
early. The first DAC rests in standby during the two wake runs, which it does not reach
(the two circuits share only ideal sources). Typical, the 10 ps column from the ``signoff
sim`` run before, the others from hand decks of the new bench:

======================  =======  =======  =======
figure                  10 ps    20 ps    50 ps
======================  =======  =======  =======
settle_up_ns            5.891    5.900    5.909
settle_down_ns          6.535    6.536    6.537
offset_mv               1.6198   1.6198   1.6196
wake_ns                 29.753   29.761   29.766
CPU s                   389      253      182
======================  =======  =======  =======

The taps, leakage and standby current are the same to the digits printed.

``signoff sim`` of bench ``dac`` at each corner, before (settling from README's run of
533c093 and this section's typical run, offset and wake from the DAC notes above) and after:

================  ===============  ===============  ===============
figure            typical          slow             fast
================  ===============  ===============  ===============
settle_ns         6.535 / 6.537    8.20 / 8.205     6.14 / 6.139
offset_mv         1.620 / 1.620    2.14 / 2.142     1.57 / 1.565
wake_ns           29.75 / 29.77    40.19 / 40.20    21.43 / 21.45
CPU s             389 / 167        333 / 138        343 / 130
================  ===============  ===============  ===============

The CPU before at slow and fast is that of the last whole run (on a loaded machine), and the
three runs after took 435 s together. dac_settling is met at every corner, as before.

``signoff sim`` of bench ``spacing`` at typical with the kept bench, against README's run of
533c093:

==========================  ===============  ====================================
figure                      before           after
==========================  ===============  ====================================
phase_spacing, 10 samples   11.1 to 61.9 ps  11.15 to 61.76 ps
duty_spacing, 47% / 53%     1.33 / 5.29 ps   1.34 / 5.29 ps
CPU s a run                 256 to 396,      172 to 255,
                            288 and 274      246 and 223
                            at 47% and 53%   at 47% and 53%
==========================  ===============  ====================================

Samples 1 to 10 gave 60.68, 27.13, 17.67, 33.17, 47.72, 38.40, 18.64, 11.15, 61.76 and
31.62 ps, every one in band 1 after five search runs and two long runs, with the line
input's high time drifting by at most 0.29 ps over the last three periods. The runs before
kept no figure for each sample. A hand deck of the bench before on sample 1's deck (same
seed) gave 60.70 ps in 335 s against 60.68 ps in 209 s, with every phase within 0.06 ps
and vctl 0.2 mV apart. The twelve runs took
2543 s together (212 s a run), still above the 150 s aimed at. Eleven operating points
remain, and the two long runs of 16 periods, which the corrector's settling needs, hold 64%
of the time points (4462 of 7012 in the hand deck at 53%).

Pump headroom and replica swing (dll_cp, dll_bias)
--------------------------------------------------

Figures are schematic figures from ``signoff sim`` runs, or from hand decks copied from the
deck such a run wrote, where said. CPU times are ngspice user time on the shared machine,
which ran at a load of 8 to 12 on its 8 cores, so they vary by about 15%.

Pump amplifiers at vhi
~~~~~~~~~~~~~~~~~~~~~~

* **Tails out of saturation near vhi.** Hand deck from bench ``cp`` at slow, -40 C and
  1.14 V, vctl forced to vhi (0.528 V), code 7, UP and DN off. The dummy follower's tail had
  0.098 V across it against a saturation voltage of 0.147 V and carried 14.3 uA of its
  17.5 uA, and the matching amplifier's tail 0.064 V and 11.5 uA. The input pairs needed
  0.512 V (follower, 20/1 um) and 0.546 V (matching amplifier, 8/1 um) of VSG, with
  vdd - vhi = 0.612 V. With UP held on the follower also lost dum by 38 mV, because at this
  corner its 12-unit pull-up gives about 90 uA against the 111 uA sink that draws from dum
  while DN is off. That is a static case only: in the loop the sink draws from dum for
  at most a pulse width.
* **Budget.** Each change in the same hand deck, as pair VSG plus tail saturation voltage
  against 0.612 V:

  =============================================  ============  ==============  ===========
  change                                         pair VSG (V)  tail vdsat (V)  margin (mV)
  =============================================  ============  ==============  ===========
  none (follower, matching amplifier)            0.512, 0.546  0.147           -47, -81
  pair wells at their sources                    0.498, 0.539  0.147           -33, -74
  and tails at a quarter of the current density  0.503, 0.551  0.105           +4, -44
  and both pairs 20/1 um                         0.503         0.105           +4
  both pairs 40/1 um                             0.471         0.105           +36
  both pairs 20/0.5 um (kept)                    0.483         0.105           +23
  =============================================  ============  ==============  ===========

  Complementary pairs and a level shift were not built. At this corner an NMOS pair needs
  about 0.55 V at its gates with its tail in saturation (an estimate from the amplifiers' NMOS
  loads in the same deck, not simulated as a pair), so it takes over only near vhi,
  and a PMOS source follower ahead of an NMOS pair needs the same headroom at its own
  current source as the PMOS pair does. The budget is therefore met on the PMOS pair itself.
  The tails get a diode of their own (32/1 um at 10 uA, a second unit device on vcpf, and a
  1.1 pF wake kick like the one on nbias), because moving nbias's diode to a lower density
  would have needed a pull-up four times wider. With the kept pump the tails have 0.129 V
  across them at vhi at this corner and carry 16.8 uA.
* **Wake.** Hand deck of the typical ``cp`` deck with en rising at 5 ns and the bias already
  on, time from en until each node stays within 5 mV of its final level, old pump / kept
  pump: nbias 65.9 / 65.0 ns, vbn 45.3 / 45.3 ns, dum 22.8 / 24.7 ns, and the new tbias
  56.7 ns.
* **Wider pairs raise the charge gain.** Short deck with the six net-charge runs of bench
  ``cp`` at typical (76 s each), range of the six gains:

  ==  ==================================================  ==================
  #   pairs (follower, matching amplifier)                charge gain
  ==  ==================================================  ==================
  0   20/1 and 8/1 um, wells at vdd (pump before)         0.959 to 1.040
  1   40/1 and 40/1 um                                    1.086 to 1.169
  2   40/1 and 8/1 um                                     1.041 to 1.114
  3   20/1 and 8/1 um, wells at the sources               0.978 to 1.053
  4   20/0.5 and 20/0.5 um (kept)                         0.995 to 1.076
  ==  ==================================================  ==================

  Row 0 is the README's run. Rows 1 to 4 have the tails on their own diode and the wells at
  the sources. The 40/1 um pairs give the most headroom but put two to five times the old
  gate area on dum, vctl and the replica node, and every gain rises with it. The 20/0.5 um
  pairs have 10 um2 of gate against the old 20 um2 (follower) and 8 um2 (matching
  amplifier), and leave 23 mV.
* **Result.** Bench ``cp`` with the kept pump:

  ================================  ==============  ==============  ==============
  figure                            typical         slow            fast
  ================================  ==============  ==============  ==============
  mismatch_pct, before / after      0.408 / 0.299   0.673 / 0.460   0.337 / 0.242
  charge_gain, before / after       0.959 / 1.078   0.871 / 1.168   1.075 / 1.100
  six gains, after                  0.996 to 1.078  0.942 to 1.168  1.026 to 1.100
  ripple_mv, before / after         1.45 / 1.46     1.42 / 1.34     1.82 / 1.82
  offset_ps (code 0 and 7), after   -9.12           9.52            -8.10
  ================================  ==============  ==============  ==============

  At slow, -40 C and 1.14 V (new row pump_match_at_vhi) mismatch_at_vhi_pct is 0.031%, at
  the first sweep point at or above vhi, and the window's mismatch is 0.276% against 0.473%
  before. pump_match, pump_ripple and pump_match_at_vhi are met. The charge gain's sign
  spread grew at vhi: at slow the code 0 offset at vhi is 9.5 ps (7.6 ps before), and the
  DN-wider run from vhi gives 1.168. At fast every gain rose by 2 to 5%. At fast, -40 C and
  1.14 V mismatch_at_vhi_pct is 0.159% and the ripple 1.61 mV. The pump has 78 MOS devices
  instead of 75.
* **Bench time.** Bench ``cp`` took 139 s at typical with the 40/1 um pairs, and 147 s at
  slow, -40 C and 1.14 V with the kept pairs. Its seventh offset run, which only checked the
  offset's slope, was dropped. Without it the typical deck took 144 s by hand at a load of 7,
  and the ``signoff sim`` pairs of a corner and its run at -40 C and 1.14 V took 348 s
  (typical), 331 s (slow) and 323 s (fast) together.

pump_offset figure
~~~~~~~~~~~~~~~~~~

* **The bench took the errors in one order.** Bench ``pfdcp`` ran -20, 0 and +20 ps one
  after another in one transient, so each error inherited the dummy follower's lag from the
  one before (35.5 against 29.5 ps with the first pump, above). Every error now runs from its
  own reset at -20 and +20 ps, cycles 1 and 2 settling and cycles 3 to 5 measured, and the
  zero-charge error is where the line through the two changes per cycle crosses zero. The
  release sweep's step cap went from a fiftieth to a twentieth of the period. Its 24 cases keep
  their signs, and the vctl moves changed by under 10% against a fiftieth. With the kept pump:

  ====================  ======================  ======================  ======================
  figure                typical                 slow                    fast
  ====================  ======================  ======================  ======================
  vlo, vmid, vhi (ps)   2.33, 6.08, -3.38       5.55, 3.42, -4.87       1.27, 4.96, 0.36
  pump_offset (ps)      6.08                    5.55                    4.96
  release_wrong_sign    0                       0                       0
  CPU s                 85                      80                      106
  ====================  ======================  ======================  ======================

  A first attempt ran each error to 10.6 ns, which ended before the sixth pump cycle (the
  first one comes at 2.45 ns), so no offset was printed. The runs now end at 12.2 ns. The
  bench took 129 s at typical with the release step cap at a fiftieth of the period, 101 s
  with a 25th and 85 s with a twentieth (121 and 106 s at fast), against 187, 152 and 198 s
  before (earlier notes). The offset part is unchanged by the cap.
* **The new figure with the old pump.** Hand deck of the typical ``pfdcp`` deck above with
  the pump and bias of ebe3c44: 3.18, 6.19 and -2.89 ps at vlo, vmid and vhi (92 s), against
  5.91 ps from the old bench. Taking each error from its own reset moves pump_offset by
  0.3 ps at typical, and the new pump takes 0.1 ps of it back.
  pump_offset stays pending: the pump's own offset at vmid (-8 to -9 ps at codes 0 and 7)
  still needs the driver that gives each switch half its own make-before-break.

Replica swing
~~~~~~~~~~~~~

* **The replica's unit ran at another current density.** Bench ``bias`` now holds a line
  stage's fast gate switched (in_p at vdd, in_n a third of vdd lower) on buffered copies of
  vtail, ifast and islow, and prints each gate's swing (both sides' drop from vdd, its whole
  tail current in one load) against the replica's. The old replica, a 4/0.13 um input device
  at 25 uA over a w = 0.5 um resistor, in that bench (hand decks): 0.412 V against 0.376 V for
  the stage at typical (-8.7%), 0.376 V against 0.342 V at slow, -40 C and 1.14 V (-9.1%).
* **Fix.** The replica is one 25 uA unit of the stage pair at its density: a 0.5/0.2 um
  device (an eighth of the 4/0.2 um pair device), one tail unit and eight 2 kohm stage-load
  segments (rppd w = 1 um, l = 7.2 um) in series. The PMOS reference's two replica devices
  and the sum loop's replica load follow it, and the bench's tail loads use stage-density
  input devices. swing_error_pct, the worse of the fast and slow gates (row
  bias_swing_match, at -40 and 125 C at 1.14 V):

  ======================================  =============  =============  =============
  figure                                  typical        slow           fast
  ======================================  =============  =============  =============
  swing_error_pct, row (worst)            1.00           1.38           0.95
  swing_error_pct, nominal                0.82           1.26           0.57
  bias.settle_ns, before / after          12.5 / 16.5    19.3 / 16.7    12.9 / 16.8
  bias.sum_error_pct, before / after      2.77 / 4.18    2.69 / 4.41    3.17 / 4.05
  bias.power_mw, before / after           0.404 / 0.417  0.324 / 0.336  0.517 / 0.530
  CPU s (three runs)                      36             33             34
  ======================================  =============  =============  =============

  bias_steering_sum stays met with less margin, set at -40 C at every corner.
* **Settling 23.9 ns at slow.** Bench ``bias``, first pass of the fix: 12.7 ns typical and
  9.6 ns fast, but 23.9 ns at slow, with islow last. Hand decks of the slow enable transient
  (settling in ns): the old replica 20.2, the old input device alone 21.7, the old sum-loop
  load 23.4, the old bench loads 23.0, a two-unit replica 24.2. vtail now settles at 0.505 V
  against 0.489 V, 16 mV above the level where the start-up pulse parks it, and creeps up
  after the pulse. The park's feed resistor XKTR set it: l = 10, 9, 8, 7, 6 and 5 um gave
  23.9, 23.2, 21.8, 16.7, 19.9 and 23.2 ns. It is now 7 um.
* **Differential swing at 125 C.** At typical, 125 C and 1.14 V the fast gate's
  differential swing is 0.379 V against the replica's 0.407 V, because with a third of vdd at
  its input the off side still conducts. The whole tail current matches the replica within
  1%, so this is the stage pair's switching, not the replica, and it is left open for the
  line.
* **Line delays.** Bench ``line`` with the new replica, before (README's run) / after:

  ======================  ================  ================  ================
  figure                  typical           slow              fast
  ======================  ================  ================  ================
  range_low (MHz)         273 / 276.6       278 / 277.3       297 / 300.5
  range_high (MHz)        1068 / 1051       836 / 831.1       1218 / 1187
  band_overlap (%)        100 / 100.3       98.6 / 98.8       100 / 100.4
  x_400mhz_band7          0.616 / 0.613     0.598 / 0.591     0.659 / 0.656
  CPU s                   158               159               194
  ======================  ================  ================  ================

Not run: bench ``loop``, ``model`` (whose pump and wake decks use both blocks and the bench
tail loads), ``spacing``, ``interp`` and ``rx``, and ``cp`` and ``pfdcp`` at the crossings
other than slow, -40 C and 1.14 V.

Model gain
----------

The model's per-cycle gain sat 4 to 19% below the transistors' (model_gain). We split the
loop's gain into the pump's and the line's, in the transistor run and in the fit, and found
the pump's fit low. Every figure below is at typical unless stated. Transistor figures are
schematic figures of bench ``loop`` (``benches/loop_run.py`` run by hand with the typical
header and netlist that ``signoff sim`` wrote, 50% duty only, because ``signoff sim`` also
starts the 47% and 53% runs). Model figures come from the fit of the named run.

* **Where the gain goes.** Loop run ``build/scratch/loop_typ`` (blocks of ebe3c44, the
  baseline): vctl and the phase error of each cycle after the rate step give 0.032 to 0.036
  mV of vctl a ps of error (pump, code 1) and 3.0 to 3.1 ps of delay a mV (line, band 2), a
  product of 0.099 to 0.108 a cycle, with 0.110 fitted to the whole step (schematic
  figures, cycles 1 to 25 after the step). The model of the same run used 0.0280 mV a ps
  at code 1 and 3.01 ps a mV at 405 mV (model figures), so the line agreed within 3% and
  the pump was 15 to 20% low. Its step response gave 0.0899, 18.5% low.
* **Cause: the pump's fit.** Hand runs of the pfdcp deck of that run at codes 1 and 3,
  stretched to 20 cycles (schematic figures, mV a cycle):

  ======================  ==================  ==================  ================
  code 1, error           cycles 2 to 5       later cycles        gain, mV a ps
  ======================  ==================  ==================  ================
  ±100 ps                 -2.65 / +2.98       -2.87 / +3.17       0.0281 / 0.0302
                                              (8 to 18)
  ±50 ps                  –                   -1.38 / +1.76       0.0314
                                              (5 to 9)
  ±30 ps                  –                   -0.79 / +1.18       0.0327
                                              (8 to 18)
  ======================  ==================  ==================  ================

  The steps grow by 6 to 8% over the first four pulses after the PFD's release, as the
  pump's switch nodes settle (code 3: 4.07 against 4.30 mV early, 3.62 against 3.92 mV
  late), and the charge a ps of error is 8% lower at ±100 ps than at ±30 ps. The deck read
  cycles 2 to 5 at ±100 ps, so it missed both. The scaling from code 3 to code 1 by the UP
  current holds (0.735 measured against 0.727).
* **Fix.** The pfdcp deck now reads cycles 5 to 9 at ±30 ps, near the lock point, where a
  step response spends most of its cycles. The fit gives 0.0321 mV a ps at code 1
  (``build/runs/model_typ_2``). The model's step response against the baseline's
  transistors then gives model_gain 5.97% and model_agreement 3.56%, and the loop run
  ``build/scratch/loop_typ_new`` (this tree) gives model_gain 5.66% (0.1039 against
  0.1102), model_agreement 3.44% and a phase error of 5.27 ps. At fast the loop run
  ``build/scratch/loop_fast`` gives model_gain 0.23% (0.1348 against 0.1345),
  model_agreement 6.26% and 7.84 ps, against 14.6% before (README's run of e7a2bb8). At
  slow ``build/scratch/loop_slow`` gives model_gain 8.31%, now with the model above the
  transistors (0.0655 against 0.0604), model_agreement 4.91% and 15.3 ps, against 4.13%
  before. The pump's start-up and curvature differ by corner, so one error point does not
  fit all three equally well, but every corner is within the 10% aimed at.
* **Bandwidth and the pump table.** With the corrected gain and the old table (5, 2, 1, 1,
  1, 0, 0, 0), bandwidth_max was 11.8 MHz at typical (band 0 at 600 MHz, code 5) and
  13.44 MHz at fast (band 1 at 600 MHz, code 2) (``model_typ_2``, ``model_fast_1``). The
  table is now 4, 1, 1, 1, 1, 0, 0, 0. Band 7 at 400 MHz at fast runs at code 0, the
  lowest, and gives 12.7 MHz, so no table meets bandwidth_max there. The charge of code 0
  must fall by at least 6% (a smaller code-0 current or a larger loop capacitor), which
  belongs to the pump. The row is pending.
* **Wake with the line.** The wake deck now drives the reference stage and the line (band
  2), so that servos inside dll_line are in the wake. The line's rising and falling delays
  to ph4 settle within 5 ps 23.4, 60.2 and 15.8 ns after bias_en at typical, slow and fast,
  against 23.5, 37.7 and 19.7 ns for the tail currents (``model_typ_2``,
  ``model_slow_1``, ``model_fast_1``). At slow the receiver's duty recovery moves the
  rising and falling delays by +46 and -60 ps at about 20 ns. The model's bias wake is now
  the later of the two, which raises relock at slow from 43 to 56 cycles (model figures).
* **Loop CPU.** The loop run refitted every band, 180 to 240 s of decks that the model bench
  had run. It now fits only the band that it preloads, and the rate deck no longer repeats
  the delay sweep's 400 MHz points (the same delays to 0.01 ps in band 2). The loop's fit
  took 104 s of CPU and the whole bench 606 s at typical, against 670 s before (ngspice 501 s
  against 457 s for fewer time points, on a machine with a load of 10 to 13). At fast it
  took 122 s and 621 s, and at slow 85 s and 558 s. ngspice's own time sets the rest, so
  the 550 s aimed at holds only on a machine as quiet as that of the last whole run (about
  450 s of ngspice a corner).

  Model bench after the fix, with the retuned table (``signoff sim`` of bench ``model``,
  runs ``build/runs/model_CORNER_final``, model figures; CPU on a machine with a load of 8
  to 13):

  ================  =======  =====  =====
  figure            typical  slow   fast
  ================  =======  =====  =====
  bandwidth_min     7.37     5.56   11.10
  bandwidth_max     10.61    6.52   12.68
  relock            39       56     36
  logic_failures    0        0      0
  CPU s             237      179    266
  ================  =======  =====  =====

Receiver duty loop on the line input (dll_rx, dll_top, bench rx)
----------------------------------------------------------------

The receiver's duty corrector now senses line_p/line_n, the reference stage's outputs, through
two new ports (sense_p, sense_n) instead of its own outputs, so one loop corrects the receiver
and the reference stage together and the reference stage has no servo. Bench ``rx`` now times
the duty at the line input with the reference stage, the first line stage, the PFD's and the
guard's converters, the guard's samplers, the dummy gates and the wire that dll_top puts there,
for 47, 50 and 53% input duty at 400, 533 and 600 MHz. Every figure below is a schematic
figure. Hand decks were built from the deck that ``signoff sim`` wrote (build/scratch/h1 with
the corners' model lines swapped in by hand, build/scratch/h2 for the range).

The sense pair is 28/1.8 um (50 um2), about 0.78 mV of sigma Vos at 3.9 mV um a device. The
first stage's loads are 1 by 77 um rppd (about 0.15 mV at the input). The second stage's
4 um2 pair is divided by a first-stage gain of about 4 and adds about 0.7 mV, so the whole
corrector is near 1.1 mV (about 2.5 ps of high time at 533 MHz). These are estimates from the
kit's mismatch parameters, not a Monte Carlo run of the corrector.

* **Sense pair at 6 uA on 60 kohm rings.** Bench ``rx``, typical (build/runs/rx_a1_typ),
  sense pair 20/2.5 um on 60 kohm loads, second pair 4/1 um, 384 fF across the averaging
  pair: rx_duty 0.213%, and the wake reached 30.9 ns at 600 MHz. A hand deck at 533 MHz and
  53% showed the duty ringing with a period of about 24 ns. The first stage's pole (60 kohm
  on the second pair's gates and the wide drains) had come close to the loop's crossover.
  The same run voided its figures because the cycle loop measured past the end of the run,
  so the loop now stops 1.3 periods before the end.
* **First stage out of headroom at slow.** Hand decks, 533 MHz, 53%, first stage 30 kohm at
  12.5 uA a side: 50.13% at typical and well damped, but 50.56% at slow. The sense pair's
  drain sat 0.17 V above its source at 125 C and its gain fell to about 2. With 20 kohm
  (0.25 V drop) the drain has 0.29 V and the duty reached 50.19% at slow.
* **Gain spread between the corners.** The three gain stages (sense pair, second pair, offset
  pair) run near weak inversion, where each gain falls with temperature, and the loop gain
  also falls with the period because a fixed time shift is a smaller duty at 400 MHz. The
  loop is about four times faster at fast and 600 MHz than at slow and 400 MHz, and the duty
  is sampled once a cycle, which adds about a period of delay. Hand decks at 533 MHz and 53%
  traded the averaging capacitor against this: 294 fF settled slowly at slow (50.8% after
  28 ns, and at 400 MHz and 47% the duty crept from 46% to 49.6% over 45 ns), 150 fF rang at
  fast (45.7%, 52.4%, 49.2% before settling). A 40/1.25 um sense pair with a 4/2 um second
  pair rang at fast with 216 fF (47.0%, then 51.4%). The kept corrector uses 216 fF with the
  28/1.8 um sense pair and the 4/1 um second pair.
* **Settling time of the bench.** The first kept runs gave each rate 30 ns after en before
  the six measured cycles. At slow, 400 MHz and 47% the duty was still drifting (49.55%
  measured against about 49.66% settled in a longer hand deck), so the runs at 400 MHz now
  get 36 ns and those at 600 MHz 28 ns.
* **Bench over its CPU budget.** Nine runs with a 20 ps step cap took 199 and 222 s at
  typical (build/runs/rx2_typical, build/runs/rx3_typical, on a machine with eight runs at
  once) against 200 s. A hand deck at 533 MHz and 53% gave 27.2 s with a 20 ps cap and
  21.4 s with 30 ps, with the settled duty within 0.02% (40 ps left 0.1% of cycle-to-cycle
  scatter). The bench now caps the step at 30 ps and averages the last five cycles.
* **Crossing found ahead of its start.** Bench ``rx``, fast, with the 30 ps cap
  (build/runs/rx4_fast): right after en, with line_p and line_n still together, a measure
  with TD returned a falling crossing 0.27 ns before its start, the same rising edge came
  back as the next one, and the period divided by zero. Five runs gave 97% and the figures
  were void. Such a cycle is now dropped and the count restarts from the next rising
  crossing.

Bench ``rx`` with the kept corrector and bench (build/runs/rx5_typical, rx5_slow, rx5_fast),
against the bench before (README's run of e7a2bb8, receiver output at 533 MHz only). Duty
errors are the worst of 47, 50 and 53% input at each rate, in %. rx_wake is taken at
533 MHz as before, and the worst wake over all nine runs is printed beside it:

======================  ===============  ===============  ===============
figure                  typical          slow             fast
======================  ===============  ===============  ===============
duty error, 400 MHz     0.187            0.396            0.114
duty error, 533 MHz     0.143            0.275            0.100
duty error, 600 MHz     0.101            0.245            0.087
rx_duty before / now    0.142 / 0.187    0.182 / 0.396    0.145 / 0.114
rx_wake before / now    10.3 / 10.5 ns   21.7 / 18.2 ns   12.1 / 17.9 ns
wake, all nine runs     14.2 ns          24.4 ns          17.9 ns
CPU s of the bench      143              146              146
======================  ===============  ===============  ===============

The old bench took 161 s at typical in this session (build/runs/rx_base_typ).
The receiver draws 0.577 mW at typical against 0.562 mW, from the two stages that now take
25 uA each. The worst case is 400 MHz with a 47% clock at slow, where the loop gain is
lowest, with 0.1% to spare. With about 1.1 mV of corrector offset (about 0.13% at the line
input) a mismatch sample can come close to the limit there, and the rx bench has no
mismatch samples.

Correction range, hand decks with a 35% and a 65% clock (±375 ps of high time at 400 MHz,
±250 ps at 600 MHz), 34 ns after en. The residual grew about in proportion to the input error, so the offset
pair was not at its limit in any of them, and at slow and 400 MHz the duty was still moving
toward 50%. These are lower bounds on the range.

=========  =========================  =================
corner     400 MHz                    600 MHz
=========  =========================  =================
typical    -356 / +357 ps             -242 / +241 ps
slow       at least -308 / +314 ps    -230 / +229 ps
fast       -370 / +369 ps             -245 / +244 ps
=========  =========================  =================

Spacing bench, hand copies of the typical deck with the kit's mismatch models and seed 1,
one run each, the receiver before (build/scratch/sp0, 274 s of CPU) and after
(build/scratch/sp1, 226 s):

=======================  ======  =====
figure (ps)              before  after
=======================  ======  =====
input_high_error_ps      -9.13   2.45
line_max_error_ps        29.4    31.6
max_error_ps             20.3    34.0
=======================  ======  =====

The line input's high time, which every complement phase carries, moved from 9.1 ps to
2.5 ps off T/2, so the receiver no longer adds a common error of its own size. The largest
phase error grew, because in this sample the old receiver's short high time happened to
offset the line stages' own errors (ph4_n 20.3 ps before, 34.0 ps after). Those stay for the
stage servos. The seed is not claimed to match a sample of README's run.

Spacing bench without mismatch at typical, the row duty_spacing (build/runs/spacing_duty at
47%, 235 s of CPU including 33 s of a 53% run stopped because it ran beside it, and
build/runs/spacing_duty53, 182 s): 1.80 ps at 47% and 7.31 ps at 53% against 1.34 and
5.29 ps before, still met (at most 15 ps). At 53% the line input's high time is 4.3 ps long,
the corrector's residual at finite gain, and the largest error is on a complement phase.

Model bench at typical (build/runs/model, 263 s of CPU), whose wake deck now carries the
reference stage between the receiver and line_p/line_n: rx_wake_ns 3.95, rx_settle_ns 20.7,
relock 38 cycles (39 in README's run), bandwidth 6.76 to 10.26 MHz. The wake fit still reads
the receiver's edges and settling.

Not run: the loop at any corner or duty, interp at any corner, the spacing bench's ten
samples, and the model bench at slow and fast. The receiver's change moves all of them, and
their rows (lock_typical, lock_corners, static_phase_error, model_agreement, interp_dnl,
interp_monotonic, phase_spacing, bandwidth, relock) still stand on README's run.

Logic repairs and the interpolator bench
----------------------------------------

Logic
~~~~~

Every logic figure below is a model figure from ``python3 benches/logic/run.py`` on its
three typed-in parameter sets, and each failing case was run once on the logic before the
repair (or on a deliberate mutant for a check that had no repair behind it).

* **A trim write jumped the interpolator over phases** (design review 25). Case
  ``trim_toggle`` (TRIM written 0x7F and 0x00 on alternate cycles) on the logic before:
  40 moves of pi_code over one code, the largest 127 codes in one cycle, and
  ``registers_trim_steps`` counted 4 such moves in the ordinary trim writes. The register
  block copied wdata into pi_code on one edge. TRIM now holds a target, and pi_code counts
  toward it by one code a cycle without wrapping. Both checks pass on every set.
* **A search that never locks never ended** (review 26). Cases ``ph4_lost`` and
  ``comp_stuck_low`` (a 2 V comparator offset) on the logic before: 86 releases of the pump
  in 3000 cycles and no cal_fail. A code held at 0 restarted the search with no count. A
  restart request after four restarts without a lock between them now sets cal_fail, and
  both cases end in cal_fail after five releases.
* **Lock after a partial window** (review 27). On the logic before, lock rose 56 cycles
  after the last new reference code in 10 cases (``whole_windows``), because the window
  counter ran on from the release and the first window after a new reference was partial.
  A new reference now restarts the window counter, and lock comes exactly 64 cycles after
  it in every case that locks from reset.
* **Checks that could not fail** (review 27). The wake check read the band only, the
  pump-table write wrote 2 into band 1's entry, whose reset value is 2, and relock without
  boost had no bound. The wake check now compares band and DAC code at the pump's release,
  the table write uses the complement of the entry's reset value and reads it back, and
  relock without boost must stay within the 64 reference cycles of relock with boost
  (22 to 24 cycles on the three sets). A mutant that clears the DAC code on a wake failed
  ``wake_codes_restored`` on every set and ``wake_relock_no_boost`` on two (93 and 127
  reference cycles). A mutant that ignores table writes failed ``registers_icp_write`` on
  every set.
* **The kit's cell models in Icarus.** Compiling ``sg13g2_stdcell.v`` for the clock gate
  stopped at "sorry: ifnone with an edge-sensitive path is not supported" in other cells'
  specify blocks. Every bench that compiles the logic (logic, model, loop) now reads the
  kit's Verilog as libraries (``-l``), so only ``sg13g2_lgcp_1`` and its latch primitive are
  elaborated, with ``-gno-specify``. No behavioural model of the gate was needed. The model
  bench with the new logic (``signoff sim`` at each corner, model figures) gave bandwidth
  6.759 to 10.21, 4.92 to 6.21 and 9.87 to 11.4 MHz, relock 39, 45 and 34 cycles and
  model_logic_failures 0 at typical, slow and fast, as in README's run, in 239, 181 and 245
  s of CPU. The loop bench was not rerun. Its logic compiles and takes the preload (band 2,
  code 28) in Icarus alone.

Power estimate (``make logic-power``, Yosys onto the kit's typical Liberty, estimate): 821
cells and 127 flip-flops, 59 of them behind the two gates. The flip-flop takes 30.1 fJ of
clock energy a cycle and the gate 22.6 fJ, so the clock draws 0.510 mW at 133 MHz without
gating and 0.279 mW with the gates closed in lock. Leakage is 0.15 uW.

Interpolator bench
~~~~~~~~~~~~~~~~~~

The bench held band 2 at every corner, always took its last secant point as the line's
setting, and printed a figure whatever the line reached (review 28). It now brackets the
band that the logic's search ends in: the search steps the band while the tracked code
passes the threshold (44 at reset), so the bench runs the line at DAC tap 44 (vlo + 44
(vhi - vlo)/63) and takes the first band that reaches T/2 there, starting from band 1 and
walking until one band falls short and the next reaches it. The secant search then runs in
that band from vlo and tap 44, and no figure is printed unless the line came within 0.5 ps
of T/2 with vctl inside [vlo, vhi]. At typical the search's band is band 1 (970.7 ps at
tap 44 against T/2 = 938.1 ps, band 0 short), not the band 2 the bench used. A new own row,
``interp_min_pulse``, takes dqs_clk's shortest high or low time over the whole ramp as a
share of the period, at least 40%.

Profile of the bench before (a hand deck at typical, 20 ns at the final vctl, schematic):
1142 time points at the 20 ps step cap, 3.8 Newton iterations a point, and an operating
point of 1633 iterations (about 6 s of CPU, one for every line run and one for the ramp).
The ramp of 129 codes at 2T + T/128 a code is 546 ns, about 400 s of the 541 s that the
whole bench took in ``build/runs/interp_base_typ`` (DNL 0.3136 LSB, band 2).

* **One period a code and a 50 ps step cap.** Hand deck at typical: DNL 1.21 LSB and not
  monotonic in 270 s. The line runs moved by 0.13 ps for a 12 uV step of vctl, and the
  output's crossings were interpolated across whole edges. Not kept.
* **One period a code, 20 ps cap.** Hand deck of codes 0 to 39 in band 2 against the run
  before: codes 1, 17 and 33 landed 3.3 to 4.8 ps early. The first unit on a newly selected
  pair's bank takes more than a period to settle, which the failure note on code changes
  above measured at about 3 ns.
* **Code 16k + 1 held 2T + T/128.** Hand deck at typical in band 2: DNL 0.273 LSB in 341 s.
  Codes 48 and 112 sat 2.0 and 1.7 ps early and the other first codes of an octant 0.6 to
  0.9 ps early.
* **Codes 16k and 16k + 1 held 2T + T/128 (kept).** Hand deck at typical in band 2: DNL
  0.300 LSB against 0.314, monotonic, every edge within 1.1 ps of the run before (codes 11,
  47, 75 and 111 the furthest), step differences 0.39 ps rms, in 378 s against 541 s. The
  ramp is 144 periods instead of 258.

``signoff sim`` of bench ``interp`` at each corner with the kept bench (runs
``build/runs/interp_v3_*``, schematic figures), against README's run of e7a2bb8 (band 2 at
every corner, CPU from that run's notes):

================================  ===============  ===============  ===============
figure                            typical          slow             fast
================================  ===============  ===============  ===============
band of the search                1                0                2
line at T/2 = 938.087 ps          938.083 ps       938.087 ps       938.086 ps
interp_dnl before / after (LSB)   0.314 / 0.252    0.375 / 0.341    0.254 / 0.313
interp_monotonic                  1                1                1
interp_min_pulse (%)              47.1             44.8             49.0
CPU s before / after              501 / 430        472 / 394        590 / 511
================================  ===============  ===============  ===============

Typical and slow now run in another band than before, so only the band 2 hand deck above
compares like with like there. Fast stays in band 2, and its DNL rose by 0.06 LSB with the
shorter holds. The CPU stays well above the 250 s aimed at, because the ramp still needs
144 periods and every line run an operating point of its own.

A hand deck of the bench before (deck of 3ea1752 under the fast corner's header, band 2, 636
s) gave DNL 0.2535 LSB, as in README's run. Against it the kept bench's edges at fast differ
by up to 1.5 ps (code 37) and its steps by 0.46 ps rms, scattered over the octants rather
than gathered at their boundaries as the settling errors above were. We have not separated
how much of that is the shorter hold and how much is the step placement of two different
runs. The 0.5 LSB row is met at every corner either way.

DAC follower and comparator headroom
------------------------------------

With preset low the follower's output switch is open, and fo carries only about 0.1 pF of
drains. Closed around that load, the idle amplifier ran a limit cycle of about 4.6 ns. The
headroom near vhi was budgeted from hand operating points of single devices at the slow
process, -40 C and 1.14 V, where vdd - vhi is 0.62 V. All figures are schematic figures.
Hand decks are copies of the bench deck with the control part cut to the named case, and
the at-vhi cases use the window ends where dll_bias puts them (0.182 and 0.4575 of vdd).

* **Tap ripple with preset low.** Hand deck of bench ``dac``, typical, code 15 stepped to 47
  with preset low: the tap moved 29.5 mV peak to peak (6.7 LSB) from 10 to 30 ns after the
  step, and fo 0.24 V. The ladder and tree alone (en low) settle the tap within about 15 ns
  of such a step, with a tail of about 5 ns, so the row's window starts 19 ns after the step.
* **Output stage cut at the mirror sources, fo parked on the tap.** Switches under MP4 and
  MN4 (with quarter-size dummies under MP3 and MN2) and a small transmission gate from fo
  to the tap stopped the limit cycle (14 mV peak to peak from 10 to 30 ns), but the tap then
  crept for more than 20 ns, because it charged the cascodes' floating sources through fo.
  Not kept.
* **Same switches, the inverting input parked instead.** MP1's gate went to fo through a
  transmission gate during preset and to the tap otherwise. Ripple 2.7 mV from 10 to 30 ns,
  the same as with en low. Bench ``dac`` (``signoff sim``): settle_ns 6.92, 7.65 and 6.52 ns
  and tap_ripple_lsb 0.071, 0.074 and 0.050 (typical, slow, fast), but settle_at_vhi_ns
  15.6 ns against 11.1 ns before, because the feedback gate, weak at 0.51 V, added to the
  loop. The bench's first operating point needed ngspice's transient fallback and the 64 tap
  points took about 60 s more, so the typical run took 254 s of CPU. Not kept.
* **Slow switch drivers.** The nand2_1 and inv_1 that drove fon and fonb now also drive the
  output-stage switches (about 0.2 pF of PMOS gate). At slow and -40 C vctl only began to
  move 1.7 ns after preset. An inv_2 for fon and an inv_4 for fonb replaced them (kept).
* **Output stage cut at the cascode drains (kept).** XMPO and XMNO sit between the output
  cascodes and fo, and small devices hold the cut drains at the rails while preset is low,
  so every node of the stage rests on a conducting channel. fo is parked on the tap while en
  is high and preset low (the pair stays balanced and no loop is closed), and floats in
  standby. A park that stayed on in standby made three of 16 tap operating points fall back
  to a transient operating point, in the sleeping second DAC of the wake case. Hand deck of
  the tap sweep (16 codes, typical): 40.6 s against 28.8 s with the old DAC on the same
  machine. Ripple 5.3 mV from 10 to 30 ns (fo adds about 0.1 pF to the tap while parked).
  Follower at vhi: 11.6 ns.
* **Follower at vhi.** Slow, -40 C, 1.14 V, 0 V to code 63: 11.1 ns before any change,
  against 10 ns. The loop rings with a period of about 2 ns while vctl nears the top tap.
  The input pair's source sits at 1.05 to 1.1 V, so the tail has 0.04 to 0.09 V, and fo
  runs up to 0.2 V away from vctl through the output switch, whose halves both have little
  gate drive at 0.51 V. An output switch twice as wide gave 14.9 ns (not kept). A PMOS of
  the follower's pair (32/0.3) needs 0.60 V of gate-source voltage at 112 uA there, 0.59 V
  at 32/0.13 and 0.56 V at 64/0.13, so no PMOS pair at this current fits 0.62 V with its
  tail, and an NMOS pair has even less room at 0.52 V. A pair at a quarter of the current
  with a larger output ratio would fit, but lowers the mirror poles against the 2.5 pF load,
  and it was not tried. The row dac_settle_at_vhi is pending.
* **Comparator headroom (kept).** The old pair (8/1, 5 uA) needed 0.53 V of gate-source
  voltage at slow and -40 C, and its 2/2 tail kept only about half its current with what
  was left. The pair is now 32/0.5 (16 um2) and the tail and its reference 16/0.5. Hand
  operating point with both inputs at vhi: pair 0.44 V, tail 0.18 V, and the tail current
  92% of its value at 0.3 V. The cascodes went from 2 to 8 um, so that the wider pair, whose
  source now sits lower, keeps 0.13 V (0.07 V with 2 um cascodes) at vlo. The reference
  resistor went from 115 to 130 um, so that the wider reference device keeps about 10 uA.

* **Bench CPU.** With the kept DAC the ``dac`` bench took 268 s of CPU at typical on the
  shared machine (282 s with the at-vhi run), where the bench before this work took 197 s.
  The 64 tap operating points held more than half of it. They are now one DC sweep of a
  count source whose bits B sources add to the code sources, so each code starts from the
  solution of the one before. Hand deck, typical: 149 s, with every settling, offset,
  ripple and wake figure the same to the digits printed, lsb_mv 4.41496 against 4.41495, and
  dnl_lsb 0.00005 against 0.00023. standby_na moved from 3.4 to 4.3 nA, an operating point
  with floating nodes in a sleeping block, where gmin sets the last nA. The two wake runs
  now end at 60 ns instead of 100 ns (the slowest wake is 38 ns at slow), with the same
  wake_ns to the digits printed. Run to run, the CPU time of one deck on the shared machine
  moved by up to 15%.

A sample run of bench ``comp`` measures only the offset. signoff passes a sample run the
kit's mismatch sections and nothing else that a deck can read, so the deck carries two equal
unit NMOS diodes on equal resistors on the bench supply, and takes a run whose two diode
voltages differ by more than 1 uV as a sample. The offset ramp now runs at 0.5 mV a cycle
over 600 ns instead of 0.25 mV over 1200 ns. The at-vhi rows pass the deck parameter
vhi_run = 1, which runs only the case at vhi.

``signoff sim`` of benches ``dac`` and ``comp`` with the kept blocks and benches, against
README's run of e7a2bb8 and the DAC and comparator notes above (before / after):

=========================  ===================  ===================  ===================
figure                     typical              slow                 fast
=========================  ===================  ===================  ===================
dac.settle_ns              6.54 / 6.18          8.21 / 7.98          6.14 / 5.87
dac.tap_ripple_lsb         6.7 (hand) / 0.150   not run / 0.224      not run / 0.099
dac.offset_mv              1.62 / 1.21          2.14 / 1.79          1.57 / 1.33
dac.wake_ns                29.75 / 28.38        40.19 / 37.78        21.43 / 21.14
dac.idle_ua                180 / 132            146 / 107            230 / 168
comp.decision_ok           1 / 1                1 / 1                1 / 1
comp.decision_ps           654 / 653            957 / 968            446 / 446
comp.offset_mv             -0.19 / 0.06         -0.17 / 0.42         -0.20 / -0.83
=========================  ===================  ===================  ===================

At slow, -40 C and 1.14 V (the at-vhi rows): dac.settle_at_vhi_ns 11.1 (hand deck) /
11.57, and comp.decision_at_vhi 1 (1003 ps). The old comparator, run by bench ``comp`` at
that point, decided right at 0.25, 0.4 and 0.55 V (1049 ps). The new comparator's kickback
is 0.14, 0.13 and 0.21 mV and its power 32.6, 27.0 and 41.2 uW (typical, slow, fast). comp.offset_mv over ten fixed-seed samples at
typical: -3.77 to 4.57 mV (sigma 2.63 mV). The idle current before is that of the DAC
notes above, not of README's run.


Bench ``model`` (``signoff sim``) with the kept blocks, against README's run of e7a2bb8:
bandwidth_min 6.758 and 4.914 MHz (6.76 and 4.92), bandwidth_max 10.21 and 6.196 MHz
(10.2 and 6.21), relock 39 and 46 cycles (39 and 45) and model_logic_failures 0 and 0 at
typical and slow. The model bench at fast, the loop bench and the crossings were not run.

Wire loads and power by block
-----------------------------

The wire capacitors of ``dll_line`` and ``dll_top`` were 3.4 fF for about 100 µm of route,
five times below the kit's 0.17 to 0.18 fF/µm on Metal2 and Metal3. They now follow the
U-folded floor plan in ``blocks.rst`` at 0.18 fF/µm: 22.5 fF (125 µm) on each of the eight
phases and on line_p/line_n, 7.2 fF on rx_p/rx_n and ref, 5.4 fF on up and dn, 3.6 fF on
ref_line and 23.4 fF on vctl and clk_ctrl. All figures below are schematic figures with
these estimated wire loads.

* **Line range with the new loads.** Bench ``line`` (runs ``build/runs/line_t``,
  ``line_s`` and ``line_f``). range_high falls from 1068, 836 and 1218 MHz to 880, 690 and
  1023 MHz at typical, slow and fast, range_low from 273, 278 and 297 MHz to 258, 259 and
  283 MHz, and line_band7_margin moves from 0.616, 0.598 and 0.659 to 0.556, 0.524 and
  0.608. All four line rows stay met at every corner (174, 145 and 157 s of CPU).
* **Lock point moved at slow.** Bench ``loop`` at each corner (runs
  ``build/runs/loop_t``, ``loop_s`` and ``loop_f``). The settled error is +6.76, -22.27 and
  +8.28 ps at typical, slow and fast (positive is ph4 late), against 5.33, 15.3 and 7.92 ps
  before. The model puts the lock point at +4.98, +3.42 and +4.48 ps, so it does not predict
  the shift. line_p and ph4 carry the same wire and the same gate loads. We suspect the
  drive, which was not checked by a run: the reference stage is driven by the receiver's
  fast edges and stage 4 by stage 3, whose edges the heavier phase wire slows, most at slow.
  This is not fixed. Matching the reference stage's input (rx_p/rx_n) to a phase's load is
  the first thing to try. Slow has 7.7 ps left against the 30 ps limit.
* **Sensitivity to an unequal load on the PFD's inputs.** Hand deck of the typical loop
  run with 10 fF more on each side of ph4 than on line_p/line_n (32.5 fF against
  22.5 fF, ``build/scratch/ph4_10f``, the product unchanged). The settled error moves from
  +6.76 to +5.19 ps, so ph4 locks 0.16 ps/fF earlier, and the loop still locks (spread
  1.1 ps, model_gain 14.7%). A stage output moves about 1.1 ps per fF, but the loop takes
  that up, and only the change of ph4's edge into its converter is left. The design review's
  20 ps for a 120 µm straight row is therefore high by about a factor of six for the lock
  point at typical. Equal wiring is still kept, because the guard's sampling and the phase
  spacing see the stage delay itself.
* **Power split by block without a source in the IP.** The loop bench saves the static
  terminal currents of every device whose drain, source or resistor end is on the IP's
  vdd (``ide``/``ise`` of the PSP devices, ``v``/``r_dc`` of rppd), found by walking the
  netlist from ``dll_top``, and sums them by first-level instance. A plain 0 V meter per
  block would have put ideal sources inside the IP. On a small hand deck the PSP's static
  current reads about 4% above the terminal current when the gate switches at 1 GHz
  with 50 ps edges, and exact at DC, and the kit reports a PMOS's currents with the
  NMOS's sign, so each PMOS term is negated. In the loop the blocks sum to within 1.4% of the
  current through Vsupply (the residual figure is -0.09, -0.07 and -0.12 mW at typical,
  slow and fast), which is good enough for a budget table.

Power at 533 MHz in lock from the loop runs above (mW, schematic figures):

==================================  =======  =======  =======
block                               typical  slow     fast
==================================  =======  =======  =======
receiver and duty corrector         0.555    0.446    0.715
reference stage                     0.770    0.611    1.001
four stages and the ph4 dummy       3.119    2.472    4.061
bias                                0.403    0.323    0.516
PFD                                 0.352    0.298    0.420
pump                                0.547    0.444    0.706
guard and its converter             0.334    0.272    0.419
DAC and comparator                  0.252    0.192    0.337
interpolator and its buffer         0.238    0.193    0.302
divider                             0.049    0.043    0.057
sum of blocks                       6.618    5.294    8.533
through Vsupply (analog_power_mw)   6.528    5.220    8.414
==================================  =======  =======  =======

The pump (0.55 against 0.38 mW) and the PFD (0.35 against 0.28 mW) draw more than the
architecture's table estimated, and the four stages and the reference stage are as
estimated. The logic's power is not in the table.

Loop figures with the new wire loads, against README's run of e7a2bb8 (before / after):

======================  ===============  ===============  ===============
figure                  typical          slow             fast
======================  ===============  ===============  ===============
locked                  1 / 1            1 / 1            1 / 1
static_phase_error, ps  5.33 / 6.76      15.3 / 22.27     7.92 / 8.28
model_agreement, %      7.30 / 6.77      5.93 / 4.99      7.29 / 6.92
model_gain, %           18.5 / 15.8      4.13 / 1.59      14.6 / 15.1
analog power, mW        6.53 / 6.53      5.23 / 5.22      8.40 / 8.41
loop ngspice CPU, s     449 / 443        452 / 536        462 / 600
======================  ===============  ===============  ===============

The Newton iterations hardly moved (63,088, 63,431 and 65,076), and the slow and fast runs
shared the machine at a load of 7 to 8, so most of their CPU rise is the machine's. Saving
the 350 current vectors did not slow the typical run. ``signoff sim`` also starts the 47%
and 53% duty runs with every loop corner. They were stopped to keep one ngspice run at a
time, and the two at typical were rerun by hand from the decks that it wrote
(``build/scratch/duty_0.47`` and ``duty_0.53``, figures by ``loop_figures.py --step-ns
130``). duty_phase_error is 4.78 and 9.43 ps at 47% and 53% against 3.33 and 7.94 ps
before, still met, in 503 and 476 s of ngspice CPU.

* **Slow corner loses its margin at 600 MHz.** Bench ``model``, slow (run
  ``build/runs/model_s``). With the wire loads the line's shortest half period at slow is
  725 ps (bench ``line``, band 0 at vlo) against 598 ps before. A 600 MHz lock sits in band 0
  at 840 ps, and the late wake, which moves the line 170 ps slower during standby, cannot
  be absorbed in band 0, so the check wake_late_relock_600 fails (no lock after 3000
  cycles) and model_logic_failures is 1. The same fit locks 400 MHz in band 2 at pump code
  1 with a gain of 0.060 a cycle, so bandwidth_min is 3.95 MHz against 4. Both rows were
  met before and now stand in ``signoff/pending``. The estimates were not shortened to
  pass. The stages need speed back at slow, and the pump table
  needs retuning for the slower line.
* **Fast corner over the bandwidth limit at 600 MHz.** Bench ``model``, fast (run
  ``build/runs/model_f``). The slower line locks 600 MHz at fast in band 0, where the pump
  table gives code 5, and the model's gain of 0.134 a cycle is 13.7 MHz against 12.
  bandwidth_max was met before (11.4 MHz) and now stands in ``signoff/pending``. The pump
  table needs retuning once the line's speed at slow is restored.

Bench ``model`` with the new fits (runs ``build/runs/model_t``, ``model_s`` and
``model_f``): relock is 37, 49 and 34 cycles at typical, slow and fast against 39, 45 and
34, and the bandwidth spans 6.68 to 9.84, 3.95 to 5.58 and 8.92 to 13.7 MHz against 6.76 to
10.2, 4.92 to 6.21 and 9.87 to 11.4 MHz before. The three runs took 253, 179 and 246 s of
CPU (user time of ``signoff sim``).

Integration of the second review's repairs
------------------------------------------

The blocks above were merged into one tree and the model bench was run at each corner on it
(runs ``build/runs/m1_CORNER`` to ``m4_CORNER`` of that tree). Figures are model figures
fitted to schematic blocks.

* **Pump table after the gain fix and the wire loads.** With the corrected pump fit, the wire
  loads, the new pump and the new replica together (runs ``m1``), band 0 at code 4 gave
  14.1 MHz at fast and 600 MHz against 12, and slow failed four logic checks. Band 0 at code
  2 (runs ``m2``) gave 7.3 to 8.0, 4.46 to 4.88 and 9.6 to 10.7 MHz at typical, slow and
  fast, but the slow failures stayed.
* **Late wake at slow and 600 MHz.** The four failed checks at slow (runs ``m1`` and ``m2``)
  are wake_late_relock_600, wake_late_no_fail_600 and then the early wake, which starts
  from the sticky cal_fail that the late one left. The trace shows the phase settling
  within 5.4 ps while vctl sits below vlo: the late start (line 169 ps slower) needs a
  delay of 698 ps from band 0 before the shift, and band 0 reaches 725 ps at vlo at slow
  with the wire loads. The tracked code therefore sits at 0, the logic restarts four times
  and sets cal_fail, as it now must. Fix: the stage's output gate runs 300 µA on 1.33 kOhm
  (12 mirror fingers, the same 0.4 V swing) instead of 250 µA on 1.6 kOhm, because the
  output node carries the 125 µm route. Band 0 at vlo at slow is now 663 ps (bench
  ``line``, run ``line_s12``), range_high 754 MHz at slow, 969 at typical and 1127 at
  fast, and the four checks pass (run ``m3_slow``). The five stages draw about 0.3 mW more.
* **bandwidth_max at fast after the faster stage.** Run ``m3_fast`` gave 12.03 MHz in band 6
  at 400 MHz, already at code 0, and 12.04 MHz in band 2 at 533 MHz. A 2.1 pF loop
  capacitor (37.6 µm a side) brought them to 11.4 MHz (runs ``m4``, 4.66 to 5.14 MHz at
  slow), but the whole sign-off run of that tree (``signoff run`` in the integration tree)
  then gave dac_settle_at_vhi 10.19 ns against 10 at slow, -40 °C and 1.14 V, because the
  follower drives the loop capacitor. The capacitor went back to 2.0 pF, and the pump's base
  current (code 0) went from two units to 1.8 (XR0 and its switch 3.6 µm wide), which lowers
  code 0 by 10%, code 1 by 8% and code 2 by 7%; figures in the runs ``m8`` below.
* **Duty runs of the loop bench.** The runs at 47% and 53% duty are judged only on their
  settled phase error, but each refitted the model and ran the 600 MHz wake and the rate
  step. They now wake at 533 MHz and end after the settled window, without a model: at 47%
  on the merged tree (run ``duty47``) the phase error is 6.75 ps in 344 s of CPU against
  about 600 s before.

DAC follower input stage at vhi
-------------------------------

The row dac_settle_at_vhi read 11.57 ns against 10 ns (bench ``dac`` at slow, -40 C and
1.14 V, run ``v0``). The attempts below used hand decks, copies of the decks of run ``v0``
(the at-vhi case, 9 to 12 s of CPU a run) and of run ``cfo_s`` cut to the tap ripple case
(9 s). The hand deck of the at-vhi case showed the loop ringing with a period of about 2 ns for more than 8 ns. fo swung
from 0.45 to 0.69 V around a tap at 0.51 V, the pair's source followed it up to 1.11 V,
and through MP2's gate the tap itself was kicked up to 80 mV above its value. vctl trailed
fo through the output switch, whose halves have little gate drive at 0.51 V. All figures
are schematic figures at slow, -40 C and 1.14 V unless a corner is named.

* **Lower current density in the pair.** MP1 and MP2 at 64/0.3: 18.99 ns. The wider
  gates kick the tap harder. At 16/0.3: 13.62 ns, and at 32/0.13: 13.13 ns. Not kept.
* **Wider preset tail switch.** XMPTS at 64 um: 11.55 ns. Its drop is only about 10 mV of
  the tail's headroom. Not kept.
* **Cap on the tap.** 0.15 and 0.3 pF from the tap to vss: 11.07 and 12.20 ns, because the
  kicked tap then recovers more slowly. Not kept.
* **Cap on fo.** 0.15 to 0.6 pF from fo to vss made fo the dominant pole. Settling at vhi
  was 10.71, 10.77, 9.60, 9.70, 9.78 and 10.03 ns for 10, 12, 14, 15, 16 and 20 um
  squares. Bench ``dac`` at slow with the 14 um cap (run ``cfo_s``): settle_at_vhi 9.60 ns
  and settle_ns 8.32 ns, but tap_ripple_lsb 2.12 against 0.5. fo is parked on the tap while
  preset is low, so the cap loaded the tap and its settling after a code step slowed to a
  time constant of about 8 ns. Stronger park switches gave 1.97 LSB. Not kept.
* **Cap behind the output stage switches.** Equal caps from fp to vdd and from fn to vss,
  which rest at the rails while the stage is cut: 10.85 to 12.35 ns for 9 to 14 um squares,
  because XMPO and XMNO sit between them and fo. Not kept.
* **Switched cap on fo, floating when off.** A transmission gate as large as the output
  switch connects the cap to fo with preset. With the cap node left floating when off,
  0.3 pF gave 9.21 ns but doubled the CPU of the run, and 0.6 pF lost the operating point
  (top tap at 0.22 V, 192 s of CPU). Not kept.
* **Switched cap on fo, held at vss when off (kept).** The same gate (8/0.13 NMOS, 16/0.13
  PMOS) and a 0.5 um NMOS that holds the cap node at vss while the gate is off. The best
  range is flat from 8 to 12 um squares (9.01, 9.02 and 9.05 ns), with 10.20 ns at 6 um and
  9.24 ns at 16 um. The 10 um cap (about 0.15 pF) is kept. Turning preset on draws under
  0.1 pC from vctl into the empty cap. This was not run on its own, but settle_down_ns,
  which starts with vctl at vdd, moved by under 0.03 ns at every corner.

The budget of design review findings 23 and 34 is still not met by the follower's pair.
Settled at the top tap, the pair's source sits at 1.05 V, so the pair takes 0.54 V, the tail
0.08 V and the tail switch 0.01 V. The tail is in triode and the pair runs below its preset
current. The row is met by compensating the loop in that state, not by a pair that fits
0.62 V with a saturated tail. The pending entry for dac_settle_at_vhi was removed.

``signoff sim`` of bench ``dac`` with the kept follower (runs ``tg_s``, ``tg_t`` and
``tg_f``), against the runs before this work (``dac_s5``, ``dac_t5``, ``dac_f5``):

==========================  ====================  ====================  ====================
figure                      typical               slow                  fast
==========================  ====================  ====================  ====================
dac.settle_ns               6.18 / 6.36           7.98 / 8.36           5.87 / 5.89
dac.tap_ripple_lsb          0.150 / 0.179         0.224 / 0.284         0.099 / 0.117
dac.offset_mv               1.21 / 1.21           1.79 / 1.79           1.33 / 1.33
dac.wake_ns                 28.38 / 28.44         37.74 / 37.83         21.14 / 21.18
dac.idle_ua                 132 / 132             107 / 107             168 / 168
dac.standby_na              4.3 / 4.4             70.5 / 73.7           5.7 / 5.8
dac.settle_at_vhi_ns        5.22 / 5.59           11.57 / 9.02          5.66 / 6.00
dac.offset_at_vhi_mv        -0.46 / -0.46         -0.36 / -0.20         -0.51 / -0.51
==========================  ====================  ====================  ====================

The at-vhi point runs at -40 C and 1.14 V at every corner, and only the slow one is a row.
CPU of the three runs: 159, 129 and 119 s (typical, slow, fast).

Bench ``model`` (``signoff sim``) with the kept follower, runs ``model_t2`` and
``model_s2`` against ``model_t1`` and ``model_s1``: bandwidth_min 6.758 and 4.914 MHz,
bandwidth_max 10.21 and 6.196 MHz, relock 39 and 46 cycles and model_logic_failures 0 and 0
at typical and slow, each the same as before. The follower's fitted dac_tau_ns moved from
8.700 to 8.704 ns (typical) and from 11.221 to 11.277 ns (slow). CPU 221 and 199 s. The
model bench at fast, the loop bench and bench ``comp`` (whose comparator is unchanged) were
not run.

Duty servo
----------

Every line stage now has a duty servo (``analog/dll_servo.sp``) on its output pair, and the
reference stage has none. All figures are schematic figures. Hand decks were built from the
deck and cells that ``signoff sim`` wrote and run alone with ngspice; the rest are
``signoff sim`` runs named by their ``--out`` folder under ``build/runs``.

The design that was asked for averages out_p and out_n and injects its current into the
same loads. We did not build it, because the injected current moves out_p against out_n as
well as moving the crossings. On 1.6 kOhm a current that moves the high time by 1 ps shifts
the pair by about 1.4 mV, while 1 ps of duty moves the averages by only 0.43 mV, so a loop
that nulls the averages removes about a quarter of the error. The kept servo slices the
stage outputs first with a pair that switches fully, so its levels do not move with the
correction, and averages the slicer's outputs.

Circuit, as kept (typical, currents from the quarter-unit mirrors):

==================  ============================================  =========
part                devices                                       current
==================  ============================================  =========
slicer              8/2 um pair, 96 kOhm loads 1 um wide          6 uA
average             270 fF across the slicer's outputs
sense amplifier     20/2 um pair (40 um2), 60 kOhm loads          6 uA
second stage        2/0.5 um pair, 100 kOhm loads                 6 uA
offset pair         4/0.25 um pair into the stage's loads         31 uA
bias                mirrors behind 160 kOhm and 63 fF from vtail
==================  ============================================  =========

Attempts, in order:

* **Plain slicer, servo v1.** Hand deck of one stage between a driving stage and a load
  stage at typical, ideal bias references, 8 uA drawn from out_p: -14.5 ps of high time
  without the servo and -2.2 ps with it, so the loop gain was about 5. Started from an
  operating point with the clock held static, the slicer's average sat at -452 mV and the
  servo stayed saturated for more than 50 ns.
* **More gain, servo v2.** Slicer swing 0.6 V, 540 fF, 120 kOhm in the sense amplifier and
  a 50 uA offset tail: the same deck gave -0.9 ps for 8 uA and -2.2 ps for 20 uA (loop gain
  about 15), settling within 1 ps in about 40 ns with 10% overshoot. The servo bench then
  read a range of 88 ps at typical, twice what is needed, so the offset tail went to 31 uA,
  which also brings the servo inside its 50 uA.
* **Resistor matching.** A hand deck of eight rppd pairs with mismatch gave a spread of
  0.25% for 0.5 x 190 um and 0.07% for 1 x 380 um. The slicer's loads are 1 um wide, which
  keeps their share under 0.5 ps of high time.
* **Larger slicer, servo v3.** 16 um2 for 1 mV of sigma Vos (1.3 ps on edges of 1.55 V/ns
  differential). Spacing hand deck, sample 1, started from the operating point: the
  receiver's first cycles (line input high time 130 to 166 ps short) drove servo 1 into
  saturation, and stage 1 stayed 37 to 43 ps long for 50 ns.
* **Kept, servo v4.** 270 fF (about 50 ns) and 60 kOhm, so that a saturated servo recovers
  twice as fast, and the mirrors behind an RC of about 10 ns, so that at a wake the servo
  turns on after the stages have settled. The spacing bench's setting run now wakes from
  standby. Spacing hand decks with 44 periods: sample 1 9.26 ps, sample 2 6.63 ps (60.7
  and 27.1 ps without servos).

Open points of the kept servo:

* Settling misses 20 ns. Bench ``servo`` (runs servo_t, servo_s, servo_f): 59.6, 72.7 and
  48.4 ns from en until ph4's high time stays within 1 ps. ph4's high time rings after the
  bias wake (6 ps at typical) and then creeps to its final value with a time constant of
  about 25 ns, so the loop is slower than its gain and averaging suggest, and we have not
  found why. It holds nothing over standby, and the phases meet 15 ps 64 cycles after en at
  every corner. A faster servo needs more current in the amplifier or the logic's stepped
  code.
* The residual high-time error of a stage is larger than the devices explain. In spacing
  sample 4, stage 3 stays 20.7 ps short while servo 3 returns only 0.5 uA, so the servo
  senses that stage as balanced. A slicer whose 6 uA tail cannot follow the crossing (the
  tail node slews at about 40 mV/ns against 0.8 V/ns at the gates) would make its average
  depend on the edge shape rather than on the crossing alone. This is not checked yet.
* A servo that is saturated recovers in about 50 ns, so a clock that stops without
  standby costs a relock.

Bench ``spacing``. The search needed 19 operating points, five short runs and two long
runs, and the servos' settling would have added to the long runs. It now takes one
operating point, one sweep of vctl over the window (13 points) for x, one short run a band
from band 0 up at x = 0.7, and one setting run of 34 periods. The setting run wakes the IP
from standby at 1 ns and closes a bench loop on vctl from 15 ns: the line input delayed by
exactly T/2 in a matched lossless line is compared with ph4 while ph2 is high, which aligns
the rising edges and moves no charge once they agree. The bench prints each stage's high
time after its servo and each servo's half-differential current. Two earlier forms of the
loop were not kept: line rising against ph4 falling, with 9 mA and 2 mA of gain, rang at 11
and 25 ns periods because ph4's falling edge follows servo 4, and the start from the
operating point let the receiver's first cycles saturate the servos.

Bench ``line``. With the servos in, the run from an operating point with the clock held
static started every servo saturated, and band 7 at vhi at slow lost its ph4 crossing. The
clock now starts at its mean, so every stage is balanced at the operating point, and the
timed input edges are found by time instead of by count, because the balanced start
wanders about zero.

Results with the kept servo (``signoff sim``, schematic figures):

* phase_spacing, run sp_fin2, typical, ten fixed-seed samples: 8.29, 12.46, 4.40, 12.30,
  7.28, 8.42, 12.52, 11.10, 9.10 and 4.42 ps, all met (4.9 to 64.5 ps before). Every sample
  took band 0. duty_spacing in the same run: 2.60 ps at 47% and 6.44 ps at 53%. The twelve
  runs took 1224 s of CPU (102 s a run, against 172 to 243 s before).
* With 34 periods the servos have not quite settled in every sample: hand decks of 44
  periods gave 9.26 ps for sample 1 and 6.63 ps for sample 2. Ten more periods cost about
  15 s a run, which would take the bench past 120 s.
* Stage high times after the servos, the same run: 2 to 21 ps, worst in stage 3 of sample
  4 (-20.7 ps) and sample 7 (-8.3 ps with servo 3 at -15 uA). The complement phases stay
  within 15 ps because each stage's error no longer adds to the next.

==============  ==========  ==========  ==========
bench servo     typical     slow        fast
==============  ==========  ==========  ==========
settle_ns       59.6        72.7        48.4
phase_error_ps  8.03        14.91       6.03
range_ps        65.0        86.2        59.5
vctl (V)        0.318       0.182       0.391
CPU s           79          75          83
==============  ==========  ==========  ==========

Runs servo_t, servo_s and servo_f. At slow, band 1 needs vctl 0.182 V, below the window's
vlo of 0.21 V, and the rising phases there sit 14.4 ps (ph1) to 1.2 ps (ph4) off, a pattern
of unequal stage delays at that setting rather than of the servos. The bench keeps band 1 at
every corner, so slow should move to band 0.

Bench ``line`` with the servos (runs line_f6, line_s6, line_t6):

=================  ==================  =====================  ===================
row                typical             slow                   fast
=================  ==================  =====================  ===================
range_low (MHz)    246.7 / 273         not measured / 278     258.9 / 297
range_high (MHz)   691.2 / 1068        not measured / 836     767.1 / 1218
band_overlap (%)   98.4 / 100          not measured / 98.6    99.3 / 100
=================  ==================  =====================  ===================

Figures with the servos / before. At slow, band 6 and band 7 at vhi and band 7 halfway to
vhi give no ph4 crossing after the timed input edge. A hand deck of band 7 at vhi (from
line_s6) shows the swing falling along the line, from 0.49 V at ph1 to 0.30 V at ph4, with
ph4 rising at 0.47 ns and not falling again within the run. The same deck with the servos'
tails switched off and their devices left in place gives the same picture, so the cause is
the load the servos add to each stage output (slicer gates and offset-pair drains), not
their loop. The range rows at slow are pending until the slicer's load comes down or the
bench gives the line time to settle. range_high fell from 1068 to 691 MHz at typical and
from 1218 to 767 MHz at fast for the same reason, so slow, which was 836 MHz, is likely
below 600 MHz. Not run with the servos: benches interp, loop and model, so interp_dnl,
static_phase_error and the loop rows are not verified with them.

Second pass: the line's range with the servo
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first aim of this pass was to bring the servo's load on the stage outputs down until
range_low, range_high, band_overlap and line_band7_margin are met again at slow. All
figures are schematic figures at 533 MHz (servo and spacing benches) or 400 MHz (line
bench). Hand decks were taken from the decks that ``signoff sim`` wrote and run alone.

* **Plain average, correction into the fast gate loads.** The slicer was replaced by the
  receiver corrector's 100 kOhm rppd average, and the offset pair was moved to the stage's
  fast gate nodes through two new dll_stage ports, so the correction moves the crossings
  upstream of the interpolator rather than the output levels. Load on an output: one
  averaging resistor's end (about 9.5 fF by the kit's rppd model). The line bench at slow
  (run line_s7) still lost ph4's crossing in band 7 at vhi. Hand decks of that one point
  showed why: with the servos' tails off, or with the offset pair's inputs tied together,
  ph4 crossed (1.36 ns), and with the loop closed it did not. The fast edges reached a2
  through the offset pair's gate-drain capacitance (35 mV an edge) and came back as a
  current on the fast node. A 50 fF capacitor on a2 did not help; a cascode with its gate
  on vdd did.
* **The same with cascodes, kept for this pass's line figures.** Runs line_s8, line_t8 and
  line_f8: all four rows met at every corner (range_high 742, 937 and 1066 MHz). Servo
  bench at 37.5 uA (runs servo_s9, servo_t9, servo_f10): range 42.9 ps at fast. The
  spacing bench, though, missed phase_spacing: samples 1 to 5 and 10 gave 6.64, 34.39,
  8.76, 13.85, 6.08 and 4.08 ps (hand decks from run sp_10). In sample 2 stages 2 to 4
  stayed 17 to 31 ps short while their servos were inside their range. The interpolator
  pair does not switch fully on the fast swing (about 0.41 V needed at 250 uA), so a
  correction at the fast node also moves the output levels, and the average counts that
  shift as duty. This design was not kept.
* **Scaled copy of the offset in the average (not built).** On a purely resistive output a
  correction current only shifts the level of out_p. The average then sees its own
  correction and no change of shape, so a copy that cancels the shift exactly also
  removes all of the loop's gain. The slicer is needed.
* **Kept: a quarter-area slicer and a cascoded offset pair.** The slicer pair is 4/1 um
  (4 um2, W/L kept at 4) instead of 8/2 um, and the offset pair drives the stage outputs
  through 2/0.13 um cascodes with their gates on vdd, so the outputs see the slicer's
  gates and two small drains. Offset budget of the sense path: 2 mV sigma from the
  slicer (2.6 ps of high time on 1.55 V/ns edges) and 0.6 mV from the 40 um2 amplifier
  pair. dll_stage keeps its ports, and the reference stage is unchanged.

Results of the kept servo (``signoff sim`` runs unless marked as hand decks):

=================  ===================  ===================  ===================
figure             typical              slow                 fast
=================  ===================  ===================  ===================
range_low (MHz)    271.6 (273)          303.7 (278)          286.5 (297)
range_high (MHz)   887.6 (1068)         703.0 (836)          986.3 (1218)
band_overlap (%)   99.96 (100)          97.61 (98.6)         100.45 (100)
band7 margin       0.591                0.594                0.620
line CPU (s)       217                  201                  267
=================  ===================  ===================  ===================

Runs line_t12, line_s12 and line_f12; figures in parentheses are those of the line
without servos. All four rows are met at every corner, and range_high at slow keeps 17%
over its 600 MHz limit for the layout.

==============  ==========  ==========  ==========
bench servo     typical     slow        fast
==============  ==========  ==========  ==========
settle_ns       59.7        80.3        48.4
phase_error_ps  7.13        7.95        7.03
range_ps        46.8        5.6         43.9
vctl (V)        0.392       0.305       0.455
CPU s           83          73          81
==============  ==========  ==========  ==========

Runs servo_t12, servo_s12 and servo_f12. The bench now finds the servo's range with servo 1:
a current drawn from line_p shortens stage 1's input high time past what servo 1 can
return, and the range is the change of stage 1's high time less its input's, scaled to
the servo's full current. The former force into ph2_p no longer gives a clean slope,
because the average of the outputs sees a forced level shift as duty. At slow servo 1 did
not reach its full current (-11.2 uA), so 5.6 ps there is not its range, and servo_range is
judged at fast only. The setting run falls back to band 0 when band 1 needs a vctl below
vlo. With the lighter servo band 1 fits the window at every corner (0.305 V at slow against
a vlo of 0.21 V), so the fallback did not trigger.

Settling still misses 20 ns. A hand deck of the servo bench at typical (from servo_t12)
shows ph4's high time within 1.6 ps 17 ns after en. It then drifts by 1.5 ps while the
servo's bias comes up through its 10 ns filter and comes back inside 1 ps only at 60 ns.
Hand decks of the averaging design show the same pattern, and with its offset pair
held balanced the high time settled in 20.3 ns. The remaining time is the servo's own loop,
not the line's wake.

Spacing bench, hand decks built from the decks of run sp_10 with the kept cells, typical,
ten fixed seeds (schematic figures):

=========  ==========  ============================  ==========================  =====
run        max error   stage high time error (ps)    servo current (uA)          CPU s
=========  ==========  ============================  ==========================  =====
sample 1   9.85        -14.5, -0.5, 4.7, 5.1         -3.6, -0.2, 3.2, 9.1        88
sample 2   11.60       14.2, 8.9, 11.4, -1.2         7.8, 5.6, 4.5, 11.1         103
sample 3   5.59        0.1, -2.1, -4.9, 0.9          0.7, -1.6, 5.9, -4.7        114
sample 4   11.57       8.0, 1.9, -19.9, -9.1         2.8, 2.2, -1.8, -5.9        130
sample 5   11.36       0.8, -8.1, -18.7, 2.5         1.2, 4.1, -7.5, -6.2        101
sample 6   4.83        -5.2, -9.1, -0.1, 0.4         -0.4, 1.7, -5.0, -7.5       108
sample 7   8.92        -11.4, -10.7, -9.6, 6.4       -8.7, -1.1, -16.4, -5.6     115
sample 8   13.61       -3.3, -16.0, -5.7, 8.0        7.5, -5.0, -7.6, -5.0       115
sample 9   8.95        -4.4, -0.8, 0.7, 8.5          -4.1, -0.5, -5.2, -3.8      107
sample 10  7.16        0.8, -2.3, -0.4, -5.4         1.4, -4.9, 5.8, -4.1        91
47% duty   1.44        -1.1, -0.5, -0.1, 0.2         -0.7, -0.4, 0.0, 0.3        102
53% duty   4.21        1.1, 0.0, -0.4, -0.4          0.7, 0.6, 0.5, 0.5          95
=========  ==========  ============================  ==========================  =====

phase_spacing is met in all ten samples (4.83 to 13.61 ps, against 4.40 to 12.52 ps with
the 16 um2 slicer), and duty_spacing at 47% and 53%. The quarter-area slicer costs about
1 ps at the worst sample. Sample 4 took 130 s of CPU, over the bench's budget of 120 s a
run, and samples 3, 7 and 8 took 114 to 115 s. The twelve runs took 1269 s against 1224 s
before. These figures come from hand decks. ``signoff sim`` was not run on the spacing bench
with the kept servo, because it starts every sample at once.

Not run with the kept servo: benches interp, loop, model, rx and stage, so interp_dnl,
static_phase_error and the loop rows are not verified with it.
* **Duty servos not kept in the line.** With the servo of the second pass in dll_line (its
  4 µm² slicer gate and a cascode drain on every stage output) and the faster output gate
  above, the line bench at slow gives range_high 660 MHz (run ``line_srv_s``), so band 0 at
  vlo takes 757 ps, against 663 ps without the servos and the 698 ps that the late wake at
  600 MHz needs from band 0. The model bench at slow then stopped on its own rate deck
  (run ``m7_slow``): in bands 6 and 7 at 533 and 600 MHz ph4 no longer crossed within the
  deck's window. The servo bench on the same tree gave servo_range 40.1 ps at fast, with no
  margin, because the faster output gate's 1.33 kOhm loads turn the same offset current
  into less time. The servos met phase_spacing in all ten samples (4.8 to 13.6 ps, hand
  decks of the second pass), but they cost rows that were met (the model's logic cases and
  bandwidth at slow) and would leave no speed for the drawn line, so dll_line carries none
  for now. The servo's cell and bench stay out of the tree until a sense path that loads the
  stage outputs far less is found; the spacing bench keeps its faster setting loop and its
  per-stage high-time figures.
* **Model fault errored instead of failing.** In the same whole run the planted fault
  model_loop_cap (the loop capacitor drawn four times too large) was not caught: at slow
  the model bench stopped with "step response not settled", because a loop at about 1 MHz
  does not settle within the 160 cycles of its step response, and a bench that stops gives
  no figure. The step response now runs 480 cycles; the fault then reads bandwidth_min
  1.33 MHz at slow (a copy with the patch, run ``f_slow``), and the unpatched model bench
  4.54 MHz (run ``m9_slow``, 4.55 MHz with 160 cycles).

Model bench with the duty servos
--------------------------------

The tree of commit 6b48aaf carries a duty servo on every line stage output. Every figure
below is a model figure fitted to the schematic blocks, or a schematic figure of a hand copy
of a model deck, as stated. Runs are named by their ``--out`` folder under build/runs.

* **Rate deck lost ph4 from a balanced start at the first edge.** With both clock inputs at
  their mean at the operating point and the first step to the high level at the first edge
  (as in bench ``line``), the model bench at slow stopped on its rate deck (run ``m1_slow``):
  in bands 6 and 7 at vmid at 600 MHz ph4 did not cross after the second rising input edge.
  A hand copy of that point run for twelve periods showed why. The first half period from
  the mean leaves a DC offset in the line, whose swing is only 0.3 V peak to peak there, and
  the offset kicks the servos, whose output then rings by ±0.15 V with a period of about
  23 ns. ph4 stayed positive for the first 3.8 ns. The same start read band 7 at vmid at
  400 MHz 69 ps short of its delay at the tenth cycle (1172 against 1241 ps, schematic,
  hand copy). The clock now steps from its mean at the middle of the first high half
  period, where the running integral of the clock crosses its mean. The servo then moves by
  ±0.035 V, and the second cycle at 600 MHz reads 1026 ps against 997 ps settled. Every
  rate point is found at every corner (runs ``m3_typical``, ``m3_slow``, ``m3_fast``). The
  line deck at 400 MHz now reads 5 to 196 ps longer at slow than from the start at the
  edge, most in the high bands at vhi (band 7 at vhi 1872 against 1676 ps, runs ``m2_slow``
  and ``m1_slow``). At the tenth cycle that point settles at 1893 ps from either start
  (hand copies), so the start at the edge reads it 217 ps short and the mid-period start
  21 ps short. Bench ``line`` still starts at the edge, so its band 7 figures at slow
  (range_low, band_overlap, line_band7_margin) rest on delays read short in the same way.
  It was not rerun here.
* **Late wake at 600 MHz at slow.** With the line's delay multiplied by 1 + s/D in standby
  the line became slower than the slow corner's, and band 0 at vlo could not reach half a
  period. The bench now runs the early wake first at slow and the late wake first at typical
  and fast, from ``SIGNOFF_CORNER`` (no corner, or one it does not know, stops the bench).
  model_logic_failures is 0 at every corner (runs ``m3_typical``, ``m3_slow``, ``m3_fast``).
  At fast the second (early) wake leaves the line about 4% faster than the fast corner's
  line at 600 MHz, because each start is the whole shift.
* **Bench CPU over its budget.** The fast run took 290 and 293 s of CPU (runs ``m1_fast`` and
  ``m2_fast``) against 270 s. The servos add about a third to every operating point of the
  line decks, and each operating point takes dynamic gmin stepping (a hand copy of the rate
  deck with seven operating points and no transient took 6.3 s at slow, 4.7 s without the
  servos). noopiter, KLU and other gmin step settings took 6.0 to 8.7 s on the same copy.
  The line and rate decks now take a 40 ps step instead of 20 ps, which reads the delays 0.1
  to 1.8 ps longer (hand copy, slow, bands 0 and 7) and moves no bench figure by more than
  0.1 MHz or one cycle. The fast run then took
  256.7 s (run ``m3_fast``), typical 192 s and slow 175 s, with 8 to 11 other jobs on the
  machine.
* **Bandwidth and relock at slow.** Run ``m3_slow`` gives bandwidth_min 3.77 MHz (4.54
  without the servos) and relock 80 cycles (56), both missed. Typical gives 6.89 and 53, fast
  9.23 and 45, and bandwidth_max is 7.36, 4.18 and 10.3 MHz. The servos make the line
  slower, so at slow the loop locks in band 0 at DAC code 12 at 600 MHz and in band 1 at
  400 MHz, where the line's gain is low. Rerunning the logic on the fits of the m3 runs with
  band 0 at pump code 3 and band 1 at code 2 gives bandwidth_min 4.39 MHz at slow but
  bandwidth_max 12.02 MHz at fast, both in band 0 at 600 MHz, so no reset pump table meets
  both. The pump table is not changed. Relock at slow follows the bias wake, which rose
  from 37.7 to 77.9 ns: each servo's bias hangs on vtail through 160 kOhm and draws charge
  from it for tens of nanoseconds (vtail 12 mV low at 30 ns in a hand copy of the wake deck
  at slow, 1 mV without the servos), and the servos ring as they settle, moving ph4's rising
  and falling delays 76 ps apart at 51 ns. This is the servo's own settling (pending row
  servo_settling), and the wake deck measures it as it should.
* **Model gain at slow.** The loop bench with the servos (runs ``l1_typical``, ``l1_slow``,
  ``l1_fast``, duty 0.5) gives model_gain 4.76, 22.5 and 5.67% (2.09, 10.6 and 0.716% without
  the servos), so slow is missed: the model's per-cycle gain is 0.0507 against the
  transistors' 0.0413. model_agreement is 12.9, 12.1 and 25.5%, so fast is missed (8.63%
  before). static_phase_error is 8.0, 19.7 and 4.6 ps. The model fitted from the line decks
  with the step at the first edge and a 20 ps step (runs ``m1_slow``, ``m1_fast``) gives
  22.7% at slow and 8.3% at fast on the same transistor responses, so the decks' new start
  does not cause the miss. Its cause in the servo-loaded loop is not found yet.

Run: the model bench at typical, slow and fast (m1, m2 and m3), the loop bench once at each
corner at duty 0.5 (l1), hand copies of the rate and wake decks at slow, and Icarus reruns of
the logic on the m3 fits with a changed pump table. Not run: the loop bench at 47 and 53%
duty, bench ``line`` and every other block bench, and the whole sign-off run.

Loop bench CPU with the duty servos
-----------------------------------

With the duty servos back in dll_line (6b48aaf) the loop bench had to come down to 550 s of
CPU a corner and 330 s a duty run, measuring the same things. All figures are schematic
figures (model figures where marked). Runs are ``signoff sim signoff/dll.toml loop`` with
the named ``--out`` folder under ``build/runs``. The ``base`` runs use the bench of
6b48aaf (``base_slow`` and ``base_fast`` from an export of that commit under
``build/scratch/base_tree``), the ``a1`` runs the bench as kept. Hand decks are copies of the
47% duty deck of ``base_t`` run alone in ``build/scratch``. CPU is the ngspice process's
user and system time (loop.cpu_s) and the fit's (loop.fit_cpu_s), on the shared 8-core
machine with four to eight other runs. The CI run of fee00a9 gave the typical loop 717 s
without the servos, against 590 s here with them and 5% more devices (run ``base_t``), so
CI costs about a quarter more a device and iteration than these runs.

Where the time went (run ``base_t``, servos in, old bench):

* The typical run took 482 s in ngspice and 107 s in the fit, and each duty run 392 s.
  Device load took 80% of the transient and factoring 13%. Saving the power probes, the
  bridges and the output took under 3%, so the CPU follows time points times iterations
  (about 4.1 a point).
* Time points were spread evenly at 57 a nanosecond through the wake and the lock: 50 from
  the 20 ps cap and 7 from the clock's PWL corners, four a cycle, after each of which
  ngspice restarts with a tenth of its step.
* The fit ran ten decks: the wake deck 35 s, bias 15 s, the band's rate deck 11 s, the
  follower 9 s, the band's line deck 7 s, the two pfdcp decks 6.5 s each and the three
  pump decks 11 s (run ``a1_t``, loop.fit_cpu_DECK_s).
* With the servos in, preload code 28 left ph4 112 ps late at the release at 600 MHz at
  typical and 269 ps late at slow, and after 51 cycles the loop was still 10 and 26 ps
  from settled at the rate step. The same code at 533 MHz starts ph4 only 10 ps early, so
  the duty runs start nearly locked.
* The duty runs' phase error still drifts by about 0.1 ps a cycle at the end (5.92 ps
  over cycles 88 to 119 of ``base_t`` at 47%, 6.46 ps over cycles 68 to 99, 7.19 ps over
  cycles 56 to 87), after a wake that the servos take 60 to 80 ns to settle.

Attempts:

=====================  =====================================  =========  =======  ==========  =========================
run                    change                                 CPU s      points   iterations  figures
=====================  =====================================  =========  =======  ==========  =========================
``base_t``             none                                   482 + 107  15,382   62,945      8.06 ps, 12.6%, 1.34%
``base_t`` 47 / 53%    none, 120 cycles                       392 / 393  12,768   51,974      5.92 / 11.53 ps
``h_pwl70``            hand deck, first 70 ns                 139        3,990    15,933      reference
``h_bsrc70``           clock as a B-source pwl of time        129        3,527    14,601      within 0.7 ps a cycle
``h_rel70``            reltol 2e-3                            137        3,990    15,619      not kept
``h_tol70``            B-source, reltol 2e-3, abstol          112        3,526    14,018      not kept
                       0.1 nA, vntol 10 uV
``h_klu70``            B-source, KLU (with and without        over 137   --       --          stopped at 1.7 ns
                       rshunt 1e12)
``a1_t``               kept: all below                        362 + 101  11,488   48,999      8.12 ps, 13.0%, 0.01%
``a1_t`` 47 / 53%      kept: 98 cycles                        306 / 302  9,230    39,110      5.91 / 11.46 ps
``cap25_t``            ``a1_t``'s deck with a 25 ps cap       271        9,281    43,167      7.50 ps, 11.7%, 0.56%
``cap25_f``            ``a1_fast``'s deck with a 25 ps cap    278        8,695    43,274      3.79 ps, 22.9%, 2.48%
``cap25_d47``          47% duty deck with a 25 ps cap         229        7,453    34,253      5.27 ps
=====================  =====================================  =========  =======  ==========  =========================

The typical figures are static_phase_error, model_agreement and model_gain. The hand
decks ran at once with other simulations, so their CPU compares only roughly and their
iterations exactly. The tolerances saved 2 to 4% of the iterations, which is within the
spread of the machine, so they were not kept. A 25 ps step cap saves 12 to 13% of the
iterations, but it moves the phase error by -0.62, +0.59 and -0.64 ps (typical, fast, 47%
duty) and model_agreement by -1.3 and +1.7 points, as the fourth pass found before the
servos, so the cap stays at 20 ps. KLU now passes the operating point but ran
about 40 times slower than the default solver, so it stays out.

What was kept:

* The clock sources are B-sources of time (``pwl(time, ...)``) with the same corners, so
  they set no breakpoints. 12% fewer points and 8% fewer iterations in the hand decks.
  Cycle by cycle the errors moved by under 0.7 ps and the line input's edges by under 1 ps.
* The main run's preload code comes from the model at that corner: the code at which the
  model's error at the release at 600 MHz is nearest zero, by bisection over the 64 codes
  (eight model runs of 8 cycles, under 3 s). It chose 21, 8 and 26 at typical, slow and
  fast. The rate step now comes 30 cycles after the release instead of 51. In the last
  cycle before the step ph4 was 15.4, 19.5 and 5.5 ps late (still falling by about 0.4 ps
  a cycle at typical and slow), against 10.4, 25.8 and 2.2 ps with code 28 and 51 cycles.
* The model still misses the transistors' error at the release by 33 ps (typical), 70 ps
  (slow) and -59 ps (fast), because the servos are still settling then (the fit's
  phase wake is 59, 78 and 55 ns from en, and the release comes 32 ns after en), so the
  chosen code does not start the transistors at lock.
* The logic's preload runs on a 5 GHz bench clock instead of 2 GHz, so standby is released
  at 2.9 ns instead of 7.25 ns and the pump at 39.3 ns instead of 44.3 ns.
* The duty runs last 98 cycles at 533 MHz instead of 120, 75 of them after the release
  instead of 95. At 47% and 53% their phase error moved by -0.01 and -0.07 ps. Cutting
  them to 90 cycles would have moved it by about +0.35 ps, so they stop at 98. Each duty
  run now checks that its window has settled before printing.
* The run after the rate step was not shortened. At typical, ending it 4 cycles earlier
  moves the phase error by 0.05 ps, but at fast 12 cycles earlier the spread reaches
  5.9 ps and the loop counts as unlocked, so the 8 spare cycles stay.
* The power by block now gives the four servos apart from the stages. A servo's offset
  pair draws its current through the stage's loads, so the servo is measured at its
  tails' ground terminals and that current is taken from the line's supply probes.

Results, one ``signoff sim`` a corner (typical with its duty runs). Each cell gives the old
bench on the same tree (``base_t``, ``base_slow``, ``base_fast``), then the kept one
(``a1_t``, ``a1_slow``, ``a1_fast``):

=============================  =============  =============  =============
figure                         typical        slow           fast
=============================  =============  =============  =============
static_phase_error (ps)        8.06 / 8.12    19.68 / 19.32  4.60 / 3.20
model_agreement (%)            12.6 / 13.0    10.8 / 13.6    24.1 / 21.2
model_gain (%)                 1.34 / 0.01    5.84 / 6.62    3.67 / 1.39
spread in the window (ps)      1.09 / 2.48    2.14 / 2.46    2.91 / 2.17
locked                         1 / 1          1 / 1          1 / 1
analog power (mW)              7.51 / 7.51    6.06 / 6.06    9.58 / 9.58
ngspice CPU (s)                482 / 362      484 / 383      475 / 393
fit CPU (s)                    107 / 101      88 / 99        116 / 128
bench CPU (s)                  590 / 465      573 / 484      592 / 523
simulated (ns)                 268.8 / 228.8  283.8 / 243.8  251.9 / 211.9
=============================  =============  =============  =============

=================  ===============  ===============
duty run, typical  47%              53%
=================  ===============  ===============
phase error (ps)   5.92 / 5.91      11.53 / 11.46
spread (ps)        1.25 / 1.77      1.20 / 1.86
CPU (s)            392 / 306        393 / 302
=================  ===============  ===============

Before the servos (whole run of fee00a9) the figures were 8.52, 9.94 and 7.77 ps, 5.73,
4.62 and 8.63%, and 6.69 and 12.1 ps at 47% and 53%. The fast run's phase error differs by
1.4 ps between the two benches. Both windows hold tracker kicks of 2 to 3 ps, and the
cause of the difference was not found.

Power by block in lock at 533 MHz, run ``a1_t`` and its corners (static currents of the
devices on the IP's supply, summed by instance):

==================================  =======  =======  =======  ==============
block                               typical  slow     fast     typical, fee00a9
==================================  =======  =======  =======  ==============
receiver and its duty corrector     0.629    0.508    0.801    0.629
reference stage                     0.898    0.722    1.152    0.898
four stages and the ph4 dummy       3.624    2.907    4.652    3.629
four duty servos                    0.257    0.208    0.331    --
bias                                0.416    0.336    0.528    0.416
PFD                                 0.360    0.305    0.433    0.361
pump                                0.564    0.458    0.726    0.563
guard and its converter             0.351    0.285    0.440    0.353
DAC and comparator                  0.204    0.158    0.265    0.205
interpolator and buffer             0.254    0.207    0.320    0.253
divider                             0.049    0.043    0.057    0.049
analog, from the supply             7.512    6.062    9.580    7.263
==================================  =======  =======  =======  ==============

The blocks add to within 1.3% of the supply's figure at every corner (the residual is -0.09,
-0.08 and -0.13 mW). The servos draw 0.257 mW at typical, 64 uW each, against the plan's
0.24 mW for four.

Open points:

* **model_agreement at fast fails with the servos.** Run ``base_fast`` (old bench) gave
  24.1% and ``a1_fast`` 21.2% against 20, where fee00a9 without servos gave 8.63%. Three
  cycles after the rate step the transistors' error turns back from -59 to -77 ps and then
  rests at -15 ps for five cycles; the model has no such turn. The same turn is smaller at
  typical (a rest at -58 ps for three cycles) and at slow (-62 ps for six cycles), and it
  comes at the same place with the step 30 or 51 cycles after the release, so it follows
  the step and not the tracker's 16-cycle rhythm. A servo or receiver transient at the
  rate change is the likely cause. It is not in the model, and the row is not in
  signoff/pending yet.
* **static_phase_error at slow doubled with the servos** (19.3 and 19.7 ps against 9.94),
  and the window there is still drifting by about 0.15 ps a cycle when the run stops at
  its 80 cycles after the step.
* **The lock spread at typical** went from 1.09 to 2.48 ps. The tracker's kick (every 16
  cycles) falls at another place in the window with the earlier release; the lock rule
  allows 5 ps.
* **CPU in CI.** If CI costs a quarter more again, the loop lands at about 580, 605 and
  655 s and the duty runs at about 380 s, over the budget at every corner. The fit is now
  20 to 25% of a loop run, and its largest deck (wake, 35 to 43 s) lies in the model
  bench, which this bench calls as it is.
* Not run: ``signoff run`` whole, and the duty runs at slow and fast (started by
  ``signoff sim`` and stopped to keep three runs at once, and no row judges them). The
  25 ps cap was run as hand decks only, and their figures were taken with the bench's own
  measurement from the ``a1`` runs' model responses.

Duty servo on the faster stage
------------------------------

The servo was taken again on the line with the 300 µA, 1.33 kOhm output gate and the wire
loads. Its load on a stage output (the 4 µm² slicer gate and one 2/0.13 µm cascode drain)
is unchanged, and everything behind the slicer was reworked for range and settling. All
figures are schematic figures at 533 MHz (servo and spacing benches) or 400 MHz (line
bench). Runs named ``srvN_CORNER``, ``line3_CORNER`` and ``spN_typical`` are ``signoff sim``
runs in ``build/runs`` of this tree. Variants marked "copy" ran ``signoff sim`` in a copy of
the tree with only dll_servo.sp changed (``build/var/wt_NAME``). Hand decks are the servo
bench's own deck and cells cut to its wake run at the vctl that the bench found, 130 ns
long, 40 to 50 s of CPU each (``build/scratch/h_*``), some with a 3 µA step on line_p at
70 ns (``build/scratch/s_*``).

Starting point
~~~~~~~~~~~~~~

==================  ==========  ==========  ==========
bench servo         typical     slow        fast
==================  ==========  ==========  ==========
settle_ns           57.8        76.5        48.4
phase_error_ps      6.53        7.33        6.23
range_ps            42.5        1.02        40.1
CPU s               85          74          86
==================  ==========  ==========  ==========

Runs ``srv0_typical``, ``srv0_slow`` and ``srv0_fast``. At fast servo 1 reached -20.8 µA,
about half of its tail current (40.5 µA at 130 ns in deck ``h_f0o``), so the range could
only grow with the tail current. One servo drew 53.5 µA at typical (deck ``h_t0q``), not the
49 µA of its comments, because the 0.5 µm wide quarter-unit mirrors give 6.5 to 6.7 µA and
the 2.5 µm tail 33.7 µA.

Where the slow settling comes from
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Hand decks at typical from ``srv0_typical`` show four causes, of which the first dominated.

* **The bias filter.** The 160 kOhm resistor with 63 fF, the resistor's own capacitance and
  the mirror gates gave vbias a time constant of about 15 ns: 0.416 V 30 ns after en and
  0.458 V at 45 ns against 0.487 V settled. The loop gain goes with a product of mirror
  currents, so the servo was in effect open until about 45 ns (servo 4's correction stayed
  under 0.05 µA until 45 ns while ph4 drifted 1 ps off), and it then corrected with its
  own slow loop (deck ``h_t0``).
* **The line's own drift.** With servo 4's offset pair inputs tied (``h_tB``) or its offset
  tail off (``h_tC``), ph4's high time drifts from +0.3 to -1.0 ps between 20 and 120 ns
  while vtail settles its last 7 mV. The servos have to follow this.
* **A low loop gain.** The comments assumed a loop gain of 8. A step deck gives the DC
  loop gain directly: with only the filter changed, servo 1 leaves 35% of a 4.6 ps step of
  its input's high time at typical, a gain of 1.9 (``s_tc270r32``). The sense amplifier
  gave about 3 instead of 5, and the 1.33 kOhm loads give less time per µA than the 1.6 kOhm
  ones did. With 270 fF, the 40 µm² sense gates and the slicer loads' own 27 fF we estimate
  the average's time constant at about 60 ns, so the closed loop took about 20 to 25 ns.
* **Four servos in cascade.** Each servo acts as a high-pass filter on the duty error at its
  input, and ph4 sees all four. A step at the line input therefore reaches ph4 with an
  overshoot of the other sign (+3.1 ps after -4.6 ps, ``s_tc270r32``), and any peaking of
  one loop is raised to the fourth power at ph4. At fast the loop crosses over at about
  1.8 times its frequency at typical (more mirror current at bcs, a lower thermal voltage),
  so in a later variant servo 1 overshoots a step by 19% and ph4 rings by ±5 ps with a
  period of about 24 ns (``s_f9a126``, DC loop gain 3.5 there).

Attempts
~~~~~~~~

* **Gain from larger loads.** 150 and 200 kOhm on a1 and a2 with smaller currents (deck
  ``h_t5``): the line oscillated with a 37 ns period. Each end of a 0.5 µm rppd carries
  about 47 aF per µm of length in the kit's model, so those loads put 14 and 19 fF on a1 and
  a2 and moved both poles to 5 to 7 ns.
* **Smaller average, same filter.** 100, 50 and 0 fF across the slicer (decks ``h_tc100``,
  ``h_tc50``, ``h_tc0``): 52.1, 48.4 and 44.6 ns, because the servo still waited for its
  bias.
* **Faster filter.** 1.6 kOhm (``h_tA``): 40.9 ns, but ph4 was 60 ps off in cycle 4 and the
  settled high times moved by up to 1.7 ps, because vbias then follows the stage edges on
  vtail. 32 and 16 kOhm without the average cap rang with a 20 ns period (``h_tc0r32``,
  ``h_tc0r16``). 32 kOhm with 100 fF gave 40.9 ns (``h_tc100r32``).
* **Range inside two units.** The second stage at an eighth unit on 150 kOhm rang
  (``s_t6n100``, ``s_t6n150``), and on 100 kOhm with the amplifier's loads at 80 kOhm it
  settled in about 35 ns at typical (``s_t7a``). 144 kOhm slicer loads (``s_t8a``) did not
  raise the DC gain within the run.
* **First candidate.** 32 kOhm filter, 100 fF, 2.65 µm tail, 4/0.25 µm offset pair
  (runs ``srv1_*``): 35.3, 35.2 and 61.6 ns, range 42.0 ps at fast. Servo 1 reached only
  -21.8 µA of its tail, because the eighth-unit second stage swings a2 by 0.35 V and the
  4/0.25 µm pair does not steer fully on it. An 8/0.25 µm pair and a 64 kOhm filter (runs
  ``srv2_*``) gave 20.2, 22.1 and 63.4 ns and 42.9 ps.
* **Average capacitance with a 2.75 µm tail** (copies, 64 kOhm filter):

  ================  =======  =======  =======  =======  =======
  figure            100 fF   150 fF   200 fF   270 fF   400 fF
  ================  =======  =======  =======  =======  =======
  settle_ns, fast   63.4     55.9     57.8     46.5     48.4
  settle_ns, typ             20.2     20.2     20.2
  settle_ns, slow            22.1              22.1
  range_ps, fast    44.1     44.2     43.3     42.1     42.5
  ================  =======  =======  =======  =======  =======

  A larger average leaves servo 1 short of its full current 16 periods after the force.
  Reading the range after 24 periods gave 43.3 ps at 270 fF but took 98 to 100 s of CPU a
  run instead of 78 to 80 s, so the bench was left as it was (the 400 fF figure is from
  that longer window).
* **Not kept.** 120 kOhm on a2 (copy ``r120``): 40.9 ns at typical and 69.0 ns at fast. A
  12/0.25 µm offset pair (copy ``xc12``): range 40.6 ps. The amplifier's loads at 60 kOhm
  with 150 fF (runs ``srv5_*``): 20.2, 22.1 and 42.8 ns but 41.9 ps of range. At 40 kOhm
  with 100 fF (runs ``srv4_*``): 20.2, 22.1 and 31.5 ns, but 39.1 ps of range, because a1
  then swings too little to steer the second stage fully. That variant also gave
  phase_spacing 5.03 to 9.14 ps (run ``sp4_typical``, 964 s of CPU for the twelve runs).
* **Lead in the average (not kept).** The 150 fF capacitor was put between two rppd
  resistors, one from each side of the slicer, with 30 fF left directly across the pair
  against the ripple, which places a zero near the loop's crossover. With 17.5 kOhm a side
  (copy ``z34``) the servo bench gave 20.2, 22.1 and 37.2 ns at typical, slow and fast
  (29.6 ns at fast in hand deck ``h_fz34``), but 42.1 ps of range, because servo 1 came
  closer to its full current more slowly. With a 2.85 µm tail as well (copy ``z34t``) it
  gave 29.7 ns at fast and 43.1 ps. 35 kOhm a side gave 35.3 ns at fast (``h_fz69``),
  8.7 kOhm a side 40.9 ns and 42.5 ps (copy ``z17``), and 110 kOhm on a2 with either tail
  46.5 ns (copies ``z34r``, ``z34tr``, 43.9 and 44.9 ps). 100 kOhm on a1 or a 4/0.5 µm
  second pair gave 39.0 ns and 43.3 ps (copies ``za1``, ``zxf``), and 15 fF instead of 30 fF
  across the pair 29.7 ns and 42.1 ps (copy ``zc2``). This is the most promising way
  toward 20 ns at fast, at a cost of 1 to 2 ps of range or more tail current, so it was
  recorded and not taken.

Kept design
~~~~~~~~~~~

==================  ====================================================  ==================
part                change                                                current, typical
==================  ====================================================  ==================
bias filter         64 kOhm instead of 160 kOhm, about 6 ns
average             150 fF instead of 270 fF
slicer              unchanged (4/1 µm pair, 96 kOhm loads)                6.7 µA
sense amplifier     80 kOhm loads instead of 60 kOhm                      6.5 µA
second stage        eighth-unit tail (0.5/1.5 µm), 100 kOhm loads         3.5 µA
offset pair         8/0.25 µm instead of 4/0.25 µm, behind the cascodes
offset tail         2.75 µm (1.375 units) instead of 2.5 µm               39.7 µA
whole servo                                                               56.4 µA
==================  ====================================================  ==================

The currents come from hand deck ``h_tF`` (48 µA at slow, 69 µA at fast). In design units
of 25 µA the servo holds two units, as before, but it draws 56.4 µA at typical against the
50 µA budget. About 44 ps of range at fast needs about 40 µA in the offset tail, which
leaves 10 µA for the slicer and both amplifiers against 16.7 µA now. An eighth unit in each
amplifier with 120 and 150 kOhm loads (deck ``s_t6s100``) already oscillated, so the budget
and the range margin are not both met with this circuit. The DC loop gain is 1.3 at typical
(``s_tF``), so a servo removes a little more than half of its stage's error.

==================  ==========  ==========  ==========
bench servo         typical     slow        fast
==================  ==========  ==========  ==========
settle_ns           20.2        22.1        55.9
phase_error_ps      6.03        8.53        3.99
range_ps            40.7        12.4        44.2
CPU s               69          63          71
==================  ==========  ==========  ==========

Runs ``srv3_typical``, ``srv3_slow`` and ``srv3_fast``. servo_range is judged at fast only:
at slow the 60 µA force leaves servo 1 short of its full current (-8.9 µA), as before.
servo_settling stays pending. At typical and slow what is left is the line's own wake
(ph4 4.8 ps off in cycle 7 and 1.1 ps in cycle 10 at typical, deck ``h_tF``). At fast ph4
rings by up to 3.8 ps with a period of about 26 ns until 56 ns (deck ``h_fF``), which is the
cascade effect described above. A smaller amplifier gain or a lead in the average
shortens that time but costs range. A faster servo at fast needs more phase margin in one
loop without losing range, or a servo that senses its own stage's error instead of the
whole line's.

Bench ``line`` (runs ``line3_typical``, ``line3_slow``, ``line3_fast``):

=====================  ==========  ==========  ==========
row                    typical     slow        fast
=====================  ==========  ==========  ==========
range_low (MHz)        272.7       299.4       289.1
range_high (MHz)       843.1       661.1       965.6
band_overlap (%)       99.53       96.90       100.41
line_band7_margin      0.584       0.559       0.626
CPU s                  196         197         217
=====================  ==========  ==========  ==========

All four rows are met at every corner. range_high at slow is 661 MHz, against 660 MHz with
the servo of the second pass, so the reworked servo costs the line no range.

Bench ``spacing`` (run ``sp3_typical``, run alone): phase_spacing is met in all ten samples
(4.54, 4.70, 7.20, 4.12, 7.76, 6.99, 5.35, 4.30, 4.34 and 7.67 ps, against 4.83 to 13.61 ps
for the second pass). duty_spacing gives 3.71 ps at 47% and 1.74 ps at 53%. The stages'
high times after their servos lie between -6.6 and +9.9 ps, with servo currents of -6.7 to
+8.8 µA. The twelve runs took 1,124 s of CPU together (94 s on average). Samples 1, 9 and 10
rerun alone took 81, 71 and 87 s.

Not run: benches interp, loop, model, rx and stage, so interp_dnl, static_phase_error and
the loop and model rows are not verified with this servo, and the model's fit
has not seen it. Mismatch was run only in the spacing bench at typical.

Interpolator bench CPU
----------------------

The ``interp`` bench took 491, 428 and 517 s of CPU at typical, slow and fast in the last CI
run, against the 300 s aimed at for a block bench, and the duty servos in the line add 56 MOS.
Every figure below is a schematic figure. Runs named ``build/runs/NAME`` are ``signoff sim``
runs, and the others are hand decks copied from the deck that such a run wrote, under the
header of the corner named. CPU is the user time of the run (``/usr/bin/time``) on the shared
8-core machine, which ran 6 to 13 other simulations at the same time, so the same deck varies
by about 15% from run to run.

Reference figures with the servos in the line and the bench unchanged:

==========  ======================  ======================  ======================
figure      typical (``ref_typ``)   slow (hand deck)        fast (hand deck)
==========  ======================  ======================  ======================
band        0                       0                       1
line runs   6                       6                       6
interp_dnl  0.2204 LSB              0.3818 LSB              0.3527 LSB
min pulse   47.26%                  45.34%                  49.07%
CPU s       413                     321                     390
==========  ======================  ======================  ======================

Against README's figures before the servos (0.259, 0.341 and 0.275 LSB, 47.1, 45.1 and 48.8%)
the servos lower DNL at typical and raise it at slow and fast, where the worst step lies
0.6 and 1.1 ps further from T/128. The 0.5 LSB row stays met at every corner.

Where the time went, from a hand deck of the unchanged bench at typical with ``rusage`` after
every analysis (411 s):

* Eight operating points (the window, six line runs and the ramp) by dynamic gmin stepping,
  about 1560 iterations and 6 to 8 s each, 50 s in all.
* Six line runs of 10.4 ns, 595 time points and 9 s each. The search walked from band 1 down
  to band 0, ran band 0 at vlo (590 ps) and then took three secant steps from 8.6 ps off.
* The code ramp, 313 ns in 18562 time points at 3.96 Newton iterations a point, 305 s, of which
  device evaluation is 86%. The step is held at the 20 ps cap between the clock's corners,
  and each corner costs about four more points.
* The ``reset`` before the ramp drops the options set in the control block, so the ramp's
  operating point ran plain Newton first (1678 iterations) although the bench sets noopiter.

Attempts, at typical unless said otherwise (hand decks unless a run folder is named; a
three-block deck runs the ramp for codes 0 to 48 only, at the search's final band and vctl):

* **Operating point.** Window point at typical, slow and fast: dynamic gmin stepping took 1561,
  1139 and 3041 iterations. Three fixed gmin steps failed at every corner and fell through to
  source stepping. Source stepping alone took 217, 321 and 335 iterations (1.1 s against 6.6 s
  at typical), and every node agreed with the dynamic stepping within 1.3 uV at typical, 3 uV
  at fast and 0.16 mV at slow, the largest at the converters' balanced diode nodes. Kept, and
  set again after the ``reset``.
* **KLU.** The steps of a three-block deck came out identical to the digit, and the line run's
  factor time halved (0.35 against 0.71 s of 7.8 s). With KLU the source stepping met
  singular matrices at every corner (runs ``a1_typ`` and ``a2_fast``), and at slow it failed
  (singular matrix at xdut.step0). ngspice then fell back to its transient operating point,
  that line run found no edges, and the search ended without a figure (run ``a2_slow``).
  Not kept.
* **Newton tolerances.** abstol 1e-10, vntol 1e-5 or reltol 2e-3 took the line run from 2306
  to between 2220 and 2285 iterations and moved its delay by up to 0.003 ps, and chgtol
  1e-15 took it to 772 time points instead of 595. Not kept, since none gains over 4%.
* **Step cap of the line runs.** 30, 40 and 50 ps instead of 20 ps moved the line's delay by
  0.83, 1.85 and 2.56 ps and the alignment edge by 3.8, 18.9 and 23.9 ps. Not kept.
* **Step cap of the ramp.** Three-block deck at 25 ps: 15.5% fewer time points, but the steps
  moved by up to 2.3 ps (0.83 ps rms) against the deck at 20 ps. Not kept. At this level the
  time grid places the ramp's edges, so a change that moves the grid at the measured edges
  moves single steps by a picosecond or two.
* **Settling before the ramp.** Three-block decks with code 0 at 8 and 4 periods after the
  alignment edge instead of 16 (multiples of four, so the divider's phase is the same): step 0
  moved by -0.58 and +4.74 ps and steps 1 to 7 by up to 0.16 and 0.54 ps, as the receiver's
  corrector and the servos were still settling. Not kept.
* **Samplers.** The guard's three sampling flops on ref_line have their data tied high and
  their outputs unused, so only their clock inverters load ref_line. A three-block deck with
  each flop replaced by the two devices of its clock inverter had the same time points and
  moved no step by more than 0.002 ps, with 96 MOS fewer. Kept.
* **Search.** The search now starts from band 0, as the logic's search does, and runs its
  second point below tap 44 by the excess delay over 2 ps/mV instead of at vlo, so the secant
  starts 1.2, 26.7 and 2.5 ps from T/2 at typical, slow and fast instead of 180 to 430 ps.
  The band, the end within 0.02 ps and the 0.5 ps gate of the figure are unchanged. Kept.
* **Search ending within 0.1 ps.** This saves a line run at slow and fast (runs
  ``a3_slow`` and ``a3_fast``). At fast the line was set 0.064 ps longer (vctl 28 uV higher),
  and although that moves a step by about 1/64 of it, the ramp's steps moved by 0.21 ps rms
  and step 110 by 1.1 ps, through the time grid. interp_dnl read 0.3459 against 0.3527 LSB
  and min pulse 49.06 against 49.07%. Not kept, so that the figures stay those of the
  search's own setting.

The edge times come from ``meas``, which keeps seven digits, so edges late in the ramp are
resolved to 0.1 ps. Timing each edge from the start of its window instead gave 0.2216 LSB
over steps 0 to 47, where the bench gives 0.2204 LSB on the same run (three-block decks), so
the bench's measurement is kept.

``signoff sim`` of bench ``interp`` with the kept bench (runs ``build/runs/a4_typical``,
``a4_slow`` and ``a4_fast``), against the unchanged bench above:

===============================  ===============  ===============  ===============
figure                           typical          slow             fast
===============================  ===============  ===============  ===============
band of the search               0 / 0            0 / 0            1 / 1
line runs                        6 / 3            6 / 5            6 / 5
line at T/2 = 938.087 ps         938.088 / .092   938.087 / .089   938.085 / .084
interp_dnl (LSB)                 0.2204 / 0.2204  0.3818 / 0.3818  0.3527 / 0.3527
interp_min_pulse (%)             47.26 / 47.26    45.34 / 45.34    49.07 / 49.07
interp_monotonic                 1 / 1            1 / 1            1 / 1
CPU s                            413 / 265        321 / 263        390 / 283
===============================  ===============  ===============  ===============

The three figures are the same to the digits printed at every corner (the shortest low time
at slow moved by 0.01 ps). At typical and slow every step is within 0.1 ps of the unchanged
bench, the resolution of its edge times. At fast one step moved by 0.7 ps (0.09 ps rms over
the 128), through the time grid, with vctl 2 uV from the unchanged bench's. The saving is
about 40 s of operating points, one to three line runs and about a tenth of the ramp's
device time. The code ramp is still about 230 s of each run. The last CI run read 491, 428
and 517 s where the unchanged bench took 413, 321 and 390 s here, so CI may read these runs
20 to 35% higher.
Only ``benches/interp.sp`` changed, so no other bench was run.

Duty servo in the line, third integration
-----------------------------------------

The servo of the third pass (section "Duty servo on the faster stage") was put into dll_line
with the loop bench's CPU cuts and the model bench's balanced line decks and wake order, in one
tree, and the model and loop benches were run on it (``signoff sim``, runs ``t1_model_slow``
and ``t1_loop_fast`` of that tree, schematic blocks, model figures where marked). The servo
met what it was built for and cost rows that were met:

* phase_spacing is met in all ten samples, 4.12 to 7.76 ps (run ``sp3_typical``), and
  servo_wake_spacing at every corner. servo_range is 44.2 ps at fast, but each servo draws
  56.4 µA at typical against its budget of 50 µA, and the four draw 0.257 mW (loop run
  ``a1_t``, section "Loop bench CPU with the duty servos"), which leaves the power table
  0.21 mW from 8 mW with the logic's gated estimate, less than the 0.4 mW margin aimed at.
* At slow the model's wake deck reads the bias settled 62.6 ns after en and ph4's delay
  86.0 ns after en, against 37.7 ns for both without servos. Relock at slow is therefore
  90 cycles (600 MHz, early wake) against 64; it was 56 without servos. The servos' own
  high-time settling (22.1 ns at slow) is not what takes the time, so the delay settles
  with vtail and the slow part of the servos' correction, and we have not separated the two.
* bandwidth_min at slow is 3.81 MHz against 4 (model figure). The slicers' load slows
  band 0 to 755 ps at vlo, so at slow the loop locks low in band 0 at 600 MHz and in band
  1 at 400 MHz, where the line's gain is lowest. A pump table of band 0 at code 3 and band 1
  at code 2 gave 4.39 MHz at slow but 12.02 MHz at fast against 12 (a copy of the
  logic), so no reset table meets both with this line.
* model_agreement at fast: 24.1% with the unchanged loop bench and 21.2% with the faster
  one, against 20, with the servo of the second pass (loop runs ``base_fast`` and
  ``a1_fast``). About three cycles after the rate step the transistors' error turns back
  from -59 to -77 ps, which the model has no term for. A servo or receiver transient at the
  rate change is the likely cause; it is not confirmed. With the third pass's servo the
  row reads 19.2% (run ``t1_loop_fast``: static_phase_error 2.93 ps, duty_phase_error 1.49
  and 4.85 ps, analog power 9.59 mW with 0.350 mW in the servos), met with little margin.

The servo stays out of dll_line and phase_spacing stays pending with 5.6 to 26.4 ps without
it, after three recorded design passes of the servo and three integrations. What would let
it in: a sense path that loads the stage outputs less (the slicers' gates set the speed at
slow), a servo bias that does not ride on vtail, and a model of the servos' correction at a
wake and at a rate step. The loop and interpolator benches' CPU cuts, the model's balanced
line decks and its wake order by corner are kept, because they do not depend on the servo.

Loop bench: lead before the rate step
-------------------------------------

The loop bench's rate step came 30 cycles after the pump's release instead of 51 to save CPU
(section "Loop bench CPU with the duty servos", where the servos were in the line). Without
the servos the whole sign-off run of 1b32e4d then gave model_agreement 15.7% at slow, against
4.62% with 51 cycles in the run of fee00a9: the slow loop (per-cycle gain about 0.05) has not
finished its wake when the rate step comes, and what is left of it is compared with the
model's response to the step. Loop runs at slow with the lead at 51 and 40 cycles (hand
copies of the tree, ``signoff sim``): 51 cycles gives model_agreement 3.40%, model_gain 13.3%
and static_phase_error 10.0 ps in 495 s of CPU; 40 cycles gives 7.66%, 11.3% and 9.53 ps in
455 s. The lead is back at 51 cycles.

Loop bench: start code's probe stopped the loop
-----------------------------------------------

Symptom: in a whole sign-off run of the tree without servos (the run before the CI run of
1b32e4d), the loop bench at typical stopped with "model: step run failed: step_band", so
lock_typical, static_phase_error, model_agreement and model_gain gave no figure there.
Cause: the start code is found by bisection on the model's error at the release, and each
probe was a judged step run. At code 63 in band 2 the logic leaves the band within the
probe's eight cycles, and the failed band check stopped the bench, although only the
release error is used. With the servos' slower line the end codes had stayed in band, so
this was not seen before. Fix: the probes are run unjudged (model_step_response's judged
argument), with tests for both cases. The loop at typical then gave static_phase_error
8.93 ps and model_agreement 3.79% (``signoff sim``, run ``b_loop_t``, schematic and model).

Mismatch of the PFD path and the interpolator
---------------------------------------------

The runs below are ``signoff sim`` runs of the benches in ``benches/mismatch/mismatch.toml`` and of the
spacing bench, ten fixed-seed samples each unless stated, schematic figures. The sizing
figures (extra load, band 0 at vlo at slow, twin skew) are tabled in the notes at the end of
``doc/mismatch.rst``.

Baseline, today's sizes (1/0.13 um converter pair, 4/0.13 um interpolator pairs):

- PFD path zero-charge point at slow (bench ``pfd_mismatch``, run ``base_pfd``): 6.02 ps
  nominal, samples from -19.2 to 59.9 ps, largest deviation 53.9 ps. With the loop's 10.0 ps
  that is 63.9 ps against the 26 ps aim. The converters' part alone spans -32.1 to 65.7 ps
  (33.7 ps sigma), three times the 10.5 ps sigma that the plan expected from the input
  pair's offset on ph4's edge.
- Interpolator DNL at typical (bench ``interp_mismatch``, run ``base_interp``): 0.271 LSB
  nominal, 0.284 to 0.382 LSB over the samples, within 0.5 LSB.
- phase_spacing (bench ``spacing``, duty 0.5, a copy of the tree with today's converter):
  slow 3.13 ps nominal, 7.28 to 29.4 ps, two samples over 15 ps; fast 3.67 ps nominal,
  3.71 to 20.3 ps, two over. These took 1,420 and 2,369 s of CPU.

Converter offset: the input pair is not the whole of it.
Symptom: a 2/0.26 um input pair (four times the area) left the converters' part at
33 ps sigma in ``pfd_mismatch`` and gave 22.2 ps sigma of twin skew against 19.5 ps
(bench ``twin``, 100 samples). Cause: with mismatch on one group at a time (hand copies of
the tree with the kit's mm_ok=0 on the other devices), the input pair gave 28 ps and the
mirror 14 ps of the 33 ps in ``pfd_mismatch``, and the first inverter's share, read on node
x, grew with every femtofarad on x. The larger pair's drains slowed x. Fix: the pair grows
to 1.7/0.22 um with two fingers, which halve its drain on x, and the mirror to 2/0.26 um.
Each size tried is tabled in the notes of ``doc/mismatch.rst``.

Converter mirror at 2 um2 broke the PFD's release.
Symptom: with a 4/0.5 um mirror diode the twin skew was lowest (11.4 ps sigma), but bench
pfdcp at slow gave pump_release 4 against 0 (run ``regress_d``): at 600 MHz with ph4 150 ps
early, fewer than four pump cycles came before en fell in three release phases and the
fourth moved vctl the wrong way. Cause: node a of the large diode was slow, so the falling
output came 70 ps after the rising one with 40 ps input edges (201 and 324 ps at typical in
bench c2c), and the PFD cells' precharge window at 600 MHz shrank by that much. Fix: a
2/0.26 um diode with two fingers, 233 and 243 ps at slow in bench c2c (run ``regress_e``),
and pump_release 0 at slow again, for 12.8 ps sigma of twin skew.

Attempt at the PFD path's aim with the chosen converter (run ``final_pfd``): 6.47 ps
nominal, samples from -22.9 to 35.6 ps, largest deviation 29.4 ps, 39.4 ps against 26 with
the loop's 10.0 ps. The converters' part is 19 ps sigma (33.7 before). In the samples the
pump's part alone reaches 39 ps and the cells' -19 ps, so the aim is not met by converter
size within the load share.

Bench faults met while building the mismatch benches:

- interp_mismatch found no code 0 edge in three of ten samples: the edge that places the
  code ramp was looked for in a window exactly one period long that ended at 10.4 ns, and
  a sample's edge fell on its start. It is now the first edge after 10.4 ns less one and a
  half periods.
- With pulse sources for the eight phases, ngspice placed a time point at every corner,
  and the bench took 177 s of CPU a run. B-source trapezoids take 137 s and move the
  nominal DNL from 0.254 to 0.271 LSB. A 40 ps step cap instead of 20 ps moved the steps by
  up to 8.7 ps (DNL 0.70), and a 10 ps cap moved them by at most 0.62 ps (DNL 0.246), so
  the bench keeps 20 ps, as bench interp does, with about 0.03 LSB of step error.
- In phase_load, the window's low end read into a vector named vlo took the node's name in
  the operating-point plot and was lost with it, so vctl sat at 0 V and band 0 read 518 ps.
  The vector is now named wlo.

Duty code DAC (dll_duty_dac, bench duty_dac)
--------------------------------------------

The steering DAC beside each line stage was designed alone and benched on a stage between a
driving stage and a load stage at 533 MHz. All figures are schematic figures. Runs named
``ddN_CORNER`` are ``signoff sim`` runs in ``build/runs`` of this tree. Hand decks were cut
from the decks that ``signoff sim`` wrote, or built on the kit's corner libraries alone, and
run with ngspice one thread each (``build/scratch``).

What a current on the outputs is worth
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A hand deck with ideal current sinks of 17.5 uA plus and minus d on a stage's outputs (real
dll_bias, vctl at vmid, no DAC) gave these high-time changes for d = 17.5 uA, that is 35 uA
between the two sides:

==========  ==========  ==========  ===

band        typical     slow        fast
==========  ==========  ==========  ===

0           +-43.2      +-68.0      +-31.4
1           +-50.2      +-81.0      +-36.1
2           +-57.0      +-94.0      +-41.0
==========  ==========  ==========  ==========

The time per uA follows the output edge, so it depends on the band as much as on the
corner, and slow gives about twice fast in the same band. Against a fixed band at every
corner a 6-bit code has only a narrow window of tail current for both the LSB and the range
(46 to 49.5 uA in band 0, 40 to 41.5 uA in band 1). The bench therefore takes the band
that the logic's search would take at 533 MHz (the first band whose stage reaches T/8 with
vctl at tap 44), which gives band 0 at typical and slow and band 1 at fast. The plan's
bands (1, 0 and 2) come from the loop with the top's real phase loads, and the bench loads
the phase as bench ``line`` does. Other rates have not been run. At 600 MHz the fast corner
locks in band 0, where the table above puts the range near 42 ps at vmid and less toward
vlo, and at 400 MHz the slow corner locks in a high band, where the step is larger than in
the bench.

Attempts, in order
~~~~~~~~~~~~~~~~~~

* **Reference from vtail.** A single small device on vtail strays with the corner: against
  the 25 uA unit, 0.15/0.6 um gave 2.09, 1.68 and 2.83 uA at typical, slow and fast, and
  0.15/0.5 um 2.27, 1.85 and 3.05 uA. Four quarter-unit devices in series gave 1.37, 1.34
  and 1.47 uA, so the stack is kept. It puts 1 um2 of gate on vtail. Cells gated directly
  by vtail would have needed about 15 um2 of gate on vtail for each DAC.
* **Cascode headroom.** The first cascode bias (0.3/0.5 um diode) left the cascode sources
  at 0.15 V at full current, and the full-scale current fell 5% below twice the code-0
  current. A 0.15/0.5 um diode raises them, to 0.16, 0.23 and 0.28 V at fast, typical and
  slow with the kept cell (hand decks, code +31). What is left is about 3%
  compression at the two ends of the code, a smooth bend that keeps every step positive.
* **Output capacitance.** The first cell gave 2.1 to 2.2 fF on out_p (hand decks, typical,
  outputs driven in antiphase and alone), where a bare 1/0.13 um cascode gives 0.93 fF. The extra came from the junctions on the cascode's
  source (switches scaled with their cells, about 10 um of drain), seen through the
  cascode's output conductance. Switches of 0.15 to 1.2 um bring it to 1.46 fF (run
  ``dd7_typical``). The switches of the larger cells drop 24 to 28 mV at slow and the unit
  switch 4 mV (hand deck, code +31).
* **Crossings from a balanced start.** The bench's clock starts at its mean, so that the DC
  sweep sees both outputs at one voltage. Counting crossings from time 0 then failed at
  slow and fast (runs ``dd2_slow`` and ``dd2_fast``), because a nonzero code moves the
  first crossings. Every crossing is now found after the input's second rising edge.
* **Range at typical.** With 1.5 times the reference in the cell diode the tail was about
  34 uA at typical, and range_high was 39.3 ps at typical in band 0 (run ``dd3_typical``).
  5/3 of the reference gives 44.7 ps (run ``dd7_typical``) and a largest step of 1.89 ps at
  slow.
* **Wake.** With the code at +31, en raised at 2 ns and the clock at rest, the split current
  of the first cell settled to 1% of its final value 58 ns after en at typical, 77 ns at
  slow and 42 ns at fast, while vtail took 6.4, 9.2 and 1.0 ns (hand decks ``wake_*``). The
  cascode gate's 37.5 fF capacitor and then the cells' gates were charged by the 2.4 uA
  branch alone, and the PMOS mirror's 8 um2 of gate slowed vbp. Without that capacitor, with
  0.5 um PMOS fingers and with 0.15/1 um cell fingers (half the gate area), it settles in
  24.6, 31.3 and 19.1 ns (hand decks ``wf_*``). Faster still needs more diode current or
  smaller cells, and smaller cells match worse.

Open points
~~~~~~~~~~~

* The DAC draws 41.9 uA at typical (34.6 at slow and 54.0 at fast), against about 35 uA in
  the power table: the four DACs take about 0.20 mW instead of 0.17 mW. The range at typical
  in band 0 needs a tail of about 36 uA, and the bias branches take 3.9 uA of the rest.
* Each stage gets 2.5 ps slower at slow (hand deck, band 0, vmid), of the line's 35 ps for
  all new loads.
* Mismatch has not been run. The 0.15/1 um unit sits near threshold, so we estimate about
  12 to 15% sigma of current a unit and about 0.5 LSB sigma of step error at the sign
  transition. The detector's search takes the code it finds, so a step error costs at most
  about one step of residual.
* The wake figures are from hand decks with the outputs held balanced. The DAC's settling
  is not in the model's wake deck.

Duty code ramp dropped lock
---------------------------

Symptom: the logic bench's new case ``duty_ramp`` (stage 1's code written from -32 to +31
while locked, one code a clk_ctrl cycle) lost lock for 89 clk_ctrl cycles on the typical set
and on the slow set, and relocked after four windows. The fast set held lock. The phase
error itself stayed within 8.9 ps (Icarus, typed-in sets with 1.25 ps a code, model figures,
run in a scratch folder outside the tree).

Cause: 63 codes move ph4 by about 79 ps in 63 cycles. The loop follows with a few ps of lag,
so vctl moves by about 6.7 DAC LSB on the typical set (4.3 on the fast set). The lock
reference follows drift by one LSB at the end of each 16-cycle window, about 4 LSB over the
ramp, so the tracked code ends more than 3 LSB from it, which is the rule for a fast change.

Fix: while a duty code moves and for 16 cycles after, the lock reference follows the tracked
code at every tracker decision and a fast change does not end lock. A guard failure and a
code held at an end of its range still do. Only one duty code moves at a time, so ph4 never
moves by more than one code's shift a cycle, whatever the writes. With this the case passes
on all three sets, and a copy of the logic without the following fails it again on the
typical and slow sets (7 failed checks each). The model bench's duty step on the slow corner's fit
(fitted to the schematic blocks and the steering DAC as it stood in its designer's work)
shows the same: without the following, lock falls for 320 cycles at 533 and 600 MHz, and
with it the step keeps lock at every rate at typical and slow.

DAC bench with the comparator on its tap
----------------------------------------

Symptom: with the DAC's tap loaded by dll_comp, enabled with the DAC and clocked at 133 MHz
through 1 kOhm on clk_ctrl's wire as in dll_top, instead of 20 fF, three own rows are missed
(``signoff sim dac``, one run a corner, schematic figures):

========================================  ========  ========  ========  ===================
row                                       typical   slow      fast      with 20 fF (README)
========================================  ========  ========  ========  ===================
dac_settling (ns, at most 10)             9.35      13.9      6.61      6.36 / 8.36 / 5.89
dac_tap_ripple (LSB, at most 0.5)         0.849     0.989     0.749     0.179 / 0.284 / 0.117
dac_settle_at_vhi (ns, -40 C, 1.14 V)     14.2      27.98     8.42      9.02 at slow
========================================  ========  ========  ========  ===================

dac_settle_at_vhi is judged at slow only. The typical and fast entries are the same point run
at those corners.

Cause of the settling: hand copies of the slow run at -40 C and 1.14 V (vhi point, code 63
from 0 V) gave 27.98 ns with the comparator clocked, 27.98 ns with its clock held low,
21.2 ns with the comparator disabled, 9.85 ns with the comparator's vctl input held at a
fixed 0.5 V and 8.97 ns with the 20 fF of the old bench. The comparator's input capacitance
alone costs about 0.9 ns. Most of the loss comes from vctl's 0.5 V ramp during preset, which
moves the comparator's common source node and couples through the tap-side pair into the tap.
The follower's own input already lifts the tap from 511 to 588 mV during the ramp, and with
the comparator it reaches 630 mV and is still about 12 mV above its final value 18 ns after preset rises. The node still
couples with the comparator's tail off.

Cause of the ripple: in a hand copy of the typical run the tap moved 0.27 LSB in the window
with the clock held low (its slower settling under the comparator's input) and 0.85 LSB with
the clock running. Each rising edge of clk_ctrl kicks the tap up by about 1.3 mV and each
falling edge down by about 1.7 mV, and each kick decays within about 1 ns.

Fix: none yet, so the three rows stand in ``signoff/pending``. Neither the DAC nor the
comparator was changed. Ways that were not tried: keep vctl's ramp away from the comparator
during preset (which needs preset in dll_comp and so a port in dll_top), a lower tap
impedance, or a smaller tap-side pair with the offset budget checked again. dll_top has no
wire estimate on the dac net, so the bench carries none either.

CPU time (user) of ``signoff sim dac`` with the main run and the vhi point in one
invocation: 426 s at typical, 378 s at slow and 323 s at fast. The unchanged bench took
358 s at typical on this machine.

Spacing sample stopped by ngspice at exit
-----------------------------------------

In the spacing bench's ten samples at typical with dll_top's line input load (``signoff sim
spacing``, run ``spacing_typ``), sample 8 printed every figure (max_error_ps 7.527) and then
ngspice stopped with "free(): invalid next size (fast)" and exit code -6, so phase_spacing
read "not measured". Two hand reruns of the same deck in a copy of the run folder, one with
``stdbuf -oL`` as signoff calls it, ended with exit code 0 and the same figures (173 and
166 s of CPU). The crash happens in ngspice's clean-up after the control section and did not
repeat, so nothing was changed. A whole sign-off run can meet it again, and the row then
fails as it should. The other nine samples read 6.72 to 26.85 ps (samples 1 and 5 over
15 ps), against 5.6 to 26.4 ps with 3.4 fF of wire in the CI run of 72a7658. The twelve runs
(ten samples and the 47% and 53% runs) took 1,814 s of CPU.

Final loads on the stage outputs
--------------------------------

The duty DACs, the detector switches and the line input's dummies went into ``dll_line``, and
the line benches took the top's own phase loads. Figures are schematic, from ``signoff sim``
and hand copies of its decks at slow, band 0, vctl at vlo, 400 MHz.

* **The wake margin was never 35 ps.** The notes above put the late wake's need at 698 ps
  against 663 ps of band 0 at vlo. That need came from an earlier fit whose shift was
  135 ps. The new figure ``model.wake_margin_ps`` takes the shift that the model's wake
  uses: on a copy of 21df15a the model bench at slow gave a 600 MHz lock in band 0 at code
  24, a shift of 172.2 ps (130 ps of drift and about 21 mV of offsets at 2 ps/mV) and band 0
  at vlo 662.5 ps in its own line deck, so the margin was about 0.6 ps before any new load.
* **The benches' phase load was heavier than the top's.** The line and model decks loaded
  each phase with one 8/0.2 µm pair at 200 µA on 1 kOhm (band 0 at vlo 662.9 ps in bench
  ``line``). The top's own converters and the whole interpolator gave 637.2 ps, but the
  interpolator's converter and buffer edges took the bench from 335 to 751 s of CPU on a
  loaded machine. Copies of the sixteen interpolator inputs with every pair conducting gave
  674.8 ps, because a conducting pair on 8 kOhm adds Miller load that an idle one does not.
  The benches now carry the real converters and copies of the inputs at trim code 0
  (``benches/phase_loads.sp``), which is what the top carries at that code.
* **Cost of the DACs.** In the model's line deck at slow, band 0 at vlo is 658.4 ps with
  the five DACs and 642.8 ps without them, 3.9 ps a stage, and 657.2 ps without the line
  input's DAC alone. The DACs also raise the deck's CPU from 45 to 71 s, with 43 devices
  each. The two switches add 0.87 fF to a stage output
  (AC at slow, 0.92 V).
* **Margin after the loads.** Bench ``model`` on the merged tree gives line_wake_margin
  4.6 ps at slow, 150 ps at typical and 227 ps at fast, so the slow corner has about 1 fF a
  phase left for the converters and interpolator pairs.
* **d_cosim passes 32 bits a port.** With the duty codes and switch gates appended, the
  loop wrapper's output port was 58 bits wide and the loop bench stopped at "the logic never
  enabled the pump": bias_en stayed at 0 V although the same RTL raised it in Icarus alone.
  The Icarus shim of d_cosim reads a port's value as one 32-bit word, and a hand deck with
  a 40-bit port saw none of its bits. The wrapper now has two output ports, of 26 and 32
  bits, which d_cosim concatenates in port order, each most significant bit first (hand deck
  with two 4-bit ports).

Comparator cut off from the tap during preset
---------------------------------------------

Symptom: the three DAC rows missed with the comparator on the tap (section "DAC bench with
the comparator on its tap").

Cause, from hand copies of the bench's settling, ripple and vhi runs with the comparator's
nodes written out:

* The pair's wells were tied to its common source pt, so the whole gate-to-well capacitance
  of the 16 µm² tap-side device coupled pt onto the tap. At vhi (slow, -40 °C, 1.14 V) pt
  rose 0.4 V while vctl ramped from 0 V, slewing on the 8 µA tail, and lifted the tap from
  511 to 630 mV.
* At each clk_ctrl edge the latch tail kicks the latch inputs by about 100 mV. The
  0.13 µm cascodes pass about a tenth of that to cb, and pt moves about 2 mV. Both reach the
  tap through the pair's gate.
* After the ripple run's 32-code step the tap settles with a time constant of about 5 ns,
  mostly the ladder and tree against the follower's input, the parked fo node and the
  comparator's pair. At slow this drift, not the kicks, sets most of the window's movement.

Attempts. Hand copies of the dac bench hold its circuit and run only the settling runs
(from 0 V to code 63 and from vdd to code 0), the ripple run and the vhi run. They take the
LSB from the ladder ends, within 1% of the bench's. Every figure is a schematic figure.

===========================================  ==============  ==========  ==============  =============
change                                       corner          settle up   settle down     ripple (LSB)
                                                             (ns)        (ns)            / vhi (ns)
===========================================  ==============  ==========  ==============  =============
none (bench as committed)                    typical         9.35        8.45            0.849 / 27.98
0.29 pF cap_cmim on the tap                  typical         12.5        8.67            1.30 / 27.98
pair wells on vdd                            typical         10.06       6.45            0.551 / 25.8
pair 16/0.25 µm (4 µm²)                      typical         8.05        6.21            0.692 / 20.3
pair 16/0.25 µm, wells on vdd                typical         8.22        6.30            0.501 / 19.8
tap cut off during preset                    typical         5.15        5.81            0.558 / 8.97
cut off, wells on vdd                        typical, slow   4.96, 8.96  6.24, 7.65      0.386, 0.565
cut off, pair 16/0.25 µm                     typical, slow   5.29, 8.62  6.23, 7.37      0.492, 0.543
cut off, 16/0.25 µm, wells on vdd            typical         5.20        6.22            0.364 / 9.00
same, slow and fast                          slow, fast      8.69, 4.73  7.41, 5.89      0.421, 0.327
same, follower's fo parked on vctl           typical         7.86        8.69            0.332 / 21.6
same, fo parked on vctl, slow and fast       slow, fast      10.4, 5.22  8.93, 6.57      0.345, 0.321
===========================================  ==============  ==========  ==============  =============

The vhi figure is always the slow, -40 °C, 1.14 V point. A cap on the tap filters the kicks
but slows the tap's settling, which the ripple window then sees, and does nothing against
the preset ramp. Parking fo on vctl instead of the tap takes fo's capacitance off the tap,
but the follower then starts preset with its pair fully unbalanced and misses the settling
rows. Each of the three kept changes alone leaves at least one row missed.

Fix, in dll_comp:

* A new port preset. A small transmission gate (1 µm NMOS, 2 µm PMOS) passes the tap to
  the tap-side gate while preset is low, and a second one holds that gate on vctl while
  preset is high. The tap then sees only about 2 fF of the comparator during preset, and
  when preset falls the gate meets the tap within the follower's offset. The gate is about
  25 kΩ at vhi at slow and cold, which also low-passes the clock kicks on their way out.
* The pair is 16/0.25 µm (4 µm², W/L still 64) instead of 32/0.5 µm, with its wells on vdd.
  At vhi, slow, -40 °C and 1.14 V the pair now takes 0.48 V and leaves the tail 0.135 V
  (0.44 and 0.18 V before, hand operating point), with 97% of the tail current. At vlo the
  pair keeps 0.21 V across it (0.13 V before).

dll_top connects preset to the comparator, and dll_top and the dac bench carry an estimated
20 µm (3.6 fF) of wire on the tap, with the DAC and comparator side by side.

Runs on this tree (``signoff sim``, schematic figures):

========================================  ==============  ============  ============
row                                       typical         slow          fast
========================================  ==============  ============  ============
dac_settling (ns, at most 10)             6.23            8.65          5.89
dac_tap_ripple (LSB, at most 0.5)         0.362           0.430         0.324
dac_settle_at_vhi (ns, -40 C, 1.14 V)     5.65            9.01          5.79
comp_decision (-)                         1               1             1
comp decision time (ps)                   618             896           426
comp_decision_at_vhi (-), time (ps)       1, 700          1, 954        1, 529
comp_offset (mV), 10 samples              -2.51 to 2.05
========================================  ==============  ============  ============

The at-vhi rows are judged at slow only. The typical and fast entries are the same point run
at those corners. The run folders were ``build/signoff/dll.sim.dac`` (typical),
``build/signoff/tap_dac_slow`` and ``build/signoff/tap_dac_fast`` for the DAC, and
``build/signoff/dll.sim.comp`` (typical, with the samples), ``build/signoff/tap_comp_slow``
and ``build/signoff/tap_comp_fast`` for the comparator. The comparator's decision at vhi
took 1,003 ps at slow before the change (hand copy of the comp bench's vhi run). The DAC's
wake (26.9, 36.2 and 19.7 ns) and offsets (at most 1.77 mV) in the same runs stay within
their budgets.

CPU time (user) of ``signoff sim dac``, main run and vhi point: 424 s at typical (two runs
at once), 325 s at slow and 342 s at fast (one at a time). ``signoff sim comp``: 371 s at
typical with its 10 samples, 51 s at slow and 63 s at fast without samples. The hand runs
took 35 to 130 s each.

Not run: the loop bench and the model bench with the new comparator, the comparator's
samples at slow and fast, and a bench that steps the code by one LSB a cycle in tracking.
The model bench's follower deck still has no comparator or wire on the tap, which matches
the tap during preset to within about 6 fF.
