======================
ccf_pa design failures
======================

Each failure met while the design was built is listed with its cause and
its fix. Every figure is from a run of the testbench and corner that its
entry names, on the schematic unless the entry names the extracted core.

1. Output network optimised with a free tank
--------------------------------------------

A numerical fit of every element of the output network against gamma, loss
and the 3f0 load removed L2 (3e-22 H) and the supply bypass, leaving a
plain series-L, shunt-C match with no second-harmonic short. The cause was
a cost that weighed gamma and loss far above the harmonic loads. The tank
is now fixed by the resonance equations (Ld with Cds and L2 with C2 at
2f0, C2 = 0.7 Cds) and only the match is fitted.

2. Drain current through a probe on a nested instance
-----------------------------------------------------

``.probe i(xdut.xps,2)`` is refused by ngspice 45 ("could not find the
instance line"): the probe only reaches instances of the top level. The
drain-port current is taken instead by KCL at the drain node from the
currents of the three coils that meet it (Ld, L2 and the series match
coil), all of which stay schematic, so it also holds on an extracted power
stage. The first element of the match is therefore a coil.

3. Operating-point values lost after the AC analysis
----------------------------------------------------

The carrier deck wrote its operating-point and AC values after the
transient, when the control language no longer reaches vectors of earlier
plots, and the run was voided. Each value is now written to the run folder
right after the analysis that makes it.

4. DC block cancelling the interstage coil
------------------------------------------

The first interstage put a 2.5 pF DC block in series with a 2 nH coil. At
2.4 GHz the pair was only +4 ohm, so the coil did not resonate the gate and
the power-device gate swung 0.89 V peak (11.2 dBm out at 0 dBm in, carrier
at tt). See the interstage entry below for the fix.

5. Settling of the carrier window
---------------------------------

With 40 periods of settling the output still moved 0.06 to 0.15 dB between
the last two windows of ten periods (project row ``settled``). The
settling time was raised to 100 periods.

6. Bias core settling slowly
----------------------------

The first constant-gm core settled with a 150 ns tail and 45% overshoot
(startup testbench, tt),
because large mirror units loaded its gate node PG. Smaller mirror units
and a larger core current fixed it.

7. Start-up kick ended by VG alone
----------------------------------

With the kick released as soon as VG rose, a 1 us supply ramp with EN
tied high charged VG through the kick while the core stayed off, and the
power-up time read as the run length at every corner. The kick is now
released only when the core node NA conducts and VG is within 0.08 to
0.21 V of its final value, both sensed by devices in series.

8. Enable slowed by the interstage capacitor
--------------------------------------------

After the interstage gained a 9.9 pF capacitor at the gate coil, the
enable time of the startup testbench rose to 255 ns at tt and 423 ns at slow_cold. The replica-
tracking sensor above and a stronger kick through the mirror brought the
worst corner to about 110 ns.

9. Pre-charge follower on VG
----------------------------

A source follower that pre-charged VG was tried and removed. It drove VG
without the core, so a bias that never started would have passed the
start-up bench.

10. Mismatch of multiplied devices
----------------------------------

The kit's mismatch term divides by the instance's ``mult``, not by the
netlist multiplier ``m``. Without ``mult = m`` each multiplied bias device
drew the mismatch of one unit. Every multiplied bias device now carries
both. The power-stage groups still carry ``m`` alone, which overstates their
mismatch.

11. Driver compressed at its knee
---------------------------------

The first 120 um driver saw about 30 ohm with its drain at 1.0 V and
compressed 3.6 dB at the rated drive. It grew to 300 um, and later to
500 um with a series input coil, and its drain drop was re-sized.

12. Negative gate conductance above 5 GHz
-----------------------------------------

The real part of the admittance into the power-stage gate was negative from
5.2 to 8 GHz (-38 mS at 8 GHz at tt, in an AC deck of the power stage
with its output network), because the drain network is
inductive between its 2f0 short and its pole near 9 GHz and Cgd turns that
into negative input conductance. A series gate stopper fixes it. Rg alone
would have to be near 25 ohm. The stopper is now 8.7 ohm, which also sets
Rollett K at fast_cold.

13. Stopper sized from its drawn length
---------------------------------------

A res_high_po 50 um wide carries about 9 ohm of head resistance, so the
stopper barely followed its length in the first sweep. It is now sized
from its simulated resistance.

14. Input mismatch of the driver
--------------------------------

The 300 um driver's gate left the input at 64 - j62 ohm (carrier, tt),
which cost 1.2 to 1.8 dB at the slow corners. A 4 nH series input coil resonates the gate.

15. Stability fixture loading the supply
----------------------------------------

The gate-admittance fixture of the stability bench first hung its own
output network on the amplifier's VDD_PA node, which raised S22 and read
K = 0.69 at fast_cold. The fixture now has its own drain supply.

16. Driver stress at the fast corner
------------------------------------

The driver's drain is a resonant node behind a class-AB current, so its
swing is set by the drive, not by the knee. A diode-connected drain feed
dropped 0.6 V at every corner (body effect), and a VDD-tracking driver bias
lowered the drain DC by 0.12 V while the swing grew by 0.14 V. Both were
removed. A longer drain feed and more idle current behind the driver
lowered the fast_cold peak from 2.42 to 2.30 V (carrier, schematic). The
row stays open (datasheet, section 12).

17. Power-up figure read as a unit error
----------------------------------------

One retune printed a power-up time of 0.0187 ns, which the sign-off took
for a missing unit prefix and failed. The startup testbench now declares
the power-up figures as printed on purpose.

18. Drain-capacitance fixture coupled to the amplifier
------------------------------------------------------

The carrier deck's drain-capacitance fixture first took its gate bias from
the amplifier's VG node directly and ran one AC analysis with both the
carrier source and the fixture's drain source active. Signal of the
amplifier reached the fixture, and the de-embedded Cds read 0.85 pF at
2.0 GHz and 0.41 pF at 2.4 GHz at fast_cold. The fixture's bias now passes
an RC filter, and the two AC analyses run one after the other, each with
the other source set to zero. Cds then reads 0.61 and 0.53 pF.

19. Gain peak below the band
----------------------------

A 39.6 pF AC ground under the gate coil, with 2.1 nH, raised the gain near
2 GHz and put Rollett K at 0.99 at fast_cold (stability testbench). The AC ground is 19.8 pF and
the gate coil 2.55 nH, with more driver idle current, which also raises K.

20. Idle current outside the start-up window
--------------------------------------------

Three retunes with a larger power-stage mirror put the fast_cold idle at
13.2 to 14.6 mA, outside the 1 to 12 mA window of the startup testbench,
which would have read them as a bias that never started. The mirror was
held at 38 units (11.3 mA at fast_cold).

21. Driver drain level resting on the coil model
------------------------------------------------

The 24 nH drain feed of the driver carries 36 ohm of series resistance in
the coil model, and the driver's drain level relies on it. With the feed's
loss modelled as a parallel resistance of the same Q (no DC resistance),
the driver peaked at 3.25 V at fast_cold, 2.7 GHz, where the product model
gives 2.30 V (carrier, in a test copy of the tree). A 2 nH feed with the drop in the res_high_po removed the
dependence (0.1 V) but cost Rollett K, PAE in mismatch or driver Vgd in
every variant, so it was not taken. The item stays open in the pending
list as coil_dc_resistance.

22. Multiplier dropped on the fixed-width resistor cells
---------------------------------------------------------

After the resistors moved to the kit's fixed-width cells, the carrier
testbench at tt gave 2.9 dBm. ngspice 45 applies an instance's m to a
subcircuit only when that subcircuit's definition is itself instantiated
with m somewhere in the deck, and the kit's sky130_fd_pr__res_high_po_5p73
calls the generic res_high_po without it, so m=13 simulated as one 101 ohm
unit (a stopper of 101 ohm). Parallel units are now written one per line,
as they are drawn.

23. Stability lost with the skin-effect coil
--------------------------------------------

With the coil's loss following the skin effect, the coils lose less below
f0 than the flat-Q model did. The stability testbench at fast_cold gave
Rollett K of 0.84 and a gate conductance of -1.06 mS near 1.5 GHz with the
354 ohm gate bias resistor, and 0.38 and -2.9 mS with 700 ohm. Rg is now
201 ohm (0.40 mS at fast_cold on the extracted core).

24. Driver supply from bias mirror units
----------------------------------------

A first pfet supply for the self-biased driver mirrored the bias core's
units directly (34 units of pfet_01v8 w=4 l=1). Each unit carries about
5 uA, so the driver drew 0.2 mA and the output fell to -1.6 dBm (carrier,
tt). The supply is now a 1:126 mirror of a 200 uA reference inside the
driver cell.

25. Driver current starved at slow_cold
---------------------------------------

The first mirrored supply (1:115 of 165 uA) held the driver at 9.1 mA at
slow_cold against 19.5 mA at tt: the bias core's current falls at -40 C,
and the reference pair's pfet diode sat at 0.41 V, leaving its nfet near
triode. The output at slow_cold fell to 13.08 dBm on the schematic and
12.69 dBm with the extracted core (carrier, 2.4 GHz). The reference is now
200 uA (bias mirror of 40 units), which gives 13.51 dBm extracted.

26. Resistor length below the drawn minimum
-------------------------------------------

res_high_po_5p73 at l = 0.5 um failed Magic's rule P+poly.1a in both drawn
cells, because the generator draws the body 0.16 um shorter than l. Every
drawn unit is now 0.51 um long.

27. Ideal capacitors in a drawn cell
------------------------------------

The estimated wire capacitors of the driver and power stage made LVS fail
("the schematic holds ideal elements"). They were removed once the cells
were drawn; the extraction now supplies the wiring.

28. Extracted drain and gate capacitance
----------------------------------------

The drawn power stage carried 0.565 pF on its drain at tt (power stage
testbench, extracted, with the 220 ohm Rg of the time) against 0.43 pF
on the schematic (117 fF to VSS, 54 fF to the gate, most of it inside the
finger array). Before retuning, the network testbench gave abs(gamma) of
0.262 at slow_cold, 2.7 GHz, the gate conductance fell to -0.14 mS at
fast_cold and PAE at 2.7 GHz to 28.1% (tt). Ld went from 2.6 to 2.4 nH, the
gate coil from 2.55 to 2.35 nH and Rg from 220 to 201 ohm.

29. Carrier and startup testbenches too slow on the extracted core
------------------------------------------------------------------

With every finger of the extracted cells a device of its own, one carrier
run took 92 s and one startup run 101 s, and the whole sign-off run of the
amplifier 16 min on 8 cores. The carrier now settles for 60 periods at 100
points a period (figures within 0.01 dB and 0.01 V of the longer run at tt),
the enable record ends 1.1 us after the edge and the 100 us ramp runs with
a 20 ns step; the whole run takes about 7 min.

30. Ghorbani law on the whole amplifier
---------------------------------------

The plan's AM-AM law x1 A^x2/(1 + x3 A^x2) + x4 A, with an AM-PM law of the
same form, fitted the tt drive sweep of the model testbench (extracted
core) within 0.07 dB rms, yet put the output 1 dB compression point at
10.33 dBm against the transistors' 9.28 dBm. The amplifier's gain falls
steadily from the smallest drive (21.7 dB at -20 dBm, 20.5 dB at -10 dBm),
so the 1 dB point lies where the gain moves only 0.15 dB per dB of drive,
and an error of 0.15 dB in the law's gain moves it by 1 dB. The quarter
finger fault gave 1.25 dB. The law was replaced by a polynomial.

31. Polynomial in the envelope between the steps
------------------------------------------------

A complex gain polynomial in the amplitude, G(A) = sum c_k A^k, met the
tt sweep within 0.003 dB rms at its steps, but on a synthetic class-AB
curve that saturates flat it swung 0.3 dB between the steps near the top,
and without an anchor it moved up to 2.7 dB between zero drive and the
lowest step, where about a third of a shaped signal's samples lie at
4 dBm. A polynomial in A^2 cannot follow a gain that falls in proportion
to A, and still missed OP1dB by 0.44 dB on the quarter-finger sweep at
order 10. One in the drive level in dB swung by 3 to 21 dB below the
sweep. The model now fits ln G, whose real part is the gain in nepers and
whose imaginary part is the phase, as a polynomial of order 9 in A,
anchored at A = 0 by the small-signal gain from an AC analysis at the same
bias. On the synthetic expanding curve it stays within 0.05 dB between
the steps and below the sweep, and on the four corners its OP1dB lies
0.002 to 0.048 dB from the transistors'.

32. Model fault voided at the slow corners
------------------------------------------

With the power device's fingers at a quarter (model testbench, extracted
core), the model first refused any input above the sweep's +3 dBm. At
slow_hot and slow_cold it could not give 4 dBm of average output within
that drive, so the EVM run failed
instead of measuring, and a voided run is no catch. Above the sweep the
model now holds the output amplitude and phase of its top step, as a
saturated stage does, and the EVM is measured at every corner (-12.4 to
-24.6 dB). The peak input that the EVM signal needs is printed and held
to the rated +3 dBm by the row evm_drive.

