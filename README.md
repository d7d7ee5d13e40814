# drytrim

drytrim is a second-order continuous-time delta-sigma modulator hard macro on IHP SG13G2, built for the telemetry
ADC of a power-management chip. It turns a differential input of 400 mV peak-to-peak full scale into a 1-bit stream
at 12.8 MHz, aiming at 62 dB SNDR in a 50 kHz band, from a 1.2 V supply (1.08 to 1.32 V) over -40 to 105 C.

Each of its two gm-C integrators is a degenerated NMOS-pair OTA whose output conductance is cancelled by a
negative-resistance load (NRL): a current-fed, cross-coupled PMOS cell whose head current is set by a gate voltage Va.
int1 is a folded cascode with cascoded NMOS sinks, and int2 is still the first cut's telescopic cascode.
Va comes from a 4-bit rppd ladder on TRIM[3:0] that hangs from the supply and is fed by a copy of the reference
current, so VDD - Va does not follow the supply. The code is chosen once at 27 C and 1.2 V and held.

```
 INP/INN --> INT1 --x1--> INT2 --x2--> CMP (StrongARM + SR) --q--> SEQ --> DOUT, READY
  1 k/side    ^  Gm1,C1     ^  Gm2,C2         ^ CLK (NOR2 with PD)    |
              +-- I_dac1 ---+--- I_dac2 <---- DAC <------ q          |
 REF (beta multiplier, start-up, bias_good, supply_good) --> bias     | reset = PD or not (bias_good and supply_good)
 LADDER (replica, rppd, TRIM[3:0]) --> Va, gate of each NRL head
```

## Results

Every figure below is from the schematic (hand-written cells with estimated wire loads; no layout is drawn yet),
from the whole `signoff run signoff/drytrim.toml` made before this release of the files, in build/signoff-full.
A row marked "pending" is unmet and stands in signoff/pending with its reason.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| int1 DC gain after trim (dB) | >= 40 | 44.8 | 47.7 | 39.2 | pending (fast) |
| int1 net output conductance (nS) | > 0 | 113.6 | 75.3 | 236.7 | met |
| int1 net output conductance, 5 mismatch samples (nS) | > 0 | 103 to 116 | | | met |
| int1 excess phase (deg) | <= 3 | 0.35 | 0.26 | 0.65 | met |
| int2 net output conductance (nS) | > 0 | 95.4 | 41.4 | 338.3 | met |
| CMFB phase margin, int1 / int2 (deg) | >= 45 | 62.8 / 59.0 | 65.6 / 61.3 | 61.1 / 59.9 | met |
| Reference start-up, PD release / 100 us ramp (us) | <= 2 | 0.58 / 0 | 1.17 / 0 | 0.36 / 0 | met |
| PD falling to READY, PD release / supply ramp (us) | <= 5 | 2.83 / 2.28 | 3.06 / 2.52 | 2.67 / 2.44 | met |
| READY margin after settling (us) | >= 0 | 2.08 / 2.25 | 1.27 / 1.39 | 1.74 / 2.44 | met |
| Power-down current, CLK running (uA) | <= 1 | 0.024 | 0.000 | 1.042 | pending (fast) |
| Active current (mA) | <= 0.75 | 0.168 | | | met |
| Staircase against ideal (%FS) | <= 2 | 1.10 (5 mismatch samples: up to 3.11, one run stopped) | 3.72 (no row) | 1.71 (no row) | met at tt; samples pending |
| Staircase against best line (%FS) | <= 1 | 0.02 | 0.02 | 0.06 | met |
| SNDR at -6 dBFS (dB, model) | >= 62 | | | | pending (model not built) |

Further figures of the same run: trim code 4 (tt), 3 (slow) and 6 (fast); V_FS = I_dac1/Gm1 of 0.208 V (tt),
0.233 V (slow) and 0.188 V (fast); int1's output common mode V(VCM) of 0.74 V, 0.60 V and 0.85 V. READY stays
low with VDD held at 0.8 V at every corner. At ff, 105 C and 1.08 V READY never rises, because V(VCM) sits
0.23 V below the supply and supply_good waits for 0.31 V (pending). The project's own rows that hold the 27 C code
over -40 and 105 C at 1.08 and 1.32 V are unmet (see signoff/pending).

