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
and L2 with C2 forms a series resonance at 2f0, so the second harmonic is
held low and the third is high near the band centre. A match with its own
dispersion brings 50 ohm to about 41 ohm at the drain. A self-biased
constant-gm mirror sets the power device's gate bias and the driver's
supply current, and switches the amplifier with EN.

The power stage and the driver are drawn in Magic from the kit's device
generators (section 11). Every figure in this datasheet comes from ngspice
45 with the SKY130 models, and is marked by its source: extracted (the
power stage and driver simulated from their capacitance-only extraction,
the bias, coils and passive blocks from their schematic), schematic (every
block from its schematic), or a numerical model where one is named. No
figure comes from the behavioural model, which is not built yet.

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
the gain there is compressed by 6.8 dB from its small-signal value
(extracted), so 0 dBm is the saturated condition of every carrier figure.

4. Electrical characteristics
=============================

The table below is spec/table.md of the sign-off run ``signoff run
signoff/ccf_pa.toml`` named in section 14, extracted (its verdict: SIGNOFF
OPEN). signoff marks every row "on the schematic" because the bias and the
coils stay schematic; the power stage and the driver in every row are their
extracted netlists. Rows marked stretch gate nothing. The worst value over
corners, frequencies and mismatch samples is given.

.. include:: tables/results.rst

The carrier figures of the same run at tt across the band, and at
2.4 GHz at each corner, are listed below.

.. include:: tables/carrier.rst

In the ten mismatch samples of the carrier at tt and 2.4 GHz the power
stage idles at 9.65 to 11.03 mA (10.27 mA without mismatch), the output
lies between 15.08 and 15.28 dBm and PAE between 31.2% and 31.8%.

5. Blocks
=========

Each block is a SPICE subcircuit in ``circuits/``, with the reason for
every size beside its device. The main sizes are listed below.

==============  ==============================================================
Block           Main devices
==============  ==============================================================
input_match     9 pF DC block and 4 nH series coil to the driver's gate
driver          nfet_01v8 500 um (5 x 20 x 5/0.15 um), self-biased through a
                DC-coupled 474 ohm feedback resistor; supply from a 1:126
                pfet_01v8 mirror (630 um) of a 200 uA reference, 22 mA idle
                at tt (12 to 27 mA over the corners); 10.8 pF supply bypass
interstage      24 nH drain feed; series 3.6 pF (DC block); 2.35 nH shunt
                gate coil to a 19.8 pF AC ground
power_stage     nfet_g5v0d10v5 800 um (4 x 20 x 10/0.5 um), 10.3 mA idle at
                tt; two-finger replica (1:40) at the array's centre; Rg
                201 ohm; gate stopper of 15 res_high_po_5p73 units (6.6 ohm)
                plus 2.1 ohm of drawn gate
output_network  Ld 2.4 nH with a 40 pF supply bypass; L2 1.85 nH and C2
                0.59 pF to VSS; match 0.8 nH, 0.34 pF, 1.2 pF and 2.38 nH;
                2 ohm (n+ diffusion) and 100 pF damping of the supply lead
bias            beta-multiplier core, 22 uA a branch; mirror outputs to the
                power stage's replica (VG) and the driver's reference (VBD);
                kick device and sleep clamps
coil            lumped coil, Q of 10 at 2.4 GHz, skin-effect loss
==============  ==============================================================

Every coil is lumped and outside the drawn core. Its model has a DC
resistance of 2% of its 2.4 GHz ESR, and four R-L sections raise the series
resistance as the square root of frequency above DC, which is the skin
effect. The sections also give the coil the internal inductance that goes
with it (L is 5% higher at 1 GHz and 3% lower at 4.8 GHz). Q is 10.0, 13.5
and 16.8 at 2.4, 4.8 and 7.2 GHz (coil testbench). ``scripts/coil_ladder.py``
fits the sections and writes ``circuits/coil.spice``.

The kit's fixed-width resistor cells are used throughout (res_high_po_0p69,
_2p85 and _5p73), and every drawn unit is at least 0.51 um long. MIM units
are at most 30 x 30 um, every MOS carries the junction areas and perimeters
that the generator draws for its fingers, and mult equals m.

6. Harmonic-tuned load
======================

