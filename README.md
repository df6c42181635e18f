# kei-split

kei-split is a 10-bit, 1 MS/s differential successive-approximation ADC for SKY130. It samples a
differential input of plus and minus 1.2 V (VREF = 1.2 V) at a 0.6 V common mode on the bottom plates of a
5+5 split array of cap_mim_m3_1 units with a fractional bridge. The input switches are NMOS devices with
bootstrapped gates, so their on-resistance holds over the input range. The top-plate switches to VCM are
NMOS devices too, on a gate bootstrapped on VCM while tracking and grounded while converting, so the
floating top plates hold their charge over the whole range of the specification. A resistor-loaded preamplifier
ahead of a StrongARM latch makes each decision, and an asynchronous SAR loop, clocked by the NAND of the
latch outputs (READY), drives transistor switch drivers. One 1 MHz clock with a 50 % duty cycle runs the converter. While
the clock is high the converter tracks, the falling edge is the hold edge, and the ten decisions follow on
their own timing.

```
          VINP   VINN                             VREF
            |      |                                |
        +---+------+---+ GP, GN,  +--------------+  |
        |   sampler    |--------->|  split_dac   |--+   TOPP/TOPN   +-----------+     +----------+
        | bootstrapped |   TOPG   | 5+5 + bridge |---------------->|  preamp   |---->|  latch   |--+ DOUT,
        +------+-------+          +------+-------+                 +-----------+     +----------+  | READY
               ^ INSW, TOPSW, VCM        ^ bottom plates, TOPSW          ^ NBIAS          ^ CLKL    |
                                         |                         +-----+--+      +------+---+    |
                                  +------+-------+                 |  bias  |      |  clkgen  |<---+
                                  |   drivers    |<-- EN           +--------+      | phases,  |<------- CLK
                                  | break before |                 +--------+      | replicas |
                                  |    make      |                 |  refs  |      +-----+----+
                                  +--------------+                 |  VCM   |            | TRACK, CLKB,
                                         ^                         +--------+            v INSW, TOPSW, EN
                                         +----------------- T9..T0 -------------+-----------+
                                                                                | sar_logic |--> CODE9..0, VALID
                                                                                +-----------+
```

## Results

Every figure below is from `signoff run` in `.ci/run` on a clean clone, on transistors with the split array
drawn and extracted, unless its row says otherwise. "Model" rows come from the real-number model
(`model/kei_split_model.sv`), whose parameters the model bench simulates at the same corner. The datasheet
(`doc/datasheet.md`) argues each choice and gives the budgets behind these figures.

| Figure | Limit | Result | Bench, corner, view |
|---|---|---|---|
| Transfer, 16 levels over plus and minus 1.1 V, after an endpoint fit | at most 2 LSB | 0.667 (ss_cold, ss_hot) to 0.8 (tt, ff_cold, ff_hot) LSB | transfer, five corners, transistors, extracted |
| Code at 0 V differential, unfitted | | 512 at each corner | transfer, five corners, transistors, extracted |
| Model against transistors at the 16 levels | at most 1 LSB | 0 (tt, ss_cold, ss_hot) to 1 (ff_cold, ff_hot) code | transfer, five corners, model and transistors, extracted |
| SNDR, -0.5 dBFS at 497.8 kHz, 1 MS/s, 4096 points | at least 58 dB (60 dB stretch) | 60.32 (ff_hot) to 60.84 dB | model, five corners, extracted weights |
| SFDR, same record | | 80.8 (ff_cold) to 84.1 (ss_hot) dB | model, five corners |
| Systematic DNL | at most 0.6 LSB | 0.16 (tt) to 0.25 (ss_hot) LSB | model, five corners, extracted weights |
| INL | at most 1 LSB (stretch) | 0.10 to 0.18 (ff_cold) LSB | model, five corners, extracted weights |
| Comparator input-referred noise, estimate from .noise | at most 0.35 mV rms | 0.191 (ff_cold) to 0.253 (ff_hot) mV | noise, five corners, transistors |
| Converter offset, 30 fixed-seed mismatch samples | sigma at most 3.5 mV | 1.67 mV | offset, tt, transistors, extracted |
| Hold edge to the tenth decision | at most 450 ns | 261.5 (ss_cold), 282.6 (ss_hot) ns | timing, slow corners, transistors, extracted |
| Shortest READY period | at least 10 ns | 12.39 (ff_cold) to 27.12 (ss_hot) ns | timing, five corners, extracted |
| Analog and driver supply current at 1 MS/s | at most 100 uA | 60.47 uA | power, tt, transistors, extracted |
| Start-up, supply ramp to bias within 5 % | at most 10 us | within the 10 us ramp | startup, five corners, transistors |
| Loop codes against the model | 0 mismatches, 1024 codes | 0 mismatches, 1024 codes | loop, Icarus, model comparator |
| Outputs unknown after reset | 0 | 0 | reset, Icarus |
| Setup and hold slack at slow and fast corners, 5 % derate | at least 0 ns | 0.194 ns, 0.237 ns | flow, routed, OpenROAD |
| Detailed-route violations | 0 | 0 | flow, routed |
| READY to the trial code, slow corner | at most 3 ns | 2.705 ns | flow, routed |
| Logic power at 1 MS/s (READY ten times a conversion) | | 25.0 uW | flow, routed, tt Liberty, VCD of four conversions |

