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
in a CI run of `.ci/run` on a clean clone of commit @@COMMIT (2026-12-21) with an empty
HOME. The power stage and the driver are simulated from their extracted layout
(capacitance only), the bias, coils and passive blocks from their schematic;
signoff marks every row "on the schematic" because some blocks stay schematic.
The EVM row comes from the behavioural model, fitted at each corner to a drive
sweep of that same netlist. Its verdict was SIGNOFF OPEN: the three rows still
missed (pae_band, load_z2 and load_z3) stand in `signoff/pending` with their best
figures and recorded attempts.
The column Where names the worst case by its corner, its carrier frequency in Hz
and, where it is not the rated 0 dBm, its input power. The drawn cells' own
configurations, `signoff/power_stage.toml` and `signoff/driver.toml`, ended
SIGNOFF PASS in the same run, and every planted fault was caught.

@@TABLE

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
| `make bus-run`     | the extracted carrier with the drawn buses' resistance, `doc/bus_resistance.txt` |
| `make drive`       | output, gain, PAE and the model's AM-AM and AM-PM against drive at tt, `doc/drive.png` |
| `make band`        | output, PAE and harmonics from 2.0 to 2.8 GHz at tt and slow_hot, `doc/band.png` and `doc/band.rst` |
| `make waveforms`   | drain waveforms and harmonics of the datasheet |
| `make cpu`         | CPU time of each step, `doc/cpu_time.rst` |
| `make tables`      | datasheet tables of the last whole sign-off run |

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
