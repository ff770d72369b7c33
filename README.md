# Weyra

Weyra is a microwatt chopper-stabilized amplifier for SKY130 with AC-coupled ripple reduction. It senses the laser bias current across a low-side on-chip shunt in an optical transceiver, with an input common mode of 0 to 0.2 V. The first stage is chopped at 50 kHz. Series capacitors Cs integrate its output current, and once in every frame of two chopping periods a shuffle phase moves their voltage onto a corrective transconductance gm_c, which cancels the offset and 1/f noise of the first stage while the chopped signal integrates to zero (AC Coupled Ripple Reduction Method for Chopper-Stabilized Amplifiers, section 4.1). The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

```
 inp,inn -+-[CHIN]-[gm1]-a-[Cs]-b-[CHOUT]-n1-[gm2]-f-[fold]-x-[out]-+- out
          |            |       |                |             | Cm2 |
          |       [CMFB, hold] [shuffle]-[gm_c]-> a      [Cm1 to out]
          +--------------------------[gm_ff]---+
```

## Results

Release 0.2 draws the core: weyra_gm1 and weyra_rrn are laid out by layout/weyra_gm1.tcl and layout/weyra_rrn.tcl, pass DRC and LVS in their own configurations, and every amplifier bench simulates their extracted netlists (capacitance only) with the other blocks as schematics. All figures below come from the `signoff run` of each configuration inside `.ci/run` on a clean clone at commit d03cbcc (50.1 minutes on 8 cores). Ripple is the output averaged over the 50 frames of the window at the simulator's own time points, peak to peak, divided by 100, so it holds the glitches of a few nanoseconds at the chopper edges and where Cs returns. Rows with samples use six fixed-seed mismatch samples at each corner. ss_cold is 1.62 V and -40 C with res and cap high, ff_hot 1.98 V and 85 C with res and cap low.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| input offset (offset_uv) | 15 uV or less | 0.38 to 2.62 uV | 0.23 to 1.69 uV | 0.87 to 5.69 uV | met, extracted core |
| ripple, input-referred (ripple_uvpp) | 60 uVpp or less | 1.96 to 9.02 uVpp | 1.37 to 6.86 uVpp | 2.16 to 8.84 uVpp | met |
| ripple rejection (rejection_db) | 40 dB or more | 29.3 to 42.1 dB | 30.4 to 43.3 dB | 25.3 to 41.1 dB | missed on 12 of 18 samples, listed |
| rejection on the sample with the largest loop-off ripple (`make rejection`) | 40 dB or more | 38.0 dB (716 uVpp off) | 40.7 dB (740 uVpp off) | 38.5 dB (745 uVpp off) | missed at tt and ff_hot, listed |
| noise at 50 kHz, estimate from .noise (noise_nv) | 50 nV/rtHz or less | 36.7 nV/rtHz | 29.1 nV/rtHz | 43.1 nV/rtHz | met |
| open-loop DC gain (dc_gain_db) | 100 dB or more | 153.4 dB | 154.1 dB | 153.0 dB | met |
| unity-gain frequency with 10 pF (ugf_khz) | 300 kHz or more | 556 kHz | 579 kHz | 602 kHz | met |
| phase margin with 10 pF (pm_deg) | 55 degrees or more | 72.8 degrees | 73.1 degrees | 69.3 degrees | met |
| supply current (supply_ua) | 60 uA or less | 30.1 uA | | | met |
| closed-loop gain at 1 kHz, vicm 0 and 0.2 V (gain_db) | 39.5 to 40.1 dB | 39.80 dB | 39.79 dB | 39.82 dB | met |
| start-up (settle_us) | 1000 us or less | 240 us | 200 us | 280 us | met |
| ripple after a 10 mV input step (step_ripple) | 60 uV or less | 2.08 uV | 2.05 uV | 2.46 uV | met, own row |
| frames until the n1 common mode is back within 10 mV (step_common_mode) | 10 or less | 5 | 8 | 5 | met, own row |
| smallest tail, mirror or cascode voltage at vicm 0 and 0.2 V | 0.15 V or more | 0.249 V | 0.196 V | 0.168 V | met, own rows |
| nodes a from vcm at vicm 0 and 0.2 V | 30 mV or less | 1.4 mV | 4.0 mV | 3.7 mV | met, own rows |
| common-mode loop of nodes a, phase margin (weyra_gm1, extracted) | 45 degrees or more | 54.5 degrees | 50.7 degrees | 57.4 degrees | met |
| offset correction gain per frame (weyra_rrn, extracted) | 0.5 to 1.9 | 1.22 | 1.36 | 1.18 | met |
| model against transistors on rejection, samples 1 and 2 (rejection_error_db) | 3 dB or less | 10.39, 12.75 dB | 4.35, 12.78 dB | 15.87, 9.79 dB | missed, listed |
| sequencer bench failures (sequencer, no corners) | 0 | 0 | | | met |
| sequencer setup and hold slack, slow and fast Liberty with 5% derate (flow) | 0 ns or more | 19.2 ns, 0.159 ns | | | met |
| sequencer routing violations (flow) | 0 | 0 | | | met |

