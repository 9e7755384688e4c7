holm-tank datasheet
===================

holm-tank is a 2.000 GHz integer-N charge-pump PLL on SKY130 for the fixed
second LO of a double-conversion cable-tuner receiver. It runs from 1.8 V ±5 %
over −40 to 85 °C with a 100 MHz reference and a divide ratio of 20. The LC
oscillator has its own 1.5 V regulator, and its amplitude is held by a digital
loop that steps a 6-bit array of switched tail resistors.

Every figure below names its source. The oscillator core is drawn, and
every bench that holds it simulates its extracted netlist (capacitance only,
each device's fingers merged into one instance), marked "extracted core". The other cells are still schematics, simulated with
junction areas and estimated wire loads. Model figures come from the
edge-by-edge model and its linear transfer, fitted to block benches with the
extracted core at the same corner, and noise figures are estimates from
.noise and the impulse sensitivity function. The runs behind each figure are
named in the README's results section.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - ref_in
     - input
     - 100 MHz reference, CMOS levels
   * - out_p, out_n
     - output
     - 2.000 GHz differential CML output, 200 fF per side
   * - pfd_en
     - input
     - enables the phase detector; low holds both flops reset
   * - hold1, hold0
     - input
     - pump hold: 00 pumps, 01 holds vtune at vmid, 10 at vcal_lo, 11 at vcal_hi
   * - trim4 to trim0
     - input
     - pump current trim
   * - band2 to band0
     - input
     - MIM bank code, band 0 is the fastest
   * - code5 to code0
     - input
     - tail resistor code from the amplitude loop
   * - target3 to target0
     - input
     - amplitude target, 0.40 V plus 50 mV a step
   * - ref_fast
     - input
     - bypasses the regulator reference filter during start-up
   * - amp_hi, amp_lo
     - output
     - amplitude comparators to the logic
   * - phase4 to phase0
     - output
     - Johnson divider phases to the logic
   * - vdd, vss
     - supply
     - 1.8 V and ground

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
   * - vdd
     - 1.71 V
     - 1.80 V
     - 1.89 V
   * - Junction temperature
     - −40 °C
     - 27 °C
     - 85 °C
   * - Reference frequency (ref_in)
     -
     - 100 MHz
     -
   * - Output load, per side of out_p and out_n
     -
     - 200 fF
     -
   * - Amplitude target (TARGET register)
     - 0.40 V
     - 0.60 V
     - 0.80 V

The corners that CI judges are tt (1.80 V, 27 °C), ss (1.71 V, 85 °C,
passives high) and ff (1.89 V, −40 °C, passives low). The crossings below
cover the other ends.

Performance
-----------

The rows of the specification and the budgets that the design is held to.
The loop, model and cycles figures are from ``signoff sim`` of the loop,
model and cycles benches on 16e2b4f at each corner (the model bench reads the
core's load on vtune at the calibrated tail code on the core's bench
supply), the amplitude, ripple and other figures from the clean-clone CI run
on 55e67fb; each other figure's run is named in the README.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss
     - ff
     - Limit
     - Source
   * - Output frequency
     - 2.000 GHz
     - 2.000 GHz
     - 2.000 GHz
     - 
     - extracted core, loop bench
   * - Phase error 40 cycles after a 50 ps step, worse start
     - 3.92 ps
     - 4.79 ps
     - 4.05 ps
     - 10 ps
     - extracted core, loop bench
   * - Divide ratio over the last ten cycles
     - 20
     - 20
     - 20
     - 20
     - extracted core, loop bench
   * - Supply power, locked, output loaded
     - 25.2 mW
     - 22.3 mW
     - 28.2 mW
     - 36 mW at tt
     - extracted core, loop bench
   * - Model against transistors over 40 cycles
     - 6.45 %
     - 6.66 %
     - 3.80 %
     - 20 %
     - model and extracted core, loop bench (worst of each start's own response and late less early)
   * - Model's static offset less the transistors', last five of 40 cycles
     - −0.79 ps
     - −2.86 ps
     - −1.39 ps
     - ±2 ps (own row, missed at ss)
     - model and extracted core, loop bench, read while the transistors' slow tail still moves (filter note)
   * - Correction sign, ten cycles from a 20 ps offset
     - +1
     - +1
     - +1
     - +1
     - extracted core, cycles bench
   * - Lowest frequency of band 7
     - 1.811 GHz
     - 1.712 GHz
     - 1.919 GHz
     - 1.95 GHz at most
     - extracted core, vco bench
   * - Highest frequency of band 0
     - 2.194 GHz
     - 2.081 GHz
     - 2.313 GHz
     - 2.05 GHz at least
     - extracted core, vco bench
   * - Smallest band overlap
     - 51.3 %
     - 45.8 %
     - 56.0 %
     - 25 % at least
     - extracted core, vco bench
   * - Smallest in-band range
     - 3.79 %
     - 3.48 %
     - 4.05 %
     - 2.5 % at least
     - extracted core, vco bench
   * - Lock band at vmid
     - 3
     - 1
     - 6
     - 
     - extracted core, vco bench
   * - Kvco at the lock point
     - 99.5 MHz/V
     - 102.8 MHz/V
     - 94.7 MHz/V
     - 
     - extracted core, vco bench
   * - Kvco flatness over vmid ± 0.30 V
     - −3.47 %
     - −3.46 %
     - +6.67 %
     - ±3 % (budget)
     - extracted core, vco bench
   * - Capacitance on vtune from the oscillating core
     - 3.28 pF
     - 3.07 pF
     - 3.03 pF
     - 
     - extracted core, vco bench
   * - Pushing from vosc
     - 3.8 MHz/V
     - 2.7 MHz/V
     - 2.3 MHz/V
     - 10 MHz/V (budget)
     - extracted core, vco bench
   * - Largest tail-code amplitude step above 0.35 V
     - 4.52 %
     - 3.76 %
     - 5.04 %
     - 5.5 % (own row), 3.5 % (budget)
     - extracted core, vco bench
   * - Amplitude error after calibration, at 0.4 / 0.6 / 0.8 V
     - +1.38 / +3.00 / −2.73 %
     - −0.21 / +2.84 / −3.86 %
     - +3.80 / −1.58 / −2.18 %
     - ±12 %
     - extracted core with co-simulated logic, amplitude bench, in the lock band
   * - Reversals once settled, at 0.4 / 0.6 / 0.8 V
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0 / 0 / 0
     - 0
     - extracted core with co-simulated logic, amplitude bench
   * - Upper window trip under mismatch, worst of 30, at 0.4 / 0.6 / 0.8 V
     - +12.61 / +12.79 / +8.15 %
     - +4.90 % (3 samples a target)
     - +8.65 % (3 samples a target)
     - 12 % at most
     - schematic, window bench
   * - Lower window trip under mismatch, worst of 30, at 0.4 / 0.6 / 0.8 V
     - −7.08 / −6.90 / −8.47 %
     - −7.42 % (3 samples a target)
     - −6.20 % (3 samples a target)
     - −12 % at least
     - schematic, window bench
   * - Settling error 40 cycles after 100 ps, worst of four starts
     - 8.43 ps
     - 6.73 ps
     - 9.02 ps
     - 10 ps
     - settling run (transistor phase detector, pump and filter on the top level's loads), model bench fitted to the extracted core
   * - Lock detected by cycle 40
     - yes
     - yes
     - yes
     - yes
     - settling run with the logic replayed, model bench
   * - Loop bandwidth
     - 2.278 / 2.341 MHz
     - 2.244 / 2.334 MHz
     - 2.211 / 2.261 MHz
     - 1.2 to 2.8 MHz
     - model fitted to the extracted core, lower / upper band-edge lock point, each at the trim the logic picks there
   * - Phase margin
     - 62.96°
     - 60.33°
     - 65.58°
     - 55° at least
     - model fitted to the extracted core, worse band-edge lock point, each point with the core's load at the calibrated tail code and the idle pump's capacitance on vtune read there
   * - Random jitter, 10 kHz to 40 MHz
     - 0.33 ps
     - 0.37 ps
     - 0.29 ps
     - 1.5 ps at ss
     - model estimate from .noise and the impulse sensitivity function, extracted core
   * - Supply spur, 20 mV at 1 MHz
     - −32.5 dBc
     - −29.9 dBc
     - −35.2 dBc
     - −40 dBc (missed)
     - model with pushing, regulator and pump-charge benches, extracted core
   * - Supply spur, 20 mV at 20 MHz
     - −50.5 dBc
     - −49.2 dBc
     - −50.8 dBc
     - −45 dBc
     - model with pushing, regulator and pump-charge benches, extracted core
   * - Reference spur, untrimmed
     - −56.0 dBc
     - −54.9 dBc
     - −57.5 dBc
     - −45 dBc (plan's budget −60 dBc, missed)
     - model with the pump in lock
   * - Cold lock from reset, without the amplitude calibration steps, which the model does not yet take
     - 18.68 µs
     - 18.68 µs
     - 18.68 µs
     - 20 µs (stretch)
     - model with the logic's sequence

Supply ripple
-------------

20 mV peak on vdd at 1 MHz and at 20 MHz. The ripple bench runs the extracted
core with its coil as vosc's load, both regulators, the bias cells and the
real phase path on vdig at every corner in CI, open loop with vtune held at
the lock point. The whole transistor loop, locked with the same ripple, runs
through ``make ripple-loop-1mhz`` and ``make ripple-loop-20mhz`` outside CI
(extracted core); at 1 MHz it was run at tt and ss on commit e4abb7a, with
the filter sized for 2.65 MHz (R1 6.48 kΩ, C1 83.4 pF), and has not been run
on the present filter. The model's supply spur rows are those of the
performance table, from the model bench (``signoff sim`` on 16e2b4f).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - vosc ripple, 1 / 20 MHz
     - 0.151 / 1.23 mV
     - 0.136 / 1.53 mV
     - 0.165 / 1.21 mV
     - extracted core, ripple bench
   * - vdig ripple, 1 / 20 MHz
     - 0.126 / 1.01 mV
     - 0.099 / 1.12 mV
     - 0.158 / 1.10 mV
     - extracted core, ripple bench
   * - Tank deviation, 1 / 20 MHz
     - 22.8 / 65.0 kHz
     - 24.6 / 88.7 kHz
     - 19.7 / 61.9 kHz
     - extracted core, ripple bench
   * - Tank sideband before loop suppression, 1 / 20 MHz
     - −38.9 / −55.8 dBc
     - −38.2 / −53.1 dBc
     - −40.1 / −56.2 dBc
     - extracted core, ripple bench
   * - Output spur, loop locked, 1 MHz (limit −40 dBc)
     - −32.1 dBc
     - −30.0 dBc
     - not run
     - extracted core, whole transistor loop (make target)
   * - Pump's net charge a cycle for 20 mV on its supply, aligned edges
     - −1.45 fC
     - −1.74 fC
     - −1.11 fC
     - schematic pump, model bench

The pump turns its supply into charge, which the loop follows as a phase
offset inside its bandwidth, so the 1 MHz spur misses its limit on the
transistor loop and in the model, which agree within 0.3 dB. The pump note
gives the cause and the mends tried; the row is pending. The 20 MHz whole
loop has not been run on the present cells. The ripple bench's note gives the
method.

Block figures
-------------

Block benches run at tt, ss and ff outside CI (``signoff sim`` on the
decks in ``benches/``), schematic, except the oscillator core. The notes in ``doc/notes`` give every
corner and the crossings.

.. list-table::
   :header-rows: 1

   * - Block
     - Figure at tt
     - Budget
   * - pfd
     - on vdig, ref and fb through the same buffer, reset pulse 352 ps (297 to 412 ps over corners), width error 1.1 ps over ±100 ps on the settled pump bench
     - 100 to 150 ps (pending)
   * - cp
     - switches at the current units' sources with a current-matching replica loop and a PMOS-gate balance on the down source node, 567 µA at the lock trim 14, mismatch 0.12 % over the window, static offset +2.71 to −0.64 ps over the window after 32 aligned cycles (5.99 ps at ss, 4.07 ps at ff), charge gain 0.989 to 1.002 over ±100 ps with skews held 14 cycles (0.955 to 0.973 at ff), 3.19 mW (settled pump bench through the present filter, ``signoff sim`` on 16e2b4f; power from the clean-clone CI on c0e7a44)
     - 1.5 ps offset and a gain of 0.98 to 1.02 (pending), 3.5 mW
   * - filter
     - R1 5.44 kΩ, C1 176 pF, C2 0.10 pF at the pump's output, with 2.84 to 4.19 pF of core on vtune over the band-edge lock points and corners (model bench, calibrated tail code)
     - crossover 2.21 to 2.34 MHz (design 2.27 MHz); zero 0.167 MHz and pole 8.73 MHz with the core's vtune load at the bench's lock point (filter bench), at fc/14 and 3.8 fc (pending row filter-placement)
   * - bandgap
     - 1.232 V, 2.4 mV drift from −40 to 85 °C, 0.09 mW
     - 0.3 mW
   * - bias
     - icp 17.5 µA (25.0 µA measured before the output went from twenty units to fourteen), 20.1 µA outputs, ib_div2 and ib_c2c cascoded from the ladder (1.0 %/V of vdd at tt), vmid 0.849 V, vcal 0.599 and 1.099 V, vref_reg pole 20 kHz, varactor biases from filtered followers, 0.90 mW in the bias bench
     -
   * - regulator
     - 1.500 V, two instances (vosc about 5 mA, vdig about 3 mA with its bleed load), rejection at the served loads at least 32 dB at 1 MHz and 20.6 to 23.3 dB at 20 MHz, phase margin 46 to 48 ° at 2 mA
     - 45 °, 32 dB and 20 dB
   * - vco_core
     - drawn in Magic, 260 × 267 µm, DRC clean and matched; tail of 21 fixed and 63 switched unit legs, varactor gates coupled through MIM on three biases, amplitude 0.19 to 1.01 V over the codes at tt (extracted)
     - 3.5 % and 0.2 MHz a step
   * - div2, c2c, div10
     - ratio 20 from 1.75 to 2.3 GHz at 0.35 V differential peak on vdig, duty 50.0 to 50.2 %, 0.9 to 1.0 mW on vdig; lvt devices in the C2C converter
     - 45 to 55 %, 5 mW
   * - outbuf
     - 0.55 V differential peak into 200 fF per side at 2.05 GHz, 3.2 mA, 5.75 mW
     - 0.4 V, 4 mA, 8 mW

Crossings
---------

Each block bench ran once at the crossings that CI's corners do not hold
(``make -j6 crossings``, benches/crossings.toml, extracted core). The runs
were made on the circuits and benches of commit 250c01b, before the model's
pushing run settled for 300 ns, so the supply-spur figures below still carry
the 50 ns step that read the core's settling as vdd pushing. The window bench
ran without mismatch and the amplitude bench at 0.6 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, −40 °C, 1.71 V, passives high
     - ff, 85 °C, 1.71 V, passives low
     - ff, −40 °C, 1.89 V, passives high
     - ss, 85 °C, 1.71 V, passives low
   * - Bands, low and high edge (GHz)
     - 1.704, 2.080
     - 1.926, 2.313
     - 1.710, 2.084
     - 1.920, 2.311
   * - Overlap, in-band range
     - 50.6 %, 3.84 %
     - 52.4 %, 3.74 %
     - 46.4 %, 3.60 %
     - 56.2 %, 4.01 %
   * - Kvco flatness, varactor gate peak
     - −4.45 %, 1.80 V
     - −3.19 %, 1.58 V
     - +5.97 %, 1.70 V
     - −3.50 %, 1.72 V
   * - Window trips at 0.6 V, no mismatch
     - +3.09 / −5.15 %
     - +4.76 / −3.55 %
     - +4.16 / −4.39 %
     - +5.22 / −2.98 %
   * - Amplitude error at 0.6 V, reversals
     - −2.58 %, 0
     - −2.58 %, 0
     - +2.17 %, 0
     - +3.58 %, 0
   * - Bandwidth, phase margin
     - not measured (model bench failed)
     - 2.35 MHz, 56.7°
     - 2.28 MHz, 58.7°
     - 2.25 MHz, 55.9°
   * - Jitter (estimate), reference spur
     - not measured
     - 0.28 ps, −63.1 dBc
     - 0.29 ps, −65.9 dBc
     - 0.28 ps, −63.5 dBc
   * - Supply spur 1 / 20 MHz (limits −40 / −45 dBc)
     - not measured
     - −38.1 / −49.7 dBc
     - −33.2 / −46.9 dBc
     - −35.0 / −49.0 dBc
   * - Settling error (limit 10 ps)
     - not measured
     - 38.2 ps
     - 46.6 ps
     - 26.9 ps

The oscillator, the amplitude loop and the window hold at every crossing.
The table above was run on the first C2C converter, which did not divide on
vdig at ss and −40 °C. With lvt devices in its CMOS stages the chain divides
by 20 at 1.75, 2.0 and 2.3 GHz at ss −40 °C 1.71 V and at ff 85 °C 1.89 V
(crossing bench, our own rows in CI, schematic).

The settling row fails at the crossings on the present cells. The model
bench ran again on 003999b at ff, 85 °C, 1.89 V (passives low) and at ff,
−40 °C, 1.89 V with the passives high (``signoff sim benches/crossings.toml
model``, extracted core). Lock is detected by cycle 40 at both, but the
phase error there is 13.5 and 23.7 ps against 10 ps, and the model's pump
alone holds a static offset of 2.9 to 6.7 ps and −12.2 to −16.0 ps over the
lock points there:

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 85 °C, 1.89 V, passives low
     - ff, −40 °C, 1.89 V, passives high
   * - Bandwidth, lower / upper band-edge lock point
     - 2.497 / 2.604 MHz
     - 2.496 / 2.643 MHz
   * - Phase margin, lower / upper point
     - 56.9 / 60.1°
     - 55.0 / 59.8°
   * - Settling error at cycle 40 (limit 10 ps)
     - 13.5 ps (missed)
     - 23.7 ps (missed)
   * - Pump's static offset over the lock points, model
     - 2.9 to 6.7 ps
     - −16.0 to −12.2 ps
   * - Supply spur 1 / 20 MHz
     - −32.6 / −51.3 dBc (1 MHz missed)
     - −37.9 / −50.2 dBc (1 MHz missed)
   * - Jitter (estimate), reference spur
     - 0.33 ps, −56.5 dBc
     - 0.37 ps, −56.7 dBc

At ss, −40 °C, 1.71 V, passives high, the model bench (``signoff sim
benches/crossings.toml model`` on d5a9a00, extracted core)
locks in band 1 at 1.058 V with trim 10 (441.9 µA), and detects lock by
cycle 40:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, −40 °C, 1.71 V, passives high
   * - Bandwidth, lower / upper band-edge lock point
     - 2.410 / 2.532 MHz
   * - Phase margin, lower / upper point
     - 53.6 / 58.2° (lower point missed)
   * - Settling error at cycle 40 (limit 10 ps)
     - 18.6 ps (missed)
   * - Pump's static offset over the lock points, model
     - 9.1 to 12.0 ps
   * - Supply spur 1 / 20 MHz
     - −28.7 / −47.1 dBc (1 MHz missed)
   * - Jitter (estimate), reference spur
     - 0.41 ps, −55.0 dBc

The loop and cycles benches have not been run at the crossings.

Registers and start-up
----------------------

The logic (pll_logic) is clocked by the reference. Registers are written on a
synchronous bus (addr[2:0], wdata[7:0], we, rdata[7:0]).

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
     - Reset
   * - 0
     - CTRL
     - restart[5], force_trim[4], force_code[3], force_band[2], aac_track[1], enable[0]
     - 0x03
   * - 1
     - TARGET
     - target[3:0], 0.40 V plus 50 mV a step
     - 4
   * - 2
     - BAND
     - band[2:0]
     - 4
   * - 3
     - CODE
     - code[5:0], start code
     - 40
   * - 4
     - TRIM
     - trim[4:0]
     - 15
   * - 5
     - STATUS
     - lock[7], fail_cause[6:4], state[3:0]
     - 0

From reset the sequencer holds the pump at vmid and the PFD off for 128
cycles with ref_fast closed, searches the band (64 cycles a count, then the
nearest counted neighbour), calibrates the amplitude, counts the band again,
trims the pump gain from two 512-cycle counts at vcal_lo and vcal_hi, and
releases the loop. Lock is asserted on two 16-cycle counts within ±1 of 160.
In the model the sequence takes 18.68 µs at tt, ss and ff without the
amplitude calibration steps, which the model does not yet take. Calibration
steps the tail code from its reset value of 40 every 14 reference cycles, so
it adds most where the lock band's code lies far from 40 (ff). The control
logic note gives each step's timing and the fail causes.

