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
that CI's `.ci/run` made on a clean clone of commit 94808ff (2026-12-21). The
power stage and the driver are simulated from their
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
| Saturated output into 50 ohm at 2.4 GHz, extracted core | at least 13 | 13.759 | dBm | slow_hot freq=2400000000.0 | 13.759 | 16.175 | met on the schematic |
| PAE at saturation, 2.1 to 2.7 GHz, extracted core | at least 30 | 30.162 | % | tt freq=2700000000.0 | 30.162 | 32.929 | met on the schematic |
| PAE at saturation at 2.4 GHz at every corner, extracted core | at least 22 | 30.057 | % | slow_hot freq=2400000000.0 | 30.057 | 34.967 | met on the schematic |
| Rollett K, minimum over 0.1 to 8 GHz at quiescent bias | at least 1 | 1.2329 |  | slow_cold | 1.2329 | 2.0009 | met on the schematic |
| Rollett \|Delta\|, maximum over 0.1 to 8 GHz at quiescent bias | at most 1 | 0.86607 |  | fast_cold | 0.70875 | 0.86607 | met on the schematic |
| Peak drain-source voltage of the power device at saturation, 2.1 to 2.7 GHz | at most 5 | 4.467 | V | fast_cold freq=2400000000.0 | 3.3418 | 4.467 | met on the schematic |
| DC power of driver, power stage and bias at saturation, 2.1 to 2.7 GHz | at most 110 | 97.477 | mW | tt freq=2250000000.0 | 91.686 | 97.477 | met on the schematic |
| EVM, 64-QAM with RRC 0.35 shaping at 4 dBm average output, from the model | at most -25 | -31.921 | dB | slow_hot | -32.683 | -31.921 | met on the schematic |
| Power gain at the rated drive at 2.4 GHz, typical corner | at least 13 | 15.158 | dB | tt freq=2400000000.0 | 15.158 | 15.158 | met on the schematic |
| Power gain at the rated drive at 2.4 GHz, every corner | at least 13 | 13.762 | dB | slow_hot freq=2400000000.0 | 13.762 | 16.177 | met on the schematic |
| Saturated output at 2.4 GHz over ten mismatch samples | at least 13 | 15.059 | dBm | tt freq=2400000000.0 sample 4 | 15.059 | 15.277 | met on the schematic |
| PAE at saturation at 2.4 GHz over ten mismatch samples | at least 30 | 32.755 | % | tt freq=2400000000.0 sample 9 | 32.755 | 33.042 | met on the schematic |
| Enable to power-stage idle current within 10% of its final value | at most 1000 | 254.86 | ns | slow_cold | 139.28 | 254.86 | met on the schematic |
| Start-up after enable over ten mismatch samples at the slow cold corner | at most 1000 | 260.02 | ns | slow_cold sample 4 | 247.02 | 260.02 | met on the schematic |
| Model against transistors on output 1 dB compression point | at most 0.5 | 0.060983 | dB | slow_cold | 0.0032408 | 0.060983 | met on the schematic |
| PAE at saturation at 2.4 GHz, typical corner | at least 40 | 32.929 | % | tt freq=2400000000.0 | 32.929 | 32.929 | missed on the schematic (stretch) |
| Saturated output at 2.0 and 2.8 GHz | at least 13 | 12.132 | dBm | slow_cold freq=2800000000.0 | 12.132 | 15.453 | missed on the schematic (stretch) |
| CCF gamma of the drain load at f0, intrinsic plane, typical | at most 0.2 | 0.18115 |  | tt freq=2100000000.0 | 0.033595 | 0.18115 | met on the schematic |
| CCF gamma of the drain load at f0, intrinsic plane, every corner | at most 0.25 | 0.1987 |  | slow_cold freq=2700000000.0 | 0.00044847 | 0.1987 | met on the schematic |
| Second-harmonic load magnitude, intrinsic plane | at most 14 | 23.021 | ohm | fast_cold freq=2100000000.0 | 4.2346 | 23.021 | missed on the schematic |
| Third-harmonic load magnitude, intrinsic plane | at least 60 | 30.086 | ohm | fast_cold freq=2100000000.0 | 30.086 | 90.658 | missed on the schematic |
| Quality factor of the coil model at 2.4 GHz | at least 9.9, at most 10.1 | 9.9998 |  | tt | 9.9998 | 9.9998 | met on the schematic |
| DC resistance of the coil model against its 2.4 GHz ESR | at most 5 | 2 | % | tt | 2 | 2 | met on the schematic |
| Real part of the admittance into the power-stage gate, 0.1 to 8 GHz | at least 0 | 1.0484 | mS | fast_cold | 1.0484 | 1.4137 | met on the schematic |
| Peak drain-source voltage of the driver device at the rated drive | at most 2.2 | 2.1433 | V | tt freq=2100000000.0 | 1.4547 | 2.1433 | met on the schematic |
| Peak drain-source voltage of the driver device over ten mismatch samples | at most 2.2 | 2.1555 | V | tt freq=2400000000.0 sample 10 | 2.0329 | 2.1555 | met on the schematic |
| Peak gate-drain voltage of the driver device at the rated drive | at most 2.2 | 1.7414 | V | slow_hot freq=2100000000.0 | 1.242 | 1.7414 | met on the schematic |
| Peak drain-source voltage of the power device at +3 dBm input | at most 5 | 4.4671 | V | fast_cold freq=2400000000.0 pin_dbm=3 | 4.3804 | 4.4671 | met on the schematic |
| Peak drain-source voltage of the driver device at +3 dBm input | at most 2.2 | 2.0617 | V | fast_cold freq=2100000000.0 pin_dbm=3 | 1.8003 | 2.0617 | met on the schematic |
| Peak gate-drain voltage of the driver device at +3 dBm input | at most 2.2 | 1.9654 | V | fast_cold freq=2100000000.0 pin_dbm=3 | 1.6285 | 1.9654 | met on the schematic |
| Compression at the rated drive, 2.4 GHz, defines saturation | at least 2 | 7.1776 | dB | tt freq=2400000000.0 | 7.1776 | 7.1776 | met on the schematic |
| Output change between the last two windows of ten periods | at most 0.05 | 0.0067765 | dB | fast_cold freq=2400000000.0 | 0.0017286 | 0.0067765 | met on the schematic |
| Peak drain current of the power device at the rated drive | at most 150 | 97.224 | mA | fast_cold freq=2400000000.0 | 63.841 | 97.224 | met on the schematic |
| DC current of the power stage at the rated drive | at most 50 | 32.478 | mA | fast_cold freq=2400000000.0 | 22.784 | 32.478 | met on the schematic |
| Average output of the EVM signal, 4 dBm unless the model saturates below it | at least 3.99 | 4 | dBm | tt | 4 | 4 | met on the schematic |
| Peak available input of the EVM signal, within the rated +3 dBm | at most 3 | -10.855 | dBm | slow_hot | -12.422 | -10.855 | met on the schematic |
| Start-up after enable, fast devices at 85 C, both ends of both supplies | at most 1000 | 169.71 | ns | fast_cold temp=85 vdd=1.62 vdd_pa=1.9 | 149.21 | 169.71 | met on the schematic |
| Idle current settled after a 1 us supply ramp with EN tied high | at most 1000 | 101.34 | ns | slow_cold | 0 | 101.34 | met on the schematic |
| Idle current settled after a 100 us supply ramp with EN tied high | at most 1000 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Output at quiescent bias after enable, no oscillation | at most -60 | -142.12 | dBm | slow_hot | -166.99 | -142.12 | met on the schematic |
| Peak driver drain-source voltage through the enable edge at +3 dBm | at most 2.2 | 2.0714 | V | tt | 1.4813 | 2.0714 | met on the schematic |
| Peak power-device drain-source voltage through the enable edge at +3 dBm | at most 5 | 4.5483 | V | fast_cold | 3.4149 | 4.5483 | met on the schematic |
| VDD current over the last ten periods, 250 ns after the enable edge | at least 10 | 12.869 | mA | slow_cold | 12.869 | 20.745 | met on the schematic |
| EN falling to a supply current under 10 uA, averaged over carrier periods, at +3 dBm | at most 300 | 65.833 | ns | slow_hot | 29.583 | 65.833 | met on the schematic |
| Supply current with EN low | at most 10 | 0.0079516 | uA | slow_hot | 0.00045974 | 0.0079516 | met on the schematic (stretch) |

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
