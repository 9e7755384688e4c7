Jitter, phase noise and spurs
=============================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so every figure here is an estimate. We build it from simulated
sensitivities and from .noise at bias points, and shape each source by the
model's loop transfer (``holm.model.open_loop``). The model bench calls
``holm.noise.figures`` and ``holm.spurs.figures`` at each corner and prints
every figure they return.

Phase noise
-----------

We add seven sources as one-sided phase spectra at the output and integrate the
total from 10 kHz to 40 MHz.

.. list-table::
   :header-rows: 1

   * - Source
     - How it is found
     - Shaping
   * - Oscillator, white
     - impulse sensitivity times the tank's white noise current at 16 bias
       points of one cycle
     - 1 / (1 + G)
   * - Oscillator, flicker
     - the same sensitivity, weighted by the flicker current at each point
     - 1 / (1 + G)
   * - Regulator
     - vosc noise from .noise on bandgap, bias and regulator, times the
       pushing from vosc
     - 1 / (1 + G)
   * - Varactor bias
     - noise of the mean of vvar2 to vvar0 from .noise on bandgap and bias
       with the core as their load, times the pushing from the three moved
       together
     - 1 / (1 + G)
   * - Pump
     - short-circuit noise current into vtune at vmid with both switches on,
       averaged over the reset pulse, times the filter impedance, times Kvco
     - 1 / (1 + G)
   * - R1
     - vtune noise of the filter cell and the varactor's capacitance, with the
       pump's currents parked on the replica
     - 1 / (1 + G)
   * - Reference
     - -150 dBc/Hz floor
     - N G / (1 + G)

Impulse sensitivity. One transient of the core with its coil, regulator, bias
and bandgap runs at the lock band and lock voltage with the calibrated tail
code (code 32 while the parameters carry no amplitude data). From 60 ns, 20
kicks of 20 fC (10 ps triangles, into tank_p and out of tank_n) fall 9 cycles
apart and walk through one cycle. Lines fitted to four rising crossings before
each kick and to four crossings after it (five crossings are left for the
amplitude to recover) give the phase shift at the kick. A slow drift of the
frequency cancels to first order. The run takes 80 steps a cycle (6.25 ps).
A first run of 16 kicks at 80 steps a cycle gave an oscillator jitter within
0.3 % of one of 20 kicks at 100 steps a cycle.

Bias points. Sixteen points of the cycle before the first kick are replayed in
.noise with tank_p and tank_n held by sources and vosc held at its mean. The
output is the differential short-circuit current (i_p - i_n)/2. The white
density is read over 20 MHz around the carrier, where the coil's series loss
appears as its parallel equivalent. The flicker coefficient is the sum of the
devices' 1/f parts over 100 kHz to 1 MHz.

The estimate has these limits:

- Common-mode kicks are not applied, so tail and common-mode noise enter only
  through their differential share.
- The flicker of one bias point is taken as one process whose size follows the
  cycle. With a symmetric sensitivity this cancels almost fully.
- The pump's noise passes only during the reset pulse. Noise slower than the
  pulse scales by the square of the duty and the floor at 1 GHz by the duty.
- Divider, PFD and reference buffer noise are not included.

Supply spurs
------------

A 20 mV peak sine on vdd reaches the output by five paths. Each is measured at
the corner and the spur is the sum of the five magnitudes.

.. list-table::
   :header-rows: 1

   * - Path
     - Measurement
     - Loop
   * - vosc
     - pushing (the core with vosc from a stiff source, stepped 20 mV) times
       vdd to vosc of the regulator at the core's own load current
     - 1 / (1 + G)
   * - vdd
     - the same core with vdd stepped 20 mV first (band and code bits, bias,
       varactor biases)
     - 1 / (1 + G)
   * - delay
     - fb less ref per volt of the dividers' rail and of vdd, times the second
       regulator's transfer to the rail at its load current
     - G / (1 + G)
   * - vref
     - pushing times vdd to vosc through bandgap, bias and vref_reg
     - 1 / (1 + G)
   * - pump
     - net charge into vtune a cycle with aligned edges (the PFD deck at
       the lock voltage and trim), once settled before and after a 20 mV
       step on the pump's own supply, as a phase offset over Icp times the
       charge gain
     - G / (1 + G)

