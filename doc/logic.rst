Control logic
=============

The control logic is synthesisable SystemVerilog in four files: ``dll_ctrl`` (sequencer,
band search, comparator tracking, lock detection, standby), ``dll_regs`` (register block),
``dll_clock_gate`` (a wrapper around the kit's clock gate ``sg13g2_lgcp_1``) and
``dll_logic`` (top, with the synchronisers). It runs on clk_ctrl, a quarter of the
reference, and talks to the analog blocks through the ports of ``dll_top``. The
asynchronous inputs comp, guard[2:0] and standby each pass a two-flop synchroniser, and
the deassertion of rst_n passes its own two flops.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 8 50

   * - port
     - dir
     - use
   * - clk
     - in
     - clk_ctrl from the divider, stopped while bias_en is low
   * - rst_n
     - in
     - asynchronous reset, active low
   * - standby
     - in
     - standby pin, asynchronous
   * - addr[1:0], wdata[7:0], we
     - in
     - register port, written on clk
   * - rdata[7:0]
     - out
     - register read data, combinational from addr
   * - comp
     - in
     - comparator, high when vctl is above the DAC tap
   * - guard[2:0]
     - in
     - ph1 to ph3 sampled on the rising reference edge
   * - band[2:0]
     - out
     - line band
   * - icp[2:0]
     - out
     - pump current code, from the table entry of the current band
   * - boost
     - out
     - pump doubled after a wake
   * - dac_code[5:0]
     - out
     - tracked code; 0 is vlo (shortest delay), 63 is vhi
   * - dac_en, bias_en
     - out
     - DAC and bias enables, both low only in standby
   * - preset
     - out
     - follower drives vctl to the DAC tap while high
   * - cp_en
     - out
     - releases the PFD (through its own flip-flop on ref_n) and the pump
   * - pi_code[6:0]
     - out
     - interpolator trim code, one code a clk_ctrl cycle toward the TRIM register
   * - locked, cal_fail
     - out
     - lock flag and calibration failure flag
   * - duty_code1[5:0] to duty_code4[5:0]
     - out
     - steering DAC code of line stages 1 to 4, two's complement, 0 is no correction and a
       positive code lengthens the stage's high time. Each moves one code a clk_ctrl cycle
       toward its register
   * - det_straight_n[3:0], det_cross_n[3:0]
     - out
     - gates of the duty detector's PMOS switches on the stage outputs, straight and crossed,
       bit 0 for stage 1, active low. Held high (off) until the detector is built

Reset puts every output at a known level: band 0, code 0, preset, dac_en and bias_en
high, cp_en, boost, locked and cal_fail low, every duty code at 0, the detector switches
off, and every register at its reset value. This
is the start of the search, so the loop begins at the shortest delay as soon as reset is
released.

Registers
---------

Four addresses hold the trim code, a status byte, an index and a data window. The index
selects the item that the data window reads and writes. Unused bits read 0 and ignore
writes.

.. list-table::
   :header-rows: 1
   :widths: 8 14 8 50 12

   * - addr
     - name
     - access
     - bits
     - reset
   * - 0
     - TRIM
     - RW
     - [6:0] target of pi_code
     - 0
   * - 1
     - STATUS
     - RO
     - [7] locked, [6] cal_fail, [5] searching, [2:0] band
     - 0x20
   * - 2
     - INDEX
     - RW
     - [5:0] item shown at address 3
     - 0
   * - 3
     - DATA
     - by item
     - the item selected by INDEX (table below)
     -

.. list-table::
   :header-rows: 1
   :widths: 8 16 8 48 12

   * - index
     - item
     - access
     - bits
     - reset
   * - 0
     - CODE
     - RO
     - [5:0] tracked code (dac_code)
     - 0
   * - 1
     - PRELOAD_CODE
     - RW
     - [5:0] DAC code for the next wake
     - 0
   * - 2
     - PRELOAD_BAND
     - RW
     - [7] armed, [2:0] band for the next wake. The armed bit clears when a wake takes
       the preload.
     - 0
   * - 3
     - THRESHOLD
     - RW
     - [5:0] search threshold code
     - 44
   * - 4
     - CONTROL
     - RW
     - [0] boost disable. [1] and [2] are reserved for the guard's locked duty cycle (the
       guard sampled in one window of 64) and for holding the pump table's region, and read 0
     - 0
   * - 5
     - REGION
     - RO
     - reserved for the region of the lock reference, which selects the pump table's
       region; reads 0
     - 0
   * - 6, 7
     - none
     - RO
     - reserved, read 0
     - 0
   * - 8 to 11
     - DUTY1 to DUTY4
     - RW
     - [5:0] target of duty_code1 to duty_code4, two's complement. Reads back the target
       with bits 7 and 6 equal to bit 5
     - 0
   * - 12 to 15
     - none
     - RO
     - reserved for the duty calibration (the stuck-detector flag and the detector's
       settings), read 0
     - 0
   * - 16 to 31
     - none
     - RO
     - reserved, read 0
     - 0
   * - 32 to 39
     - ICP0 to ICP7
     - RW
     - [2:0] pump code for band (index - 32)
     - 2, 1, 1, 1, 1, 0, 0, 0
   * - 40 to 63
     - none
     - RO
     - reserved for the pump table's regions 1 to 3 (item 32 + 8 region + band), read 0
     - 0

