Block ports
===========

Every leaf cell is an xschem schematic in ``cells/``, edited directly, with
each size's reason beside its device. The levels above are SPICE in ``netlist/``. Ports are listed in
subcircuit order. Digital inputs swing from vss to vdd. Supplies are vdd
(1.8 V), vosc (1.50 V from the regulator, oscillator core only) and vss.

Bias currents are sourced by PMOS mirrors in the bias cell into a
diode-connected NMOS at the consumer's port, so each consumer mirrors from its
own diode.

.. list-table::
   :header-rows: 1

   * - Cell
     - Ports, in order
     - Notes
   * - refbuf
     - ref_in ref vdd vss
     - ref_in from a 50 ohm source with 100 ps edges
   * - pfd
     - ref fb pfd_en up upb dn dnb vdd vss
     - pfd_en low holds both flops reset, reset delay 150 to 250 ps
   * - cp
     - up upb dn dnb trim4 trim3 trim2 trim1 trim0 hold1 hold0 vmid vcal_lo vcal_hi icp ib_amp vtune vdd vss
     - 560 uA nominal from 17.5 uA at icp, hold 00 pumps, 01 drives vtune to vmid, 10 to vcal_lo, 11 to vcal_hi
   * - filter
     - vtune vss
     - R1 with C1 in series, C2 in parallel, the varactor supplies the rest of C2
   * - bandgap
     - vbg iptat vdd vss
     - vbg 1.232 V, iptat 10 uA at 27 C sourced into the bias cell
   * - bias
     - vbg iptat_in target3 target2 target1 target0 ref_fast icp ib_amp ib_div2 ib_c2c ib_out ib_det ib_comp ib_reg iwin iptat vmid vcal_lo vcal_hi vref_reg vvar2 vvar1 vvar0 ib_reg_dig vdd vss
     - see the bias table below
   * - regulator
     - vref_reg ib_reg vosc vdd vss
     - vosc = 28/23 vref_reg = 1.50 V, 2 to 10 mA
   * - vco_core
     - tank_p tank_n vosc vtune band2 band1 band0 code5 code4 code3 code2 code1 code0 vvar2 vvar1 vvar0 vss
     - coil outside the cell (netlist/coil.spice), centre tap at vosc
   * - peakdet
     - tank_p tank_n ib_det vdet vrep vdd vss
     - vdet less vrep is the single-ended peak above the common mode, less the detector shortfall
   * - comparators
     - vdet vrep iwin iptat ib_comp amp_hi amp_lo vdd vss
     - window offsets made from iwin and iptat, CMOS outputs
   * - div2
     - tank_p tank_n ib_div2 d2_p d2_n vdd vss
     - CML, 1.75 to 2.3 GHz, 0.35 V differential peak input at least
   * - c2c
     - d2_p d2_n ib_c2c clk1g vdd vss
     - duty cycle 45 to 55 %
   * - div10
     - clk1g fb phase4 phase3 phase2 phase1 phase0 vdd vss
     - five TSPC flops, self-correcting Johnson counter, fb is phase0
   * - outbuf
     - tank_p tank_n ib_out out_p out_n vdd vss
     - at least 0.4 V differential peak into 200 fF per side, at most 4 mA

Bias outputs
------------

.. list-table::
   :header-rows: 1

   * - Port
     - Value at tt
     - Reference
   * - icp
     - 17.5 uA
     - bandgap voltage across res_high_po
   * - ib_amp, ib_div2, ib_c2c, ib_out, ib_det, ib_comp, ib_reg
     - 20 uA each
     - constant-gm core
   * - iwin
     - 1.25 uA times (8 + target), 10 to 20 uA
     - bandgap voltage across res_high_po
   * - iptat
     - 5 uA at 27 C, proportional to absolute temperature
     - bandgap core
   * - vmid, vcal_lo, vcal_hi
     - 0.85, 0.60, 1.10 V
     - bandgap-referenced ladder
   * - vref_reg
     - vbg (1.232 V), filtered to 20 kHz, filter bypassed while ref_fast is high
     - bandgap
