Supply ripple
=============

The ripple bench puts a 20 mV peak sine on vdd, at 1 MHz in one transient
and at 20 MHz in another, and reads what reaches the oscillator with every
supply path on transistors. The model bench adds up its supply spur from
separate path benches (a 20 mV step on vdd or vosc, the regulators' AC
transfer, the dividers' delay per volt). This bench measures the same
oscillator paths in one circuit, so the two can be set side by side.

Testbench
---------

``benches/ripple.py`` runs at every corner as ``signoff sim signoff/pll.toml
ripple``. The deck holds:

* the bandgap and bias cells on the rippled vdd, with the varactor biases
  (vvar0 to vvar2) live in the transient,
* both regulator instances on vdd and vref_reg, vosc feeding the oscillator
  core at the coil's centre tap,
* the top level's phase path as vdig's load (reference buffer, PFD, div2,
  C2C, div10, the three bleed resistors and their wire loads), taken from
  ``netlist/pll.spice``, clocked by the tank and by a 100 MHz reference
  through 50 ohm,
* the core with its coil, 72 fF per side for the output buffer, detector and
  wiring (div2 is simulated), and vtune held at the lock point through
  1 kohm with 2 pF, as in the vco bench,
* band and code bits through 50 ohm from vdd or ground, because the logic
  runs from vdd and a high bit carries the ripple to the switch gates.

The operating point is found in the run, as in the loop bench. An operating
point of the bandgap and bias cells gives the varactor biases, vmid and the
gain-trim levels. Band search (holm/band.py) and a code sweep of the core
alone at vmid (holm/operating.py) give the lock band and the tail code
nearest 0.60 V. The sweep steps down through codes 39 to 12, which hold
the 0.60 V codes of tt, ss and ff, and runs the next 28 codes up or down
only when the nearest code lies at an open end of those. One vco bench sweep in that band, through vcal_lo,
vmid ± 0.15 V and vcal_hi, gives the lock voltage from its three middle
points and the gain trim from its ends. The deck holds no pump, so the trim
is printed with the operating point and enters no run. An operating point
of the deck gives vosc, and the tank starts with the coil current of its
settled amplitude split about the centre tap.

The model's view at the same band, code and tuning voltage is printed
beside it. The bench runs the model bench's own pushing run and regulator
transfer (holm/spurs.py) and adds the magnitudes of the vdd, vosc and vref
paths, open loop.

Measurement
-----------

The measurement functions are in ``holm/ripple.py``, with known-answer tests
in ``tests/test_ripple.py``.

* Every waveform is first averaged over one reference period (10 ns). This
  removes the reference and all of its harmonics (the dividers' own ripple,
  the tank at 2 and 4 GHz), and the sine's loss in the average is divided
  out.
* A least-squares fit of offset, linear drift, sin and cos at the known
  ripple frequency gives each component. Times are counted from the ripple's
  own zero, so the in-phase part is positive when a signal follows vdd.
* The tank's frequency is taken for every whole cycle between successive
  zero crossings of one direction, rising and falling both, and fitted in
  the same way. Its peak is the deviation.
* The tank spur is 20 log10(beta/2) with beta the deviation over the ripple
  frequency, before any loop suppression.

The start-up settles in about 250 ns at tt (vosc, the varactor biases and
the tank frequency). We fit from 300 ns. At 1 MHz the fit covers half a
period, with the sine's crest placed at the window's centre. A linear drift
cannot mimic that even part, which carries the in-phase response of a
quasi-static path. One run at tt (schematic core of 2092dd9) over a whole
period (200 to 1200 ns) read 24.2 kHz. Half periods from 300, 450 and 700 ns of the same run read 26.6,
24.7 and 29.4 kHz (+0.2 to +1.7 dB), and one from 200 ns read 45.1 kHz on the
last of the settling. The half period saves 500 ns, about 40 % of the
1 MHz run. At 20 MHz the fit covers four whole periods.

Results
-------

Extracted core, on tree 2b6041c with this bench, the layout key for
vco_core in signoff/pll.toml and the extracted core's tail codes in
benches/loop.py. ``signoff sim`` ran with 9 to 11 other ngspice runs on the
8 cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Band, code, vtune (V)
     - 3, 26, 0.860
     - 1, 36, 1.015
     - 6, 14, 0.920
   * - vosc ripple, 1 / 20 MHz (mV peak)
     - 0.151 / 1.23
     - 0.136 / 1.53
     - 0.165 / 1.21
   * - vdig ripple, 1 / 20 MHz (mV peak)
     - 0.126 / 1.01
     - 0.099 / 1.12
     - 0.158 / 1.10
   * - vtune ripple on 1 kohm, 1 / 20 MHz (uV peak)
     - 5.5 / 236
     - 10.3 / 266
     - 4.0 / 221
   * - Deviation, 1 / 20 MHz (kHz peak)
     - 22.8 / 65.0
     - 24.6 / 88.7
     - 19.7 / 61.9
   * - In-phase pushing from vdd, 1 / 20 MHz (MHz/V)
     - -1.14 / -2.98
     - -1.10 / -4.12
     - -0.99 / -2.83
   * - Tank spur, 1 / 20 MHz (dBc, open loop)
     - -38.9 / -55.8
     - -38.2 / -53.1
     - -40.1 / -56.2
   * - Model's view, 1 / 20 MHz (kHz peak)
     - 56.0 / 104.9
     - 60.9 / 128.7
     - 47.1 / 89.3
   * - Model's view, 1 / 20 MHz (dBc, open loop)
     - -31.1 / -51.6
     - -30.3 / -49.9
     - -32.6 / -53.0
   * - Model's pushing, vdd / vosc (MHz/V)
     - -2.45 / -40.8
     - -2.48 / -46.1
     - -2.02 / -37.0
   * - CPU, wall (min)
     - 21.4, 13.1
     - 29.6, 18.2
     - 26.7, 16.3

The schematic core at tt (tree 2092dd9, code 29) read 26.0 and 74.1 kHz,
-37.7 and -54.6 dBc, with the same rail ripple within 2 %, in 9.6 CPU and
6.0 wall minutes. The extracted core costs about 2.2 times as much a
simulated nanosecond.

With the operating point found in the run (``signoff sim`` at tt on commit
cdb01b2), the bench chose band 3, code 26 and 0.862 V, with trim 18 from
97.6 MHz/V on the core alone. It read 0.151 / 1.234 mV on vosc,
0.126 / 1.008 mV on vdig and 22.5 / 65.2 kHz of deviation at 1 / 20 MHz,
in 9.7 CPU and 5.5 wall minutes.

The regulators hold vosc to 0.14 to 0.17 mV at 1 MHz (about 42 dB, as the
regulator bench's AC rejection gives) and to 1.21 to 1.53 mV at 20 MHz
(22 to 24 dB). vdig, with the real dividers on it, is within 3 dB of vosc.
Before any loop suppression the tank's own sideband is -38.2 to -40.1 dBc at
1 MHz and -53.1 to -56.2 dBc at 20 MHz, worst at ss.

The model's view reads 2.4 to 2.5 times the deviation that the sine gives at
1 MHz and 1.4 to 1.6 times at 20 MHz. Its vdd path is a 20 mV step read 20 ns
later (-2.45 MHz/V at tt), which alone is 49 kHz against the 22.8 kHz
measured for every path together. Its vosc pushing (-40.8 MHz/V from the same
kind of step) also disagrees with the vco bench's static +2.1 MHz/V. A step
read after 20 ns holds the tank's own amplitude settling, so we take the sine
as the better figure. The ripple on vtune through the bench's 1 kohm adds
about 25 kHz at 20 MHz (Kvco near 100 MHz/V) and is negligible at 1 MHz.

The bench took 21 to 30 CPU minutes and 13 to 18 wall minutes a corner on
the extracted core, about 0.9 to 1.3 CPU s a simulated nanosecond, so it
exceeds 6 wall minutes a corner on this loaded machine. In an 80 ns probe at
ff (schematic core) the phase path made the run 1.6 times slower. A resistor
that draws the dividers' mean current would save about a third of the time
and lose vdig's real load and div2's real input, so we kept the dividers.

Whole loop under ripple
-----------------------

``make ripple-loop-1mhz`` and ``make ripple-loop-20mhz`` run the loop bench's
deck (every block transistors, extracted core) locked with the same ripple on
vdd, at each corner of ``RIPPLE_CORNERS`` (tt, ss and ff by default) side by
side (``benches/loop.py ripple_1mhz`` or ``ripple_20mhz`` through
``benches/ripple_loop.toml``). That configuration is kept outside signoff/,
because CI signs off every configuration there, and it holds two own rows,
ripple_loop_spur_1mhz (at most −40 dBc) and ripple_loop_spur_20mhz (at most
−45 dBc), on the output's spur. The band, lock point, trim and start state
are found as in the loop bench. One lock run starts with no offset, and the
ripple runs from its start. The output (out_p less out_n) and the tank are
fitted from 30 reference cycles after pfd_en to the end, one period at 1 MHz
and ten at 20 MHz, as above. The model's supply spurs (holm/spurs.py) are
measured in the same run from the parameters that it fits beside the chain,
and a failed fit fails the run. Each corner's rows go to
``build/ripple_loop_FREQUENCY_CORNER.log`` and its figures to
``build/signoff/ripple_loop_FREQUENCY_CORNER/spec/ripple_loop_FREQUENCY/CORNER/ripple_FREQUENCY_result.json``.

On the present cells (``make ripple-loop-1mhz RIPPLE_CORNERS="tt ss"`` on
commit e4abb7a, extracted core) the row is missed at both corners:

.. list-table::
   :header-rows: 1

   * - Figure, 1 MHz
     - tt
     - ss
   * - Band, tail code, trim, lock point (V)
     - 3, 26, 14, 0.922
     - 1, 37, 13, 1.083
   * - Output spur (dBc), ripple_loop_spur_1mhz
     - −32.1
     - −30.0
   * - Output deviation (kHz peak)
     - 49.6
     - 63.5
   * - vosc, vdig ripple (mV peak)
     - 0.147, 0.132
     - 0.211, 0.184
   * - vtune ripple (uV peak)
     - 464
     - 623
   * - Run time (min wall, with about ten other runs on 8 cores)
     - 78
     - 78

The pump turns its supply into charge (pump note, Supply to charge). With
aligned edges its net charge a cycle moves by −1.45, −1.74 and −1.11 fC for
20 mV on its own supply at tt, ss and ff (model bench), which the loop
follows as a phase offset of 1.6 to 3.6 ps inside its bandwidth. The model's pump path now reads
that charge, and the model bench's supply_spur_1mhz reads −32.3, −29.7 and
−35.2 dBc at tt, ss and ff (``signoff sim`` on 3b0f755 with the model of
d39f5f6), within 0.3 dB of the transistor loop, with −35.0, −32.2 and
−38.7 dBc from the pump path alone. Neither ff nor 20 MHz has been run on the whole loop with the present
cells.
