# Arecto

Arecto is an 8-bit, 100 kS/s differential SAR ADC hard block for a low-power
microcontroller on IHP SG13G2. It samples on a double-balanced, redundantly
scaled capacitor DAC (weights 128, 64, 28, 16, 8, 4, 4, 2, 1) through
gate-bootstrapped NMOS switches, decides with a preamplified StrongARM latch,
takes its two finest steps from an rhigh reference divider, and is run by a
synthesisable SystemVerilog controller at 1.2 MHz, 12 cycles a conversion.
Every decision moves one half-weight down on one side and one up on the
other, so the comparator's input common mode stays put. It draws about
1.4 uW from 1.2 V at 100 kS/s.

```
             1 kOhm                    TOPP
  VINP ──/\/\──┬── sample_switch ──────┬────────────────┐
              1 pF                     │                │   ┌────────────┐ comp_p ┌─────────────┐
                                  cdac_array            ├───┤ comparator ├────────┤             │
             1 kOhm               66 Cu a side          │   │ preamp +   ├────────┤ sar_control │── data[7:0]
  VINN ──/\/\──┬── sample_switch ──────┴────────────────┘   │ StrongARM  │ comp_n │ (RTL)       │── valid
              1 pF                     TOPN                 └─────▲──────┘        │             │
                                  bottom plates                   │ strobe        │             │
                                       │                   kit clock gate ◄─ strobe_en ◄────────┤
                                  cdac_driver ◄── kit buffers ◄── pa pb na nb, sample ◄─────────┤
                                   │      │                                                     │
  VREF ──/\/\── ref_divider ── 3/4, 1/4 taps                                      clk, rst_n ──►┘
        200 Ohm   (rhigh)
```

## Results

Every figure below comes from the schematic (no block is drawn yet), from the
run named beside it. A row of the specification is met only at a last line
of `SIGNOFF PASS` from `signoff run`; this release ends `SIGNOFF OPEN`,
because the model, the drawn array and the logic flow are not built yet.

| Row | Limit | Value | Corner | View | Run |
| --- | --- | --- | --- | --- | --- |
| function_typical (fit error) | at most 1.5 LSB | 0.39 LSB, codes 13, 46, 79, 111, 144, 177, 209, 242 | typ | schematic | `signoff sim signoff/arecto.toml converter --corner typ` |
| linearity (fit error) | at most 1.5 LSB | 0.47 LSB (typ 0.39, slow_cold 0.39) | fast_hot | schematic | `signoff sim ... converter` at each corner |
| cm_excursion | at most 15 mV | 11.2 mV (typ 9.0, slow_cold 7.7) | fast_hot | schematic | `signoff sim ... converter` at each corner |
| settling | at most 0.25 LSB | 0.035 LSB (typ 0.001, slow_cold 0.0001) | fast_hot | schematic | `signoff sim ... settling` at each corner |
| offset (sigma of 40 samples) | at most 8 mV | 6.56 mV | typ | schematic | `signoff sim signoff/arecto.toml offset --corner typ` |
| power | at most 4 uW | 1.42 uW | typ | schematic | `signoff sim ... converter --corner typ` |
| power_stretch | at most 2 uW (stretch) | 1.42 uW | typ | schematic | `signoff sim ... converter --corner typ` |
| sndr | at least 45 dB | not measured: the model is not built yet | | model | |
| sndr_stretch | at least 48 dB (stretch) | not measured | | model | |
| agreement | at most 1 LSB | not measured: the model is not built yet | | model | |
| logic_bench | 0 failures | 0 of 1301 conversions | | RTL | `make -s logic` (the logic bench) |
| logic_reset | 0 unknown outputs | 0 | | RTL | `make -s logic` |
| flow rows | no violation, no negative slack | not measured: the flow is not built yet | | | |

The converter's fitted gain is 0.998 to 1.003 of the design LSB (7.15 mV) and
its offset -0.01 to 0.11 LSB, untrimmed, over the three corners. The
converter runs were made with the comparator and clock as committed; the
final CI run of this release repeats every figure.

The project's own rows (step sizes, gain, switch and comparator rules) are
listed with their figures in `build/signoff/arecto/spec/table.md` after a run.

## Quick start

You need this machine's `signoff` sign-off command (only a last line of
`SIGNOFF PASS` is signed off), ngspice 45 with d_cosim, Icarus Verilog 13,
Tcl 8.6 and the IHP SG13G2 kit under `$PDK_ROOT`. Then, from a fresh clone:

| What | Command |
| --- | --- |
| Run the converter at typical and print its codes | `apt-get install -y make tcl && make converter` |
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

The controller `rtl/sar_control.sv` has `clk`, `rst_n`, `comp_p`, `comp_n`
in and `sample`, `strobe_en`, `pa`, `pb`, `na`, `nb`, `data[7:0]`, `valid`
out. The strobe is the clock's low phase gated by `strobe_en` in a kit clock
gate (sg13g2_lgcp_1), so it can't glitch.

## Timing

| Cycle | Action |
| --- | --- |
| 0 | `sample` rises on the rising edge; the plates return to rest on the falling edge |
| 2 | `sample` falls on the rising edge; first strobe in the low half (d1) |
| 3 to 10 | step k = cycle - 2 moves by d(k) on the rising edge; strobe in the low half |
| 11 | code on `data`, `valid` high for one cycle |

The code is 128 d1 + 56 d2 + 32 d3 + 16 d4 + 8 d5 + 8 d6 + 4 d7 + 2 d8 + d9.
While `rst_n` is low, `sample` is low and the plates rest. The conversion
after reset is a dummy with `valid` held low: its steps bring both top plates
to mid-level before `sample` first rises, which keeps the boosted gate within
the kit's 1.65 V after a reset in the middle of a conversion.

## Benches

| Bench | What it runs | Wall time, one corner, one thread |
| --- | --- | --- |
| converter | whole converter with the controller in d_cosim: reset, dummy conversion, 8 DC inputs | about 8 to 9 min |
| settling | every stage stepped with d = 1 and d = 0 through kit buffers | about 75 s |
| offset | comparator with its real load, one mismatch sample | about 15 s (40 samples at typical) |
| switch | bootstrapped switch: Ron, droop, boost ratio, device stress | about 4 s |
| comparator_noise | .noise on the preamplifier (an estimate) | about 5 s |
| logic | Icarus: self-checking bench of the controller, and the reset test | about 10 s, no corners |

The converter bench drives the inputs through 1 kOhm with 1 pF at each pin,
VREF through 200 Ohm and the clock through 100 Ohm with 1 ns edges. Every
control reaches the core through a kit standard cell. ngspice has no periodic
noise analysis, so the comparator's noise is an estimate from `.noise`.

## Documents

- `doc/error_budget.rst`: the error and power budgets with this release's figures
- `doc/design_review.rst`: the plan review's findings and what covers them
- `doc/design_notes.rst`: every design failure met, its cause and its fix
- `signoff/pending`: every row not met yet and every part not built yet
