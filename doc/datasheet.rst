==============================================
ccf_pa: 2.4 GHz continuous class-F PA, SKY130
==============================================

1. Description
==============

ccf_pa is a single-ended 2.4 GHz power amplifier for the transmitter of a
low-power SKY130 transceiver. It gives 13 dBm or more into 50 ohm from 2.1
to 2.7 GHz at every corner (row psat_band). A resistive-feedback common-source driver on
nfet_01v8 drives an 800 um common-source power device on nfet_g5v0d10v5
through a high-pass L-match interstage. The drain sees a series-parallel
harmonic-tuned load: Ld resonates with the drain capacitance Cds at 2f0,
and L2 with C2 forms a series resonance at 2f0, so the second harmonic is
held low and the third is high near the band centre. A match with its own
dispersion brings 50 ohm to about 41 ohm at the drain. A self-biased
constant-gm mirror sets the power device's gate bias and the driver's
supply current, and switches the amplifier with EN. The IP has no logic,
and EN is a static level.

The block diagram is shown below. The power stage and the driver form the
drawn core (section 13); the bias, the coils and the passive networks are
schematic blocks whose parts the integrator places (section 3).

::

                         VDD (1.62 to 1.98 V)                      VDD_PA (1.9 to 2.3 V)
                           |                                             |
   RFIN --[input_match]--[driver]--DRV--[interstage]--G--[power_stage]--D--[output_network]-- RFOUT
                           |                             |                (Ld, L2-C2, match,
   EN ----[bias]-------- VBD (driver reference)          VG (gate bias)    supply bypass)

Every figure in this datasheet comes from ngspice 45 with the SKY130
models and is marked by its source: extracted (the power stage and driver
simulated from their capacitance-only extraction, the bias, coils and
passive blocks from their schematic), schematic (every block from its
schematic), or model (the behavioural model of section 11, fitted to an
extracted drive sweep).

2. Ports
========

The IP has six ports, listed in the order of the ccf_pa subcircuit.

======  =========  ===============================  ===========================================
Port    Direction  Level                            Function
======  =========  ===============================  ===========================================
RFIN    input      50 ohm, DC-blocked, -20 to       carrier input; 0 dBm available is the
                   +3 dBm available                 rated drive
RFOUT   output     50 ohm load, DC-blocked          output, 13 dBm or more at the rated drive
                                                    from 2.1 to 2.7 GHz at every corner
EN      input      static CMOS level, 0 V or VDD    high: amplifier on; low: sleep
VDD     supply     1.62 to 1.98 V, 20 mA at tt      driver and bias
                   (14 to 21 mA over the corners)
VDD_PA  supply     1.9 to 2.3 V, 14.3 mA idle and   power-stage drain through Ld
                   30 mA at the rated drive at tt
                   (26 to 34 mA over the corners)
VSS     ground                                      common ground and substrate
======  =========  ===============================  ===========================================

EN is driven through 100 ohm in every testbench; its switching threshold
was not characterised. In sleep the supplies draw 0.008 uA at most at the
four corners, and up to 0.09 uA at the fast, hot crossings (startup
testbench of the sign-off run). The input match was designed for the driver's gate
at the rated drive, and the input return loss was not measured.

3. Application circuit
======================

The drawn core holds the driver and the power stage. The coils, the MIM
capacitors of the matching networks, the supply bypass and the bias stay
schematic blocks and must be placed with the core as shown below. Every
coil is lumped with a Q of 10 at 2.4 GHz (section 7).

::

                             VDRV (from the drawn driver)          VDD_PA (1 nH, 0.1 ohm lead)
                               |                                     |
                             24 nH                                   +-------+---------------+
                               |                                     |       |               |
   RFIN --||--UUU--[driver]----+ DRV --||--+-- G --[power_stage]-- D   Ld    42 pF      2 ohm, 100 pF
         9 pF 5.2 nH (drawn)        7.2 pF |        (drawn)        |  2.5 nH  to VSS     to VSS
                                           |                       |    |
                                        2.35 nH                    +----+
                                           |                       |
                                        19.8 pF                    +--UUU--+--||---UUU-- RFOUT
                                           |                       | 0.7 nH | 1.5 pF 2.05 nH
                                          VSS                      |        |
                                                                1.85 nH   0.28 pF
                                                                   |        |
                                                                0.59 pF    VSS
                                                                   |
                                                                  VSS

The parts outside the drawn core are listed below with the subcircuit that
holds each.

==============  ===============  ==========================  ==========================================
Block           Part             Value                       Kit device or model
==============  ===============  ==========================  ==========================================
input_match     DC block         9 pF                        5 x cap_mim_m3_1 30 x 30 um
input_match     series coil      5.2 nH                      lumped coil, Q 10
interstage      drain feed       24 nH                       lumped coil, Q 10
interstage      series C         7.2 pF                      4 x cap_mim_m3_1 29.81 x 29.81 um
interstage      gate coil        2.35 nH                     lumped coil, Q 10
interstage      AC ground        19.8 pF                     11 x cap_mim_m3_1 30 x 30 um
output_network  Ld               2.5 nH                      lumped coil, Q 10
output_network  L2, C2           1.85 nH, 0.59 pF            coil; cap_mim_m3_1 17.07 x 17.07 um
output_network  match            0.7 nH, 0.28 pF, 1.5 pF,    coils; cap_mim_m3_1 11.64 and 27.2 um
                                 2.05 nH
output_network  supply bypass    42 pF                       24 x cap_mim_m3_1 29.39 x 29.39 um
output_network  lead damper      2 ohm and 100 pF            res_generic_nd; 55 x cap_mim_m3_1
bias            core resistor    2.5 kohm                    res_generic_nd 3 x 62.3 um
bias            VG decoupling    2.5 pF                      cap_mim_m3_1
bias            VBD hold         0.8 pF with 67 kohm         cap_mim_m3_1 20 x 20 um; res_high_po_0p35
                                                             60 um
==============  ===============  ==========================  ==========================================

Every testbench but the network, power stage and driver gain testbenches
feeds VDD_PA through a 1 nH, 0.1 ohm package lead, and the damper holds
the lead's ringing against the 42 pF bypass. The power-stage copies that
the carrier and stability testbenches hold as fixtures (the drain
capacitance and the gate admittance) are fed without it. VDD is fed
without a lead; a lead on VDD was not simulated. The driver's supply node
VDRV has 10.8 pF to VSS inside the drawn driver. The transceiver must give
RFIN a 50 ohm source and RFOUT a 50 ohm load; other loads were not run.

4. Operating conditions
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
the gain there is compressed by 6.9 dB from its small-signal value
(extracted), so 0 dBm is the saturated condition of every carrier figure.

5. Electrical characteristics
=============================

The table below is spec/table.md of the sign-off run ``signoff run
signoff/ccf_pa.toml`` named in section 16, extracted (its verdict: SIGNOFF
OPEN). signoff marks every row "on the schematic" because the bias and the
coils stay schematic; the power stage and the driver in every row are their
extracted netlists. Rows marked stretch gate nothing. The worst value over
corners, frequencies and mismatch samples is given.

