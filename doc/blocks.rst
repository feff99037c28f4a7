Block interfaces
================

Every analog block is one hand-written ngspice subcircuit in ``analog/``, named as its file.
This page holds the electrical conventions that the blocks share, so that each can be
designed and benched alone and still connect.

Ports
-----

* The supplies come last on every subcircuit, as ``vdd vss``. Nothing inside a block uses
  a global node.
* Buses are separate ports, least significant bit first (``band0 band1 band2``).
* Differential signals are ``NAME_p NAME_n``.

.. list-table::
   :header-rows: 1

   * - block
     - port order
   * - dll_rx
     - ck_p ck_n en vtail out_p out_n ref vdd vss
   * - dll_stage
     - in_p in_n ifast islow vtail band0 band1 band2 out_p out_n vdd vss
   * - dll_line (parent)
     - in_p in_n ifast islow vtail band0 band1 band2 ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n
       duty1_0 .. duty1_5 duty2_0 .. duty2_5 duty3_0 .. duty3_5 duty4_0 .. duty4_5
       det_s1 .. det_s4 det_x1 .. det_x4 det_p det_n vdd vss
   * - dll_bias
     - en vctl ifast islow vmid vtail vcp vlo vhi vdd vss
   * - dll_c2c
     - in_p in_n vtail out vdd vss
   * - dll_pfd
     - in_p in_n ph4_p ph4_n en vtail up dn vdd vss
   * - dll_guard
     - ref ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n vtail guard0 guard1 guard2 vdd vss
   * - dll_cp
     - up dn en icp0 icp1 icp2 boost vcp vctl vdd vss
   * - dll_dac
     - code0 code1 code2 code3 code4 code5 en preset vlo vhi dac vctl vdd vss
   * - dll_comp
     - clk en preset dac vctl comp vdd vss
   * - dll_div4
     - ref en clk_ctrl vdd vss
   * - dll_pi
     - ph1_p ph1_n ph2_p ph2_n ph3_p ph3_n ph4_p ph4_n code0 code1 code2 code3 code4 code5 code6 en vtail dqs_clk vdd vss
   * - dll_duty_dac
     - code0 code1 code2 code3 code4 code5 vtail out_p out_n vdd vss
   * - dll_top (parent)
     - ck_p ck_n bias_en band0 band1 band2 icp0 icp1 icp2 boost cp_en dac0 .. dac5 dac_en
       preset pi0 .. pi6 duty1_0 .. duty4_5 det_s1 .. det_s4 det_x1 .. det_x4
       comp guard0 guard1 guard2 clk_ctrl dqs_clk vdd vss

Levels
------

* CMOS signals swing rail to rail.
* CML signals have rppd loads to vdd and NMOS tails. The single-ended swing is 0.4 V, set
  by the replica in dll_bias, so a CML high sits at vdd and a low at vdd - 0.4 V.
* dll_c2c turns a CML pair into a CMOS edge. It is used wherever a CML phase must clock
  logic (receiver, PFD, guard, interpolator output). The PFD holds two of them as twins,
  one on ph4 and one on the line's input pair (line_p and line_n, its in_p and in_n), so
  that both paths into the PFD carry the same converter and load.
* A converter's delay grows as its input edge slows, so the twins also need equal input
  edges. The receiver's output edges are about four times sharper than a stage's (6 against
  1.4 V/ns at typical), which put the two paths about 60 ps apart. dll_top therefore places a
  reference stage (a copy of dll_stage on the same bias and band) between the receiver and
  the line, so that line_p and line_n carry a stage's edge. The guard takes its sampling
  edge from a converter on line_p and line_n for the same reason, and the divider keeps the
  receiver's ref.

Bias nets
---------

Bias is distributed as NMOS gate voltages. The unit mirror device is
``sg13_lv_nmos w=2u l=0.5u``, and every tail or pump source is an integer number of
repeated unit devices (fingers or repeated instances, never m= on a subcircuit).

.. list-table::
   :header-rows: 1

   * - net
     - meaning
   * - vtail
     - a unit device carries 25 uA at typical, scaled by the replica so that the rppd load
       of a CML gate drops 0.4 V
   * - ifast, islow
     - a unit device carries (1 - x) 25 uA and x 25 uA, where x is set by vctl against vmid
   * - vcp
     - a unit device carries 10 uA, a mirror of the same reference (pump current)
   * - vmid
     - the steering pair's fixed gate, the middle of the vctl window
   * - vlo, vhi
     - the vctl window ends (x = 0.1 and 0.9), for the DAC ladder