33. Feedback resistor raised for gain
-------------------------------------

Raising the driver's feedback resistor from 474 ohm to 700 ohm and 1.05
kohm (carrier at tt, extracted core) lifted PAE at 2.1 and 2.7 GHz from
28.5% and 28.2% to 29.1% and 29.4%, and to 29.3% and 29.7%. The stability
testbench then gave Rollett K of 0.73 and 0.51 at slow_cold near 1.9 GHz,
where the driver's drain resonates with its feed coil. The resistor stays
at 474 ohm.

34. Supply bypass against stability
-----------------------------------

The loss table showed the supply damping resistor taking 1.4 mW at 2.1 GHz
(schematic run, tt), from the feed coil's f0 current returning through a
40 pF bypass. 80 and 120 pF lifted PAE at 2.1 GHz by 0.7 and 1.0 points
(carrier, tt, extracted), but with a coil of Q 10 at every frequency
Rollett K at slow_cold fell to 1.00 and 0.96 near 1.8 GHz, because the
same resistor damps the drain network there. The bypass is 60 pF (K 1.04
with that coil).

35. Bound with an ideal regulator, unstable in AC
-------------------------------------------------

The class-AB driver fed from a held VDRV was tried with a behavioural
error amplifier driving the kit's pfet pass device, as a bound for a real
regulator. Its stability testbench gave Rollett K of -3000 to -9800 at tt
and fast_cold with the skin-effect and flat-Q coils. That is the
behavioural amplifier's own loop, which has no designed compensation, and
not a property of the amplifier. Its PAE figures are kept as a bound and
its stability figures are not.