.. include:: tables/results.rst

The carrier figures of the same run at tt across the band, and at
2.4 GHz at each corner, are listed below.

.. include:: tables/carrier.rst

In the ten mismatch samples of the carrier at tt and 2.4 GHz the output
lies between 15.26 and 15.40 dBm, PAE between 33.1% and 33.4% and the
driver's peak Vds between 2.04 and 2.13 V.

The rows still missed are load_z2 and load_z3. Their best figures and recorded attempts are in
section 12, and they stand in ``signoff/pending``, which CI prints. The
following is not checked by any row: the input return loss, the EN
threshold, a lead or ripple on VDD, loads other than 50 ohm, memory effects
in modulated operation (the model is memoryless), the resistance of the
wiring in the extracted cells (section 13 gives it by hand and one run), and
the coils and MIM capacitors as drawn parts.

6. Typical curves
=================

6.1 Output, gain and PAE against drive
--------------------------------------

The figure below shows the output power, gain and PAE of the whole
amplifier at 2.4 GHz and tt against the available input power, with the
behavioural model's AM-AM and AM-PM over the transistors'. It is made by
``make drive`` from the model testbench's drive sweep (extracted core,
section 11) on the commit named in its title.

.. image:: drive.png

The gain falls steadily from the smallest drive, so the output at which
the gain is 1 dB below its value at -20 dBm input (dotted, 9.88 dBm),
where the gain is already below its small-signal value, lies about 5.4 dB
below the saturated output at tt.

6.2 Output and PAE against frequency
------------------------------------

The figure and table below give the output power, gain, PAE and the second
and third harmonics at RFOUT at the rated drive from 2.0 to 2.8 GHz at tt
and slow_hot. They are made by ``make band`` from 18 runs of the carrier
testbench (extracted core) on the commit named in the table.

.. image:: band.png

.. include:: band.rst

6.3 Drain waveforms
-------------------

The figure shows the drain voltage and the intrinsic drain current
(rebuilt from its f0, 2f0 and 3f0 content, Cds de-embedded) over two
periods at 2.1, 2.4 and 2.7 GHz, tt, at the rated drive. Gamma moves from
+0.16 at 2.1 GHz through +0.02 at 2.4 GHz to -0.12 at 2.7 GHz (network
table of section 8, gate open, no lead), so these are the ends and the
centre of its range at tt. Under drive the carrier's own de-embedded loads
give gamma of +0.18, +0.03 and -0.11 (table below). The figure and the
table are made by ``make waveforms`` from three carrier runs, extracted.

.. image:: drain_waveforms.png

.. include:: drain_harmonics.rst

6.4 Harmonics at RFOUT
----------------------

The second and third harmonics at RFOUT at the rated drive, from the
carrier testbench of the sign-off run (section 5), are listed in the first
carrier table of section 5 for 2.1 to 2.7 GHz at tt, and in the table of
section 6.2 for 2.0 to 2.8 GHz at tt and slow_hot. The second harmonic lies
between -32.6 and -19.5 dBc and the third between -25.5 and -20.0 dBc
from 2.1 to 2.7 GHz at tt. The
output network has no harmonic filter beyond the L2-C2 trap and the match;
a transceiver that needs lower harmonics must add its own filter.

7. Blocks
=========

Each block is a SPICE subcircuit in ``circuits/``, with the reason for
every size beside its device. The main sizes are listed below.

==============  ==============================================================
Block           Main devices
==============  ==============================================================
input_match     9 pF DC block and 5.2 nH series coil to the driver's gate
driver          nfet_01v8 500 um (5 x 20 x 5/0.15 um), self-biased through a
                DC-coupled 474 ohm feedback resistor; supply from a 1:126
                pfet_01v8 mirror (1890 um, 3 x 14 x 45/0.5 um, diode
                15/0.5 um) of a 160 uA reference through nfet_01v8
                5/0.5 um, 19.2 mA at tt (13.6 to 20.2 mA over the corners);
                10.8 pF supply bypass; sleep clamp on the mirror's gate
interstage      24 nH drain feed; series 7.2 pF (DC block); 2.35 nH shunt
                gate coil to a 19.8 pF AC ground
power_stage     nfet_g5v0d10v5 800 um (4 x 20 x 10/0.5 um), 14.3 mA idle at
                tt; two-finger replica (1:40) at the array's centre; Rg
                201 ohm; gate stopper of 15 res_high_po_5p73 units (6.6 ohm)
                plus 2.1 ohm of drawn gate
output_network  Ld 2.5 nH with a 42 pF supply bypass; L2 1.85 nH and C2
                0.59 pF to VSS; match 0.7 nH, 0.28 pF, 1.5 pF and 2.05 nH;
                2 ohm (n+ diffusion) and 100 pF damping of the supply lead
bias            beta-multiplier core, 22 uA a branch, n+ diffusion resistor,
                nfets enlarged for matching; mirror outputs to the
                power stage's replica (VG) and the driver's reference (VBD);
                kick device, VBD held through the kick, sleep clamps
coil            lumped coil, Q of 10 at 2.4 GHz, skin-effect loss
==============  ==============================================================

Every coil is lumped and outside the drawn core. Its model has a DC
resistance of 2% of its 2.4 GHz ESR, and four R-L sections raise the series
resistance as the square root of frequency above DC, which is the skin
effect. The sections also give the coil the internal inductance that goes
with it (L is 5% higher at 1 GHz and 3% lower at 4.8 GHz). Q is 10.0, 13.5
and 16.8 at 2.4, 4.8 and 7.2 GHz (coil testbench). ``scripts/coil_ladder.py``
fits the sections and writes ``circuits/coil.spice``.

The kit's fixed-width resistor cells are used throughout (res_high_po_0p35,
_2p85 and _5p73), and every drawn unit is at least 0.51 um long. MIM units
are at most 30 x 30 um, every MOS carries the junction areas and perimeters
that the generator draws for its fingers, and mult equals m.

8. Harmonic-tuned load
======================