Rejection misses on 12 of 18 samples, and on the sample with the largest loop-off ripple at tt and ff_hot, whose ripple with reduction on is 9.0 and 8.8 uVpp, most of it a spike of a few nanoseconds where Cs returns after the integrate gap. Without mismatch the floor is 2.00 to 2.05, 1.85 to 2.02 and 2.42 to 2.43 uVpp at tt, ss_cold and ff_hot (closed at vicm 0.1 V at tt and at vicm 0 and 0.2 V, where CI runs it), against the review's budget of 1.0 uVpp; it is set by the same glitches at the chopper edges and where Cs returns. A closed run took 512 to 713 CPU seconds of analysis in that run, against a budget of 300 s; the same decks, with the same figures apart from ripple, took 249 to 268 s in the run at 4eac40d, on a faster machine (listed as closed_cpu_time). doc/design_notes.rst gives each failure met with its cause and fix, doc/design_review.rst the review findings with their runs, and doc/crossings.rst the crossings of the specification's ranges (`make crossings CROSSINGS_CORES=3` at d03cbcc: every row that a run without mismatch can judge is met, with 0.158 V of headroom at ss, 85 C and 1.62 V, and a floor of 1.78 to 2.45 uVpp).

| weyra_gm1 | weyra_rrn |
|---|---|
| ![weyra_gm1 layout](doc/weyra_gm1_layout.png) | ![weyra_rrn layout](doc/weyra_rrn_layout.png) |

The sequencer rows are those of the same run. The sequencer bench runs rtl/weyra_seq.sv in Icarus Verilog under a checker that watches its outputs over 93 whole frames, with rr_en changed inside frames and resets asserted mid-frame and released at both clock phases, and a reset test that holds rst_n low from time zero and fails on any unknown or floating output. The flow runs the stock OpenROAD flow on sky130_fd_sc_hd and times the routed sequencer at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 5% derate.

The real-number model (model/weyra_model.sv, one module a block, driven by rtl/weyra_seq.sv) runs the closed bench's stimulus in Icarus at a fixed step of h/16 and is measured by meas/closed.tcl (`make model-closed`). A 4.6 ms record takes about 12 s and 100 ms about 4 minutes. The model bench (model/bench.tcl, a command bench of signoff) measures the model's parameters on each corner and sample with three short block decks, runs the model, and runs the transistors' closed deck on the same sample. The model row is that of the same run. The loop-off ripple agrees within 1.2 dB, but the model gives 0.15 to 0.69 times the ripple with reduction on (0.45 to 1.33 uVpp against 1.92 to 3.68 uVpp), because the fast transients at the integrate gap are not in it yet.