The figures that the specification leaves to the project are judged in the same run:

| Figure | Goal | Result | Bench |
|---|---|---|---|
| Wrong latch decisions, overload case included | 0 | 0 at each corner | latch |
| DOUT settled ahead of READY | at least 0.3 ns | 0.44 (ff_cold) to 1.07 (ss_cold) ns | latch |
| Wrong decisions on floating top plates, clocked by the clock generator | 0 | 0 at each corner | comparator |
| Preamplifier kick into the next decision | at most 0.1 LSB | 0.0002 (ss_hot) to 0.0007 (ff_cold) LSB | comparator |
| Held error of a near-Nyquist sine after a constant-delay fit | at most 0.25 LSB | 0.051 to 0.070 (ff_cold) LSB | sampler |
| Largest voltage across a sampler device | at most 1.98 V | 1.66 to 1.87 V; 2.052 (ff_cold), 2.025 (ff_hot) V, unmet | sampler |
| Top plates open ahead of the input gates | at least 0 ns | 0.427 (ff_cold) to 1.745 (ss_cold) ns | sampler |
| Leak of a top plate over 0.3 to 1.5 V, switch off | at most 0.5 nA | 0.0146 nA (ff_hot) | leak |
| Leak of an LSB node over its range, reset off | at most 16 nA | 0.148 nA (ff_hot) | leak |
| Sample after an endless tracking phase against a fresh 500 ns phase, full-scale step | at most 0.1 LSB | 0.004 to 0.014 (ss_hot) LSB | tracking, five corners, extracted |
| Tracking time constant of the top and MSB bottom plates from that state | at most 20 ns | 2.0 (ff_hot) to 4.4 (ss_hot) ns top, 1.4 (ff_cold) to 4.4 (ss_hot) ns bottom | tracking, five corners, extracted |
| Highest gate over source of a bootstrapped switch, refresh running | at most 1.98 V | 1.47 (ss_cold) to 1.76 (ff_hot) V | tracking, five corners, extracted |
| DAC residual at the latch clock | at most 0.1 LSB | 0.0037 (ss_cold) to 0.047 (ss_hot) LSB | timing |
| Lowest bottom plate after the hold edge | at least -0.3 V | -0.167 V (ss_cold) | timing |
| Capture of the code ahead of the loop's clear | at least 0 ns | 3.845 ns, fast corner | flow |

The rows that are not met are listed in `signoff/pending` with their reasons and best figures: the sampler's
device voltage wherever the supply is 1.98 V, now set by the top-plate gate driver, and the near-Nyquist sine
of `make sine` against an ideal quantiser. The offset trim and power-down are not built yet and stand there
too. At the six crossings of the specification's ranges (`make crossings`, design notes, Crossings) every row
that the five corners meet is met, and the transfer at fast process, 125 C and 1.62 V, which read 125.7 LSB
off before the tracking refresh, reads 0.8 LSB (high passives 0.667 LSB). Runs outside CI are named in the
design notes: the crossings (`make crossings`), the half-step comparison (`make halfstep`), the sine (`make
sine`), the offset shares (`make offset-shares`) and the capacitor mismatch spread (`make mismatch`). The
design review is kept in `doc/design_review.rst`, and each design failure met so far is in
`doc/design_notes.md`.

![Drawn split array](doc/split_dac_layout.png)

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | analog supply, 1.62 V to 1.98 V |
| VDDD | supply | logic supply, same range |
| VSS | supply | ground |
| VREF | input | 1.2 V reference, decoupled on chip by 20 pF |
| VINP, VINN | input | differential input at a 0.6 V common mode |
| CLK | input | up to 1 MHz, 50 % duty cycle at 1 MHz; high is tracking for any length, the falling edge is the hold edge |
| RST_N | input | active-low reset of the loop and the output register |
| CODE9 to CODE0 | output | code of the last conversion, offset binary, captured on the rising clock edge |
| VALID | output | high when CODE holds a finished conversion |