Ld and Cds resonate at 2f0 (Ld = 1/(4 w0^2 Cds)), and L2 with C2 is
series-resonant at 2f0. Ld is tuned on the drain capacitance of the drawn
power stage, 0.579 pF at tt (0.536 to 0.654 pF over the corners, power
stage testbench, extracted), against 0.43 pF on the schematic. That gives
Ld = 2.4 nH; L2 = 1.85 nH and C2 = 0.59 pF (m = C2/Cds = 1.04) are kept,
because a C2 scaled with Cds (0.70 pF with 1.57 nH) widened gamma to 0.28
at slow_cold, 2.7 GHz. The match is a series 0.8 nH coil from the drain, a
shunt 0.34 pF capacitor, and a series 1.2 pF and 2.38 nH section to RFOUT.
The series L-C section falls in reactance with frequency and cancels most
of the tank's susceptance slope, so abs(gamma) stays within 0.223 over the
band at every corner (network testbench, run of section 4, extracted).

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
below are made by ``make waveforms`` from three carrier runs, extracted.

.. image:: drain_waveforms.png

.. include:: drain_harmonics.rst

8. Bias, enable and start-up
============================

A beta-multiplier core in weak inversion (K = 4) sets about 22 uA a branch.
One mirror output feeds the two-finger g5v0d10v5 replica at the centre of
the power device's array (VG, 2.5 pF decoupling), another the driver's
reference pair (VBD, 200 uA at tt), whose copy sets the driver's pfet
supply mirror. With EN low every mirror node and VG are clamped to their
rails, so the driver and the power stage carry no current. After EN rises a weak pull-up turns on a kick
device on the mirror gate, which is released only when the core conducts
and VG is within about 0.1 to 0.2 V of its final value.

The startup testbench steps EN through a 100 ps edge from an operating
point with EN low, and also ramps both supplies over 1 us and 100 us with
EN tied high. Its figures from the run of section 4 are listed below.

.. include:: tables/startup.rst

on_ns is counted from the EN edge to the last entry of the power-stage
current into 10% of its final value. The bias is taken as never started,
and on_ns is then the run length (1100 ns), when the voltage across the
core's source resistor ends below 10 mV (60 to 86 mV in a running core,
leakage only in one left in its zero state) or the power-stage current ends
below 1 mA. The current has no upper bound, so the hot fast crossings,
which idle at 13 to 15 mA, read their real start-up (99 to 106 ns, row
startup_hot_fast). The planted fault that disconnects the kick device reads
1100 ns at every corner from a measured core voltage of 0.02 mV. The idle
output stays at the simulator's floor, so no oscillation starts at
quiescent bias.

9. Stability
============

The power device's Cgd is not neutralized. A 201 ohm gate bias resistor
holds the device's own negative input conductance near 1.3 to 1.5 GHz, and
a series gate stopper of 8.7 ohm (6.6 ohm of res_high_po and 2.1 ohm of
drawn gate) holds the negative conductance that the inductive drain network
causes from 5 to 8 GHz. The extraction sees no resistance, so the extracted
rows run with the 6.6 ohm alone. The stability testbench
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
given. Figures are extracted, from the run of section 4, unless named
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Row
     - Best figure
     - Reason and attempts
   * - pae_band
     - 28.5% at 2.1 GHz, 28.2% at 2.7 GHz (tt)
     - The driver takes 40 mW at the rated drive, because its drain sits
       near 0.9 V and the rest of VDD is dropped in its supply, and the
       slow corners need its full current (section 10.1). Before drawing,
       the kept design gave 29.8% and 32.3% on the schematic. The drawn
       cells, and the larger driver reference that slow_cold needed after
       them, took 1.3 and 4.1 points, mostly through 54 fF of drawn
       gate-drain coupling in the power stage and 117 fF of driver drain
       wiring.
   * - driver_vds, driver_vds_overdrive
     - 2.21 V, and 2.25 V at +3 dBm (fast_cold, 2.4 GHz)
     - The driver's drain level no longer follows VDD, but its current does
       follow the corner: the slow_cold output needs a 200 uA reference
       (12 mA in the driver there), which puts 27 mA in the driver at
       fast_cold. At the crossings the peak reaches 2.36 V (ff, 85 C, 1.98
       and 2.3 V). Every attempt of section 10.1 that held fast_cold below
       2.2 V left slow_hot or slow_cold short of its output.
   * - load_z2, load_z3
     - abs(Z2) 22.8 ohm, abs(Z3) 32.1 ohm (fast_cold, 2.1 GHz)
     - The 2f0 low region of the 2.7 GHz carrier (5.4 GHz) and the 3f0 high
       region of the 2.1 GHz carrier (6.3 GHz) lie 17% apart, and the MIM
       corners move every MIM resonance by about 6% while the coils do not.
       Against one nominal network the two regions leave a gap of about 4%
       in which abs(Z) would have to rise by a factor of 4.3, and a Q = 10
       resonance is about 10% wide. A fitted model of the network, which
       matched the network testbench on all twelve points of the first
       circuit, gave at best z2 of 20 ohm with z3 at 34 ohm, or z3 of
       60 ohm with z2 at 23 to 26 ohm, over a trap in the L2-C2 branch, in
       series with Ld, after the series coil, and a second series
       resonator. The carrier shows that within this reach the harmonic
       loads hardly move PAE or the drain peak. Closing both needs
       resonances that depend less on the MIMs, or coils of higher Q.
   * - evm, model_op1db
     - not measured
     - The behavioural model and its testbench are not built yet.

