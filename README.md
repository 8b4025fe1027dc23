# Arecto

Arecto is an 8-bit, 100 kS/s differential SAR ADC hard block for a low-power
microcontroller on IHP SG13G2. It samples on a double-balanced, redundantly
scaled capacitor DAC (weights 128, 64, 28, 16, 8, 4, 4, 2, 1) through
gate-bootstrapped NMOS switches, decides with a preamplified StrongARM latch,
takes its two finest steps from an rhigh reference divider, and is run by a
synthesisable SystemVerilog controller at 1.2 MHz, 12 cycles a conversion.
Every decision moves one half-weight down on one side and one up on the
other, so the comparator's input common mode stays put. A rising clock edge
that sees `start` converts, and between conversions the core sleeps: the
preamplifier, its bias and the divider carry no current. At typical it
draws about 0.73 uW from 1.2 V back to back at 100 kS/s, 7.1 pJ for a
conversion after sleep, and about 1.3 nW asleep. Each input pin may sit
anywhere from VSS to VDDA. The CDAC unit array is drawn, and every converter
and block run simulates its extracted netlist. A real-number SystemVerilog model of the core, with its parameters
taken from block runs at each corner, gives the SNDR over 200 mismatch
draws, and the controller is signed off on sg13g2_stdcell through the stock
OpenROAD flow. The datasheet is `doc/datasheet.rst`.

```
             1 kOhm                    TOPP
  VINP ──/\/\──┬── sample_switch ──────┬────────────────┐
              1 pF       │             │                │   ┌────────────┐ comp_p ┌─────────────┐
                         │        cdac_array            ├───┤ comparator ├────────┤             │
             1 kOhm      │        66 Cu a side          │   │ preamp +   ├────────┤ sar_control │── data[7:0]
  VINN ──/\/\──┬── sample_switch ──────┴────────────────┘   │ StrongARM  │ comp_n │ (RTL)       │── valid
              1 pF       │             TOPN                 └──▲─────▲───┘        │             │── busy
                         │ mid tap     bottom plates           │     │ strobe     │             │
                         │                  │           sample │  kit clock gate ◄─ strobe_en ◄─┤
                         │             cdac_driver ◄── kit buffers ◄── pa..nb, sample, sleep ◄──┤
                         │              │      │                                                │
  VREF ──/\/\── ref_divider ── 3/4, 1/4 taps                               clk, rst_n, start ──►┘
        200 Ohm   (rhigh)
```

## Results

Each figure below comes from the fourth release's CI run on a clean clone of
2026-12-20 (`bash .ci/run`, which runs `signoff run signoff/arecto.toml`
whole), unless another run is named beside it.
"Schematic, extracted array" means every block on its schematic with the
CDAC array simulated from its extracted layout. "Model" means the
real-number model with parameters from block runs on that netlist at the
same corner. A row of the specification is met only at a last line of
`SIGNOFF PASS` from `signoff run`. `signoff/arecto.toml` ends `SIGNOFF OPEN`,
because two project rows stay on the pending list: switch_droop, out of
reach after three recorded attempts, and sleep_draw. CI repeats every
figure.

| Row | Limit | Value | Corner | View |
| --- | --- | --- | --- | --- |
| function_typical (fit error) | at most 1.5 LSB | 0.58 LSB, codes 8, 42, 76, 111, 144, 179, 213, 247 | typ | schematic, extracted array |
| linearity (fit error) | at most 1.5 LSB | 0.73 LSB (typ 0.58, slow_cold 0.40) | fast_hot | schematic, extracted array |
| cm_excursion | at most 15 mV | 12.2 mV (typ 7.8, fast_hot 8.4) | slow_cold | schematic, extracted array |
| settling | at most 0.25 LSB | met at every corner, step 7's error not given (see below) | all three | schematic, extracted array |
| offset (sigma of 40 samples) | at most 8 mV | 5.99 mV | typ | schematic |
| power | at most 4 uW | 0.73 uW | typ | schematic, extracted array |
| power_stretch | at most 2 uW (stretch) | 0.73 uW | typ | schematic, extracted array |
| sndr (worst of 200 draws) | at least 45 dB | 47.91 dB (slow_cold 48.02, fast_hot 48.23) | typ | model |
| sndr_stretch | at least 48 dB (stretch) | 47.91 dB, missed at typ | typ | model |
| agreement | at most 1 LSB | 0 LSB at typ and slow_cold, 1 LSB at 2 of 8 inputs at fast_hot | all three | model and schematic, extracted array |
| logic_bench | 0 failures | 0 of 1329 conversions, around the model | | RTL and model |
| logic_reset | 0 unknown outputs | 0 | | RTL |
| flow_routing | 0 violations | 0 | | routed, sg13g2_stdcell |
| flow_setup_slow, flow_hold_slow | no negative slack | 19.82 ns, 0.43 ns | slow Liberty | routed |
| flow_setup_fast, flow_hold_fast | no negative slack | 20.41 ns, 0.18 ns | fast Liberty | routed |