Ld with Cds forms the parallel resonance near 2f0 (Ld = 1/(4 w0^2 Cds)
as a start), and L2 with C2 is series-resonant at 2f0. Ld is tuned on the
drain capacitance of the drawn power stage, 0.594 pF at tt (0.548 to
0.671 pF over the corners, power stage testbench with the gate open,
extracted), against
0.43 pF on the schematic. It is 2.5 nH, above the 1.9 nH that the formula
gives for Cds alone, set first by sweeps of the network testbench on the
drawn cell and then by the band's shape (section 12.3): 0.1 nH more moves
the load's real part at 2.1 GHz toward the centre's and costs about 0.03
of Rollett K at slow_cold with the flat-Q coil. L2 = 1.85 nH and C2 =
0.59 pF (m = C2/Cds = 0.99 at tt) are kept, because a C2 scaled with Cds
(0.70 pF with 1.57 nH) widened gamma to 0.28 at slow_cold, 2.7 GHz. The
match is a series 0.7 nH coil from the drain, a shunt 0.28 pF capacitor,
and a series 1.5 pF and 2.05 nH section to RFOUT. The series L-C section
falls in reactance with frequency and cancels most of the tank's
susceptance slope, so abs(gamma) stays within 0.161 at tt and 0.221 at
every corner over the band (network testbench, run of section 5,
extracted) on that fixture. With the device's gate held at AC ground and
the lead in place, abs(gamma) at tt exceeds 0.2 at 2.1 GHz (0.221), and
at slow_cold, 2.7 GHz it reaches 0.261, above the 0.25 of every corner,
where the drain peaks at 3.5 V; fast_cold reads 0.230 (an AC run of the
network testbench with the power-stage copy's gate on 1 uF to VSS and
VDD_PA fed through its lead, made outside the project's testbenches on
the tree of commit 4910eeb). That device's Im(Y22)/w is 0.60 to 0.63 pF
at every corner and frequency, and abs(Z3) at fast_cold, 2.1 GHz is
27.5 ohm there.

The network testbench gives the loads seen by the intrinsic drain current,
with the susceptance at f0 of a power-stage copy whose gate is held only
through Rg, placed across the network as one capacitance, and with VDD_PA
fed without its lead. Its figures from the run of section 5 are listed
below.

.. include:: tables/network.rst

Gamma is the CCF parameter of the fundamental load,
Z1 = (2/sqrt(3)) R + j R gamma (Ali et al., IEEE TCAS-I 2019, section II,
eq. 2); an inductive load gives a positive gamma.

9. Bias, enable and start-up
============================

A beta-multiplier core in weak inversion (K = 4) sets about 22 uA a
branch. One mirror output feeds the two-finger g5v0d10v5 replica at the
centre of the power device's array (VG, 2.5 pF decoupling), another the
driver's reference pair (VBD, 160 uA at tt), whose copy sets the driver's
pfet supply mirror. The power stage idles at 14.3 mA at tt. That idle is
set for the upper band edge, where the driver saturates and a wider
conduction angle gives more output from the same gate swing. The core's
nfets (16 and 64 units of 4/2 um) are drawn four times larger than the
currents need, because every mirror copies the core's spread: at the
former sizes the driver's current moved by up to 7.0% over the ten
mismatch samples of the carrier at tt (commit 290d2a7), and 5.2% now (run
of section 5), both extracted. The core's resistor is n+ diffusion
(res_generic_nd, 3 x 62.3 um), whose temperature coefficient of +1.4e-3/K,
against +0.5e-3/K for the poly resistor, makes the core's current less
PTAT. The class-A driver then has 13.6 mA at slow_cold, against 12.3 mA
with the poly resistor (carrier, extracted, run of section 5 and commit
80a47aa), at the same 19.2 mA at tt, and that current is what its
saturated swing at 2.7 GHz needs. The kit gives this resistor no mismatch
term, so the mismatch samples leave out its spread; the poly resistor's
was 0.27% (one sigma) at its former size. With EN low every mirror node
and VG are held at a rail: PG and the driver's supply mirror gate PREF at
VDD, NA, the core's source node NS, VG and VBD at VSS. The driver and the
power stage then carry no current. After EN rises a weak pull-up turns on
a kick device on the mirror gate, which is released only when the core
conducts and VG is within about 0.2 to 0.4 V of its final value. The kick
pulls PG far below its final value, and the core relaxes for 30 to 100 ns
after the kick, so every mirror overshoots. The driver's reference VBD is
therefore held at VSS from the kick's start until about 60 ns after it
ends, by an nfet whose gate is charged while the kick is on and decays
through a 0.8 pF, res_high_po RC after it. The driver's supply then comes
up with its mirror near its final current.

The startup testbench steps EN through a 100 ps edge from an operating
point with EN low and records 1.1 us after the edge at a 0.5 ns step; it
repeats the edge at a 50 ps step for 300 ns, whose last tenth gives the
idle output. The powerup testbench ramps both supplies over 1 us and
100 us with EN tied high. Their figures from the run of section 5 are
listed below.

.. include:: tables/startup.rst

on_ns is counted from the EN edge to the last entry of the power-stage
current into 10% of its final value. The bias is taken as never started,
and on_ns is then the run length (1100 ns), when the voltage across the
core's source resistor ends below 10 mV (40 to 65 mV in a running core,
leakage only in one left in its zero state) or the power-stage current ends
below 1 mA. The current has no upper bound, so the hot fast crossings,
which idle at 16 to 18 mA, read their real start-up (147 to 165 ns, row
startup_hot_fast). The planted fault that disconnects the kick device reads
1100 ns at every corner. The idle output stays 80 dB or more below the
-60 dBm row, so no oscillation starts at quiescent bias.

The power stage's current settles later than before the driver's hold
(224 ns against 176 ns at slow_cold, 177 ns against 120 ns at tt, commit
6e28809), because the driver's supply now comes up only after the hold,
130 to 150 ns after EN at tt and 170 to 190 ns at slow_cold, and its DC
step reaches the power stage's gate through the interstage,
which lifts the power stage's current for about 50 ns. The 1 us ramp at
slow_cold settles 66 ns after the ramp's end against 34 ns before, for
the same reason.

9.1 Enable and disable with the carrier applied
-----------------------------------------------

A radio that keys the amplifier for each packet meets both edges with the
carrier already at RFIN. The enable_edge testbench applies +3 dBm at
2.4 GHz from the operating point with EN low, raises EN in 0.1 ns after
10 ns and records 250 ns after the edge at 25 points a carrier period.
The disable_edge testbench starts from the operating point with EN high,
applies the same carrier, drops EN after 40 carrier periods and records
320 ns after the edge. Its sleep time is counted from the EN edge to the
end of the last carrier period whose average supply current (VDD and
VDD_PA together) is 10 uA or more, since in sleep the carrier still swings
the VDD_PA lead's current by about 60 uA peak while averaging near zero. A
supply still over 10 uA in the record's last period reads as the record's
length. The figures of the run of section 5 are listed below.

.. include:: tables/edges.rst

Through the enable edge the driver's drain peaks at its steady-state value
at +3 dBm (2.09 V at tt in the carrier testbench, commit 673048f, extracted), and
the peaks of VBD and VDRV are within 3% of their final values. Before the hold the same
testbench read 3.46 V at fast_cold and 2.60 V at slow_cold with VBD at
1.57 V (commit 673048f, extracted). After EN falls the supply lets go in 30 to 75 ns;
before the clamp on PREF it still drew 112 to 114 uA 350 ns after the edge
(commit 673048f, extracted).
Both edges are plotted below at fast_cold and slow_cold from the same run
(``make edges``); the supply current is averaged over carrier periods.

.. image:: edges.png

10. Stability
=============