Allow 10 us from the supply and the reference to the first valid code, because VCM settles on its 20 pF
decoupling capacitor through a 300 kOhm divider. CLK may stay high for any length of time: after about a
microsecond of tracking the clock generator refreshes the bootstrapped gates once a microsecond, and a
falling CLK edge that meets a refresh is held back by at most about 280 ns (datasheet, Connecting the IP).

## Files

| Path | Contents |
|---|---|
| ip/ | one subcircuit a block, hand-written, and the top level `kei_split.sp` |
| ip/drivers.sp, ip/split_dac.sp | generated by `scripts/gen_drivers.tcl` and `scripts/gen_split_dac.tcl` |
| ip/sampler.sp | the bootstrapped gate drive of the input switches, and of the top-plate switches on VCM |
| layout/split_dac.tcl | Magic script that draws the split array and its switches (`make layout`) |
| rtl/ | the SAR loop and its output register in SystemVerilog, and the d_cosim wrapper |
| model/ | the real-number model of the converter in SystemVerilog, not for synthesis |
| flow/ | the stock OpenROAD flow of the loop and its output register: `config.mk`, `constraint.sdc` and `run.tcl` |
| bench/ | ngspice testbenches: one for each row of the specification on transistors, the latch, comparator, sampler, leak, timing, tracking and weights benches, the conversions after 1 ms of tracking outside CI (`long_tracking.sp`), the near-Nyquist sine outside CI (`sine.sp`), the model's block runs (`model_array.sp`, `model_comparator.sp`), and the SystemVerilog benches of the model, the loop and the reset |
| scripts/ | netlist generators, the command benches (`model_bench.tcl`, `transfer_bench.tcl`, `loop_bench.tcl`, `reset_bench.tcl`), the measurements (endpoint fit, spectrum, DNL and INL, sampler fit, sine fit, capacitor mismatch), the datasheet plots, the crossings of the specification's ranges (`corners.tcl`) and the runs outside CI |
| tests/ | tests of the loop, the co-simulation and the post scripts, and the planted faults |
| signoff/ | the sign-off configurations, the specification's limits and the pending list |
| doc/ | the datasheet with its plots, the design review, the design notes and the layout picture with its script |

The GDS and the Magic views are built by `make layout` and are never committed.

## Runs outside CI

| Target | Runs |
|---|---|
| `make crossings` | the shortest bench of each block at the six crossings of the specification's ranges (slow process at 1.98 V and fast process at 1.62 V, each at -40 C and 125 C with the passives on the process's side, and the two crossings of passives against transistors), timing at tt, ff_cold and ff_hot, and the 16 levels after 1 ms of tracking at ss_hot and at fast process, 125 C, 1.62 V with both passives (hours of ngspice time) (`CROSSINGS_FLAGS=--schematic` for the schematic array, `CROSSINGS_BENCHES` for some benches only) |
| `make halfstep` | transfer and timing at every corner and crossing with the benches' step and with half of it, every figure at both steps and the code differences (`HALFSTEP_CONFIG`, `HALFSTEP_BENCHES` and `HALFSTEP_CORNERS` choose other runs) |
| `make sine` | a 64-point near-Nyquist sine on the whole converter at `CORNER` with `METHOD` (gear or trap) and `STEP`, fitted and set beside an ideal quantiser; `SINE_RERUN=yes` reruns every code more than 1 LSB off at half the step |
| `make offset-shares` | the offset bench with only the preamplifier pair, its loads or the latch mismatched |
| `make mismatch` | the DNL and INL spread that the kit's MIM mismatch adds, 20000 fixed-seed trials |
| `make plots` | the datasheet's plots from the last `signoff run` (needs gnuplot, Debian package gnuplot-nox) |

## Set-up and tests

The project needs ngspice 45 with Verilator for d_cosim (`vlnggen`), Icarus Verilog, tclsh, make, g++, Magic,
Netgen, KLayout, OpenROAD with Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, and the sky130A kit under
`PDK_ROOT`. It also needs `signoff`, the sign-off command of this project's machines,
which judges every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

Convert the 16 levels at typical on transistors and on the model, with the array drawn and extracted:

    make transfer

Run the tests and the whole sign-off:

    make check

`make check` builds the loop from source, draws the split array, runs the tests in `tests/` and then
`signoff run` on each configuration in `signoff/`. CI runs `.ci/run`, which installs what is missing and calls `make check`.