Two budgets of the plan are exceeded by the present design, each to buy
output at the slow corners. The power stage idles at 10.3 mA at tt (6.8 to
11.4 mA over the corners) where the plan gave 3 to 6 mA, and the driver and
bias draw 22 mA at tt (40 mW at the rated drive) where the plan gave 20 mW.
The total stays within 110 mW at tt (102.0 mW at 2.25 GHz).

10.1 Driver and gate network
----------------------------

The attempts at a driver and gate network that burn less are listed below.
Each was run as a variant in a test copy of the tree on the schematic,
before the cells were drawn, by the carrier testbench at 2.1, 2.4 and
2.7 GHz (tt), at 2.4 GHz (slow_hot, slow_cold) and at fast_cold at 0 and
+3 dBm, and by the stability testbench. The PAE columns are at tt; the
driver column is its highest peak Vds at fast_cold.

.. list-table::
   :header-rows: 1
   :widths: 36 9 9 9 9 9 19

   * - Driver and gate network
     - PAE 2.1 GHz (%)
     - PAE 2.7 GHz (%)
     - slow_hot (dBm)
     - slow_cold (dBm)
     - driver (V)
     - Result
   * - First driver with the repaired coil: resistor drop from VDD,
       replica gate bias, 17 mA class A, Rg 354 ohm
     - 29.3
     - 31.8
     - 13.42
     - 14.67
     - 2.49
     - K 0.84 at fast_cold
   * - 27% less idle and a 70 ohm drop
     - 29.5
     - 29.8
     - 12.61
     - 14.05
     - 2.18
     - slow_hot short
   * - the same with Rg 700 ohm (less gate loss)
     - 30.8
     - 31.4
     - 13.00
     - 14.36
     - 2.25
     - K 0.38 at fast_cold
   * - supply-tracking driver bias (a resistor from VDD into the replica)
     - 31.1
     - 29.9
     - 12.62
     - 14.03
     - 2.09
     - slow_hot short
   * - Rg 220 ohm for stability, 50 ohm drop, 10% more idle
     - 28.3
     - 30.3
     - 13.18
     - 14.48
     - 2.46
     - R8 margin missed
   * - the same with a 38 ohm drop
     - 28.2
     - 31.9
     - 13.80
     - 14.42
     - 2.76
     - driver Vgd 2.37 V
   * - self-biased driver (DC-coupled Rf), resistor drop behind an enable
       switch
     - 29.0
     - 29.5
     - 12.63
     - not run
     - 2.31
     - current follows VDD
   * - self-biased driver, pfet mirror supply 1:115, interstage 3.6 pF
     - 30.0
     - 31.3
     - 13.71
     - 13.08
     - 2.07
     - slow_cold short
   * - the same, mirror 1:126 (kept, then 200 uA reference after drawing)
     - 29.8
     - 32.3
     - 13.96
     - 13.58
     - 2.23
     - pae_band and driver rows open