The power device's Cgd is not neutralized. A 201 ohm gate bias resistor
holds the device's own negative input conductance near 1.3 to 1.5 GHz, and
a series gate stopper of 8.7 ohm (6.6 ohm of res_high_po and 2.1 ohm of
drawn gate) holds the negative conductance that the inductive drain network
causes from 5 to 8 GHz. The extraction sees no resistance, so the extracted
rows run with the 6.6 ohm alone. The stability testbench
gives Rollett K and abs(Delta) of the whole amplifier from 0.1 to 8 GHz at
quiescent bias, and the minimum real part of the admittance into the
power-stage gate, measured on a copy of the power stage with its own
output network, load and bias instance. The gate bias resistor of that
copy returns into the same VG network as in the amplifier (the 2.5 pF
bypass, the mirror output and the replica), and its gate is driven against
a copy of the amplifier's VG, which sets only the DC level. An ideal VG in
its place read the least gate conductance at fast_cold about 0.17 mS high
(0.622 against 0.457 mS, stability testbench on commit 290d2a7,
extracted). Its figures from the run of
section 5 are listed below.

.. include:: tables/stability.rst

The least K lies near 1.8 GHz, below the band, where the small-signal gain
peaks, and the power stage's idle lowers it. The input coil (5.2 nH,
above the 4 nH that resonates the driver's gate at 2.4 GHz) and the
42 pF supply bypass hold it: each 0.4 nH more of input coil raises K there
by about 0.025, and each 10 pF less of bypass by about 0.03, with a coil of
Q 10 at every frequency (section 12.2).

11. Behavioural model
=====================

The model (``ccf_pa.model``) is a memoryless AM-AM and AM-PM model of the
whole amplifier at 2.4 GHz, from a 50 ohm source into a 50 ohm load at
RFOUT, at the corner's supplies and temperature. With a the incident wave
of the source (peak volts, so that the available power is
abs(a)^2/(2 x 50 ohm)), v the voltage at RFOUT and A = abs(a), it is

::

    v    = a G(A)
    ln G = sum_k c_k T_k(2 A/a_max - 1),   k = 0 to 9

The real part of ln G is the gain in nepers (AM-AM) and the imaginary part
the phase (AM-PM), each a polynomial of order 9 in the envelope amplitude,
written in Chebyshev polynomials T_k over the fitted range up to a_max.
Above a_max the output holds the amplitude and phase of the top step.

The model testbench fits the coefficients at each corner from one
simulation of the whole amplifier, extracted core, at 2.4 GHz: a
stepped-amplitude transient from -20 to +3 dBm available input in 1 dB
steps (60 periods at the first step, then 14 periods a step, each measured
over its last ten periods, 100 points a period), and an AC analysis at the
same bias that gives the small-signal gain, the point A = 0. The fit is a
linear least-squares fit of ln G, in which every step weighs the same in dB
and in radians. It fails if the gain misses by more than 0.05 dB rms or the
phase by more than 0.5 degrees rms, and a failed simulation or fit fails
the testbench.

The output 1 dB compression point is taken on the transistors' steps and
on the model's curve (0.01 dB grid) over the same sweep, each referred to
the gain at the lowest drive, which lies below the small-signal gain, so
these points lie above the usual OP1dB, and row model_op1db compares them.
The model is fitted to the same sweep that it is compared with, so the row
measures how well the law follows the transistors between and at the
steps, not a prediction at another condition.

EVM is taken through the model with 4096 64-QAM symbols from a generator
seeded with 2024, root-raised-cosine shaping with roll-off 0.35 at 8
samples a symbol, applied in the frequency domain to the periodic
sequence, the input scaled for 4 dBm average output, the same filter as
the matched filter, and a least-squares complex gain. Because the model is
memoryless, the EVM holds for any symbol rate, and the memory of the bias
networks, the supply lead and the coils is not in it. The peak input that
the signal needs is held to the rated +3 dBm by row evm_drive. A model that
cannot reach 4 dBm of average output is measured at its highest drive,
where nearly every sample is clipped, so the row evm fails on a measured
figure, and row evm_output holds the average output reached at 4 dBm.

The figures of the model testbench in the sign-off run (section 5) are
listed below. The small-signal gain and the transistors' OP1dB are
extracted; the model's OP1dB, the fit and the EVM columns come from the
model.

.. include:: tables/model.rst

The fitted coefficients of the same run are listed below, as the real and
imaginary parts of c_k (ln G in nepers and radians) with a_max = 0.4465 V.

.. include:: tables/model_parameters.rst

The planted fault that types the power device's fingers at a quarter, in
the schematic and the layout script alike, leaves the small-signal gain
8.3 to 8.7 dB lower and the output 1 dB compression point between -1.5
and -0.9 dBm. Its EVM in the same sign-off run is -16.1 dB at tt, -13.8 dB
at slow_hot, -13.5 dB at slow_cold and -19.5 dB at fast_cold, so the row
evm fails at every corner by a measured figure. At slow_hot the signal
then needs peaks of +3.9 dBm, where the model holds its top step beyond
the sweep.

12. Open rows
=============

The rows below are not met and stand in ``signoff/pending``. Each was
worked in several recorded attempts; the best figure and the reason are
given. Figures are extracted, from the run of section 5, unless named
otherwise. pae_band, open until the band's shape was retuned, is met now
by 0.54 point at 2.7 GHz; its analysis and attempts are in section 12.3.

.. list-table::
   :header-rows: 1
   :widths: 16 18 66

   * - Row
     - Best figure
     - Reason and attempts
   * - load_z2, load_z3
     - abs(Z2) 22.6 ohm, abs(Z3) 31.1 ohm (fast_cold, 2.1 GHz)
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
       resonator. None of the three coil laws of section 12.2 meets either
       row at fast_cold, 2.1 GHz. The carrier shows that within this reach
       the harmonic loads hardly move PAE or the drain peak. Closing both
       needs resonances that depend less on the MIMs, or coils of higher
       Q. Both rows name these records (doc/attempts and the coil law
       bracket) as out_of_reach in signoff/ccf_pa.toml.

Two budgets of the plan are exceeded by the present design, each to buy
output at the slow corners and the upper band edge. The power stage idles
at 14.3 mA at tt (10.8 to 15.6 mA over the corners) where the plan gave 3
to 6 mA, and the driver and bias draw 20 mA at tt (36 mW at the rated
drive) where the plan gave 20 mW. The total stays within 110 mW at tt
(100.4 mW at 2.25 GHz).

12.1 Driver and gate network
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

12.2 Coil law bracket
---------------------

The specification fixes the coils' Q at 2.4 GHz only. Three laws bracket
it. The design's coil has a series resistance rising as the square root
of frequency (skin effect), and with it the internal inductance that a
causal impedance links to that loss. The second holds Q at 10 at every
frequency, so it loses less below f0 and more at 2f0 and 3f0. The third
has a flat inductance, with its loss rising from the 2% DC share to the
full ESR below 1 MHz and flat above, so its Q rises in proportion to
frequency. The network, carrier, stability and coil testbenches were run
at every corner with each law (``make bracket``, extracted core, outside
CI, on the commit named in section 16). The range of each row's figure,
each law's inductance against its 2.4 GHz value from an AC run of its
generated model, and the stability of each law are listed below.