The pushing run steps vdd at 300 ns, then vosc, then the three varactor
biases, each by 20 mV and 20 ns apart, and reads the frequency over the last
10 ns before each step. A core whose biases are still settling when vdd moves
reads its drift as pushing. Carrying the first window's drift across the steps
was tried and dropped, because at ff it moved a settled core's vdd pushing
from -0.05 to -0.57 MHz/V.

With the extracted core the step at 50 ns read -2.45 MHz/V of vdd pushing at
tt, while the ripple bench's sine fit at 1 MHz found -1.1 MHz/V for every
path together, and the model's supply_spur_1mhz read -36.0 dBc. The core was
still settling from its start: with vdd stepped at 300 ns the same run reads
-0.70 MHz/V, vosc pushing moves from -40.8 to -40.4 MHz/V, and the row reads
-43.0 dBc at tt (``signoff sim signoff/pll.toml model --corner tt``). The
whole transistor loop under 20 mV at 1 MHz showed -42.0 dBc at the output.
The noise and spur figures of one model run now share the one pushing run.

The delay run takes the reference buffer, dividers, PFD, bleed resistors and
wire loads from the top level as they are written there, with ideal tank and
reference sources locked to each other. The rail and vdd move by 100 mV one at
a time, because with 20 mV steps and 10 ps time steps two runs disagreed by
more than the effect. The regulators' transfers come from one AC run with
both instances at the load currents measured in the pushing and delay runs,
once from their own supply and once from the bandgap and bias.

The pump run is the model's PFD deck with the pump on a supply of its own.
Its aligned charge settles over 40 cycles, the supply then steps by 20 mV,
and the charge is read again after 30 more; each side must hold within
0.15 ps of Icp over its last cycles, as the PFD runs must. The charge moves
with the supply through the switching (pump note, Supply to charge); the DC
current with both switches on and off, which the path read before, gave
−77 and −73 dBc at tt and ss where the charge gives −35.0 and −32.2 dBc.

The pushing, delay and pump sensitivities come from steps, so we take them
as flat from 1 to 20 MHz. Only the regulators' transfers are read at each
frequency.

The reference spur is read from the PFD and pump in lock at vmid, with ref and
fb from one source through two reference buffers, into the filter cell and the
varactor's capacitance. After two cycles we take the drift (the chord over five
whole cycles) out of vtune and keep its component at 100 MHz, so
beta = Kvco v1 / fref and the spur is 20 log(beta / 2).

Results
-------

Estimates from the schematic, run by ``holm.noise.figures`` and
``holm.spurs.figures`` of commit 980ddfc on the cells of commit 52a100f (the
first-cut core, whose varactor gates sit at vosc and which leaves vvar2 to
vvar0 unused). The spur runs took the top level with the phase path on vdig
and the PFD on vdd, before that top level was committed. The loop transfer
uses the parameter files as first typed in.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit
   * - Random jitter, 10 kHz to 40 MHz (ps rms)
     - 0.309
     - 0.373
     - 0.273
     - 1.5 at ss
   * - Oscillator, white (ps)
     - 0.152
     - 0.201
     - 0.133
     -
   * - Oscillator, flicker (ps)
     - 0.009
     - 0.020
     - 0.005
     -
   * - Regulator (ps)
     - 0.169
     - 0.198
     - 0.140
     -
   * - Varactor bias (ps)
     - 0.000
     - 0.002
     - 0.001
     -
   * - Pump (ps)
     - 0.121
     - 0.167
     - 0.090
     -
   * - R1 (ps)
     - 0.052
     - 0.072
     - 0.038
     -
   * - Reference (ps)
     - 0.163
     - 0.160
     - 0.167
     -
   * - Free-running oscillator at 1 MHz (dBc/Hz)
     - -117.1
     - -114.8
     - -118.1
     -
   * - Tank amplitude, differential peak (V)
     - 0.662
     - 0.506
     - 0.878
     -

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Limit or budget
   * - Pushing from vosc (MHz/V)
     - -126.1
     - -131.9
     - -117.8
     - 10
   * - Pushing from vdd, vosc held (MHz/V)
     - 0.023
     - -0.001
     - -0.071
     - 0.25
   * - Pushing from the varactor biases (MHz/V)
     - -0.010
     - 0.125
     - -0.092
     -
   * - vdd to vosc rejection at 1, 20 MHz (dB)
     - 42.7, 21.4
     - 40.0, 20.1
     - 41.6, 21.4
     - 32, 20
   * - vdd to vdig rejection at 1, 20 MHz (dB)
     - 43.8, 24.0
     - 40.6, 22.8
     - 42.8, 23.8
     - 32, 20
   * - fb less ref per volt of vdig (ps/V)
     - -1107
     - -1063
     - -1362
     -
   * - fb less ref per volt of vdd, vdig held (ps/V)
     - -107
     - -97
     - -133
     - 15 for the path
   * - Spur at 1 MHz: vosc, vdd, delay, vref, pump (dBc)
     - -47.7, -79.9, -35.2, -62.9, -98.1
     - -44.4, -112.1, -36.0, -62.0, -83.1
     - -47.4, -70.2, -32.9, -64.4, -91.7
     -
   * - Supply spur at 1 MHz (dBc)
     - -33.0
     - -32.9
     - -31.1
     - -40
   * - Spur at 20 MHz: vosc, vdd, delay, vref, pump (dBc)
     - -45.0, -98.5, -58.1, -84.2, -124.8
     - -43.3, -130.9, -60.3, -85.1, -111.5
     - -45.4, -88.5, -54.5, -83.6, -117.1
     -
   * - Supply spur at 20 MHz (dBc)
     - -43.1
     - -42.1
     - -42.7
     - -45
   * - Reference spur, untrimmed (dBc)
     - -60.2
     - -62.1
     - -59.5
     - -45
   * - Net pump charge a cycle, edges aligned (fC)
     - 72
     - 79
     - 59
     -