dll_duty_dac takes its tail from vtail through a stack of four quarter-unit devices
(about 1.4 uA at typical), mirrors it up through a PMOS pair into its own cell diode and
cascode bias, and has no enable. It draws nothing once vtail is down, and its code holds
through standby.

The steering pair's vctl window lies low in the supply, so that the PMOS pair keeps
headroom at the slow process and low supply when cold. vmid is a tap of one rppd string
(0.32 of vdd), and the window ends are taps of a second string of the same segments
(0.182 and 0.4575 of vdd), which gives 0.221 to 0.552 V at typical. The ladder followers'
input pairs kick their gates at every DAC code step, and on a shared string those kicks
reached vmid and moved the line. The pump and the DAC follower work with vctl from 0.2 to
0.75 V at 1.14 V.

Loop sense
----------

A higher vctl gives a larger x and a longer line. dll_pfd sets up when ph4 rises before
the falling edge of the line input (the line is short), and dll_cp raises vctl while up is
high. The PFD's internal reference ref_n rises with that falling edge.

The detector is two precharged edge cells and one reset gate in transistors, not kit
flip-flops. The kit flip-flops took about 0.4 ns from clock to Q and 0.5 ns from reset to Q
at the slow corner, so at 600 MHz a reference edge fell inside the reset of the cycle before
whenever ph4 was more than about 100 ps late, and the loop then pumped the wrong way. The
cells overlap for 0.19 to 0.37 ns at zero error (bench ``pfd``, fast to slow). A slow
inverter pair stretches that overlap, because without it the later pulse was a runt and the
net pulse width grew 1.3 times as fast as the error. Bench ``pfd`` checks every cycle's
pairing at 600 MHz for ph4 350 ps late and early.

Enables
-------

* bias_en wakes the bias, receiver, divider, interpolator and the pump's amplifiers.
* cp_en releases the PFD, through its own flip-flop on the falling edge of ref_n, half a
  period after a ref_n edge, so that a ph4 up to 150 ps early or late pairs with its own
  ref_n edge. The pump moves no charge while the PFD is held in reset.
* dac_en enables the DAC and comparator, and preset lets the follower drive vctl. While
  preset is high the comparator is cut off from the tap and its tap-side gate is held on
  vctl, so the follower's ramp on vctl does not reach the tap through the comparator.

Timing targets
--------------

At 533 MHz typical, T/8 is 234 ps. Each stage delays d1 + x d2 + d3 with d1 + d3 at most
90 ps (110 ps slow) and d2 from about 100 ps in band 0 to 420 ps in band 7 in binary
cap_cmim steps. The line must reach 312 ps a stage at 400 MHz at the fast corner and
208 ps at 600 MHz at the slow corner.

Stage duty error
----------------

Under mismatch every stage adds an error to the high time of its outputs, and a complement
phase carries the sum of the stages before it. The error comes mostly from the fast gate's
input pair XM1, not from the interpolator's slow pair XM4, which was the pair sized for
offset. The split below is from small-signal sensitivities of one stage at typical and
533 MHz in hand decks of copied cells (Design review, finding 35), not from a bench of this
project.

.. list-table::
   :header-rows: 1

   * - source in dll_stage
     - sigma of high time (ps)
   * - XM1, fast gate's input pair (4/0.2 µm, sigma Vos about 6.2 mV, 1.05 ps/mV)
     - 6.5
   * - XM2, slow gate's input pair
     - 3.0
   * - XM3, interpolator's fast pair
     - 2.0
   * - output loads
     - about 2
   * - XM4, interpolator's slow pair (12 µm²)
     - under 1
   * - one stage
     - about 8

ph4's complement then carries about 16 ps sigma, which matches the 5.6 to 26.4 ps of the
spacing bench's ten samples. Four times XM1's area would only halve its share and would add
about 20 fF to every stage output, more than the line's margin at band 0 and vlo at the
slow corner allows (about 8 fF a stage). The pairs therefore keep their sizes, and the error
is left to a correction code beside each stage, which is not built yet.

Receiver duty cycle
-------------------

The PFD takes the falling edge of the line input as its reference, so the line locks to
the input's high time. dll_rx therefore holds its output at 50% duty.
Its input gate has deliberately slow edges, and an offset current into its loads moves
both crossings. Twin converters turn the corrected edges into rail-to-rail complements,
which drive the output gate through an inverter each, so that its two sides overlap at
every edge and its levels stay symmetric. The output pair is averaged (about 0.1 us
differential), amplified by two resistor-loaded stages and fed back as that offset
current. The CMOS reference ref is taken from the converter in phase with ck.