.. include:: coil_bracket.rst

Rollett K, abs(Delta) and the gate conductance hold with every law at
every corner, on the gate fixture with its own VG network (section 10).
The flat-Q coil gives the least K (1.057 at slow_cold) and the least gate
conductance (0.25 mS at fast_cold), because it loses less than the
skin-effect coil below the band, where they are set. The worse figure of
every other row comes from one of the two other laws. PAE in the band
falls to 29.6% with the flat-Q coil and 29.4% with the flat-L coil, so
pae_band holds with the design's skin-effect coil only, and that case
stands in ``signoff/pending``. psat falls to 13.87 dBm (flat-L coil) and
psat_band to 13.17 dBm (flat-Q coil, 2.7 GHz), the driver's peak Vds rises
to 2.17 V (flat-Q coil) and abs(gamma) to 0.225 (flat-L coil, within the
0.25 of every corner), abs(Z3) falls to 26.9 ohm (flat-Q coil), and
abs(Z2) is missed with every law. The flat-L coil's carrier figures
read low by about 0.14 dB and 0.8 points of PAE, because its sub-megahertz
section has not settled in the carrier's run (design failures, entry 36).
Every locked row except pae_band holds with each law, besides those
already open.

12.3 Attempts on the extracted core
-----------------------------------

The band's two edges failed for different reasons (carrier at tt on
commit 290d2a7, extracted, band search run 1). At 2.7 GHz the drain load
stayed near the centre's (40.6 - j4.6 ohm against about 41.6 ohm at
2.4 GHz) and the gate swing fell to 1.00 V, so the drive set the fall. At
2.1 GHz the gate was overdriven (1.34 V) while the load's real part rose
to 44.9 ohm. The attempts below changed the band's shape
instead of a loss. Candidates were first run at tt at the band edges by
``scripts/band_search.py`` (52 candidates, doc/band_search.txt), single
changes and combinations of the interstage, the match, Ld, the supply
bypass and the driver reference. The best were then run in full by
``scripts/variant_runs.py`` as patches of commit 6e28809 (kept in
doc/attempts): the carrier at 2.1, 2.4 and 2.7 GHz (tt), at 2.4 GHz
(slow_hot, slow_cold) and across the band at fast_cold at 0 and +3 dBm,
and the stability testbench at every corner with each coil law on the
repaired gate fixture (section 10). Every attempt has the enlarged bias
core of section 9, the interstage series C at 7.2 pF, the match's series
coil at 0.7 nH and its series C at 1.5 pF. The driver column is the
highest peak Vds over every run, here at tt and 2.1 GHz.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 8 9 8 13

   * - Attempt
     - PAE 2.1 GHz (%)
     - PAE 2.7 GHz (%)
     - slow_hot (dBm)
     - slow_cold (dBm)
     - driver (V)
     - K
     - G (mS)
     - Result
   * - band_a1: Ld 2.6 nH, 60 pF bypass, shunt 0.34 pF, output coil
       2.16 nH, 165 uA reference
     - 31.0
     - 30.0
     - 13.85
     - 14.03
     - 2.16
     - 1.009
     - 0.65
     - K margin 0.009
   * - band_a2: band_a1 with the gate coil at 2.25 nH
     - 30.6
     - 30.3
     - 13.85
     - 14.02
     - 2.11
     - 0.984
     - 0.65
     - K below 1 at 1.78 GHz
   * - band_a3: Ld 2.5 nH, 50 pF bypass, shunt 0.28 pF, output coil
       2.16 nH, 165 uA reference
     - 30.35
     - 30.25
     - 13.81
     - 14.06
     - 2.20
     - 1.062
     - 0.77
     - driver at its 2.2 V row
   * - band_a4: band_a3 with a 160 uA reference
     - 30.40
     - 30.20
     - 13.76
     - 13.97
     - 2.16
     - 1.059
     - 0.77
     - abs(gamma) 0.204 at tt
   * - kept: band_a4 with the output coil at 2.05 nH
     - 30.46
     - 30.20
     - 13.78
     - 13.97
     - 2.16
     - 1.058
     - 0.72
     - pae_band met

K and G are the least Rollett K and gate conductance over every corner and
coil law, both set by the coil of Q 10 at every frequency (K at slow_cold
near 1.78 GHz, G at fast_cold near 1.4 GHz). What the runs show is listed
below.

- A larger interstage series C passes more of the driver's swing to the
  gate at the upper edge. From 5.4 to 7.2 pF it raised PAE at both edges
  by 0.2 point (band search, run 3).
- The match's series C (1.2 to 1.5 pF), a shorter output coil (2.38 to
  2.05 nH) and a larger Ld (2.4 to 2.5 nH) together moved the load's real
  part at 2.1 GHz from 44.9 to 42.6 ohm, about that at 2.7 GHz
  (42.5 ohm). With the lower driver current the gate swing at 2.1 GHz fell
  from 1.34 to 1.24 V. Ld is bounded by Rollett K: each 0.1 nH more costs
  about 0.03 of K at slow_cold with the flat-Q coil, and band_a2 shows the
  same for a shorter gate coil.
- A smaller supply bypass (60 to 50 pF) buys back the K that the larger Ld
  spent, at about 0.2 point of PAE at 2.1 GHz.
- The driver's reference was lowered from 180 to 160 uA, 11% less driver
  current at every corner and 4.4 mW less at tt. From band_a3 to band_a4
  (165 to 160 uA) the driver's peak Vds fell from 2.20 to 2.16 V at
  0.05 dB of output at slow_hot.
- At 2.7 GHz the gain came from the load (40.6 - j4.6 to 42.5 - j3.3 ohm)
  and from 6.2 mW less DC power, not from more gate swing, which fell to
  0.97 V with the driver's current. Every lever that raised the gate swing
  at 2.7 GHz further (a shorter gate coil or driver feed coil) cost K
  below 1 with the flat-Q coil, or drove the driver past 2.2 V at 2.1 GHz.
- The output coil at 2.05 nH holds abs(gamma) at 2.1 GHz, tt, within 0.2
  (0.181, against 0.204 with band_a4).

The kept design met pae_band at tt by 0.46 and 0.20 point at the band
edges, by 0.48 and 0.16 point once the supply mirror was redrawn
(section 13), and by 0.85 and 0.54 point since the bias core's diffusion
resistor and the larger power-stage idle (section 9). That margin is taken
on the capacitance-only extraction. It does not cover the drawn buses' and
gate resistance, with which PAE at the edges is 29.85% and 29.46%
(section 13), and that case stands in ``signoff/pending``.