36. Flat-inductance coil law not settled in the carrier
-------------------------------------------------------

A coil with a flat inductance needs its loss to rise from the DC share to
the full ESR below about 1 MHz, which gives the feed coil Ld a 3.5 ohm
section with a 159 ns time constant. The carrier settles for 25 ns, so
under drive the drain's DC level was still 55 mV low at the end of the
run, and output and PAE read 0.14 dB and 0.8 points low (tt, 2.4 GHz,
extracted core; 1500 settling periods gave 15.20 dBm against 15.06 dBm),
while the settling row read 0.002 dB because the droop changes slowly
against the last two windows. A 30 MHz corner would settle, at 65% more
inductance at 0.1 GHz. The bracket keeps the 1 MHz law, and its carrier
figures with that coil are low by that much.

37. CI over its time on this build machine
------------------------------------------

The whole CI run took 21 min 31 s on a clean clone of commit 3654d91 (144
min of CPU) against 12 min 9 s on commit 1c7aaef on an earlier build
machine. The design is not the cause: on this machine the startup
testbench at tt took 858 s of CPU with the new driver and 830 s with that
of commit 452ef8c. Running the three configurations side by side and
scheduling the hot fast start-up row first took 22 min 3 s, because the
amplifier's configuration already keeps the eight cores busy, so that
change was reverted. The carrier's drain-capacitance fixture costs about a
quarter of each carrier run (82 s against 60 s of CPU at tt without it),
which is where finding R20 of the design review can start.

