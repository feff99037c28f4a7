Control logic
=============

The logic is not built yet. This note holds the rules that it must follow, including
those added by the design review, so that the RTL and its bench start from them. It runs
on clk_ctrl, a quarter of the reference, and talks to the analog blocks through the
ports of ``dll_top``.

Start-up and band search
------------------------

* The search begins at the shortest delay: band 0, vctl preset to vlo by the DAC
  follower, the PFD held in reset. Every preset releases the PFD through its own flip-flop
  on ref_n, well after the ref_n edge (see ``dll_pfd``).
* Between band checks the comparator tracks vctl with the DAC, one LSB a controller
  cycle, so the logic always holds a code for vctl.
* During the search only, a tracked code above the search threshold steps the band up
  with a new preset to vlo. The search threshold lies below x = 0.8 by the drift margin,
  so that a band found at any temperature and supply keeps room up to x = 0.9 for drift
  over the whole temperature and supply range while locked.
* Once locked, the band never changes. A code at the top of the range (63, comp still
  high) is loss of lock, not a band step.
* In band 7 a code above x = 0.9 during the search sets cal_fail.

Lock and loss of lock
---------------------

* In correct lock the rising reference edge samples ph1 to ph3 low (guard 000). A line
  locked to 3T/2 gives 010. A wrong pattern in two successive checks restarts the search.
* Lock is declared when the guard pattern is right and the tracked code stays within
  plus or minus 1 LSB over four 16-cycle windows. Lock never relies on dither.
* A code at either end of the range is out of range: comp still high at code 63, or
  still low at code 0, blocks lock. During the search it restarts the search (code 0, for
  example when ph4 edges stop reaching the PFD) or steps the band (code 63), and in band 7
  it sets cal_fail.
* After lock the reference code follows slow drift of the tracked code (one LSB at a time,
  no faster than the drift of temperature and supply can move it). Loss of lock is
  declared only on a fast code change (more than 3 LSB within one 16-cycle window), a
  code at either end of the range, or a guard failure.

Standby and wake
----------------

* On standby the logic saves band and tracked code and drops bias_en. The codes stay on
  the DAC and band inputs while everything but the logic is off.
* On wake bias_en rises with the pin, the follower presets vctl once the bias has
  settled, preset is released after its synchroniser, the PFD after its own flip-flop,
  and the pump runs doubled (boost) for 32 cycles.

Cases the logic bench must hold
-------------------------------

* Static phase offsets of -30, 0 and +30 ps on the noiseless model: locked rises and holds.
* A drift ramp over the whole temperature and supply range while locked: no band step, no
  loss of lock, phase error within limits.
* A line that cannot reach T/2 (code stuck at 63) and lost ph4 edges (code stuck at 0):
  no lock, cal_fail or a restart.
* Comparator offset of +10 mV.
* A calibration that cannot succeed.