The pump table and the search threshold reset to values taken from the line gain. The
table was set from the line's measured gain per band and the pump's current per code
(schematic, benches ``line`` and ``cp``), then lowered at band 0 by the model at fast,
where 600 MHz locks in band 0, until bandwidth_max held with the 2.1 pF loop capacitor. They are
localparams in one place at the top of ``dll_regs``. A threshold of 44 is x of about 0.7.

The pump table is laid out for the next step of the loop gain, a pump code for each band
and each of four regions of the locked code. Only region 0 is built, and its entries set
icp in every region today.

A write to TRIM sets a target, and pi_code counts toward it by one code every clk_ctrl
cycle. The interpolator therefore changes its phase pair only between neighbouring codes,
where the phase that leaves the pair has no weight, and dqs_clk never jumps or glitches on
a trim write. pi_code never wraps: a move from 0x7F to 0x00 walks through every code and
takes 127 cycles, a little under 1 us at 533 MHz. TRIM reads back the target.

A write to DUTY1 to DUTY4 also sets a target. Only one duty code moves at a time: the
lowest-numbered stage whose code differs from its target steps by one code a clk_ctrl
cycle, and the next one follows when it arrives. A write therefore moves the stage's
crossings, every later phase and dqs_clk by one code's shift a cycle at most (about 1.25 ps,
the line's figure for the typed-in sets below), however many codes are written at once. A
full move from -32 to +31 takes 63 cycles. The codes have no clock in standby and nothing but
reset clears them, so they hold through standby with band and DAC code.

Clock gating
------------

Two groups of registers hold still while the loop is locked, and each is clocked through
its own ``sg13g2_lgcp_1``. The kit's cell is instanced by name inside ``dll_clock_gate``.
The benches compile the kit's Verilog models of the cells as Icarus libraries, with
specify blocks skipped because Icarus cannot take the cells' timing checks.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - gated clock
     - registers
     - enable
   * - settings
     - TRIM target, INDEX, preload code, band and armed bit, threshold, control, duty
       targets, pump table
     - a register write or a taken preload
   * - trim
     - pi_code
     - pi_code differs from its target
   * - duty
     - duty_code1 to duty_code4
     - a duty code differs from its target

The sequencer, the synchronisers and the reset chain stay on the free clock. The tracker's
timers, the code and the lock reference move in lock. The duty codes are static in lock
unless a target is written.

Start-up and band search
------------------------

* The search begins at the shortest delay: band 0, code 0 with preset high so that the
  follower drives vctl to vlo, and cp_en low so that the PFD is held in reset. Preset
  falls after the follower has settled, and cp_en rises one cycle later. The PFD then
  releases through its own flip-flop on ref_n.
* From cp_en onwards the tracker steps the code by one LSB toward vctl every fourth
  clk_ctrl cycle. The comparator answers for a code four cycles after it is set (DAC,
  comparator clock and two synchroniser flops), so a faster step would overshoot and
  leave the code swinging by several LSB. The code therefore settles to a one-LSB dither
  around vctl.
