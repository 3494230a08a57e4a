=============================
ccf_pa design review findings
=============================

The plan was reviewed before any circuit existed, by hand calculation
from the requirements and the plan alone. A second reading of the plan
added two cases (R1 and R2). Each finding is kept below with its failing
case, its severity, the fix taken and the test or run that covers it.
Results are from the sign-off run named in the datasheet, section 4, on
schematic netlists; no layout has been extracted yet.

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
     - Partly met. driver_vgd met (worst 1.77 V); driver_vds open at 2.30 V (fast_cold, 2.7 GHz); psat and gain at slow_hot 13.21; pdc 95.8 mW.
   * - 2
     - Tank slope pushes gamma past the stress limit at the band edges
       (gamma about +0.34 and -0.32 behind a dispersion-free match).
     - high
     - Match with its own dispersion (series L-C after the shunt
       capacitor); short drain bus; gamma limited to 0.2 at tt and 0.25
       at every corner.
     - network rows load_gamma_tt and load_gamma (MIM corners ride on the
       process corners); carrier vds_peak at 2.1 and 2.7 GHz.
     - Met: abs(gamma) at most 0.137 at tt and 0.215 at every corner; vds_peak 4.49 V.
   * - 3
     - A shunt capacitor at the drain shorts 3f0, so no third-harmonic
       voltage forms.
     - high
     - First match element from the drain is a series coil; the network
       is designed as the real shunt network.
     - network row load_z3; carrier prints vd3_v beside vd1_v.
     - Open: abs(Z3) down to 35.3 ohm at fast_cold, 2.1 GHz (out of reach, datasheet section 10); at 2.4 GHz V3/V1 is 0.16 at tt.
   * - 4
     - DC budget and slow-corner margin do not add up; buses sized for
       100 mA.
     - high
     - Budget recomputed; buses for 150 mA peak and 50 mA DC.
     - carrier rows pdc (tt, band), psat and gain (every corner),
       pa_current_peak and pa_current_dc.
     - Met: pdc 95.8 mW at tt; psat and gain 13.21 at slow_hot; peak 92.5 mA and DC 33.9 mA.
   * - 5
     - The start-up figure cannot see a bias that never starts.
     - high
     - Final value must lie in a fixed window around the designed idle
       current, else on_ns is the run length; start from an operating
       point with EN low; power-up ramps of 1 and 100 us.
     - planted fault startup_open; rows startup, startup_mismatch,
       powerup_fast, powerup_slow; unit tests on synthetic traces.
     - Met: the fault reads 2000 ns at every corner and no run is voided; on_ns at most 125 ns; power-up 0 ns; unit tests pass.
   * - 6
     - Rollett K cannot prove the gate loop stable: the gate admittance
       has a negative real part.
     - medium
     - Gate stopper and Rg set by the gate-admittance check; idle output
       printed to show no oscillation.
     - stability rows k_factor, delta, gate_conductance; startup row
       idle_output.
     - Met: K at least 1.33, abs(Delta) at most 0.91, gate conductance at least 2.28 mS, idle output at the floor.
   * - 7
     - Gamma measured at the terminal plane reads +0.37 where the design
       has 0; a probe on a device name fails on an extracted netlist.
     - medium
     - Gamma at the intrinsic plane, drain current de-embedded by Cds from
       the operating point; current taken by KCL from the coils at the
       drain, which stay schematic.
     - unit tests on a synthetic drain with known Cds and loads; one
       carrier run on the extracted netlist.
     - Unit tests pass. The extracted run waits for the layout (pending).
   * - 8
     - CI does not fit its time as planned.
     - medium
     - No drive sweeps on the whole amplifier; damped supply lead;
       per-testbench CPU budgets.
     - CPU table of the datasheet, section 12; the whole sign-off run timed.
     - Met: one carrier run 5.6 s of CPU, startup 8.9 s, stability and network 0.5 s; whole run 71 s on 8 cores.
   * - 9
     - A Rapp model cannot follow class-AB gain expansion.
     - medium
     - AM-AM and AM-PM laws that can expand; OP1dB referred to the gain at
       the lowest drive; the model fault is the power-stage finger count
       at a quarter.
     - model bench and its fault.
     - Open: the model is not built yet.
   * - R1
     - The gamma limit covers f0 only; at the band edges the 2f0 load
       (about 28 ohm) doubles the second-harmonic voltage while
       abs(gamma) still passes.
     - high
     - Rows on the 2f0 and 3f0 loads across the band.
     - network rows load_z2 (at most 14 ohm) and load_z3 (at least
       60 ohm) at 2.1/2.4/2.7 GHz, every corner.
     - Open: abs(Z2) up to 23.5 ohm and abs(Z3) down to 35.3 ohm at fast_cold, 2.1 GHz; analysis in the datasheet, section 10.
   * - R2
     - RFIN is rated to +3 dBm, but stress was checked at the rated drive
       only.
     - medium
     - Stress rows at +3 dBm at fast_cold across the band.
     - carrier rows vds_peak_overdrive, driver_vds_overdrive,
       driver_vgd_overdrive.
     - Partly met: power device 4.53 V and driver Vgd 2.05 V met; driver Vds open at 2.32 V.