The ripple-reduction loop samples the first-stage output once per frame (25 kHz), so an input tone near the chopping frequency appears at the output at its distance from f_ch and at the alias of that distance (AC Coupled Ripple Reduction Method for Chopper-Stabilized Amplifiers, section 4.2). `make intermod` sweeps 24 tones around 37.5 and 62.5 kHz on the model in the closed loop. For tones from 35.5 to 64.5 kHz the larger product, referred to the input through the gain of 100, lies 21.4 to 26.0 dB below the tone. At 63.5 kHz the transistors at tt (extracted core, `make intermod-transistor`) give -24.7 dB at 11.5 kHz against -24.0 dB from the model. With rr_en low neither product is present.

![intermodulation](doc/intermod.png)

Figures that miss and the reason for each are listed in [signoff/pending](signoff/pending), which `make check` prints.

## Commands

```
make          # netlists, sequencer, and the closed-loop bench at typical
make check    # every test and sign-off, then the pending list
make review   # the design review runs outside CI
make step     # the input-step bench at typical
make crossings  # the crossings of the specification's ranges, outside CI
make rejection  # rejection of the largest loop-off sample, from the last sign-off run
make seq-test   # the sequencer bench and reset test in Icarus
make flow       # the sequencer through the OpenROAD flow, with its slack and routing figures
make model-closed  # the real-number model on the closed bench's stimulus
make intermod   # the intermodulation sweep on the model, plotted into doc/intermod.png
make datasheet  # the datasheet's curves, schematic pictures and characteristics table
```

`make` runs `signoff sim signoff/weyra.toml closed --corner tt --samples 0`. `make check` runs the Tcl measurement tests (`tclsh tests/all.tcl`), `signoff run` on every configuration in signoff/ and the own rejection check, then prints signoff/pending. CI runs `.ci/run`, which calls `make check`.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | non-inverting and inverting inputs, common mode 0 to 0.2 V |
| out | output | drives 10 pF and the feedback network |
| ibias | input | 1 uA sunk by the bench from a PMOS diode |
| clk | input | 1.6 MHz master clock, 50 % duty cycle |
| rst_n | input | active-low reset, released after the supply is up |
| rr_en | input | ripple reduction enable, static |

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of signoff/weyra.limits.toml on the project's own benches, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The rest comes with the machine: ngspice 45 with its XSPICE code models (d_cosim on Icarus for the sequencer), xschem with the SKY130 symbols, Magic, KLayout's Python module for the layout pictures, Icarus Verilog, Tcl 8.6, OpenROAD with OpenSTA and Yosys (read_slang), the stock OpenROAD-flow-scripts under `$FLOW_HOME` with the sky130hd platform, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages that it calls (make, patch, tcl) and stops with a message when a tool is missing.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: weyra_bias, weyra_gm1, weyra_rrn, weyra_gm2, weyra_gmff, weyra_out |
| spice/ | weyra_core.spice (the analog blocks wired) and weyra.spice (core and sequencer) |
| layout/ | Magic scripts of the drawn core (weyra_gm1, weyra_rrn) and the picture script |
| rtl/ | weyra_seq.sv, the sequencer |
| model/ | the real-number model and its closed-loop testbench |
| flow/ | the OpenROAD flow configuration, constraints and the scripts that read its slack and routing figures |
| benches/ | ngspice decks: closed, openloop (with the headroom of every tail and cascode), noise, startup, step, the loop benches of weyra_gm1 and weyra_rrn, and the review runs |
| meas/ | Tcl measurement scripts, tested by tests/*.test |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| review/ | the configurations of the design review runs, which CI does not run |
| crossings/ | the configuration of the crossings and the script that writes doc/crossings.rst |
| tests/seq/ | the sequencer's checker, frame bench and reset test |
| tests/faults/ | planted faults, applied by signoff to a copy (a swapped feedforward pair, a CHOUT switch on the wrong drive and a gm_c tail drawn too short in the layout of weyra_rrn, the break before chop2 removed in the sequencer) |
| tests/cases/ | inputs of the own rejection check's tests |
| doc/ | design review, design notes, crossings and the layout pictures |