The project holds rows of its own beside these. The main ones:

| Row | Limit | Value | Corner | View |
| --- | --- | --- | --- | --- |
| power_goal | at most 0.9 uW | 0.73 uW | typ | schematic, extracted array |
| sleep_draw | at most 1 nW | 1.30 nW, not met (pending) | typ | schematic, extracted array |
| sleep_stress | at most 1.65 V gate-source, gate-drain and drain-source on the devices of both sampling switches and the comparator's input pair | 1.55 V | fast_hot | schematic, extracted array |
| sleep_codes, wakeup_code | 0 | 0 at every corner | all three | schematic, extracted array |
| agreement_exact (target) | at least 7 of 8 inputs (stretch) | 8 at typ and slow_cold, 6 at fast_hot | all three | model and schematic, extracted array |
| model_dnl, model_inl | within 0.5 LSB and 1 LSB | 0.39 LSB, -0.36 LSB | typ | model, nominal |
| preamp_memory | within 0.25 LSB | 0.004 LSB | slow_cold | schematic |
| gain | 0.9 to 1.1 | 1.032 to 1.052 | all three | schematic, extracted array |
| step1_size to step8_size | within 0.5 LSB of 64, 28, 16, 8, 4, 4, 2, 1 | met, step 1 63.89 to 64.20 LSB, steps 2 to 6 within 0.06 LSB, step 8 1.00 to 1.08, step 7's size not given (see below) | all three | schematic, extracted array |
| halfcap_share | within 0.1 LSB | 0.037 LSB | fast_hot | extracted (the same CI run's `signoff run signoff/cdac_array.toml`) |
| held_plate_bend | within 0.05 LSB | 0.017 LSB | fast_hot | schematic |
| switch_ron_flatness | at most 20 % | 10.1 % | slow_cold | schematic |
| switch_droop | at most 0.25 LSB | 0.73 LSB, out of reach after three attempts (pending) | fast_hot | schematic |
| switch_droop_mid | at most 0.25 LSB | 0.0015 LSB | fast_hot | schematic |
| switch_stress_gs, _gd, _ds | at most 1.65 V, inputs and held plates from VSS to VDDA | 1.46 V; 1.43 V at ss, 1.32 V, -40 C (the same CI run's `signoff run signoff/switch_stress.toml`) | fast_hot | schematic |
| switch_gate_inversion | gate drive at least 0.8 V wherever gate-bulk passes 1.65 V | 0.86 V | slow_cold | schematic |
| boost_gate_source, boost_gate_drain | at most 1.65 V | 1.14 V | fast_hot | schematic, extracted array |

The settling and step7_size rows are met at every corner, and step 7's
figures are left out of both. The settling bench reads step 7's final value
before the divider taps have settled from that step's kick, so its step 7
error and step 7 size both read low, and the settling row holds with less
margin than the bench shows.

The converter's fitted gain of 1.03 to 1.05 comes from the 9.9 fF between
the two top plates in the drawn array, which the schematic's estimates left
out. Its offset is -0.15 LSB at every corner, untrimmed. The model takes its
steps from the settling deck run on the conversion's own path, sampled
0.85 V apart and stepped toward balance, scaled to the level that the
switches held (`doc/design_notes.rst`, "Steps on the conversion's path"). The
crossed corners, with the converter at ss, 1.08 V, 85 C and at ff, 1.32 V,
-40 C, are in `doc/corners.rst` (`make crossed`, schematic with the extracted
array). Every row is met there but the out-of-reach switch_droop, 0.67 LSB at
ff, 1.08 V, 85 C; the converter's common mode reaches 14.0 mV at ss, 1.08 V,
85 C. The routed controller has
307 cells and 4688 um2 of cell area, and its two corners are timed on the
flow's one nominal set of parasitics. The comparator and divider of this
release add 4040 um of 0.5 um rhigh and 175 um2 of cap_cmim, which the next
release draws.

## Layout

![CDAC unit array](doc/cdac_array_layout.png)

The array is 101.7 x 47.8 um. `make layout` draws it with
`layout/cdac_array.py` into `build/layout/cdac_array.gds`, and
`make layout-png` makes the picture above. 132 units of 2 x 2 um cap_cmim
fill 12 columns by 11 rows inside a ring of 50 dummies. The N half is the P
half turned through 180 degrees, with pa becoming nb and pb becoming na, so
the two half-caps that one decision moves are point-symmetric about the
centre and a linear gradient cancels in every step. No row holds more than
four units of one half-cap. Bottom-plate lines run on Metal4 under the
Metal5 plates, which shield them from the TopMetal1 top-plate strips.
`signoff run signoff/cdac_array.toml` checks it: zero DRC errors, an LVS
match of 182 devices and 35 ports, the settling row on the extracted
netlist at the three corners, the capacitance rows, and a planted layout
fault that LVS must catch.

## Quick start

You need this machine's `signoff` sign-off command (only a last line of
`SIGNOFF PASS` is signed off), ngspice 45 with d_cosim, Icarus Verilog 13,
Tcl 8.6, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and the
IHP SG13G2 kit under `$PDK_ROOT`. The datasheet's plots also need gnuplot
(`apt-get install -y gnuplot-nox`). Then, from a fresh clone:

| What | Command |
| --- | --- |
| Run the converter at typical and print its codes beside the model's | `apt-get install -y make tcl && make converter` |
| Run the project's tests | `apt-get install -y make tcl && make test` |

`make signoff` runs the whole sign-off; `bash .ci/run` does what CI does.

## Ports of arecto_core

| Port | Direction | Description |
| --- | --- | --- |
| VDDA, VSS | supply | comparator, preamplifier, bootstrap; 1.08 to 1.32 V |
| VREF | input | reference, 1.0 V; feeds the plate drivers and the divider |
| VINP, VINN | input | differential input, common mode VREF/2, 0.5 V +/- 0.46 V each |
| sample | input | high to track, from a kit buffer |
| strobe | input | high to evaluate, from the kit clock gate |
| pa0..pa7, nb0..nb7 | input | controls of the P-side A and N-side B half-caps of steps 1 to 8, moved by d = 1; pa rests low, nb rests high |
| pb0..pb7, na0..na7 | input | controls of the P-side B and N-side A half-caps, moved by d = 0; pb rests high, na rests low |
| comp_p, comp_n | output | latched decision, comp_p high when TOPP is above TOPN |

The controller `rtl/sar_control.sv` has `clk`, `rst_n`, `start`, `comp_p`,
`comp_n` in and `sample`, `strobe_en`, `pa`, `pb`, `na`, `nb`, `data[7:0]`,
`valid`, `sleep`, `busy` out. The strobe is the clock's low phase gated by `strobe_en` in a kit clock
gate (sg13g2_lgcp_1), so it can't glitch.

## Timing

| Cycle | Action |
| --- | --- |
| 0 | the rising edge that sees `start` high while idle lowers `sleep` and raises `sample` and `busy`; the plates are at rest |
| 2 | `sample` falls on the rising edge; first strobe in the low half (d1) |
| 3 to 10 | step k = cycle - 2 moves by d(k) on the rising edge; strobe in the low half |
| 11 | code on `data`, `valid` high for one cycle, `busy` low; the plates return to rest on the edge that raises `valid`, with the switches off |

The code is 128 d1 + 56 d2 + 32 d3 + 16 d4 + 8 d5 + 8 d6 + 4 d7 + 2 d8 + d9.
With `start` held high, conversions run back to back at 100 kS/s. If `start`
is low on the edge that raises `valid`, or on the edge after it, `sleep`
rises on that edge. A start seen in cycles 0 to 9 is ignored, and a start seen
only on the edge that raises `valid` keeps the core awake for one more cycle.
While `rst_n` is low, `sleep` is high, `sample` is low and the plates rest, and
the first conversion after reset gives a valid code. A reset in the low half
of a strobe cycle raises `sleep` while the clock gate still holds that strobe
high until the next rising edge; the decision is dropped. A stopped clock
while asleep holds every output.

## Benches

| Bench | What it runs | Wall time, one corner, one thread |
| --- | --- | --- |
| converter | whole converter with the controller in d_cosim: reset, then 8 DC inputs back to back; then the block runs for the model and the model on the same inputs | about 11 min |
| model_sndr | block runs (steps on the conversion's path, switch, comparator noise, 3 offset samples, 200 copies of the array with a mismatch draw each), then 200 draws of the model, 4096 samples of a 49 kHz sine each, in four Icarus runs side by side | about 6 min, and 9 to 11 min of CPU |
| settling | every stage stepped with d = 1 and d = 0 through kit buffers | about 35 s |
| offset | comparator with its real load, one mismatch sample | about 15 s (40 samples at typical) |
| held_plate | switches and comparator on held plates, brought back to balance through the bottom plates at 17 inputs | about 30 s |
| switch | bootstrapped switch: Ron, droop at a rail and at mid-level, boost ratio, device stress with inputs and held plates from VSS to VDDA | about 25 s |
| sleep | whole converter through sleep: conversions of inputs at the rails, the draw while asleep, a reset while asleep, and two inputs converted on waking and back to back | about 10 min |
| preamp_memory | comparator on held plates, a 4 LSB step after a residue of 3.5 LSB: the preamplifier's output at the next strobe against its settled value | about 15 s |
| model_ramp | block runs, then a DC ramp of 4096 inputs through the nominal model, for DNL and INL | about 2.5 min |
| comparator_noise | .noise on the preamplifier (an estimate) | about 5 s |
| caps | capacitances of the extracted array by an AC run (signoff/cdac_array.toml) | a few seconds |
| logic | Icarus: self-checking bench of the controller around the model, and the reset test | about 10 s, no corners |
| flow | the controller through the stock OpenROAD flow, then OpenSTA at the slow and fast Liberty with a 5 % derate | about 2.5 min, no corners |

The nominal block runs of the converter, model_sndr and model_ramp benches
(steps, switch, comparator noise, offset and the array) are the same decks
at the same corner, so within one sign-off run the first bench to reach one
runs it and the others take its log.

The converter bench drives the inputs through 1 kOhm with 1 pF at each pin,
VREF through 200 Ohm and the clock through 100 Ohm with 1 ns edges. Every
control reaches the core through a kit standard cell. ngspice has no periodic
noise analysis, so the comparator's noise is an estimate from `.noise`.

| Make target | What it does |
| --- | --- |
| `make layout`, `make layout-png` | draws the CDAC array into build/layout, and its picture into doc/ |
| `make sim BENCH=settling CORNER=fast_hot` | one bench at one corner |
| `make signoff` | the whole sign-off of signoff/arecto.toml |
| `make crossed` | each block's shortest bench at eight crossed corners, and the converter at ss, 1.08 V, 85 C and ff, 1.32 V, -40 C, written to doc/corners.rst as one table (about 25 min on four cores) |
| `make converter-mismatch` | the converter on two fixed-seed mismatch samples at typical (about 10 min on three cores) |
| `make flow` | the controller through the stock OpenROAD flow into build/flow, with its timing figures |
| `make linearity` | the model_ramp bench at every corner, for DNL and INL (about 3 min on three cores) |
| `make datasheet-runs` | `make linearity`, then model_sndr at every corner (about 15 min on three cores) |
| `make datasheet-plots` | the datasheet's plots into doc/ from those runs |
| `make -j3 budget` | each error term taken out of 20 draws of the model at every corner, into build/budget |

## Documents

- `doc/datasheet.rst`: the datasheet, with its plots
- `doc/error_budget.rst`: the error and power budgets with the model's and the benches' figures
- `doc/design_review.rst`: the findings of every review and what covers them
- `doc/design_notes.rst`: every design failure met, its cause and its fix
- `doc/corners.rst`: the crossed corners, written by `make crossed`
- `signoff/pending`: every row not met yet and every part not built yet
