==============================================
ccf_pa: 2.4 GHz continuous class-F PA, SKY130
==============================================

1. Description
==============

ccf_pa is a single-ended 2.4 GHz power amplifier for the transmitter of a
low-power SKY130 transceiver. A resistive-feedback common-source driver on
nfet_01v8 drives an 800 um common-source power device on nfet_g5v0d10v5
through a high-pass L-match interstage. The drain sees a series-parallel
harmonic-tuned load: Ld resonates with the drain capacitance Cds at 2f0,
and L2 with C2 forms a series resonance at 2f0, so the fundamental load is
inductive below the band centre, the second harmonic is held low and the
third is high near the band centre. A match with its own dispersion brings
50 ohm to about 41 ohm at the drain. A self-biased constant-gm mirror sets
both gate biases and switches the amplifier with EN.

Every figure in this datasheet comes from simulation of the schematic
netlists at transistor level in ngspice 45 with the SKY130 models. No
layout has been extracted yet, and no figure comes from a model.

2. Ports
========

The IP has six ports, listed in the order of the ccf_pa subcircuit.

======  =========  =======================  ==========================================
Port    Direction  Range                    Function
======  =========  =======================  ==========================================
RFIN    input      50 ohm, up to +3 dBm     carrier input, matched by the driver
RFOUT   output     50 ohm                   output, DC-blocked
EN      input      1.8 V CMOS level         high: amplifier on; low: sleep
VDD     supply     1.62 to 1.98 V           driver and bias
VDD_PA  supply     1.9 to 2.3 V             power-stage drain through Ld
VSS     ground                              common ground and substrate
======  =========  =======================  ==========================================

3. Operating conditions
=======================

The four sign-off corners are listed below. The MIM capacitors and
poly resistors follow the corner named in the last column.

=========  =======  ========  ==========  =====  ==============
Corner     Process  VDD (V)   VDD_PA (V)  T (C)  Res and cap
=========  =======  ========  ==========  =====  ==============
tt         tt       1.80      2.1         27     typical
slow_hot   ss       1.62      1.9         85     high
slow_cold  ss       1.62      1.9         -40    high
fast_cold  ff       1.98      2.3         -40    low
=========  =======  ========  ==========  =====  ==============

The rated drive is 0 dBm of available power at RFIN. At 2.4 GHz and tt
the gain there is compressed by 7.7 dB from its small-signal
value, so 0 dBm is the saturated condition of every carrier figure.

4. Electrical characteristics
=============================

The table below is spec/table.md of the sign-off run ``signoff run
signoff/ccf_pa.toml`` on commit 01256c0 of 2026-12-20, on schematic
netlists (its verdict: SIGNOFF OPEN). Rows marked stretch gate nothing.
The worst value over corners, frequencies and mismatch samples is given.

.. include:: tables/results.rst

The carrier figures of the same run at tt across the band, and at
2.4 GHz at each corner, are listed below.

.. include:: tables/carrier.rst

5. Blocks
=========

Each block is a SPICE subcircuit in ``circuits/``, with the reason for
every size beside its device. The main sizes are listed below.

==============  ==============================================================
Block           Main devices
==============  ==============================================================
driver          nfet_01v8 500 um (100 x 5/0.15 um), about 16 mA idle at tt;
                shunt feedback 474 ohm; 4 nH series input coil; drain supply
                dropped by 17.7 ohm and bypassed with 10.9 pF
interstage      24 nH drain feed; series 1.82 pF (DC block); 2.55 nH shunt
                gate coil to a 19.8 pF AC ground
power_stage     nfet_g5v0d10v5 800 um (4 x 20 x 10/0.5 um), 10.2 mA idle
                at tt; Rg 354 ohm; series gate stopper 8.7 ohm
output_network  Ld 2.45 nH with a 40 pF supply bypass; L2 1.85 nH and
                C2 0.59 pF to VSS; match 0.8 nH, 0.34 pF, 1.2 pF and 2.38 nH;
                2 ohm and 100 pF damping of the supply lead
bias            beta-multiplier core, 22 uA a branch; g5v0d10v5 replica 1:40
                for VG; nfet_01v8 replica for VBD; kick device and sleep
                clamps
coil            L in series with 2 pi (2.4 GHz) L / 10
==============  ==============================================================

All coils are lumped, outside the drawn core, with Q = 10 at 2.4 GHz.
Their model puts the 2.4 GHz series resistance in the DC path as well.

6. Harmonic-tuned load
======================

Ld and Cds resonate at 2f0 (Ld = 1/(4 w0^2 Cds)), and L2 with C2 is
series-resonant at 2f0. With Cds near 0.47 pF that gives Ld = 2.45 nH,
L2 = 1.85 nH and C2 = 0.59 pF (m = C2/Cds = 1.24). The match is a series
0.8 nH coil from the drain, a shunt 0.34 pF capacitor, and a series
1.2 pF and 2.38 nH section to RFOUT. The series L-C section falls in
reactance with frequency and cancels most of the tank's susceptance slope,
so abs(gamma) stays within 0.22 over the band at every corner (network
testbench, run of section 4).

