# Weyra

Weyra is a microwatt chopper-stabilized amplifier for SKY130 with AC-coupled ripple reduction. It senses the laser bias current across a low-side on-chip shunt in an optical transceiver, with an input common mode of 0 to 0.2 V. The first stage is chopped at 50 kHz. Series capacitors Cs integrate its output current, and once in every frame of two chopping periods a shuffle phase moves their voltage onto a corrective transconductance gm_c, which cancels the offset and 1/f noise of the first stage while the chopped signal integrates to zero (AC Coupled Ripple Reduction Method for Chopper-Stabilized Amplifiers, section 4.1).

```
 inp,inn -+-[CHIN]-[gm1]-a-[Cs]-b-[CHOUT]-n1-[gm2]-f-[fold]-x-[out]-+- out
          |            |       |                |             | Cm2 |
          |       [CMFB, hold] [shuffle]-[gm_c]-> a      [Cm1 to out]
          +--------------------------[gm_ff]---+
```

## Results

Release 0.1 is the whole amplifier at transistor level, working at the typical corner. All figures below are from one run of `signoff run signoff/weyra.toml` on the schematics (no block is drawn yet). Rows with samples use six fixed-seed mismatch samples. The tt column is the typical corner; the last column covers tt, ss_cold (1.62 V, -40 C) and ff_hot (1.98 V, 85 C).

| row | limit | tt | tt, ss_cold, ff_hot | status |
|---|---|---|---|---|
| input offset (offset_uv) | 15 uV or less | 0.14 to 1.17 uV | 0.14 to 2.94 uV | met on the schematic; the extracted core is not drawn yet |
| ripple, input-referred (ripple_uvpp) | 60 uVpp or less | 0.62 to 12.5 uVpp | 0.62 to 20.8 uVpp | met |
| ripple rejection (rejection_db) | 40 dB or more | 19.1 to 28.8 dB | 6.9 to 49.1 dB | missed, listed |
| rejection on the sample with the largest loop-off ripple | 40 dB or more | 28.8 dB (323 uVpp off) | 26.6 to 49.1 dB | missed at tt and ff_hot |
| noise at 50 kHz, estimate from .noise (noise_nv) | 50 nV/rtHz or less | 33.9 nV/rtHz | 27.9 to 38.5 nV/rtHz | met |
| open-loop DC gain (dc_gain_db) | 100 dB or more | 137.3 dB | 137.1 to 137.3 dB | met |
| unity-gain frequency with 10 pF (ugf_khz) | 300 kHz or more | 556 kHz | 556 to 594 kHz | met |
| phase margin with 10 pF (pm_deg) | 55 degrees or more | 73.4 degrees | 70.7 to 73.6 degrees | met |
| supply current (supply_ua) | 60 uA or less | 29.7 uA | | met |
| closed-loop gain at 1 kHz (gain_db) | 39.5 to 40.1 dB | 39.80 dB | 39.80 to 39.82 dB at vicm 0 and 0.2 V | met |
| start-up (settle_us) | 1000 us or less | 240 us | 280 us at ff_hot; ss_cold not measured | listed |
| model against transistors on rejection | 3 dB or less | | | not built, listed |
| sequencer bench, slack and routing | | | | not built, listed |

Work toward release 0.2 has changed the circuit since that run. The common-mode loop of nodes a now uses ratioed units, so nodes a sit within 18 mV of vcm at every corner (openloop bench). weyra_rrn joins the plates of the two Cs crosswise before the shuffle. With that and the new clock, the sign-off run of `.ci/run` on the schematics gives 0.37 to 0.92 uVpp of ripple with reduction on over six samples at three corners, and 40.4 to 54.9 dB of rejection on 15 of 18 samples, including the sample with the largest loop-off ripple at every corner. Sample 1, with 6 to 21 uVpp of loop-off ripple, gives 17.5 to 34.4 dB and is listed. Start-up now settles at every corner (240, 200 and 280 us at tt, ss_cold and ff_hot). The closed bench runs a sine clock with marked crossings, about 200 CPU seconds a run. weyra_gm1 and weyra_rrn are drawn by layout/weyra_gm1.tcl and layout/weyra_rrn.tcl and pass DRC and LVS in their own configurations, but the amplifier benches still simulate the schematics. doc/design_notes.rst gives each figure with its run.

| weyra_gm1 | weyra_rrn |
|---|---|
| ![weyra_gm1 layout](doc/weyra_gm1_layout.png) | ![weyra_rrn layout](doc/weyra_rrn_layout.png) |

Figures that miss, rows that are not built yet (the corners, the drawn core, the model, the sequencer bench and flow) and the reason for each are listed in [signoff/pending](signoff/pending), which `make check` prints.

## Commands

```
make          # netlists, sequencer, and the closed-loop bench at typical
make check    # every test and sign-off, then the pending list
make review   # the design review runs outside CI
```

`make` runs `signoff sim signoff/weyra.toml closed --corner tt --samples 0`. `make check` runs the Tcl measurement tests (`tclsh tests/all.tcl`) and `signoff run` on every configuration in signoff/, then prints signoff/pending. CI runs `.ci/run`, which calls `make check`.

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

## Tools

The project needs `signoff`, the sign-off command installed on this machine. It judges every row of signoff/weyra.limits.toml on the project's own benches, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The rest comes with the machine: ngspice 45 with its XSPICE code models (d_cosim on Icarus for the sequencer), xschem with the SKY130 symbols, Magic, KLayout's Python module for the layout pictures, Icarus Verilog, Tcl 8.6, and the sky130A kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages that it calls (make, patch, tcl) and stops with a message when a tool is missing.

## Layout of the repository

| folder | contents |
|---|---|
| xschem/ | leaf cells: weyra_bias, weyra_gm1, weyra_rrn, weyra_gm2, weyra_gmff, weyra_out |
| spice/ | weyra_core.spice (the analog blocks wired) and weyra.spice (core and sequencer) |
| layout/ | Magic scripts of the drawn core (weyra_gm1, weyra_rrn) and the picture script |
| rtl/ | weyra_seq.sv, the sequencer |
| benches/ | ngspice decks: closed, openloop (with the headroom of every tail and cascode), noise, startup |
| meas/ | Tcl measurement scripts, tested by tests/*.test |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| review/ | the configuration of the design review runs, which CI does not run |
| tests/faults/ | planted faults, applied by signoff to a copy |
| doc/ | design review and design notes |