The earlier attempts at pae_band on the drawn core, which lowered a loss
before the band's shape was retuned, are listed below. Each was run
by ``scripts/variant_runs.py`` as a patch on a copy of the tree (the
patches of the full runs are kept in ``doc/attempts``): the
carrier at 2.1, 2.4 and 2.7 GHz (tt), at 2.4 GHz (slow_hot, slow_cold) and
across the band at fast_cold at 0 and +3 dBm, and the stability testbench
at every corner with each coil law of section 12.2. The first four rows
start from commit 452ef8c with its old power stage, and the last is
commit 6d5e7c8; the driver of the
class-AB row is simulated from its schematic, because its cell is not
redrawn. The driver column is the highest peak Vds at fast_cold, and K
and G are the least Rollett K and gate conductance over every corner and
coil law.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 8 9 8 13

   * - Variant
     - PAE 2.1 GHz (%)
     - PAE 2.7 GHz (%)
     - slow_hot (dBm)
     - slow_cold (dBm)
     - driver (V)
     - K
     - G (mS)
     - Result
   * - commit 452ef8c
     - 28.5
     - 28.2
     - 13.87
     - 13.51
     - 2.25
     - 1.06
     - 0.003
     - pae_band open
   * - feedback resistor 474 to 700 ohm
     - 29.1
     - 29.4
     - 14.05
     - 13.78
     - 2.33
     - 0.56
     - 0.003
     - K below 1 near 1.9 GHz
   * - class AB from a held VDRV of 1.05 V (behavioural error amplifier
       on the kit's pass pfet), gate bias from a half-current replica, Rf
       AC-coupled, gate coil 2.6 nH
     - 29.9
     - 29.5
     - 13.72
     - 14.79
     - 2.34
     - not valid
     - 0.003
     - bound, short of 30% at 2.7 GHz
   * - power stage idle 10.3 to 7.3 mA
     - 28.0
     - 27.3
     - 13.63
     - 13.24
     - 2.24
     - 1.17
     - 0.61
     - PAE falls
   * - commit 6d5e7c8: gate clear of the drain, driver mirrors at 0.5 um
       with a 180 uA reference, 60 pF supply bypass
     - 29.0
     - 28.8
     - 13.90
     - 14.16
     - 2.12
     - 1.04
     - 0.25
     - pae_band open; G on the fixture with an ideal VG

The class-AB bound's stability figures are those of its behavioural
amplifier (design failures, entry 35), so only its PAE and output stand.
The single changes below were run at tt at the band edges, and some also by
the stability testbench at slow_cold and fast_cold with the skin-effect and
flat-Q coils, on the redrawn power stage unless named otherwise.

=============================================  =============  ====================================
Change                                         PAE 2.1 / 2.7  Stability, flat-Q coil
=============================================  =============  ====================================
Rg 201 to 220 ohm                              +0.26 / +0.25  gate conductance -0.24 mS
Rg 201 to 240 ohm                              +0.49 / +0.46  gate conductance -0.68 mS
stopper 15 to 17 units                         +0.33 / +0.23  gate conductance 0.008 mS, K 1.01
supply bypass 40 to 80 pF                      +0.73 / +0.37  K 1.00 at slow_cold
supply bypass 40 to 120 pF                     +0.99 / +0.48  K 0.96 at slow_cold
supply bypass 40 to 160 pF                     +1.10 / +0.53  not run
driver feed coil 24 to 16 nH (120 pF bypass)   -0.15 / +0.32  K 0.95 at slow_cold
driver feed coil 24 to 12 nH (120 pF bypass)   -0.32 / +0.61  not run
1 kohm across the feed coil (120 pF bypass)    not run        K 1.01 at slow_cold
feedback resistor to 1.05 kohm, old cells      +0.77 / +1.56  K 0.51 at slow_cold (skin effect)
feedback resistor to 1.5 kohm, old cells       +0.96 / +1.91  not run
idle 8.1 mA, Rg 220 ohm, 120 pF, new driver   +0.97 / +0.24  K 0.98, gate conductance 0.11 mS
=============================================  =============  ====================================

Every change that lowers the loss at f0 lowers the damping of the same
parts below the band, where the loop through the power device's
gate-drain capacitance and the driver's drain resonance sets Rollett K
(1.7 to 1.9 GHz, slow_cold) and the gate conductance (1.5 GHz,
fast_cold). With the coil of Q 10 at every frequency, which loses less
there than the skin-effect coil, commit 6d5e7c8 held K at 1.04 and the
gate conductance at 0.25 mS, so the loss levers were spent there. The
band's shape, above, moved the edges instead. The class-AB bound, which
removes the driver's class-A current at the same stability, stays below
30% at 2.7 GHz on the driver's schematic and loses about a point more on
its drawn cell. The current-reuse stage below is not the driver that the
specification names and was run for the record only (not kept): its pfet
supply device is driven from the input as well, with 80 mirror units and
no feed coil or VDRV bypass, and a 2.1 nH gate coil.

=============================  ========  ========  =========  =========  ==========  ====
Variant                        PAE 2.1   PAE 2.7   slow_hot   slow_cold  driver (V)  K
=============================  ========  ========  =========  =========  ==========  ====
current-reuse stage (record)   32.1      29.6      12.57 dBm  13.95 dBm  1.84        1.30
=============================  ========  ========  =========  =========  ==========  ====

It misses psat at slow_hot by 0.43 dB, because the drain can no longer
swing above the 1.62 V rail, and still misses 30% at 2.7 GHz.

12.4 Where the power goes
-------------------------

The power lost in each part at tt and the rated drive is listed below
(``make losses``, on the commit named in section 16). The schematic run
(Sch) splits the drawn cells into their parts; the extracted run (Ext)
gives the parts outside the drawn cells and the drawn cells' totals from
their ports, because the extracted devices are renumbered. The two runs
differ by the extracted wiring capacitance, which moves the driver's drain
level and the gate swing.

.. include:: losses.rst

The driver's supply mirror drops 16 to 18 mW and the driver device takes
5 to 8 mW, and the gate bias resistor, the stopper and the gate coil take
8 to 10 mW of the driver's output (schematic run). The gate coil's share
falls from 3.3 mW at 2.1 GHz to 1.7 mW at 2.7 GHz, because the retuned
band overdrives the gate less at the lower edge. The tree of that run
differed from its commit in comments and documents only. In the output
network the drain feed Ld loses most, because it carries the tank's f0
current.

12.5 Driver current over corners and crossings
----------------------------------------------

The driver's DC current at the rated drive (carrier testbench,
idd_driver_dc_ma, extracted) is listed below for the four corners (run of
section 5) and the crossings (section 14).

===============================  =======  =======  =====  ==========  ============  ===========
Corner or crossing               Process  VDD (V)  T (C)  Res, cap    Current (mA)  Peak Vds (V)
===============================  =======  =======  =====  ==========  ============  ===========
slow_cold                        ss       1.62     -40    high        13.6          1.82
ff_cold_passives_high            ff       1.98     -40    high        16.4          1.94
ss_cold_high_supply              ss       1.98     -40    high        16.7          2.10
slow_hot                         ss       1.62     85     high        17.1          2.09
ff_hot_low_supply_passives_high  ff       1.62     85     high        17.2          1.99
tt                               tt       1.80     27     typical     19.2          2.15
ss_hot_passives_low              ss       1.62     85     low         19.6          2.11
fast_cold                        ff       1.98     -40    low         20.2          2.07
ff_hot_low_supply                ff       1.62     85     low         20.3          2.02
ff_hot_high_supply               ff       1.98     85     low         24.6          2.20
===============================  =======  =======  =====  ==========  ============  ===========

