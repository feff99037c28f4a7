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