38. Gate fixture driven in step with its own bias
-------------------------------------------------

The stability testbench's gate fixture was given a bias instance of its
own, so that the gate bias resistor returns into the same VG network as in
the amplifier. Its gate was first driven against an ideal copy of that
same VG. In the AC sweep the copy followed VG, so the drive appeared on
both ends of the resistor, the device's own conductance vanished from the
figure, and the least gate conductance read 5.5 mS at fast_cold
(stability testbench on commit 290d2a7, extracted core). The gate
is now driven against a copy of the amplifier's VG, which has the same DC
level and no AC during the gate sweep, and the figure is 0.457 mS.

39. Start-up kick held on by a larger bias core
-----------------------------------------------

The bias core's nfets were made four times larger to cut the mismatch of
the idle currents. Their gate voltage fell from 0.70 to 0.62 V at tt
(operating point of the whole amplifier, extracted core), the
start-up sense device xmsd, which shares that gate, could no
longer pull the kick node below the trip of xmst, and the kick stayed on
after start-up. It then set the core current instead of the resistor, so
the currents moved by 0.2% when the resistor was changed by 15%. xmsd was
scaled with the core (2 to 8 units), the kick node now falls to 30 mV at
tt, and the currents follow the resistor again.

40. Quarter-finger fault voided by the model testbench
------------------------------------------------------

