# drytrim

drytrim is a second-order continuous-time delta-sigma modulator hard macro on IHP SG13G2, built for the telemetry
ADC of a power-management chip. It turns a differential input of 400 mV peak-to-peak full scale into a 1-bit stream
at 12.8 MHz, aiming at 62 dB SNDR in a 50 kHz band, from a 1.2 V supply (1.08 to 1.32 V) over -40 to 105 C.

Each of its two gm-C integrators is a degenerated NMOS-pair OTA whose output conductance is cancelled by a
negative-resistance load (NRL): a current-fed, cross-coupled PMOS cell whose head current is set by a gate voltage Va.
Both are folded cascodes with cascoded NMOS sinks, int2 at about a quarter of int1's current.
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

The figures below are from one clean-clone run of `.ci/run` on commit 86dad9c on two cores (its `signoff run
signoff/drytrim.toml`, 102 minutes 36 seconds for the whole run), and the int1-alone figures from
`signoff run signoff/int1.toml` in the same run. A clean-clone run of commit ec22301, with the same benches, gave
the same figures on eight cores in 26 minutes 46 seconds.
The int1, int2 and cmfb benches simulate the extracted int1 (marked "extracted"), with every other cell from the
schematic. The whole-circuit benches (wake, supply and stair) simulate every cell from the schematic, int1 without
its estimated wire loads and the other cells with theirs. A row marked "pending" is unmet and stands in
signoff/pending with its reason. The four crossings beyond the sign-off corners are in doc/crossings.md.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| int1 DC gain after trim (dB, extracted) | >= 40 | 64.9 | 64.9 | 58.7 | met |
| int1 net output conductance (nS, extracted) | > 0 | 11.6 | 11.1 | 24.4 | met |
| int1 excess phase (deg, lag, extracted) | <= 3 | 0.173 | 0.064 | 0.313 | met |
| int1 excess phase alone (deg, extracted) | <= 3 | 0.177 | 0.069 | 0.314 | met |
| int1 least G_net over the 12 crossings (nS, extracted) | > 0 | 4.05 | 4.57 | 5.62 | met |
| int1 least gain over the crossings (dB, extracted) | >= 40 | 56.9 | 56.7 | 55.3 | met |
| int1 r over the crossings (extracted) | 0.3 to 0.85 | 0.422 to 0.836 | 0.407 to 0.800 | 0.367 to 0.793 | met |
| int1 least stack margin over the crossings (mV, extracted) | >= 25 | 31.7 | 26.6 | 28.1 | met |
| int1 input-referred noise, 50 kHz (uV, .noise estimate, extracted) | <= 28 | 97.3 | 89.5 | 107.9 | pending |
| int1 largest code step in r (%, extracted) | <= 10 | 8.18 | 8.07 | 8.20 | met |
| V_FS = I_dac1/Gm1 (V, extracted) | 0.198 to 0.202 at tt | 0.2008 | 0.2181 | 0.1876 | met |
| int1 G_net in five mismatch samples (nS, extracted) | > 0 | 11.2 to 12.1 | | | met |
| int2 net output conductance (nS) | > 0 | 18.3 | 18.9 | 22.9 | met |
| int2 least gain over the crossings (dB) | >= 30 | 50.9 | 50.2 | 50.8 | met |
| int2 largest r2 over the crossings | <= 0.6 | 0.414 | 0.375 | 0.424 | met |
| int2 G_net at -40 C, 1.32 V in five mismatch samples (nS) | > 0 | 12.7 to 13.3 | | | met |
| CMFB phase margin, int1 / int2 (deg) | >= 45 | 49.7 / 64.4 | 59.1 / 66.4 | 48.9 / 63.2 | met |
| DAC boost loops / reference loop margin (deg) | >= 45 | 89.4, 73.7 / 89.6 | 88.5, 73.6 / 89.6 | 89.6, 73.7 / 89.8 | met |
| DAC edge error floor over 0.1 to 100 mV (dB) | >= 67.9 | 88.0 | 81.4 | 91.1 | met |
| Latest DAC edge after the sampling edge (ns) | <= 3.9 | 1.87 | 3.04 | 1.41 | met |
| Reference start-up, PD release / ramp from 1.08 V (us) | <= 2 | 0.68 / 0 | 1.27 / 0 | 0.35 / 0 | met |
| PD falling to READY, release / supply ramp (us) | <= 5 | 2.75 / 2.13 | 2.91 / 2.75 | 2.67 / 2.13 | met |
| PD falling to READY at ff, 105 C, 1.08 V (us) | <= 5 | | | 2.60 to 2.67 | met |
| States settled before READY, least of both cases (us of margin) | >= 0 | 0.75 | -0.20 | 0.15 | pending (slow) |
| Power-down current, CLK running (uA) | <= 1 | 0.048 | 0.007 | 0.537 | met |
| Active current (mA) | <= 0.75 | 0.169 | | | met (stated at tt) |
| Staircase against ideal (%FS), nominal / worst of five mismatch samples, each trimmed on its own die | <= 2 | 0.12 / 1.04 | | | met (stated at tt) |
| Staircase against its best line (%FS) | <= 1 | 0.020 | 0.020 | 0.000 | met |
| SNDR at -6 dBFS (dB, model) | >= 62 | | | | pending (model not built) |

