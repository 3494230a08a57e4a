# ccf_pa

ccf_pa is a 2.4 GHz single-ended continuous class-F power amplifier, hard IP
for the transmitter of a low-power SKY130 transceiver. It takes a carrier
from a 50 ohm source at RFIN and drives 50 ohm at RFOUT from 2.1 to 2.7 GHz.
The drain sees a series-parallel harmonic-tuned load: Ld resonates with the
power device's drain capacitance at 2f0, and L2 with C2 forms a series
resonance at 2f0, so the load is inductive at f0, low at 2f0 and high near
3f0. The design ports the load of the 25 to 35 GHz neutralized CCF PA of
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
on commit 6e28809 (2026-12-21), whose tree differed from the commit in comments
and documents only. The power stage and the driver are simulated from their
extracted layout (capacitance only), the bias, coils and passive blocks from
their schematic; signoff marks every row "on the schematic" because some blocks
stay schematic. The EVM rows come from the behavioural model, fitted at each
corner to a drive sweep of that same netlist. Its verdict was SIGNOFF OPEN: the
two rows still missed (load_z2 and load_z3) stand in `signoff/pending` with
their best figures and recorded attempts. pae_band is met by 0.16 point at
2.7 GHz on the capacitance-only extraction. With the drawn buses' and gate
resistance added (`make bus-run`) PAE at the band edges is 29.4% and 29.0%,
and with the bracketing coil laws of `make bracket` the band's least PAE is
29.2% and 28.9%; both cases stand in `signoff/pending` too (datasheet,
sections 12.2 and 13).
The column Where names the worst case by its corner, its carrier frequency in Hz
and, where it is not the rated 0 dBm, its input power. The drawn cells' own
configurations, `signoff/power_stage.toml` and `signoff/driver.toml`, ended
SIGNOFF PASS in the same run, and every planted fault was caught.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Saturated output into 50 ohm at 2.4 GHz, extracted core | at least 13 | 13.778 | dBm | slow_hot freq=2400000000.0 | 13.778 | 16.19 | met on the schematic |
| PAE at saturation, 2.1 to 2.7 GHz, extracted core | at least 30 | 30.202 | % | tt freq=2700000000.0 | 30.202 | 32.899 | met on the schematic |
| PAE at saturation at 2.4 GHz at every corner, extracted core | at least 22 | 30.074 | % | slow_hot freq=2400000000.0 | 30.074 | 34.892 | met on the schematic |
| Rollett K, minimum over 0.1 to 8 GHz at quiescent bias | at least 1 | 1.235 |  | slow_cold | 1.235 | 2.0121 | met on the schematic |
| Rollett \|Delta\|, maximum over 0.1 to 8 GHz at quiescent bias | at most 1 | 0.86598 |  | fast_cold | 0.70954 | 0.86598 | met on the schematic |
| Peak drain-source voltage of the power device at saturation, 2.1 to 2.7 GHz | at most 5 | 4.4771 | V | fast_cold freq=2400000000.0 | 3.3573 | 4.4771 | met on the schematic |
| DC power of driver, power stage and bias at saturation, 2.1 to 2.7 GHz | at most 110 | 97.968 | mW | tt freq=2250000000.0 | 92.219 | 97.968 | met on the schematic |
| EVM, 64-QAM with RRC 0.35 shaping at 4 dBm average output, from the model | at most -25 | -31.953 | dB | slow_hot | -32.771 | -31.953 | met on the schematic |
| Power gain at the rated drive at 2.4 GHz, typical corner | at least 13 | 15.174 | dB | tt freq=2400000000.0 | 15.174 | 15.174 | met on the schematic |
| Power gain at the rated drive at 2.4 GHz, every corner | at least 13 | 13.781 | dB | slow_hot freq=2400000000.0 | 13.781 | 16.193 | met on the schematic |
| Saturated output at 2.4 GHz over ten mismatch samples | at least 13 | 15.112 | dBm | tt freq=2400000000.0 sample 8 | 15.112 | 15.255 | met on the schematic |
| PAE at saturation at 2.4 GHz over ten mismatch samples | at least 30 | 32.758 | % | tt freq=2400000000.0 sample 1 | 32.758 | 33.064 | met on the schematic |
| Enable to power-stage idle current within 10% of its final value | at most 1000 | 176.3 | ns | slow_cold | 100.2 | 176.3 | met on the schematic |
| Start-up after enable over ten mismatch samples at the slow cold corner | at most 1000 | 183.58 | ns | slow_cold sample 8 | 162.22 | 183.58 | met on the schematic |
| Model against transistors on output 1 dB compression point | at most 0.5 | 0.066064 | dB | slow_cold | 0.0019954 | 0.066064 | met on the schematic |
| PAE at saturation at 2.4 GHz, typical corner | at least 40 | 32.899 | % | tt freq=2400000000.0 | 32.899 | 32.899 | missed on the schematic (stretch) |
| Saturated output at 2.0 and 2.8 GHz | at least 13 | 12.219 | dBm | slow_cold freq=2800000000.0 | 12.219 | 15.5 | missed on the schematic (stretch) |
| CCF gamma of the drain load at f0, intrinsic plane, typical | at most 0.2 | 0.18115 |  | tt freq=2100000000.0 | 0.033595 | 0.18115 | met on the schematic |
| CCF gamma of the drain load at f0, intrinsic plane, every corner | at most 0.25 | 0.1987 |  | slow_cold freq=2700000000.0 | 0.00044846 | 0.1987 | met on the schematic |
| Second-harmonic load magnitude, intrinsic plane | at most 14 | 23.021 | ohm | fast_cold freq=2100000000.0 | 4.2346 | 23.021 | missed on the schematic |
| Third-harmonic load magnitude, intrinsic plane | at least 60 | 30.086 | ohm | fast_cold freq=2100000000.0 | 30.086 | 90.658 | missed on the schematic |
| Quality factor of the coil model at 2.4 GHz | at least 9.9, at most 10.1 | 9.9998 |  | tt | 9.9998 | 9.9998 | met on the schematic |
| DC resistance of the coil model against its 2.4 GHz ESR | at most 5 | 2 | % | tt | 2 | 2 | met on the schematic |
| Real part of the admittance into the power-stage gate, 0.1 to 8 GHz | at least 0 | 1.0484 | mS | fast_cold | 1.0484 | 1.4137 | met on the schematic |
| Peak drain-source voltage of the driver device at the rated drive | at most 2.2 | 2.1578 | V | tt freq=2100000000.0 | 1.4675 | 2.1578 | met on the schematic |
| Peak drain-source voltage of the driver device over ten mismatch samples | at most 2.2 | 2.1531 | V | tt freq=2400000000.0 sample 1 | 2.0764 | 2.1531 | met on the schematic |
| Peak gate-drain voltage of the driver device at the rated drive | at most 2.2 | 1.7469 | V | slow_hot freq=2100000000.0 | 1.2467 | 1.7469 | met on the schematic |
| Peak drain-source voltage of the power device at +3 dBm input | at most 5 | 4.4795 | V | fast_cold freq=2400000000.0 pin_dbm=3 | 4.3937 | 4.4795 | met on the schematic |
| Peak drain-source voltage of the driver device at +3 dBm input | at most 2.2 | 2.0847 | V | fast_cold freq=2100000000.0 pin_dbm=3 | 1.8227 | 2.0847 | met on the schematic |
| Peak gate-drain voltage of the driver device at +3 dBm input | at most 2.2 | 1.977 | V | fast_cold freq=2100000000.0 pin_dbm=3 | 1.6378 | 1.977 | met on the schematic |
| Compression at the rated drive, 2.4 GHz, defines saturation | at least 2 | 7.171 | dB | tt freq=2400000000.0 | 7.171 | 7.171 | met on the schematic |
| Output change between the last two windows of ten periods | at most 0.05 | 0.0068506 | dB | fast_cold freq=2400000000.0 | 0.0017228 | 0.0068506 | met on the schematic |
| Peak drain current of the power device at the rated drive | at most 150 | 97.528 | mA | fast_cold freq=2400000000.0 | 64.494 | 97.528 | met on the schematic |
| DC current of the power stage at the rated drive | at most 50 | 32.503 | mA | fast_cold freq=2400000000.0 | 22.9 | 32.503 | met on the schematic |
| Average output of the EVM signal, 4 dBm unless the model saturates below it | at least 3.99 | 4 | dBm | tt | 4 | 4 | met on the schematic |
| Peak available input of the EVM signal, within the rated +3 dBm | at most 3 | -10.866 | dBm | slow_hot | -12.433 | -10.866 | met on the schematic |
| Start-up after enable, fast devices at 85 C, both ends of both supplies | at most 1000 | 85.773 | ns | fast_cold temp=85 vdd=1.62 vdd_pa=1.9 | 52.86 | 85.773 | met on the schematic |
| Idle current settled after a 1 us supply ramp with EN tied high | at most 1000 | 33.464 | ns | slow_cold | 0 | 33.464 | met on the schematic |
| Idle current settled after a 100 us supply ramp with EN tied high | at most 1000 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Output at quiescent bias after enable, no oscillation | at most -60 | -166.99 | dBm | tt | -166.99 | -166.99 | met on the schematic |
| Supply current with EN low | at most 10 | 0.0082619 | uA | slow_hot | 0.00063496 | 0.0082619 | met on the schematic (stretch) |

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