The network testbench gives the loads seen by the intrinsic drain current,
with the device's drain capacitance from its operating point across the
network. Its figures from the run of section 4 are listed below.

.. include:: tables/network.rst

Gamma is the CCF parameter of the fundamental load,
Z1 = (2/sqrt(3)) R + j R gamma (Ali et al., IEEE TCAS-I 2019, section II,
eq. 2); an inductive load gives a positive gamma.

7. Drain waveforms
==================

The figure shows the drain voltage and the intrinsic drain current
(rebuilt from its f0, 2f0 and 3f0 content, Cds de-embedded) over two
periods at 2.1, 2.4 and 2.7 GHz, tt, at the rated drive. It and the table
below are made by ``make waveforms`` from three carrier runs of the
schematic.

.. image:: drain_waveforms.png

.. include:: drain_harmonics.rst

8. Bias, enable and start-up
============================

A beta-multiplier core in weak inversion (K = 4) sets about 22 uA a branch.
One mirror output feeds a two-finger g5v0d10v5 replica of the power device
(VG, 2.5 pF decoupling), another a one-finger nfet_01v8 replica of the
driver (VBD). With EN low every mirror node and both gate biases are
clamped to their rails. After EN rises a weak pull-up turns on a kick
device on the mirror gate, which is released only when the core conducts
and VG is within about 0.1 to 0.2 V of its final value.

The startup testbench steps EN through a 100 ps edge from an operating
point with EN low, and also ramps both supplies over 1 us and 100 us with
EN tied high. Its figures from the run of section 4 are listed below.

.. include:: tables/startup.rst

on_ns is counted from the EN edge to the last entry of the power-stage
current into 10% of its final value. A final value outside 1 to 12 mA is
taken as a bias that never started, and on_ns is then the run length
(2000 ns); the planted fault that disconnects the kick device reads
exactly that at every corner. The idle output stays at the simulator's
floor, so no oscillation starts at quiescent bias.

9. Stability
============

The power device's Cgd is not neutralized. A 354 ohm gate bias resistor
holds the device's own negative input conductance near 1.5 GHz, and an
8.7 ohm series gate stopper holds the negative conductance that the
inductive drain network causes from 5 to 8 GHz. The stability testbench
gives Rollett K and abs(Delta) of the whole amplifier from 0.1 to 8 GHz at
quiescent bias, and the minimum real part of the admittance into the
power-stage gate, measured on a copy of the power stage with its own
output network and load. Its figures from the run of section 4 are listed
below.

.. include:: tables/stability.rst

10. Open rows
=============

The rows below are not met and stand in ``signoff/pending``. Each was
worked in several recorded attempts; the best figure and the reason are
given.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Row
     - Best figure
     - Reason and attempts
   * - pae_band
     - 26.4% at 2.1 GHz, 29.9% at 2.7 GHz (tt)
     - The chain is drive-limited at the band edges: at 2.1 GHz the power
       stage sits at its knee into a load with gamma near 0.17, and the
       driver's DC power (about 36 mW) is too large a share of the DC
       budget. Recorded attempts: a match with its own dispersion (gamma
       within 0.22 everywhere), a larger driver with an input coil, a
       deeper interstage step-up at 2.7 GHz (lost 0.5 dB at slow_hot), and
       a near-choke driver feed with a larger gate AC ground (the present
       design, which met 2.25 to 2.55 GHz).
   * - driver_vds, driver_vds_overdrive
     - 2.30 V, and 2.32 V at +3 dBm (fast_cold, 2.7 GHz)
     - The driver's drain is a resonant node behind a class-AB current, so
       its swing follows the drive, not the knee. Every change that lowers
       the fast_cold swing lowers the slow_hot gate drive, by about 0.5 to
       0.65 V of fast_cold peak per dB of slow_hot output, and psat at
       slow_hot has about 0.2 dB of margin. Recorded attempts: a diode-
       connected drain feed (0.6 V drop at every corner), a VDD-tracking
       driver bias (DC fell 0.12 V, swing rose 0.14 V), source degeneration
       (0.4 to 1 dB lost at slow_hot for 0.03 to 0.1 V), feed coils from
       5.5 to 24 nH, and a 13 nH feed that met 2.7 GHz but left slow_hot at
       exactly 13.00 dBm.
   * - load_z2, load_z3
     - abs(Z2) 23.5 ohm, abs(Z3) 35.3 ohm (fast_cold, 2.1 GHz)
     - The 2f0 low region of the 2.7 GHz carrier (5.4 GHz) and the 3f0 high
       region of the 2.1 GHz carrier (6.3 GHz) lie 17% apart, and the MIM
       corners move every MIM resonance by about 6% while the coils do not.
       Against one nominal network the two regions leave a gap of about 4%
       in which abs(Z) would have to rise by a factor of 4.3, and a Q = 10
       resonance is about 10% wide. A fitted model of the network, which
       matches the network testbench on all twelve points, gave at best
       z2 of 20 ohm with z3 at 34 ohm, or z3 of 60 ohm with z2 at 23 to
       26 ohm, over a trap in the L2-C2 branch, in series with Ld, after
       the series coil, and a second series resonator. The carrier shows
       that within this reach the harmonic loads hardly move PAE or the
       drain peak. Closing both needs resonances that depend less on the
       MIMs, or coils of higher Q.
   * - coil_dc_resistance (own item)
     - 3.25 V, 3.48 V at +3 dBm (driver peak Vds, fast_cold, 2.7 GHz, with a
       feed of no DC resistance)
     - The coil model puts the 2.4 GHz ESR in the DC path, and the driver's
       drain level relies on the 24 nH feed's 36 ohm. A feed with its loss
       as a parallel resistance (same Q, no DC resistance) raises the
       driver's drain by about 1 V at fast_cold. Moving the drop into the
       res_high_po needs a feed of about 2 nH, whose loss at DRV then costs
       Rollett K, PAE in mismatch or driver Vgd (74 recorded variants). The
       fix needs a coil model with its own DC resistance, or a drain
       regulator for the driver.
   * - evm, model_op1db
     - not measured
     - The behavioural model and its testbench are not built yet.

