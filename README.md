# ccf_pa

ccf_pa is a 2.4 GHz single-ended continuous class-F power amplifier, hard IP
for the transmitter of a low-power SKY130 transceiver. It takes a carrier
from a 50 ohm source at RFIN and drives 50 ohm at RFOUT from 2.1 to 2.7 GHz.
The drain sees a series-parallel harmonic-tuned load: Ld resonates with the
power device's drain capacitance at 2f0, and L2 with C2 forms a series
resonance at 2f0, so the load at f0 is inductive in the lower part of the
band and capacitive toward 2.7 GHz, low at 2f0, and high near 3f0 at the
band centre. The design ports the load of the 25 to 35 GHz neutralized CCF PA of
Ali et al. (IEEE TCAS-I, 2019, section III.A) from 65 nm at 30 GHz to
SKY130 at 2.4 GHz, without its neutralization transformer. A memoryless
behavioural model of its AM-AM and AM-PM, fitted at each corner to a drive
sweep of the transistors, gives its EVM for 64-QAM.

The IP has no logic: EN is a static level from the transceiver. No
synthesis, timing or OpenROAD flow is part of it.

```
                          VDD (1.62-1.98 V)                            VDD_PA (1.9-2.3 V)
                            |                                                |
   RFIN --[ input_match ]--[ driver ]--DRV--[ interstage ]--G--[ power_stage ]--D--[ output_network ]-- RFOUT
                            |                                   |              (Ld, L2-C2, match, decoupling)
   EN ---[ bias ]------VBD (driver reference)                   VG (gate bias, through Rg)
```

Every block is a hand-written SPICE subcircuit under `circuits/`, named in the
top cell `circuits/ccf_pa.spice`. The power stage and the driver are drawn by
Magic scripts under `layout/` and signed off on their extracted netlists; the
bias, coils and passive blocks stay schematic. The datasheet is
`doc/datasheet.rst`, with the ports, the application circuit, the typical
curves and the port note.

## Results