* During the search only, a tracked code above the search threshold steps the band up,
  with a new preset to code 0. The threshold lies below x = 0.8 by the drift margin, so
  that a band found at any temperature and supply keeps room up to x = 0.9 for drift over
  the whole temperature and supply range while locked.
* Once the search has ended in lock, the band never changes.
* In band 7 a code above 57 (x of about 0.9) during the search sets cal_fail. The loop keeps
  running, the code is still tracked for read-back, and cal_fail holds until reset, also
  through standby.
* A restart request (below) after four restarts without a lock between them sets cal_fail
  in place of a fifth restart, and the search stops there. A code held at 0 by lost ph4
  edges or a comparator stuck low, and a line longer than half a period at its shortest
  delay, would otherwise restart the search forever. The count clears when lock is
  declared.

Lock and loss of lock
---------------------

* In correct lock the rising reference edge samples ph1 to ph3 low (guard 000). A line
  locked to 3T/2 gives 010. A wrong pattern in two successive clk_ctrl cycles restarts the
  search.
* Lock is declared when the tracked code has stayed within plus or minus 1 LSB of one
  reference code over four whole 16-cycle windows with a correct guard pattern throughout.
  A new reference code restarts the window count, so lock comes exactly 64 cycles after
  the last new reference at the earliest. Lock never relies on dither, so a settled
  noiseless loop locks.
* A code at either end of the range is out of range: comp still high at code 63, or still
  low at code 0, for eight tracker answers in a row. It blocks lock. During the search a
  code held at 63 steps the band (sets cal_fail in band 7), and a code held at 0 (for
  example when ph4 edges stop reaching the PFD) restarts the search. After lock either end
  restarts the search.
* After lock the reference code follows slow drift, one LSB at the end of any window in
  which the code lies two or more LSB from it. Loss of lock is declared when the code
  moves more than 3 LSB from the reference (a fast change), on a code out of range or on
  a guard failure. After a fast change the logic looks for lock again in the same band.
* A duty code moving from -32 to +31 shifts ph4 by about 80 ps in 63 cycles, 4 to 7 DAC
  LSB, which the reference's drift step of one LSB a window does not follow (lock fell for
  89 cycles on the typical set). While a duty code moves and for 16 cycles after, the
  reference therefore follows the code at every tracker decision, and a fast change does
  not end lock. A code out of range and a guard failure still do.
* One wrong guard sample never restarts the search, and the restart count clears at every
  lock, so a part that loses and regains lock any number of times never sets cal_fail on
  that account.

Standby and wake
----------------

clk_ctrl comes from the divider, which stops while bias_en is low, so the logic has no
clock in standby. Entry and exit are therefore split between the clock and the pin.

* On the synchronised standby the logic drops cp_en, boost and locked, raises preset and
  sets its own asleep flag. bias_en and dac_en are the complement of (asleep and the
  standby pin), so they fall at once and the clock stops. Band and code stay on their
  outputs.
* bias_en and dac_en rise with the standby pin itself, without a clock. Preset is already
  high, so the follower drives vctl to the saved code as soon as the bias is up.
* The duty codes stay on their outputs and are not touched by a wake or a preload.
* An armed preload replaces the saved band and code while asleep (whenever a clock runs)
  or at the latest on the first clock edge. It also ends the search, so the wake holds its
  band. The armed bit clears when the preload is taken.
* The restarted clock carries the pin through the synchroniser, and the wake counts run
  from there. The counts are localparams at the top of ``dll_ctrl``.

.. list-table::
   :header-rows: 1
   :widths: 44 16 22

   * - wake step
     - clk_ctrl edge
     - reference cycles after the first edge
   * - an armed preload is taken
     - 1
     - 0
   * - the standby synchroniser lets go
     - 2
     - 4
   * - the sequencer leaves standby
     - 3
     - 8
   * - preset falls
     - 5
     - 16
   * - cp_en and boost rise (the PFD releases on the next ref_n edge)
     - 6
     - 20
   * - boost falls, unless disabled by register
     - 14
     - 52