The current is taken at 2.4 GHz and 0 dBm; the peak Vds is the highest
over 2.1 to 2.7 GHz and, at fast_cold, +3 dBm.

The mirrors at 0.5 um narrowed the spread from 12.2 to 25.2 mA (slow_cold
to fast_cold, minimum-length mirrors, commit 452ef8c) to 13.7 to 23.2 mA
(commit 6d5e7c8). The 160 uA reference of the retuned band (section 12.3)
took every corner down by about 11%, to 12.5 to 20.4 mA, and the supply
mirror's wider fingers (section 13) by about 1% more, to 12.3 to 20.1 mA.
What is left is the bias core's PTAT current and the resistor corners,
which the locked corners tie to the process corners. The enlarged bias
core of section 9 kept the slow corners' currents and lowered the fast
ones slightly. Its n+ diffusion resistor (section 9) raised the cold
corners by 10 to 13% and lowered the hot crossings by up to 11% at the
same current at tt, to 13.6 to 20.2 mA over the corners and up to
24.6 mA at the crossings, where ff, 85 C, 1.98 V read 27.6 mA before.

13. Drawn core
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
a dummy that shares a group's end strip. The source bus (met3 under met4,
9.7 um wide) runs over the lower half of the fingers. The drain bus is two
bands on met3 and met4, one over the upper half of the fingers that ends
2 um short of the top gate contacts, and one 7.5 um wide beyond the top
gate strap, joined only at the array's ends and over the replica, so that
no drain metal lies over the gate straps or spines. That took the
gate-drain coupling of the drawn cell from 54 to 42 fF, 28.5 fF of which
is the drain strips against the finger poly. Every gate finger is
contacted at both ends and strapped on met1 and met2 just outside the
contact rows. One p-tap ring is the only ground. The driver's five groups
of 20 nfet fingers hold its reference pair (5/0.5 um) between them with
dummies of the same size. Its supply mirror is three groups of 14 pfet
fingers of 45/0.5 um, with the mirror's 15/0.5 um diode, its two dummies
and two n-tap columns between the first two groups, in an n-well tied to
VDD. The mirror was drawn in 126 fingers of 15 um before, and the wider
fingers took the extracted driver from 243 to 160 devices, which shortened
every testbench (section 16). The diode keeps its 15 um width, so the
ratio stays 126; the model gives the wide fingers 0.8 to 1.5% less current
per um. The sleep clamp on PREF (1/0.15 um) sits beside the mirror's ring
under the PREF bus, and EN enters at the cell's lower edge.

The cells and the figures of their own rows are listed below (signoff run
of each configuration, section 16).

============  ===========  =======  ============  ============================
Cell          Size (um)    Wiring   Row           tt / slow_hot / fast_cold
============  ===========  =======  ============  ============================
power_stage   93 x 35      352 fF   Cds (pF)      0.594 / 0.548 / 0.671
driver        132 x 128    1679 fF  gain (dB)     9.58 / 10.50 / 8.30
============  ===========  =======  ============  ============================

The driver's small-signal gain to the power-stage gate includes the input
match, whose 5.2 nH coil lies above the gate's resonance for Rollett K
(section 10), so it reads about 1 dB below the 10.61 / 11.59 / 9.23 dB
that the 4 nH coil gave (commit 80a47aa); the row asks for 8 dB.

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
driver drain (DRV), met2 + met3 + met4  0.35       farthest strip to the port
driver supply (VDRV)                    0.02       farthest strip to the port
======================================  =========  =======================================

The driver's two figures are for one end strip carrying the whole current;
with the current spread evenly over the strips, the farthest drain strip
sees 0.09 ohm (3.7 mV at 40 mA). The carrier testbench was run at
slow_hot and 2.4 GHz, and at tt at the band edges, on the extracted core
with the power stage's drain bus, source bus and gate resistance added
(``make bus-run``, outside CI). Their records are below.

.. literalinclude:: bus_resistance.txt

.. literalinclude:: bus_resistance_edges.txt

The output at slow_hot falls by 0.20 dB to 13.78 dBm, above the 13.5 dBm
that finding R8 of the design review holds. PAE at the band edges falls by
1.00 and 1.08 points to 29.85% and 29.46%, below the 30% of row pae_band,
which is met only on the capacitance-only extraction that signoff
simulates. The 2.12 ohm of drawn gate is in no extracted figure, because
the extraction sees no resistance, and the stopper was lowered by that
amount on the strength of the layout script's figure.
Measuring these resistances from the drawn cell is finding R19 of the
design review, not built yet, and the case stands in ``signoff/pending``.
14. Crossings
=============

Each block's shortest testbench was run once at the crossings that the
specification's ranges allow, with the extracted core (``make crossings``,
signoff/crossings/crossings.toml, outside CI). The carrier runs at 2.1,
2.4 and 2.7 GHz. Every block works at every crossing. The output is at
least 13.10 dBm from 2.1 to 2.7 GHz (ff, 85 C, 1.62 V with the passives
high, 2.7 GHz), the start-up takes at most 214 ns, Rollett K is at least
1.24, the gate conductance at least 1.00 mS, and the supply lets go
within 64 ns of EN falling. The driver's peak Vds reaches 2.20 V at ff,
85 C, 1.98 and 2.3 V and 2.1 GHz, where the bias core puts 24.6 mA in the
driver, and 2.35 V there through the enable edge at +3 dBm, above the
2.2 V row. That edge settles at 2.32 V (carrier at +3 dBm and 2.4 GHz), so
the excess is the drive and not the edge. At ss, 85 C with the passives
low it is 2.11 V, and 2.14 V through the enable edge at +3 dBm. The ff,
85 C, 1.98 V case at +3 dBm is listed in ``signoff/pending``. The ff,
85 C cases are kept as the row startup_hot_fast.

.. include:: crossings.rst

15. Port note
=============

The load technique comes from the 25 to 35 GHz neutralized CCF PA of Ali
et al. (IEEE TCAS-I, 2019), sections II and III. That amplifier has a
281.6 um device in 65 nm CMOS on a 1.1 V drain supply, a transformer
between drain and gate with a tunable coupling coefficient, and Ld of
76 pH at 30 GHz. The following changed in the port to SKY130 at 2.4 GHz,
and why.