.. list-table::
   :header-rows: 1

   * - figure (bench ``rx``, 533 MHz)
     - typical
     - slow
     - fast
   * - output duty for 47, 50 and 53% input (%)
     - 49.92, 50.03, 50.14
     - 49.82, 50.00, 50.18
     - 50.04, 50.08, 50.15
   * - wake, en to duty within 0.5% of settled (ns)
     - 10.3
     - 21.7
     - 12.1
   * - power (mW)
     - 0.56
     - 0.45
     - 0.72

The bias is held on in these figures, so the receiver's wake follows the bias's own
settling after bias_en. The supported input duty range is 47 to 53%, benched at 533 MHz.
Wider ranges have not been simulated.

Duty code DAC
-------------

dll_duty_dac sits on the outputs of a line stage and sinks a constant tail of 64 units,
split by a signed code between out_p and out_n. code0 to code5 are a 6-bit two's
complement code at CMOS levels (code5 is the sign), from -32 to +31. The DAC sinks
(32 + c) units from out_n and (32 - c) units from out_p, so code 0 is balanced and a
positive code lengthens the high time of out_p - out_n. Each output carries one cascode
drain. The tail is a fixed share of the vtail unit current, so the correction in volts is
a fixed share of the replica-held swing.

.. list-table::
   :header-rows: 1

   * - figure (bench ``duty_dac``, 533 MHz)
     - typical
     - slow
     - fast
   * - band of the search, vctl at vmid
     - 0
     - 0
     - 1
   * - largest step (ps)
     - 1.47
     - 1.89
     - 1.56
   * - high time at -32 and +31 against code 0 (ps)
     - -46.0, +44.7
     - -59.0, +57.3
     - -49.3, +48.0
   * - rising edge per code (ps)
     - -0.718
     - -0.922
     - -0.773
   * - largest mean delay change (ps)
     - 0.47
     - 0.57
     - 0.35
   * - supply current, code 0 (uA)
     - 41.9
     - 34.6
     - 54.0
   * - load on each output (fF)
     - 1.46
     - 1.61
     - 1.34

These are schematic figures from ``signoff sim`` runs ``dd7_typical``, ``dd8_slow`` and
``dd7_fast`` (53, 39 and 66 s of CPU). The step and monotonicity come from the DC split current at
every code, turned into time by transients at codes -32, -16, 0, 16 and 31. The load is
the AC capacitance of out_p at code 0 with both outputs driven in antiphase. In hand decks cut from the
same bench (band 0, vmid, code 0), a stage with the DAC is 2.5 ps slower at slow and 3.2 ps
slower at typical than without it, and about 0.8 and 1.9 ps of that come from the tail's
drop on the loads rather than from the capacitance. Mismatch has not been simulated.

Floor plan for wire loads
-------------------------

Until the line is drawn, the wire capacitors in ``dll_line`` and ``dll_top`` follow planned
route lengths at 0.18 fF/µm, the upper end of the kit's 0.17 to 0.18 fF/µm on Metal2 and
Metal3. We assumed a stage cell of 40 µm by 30 µm and this floor plan:

* The reference stage, stage 1 and stage 2 form the lower row, left to right. Stage 3 and
  stage 4 form the upper row above stages 2 and 1, running back to the left, so the line is
  folded into a U of 120 µm by 60 µm.
* The PFD's twin converters fill the free corner above the reference stage. line_p/line_n
  and ph4 each reach them over 30 µm, and the PFD's edge cells and the pump sit beside them
  (30 µm of up and dn).
* The eight phases leave on the upper edge. Every phase carries a 30 µm hop to its next
  stage (ph4 to the PFD's converter), 80 µm to the interpolator and a 15 µm branch to the
  guard's row, 125 µm in all, matched by length. The ph4 dummy input and the guard's line
  input converter sit in the guard's row.
* line_p/line_n carry 125 µm as well: 30 µm to stage 1, 30 µm to the PFD's converter and
  65 µm to the guard's converter.
* The receiver sits left of the reference stage (40 µm to it and to the divider). vctl and
  clk_ctrl each cross the block (130 µm).
* The DAC and the comparator sit side by side on vctl's route, so the tap (net dac) runs
  about 20 µm from the DAC's tree to the comparator (3.6 fF).

A stage output moves about 1.1 ps per fF, so the phases and the line input are held equal
in length rather than short.
