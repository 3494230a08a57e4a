=============================
ccf_pa design review findings
=============================

The plan was reviewed before any circuit existed, by hand calculation
from the requirements and the plan alone. A second reading of the plan
added two cases (R1 and R2), a review of the first circuit added R3 to
R13, a review of the drawn core added R14 to R21, a review of the band
edges added R22 to R24, and the band edges at the slow corners added R35. R14 to R18, R20 to R24 and R35 are entered below.
R19 (the drawn gate's and buses' resistance measured from the layout) is
not built yet and is not listed here. Each finding is kept below with its failing case, its severity, the
fix taken and the test or run that covers it. Results are from the
sign-off run named in the datasheet, section 16, with the power stage and
driver simulated from their extracted layout and every other block from
its schematic, unless a row names another run.

1. Findings
===========

The findings and their state are listed below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 7 25 22 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - Driver cannot give the gate drive within its budgets: a drain fed at
       VDD through a coil peaks at 2.5 to 3.0 V at fast_cold.
     - high
     - Driver drain on a dropped, bypassed supply; interstage steps the
       swing up to the gate; driver in class AB.
     - carrier rows driver_vds, driver_vgd (every corner, 2.1/2.4/2.7 GHz),
       gain and psat at slow_hot, pdc at tt.
     - Met: driver_vgd worst 1.75 V (1.98 V at +3 dBm); driver_vds 2.15 V at tt and 2.07 V at fast_cold, +3 dBm; psat and gain at slow_hot 13.98; pdc 100.4 mW.
   * - 2
     - Tank slope pushes gamma past the stress limit at the band edges
       (gamma about +0.34 and -0.32 behind a dispersion-free match).
     - high
     - Match with its own dispersion (series L-C after the shunt
       capacitor); short drain bus; gamma limited to 0.2 at tt and 0.25
       at every corner.
     - network rows load_gamma_tt and load_gamma (MIM corners ride on the
       process corners); carrier vds_peak at 2.1 and 2.7 GHz.
     - Met: abs(gamma) at most 0.161 at tt and 0.221 at every corner; vds_peak 4.55 V.
   * - 3
     - A shunt capacitor at the drain shorts 3f0, so no third-harmonic
       voltage forms.
     - high
     - First match element from the drain is a series coil; the network
       is designed as the real shunt network.
     - network row load_z3; carrier prints vd3_v beside vd1_v.
     - Open: abs(Z3) down to 31.1 ohm at fast_cold, 2.1 GHz (out of reach, datasheet section 12).
   * - 4
     - DC budget and slow-corner margin do not add up; buses sized for
       100 mA.
     - high
     - Budget recomputed; buses for 150 mA peak and 50 mA DC.
     - carrier rows pdc (tt, band), psat and gain (every corner),
       pa_current_peak and pa_current_dc.
     - Met: pdc 100.4 mW at tt; psat and gain 14.56 at slow_cold and 13.98 at slow_hot; peak 97.0 mA and DC 33.7 mA.
   * - 5
     - The start-up figure cannot see a bias that never starts.
     - high
     - A start is judged from the bias core (R7), else on_ns is the run
       length; start from an operating point with EN low; power-up ramps
       of 1 and 100 us.
     - planted fault startup_open; rows startup, startup_mismatch,
       powerup_fast, powerup_slow; unit tests on synthetic traces.
     - Met: the fault reads 1100 ns, the run length, at every corner and no run is voided; on_ns at most 234 ns; power-up at most 66 ns; unit tests pass.
   * - 6
     - Rollett K cannot prove the gate loop stable: the gate admittance
       has a negative real part.
     - medium
     - Gate stopper and Rg set by the gate-admittance check; idle output
       printed to show no oscillation.
     - stability rows k_factor, delta, gate_conductance; startup row
       idle_output.
     - Met: K at least 1.25, abs(Delta) at most 0.86, gate conductance at least 0.61 mS (fixture of R23), idle output at least 89 dB below its row.
   * - 7
     - Gamma measured at the terminal plane reads +0.37 where the design
       has 0; a probe on a device name fails on an extracted netlist.
     - medium
     - Gamma at the intrinsic plane, drain current de-embedded by Cds from
       the operating point; current taken by KCL from the coils at the
       drain, which stay schematic.
     - unit tests on a synthetic drain with known Cds and loads; one
       carrier run on the extracted netlist.
     - Met: unit tests pass, and every carrier run is on the extracted core, its drain current taken by KCL at the schematic coils.
   * - 8
     - CI does not fit its time as planned.
     - medium
     - One drive sweep of the whole amplifier a corner, in the model
       testbench only; damped supply lead; per-testbench CPU budgets.
     - CPU table of the datasheet, section 16; the whole sign-off run timed.
     - Partly met: on the extracted core one carrier run takes 70 s of CPU, startup 131 s, stability 9.8 s, network 1.5 s and the model testbench, with its one drive sweep of the whole amplifier, 233 s, measured on a loaded machine (CPU table of the datasheet, section 16); the whole CI run of commit 3654d91 took 21 min 31 s on 8 quiet cores (144 min of CPU), against 12 min 9 s (80 min) on commit 1c7aaef on another build machine; on this machine the driver and bias of commit 452ef8c take within 10% of the same CPU. CI time is finding R20, below.
   * - 9
     - A Rapp model cannot follow class-AB gain expansion.
     - medium
     - AM-AM and AM-PM laws that can expand; OP1dB referred to the gain at
       the lowest drive; the model fault is the power-stage finger count
       at a quarter.
     - model testbench at every corner (rows model_op1db, evm and
       evm_drive); fitter test on a synthetic class-AB curve with 1.5 dB
       of expansion; the quarter-finger fault.
     - Met: OP1dB of the model within 0.055 dB of the transistors and
       EVM between -37.3 and -31.5 dB at the four corners; the fitter test recovers OP1dB
       within 0.1 dB; the fault reads -19.5 to -13.5 dB, failing evm by a
       measured figure at every corner. The plan's expanding law itself
       misplaced OP1dB by 1.05 dB on this amplifier, whose gain falls from
       the smallest drive, so the model is a polynomial in the envelope
       (design failures, entries 30 and 31).
   * - R1
     - The gamma limit covers f0 only; at the band edges the 2f0 load
       (about 28 ohm) doubles the second-harmonic voltage while
       abs(gamma) still passes.
     - high
     - Rows on the 2f0 and 3f0 loads across the band.
     - network rows load_z2 (at most 14 ohm) and load_z3 (at least
       60 ohm) at 2.1/2.4/2.7 GHz, every corner.
     - Open: abs(Z2) up to 22.6 ohm and abs(Z3) down to 31.1 ohm at fast_cold, 2.1 GHz; analysis in the datasheet, section 12; both rows carry their attempts as out_of_reach.
   * - R2
     - RFIN is rated to +3 dBm, but stress was checked at the rated drive
       only.
     - medium
     - Stress rows at +3 dBm at fast_cold across the band.
     - carrier rows vds_peak_overdrive, driver_vds_overdrive,
       driver_vgd_overdrive.
     - Met: power device 4.51 V, driver Vgd 1.98 V and driver Vds 2.07 V at +3 dBm.
   * - R3
     - The coil model's DC resistance equals its 2.4 GHz ESR, and the
       driver's drain level rested on the feed coil's 36 ohm.
     - high
     - Coil of Q 10 at 2.4 GHz with a DC resistance of 2% of its ESR and
       a skin-effect ladder; every DC drop is a kit device (the driver is
       self-biased through Rf and fed by a pfet mirror).
     - coil testbench, rows coil_q and coil_dc_share; carrier rows
       driver_vds and vds_peak at fast_cold.
     - Met: Q 10.0, 13.5 and 16.8 at f0, 2f0 and 3f0, DC share 2.0%. The
       driver's drain sits at its own Vgs (0.8 to 0.9 V); driver peak Vds
       2.07 V and power device 4.55 V at fast_cold.
   * - R4
     - Resistor widths, MIM sizes and junction areas that the generators
       do not draw; the generic res_high_po does not match in LVS.
     - high
     - Fixed-width resistor cells (drawn units 0.51 um long), MIM units of
       at most 30 x 30 um, the generator's junction geometry, mult = m;
       Ld retuned on the drain capacitance.
     - LVS of power_stage and driver; power_stage row cds; network rows.
     - Met: both cells match in LVS; extracted Cds 0.548 to 0.671 pF;
       Ld 2.5 nH. ngspice drops m on the fixed-width cells, so their
       parallel units are written one per line (design failures, 22).
   * - R5
     - The input coil sat inside the driver cell to be drawn.
     - medium
     - New block input_match (DC block and series coil), schematic only.
     - LVS of driver (kit devices only).
     - Met.
   * - R6
     - The idle currents rested on replicas outside the drawn cells.
     - medium
     - The power stage's two-finger replica sits at the centre of its
       array with a dummy on each side. The driver is now self-biased; its
       reference pair and the supply mirror's diode sit inside their
       arrays with dummies.
     - LVS; carrier mismatch run at tt (idle_pa_ma of each sample).
     - Met: idle 14.27 mA at tt on the extracted power stage; the ten
       mismatch samples are listed in the datasheet, section 5.
   * - R7
     - The start-up figure read 2000 ns at ff, 85 C, where the idle current
       is 13.3 to 14.8 mA.
     - high
     - A start is judged from the voltage across the bias core's source
       resistor (at least 10 mV) and a 1 mA floor on the power-stage
       current, with no upper bound; the hot fast case is a row.
     - rows startup, startup_mismatch, startup_hot_fast, powerup rows;
       planted fault startup_open; unit tests.
     - Met: on_ns at most 234 ns (228 ns in mismatch), 147 to 165 ns at
       ff, 85 C; the fault reads 1100 ns, the run length, at every corner.
   * - R8
     - psat at slow_hot had 0.21 dB of margin, and extraction sees no wire
       resistance.
     - high
     - 13.5 dBm at slow_hot and the hot crossings; drain and source buses
       of at most 0.1 ohm computed by the layout script; one carrier run
       with the buses' and gate's resistance added.
     - carrier psat at every corner; make crossings; make bus-run.
     - Met: 13.98 dBm at slow_hot extracted, 13.78 dBm with 0.095 ohm in
       each bus and 2.12 ohm of gate; 13.89 to 14.07 dBm at the hot
       crossings with the low supply. slow_hot is the lowest corner.
   * - R9
     - The driver took 36 mW and peaked at 1.93 to 2.02 V at tt;
       pae_band missed at the band edges.
     - high
     - Recorded attempts on the drop, idle, gate network and supply
       (datasheet, section 12); kept: self-biased driver with a mirrored
       pfet supply and a flatter interstage.
     - carrier at 2.1/2.4/2.7 GHz, tt and fast_cold, 0 and +3 dBm;
       stability testbench.
     - Met since R22: before drawing pae_band 29.8% and 32.3% at the
       edges; extracted 30.46% and 30.20% after the band's shape was
       retuned, 30.48% and 30.16% with the supply mirror of R20, 30.85%
       and 30.54% with the diffusion core resistor and the larger idle of
       R35. Driver peak 2.15 V at tt and 2.07 V at fast_cold; pdc 95 to
       100 mW (was 96).
   * - R10
     - Without the coil models' DC drops the power device peaks near
       4.8 V at fast_cold.
     - high
     - Held to the 4.8 V budget at fast_cold, 0 and +3 dBm.
     - carrier rows vds_peak and vds_peak_overdrive.
     - Met: 4.55 V at 2.1 GHz, 0 dBm, and 4.51 V at +3 dBm (extracted).
   * - R11
     - 110 fF more drain capacitance moves gamma at 2.7 GHz by -0.09.
     - high
     - Ld and the gate coil retuned on the extracted cells.
     - network rows at every corner; carrier at every corner.
     - Met: abs(gamma) at most 0.161 at tt and 0.221 at every corner
       (0.262 before the retune).
   * - R12
     - The power device's gate resistance is in neither the model nor a
       capacitance-only extraction.
     - medium
     - Every finger strapped at both ends on metal; gate resistance
       computed by the layout script (1.11 ohm in poly and straps, 2.12 ohm
       with the poly contacts) and taken out of the stopper (15 units,
       6.6 ohm).
     - make bus-run.
     - Met: included in the bus-resistance run of R8.
   * - R13
     - The coil law away from 2.4 GHz leaves Q at 3f0 anywhere from 3.4
       to 30.
     - medium
     - Skin-effect law, series resistance rising as sqrt(f) above DC;
       bracketed by a coil of Q 10 at every frequency.
     - make bracket (network, carrier and stability at every corner with
       each coil).
     - Met: the worse figures of the bracket are in the datasheet,
       section 12.2.
   * - R14
     - The driver's current is the bias core's PTAT current through
       minimum-length mirrors: 12 mA at slow_cold to 25 mA at fast_cold,
       driver peak Vds 2.21 V at fast_cold and 2.36 V at ff, 85 C.
     - high
     - Every driver mirror at l = 0.5 um (xmr, xmnr w=5; xmpr w=15, xmps
       126 fingers of w=15 in seven groups of 18, redrawn for R20 as 42
       fingers of w=45); reference trimmed from 200 to 180 uA so that tt
       keeps its current. The bias core is unchanged.
     - carrier prints idd_driver_dc_ma at every corner; rows driver_vds
       and driver_vds_overdrive; crossings.
     - Met at the four corners: driver current 13.7 / 18.8 /
       21.8 / 23.2 mA at slow_cold / slow_hot / tt / fast_cold (12.2 /
       19.2 / 21.6 / 25.2 mA before), and 12.5 / 17.3 / 19.4 / 20.4 mA
       with the 160 uA reference of R22, 12.3 / 17.2 / 19.2 / 20.1 mA with
       the supply mirror of R20, 13.6 / 17.1 / 19.2 / 20.2 mA with the
       diffusion core resistor of R35; driver peak Vds 2.15 V (tt) and
       2.07 V (fast_cold, +3 dBm), rows driver_vds and
       driver_vds_overdrive met; psat at slow_cold 14.56 dBm (13.51 dBm
       before R14). Open at ff, 85 C, 1.98 V: 24.6 mA and 2.20 V at
       2.1 GHz, 2.35 V through the enable edge at +3 dBm, where the core's
       current is highest (crossings, pending).
   * - R15
     - The gate network burns the driver's output (7.1 to 11.4 mW at tt),
       fenced by stability with every coil law.
     - high
     - Gate straps and spines drawn clear of the drain bus (gate-drain
       coupling 54 to 42 fF); Rg kept at 201 ohm and the stopper at 15
       units, since 220 ohm or 17 units spend the gate conductance that the
       flat-Q coil leaves; supply bypass 40 to 60 pF; feedback resistor kept
       at 474 ohm (more lowers Rollett K near 1.9 GHz). The driver's class,
       its feedback resistor, the power stage's idle and the bypass were
       tried as attempts on the extracted core.
     - make losses; stability at every corner with each coil law (make
       bracket); attempt runs (scripts/variant_runs.py) at tt, slow_hot,
       slow_cold and fast_cold.
     - Partly met: gate conductance at fast_cold 0.62 mS with the
       design's coil and 0.25 mS with the flat-Q coil (0.40 and 0.003 mS
       before) on the fixture with an ideal VG; PAE at the band edges
       29.0% and 28.8% (28.5% and 28.2% before). The loss levers were
       spent there; pae_band was met by the band's shape (R22).
   * - R16
     - Enable edge with +3 dBm at 2.4 GHz: the driver's drain reached
       3.45 V at fast_cold and 2.94 V at slow_cold for about 15 ns, and VBD
       1.26 V against 0.83 V (commit 452ef8c). The landed design of R22
       read 3.46 V and 2.60 V, and VBD 1.57 V against 0.97 V (commit
       673048f, enable_edge testbench).
     - high
     - The start-up kick pulls PG to about 0.45 V until the core's NA node
       has charged, and the core relaxes for 30 to 100 ns after it, so xmpd
       fed VBD with several times its current. VBD is now held at VSS by
       xmnk from the
       kick's start until about 60 ns after it ends (KD charged by xmkc
       while the kick is on, discharged by xrkd into xckd). A shorter kick,
       a kick into NA and a weaker kick device were run on the schematic
       and dropped (design failures, entry 43).
     - enable_edge testbench in CI at every corner (EN step from an
       operating point with EN low, 250 ns after the edge at 25 points a
       period); rows enable_driver_vds, enable_vds (power device, 5 V) and
       enable_driver_on (VDD current after the edge); crossings.
     - Met: driver peak Vds 2.075 / 1.972 / 1.594 / 2.018 V at tt /
       slow_hot / slow_cold / fast_cold, the steady-state value (carrier
       at +3 dBm, tt, commit 673048f: 2.09 V); VBD 1.015 V against 0.994 V final at tt;
       power device 4.60 V at fast_cold; VDD current 14.3 to 21.0 mA at
       the end of the record. The power stage's current now settles later
       (224 ns at slow_cold against 176 ns), because the driver comes up
       after the hold and its DC step reaches the power stage's gate
       through the interstage.
   * - R17
     - Disable with +3 dBm applied: VDD drew 1.45 mA at fast_cold and
       0.13 mA at slow_cold 300 ns after EN fell (commit 452ef8c), and
       114 and 112 uA 350 ns after it on commit 673048f (disable_edge
       testbench). PREF, the supply mirror's gate, had no clamp.
     - medium
     - xmpc (pfet, w=1, l=0.15, gate EN) ties PREF to VDD in sleep, and the
       driver cell gained the port EN. Every mirror node now has a sleep
       state: PG and PREF at VDD, NA, VG and VBD at VSS, the kick node X
       held low and KD discharged through xrkd.
     - disable_edge testbench in CI at every corner (EN falling from an
       operating point with EN high, 320 ns after the edge at 25 points a
       period); row disable_time; crossings.
     - Met: 40.8 / 75.0 / 45.4 / 30.4 ns at tt / slow_hot / slow_cold /
       fast_cold to a supply current under 10 uA, averaged over carrier
       periods; at the end of the record the average is under 0.16 uA in
       magnitude while the carrier still swings the lead's current by 56
       to 65 uA peak.
   * - R18
     - The coil ladder's inductance is 1.548 times its 2.4 GHz value at
       0.1 GHz, the square-root law itself; a flat-inductance coil exists
       too.
     - medium
     - A third law in the bracket (flat inductance, loss flat above
       1 MHz); the coil testbench prints the inductance at 0.1 and 7.2 GHz
       against 2.4 GHz.
     - make bracket (network, carrier, stability and coil at every corner
       with each law); coil testbench in CI.
     - Met: with every law at every corner K is at least 1.057,
       abs(Delta) at most 0.87 and the gate conductance at least 0.25 mS
       (fixture of R23);
       inductance at 0.1 / 2.4 / 7.2 GHz 1.548 / 1 / 0.953 (skin effect),
       1.217 / 1 / 0.924 (Q 10) and 1.023 / 1 / 1.000 (flat L); the worse
       figure of every row is in the datasheet, section 12.2. pae_band
       holds with the skin-effect coil only (29.6% with the flat-Q coil,
       29.4% with the flat-L coil).
   * - R20
     - CI took 28 min 26 s on a clean clone with other jobs on the machine,
       and 22 min 10 s on a quiet machine on commit e64043d (151 min of
       CPU). The extracted driver had 243 devices, 126 of them fingers of
       the supply mirror.
     - medium
     - The supply mirror is drawn as 42 fingers of w=45 (xmpr stays a
       w=15 finger, the ratio stays 126), so the extracted driver has 160
       devices. The startup testbench runs its 1.1 us record at a 0.5 ns
       step and repeats the edge at 50 ps for 300 ns for the idle output;
       the supply ramps moved to a testbench of their own (powerup), run
       at the four corners and not with the ten mismatch samples and four
       crossings of the start-up rows. The edge testbenches record 250 and
       320 ns after their edges.
     - .ci/run on a clean clone with an empty HOME, timed; CPU table
       (make cpu).
     - Met: .ci/run on a clean clone of commit 94808ff with an empty HOME
       and no other job took 14 min 55 s and 94 min of CPU (22 min 10 s and
       151 min on commit e64043d), with every row kept and the two edge
       testbenches added. One carrier run at tt takes 50 s of CPU against
       69 s before (run side by side), one startup run 34 s against 119 s,
       and the edge testbenches 123 to 200 s a corner (within the 4 min
       asked). The driver cell grew from 128 x 98 to 132 x 128 um and its
       model current per um is 0.8 to 1.5% lower in the wide fingers.
   * - R21
     - A second loop in the bias or a regulated driver supply would be
       started by nothing that a row reads.
     - high, if a loop is added
     - No loop was added. The driver's supply stays a pfet mirror of the
       bias core, whose start-up is unchanged. The class-AB driver from a
       held VDRV was run only as a bound, with a behavioural error
       amplifier, and was not built.
     - startup testbench (rows startup, startup_mismatch,
       startup_hot_fast).
     - Not applicable while no loop is added: start-up 234 ns at
       slow_hot, 228 ns over ten mismatch samples at slow_cold and 147 to
       165 ns at the hot fast crossings; the planted start-up fault is caught. The
       enlarged core of R24 is started by the same kick, whose sense
       device grew with it (design failures, entry 39). The hold of R16 on
       VBD and the sleep clamp of R17 are released by the kick's end and by
       EN; row enable_driver_on reads the VDD current after EN rises, which
       a hold that never let go would leave under 1 mA.
   * - R22
     - pae_band 29.0% at 2.1 GHz and 28.8% at 2.7 GHz (tt), 31.9% at
       2.4 GHz. At 2.7 GHz the gate swing fell to 1.00 V with the drain
       load near the centre's; at 2.1 GHz the gate was overdriven and the
       load's real part rose to 44.9 ohm (41.6 ohm at 2.4 GHz).
     - high
     - Band shape retuned on the extracted core: interstage series C 3.6
       to 7.2 pF; Ld 2.4 to 2.5 nH; match 0.8 nH, 0.34 pF, 1.2 pF and
       2.38 nH to 0.7 nH, 0.28 pF, 1.5 pF and 2.05 nH; supply bypass 60 to
       50 pF to hold Rollett K; driver reference 180 to 160 uA. Found by
       single and combined changes at the band edges
       (scripts/band_search.py, 52 candidates) and four full attempts.
     - row pae_band in CI; band search runs (doc/band_search.txt);
       attempt runs by scripts/variant_runs.py at the four corners with
       stability under every coil law (datasheet, section 12.3).
     - Met: 30.46 / 32.37 / 32.90 / 31.99 / 30.20% at 2.1 / 2.25 / 2.4 /
       2.55 / 2.7 GHz (tt, extracted). The drain load's real part is
       42.6 ohm at 2.1 GHz and 42.5 ohm at 2.7 GHz, the gate swing at
       2.1 GHz fell to 1.24 V (band search, doc/band_search.txt), and DC power at the edges fell by 4.3 and
       6.2 mW. With every coil law at every corner K is at least 1.058 and
       the gate conductance at least 0.72 mS; psat 13.78 dBm at slow_hot;
       driver peak Vds 2.16 V; power device 4.48 V at fast_cold (1.057,
       0.72 mS, 13.76 dBm, 2.14 V and 4.47 V with the supply mirror of
       R20; 1.057, 0.25 mS, 13.98 dBm, 2.15 V and 4.55 V with R35). The
       margin is 0.2 point at 2.7 GHz (0.16 point with the supply mirror
       of R20, 0.54 point with R35): with the drawn buses' and gate
       resistance added (make bus-run) the edges read 29.85% and 29.46%,
       a case left open in signoff/pending until R19.
   * - R23
     - The stability testbench's gate fixture returned the gate bias
       resistor to an ideal source, so VG was an AC ground; in the
       amplifier VG carries its 2.5 pF bypass beside the replica.
     - high
     - The fixture has a bias instance of its own, so Rg returns into the
       same VG network (bypass, mirror output, replica); its gate is
       driven against a copy of the amplifier's VG, which sets the DC
       level and has no AC during the gate sweep.
     - stability testbench in CI (row gate_conductance); the same with
       each coil law (make bracket and attempt runs).
     - Met without a change to VG's network: on the design before the
       retune (commit 290d2a7, stability testbench, extracted) the least
       gate conductance at fast_cold fell to 0.457 / 0.078 / 1.085 mS
       (skin effect / flat Q / flat L) from 0.622 / 0.246 / 1.253 mS; on the retuned design, whose output network the
       fixture carries too, it is 1.048 / 0.716 / 1.571 mS.
   * - R24
     - The driver's peak Vds over the ten mismatch samples at tt, 2.4 GHz
       reached 2.240 V (23.3 mA in the driver) against the 2.2 V row,
       which had no samples.
     - medium
     - Row driver_vds_mismatch over ten samples. Operating points of 30
       seeds, with the mismatch of one group of devices removed at a time,
       showed no dominant group: the bias core's resistor and nfets, its
       pfet mirror and the driver's own mirror each move the driver's
       current by a few percent. The core's nfets and resistor were made
       four and 15 times larger (xmsd scaled with them), and the driver
       reference was lowered for R22.
     - row driver_vds_mismatch in CI (carrier at tt, 2.4 GHz, ten
       samples).
     - Met: 2.038 to 2.135 V over the ten samples (2.077 V without
       mismatch). The worst sample's driver current is 5.2% above its
       nominal (20.16 against 19.16 mA), against 7.0% before (23.28
       against 21.75 mA, the same ten samples on commit 290d2a7,
       extracted). The diffusion core resistor of R35 has no mismatch
       term in the kit.
   * - R35
     - Output 12.68 dBm at slow_cold, 2.7 GHz; the driver saturates.
     - medium
     - Core resistor in n+ diffusion; idle 14.3 mA; input coil 5.2 nH,
       bypass 42 pF.
     - row psat_band; make crossings.
     - Met: 13.29 dBm worst; crossings at least 13.10 dBm.