Three further variants were rejected on their first runs: partial DC
feedback through 2.6 to 5.3 kohm beside the replica bias (no change), a
resistor beside the pfet supply (14.1 dBm at slow_cold, but the resistor
keeps the driver on in sleep), and a driver fed straight from its supply
with no feed coil (1.5 to 2.5 dB less output at every corner). The kept
design lowered the driver's peak Vds at fast_cold from 2.49 to 2.23 V and
met the power device's 4.8 V budget (4.66 V, extracted), but not the 1.95 V
at tt (2.05 to 2.12 V, extracted) nor the DC power of the first circuit
(97 to 102 mW at tt against 95.8 mW).

10.2 Coil law bracket
---------------------

The network, carrier and stability testbenches were run at every corner
once with the skin-effect coil of the design and once with a coil whose Q
is held at 10 at every frequency (Q 9.1 to 10.2 from 0.5 to 7.2 GHz), which
loses more at 2f0 and 3f0 and less below f0. The range of each row's
figure over the corners and frequencies is listed below (``make bracket``,
extracted core, outside CI).

.. include:: coil_bracket.rst

The worse figure of each row comes from the flat-Q coil wherever the two
differ in a row's direction: Rollett K falls from 1.21 to 1.06 and the gate
conductance from 0.40 to 0.003 mS (fast_cold), abs(Z3) from 32.1 to
27.4 ohm, PAE in the band from 28.2% to 27.3% and psat from 13.51 to
13.47 dBm. Every locked row still holds with that coil except those already
open, but the gate conductance has no margin left at fast_cold.

11. Drawn core
==============

The power stage and the driver are drawn by two short Magic scripts,
``layout/power_stage.tcl`` and ``layout/driver.tcl``, from the kit's device
generators (``make layout`` writes build/gds). Each is signed off in a
configuration of its own, signoff/power_stage.toml and signoff/driver.toml,
with DRC in the KLayout deck and Magic's full rules, LVS by Magic and
netgen, capacitance-only extraction and one row on the cell alone at tt,
slow_hot and fast_cold. The amplifier's configuration simulates both cells
from that extraction. The picture below is made by ``make layout-plot``.

.. image:: layout.png

The power stage's 80 fingers form four groups of 20, two on each side of
the two-finger replica, which has a dummy on each side; the array ends in
a dummy that shares a group's end strip. The drain bus (met3 under met4)
runs over the upper half of the fingers and the source bus over the lower
half, each 9.7 um wide. Every gate finger is contacted at both ends and
strapped on met1 and met2. One p-tap ring is the only ground. The driver's
five groups of 20 nfet fingers hold its reference pair between them with
dummies, and the seven groups of 18 pfet fingers of its supply mirror hold
the mirror's diode between them with dummies, in an n-well tied to VDD.

The cells and the figures of their own rows are listed below (signoff run
of each configuration, section 14).

============  ===========  =======  ============  ============================
Cell          Size (um)    Wiring   Row           tt / slow_hot / fast_cold
============  ===========  =======  ============  ============================
power_stage   93 x 29      358 fF   Cds (pF)      0.579 / 0.536 / 0.654
driver        122 x 89     1133 fF  gain (dB)     11.28 / 12.18 / 9.98
============  ===========  =======  ============  ============================

Extraction here is capacitance only, so no extracted row sees the
resistance of a wire or of the gate poly. The layout scripts compute it
from their geometry (sheet resistance times squares, contacts and vias)
and print it into build/gds. The figures are listed below.

======================================  =========  =======================================
Path                                    R (ohm)    Taken as
======================================  =========  =======================================
power stage drain bus, met3 + met4      0.095      centre label to the array's end
power stage source bus, met3 + met4     0.095      centre label to the array's end
power stage gate, 80 fingers            1.11       poly and straps, fed at both ends
power stage gate with poly contacts     2.12       taken out of the stopper
driver drain (DRV), met2 + met3 + met4  0.34       one end strip to the centre label
driver supply (VDRV)                    0.38       one end strip to the centre label
======================================  =========  =======================================