A staircase run at slow takes about 24 minutes on one thread, over the 14 minutes budgeted, because the whole
circuit needs ngspice's largest step held at 0.5 ns (see the design failure note on the supply decoupling).

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 to 1.32 V |
| INP, INN | analog input | 400 mV peak-to-peak differential full scale, 0.7 V common mode, driven through 1 kohm per side |
| CLK | input | 12.8 MHz, 50% duty |
| PD | input | power-down, active high, asynchronous |
| TRIM[3:0] | input | NRL trim code, static, changed only while PD is high |
| DOUT | output | bit stream, 1 means INP above INN, retimed on the falling edge of CLK, 0 while PD is high |
| READY | output | rises once the loop has settled after PD falls, falls at once when PD rises |

The bit-stream mean is m = (V(INP) - V(INN)) / V_FS with V_FS = I_dac1/Gm1, 0.2 V at typical.

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice with its d_cosim library, Yosys, Icarus Verilog, KLayout,
Python 3 with numpy, pytest and klayout, and `signoff`, the
sign-off command installed on the design machines. `signoff` is the project's sign-off: only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | synthesises the sequencer and runs the staircase at the typical corner, printing the three step means and their errors |
| `make test` | runs the Python tests, then `signoff run` on each configuration in `signoff/` |
| `make layout` | draws int1 into build/gds/int1.gds and measures its substrate-tie distance and wide-metal spaces |
| `make layout-png` | redraws doc/int1-layout.png from the GDS |
| `make loop` | checks the loop coefficients and swings in a discrete-time loop |
| `bash .ci/run` | installs what the checks use, builds from source and runs `make test` |

While you design, run one bench at one corner with `signoff sim signoff/drytrim.toml BENCH --corner tt`.

## Design notes

The loop is a cascade of integrators with distributed feedback and a non-return-to-zero DAC, with c1 = Gm1/(C1 fs) =
0.15, c2 = 0.5 and I_dac2 = 0.225 Gm2 V_FS. `make loop` runs the loop in discrete time: with ideal integrators it
gives 83.5 dB SNDR at -6 dBFS in 16384 clocks, with the first-integrator state peaking at 77 mV and the second at
68 mV (loop check, model).

The trim code is chosen at 27 C and 1.2 V for the process corner. The bench measures int1's leak G_net at all 16
codes with the outputs forced, and G_p once with the NRL heads held off, and picks the code whose
r = 1 - G_net/G_p is nearest 0.62 without exceeding 0.65. A fit of the head law to the leaks is printed with its
residual. Production cannot hold the heads off without a test mode, and how the leak is read from the bit stream is
not yet written (see signoff/pending).

int1's output common mode comes from the lower of an NRL replica and a fold-plus-cascode clamp, and its bias is the
reference's zero-TC current, so that G_p follows neither supply nor temperature. doc/headroom.md gives the stack and
its window at 1.08 V.

The sequencer holds the integrators shorted for 12 clocks after its reset is released and synchronised, runs the
loop for 20 more clocks, then raises READY. Its reset is PD or not (bias_good and supply_good). supply_good compares
int1's common-mode reference with an NMOS-side replica of the room that the sinks and int2's tails need, and also
requires VDD above about 0.9 to 0.95 V (doc/ref-supply-good.md).

The staircase runs the sequencer's synthesised gate netlist in Icarus through ngspice's d_cosim, while the wake and
supply benches keep it on transistors (doc/simulation-time.md). Every whole-circuit run uses KLU and a 2 ns largest
step.

int1 is drawn by layout/int1.py, which reads int1's subcircuit and places the kit's PCells one at a time, with the
matched pairs in ABBA units and every net routed on its own track (generated, not hand-drawn). The layout is
compared with int1's schematic less its estimated wire loads. signoff/int1.toml judges its DRC, LVS and the excess
phase of the extracted int1 alone. In signoff/drytrim.toml int1 is still the schematic with estimated wire loads,
because its benches probe int1's devices by name and the extracted netlist renumbers them (see signoff/pending).

![int1 layout](doc/int1-layout.png)

Each design failure met so far has a note in doc/failures/, and the review of the plan is in doc/design_review.rst.

## Layout of the project

| Path | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; cells/wires/ holds each block's estimated wire loads |
| rtl/ | the wake-up sequencer in SystemVerilog |
| benches/ | the benches that signoff runs |
| drytrim/ | the simulation runner, measurements and trim rule that the benches share |
| scripts/ | sequencer synthesis, its SPICE netlister, and the loop check |
| layout/ | the int1 layout generator, its picture, and the kit-rule measurement |
| signoff/ | the configuration, its locked limits and the list of open items |
| doc/ | the design review, the headroom table, supply_good, simulation time, and the notes on design failures |
| tests/ | Python tests, planted faults (tests/faults) and the project's own test inputs (tests/cases) |
