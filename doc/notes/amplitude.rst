Amplitude loop
==============

The loop holds the tank's differential peak amplitude inside a window of
±3.75 % around the target. A peak detector and a replica on the tank's common
mode feed two comparators, and the amplitude state machine (aac_fsm) steps the
tail code of vco_core until neither comparator is asserted. The detector and
comparator pair follows the digital loop of Rogers, Rahn and Plett, "A Study of
Digital and Analog Automatic-Amplitude Control Circuitry for Voltage-Controlled
Oscillators" (IEEE JSSC, 2003), section IV, "VCO With Digital Control Loop".

peakdet
-------

Two nfet_01v8 followers (20/0.15, four fingers) from tank_p and tank_n share a
2 pF MIM hold capacitor at vdet, which a 20 uA mirror of ib_det discharges. Two
matched res_high_po resistors (about 50 kohm each) take the tank's common mode
to a 0.2 pF node, and a replica pair of the same followers, current and hold
capacitor gives vrep. Both sides see the same body effect and current density,
so vdet less vrep is the single-ended peak above the common mode, scaled by
about 1/n and less the detector shortfall.

The transfer was measured with a bench sine pair on a 1.5 V common mode at tt:

.. list-table::
   :header-rows: 1

   * - Single-ended peak (V)
     - 0.15
     - 0.20
     - 0.25
     - 0.30
     - 0.35
     - 0.40
     - 0.45
   * - vdet less vrep (mV)
     - 71.9
     - 109.0
     - 147.7
     - 187.3
     - 227.6
     - 268.3
     - 309.3

The slope is about 0.79 and the shortfall about 47 mV, with 1.4 mV of ripple at
the hold capacitor. After a step of the peak from 0.33 V down to 0.27 V (the
slow direction, set by 20 uA into the hold capacitor), vdet less vrep is within
0.1 mV of its final value 40 ns later at tt, ss and ff. Each tank node carries
one follower gate, one replica resistor and 10 fF of estimated wire.

comparators
-----------

The trip references are a resistor chain above vrep. A PMOS copy of iwin enters
at vth_hi, flows through RH (about 1.2 kohm) to vth_lo and through RL (three
segments, about 15.3 kohm) to vrep. A 5/8 copy of iptat is taken out at vth_lo.
So the offsets are

* vth_lo less vrep = RL (iwin less 5/8 iptat),
* vth_hi less vth_lo = RH iwin.

iwin is 25 uA per volt of target, so the window width (RH iwin) is 3 % of the
target, which is 7.5 % of the single-ended peak through the detector's slope of
0.79. The iptat share cancels the shortfall. Because R times iwin is a bandgap
voltage and R times iptat is PTAT, neither depends on the resistor corner. The
chain current is taken back out of vrep by an NMOS copy of iwin and a PMOS copy
of the PTAT share, so the replica follower keeps its own 20 uA.

Each comparator is a two-stage amplifier with a 60/2 nfet_01v8 input pair
(120 um² per device) on a 20 uA tail, a pfet_01v8_lvt mirror load sized for
0.2 V of overdrive, a 10 uA pfet_01v8_lvt second stage and an output inverter.
amp_hi is asserted when vdet is above vth_hi, and amp_lo when vdet is below
vth_lo. The DC trips measured against the chain taps were within 0.1 mV at tt,
ss and ff.

aac_fsm
-------

The comparator outputs pass through two flops and a four-sample history. Every
8 cycles a decision is taken if the four samples agree. Fail causes are coded as
follows:

.. list-table::
   :header-rows: 1

   * - fail_cause
     - Meaning
   * - 0
     - no failure
   * - 1
     - window unreachable (direction reversed with no in-window decision between)
   * - 2
     - both comparators asserted
   * - 3
     - code at an end stop and still outside

holm_logic wraps aac_fsm with one input vector (clk, rst_n, enable, track,
amp_hi, amp_lo, start_code[5:0]) and one output vector (code[5:0], done, fail,
fail_cause[1:0]) for d_cosim. The Icarus testbench (tests/test_aac_fsm.sv, run
by pytest) covers both approach directions, a start inside the window, an
unreachable window from either side, both end stops, both comparators asserted,
tracking with and without track, and unknown outputs after reset.

Amplitude bench
---------------

benches/amplitude.py runs vco_core with the coil, the regulator, bias and
bandgap cells, peakdet, comparators and the co-simulated logic at band 4 with
vtune held at vmid through 1 kohm. The tank carries 40 fF per side for div2 and
the output buffer. The clock, reset, enable and start code reach the logic
through 50 ohm with 100 ps edges, and the code bits return through dac_bridge
and 50 ohm. A first run from code 32 stops on done and gives the settled code.
Two runs then start two codes below and two above it, enable calibration at
300 ns, and continue for one tracking decision (512 cycles) after settling. The
amplitude is the mean of the cycle peaks of tank_p less tank_n over the last
100 ns.

Results
-------

Full bench through ``signoff sim`` with the same cells as the project's
configuration, schematic, target 0.6 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - Search from 32
     - Start 22
     - Start 26
     - error_pct
     - reversals
   * - tt
     - settled at 24 after 8 steps
     - 23, 24, done
     - 25, 24, done
     - -0.32
     - 0