The pushing from vdd and from the varactor biases is at the run's resolution
(about 0.1 MHz/V), because the first-cut core does not use vvar2 to vvar0.

.. image:: ../plots/phase_noise_ss.png

Each corner costs 1.9 to 2.3 CPU minutes for the noise runs and 3.0 to 3.4 for
the spur runs (1.2 to 1.6 and 1.8 to 2.2 minutes of wall time on two workers).
The impulse sensitivity, delay and lock runs take most of it, 1.1 to 1.5
minutes each. The pushing run takes about 2 minutes since its settling grew to 300 ns, and
the noise and spur figures share it.

Failures and fixes
------------------

- Both supply spur rows fail at every corner. At 1 MHz the delay path
  dominates. With vdig held the path still moves about 100 ps per volt of
  vdd, seven times the whole path's budget. An earlier run with the PFD on
  vdig, read at the PFD's inputs, gave the same -106 ps/V at tt, so it comes
  through ib_div2 and ib_c2c, which the bias cell makes from vdd. Their supply
  rejection must improve.
- At 20 MHz the vosc path alone is -43 to -45 dBc, because the core pushes
  -118 to -132 MHz/V from vosc and the regulator rejects only 20 to 21 dB
  there. At the 10 MHz/V that AC-coupled varactor gates on a quiet bias are
  planned to give, the same rejection would leave it below -65 dBc.
- With the PFD on vdd and its inputs from buffers on vdig, aligned edges leave
  59 to 79 fC a cycle, against 0.6 fC at tt with the PFD on vdig. At tt up
  rises 27 ps before dn. The inputs swing only to 1.5 V, and fb carries 10 fF
  more wire than ref, so we take the difference to come from the PFD's input
  stages switching late on the slower edge. The reference spur still meets
  its limit, but a loop in lock will sit at a static offset to cancel it.
- ngspice prints each integrated noise total as an rms value. We first read it
  as a power, which put the tank noise eight orders high.
- A delay run with the second regulator in the deck read the regulator's own
  settling (vdig moved 3 to 5 mV for 10 ns after a vdd step) as delay. The
  rail now comes from a bench source and the regulator enters through its AC
  transfer.
- The first lock run put the PFD on vdig. The run now takes each block's rail
  from the top level.
- Two decks started at once in one folder sometimes failed with "could not
  find a valid modelname" on the regulator's pass device. Each run rewrites
  .spiceinit in its folder, and a run that read it half-written lost
  ngbehavior=hsa. Every deck now runs in its own folder.
- A straight line fitted to vtune took part of the ripple with it (3 % low on a
  known sine), so the drift is now the chord between the ends of whole cycles.