Trim codes are 6 (tt), 6 (slow) and 5 (fast), and 6, 5, 7, 5 and 6 in the staircase's five mismatch samples at
tt. In five mismatch samples at tt, int1's input-referred offset is
-1.35 to +1.38 mV (1.2 mV rms). The drawn int1 passes `signoff run signoff/int1.toml` (SIGNOFF PASS: zero DRC
errors, LVS match, its planted layout fault caught), with a substrate-tie distance of 7.40 um and a least space of
0.53 um beside wide Metal1 (layout/kit_rules.py).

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
| `make test` | runs the Python tests, then `signoff run` on each configuration in `signoff/`, side by side, and prints their outputs in turn |
| `make layout` | draws int1 into build/gds/int1.gds and measures its substrate-tie distance and wide-metal spaces |
| `make layout-png` | redraws doc/int1-layout.png from the GDS |
| `make loop` | checks the loop coefficients and swings in a discrete-time loop |
| `bash .ci/run` | installs what the checks use, builds from source and runs `make test` |

While you design, run one bench at one corner with `signoff sim signoff/drytrim.toml BENCH --corner tt`.

## Design notes

The loop is a cascade of integrators with distributed feedback and a non-return-to-zero DAC, with c1 = Gm1/(C1 fs) =
0.15, c2 = 0.5 and I_dac2 = 0.225 Gm2 V_FS. `make loop` runs the loop in discrete time: with ideal integrators it
gives 83.5 dB SNDR at -6 dBFS in 16384 clocks, with the first-integrator state peaking at 77 mV and the second at
68 mV (loop check, model). That check is not quite ideal (DR34 in doc/design_review.rst: its delay rounds to
6.25% of a clock and its substeps weight x1 into x2 by 15/32), so its figures stand until the real-number model
replaces it (signoff/pending, loop_check_ideal).

The trim code is chosen at 27 C and 1.2 V for the process corner. The bench measures int1's leak G_net at all 16
codes with the outputs forced, and G_p once with the NRL heads held off, and picks the code whose
r = 1 - G_net/G_p is nearest 0.62 without exceeding 0.65. A fit of the head law to the leaks is printed with its
residual. Production cannot hold the heads off without a test mode, and how the leak is read from the bit stream is
not yet written (see signoff/pending).

The block benches measure the leaks on a test circuit of the reference, ladder, both integrators and the DAC. In a
mismatch sample the staircase trims the die that it simulates: its trim decks hold the macro in the transient
deck's own netlist, so that every device takes the same mismatch draw (ngspice draws in the order in which it
expands the instances), and voltage sources on the macro's internal nets, reached by their hierarchical names, hold
the integrators out of reset, hold the DAC's drive and sweep int1's output. Without mismatch the two circuits give
the same leaks (doc/trim-die.md).

int1's output common mode comes from the lower of an NRL replica and a fold-plus-cascode clamp, and its bias is the
reference's zero-TC current, so that G_p follows neither supply nor temperature. doc/headroom.md gives the stack and
its window at 1.08 V.

The sequencer holds the integrators shorted for 12 clocks after its reset is released and synchronised, runs the
loop for 20 more clocks, then raises READY. Its reset is PD or not (bias_good and supply_good). supply_good compares
int1's common-mode reference with an NMOS-side replica of the room that the sinks and int2's tails need, and also
requires VDD above about 0.9 to 0.95 V (doc/ref-supply-good.md).

The staircase runs the sequencer's synthesised gate netlist in Icarus through ngspice's d_cosim, while the wake and
supply benches keep it on transistors (doc/simulation-time.md). Every whole-circuit run uses KLU, a 1 ns largest
step and ngspice's default truncation tolerance (trtol 7), which ngspice would otherwise lower to 1 for the
staircase's d_cosim sequencer. The wake, supply and stair benches rerun a deck with 0.5 ns where the supply ramp stops the solver, and say so
in their output.

int1 is drawn by layout/int1.py, which reads int1's subcircuit and places the kit's PCells one at a time (generated,
not hand-drawn). Each matched group is one row inside its own guard ring, a ptap ring for NMOS and resistor groups
and an ntap ring around one shared NWell for PMOS groups, with its members placed about one centre. Twins of one
size are cut into equal units and placed ABBA BAAB, so their centroids coincide: the input pair, the tails about
their bias diode, the sinks with their cascodes, the CMFB sense pair, the fold sources with the CMFB shares and the
PMOS cascodes. The NRL's diodes and cross pair sit between the two halves of the head stack. Their odd unit counts
can't share a centroid, so they are placed as close as their units allow (22.2 um and 7.4 um apart). The matched
resistor pairs are cut into equal series segments and interleaved, and C1's anti-parallel halves are each drawn as
two cap_cmim parts in ABBA order inside the common-mode pair. `make layout` prints every pair's centroid gap.

The layout is compared with int1's schematic less its estimated wire loads. signoff/int1.toml judges its DRC, LVS
and the excess phase of the extracted int1 alone. In signoff/drytrim.toml the block benches (int1, int2 and cmfb)
simulate the extracted int1, so every int1 row there comes from the extracted layout. The whole-circuit benches
(wake, supply and stair) simulate int1's schematic without its estimated wire loads, because their cell is the
whole macro, whose netlist takes int1 from the schematic that LVS compares against.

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