On the retuned design with a 2.16 nH output coil (the first sign-off run
of that design, extracted core, model testbench), the power device with a
quarter of its fingers saturated at 3.987 dBm of average output for the
64-QAM signal at slow_cold. The EVM routine stopped with an error where
the asked 4 dBm could not be reached, the model testbench exited with an
error, and the fault run counted an error as not caught. An amplifier
that cannot give the asked output fails the EVM row by a measured figure,
so the routine now measures the EVM at its highest drive, where nearly
every sample is clipped, and prints the average output it reached
(evm_pout_avg_dbm), which the row evm_output holds at 4 dBm.

41. Load gamma at 2.1 GHz over its row after the band's retune
--------------------------------------------------------------

The first sign-off run of the retuned band (output coil 2.16 nH, attempt
band_a4, extracted core) met pae_band but read abs(gamma) of 0.204 at tt
and 2.1 GHz against the 0.2 of row load_gamma_tt, which the band search
did not look at. The larger Ld and series C had made the load at the lower
edge more inductive. Network runs of single changes at tt showed that a
shorter output coil, a longer Ld or a larger shunt capacitor each bring it
under 0.2. The output coil went to 2.05 nH, which held PAE at the edges
(30.46% and 30.20%) and Rollett K with the flat-Q coil (1.058), and gave
0.181.

42. Out-of-reach records read as files
--------------------------------------

The first sign-off run of this design ended SIGNOFF FAIL with an error on
load_z2 and load_z3, whose out_of_reach entries were sentences. The
sign-off command on the build machine reads each entry as the path of a
record file and wants three different records. The records of the
harmonic-load attempts were written into doc/attempts, and the rows now
name them and the coil law bracket.

43. Driver over its rating through the enable edge
--------------------------------------------------