The table below is `spec/table.md` of the sign-off run `signoff run signoff/ccf_pa.toml`
that CI's `.ci/run` made on a clean clone of commit 4910eeb (2026-12-22). The
power stage and the driver are simulated from their
extracted layout (capacitance only), the bias, coils and passive blocks from
their schematic; signoff marks every row "on the schematic" because some blocks
stay schematic. The EVM rows come from the behavioural model, fitted at each
corner to a drive sweep of that same netlist. Its verdict was SIGNOFF OPEN: the
two rows still missed (load_z2 and load_z3) stand in `signoff/pending` with
their best figures and recorded attempts. pae_band is met by 0.54 point at
2.7 GHz on the capacitance-only extraction. With the drawn buses' and gate
resistance added (`make bus-run`) PAE at the band edges is 29.85% and
29.46%, and with the bracketing coil laws of `make bracket` the band's
least PAE is 29.63% and 29.43%; both cases stand in `signoff/pending` too
(datasheet, sections 12.2 and 13).
The column Where names the worst case by its corner, its carrier frequency in Hz
and, where it is not the rated 0 dBm, its input power. The drawn cells' own
configurations, `signoff/power_stage.toml` and `signoff/driver.toml`, ended
SIGNOFF PASS in the same run, and every planted fault was caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Saturated output into 50 ohm at 2.4 GHz, extracted core | at least 13 | 13.975 | dBm | slow_hot freq=2400000000.0 | 13.975 | 16.311 | met on the schematic |
| PAE at saturation, 2.1 to 2.7 GHz, extracted core | at least 30 | 30.541 | % | tt freq=2700000000.0 | 30.541 | 33.283 | met on the schematic |
| PAE at saturation at 2.4 GHz at every corner, extracted core | at least 22 | 30.645 | % | slow_hot freq=2400000000.0 | 30.645 | 35.755 | met on the schematic |
| Rollett K, minimum over 0.1 to 8 GHz at quiescent bias | at least 1 | 1.2497 |  | slow_cold | 1.2497 | 2.0455 | met on the schematic |
| Rollett \|Delta\|, maximum over 0.1 to 8 GHz at quiescent bias | at most 1 | 0.8641 |  | fast_cold | 0.70394 | 0.8641 | met on the schematic |
| Peak drain-source voltage of the power device at saturation, 2.1 to 2.7 GHz | at most 5 | 4.5499 | V | fast_cold freq=2100000000.0 | 3.461 | 4.5499 | met on the schematic |
| DC power of driver, power stage and bias at saturation, 2.1 to 2.7 GHz | at most 110 | 100.44 | mW | tt freq=2250000000.0 | 94.856 | 100.44 | met on the schematic |
| EVM, 64-QAM with RRC 0.35 shaping at 4 dBm average output, from the model | at most -25 | -31.543 | dB | slow_cold | -37.305 | -31.543 | met on the schematic |
| Power gain at the rated drive at 2.4 GHz, typical corner | at least 13 | 15.318 | dB | tt freq=2400000000.0 | 15.318 | 15.318 | met on the schematic |
| Power gain at the rated drive at 2.4 GHz, every corner | at least 13 | 13.978 | dB | slow_hot freq=2400000000.0 | 13.978 | 16.314 | met on the schematic |
| Saturated output at 2.4 GHz over ten mismatch samples | at least 13 | 15.255 | dBm | tt freq=2400000000.0 sample 4 | 15.255 | 15.404 | met on the schematic |
| PAE at saturation at 2.4 GHz over ten mismatch samples | at least 30 | 33.099 | % | tt freq=2400000000.0 sample 5 | 33.099 | 33.432 | met on the schematic |
| Enable to power-stage idle current within 10% of its final value | at most 1000 | 233.55 | ns | slow_hot | 131.78 | 233.55 | met on the schematic |
| Start-up after enable over ten mismatch samples at the slow cold corner | at most 1000 | 228.01 | ns | slow_cold sample 8 | 218.69 | 228.01 | met on the schematic |
| Model against transistors on output 1 dB compression point | at most 0.5 | 0.055096 | dB | slow_cold | 0.0097553 | 0.055096 | met on the schematic |
| PAE at saturation at 2.4 GHz, typical corner | at least 40 | 33.283 | % | tt freq=2400000000.0 | 33.283 | 33.283 | missed on the schematic (stretch) |
| Saturated output at 2.0 and 2.8 GHz | at least 13 | 12.938 | dBm | slow_hot freq=2800000000.0 | 12.938 | 15.648 | missed on the schematic (stretch) |
| CCF gamma of the drain load at f0, intrinsic plane, typical | at most 0.2 | 0.16071 |  | tt freq=2100000000.0 | 0.01598 | 0.16071 | met on the schematic |
| CCF gamma of the drain load at f0, intrinsic plane, every corner | at most 0.25 | 0.2206 |  | slow_cold freq=2700000000.0 | 0.0076837 | 0.2206 | met on the schematic |
| Second-harmonic load magnitude, intrinsic plane | at most 14 | 22.61 | ohm | fast_cold freq=2100000000.0 | 4.2293 | 22.61 | missed on the schematic |
| Third-harmonic load magnitude, intrinsic plane | at least 60 | 31.139 | ohm | fast_cold freq=2100000000.0 | 31.139 | 87.846 | missed on the schematic |
| Saturated output into 50 ohm at 2.1, 2.4 and 2.7 GHz, extracted core | at least 13 | 13.289 | dBm | slow_hot freq=2700000000.0 | 13.289 | 16.311 | met on the schematic |
| Quality factor of the coil model at 2.4 GHz | at least 9.9, at most 10.1 | 9.9998 |  | tt | 9.9998 | 9.9998 | met on the schematic |
| DC resistance of the coil model against its 2.4 GHz ESR | at most 5 | 2 | % | tt | 2 | 2 | met on the schematic |
| Real part of the admittance into the power-stage gate, 0.1 to 8 GHz | at least 0 | 0.61053 | mS | fast_cold | 0.61053 | 1.5609 | met on the schematic |
| Peak drain-source voltage of the driver device at the rated drive | at most 2.2 | 2.1542 | V | tt freq=2100000000.0 | 1.5503 | 2.1542 | met on the schematic |
| Peak drain-source voltage of the driver device over ten mismatch samples | at most 2.2 | 2.1345 | V | tt freq=2400000000.0 sample 10 | 2.0383 | 2.1345 | met on the schematic |
| Peak gate-drain voltage of the driver device at the rated drive | at most 2.2 | 1.7535 | V | slow_hot freq=2100000000.0 | 1.2246 | 1.7535 | met on the schematic |
| Peak drain-source voltage of the power device at +3 dBm input | at most 5 | 4.5111 | V | fast_cold freq=2100000000.0 pin_dbm=3 | 4.444 | 4.5111 | met on the schematic |
| Peak drain-source voltage of the driver device at +3 dBm input | at most 2.2 | 2.0741 | V | fast_cold freq=2100000000.0 pin_dbm=3 | 1.8074 | 2.0741 | met on the schematic |
| Peak gate-drain voltage of the driver device at +3 dBm input | at most 2.2 | 1.9804 | V | fast_cold freq=2100000000.0 pin_dbm=3 | 1.5734 | 1.9804 | met on the schematic |
| Compression at the rated drive, 2.4 GHz, defines saturation | at least 2 | 6.8798 | dB | tt freq=2400000000.0 | 6.8798 | 6.8798 | met on the schematic |
| Output change between the last two windows of ten periods | at most 0.05 | 0.0037394 | dB | fast_cold freq=2400000000.0 | 0.00084876 | 0.0037394 | met on the schematic |
| Peak drain current of the power device at the rated drive | at most 150 | 97.011 | mA | fast_cold freq=2400000000.0 | 68.802 | 97.011 | met on the schematic |
| DC current of the power stage at the rated drive | at most 50 | 33.658 | mA | fast_cold freq=2400000000.0 | 24.405 | 33.658 | met on the schematic |
| Average output of the EVM signal, 4 dBm unless the model saturates below it | at least 3.99 | 4 | dBm | tt | 4 | 4 | met on the schematic |
| Peak available input of the EVM signal, within the rated +3 dBm | at most 3 | -11.025 | dBm | slow_hot | -12.481 | -11.025 | met on the schematic |
| Start-up after enable, fast devices at 85 C, both ends of both supplies | at most 1000 | 164.62 | ns | fast_cold temp=85 vdd=1.62 vdd_pa=1.9 | 146.54 | 164.62 | met on the schematic |
| Idle current settled after a 1 us supply ramp with EN tied high | at most 1000 | 66.386 | ns | slow_cold | 0 | 66.386 | met on the schematic |
| Idle current settled after a 100 us supply ramp with EN tied high | at most 1000 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Output at quiescent bias after enable, no oscillation | at most -60 | -149.23 | dBm | slow_hot | -166.99 | -149.23 | met on the schematic |
| Peak driver drain-source voltage through the enable edge at +3 dBm | at most 2.2 | 2.0751 | V | tt | 1.5936 | 2.0751 | met on the schematic |
| Peak power-device drain-source voltage through the enable edge at +3 dBm | at most 5 | 4.6026 | V | fast_cold | 3.5912 | 4.6026 | met on the schematic |
| VDD current over the last ten periods, 250 ns after the enable edge | at least 10 | 14.301 | mA | slow_cold | 14.301 | 20.96 | met on the schematic |
| EN falling to a supply current under 10 uA, averaged over carrier periods, at +3 dBm | at most 300 | 75 | ns | slow_hot | 30.417 | 75 | met on the schematic |
| Supply current with EN low | at most 10 | 0.0080037 | uA | slow_hot | 0.00048952 | 0.0080037 | met on the schematic (stretch) |

