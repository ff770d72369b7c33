# Weyra

Weyra is a microwatt chopper-stabilized amplifier for SKY130 with AC-coupled ripple reduction. It senses the laser bias current across a low-side on-chip shunt in an optical transceiver, with an input common mode of 0 to 0.2 V. The first stage is chopped at 50 kHz. Series capacitors Cs integrate its output current, and once in every frame of two chopping periods a shuffle phase moves their voltage onto a corrective transconductance gm_c, which cancels the offset and 1/f noise of the first stage while the chopped signal integrates to zero (AC Coupled Ripple Reduction Method for Chopper-Stabilized Amplifiers, section 4.1).

```
 inp,inn -+-[CHIN]-[gm1]-a-[Cs]-b-[CHOUT]-n1-[gm2]-f-[fold]-x-[out]-+- out
          |            |       |                |             | Cm2 |
          |       [CMFB, hold] [shuffle]-[gm_c]-> a      [Cm1 to out]
          +--------------------------[gm_ff]---+
```

## Results

Release 0.1: the whole amplifier at transistor level, from the schematics, at the typical corner. Every figure is from the schematic (no block is drawn yet) and from the run named beside it: `signoff run signoff/weyra.toml` at tt, with six mismatch samples where the row has them.

RESULTS_TABLE

Figures that miss, rows that are not built yet (the corners, the drawn core, the model, the sequencer bench and flow) and the reason for each are listed in [signoff/pending](signoff/pending), which `make check` prints.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| inp, inn | input | non-inverting and inverting inputs, common mode 0 to 0.2 V |
| out | output | drives 10 pF and the feedback network |
| ibias | input | 1 uA sunk by the bench from a PMOS diode |
| clk | input | 1.6 MHz master clock |
| rst_n | input | active-low reset, released after the supply is up |
| rr_en | input | ripple reduction enable, static |

## Commands

```
make          # netlists, sequencer, and the closed-loop bench at typical
make check    # every test and sign-off, then the pending list
```

`make` runs `signoff sim signoff/weyra.toml closed --corner tt --samples 0`. `make check` runs the Tcl measurement tests (`tclsh tests/all.tcl`) and `signoff run` on every configuration in signoff/, then prints signoff/pending. CI runs `.ci/run`, which calls `make check`.

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of signoff/weyra.limits.toml on the project's own benches, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The rest comes with the machine: ngspice 45 with its XSPICE code models (d_cosim on Icarus for the sequencer), xschem with the SKY130 symbols, Icarus Verilog, Tcl 8.6, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages that it calls (make, patch, tcl, rsync) and stops with a message when a tool is missing.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: weyra_bias, weyra_gm1, weyra_rrn, weyra_gm2, weyra_gmff, weyra_out |
| spice/ | weyra_core.spice (the analog blocks wired) and weyra.spice (core and sequencer) |
| rtl/ | weyra_seq.sv, the sequencer |
| benches/ | ngspice decks: closed, openloop, noise, startup, headroom |
| meas/ | Tcl measurement scripts, tested by tests/*.test |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| tests/faults/ | planted faults, applied by signoff to a copy |
| doc/ | design review and design notes |