The driver's two figures are for one end strip carrying the whole current;
with the current spread evenly over the strips, the farthest strip sees
0.09 and 0.10 ohm (3.7 mV at 40 mA). The carrier testbench was run once at
slow_hot and 2.4 GHz on the extracted core with the power stage's drain
bus, source bus and gate resistance added (``make bus-run``, outside CI).
Its record is below.

.. literalinclude:: bus_resistance.txt

12. Crossings
=============

Each block's shortest testbench was run once at the crossings that the
specification's ranges allow, with the extracted core (``make crossings``,
signoff/crossings/crossings.toml, outside CI). Every block works at every
crossing. The output is at least 13.89 dBm at the hot corners with the low
supplies, the start-up takes at most 111 ns, Rollett K is at least 1.20
and the gate conductance at least 1.04 mS. The driver's peak Vds reaches
2.36 V at ff, 85 C, 1.98 and 2.3 V and 2.31 V at ss, 85 C with the passives
low, above the 2.2 V row; that case is listed in ``signoff/pending``. The
ff, 85 C cases are kept as the row startup_hot_fast.

.. include:: crossings.rst

13. Port note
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
  trap ratio m is 1.04 on the drawn drain rather than the 0.7 that places
  the pole at 3f0, because the match moves the pole.
* The drain load is about 41 ohm, where the paper used 14.9 ohm, because
  the supply is higher and the target power lower.
* Coils are lumped with Q = 10 at 2.4 GHz and a skin-effect law, far
  below the paper's transformer, so the output network loses about 20% of
  the drain power (a numerical model of the network with the first
  circuit's values, not a simulation of the PA).
* A driver stage is added, because the power device's gate needs 1.2 to
  1.5 V of swing (carrier, schematic, first cut) that a 50 ohm source at
  0 dBm cannot give.
* The paper's differential outlook is kept for later work.

14. Testbenches, runs and CPU time
==================================

Each testbench is a plain ngspice deck in ``benches/``, most with a Python
post script; the measurements live in the package ``ccf_pa`` and are
tested on synthetic waveforms and two-ports with known answers.

===============  ==============================================================
Testbench        What it runs
===============  ==============================================================
carrier          whole PA at one carrier frequency and the rated drive, 50 ohm
                 source and load, VDD_PA through a 1 nH, 0.1 ohm lead, 60
                 settling periods at 100 points a period, two windows of ten
network          AC loads of the output network at f0, 2f0, 3f0 with the
                 device's Cds
stability        S-parameters 0.1 to 8 GHz at quiescent bias; power-stage gate
                 admittance on a copy of the power stage
startup          EN step from sleep (1.1 us after the edge), and 1 us and
                 100 us supply ramps with EN high
coil             Q of the coil model at f0, 2f0 and 3f0, and its DC resistance
power_stage_cds  drawn power stage's drain capacitance at quiescent bias
driver_gain      drawn driver's small-signal gain into the interstage and the
                 power-stage gate, and its idle current
===============  ==============================================================

The figures of sections 4 to 10 come from the sign-off run ``signoff run
signoff/ccf_pa.toml`` on commit 9312349 of 2026-12-20 (SIGNOFF OPEN),
and those of section 11 from ``signoff run signoff/power_stage.toml`` and
``signoff run signoff/driver.toml`` on the same commit (SIGNOFF PASS each).
They ran in CI's own script, ``.ci/run``, on a clean clone with an empty
HOME; with the installs, the tests, the layout and the planted faults it
took 8 min 17 s of wall time (48 min of CPU) on 8 cores.

The CPU time of one run of each step at tt, measured by ``make cpu`` on
this build machine, is listed below (a benchmark, not a timed test). The
testbenches run on the extracted core, which has a device for every finger
and takes about seven times the CPU of the schematic.

.. include:: cpu_time.rst

15. Verification status
=======================

What was run: every row of section 4 at the four corners with the extracted
power stage and driver, ten mismatch samples of the carrier at tt and of
the startup at slow_cold, the planted start-up fault, DRC, LVS and
extraction of both drawn cells with the planted layout fault, and the
pytest tests of the measurement code. Outside CI: the crossings (section
12), the coil law bracket (section 10.2) and the carrier with the buses'
resistance (section 11). What was not run: the behavioural model with its
EVM and compression rows, and its planted fault, which stand in
``signoff/pending``, and any extraction of wire resistance.