## Use

Two commands serve a fresh machine:

| Command      | What it does |
|--------------|--------------|
| `make sim`   | runs the carrier testbench at typical and 2.4 GHz and prints output power, gain, compression, DC power and PAE |
| `make check` | installs the Python packages it uses into `build/venv`, runs the tests, draws the power stage and driver (`make layout`), runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

Longer runs are make targets whose results are committed under `doc/`:

| Command            | What it does |
|--------------------|--------------|
| `make layout-plot` | picture of the drawn cells, `doc/layout.png` |
| `make crossings`   | each block's shortest testbench at the crossing corners, `doc/crossings.rst` |
| `make bracket`     | network, carrier, stability and coil testbenches with each of three coil laws, `doc/coil_bracket.rst` |
| `make losses`      | power lost in each part at 2.1, 2.4 and 2.7 GHz at tt, schematic and extracted, `doc/losses.rst` |
| `make bus-run`     | the extracted carrier with the drawn buses' resistance at slow_hot and at the band edges, `doc/bus_resistance.txt` and `doc/bus_resistance_edges.txt` |
| `make drive`       | output, gain, PAE and the model's AM-AM and AM-PM against drive at tt, `doc/drive.png` |
| `make band`        | output, PAE and harmonics from 2.0 to 2.8 GHz at tt and slow_hot, `doc/band.png` and `doc/band.rst` |
| `make waveforms`   | drain waveforms and harmonics of the datasheet |
| `make cpu`         | CPU time of each step, `doc/cpu_time.rst` |
| `make tables`      | datasheet tables of the last whole sign-off run |
| `make edges`       | enable and disable edges with the carrier applied at fast_cold and slow_cold, from the last whole sign-off run, `doc/edges.png` |

The band search (`scripts/band_search.py`, the carrier at the band edges for
candidate values of the matching passives) and the attempt runs
(`scripts/variant_runs.py`) are run by hand; their records are
`doc/band_search.txt` and the patches in `doc/attempts`.

CI runs `.ci/run`, which calls `make check`.

## Tools

The project needs the sign-off command `signoff`, ngspice 45, Magic, netgen,
KLayout and the SKY130 PDK under `$PDK_ROOT`, all installed on the build
machine, and Python 3 with numpy, scipy, matplotlib, scikit-rf and pytest,
which `make check` installs. The layout picture uses KLayout's own Python
module (`$PYTHON_EXE`). `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending
list, `signoff/pending`, which CI prints.

## Folders

| Folder      | Contents |
|-------------|----------|
| `circuits`  | SPICE subcircuits, one block a file |
| `layout`    | Magic scripts of the drawn power stage and driver |
| `benches`   | ngspice testbenches and the scripts that print their figures |
| `ccf_pa`    | Python measurement code (PAE, harmonics, gamma, Rollett K, start-up time) and the behavioural model with its EVM |
| `signoff`   | sign-off configurations, the locked limits, the pending list and the crossing corners |
| `tests`     | pytest tests, planted faults, test inputs (`cases`, `fixtures`) |
| `scripts`   | coil model fit, datasheet plots and tables, crossing, bracket, loss, bus-resistance and attempt runs |
| `doc`       | datasheet, design review, design failures |