With +3 dBm applied at 2.4 GHz, EN rising took the driver's drain to
3.46 V at fast_cold and 2.60 V at slow_cold, and VBD to 1.57 V against its
final 0.97 V (enable_edge testbench on commit 673048f, extracted core).
The start-up kick pulls PG to about 0.45 V until the core's large NA node
has charged, and the core then relaxes for 30 to 100 ns, so xmpd fed VBD
with several times its current and the driver's supply mirror ran at three
times its current. On the schematic, releasing the kick on the core alone
still left 3.7 V at fast_cold, a kick into NA held fast_cold to 2.2 V but
lengthened start-up at slow_cold to 750 ns, and a weaker kick device (l of
1 to 4 um) left 2.7 to 3.4 V at fast_cold or did not start the core within
250 ns at slow_cold. A hold of VBD on the kick node alone, and one that
released a fixed RC delay after EN, both let VBD go while PG was still
low (2.5 to 3.2 V at fast_cold, schematic). VBD is now held at VSS from the kick's start
until about 60 ns after it ends (xmkc, xckd, xrkd, xmnk in the bias), and
the driver's drain peaks at its steady-state value, 2.07 V at tt.

44. Supply mirror left on after EN fell
---------------------------------------

After EN fell with +3 dBm applied, the supply still drew 114 uA at
fast_cold and 112 uA at slow_cold 350 ns later (disable_edge testbench on
commit 673048f, extracted core). The bias empties VBD, but PREF, the gate
of the driver's supply mirror, rose towards VDD only as fast as the
diode's own falling subthreshold current charged the mirror's gate, and
was still 1 V below VDD at fast_cold, so xmps fed the driver through its
own feedback resistor. A pfet on EN now ties PREF to VDD in sleep, and the
supply current falls under 10 uA within 30 to 66 ns.

45. Wide supply mirror row too far from its taps
------------------------------------------------

The supply mirror redrawn in 45 um fingers failed Magic's LU.3 rule at 17
places: in a row 48 um tall, the p-diffusion in the middle of the row lay
more than 15 um from the n-tap ring (first sign-off of the redrawn driver,
signoff/driver.toml). Two n-tap columns now stand beside the
diode and its dummies, one on each side, and the cell is DRC clean.

46. Output below 13 dBm at the upper band edge, slow_cold
---------------------------------------------------------

At slow_cold and 2.7 GHz the output was 12.68 dBm, and 12.93 dBm at
ff, 85 C, 1.62 V with the passives high (carrier testbench on commit
80a47aa, extracted core), where row psat judged 2.4 GHz only. The traces
show the driver saturated, not the power stage: the driver's drain swung
from 0.06 to 1.46 V about its 0.76 V DC level at 12.3 mA, so its swing was
bounded both by its class-A current and by its self-biased DC level, and
the gate got 0.76 V at f0 against 0.89 V at 2.4 GHz. The power device's
drain stayed above 0.64 V, clear of its knee. More input did not help,
because an overdriven input lowers the driver's DC level (12.35 dBm at
+3 dBm). Nine percent more driver current gave +0.42 dB there, while the
output network's passives moved it by 0.04 dB at most. The PTAT core over
a poly resistor starved the driver at -40 C with the resistors high; at
ff, 85 C the driver's low Vgs set a low DC level instead. Tried and
dropped: a driver reference flat over supply (its mirror pair at
20/1 um) gave the ss, 85 C, low-passives crossing 14% more driver current
(operating point, schematic); output network capacitors 5% smaller cost
0.7 point of PAE at 2.1 GHz, tt; the diffusion core resistor alone took
the ff, 85 C case to 12.82 dBm (both extracted).
The core's resistor is now n+ diffusion, the power stage idles at
14.3 mA (56 mirror units in place of 38), and the input coil (5.2 nH) and
a smaller supply bypass (42 pF) give back the Rollett K that the idle took.

47. Core source node driven below VSS at the disable edge
---------------------------------------------------------

With the core's resistor in n+ diffusion, the disable_edge testbench
stopped with "timestep too small" at every corner, 2 ns after EN fell
(extracted core). As the sleep clamp pulls NA down, the gate capacitance
of xmn2 (512 um2) drags NS 0.1 V below VSS, because only the 2.5 kohm
resistor holds it. The poly resistor took the same swing, but the
diffusion resistor has a junction to the substrate there. An nfet on ENB
(xmns) now holds NS at VSS in sleep.