* Frequency scaling of the tank and match. Every resonance moves from
  about 30 GHz to 2.4 GHz, a factor of 12.5, so the product of each
  resonator's L and C grows about 156 times. The drain capacitance does
  not scale with it: the thick-oxide device of the needed width has
  0.55 to 0.67 pF of extracted Cds (gate open), so Ld comes to 2.5 nH (1.9 nH from
  Ld = 1/(4 w0^2 Cds) alone, the rest set by network sweeps and the
  band's shape), and
  L2 = 1.85 nH with C2 = 0.59 pF (m = C2/Cds = 0.99 at tt) forms the 2f0
  series resonance. Ld is tuned on the extracted Cds of the drawn power
  stage, because with the schematic's 0.43 pF the 2f0 resonance would
  have fallen 14% low. The paper's equations (11) to (13) add the tuned network and the
  match in series and serve only as a start; the match is designed against
  the real shunt network at the drain, starts with a series coil so that
  no shunt capacitor shorts 3f0, and carries a series L-C section of its
  own that flattens gamma over the band.
* The coils' Q. The paper's transformer coils are on an ultra-thick top
  metal; here every coil is lumped with a Q of 10 at 2.4 GHz and a
  skin-effect law (Q 13.5 and 16.8 at 2f0 and 3f0). The output network then
  loses about 20% of the drain power, and the 2f0 short and 3f0 open are
  softer than the paper's (the rows load_z2 and load_z3 stay open, section
  12).
* The power device and its supply. The 5 V thick-oxide nfet_g5v0d10v5 at
  L = 0.5 um replaces the 65 nm core device, so the drain can swing to
  5.0 V from a 1.9 to 2.3 V supply and 13 dBm is reached with a drain load
  of about 41 ohm instead of the paper's 14.9 ohm.
* The gamma range. The paper held abs(gamma) to 0.4 from its oxide stress
  limit of about 1.35 VDD. Here the limit is the 5.0 V peak drain-source
  voltage at fast_cold, the corner of highest supply (2.3 V). A CCF
  waveform's peak grows with abs(gamma), so abs(gamma) is held to 0.25 at
  every corner and 0.2 at tt on the network testbench (section 8). The
  peak reaches 4.55 V at fast_cold (section 5).
* The neutralization transformer is left out. The coils are lumped,
  uncoupled parts, and at 2.4 GHz the device's Cgd can be held by a 201 ohm gate bias resistor, which damps the device's own negative
  input conductance near 1.3 to 1.5 GHz, and a series gate stopper of
  8.7 ohm, which damps the negative conductance that the inductive drain
  network causes from 5 to 8 GHz (section 10). Without neutralization Cgd
  loads the drain, and its share is part of the Cds that sets Ld.
* A driver stage is added, because the power device's gate needs 1.2 to
  1.5 V of swing (carrier, schematic, first cut) that a 50 ohm source at
  0 dBm cannot give.
* The paper's differential outlook is kept for later work.

16. Testbenches, runs and CPU time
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
                 admittance on a copy of the power stage with its own bias
startup          EN step from sleep, 1.1 us after the edge at a 0.5 ns step,
                 and again 300 ns at a 50 ps step for the idle output
powerup          1 us and 100 us supply ramps with EN tied high
enable_edge      EN step from sleep with +3 dBm at 2.4 GHz applied, 250 ns
                 after the edge at 25 points a period
disable_edge     EN falling from the operating point with +3 dBm at 2.4 GHz
                 applied, 320 ns after the edge at 25 points a period
coil             Q of the coil model at f0, 2f0 and 3f0, and its DC resistance
power_stage_cds  drawn power stage's drain capacitance at quiescent bias
driver_gain      drawn driver's small-signal gain into the interstage and the
                 power-stage gate, and its idle current
model            a command (benches/model.py): AC gain and a stepped-amplitude
                 transient of the whole PA at 2.4 GHz from -20 to +3 dBm,
                 the model fitted to them, its OP1dB and EVM
===============  ==============================================================

The figures of sections 5 and 7 to 11, the open rows' best figures in
section 12 and the driver currents of section 12.5 come from CI's own
script, ``.ci/run``, on a clean clone of commit 4910eeb of 2026-12-22 with
an empty HOME, whose ``signoff run signoff/ccf_pa.toml`` ended SIGNOFF
OPEN with every failure on the pending list and every planted fault
caught; those of section 13 come from ``signoff run
signoff/power_stage.toml`` and ``signoff run signoff/driver.toml`` in the
same run (SIGNOFF PASS each). It ran side by side with CI on a clean clone
of commit 80a47aa, the design before the band-edge work, on one 8-core
machine: 15 min 8 s of wall time and 56.5 min of CPU against 15 min 4 s
and 55.8 min, so the new row and the mended circuit cost about 1% more
CPU. CI on commit 4bf59a4, which differs from 4910eeb in comments and
documents only, gave the same table in 7 min 1 s and 42 min of CPU, alone
on the same machine. The loss table (section 12.4), the buses' resistance runs (section
13) and the typical curves (section 6) were made by their make targets on
the tree of commit 4910eeb, and the coil law bracket (section 12.2) and
the crossings (section 14) on the tree just before it; both trees differed
from the commit in comments and documents only. The attempts of section
12.3 name their own commits.

The CPU time of one run of each step at tt, measured by ``make cpu`` on
the tree of commit 4910eeb with no other job on the machine of its CI run,
is listed below (a benchmark, not a timed test); that machine takes about
half the CPU of the one on which the steps were timed before (commit
8fb0992, 39.5 s for the carrier and 151 s for the model testbench). The testbenches run on the extracted core,
which has a device for every finger. Each edge testbench took 123 to
161 s (enable) and 162 to 200 s (disable) of CPU at each of the four
corners when the eight ran side by side on the tree of commit 6677d52,
within 4 min a corner.

.. include:: cpu_time.rst

The whole CI runs, timed with the shell's time around ``.ci/run``, are
listed below. Up to commit e64043d every run was above the 20 min aimed
for on this machine, and running the three configurations side by side
(commit cfe4502) did not shorten it, because the amplifier's configuration
alone kept the eight cores busy. Three changes of finding R20 of the design
review brought it within 20 min with every row kept and two testbenches
added. The driver's supply mirror in 45 um fingers took the extracted
driver from 243 to 160 devices, which cut the carrier's CPU at tt from
69 to 50 s (commits 673048f and 94808ff run side by side). The startup
testbench runs its 1.1 us record at a 0.5 ns step and repeats only 300 ns
of it at 50 ps for the idle output, and the supply ramps moved to the
powerup testbench, which runs at the four corners and not with the
fourteen mismatch and crossing runs of the start-up rows. One startup run
at tt took 119 s of CPU before and 34 s now, with 30 s for the powerup
run, run side by side.

.. include:: ci_time.rst

17. Verification status
=======================

What was run in CI: every row of section 5 at the four corners with the
extracted power stage and driver, including the model testbench and both
edges with the carrier applied, ten mismatch samples of the carrier at tt
and of the startup at slow_cold, the planted start-up fault and the planted quarter-finger fault of the power
device, DRC, LVS and extraction of both drawn cells with the planted layout
fault, and the pytest tests of the measurement code and the model. Outside
CI, recorded with their make targets: the crossings with both edges (section 14), the coil
law bracket (section 12.2), the loss table (section 12.4), the band
search and the attempt runs (section 12.3), the carrier with the buses'
resistance (section 13),
the typical curves (section 6) and the CPU table (section 16). What was not run is listed at the end of section 5. The design
failures met on the way, with their causes and fixes, are in the document
ccf_pa design failures, entries 1 to 47.