Both starts settled at code 24 with 0.5981 V, and the tracking decision 512
cycles later kept the code.

The other corners and targets have so far had only a shorter run of the same
deck: calibration from one start code, no tracking decision, and the amplitude
over the last 100 ns. These are not the bench's figures.

.. list-table::
   :header-rows: 1

   * - Corner, target
     - Start code
     - Codes
     - Amplitude (V)
     - Error (%)
   * - ss, 0.6 V
     - 32
     - up to 46, done at 1.59 us
     - 0.5971
     - -0.49
   * - ff, 0.6 V
     - 11
     - down to 7, done at 0.71 us
     - 0.5491
     - -8.48
   * - tt, 0.4 V
     - 32
     - down to 8, done at 2.31 us
     - 0.3881
     - -2.98
   * - tt, 0.8 V
     - 32
     - up to 40, done at 1.11 us
     - 0.7765
     - -2.94
   * - ss, 0.4 V
     - 32
     - down to 21, done at 1.35 us
     - 0.3992
     - -0.21
   * - ff, 0.8 V
     - 14
     - up to 15, done at 0.63 us
     - 0.7428
     - -7.15
   * - ff, 0.4 V
     - 7
     - down to 0, fail (end stop) at 0.95 us
     - 0.4015
     - +0.37

The ff result at 0.6 V is inside the ±12 % row but uses most of it. At ff and
0.4 V the amplitude at code 0 (0.4015 V) is still above the upper trip, so the
logic stops at the end stop with fail raised. The amplitude itself is within
0.4 % of the target, but the bench needs done and would fail this case. Both
the low window at ff (below) and the oscillator's small margin at code 0 add
to it. A first ff run from
code 32 was still stepping down at code 11 when it ended at 2 us.

Window over corners
-------------------

The chain taps were measured at DC with the bandgap and bias cells feeding the
comparators, and the detector transfer with the sine bench.
The window in the last two columns is the single-ended peak at which each tap
is reached on the sine transfer, against the target's 0.3 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - iwin (uA)
     - iptat (uA)
     - vth_lo less vrep (mV)
     - vth_hi less vrep (mV)
     - Detector slope at 0.3 V
     - Lower trip (%)
     - Upper trip (%)
   * - tt
     - 15.02
     - 4.92
     - 178.3
     - 196.0
     - 0.803
     - -3.8
     - +3.7
   * - ss
     - 12.94
     - 4.96
     - 170.7
     - 188.4
     - 0.782
     - -2.5
     - +5.0
   * - ff
     - 17.80
     - 4.66
     - 185.9
     - 203.5
     - 0.826
     - -7.1
     - +0.1

R times iptat follows absolute temperature closely, so the PTAT share cancels
the change of the shortfall (-9 mV at ff, +4 mV at ss at 0.3 V). What is left
is the detector's slope, which rises about 3 % at ff and falls about 3 % at ss
because the followers' body effect changes with temperature. The real tank
waveform also reads 1.4 mV (tt) to 2.5 mV (ff) above a sine of the same peak.

A larger PTAT share (about 1.0 of iptat instead of 5/8, with the iwin share raised
to hold tt) would move the ff window up by about 2 % and the ss window down by
about 1.7 %. The iwin share scales with the target and the PTAT share does not,
so this needs a fit at all three targets and has not been made. Followers with
their body tied to the source would remove the slope's temperature dependence
but need a deep n-well in layout.

Design notes
------------

* The first comparator loads were pfet_01v8 at 8/4. Their 1.4 V of source-gate
  drop left the input pair in triode and gave a systematic offset of -3.3 mV,
  which narrowed the window to about ±2.3 %. Wider pfet_01v8_lvt loads
  (16/2) keep the pair saturated, and the DC offset is now under 0.1 mV.
* The window references settle over about 150 ns after the oscillator starts,
  because vrep follows the regulator's start-up. Calibration in the bench is
  therefore enabled at 300 ns. A decision taken at 280 ns saw a half-settled
  window and went the wrong way.
* In Icarus 13, $isunknown on a concatenation reported known values as
  unknown. The testbench uses a reduction XOR compared with 1'bx instead.
* A testbench variable initialised to 0 gives no negedge at time 0, so the
  asynchronous reset never fired and every output stayed x. The testbench now
  drives rst_n low after 1 ns.
* In ngspice, tran with a start time drops the logic's events before that
  time, and linearize pads a run stopped by "stop when" out to the planned stop
  with zeros. The bench therefore saves only the tank, done and fail, cuts the
  amplitude window by index from the linearized plot, and measures no amplitude
  in the search run that stops early.
* At a fixed code the tank amplitude is still moving several hundred ns after
  start-up. At tt, code 24 gave 0.636 V over 300 to 400 ns with calibration
  off, and 0.598 V at 6 us in the bench. The search from code 32 therefore
  stepped down 8 codes, and the settled code is taken from that run only as the
  centre for the two starts, each of which settles on its own.
* The comparators have no hysteresis. When the amplitude sits on a trip, the
  four samples can disagree, and the decision then waits another 8 cycles. This
  happened once in the tt search run (at code 24) and did not stall the loop.
* With the regulator, bias and bandgap cells the bench runs at about 0.3 to
  0.5 s of CPU per simulated nanosecond, so one tracking decision is the most
  that each run can afford.