Three budgets of the plan are exceeded by the present design, each to buy
output and gain at slow_hot. The power stage idles at 10.2 mA at tt
(6.8 to 11.3 mA over the corners) where the plan gave 3 to 6 mA, the
driver idles at about 16 mA and draws about 36 mW at the rated drive where
the plan gave 20 mW, and the total stays within 110 mW at tt (95.8 mW at
2.1 GHz). The power-stage idle at fast_cold lies close to the 12 mA top of
the start-up window.

11. Port note
=============

The load technique comes from the 25 to 35 GHz neutralized CCF PA of Ali
et al. (IEEE TCAS-I, 2019), sections II and III.A. The following changed
in the port from 65 nm at 30 GHz to SKY130 at 2.4 GHz.

* The tunable-coupling neutralization transformer is left out. At 2.4 GHz
  Cgd is handled by the gate bias resistor and a series gate stopper, which
  the stability rows prove. Without neutralization Cgd loads the drain, and
  its share is part of the Cds that sets Ld.
* The power device is the 5 V thick-oxide nfet_g5v0d10v5 at L = 0.5 um,
  so the drain can swing to 5.0 V from a 1.9 to 2.3 V supply. The gamma
  range comes from that stress limit: abs(gamma) at most 0.25 at every
  corner and 0.2 at tt, where the paper allowed 0.4 from its own oxide
  limit.
* The tank and match are designed as the real shunt network at the drain.
  The paper's equations (11) to (13) add the tuned network and the match in
  series, and serve here only as a start. The first element of the match
  is a series coil, so that no shunt capacitor shorts 3f0. The match has a
  series L-C section of its own to flatten gamma over the band, and the
  trap ratio m is 1.24 rather than the 0.7 that places the pole at 3f0,
  because the match moves the pole.
* The drain load is about 41 ohm, where the paper used 14.9 ohm, because
  the supply is higher and the target power lower.
* Coils are lumped with Q = 10, far below the paper's transformer, so the
  output network loses about 20% of the drain power (a numerical model of
  the network with the schematic's values, not a simulation of the PA).
* A driver stage is added, because the power device's gate needs 1.2 to
  1.5 V of swing (carrier, schematic, first cut) that a 50 ohm source at
  0 dBm cannot give.
* The paper's differential outlook is kept for later work.

12. Testbenches and CPU time
============================

Each testbench is a plain ngspice deck in ``benches/`` with a Python post
script; the measurements live in the package ``ccf_pa`` and are tested on
synthetic waveforms and two-ports with known answers.

=========  =====================================================================
Testbench  What it runs
=========  =====================================================================
carrier    whole PA at one carrier frequency and the rated drive, 50 ohm source
           and load, VDD_PA through a 1 nH, 0.1 ohm lead, 100 settling periods
           and two windows of ten
network    AC loads of the output network at f0, 2f0, 3f0 with the device's Cds
stability  S-parameters 0.1 to 8 GHz at quiescent bias; power-stage gate
           admittance on a copy of the power stage
startup    EN step from sleep, and 1 us and 100 us supply ramps with EN high
=========  =====================================================================

The CPU time of one run of each testbench at tt, measured by ``make cpu``
on this build machine, is listed below (a benchmark, not a timed test).

.. include:: cpu_time.rst

The whole sign-off run of section 4 took 71 s of wall time on 8 cores, with the planted fault.

13. Verification status
=======================

What was run: every row of section 4 at the four corners, ten mismatch
samples of the carrier at tt and of the startup at slow_cold, the planted
start-up fault, and the pytest tests of the measurement code. What was not
run: a layout of the power stage and driver and any extracted netlist, the
behavioural model with its EVM and compression rows, the crossings of the
corners (fast and hot at low supply, passives against transistors), and
the carrier on an extracted netlist. Each of these stands in
``signoff/pending``.