The bias and follower get five clk_ctrl cycles from the first edge, 33 ns at 600 MHz, on
top of the time the receiver and divider need to restart the clock. Both start with the
pin. The loop then runs with doubled gain for 48 reference cycles. The architecture's
budget (section Sequences) gave 32. It was lengthened when the model bench's wake deck showed
the bias reaching 1% of its tail currents only 67 ns after the pin at the slow corner, and
relock took 66 cycles at 600 MHz against 64. That wake was mostly the deck's own loop
capacitor on vmid's string; with the deck corrected and the bias reworked the wake takes
26 ns at slow, and relock is 39, 45 and 34 cycles at typical, slow and fast with the 48-cycle
boost, now set by the logic's own wake sequence. The locked flag rises only after
the usual four windows, so relock is judged on the phase error, not on this flag.

The start after reset waits 5 cycles for the bias and follower, and a band step waits 2
cycles for the follower. A preset always ends one cycle before cp_en rises.

Testbench
---------

The logic testbench (``benches/logic/logic_tb.sv``) runs in Icarus around the real-number
model of the loop (``dll_model``), which instantiates ``dll_logic``. Each case is one
simulation and checks its own results. It runs on three typed-in parameter sets: a typical
line at 533 MHz that ends its search in band 1, a fast line at 400 MHz that climbs to band
6 or 7, and a slow line at 600 MHz that holds band 0. The sets also give the drift range
of the line delay, the preload for the harmonic start and the scale of a line too short for
half a period. The drift range, 0.92 to 1.08 of the nominal delay, is wider than the spread
of the longest line delay over the three corners of the line bench (f_min from 273.9 to
296.6 MHz, schematic), which includes process as well as temperature and supply. A watchdog ends a case after 1 ms of
simulated time as a failed check.

The reset test (``benches/logic/reset_tb.sv``) drives X on standby, comp and guard, asserts
rst_n first with no clock and then with the clock running, releases it, and counts every
output bit that is X or Z at any sample (66 bits).

``python3 benches/logic/run.py`` compiles both with ``iverilog -g2012 -gno-specify`` and the
kit's cell models as libraries, runs every case on every set, and prints ``failures`` (failed checks) and ``reset_unknown_outputs``. It exits
non-zero and prints no figure when a compilation or a run fails, or a summary is missing or
garbled.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - case
     - what is checked
     - covers
   * - every case that locks from reset
     - locked rises at least 64 cycles after the last new reference code, counted by the
       bench from dac_code and cp_en by the lock rule
     - four whole windows
   * - offset_m30, offset_0, offset_p30
     - static phase offset of -30, 0 and +30 ps on the noiseless loop: locked rises and
       holds for 1500 cycles, error within 5 ps of the model's null point, no cal_fail
     - finding 3
   * - harmonic
     - wake into band 7 at 3T/2 by preload: guard reads 010, the search restarts from
       band 0, lock follows at T/2, never at 3T/2
     - false lock
   * - drift
     - line delay ramped to 1.08, down to 0.92 and back while locked: locked holds, the
       band never changes, error within 20 ps
     - R1, R4
   * - short_line
     - line at about 0.8 of half a period in band 7 at full scale: cal_fail rises, band 7,
       code held at 63, never locked, cal_fail still set after standby and wake
     - R5
   * - ph4_lost, ph4_lost_locked
     - no ph4 edges from the start: code stays at 0, never locked, the search restarts,
       cal_fail rises after at most five releases of the pump. ph4 lost while locked:
       locked falls
     - R5
   * - comp_stuck_low
     - comparator offset of 2 V, so comp never rises: never locked, cal_fail after at most
       five releases of the pump
     - restarts without end
   * - comp_p10, comp_m10
     - comparator offset of +10 and -10 mV: locked rises and holds, error within 5 ps
     - comparator offset
   * - standby, standby_no_boost
     - bias_en, dac_en and cp_en low and the clock stopped in standby, codes held,
       bias_en up with the pin, band and DAC code at the pump's release equal to those
       saved, preset falls on edge 5, cp_en on edge 6, boost for 12 cycles (none when
       disabled), relock within 20 ps in at most 64 reference cycles with and without
       boost, locked again
     - finding 7
   * - registers
     - trim writes while locked (read-back of the target, pi_code at the target within
       one cycle a code, lock and band held), status and code read-back, reset values of
       the threshold, control, preload, duty targets and pump table, a table write of the
       complement of the entry's reset value, a threshold write, a duty target's sign
       extension, reserved items (5, 12, 31, region 1 of the locked band, 63) reading 0
       after a write of 0xFF with icp unchanged, INDEX reading back 6 bits, pi_code never
       moving more than one code a cycle
     - register map
   * - trim_toggle
     - TRIM written 0x7F and 0x00 on alternate cycles for 40 cycles while locked: pi_code
       never moves more than one code a cycle and ends at 0x00
     - trim steps
   * - duty_ramp
     - for each stage in turn while locked, DUTY written -32 and then +31: the code rises by
       one on each of 63 successive cycles, no code ever moves by more than one and no two
       move in the same cycle, locked and band hold, the error stays within 20 ps and ends
       within 5 ps, and the line lengthens by 63 codes' shift within 10%
     - finding 53
   * - wake_duty
     - four codes unlike 0 (-11, 7, -29, 19) written while locked: held in standby, on the
       outputs at the pump's release after the wake, still there and read back after relock
     - codes over standby
   * - relock_count
     - ph4 lost while locked six times, each time back at the restart: six restarts, six
       relocks, cal_fail never high
     - finding 44
   * - guard_glitch
     - the guard input forced to 010 for one clk_ctrl edge while locked: no preset, no
       release of the pump, lock and band held for 200 cycles. Then for two edges: the
       search restarts from band 0, which shows the forced pattern reaches the logic
     - finding 44

