# ccf_pa

ccf_pa is a 2.4 GHz single-ended continuous class-F power amplifier, hard IP
for the transmitter of a low-power SKY130 transceiver. It takes a carrier
from a 50 ohm source at RFIN and drives 50 ohm at RFOUT from 2.1 to 2.7 GHz.
The drain sees a series-parallel harmonic-tuned load: Ld resonates with the
power device's drain capacitance at 2f0, and L2 with C2 forms a series
resonance at 2f0, so the load is inductive at f0, low at 2f0 and high near
3f0. The design ports the load of the 25 to 35 GHz neutralized CCF PA of
Ali et al. (IEEE TCAS-I, 2019, section III.A) from 65 nm at 30 GHz to
SKY130 at 2.4 GHz, without its neutralization transformer.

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
`doc/datasheet.rst`.

## Results

The table below is `spec/table.md` of the sign-off run `signoff run signoff/ccf_pa.toml`
on commit RUNCOMMIT (2026-12-20). The power stage and the driver are simulated
from their extracted layout (capacitance only), the bias, coils and passive
blocks from their schematic; signoff marks every row "on the schematic"
because some blocks stay schematic. The model is not built yet. Its verdict was
SIGNOFF OPEN: the rows still missed, and every part not built yet, stand in
`signoff/pending`. The column Where names the worst case by its corner, its
carrier frequency in Hz and, where it is not the rated 0 dBm, its input power.
The drawn cells' own configurations, `signoff/power_stage.toml` and
`signoff/driver.toml`, ended SIGNOFF PASS on the same commit.

RESULTS_TABLE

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
| `make bracket`     | network, carrier and stability with a flat-Q coil against the design's coil, `doc/coil_bracket.rst` |
| `make bus-run`     | the extracted carrier with the drawn buses' resistance, `doc/bus_resistance.txt` |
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
| `ccf_pa`    | Python measurement code (PAE, harmonics, gamma, Rollett K, start-up time) |
| `signoff`   | sign-off configurations, the locked limits, the pending list and the crossing corners |
| `tests`     | pytest tests, planted faults, test inputs (`cases`, `fixtures`) |
| `scripts`   | coil model fit, datasheet plots and tables, crossing, bracket and bus-resistance runs |
| `doc`       | datasheet, design review, design failures |
