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
            VDD (1.62-1.98 V)                              VDD_PA (1.9-2.3 V)
              |                                                  |
   RFIN --[ driver ]--DRV--[ interstage ]--G--[ power_stage ]--D--[ output_network ]-- RFOUT
              |                                |                 (Ld, L2-C2, match, decoupling)
   EN ---[ bias ]------VBD (driver gate)       VG (gate bias, through Rg)
```

Every block is a hand-written SPICE subcircuit under `circuits/`, named in the
top cell `circuits/ccf_pa.spice`. The datasheet is `doc/datasheet.rst`.

## Results

The table below is `spec/table.md` of the sign-off run `signoff run signoff/ccf_pa.toml`
on commit 01256c0 (2026-12-20). Every figure is from the schematic at transistor
level; no layout has been extracted and the model is not built yet, so the rows
that name an extracted core are judged on the schematic. Its verdict was
SIGNOFF OPEN: the rows still missed, and every part not built yet, stand in
`signoff/pending`. The column Where names the worst case by its corner, its
carrier frequency in Hz and, where it is not the rated 0 dBm, its input power.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Saturated output into 50 ohm at 2.4 GHz, extracted core | at least 13 | 13.208 | dBm | slow_hot freq=2400000000.0 | 13.208 | 16.165 | met on the schematic |
| PAE at saturation, 2.1 to 2.7 GHz, extracted core | at least 30 | 26.441 | % | tt freq=2100000000.0 | 26.441 | 32.3 | missed on the schematic |
| PAE at saturation at 2.4 GHz at every corner, extracted core | at least 22 | 28.028 | % | slow_hot freq=2400000000.0 | 28.028 | 34.757 | met on the schematic |
| Rollett K, minimum over 0.1 to 8 GHz at quiescent bias | at least 1 | 1.3275 |  | slow_cold | 1.3275 | 1.5441 | met on the schematic |
| Rollett \|Delta\|, maximum over 0.1 to 8 GHz at quiescent bias | at most 1 | 0.91034 |  | fast_cold | 0.83469 | 0.91034 | met on the schematic |
| Peak drain-source voltage of the power device at saturation, 2.1 to 2.7 GHz | at most 5 | 4.4904 | V | fast_cold freq=2100000000.0 | 3.1847 | 4.4904 | met on the schematic |
| DC power of driver, power stage and bias at saturation, 2.1 to 2.7 GHz | at most 110 | 95.816 | mW | tt freq=2100000000.0 | 88.1 | 95.816 | met on the schematic |
| EVM, 64-QAM with RRC 0.35 shaping at 4 dBm average output, from the model | at most -25 |  | dB |  |  |  | not measured |
| Power gain at the rated drive at 2.4 GHz, typical corner | at least 13 | 14.923 | dB | tt freq=2400000000.0 | 14.923 | 14.923 | met on the schematic |
| Power gain at the rated drive at 2.4 GHz, every corner | at least 13 | 13.209 | dB | slow_hot freq=2400000000.0 | 13.209 | 16.166 | met on the schematic |
| Saturated output at 2.4 GHz over ten mismatch samples | at least 13 | 14.868 | dBm | tt freq=2400000000.0 sample 7 | 14.868 | 14.972 | met on the schematic |
| PAE at saturation at 2.4 GHz over ten mismatch samples | at least 30 | 32.127 | % | tt freq=2400000000.0 sample 6 | 32.127 | 32.472 | met on the schematic |
| Enable to power-stage idle current within 10% of its final value | at most 1000 | 125.26 | ns | slow_hot | 70.101 | 125.26 | met on the schematic |
| Start-up after enable over ten mismatch samples at the slow cold corner | at most 1000 | 110.05 | ns | slow_cold sample 5 | 106.32 | 110.05 | met on the schematic |
| Model against transistors on output 1 dB compression point | at most 0.5 |  | dB |  |  |  | not measured |
| PAE at saturation at 2.4 GHz, typical corner | at least 40 | 32.3 | % | tt freq=2400000000.0 | 32.3 | 32.3 | missed on the schematic (stretch) |
| Saturated output at 2.0 and 2.8 GHz | at least 13 | 12.013 | dBm | slow_hot freq=2800000000.0 | 12.013 | 15.663 | missed on the schematic (stretch) |
| CCF gamma of the drain load at f0, intrinsic plane, typical | at most 0.2 | 0.13703 |  | tt freq=2100000000.0 | 0.018326 | 0.13703 | met on the schematic |
| CCF gamma of the drain load at f0, intrinsic plane, every corner | at most 0.25 | 0.21494 |  | slow_cold freq=2700000000.0 | 0.018326 | 0.21494 | met on the schematic |
| Second-harmonic load magnitude, intrinsic plane | at most 14 | 23.503 | ohm | fast_cold freq=2100000000.0 | 2.7054 | 23.503 | missed on the schematic |
| Third-harmonic load magnitude, intrinsic plane | at least 60 | 35.344 | ohm | fast_cold freq=2100000000.0 | 35.344 | 98.131 | missed on the schematic |
| Real part of the admittance into the power-stage gate, 0.1 to 8 GHz | at least 0 | 2.2827 | mS | slow_cold | 2.2827 | 3.0346 | met on the schematic |
| Peak drain-source voltage of the driver device at the rated drive | at most 2.2 | 2.3012 | V | fast_cold freq=2700000000.0 | 1.3886 | 2.3012 | missed on the schematic |
| Peak gate-drain voltage of the driver device at the rated drive | at most 2.2 | 1.7707 | V | fast_cold freq=2400000000.0 | 1.2758 | 1.7707 | met on the schematic |
| Peak drain-source voltage of the power device at +3 dBm input | at most 5 | 4.5329 | V | fast_cold freq=2100000000.0 pin_dbm=3 | 4.3987 | 4.5329 | met on the schematic |
| Peak drain-source voltage of the driver device at +3 dBm input | at most 2.2 | 2.3174 | V | fast_cold freq=2700000000.0 pin_dbm=3 | 1.6662 | 2.3174 | missed on the schematic |
| Peak gate-drain voltage of the driver device at +3 dBm input | at most 2.2 | 2.0494 | V | fast_cold freq=2400000000.0 pin_dbm=3 | 1.6865 | 2.0494 | met on the schematic |
| Compression at the rated drive, 2.4 GHz, defines saturation | at least 2 | 7.7412 | dB | tt freq=2400000000.0 | 7.7412 | 7.7412 | met on the schematic |
| Output change between the last two windows of ten periods | at most 0.05 | 0.0012933 | dB | slow_cold freq=2400000000.0 | 3.6919e-06 | 0.0012933 | met on the schematic |
| Peak drain current of the power device at the rated drive | at most 150 | 92.541 | mA | fast_cold freq=2100000000.0 | 64.608 | 92.541 | met on the schematic |
| DC current of the power stage at the rated drive | at most 50 | 33.859 | mA | fast_cold freq=2400000000.0 | 22.016 | 33.859 | met on the schematic |
| Idle current settled after a 1 us supply ramp with EN tied high | at most 1000 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Idle current settled after a 100 us supply ramp with EN tied high | at most 1000 | 0 | ns | tt | 0 | 0 | met on the schematic |
| Output at quiescent bias after enable, no oscillation | at most -60 | -161.88 | dBm | slow_hot | -166.99 | -161.88 | met on the schematic |
| Supply current with EN low | at most 10 | 0.0111 | uA | slow_hot | 0.00046698 | 0.0111 | met on the schematic (stretch) |

## Use

Two commands serve a fresh machine:

| Command      | What it does |
|--------------|--------------|
| `make sim`   | runs the carrier testbench at typical and 2.4 GHz and prints output power, gain, compression, DC power and PAE |
| `make check` | installs the Python packages it uses into `build/venv`, runs the tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

`make waveforms` redraws the drain waveforms of the datasheet and `make cpu`
remeasures the CPU time of each testbench. CI runs `.ci/run`, which calls
`make check`.

## Tools

The project needs the sign-off command `signoff`, ngspice 45 and the SKY130
PDK under `$PDK_ROOT`, all installed on the build machine, and Python 3
with numpy, scipy, matplotlib, scikit-rf and pytest, which `make check`
installs. `signoff run` ends with one verdict line, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that every failing item is on the pending
list, `signoff/pending`, which CI prints.

## Folders

| Folder      | Contents |
|-------------|----------|
| `circuits`  | SPICE subcircuits, one block a file |
| `benches`   | ngspice testbenches and the scripts that print their figures |
| `ccf_pa`    | Python measurement code (PAE, harmonics, gamma, Rollett K, start-up time) |
| `signoff`   | sign-off configuration, the locked limits and the pending list |
| `tests`     | pytest tests, planted faults, test inputs (`cases`, `fixtures`) |
| `scripts`   | datasheet plots and tables |
| `doc`       | datasheet, design review, design failures |