Results
-------

Every case passes on all three sets (513 checks, ``failures = 0``), and the reset test
leaves no output unknown (``reset_unknown_outputs = 0``). These are model figures with
typed-in parameters, not fitted to a corner. Relock after standby took 22 reference cycles
(typical set), 22 (fast set) and 24 (slow set) to come within 20 ps and stay there for 32
cycles, with boost and without it. Lock came exactly 64 cycles after the last new reference
code in every case that locks from reset, and lost ph4 edges and the stuck comparator each
ended in cal_fail after five releases of the pump. A duty code's move from -32 to +31 left
the phase error within 8.9 ps (typical set), 8.5 ps (fast set) and 6.9 ps (slow set) of its
null point, and the line lengthened by 78.7 ps against 78.75 ps. The whole run took 76 s of
CPU (user time) here, against 57 s for the bench before the duty cases on the same machine.

The same bench on the logic before these repairs fails ``whole_windows`` in 10 cases (lock
56 cycles after the last new reference), ``ph4_lost_cal_fail`` and ``comp_stuck_cal_fail``
(no cal_fail after 86 releases in 3000 cycles), ``registers_trim_steps`` and
``trim_toggle_steps`` (a move of 127 codes in one cycle). A logic that clears the DAC code
on a wake fails ``wake_codes_restored`` on every set and ``wake_relock_no_boost`` on two (93
and 127 reference cycles), and one that ignores pump-table writes fails
``registers_icp_write`` on every set.

Each new case was run on a mutated copy of the logic outside the tree:

.. list-table::
   :header-rows: 1
   :widths: 40 16 44

   * - mutation
     - case
     - failed checks (fast, typical, slow set)
   * - a duty code jumps to its target in one cycle
     - duty_ramp
     - 9, 13, 13 (steps, one LSB, error, and lock on two sets)
   * - the lock reference does not follow a moving duty code
     - duty_ramp
     - 0, 7, 7 (lock held, code at -32 while unlocked)
   * - the register block reset by the synchronised standby
     - wake_duty
     - 12, 12, 12
   * - the restart count not cleared at lock
     - relock_count
     - 3, 3, 3 (cal_fail on the fifth loss)
   * - a restart on one wrong guard sample
     - guard_glitch
     - 1, 1, 1

The fast set does not lose lock without the reference's following, because its line moves
4.3 DAC LSB for the 63 codes against 6.7 on the typical set.

The deliberate test bug ``logic_guard_pattern`` (the guard check flags only 111) fails the
harmonic case on every set (9 failed checks) and ``guard_glitch_two_restart`` on every set
(3 more).
