Weyra datasheet
===============

Weyra is a chopper-stabilized operational amplifier for SKY130 that draws
30 uA from 1.8 V. It senses the laser bias current of an optical transceiver
across a low-side on-chip shunt, with an input common mode of 0 to 0.2 V, in a
gain-of-100 loop that drives 10 pF. Its untrimmed input offset is below 6 uV
over the corners and mismatch samples of sign-off.

The first stage is chopped at 50 kHz. Ripple is removed by AC-coupled ripple
reduction (AC Coupled Ripple Reduction Method for Chopper-Stabilized
Amplifiers, section 4.1). Series capacitors Cs integrate the output current of
the first stage, and once in every frame of two chopping periods a shuffle
phase moves their voltage onto a corrective transconductance gm_c. Offset and
1/f noise of the first stage are cancelled, while the chopped signal
integrates to zero over the frame and is left alone.

Block diagram
-------------

::

   inp,inn -+-[CHIN]-[gm1]-a-[Cs]-b-[CHOUT]-n1-[gm2]-f-[fold]-x-[out]-+- out
            |            |       |                |             | Cm2 |
            |       [CMFB, hold] [shuffle]-[gm_c]-> a      [Cm1 to out]
            +--------------------------[gm_ff]---+

The low-frequency path has three stages (gm1, gm2 with its fold, and the
output stage) and the feedforward path two (gm_ff into the fold, and the
output stage). They are joined by multipath nested-Miller compensation, with
Cm1 of 20 pF from the output to n1_n and Cm2 of 2 pF around the output stage.
Each block is one xschem leaf cell, and the sequencer is SystemVerilog.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Current, design
   * - weyra_bias
     - mirrors of the bias input, cascode bias, vcm and vsh references
     - 2.5 uA
   * - weyra_gm1
     - input chopper (CHIN) with its driver, pfet_01v8 pair with PMOS
       cascodes, cascoded NMOS loads, common-mode loop of nodes a
     - 7.5 uA
   * - weyra_rrn
     - Cs in cap_mim_m3_1, integrate, shuffle, restore and bypass switches,
       gm_c pair, output chopper (CHOUT) with its driver
     - 0.3 uA
   * - weyra_gm2
     - Cm1, refresh and clamp of n1, pfet_01v8_lvt pair, folded cascode
     - 3.0 uA
   * - weyra_gmff
     - feedforward pair into the fold
     - 0.5 uA
   * - weyra_out
     - NMOS common-source stage, PMOS current source, Cm2
     - 15 uA
   * - weyra_seq
     - sequencer: clock division, chopper phases, shuffle, clear
     -

weyra_gm1 and weyra_rrn form the drawn core. Each is laid out by its own
Magic script under layout/, passes DRC and LVS, and is simulated from its
extracted netlist (capacitance only) in every amplifier testbench. The other
cells are simulated from their schematics with junction areas and estimated
wire loads.

.. list-table::
   :header-rows: 1

   * - weyra_gm1
     - weyra_rrn
   * - .. image:: weyra_gm1_layout.png
     - .. image:: weyra_rrn_layout.png

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - input
     - non-inverting and inverting inputs, common mode 0 to 0.2 V
   * - out
     - output
     - drives 10 pF and the feedback network
   * - ibias
     - input
     - 1 uA, sunk from a PMOS diode
   * - clk
     - input
     - 1.6 MHz master clock, 50 % duty cycle
   * - rst_n
     - input
     - reset, active low, released after the supply is up
   * - rr_en
     - input
     - ripple reduction enable, static

Operation
---------

The sequencer divides clk by 32 to the chopping frequency of 50 kHz. A frame
is 64 clock periods (40 us) and holds two chopping periods. Both clock edges
are used, so frame times are counted in half periods h of 312.5 ns, 128 to a
frame.

.. list-table::
   :header-rows: 1

   * - Signal
     - High during (h)
     - Notes
   * - chop1
     - 2 to 31, 66 to 95
     - the chopper drivers switch on the rising edges of chop1 and chop2
       and make their own break-before-make, so every chopper phase lasts
       exactly 32 h
   * - chop2
     - 34 to 63, 98 to 127
     -
   * - integrate
     - 3 to 127
     - low while Cs is moved (h 0 to 2)
   * - shuffle
     - 1
     - Cs is connected across the gm_c gates
   * - clear
     - during reset and two frames after
     - clamps n1 to vcm and the gm_c gates to vsh

In the integrate gap, h 0 joins the top plate of each Cs to the bottom plate
of the other, h 1 is the shuffle, and h 2 restores the bottom plates to vcm;
h 0 and h 2 together set the common mode of the floating network (n1, both
plates of Cs and the gm_c gates). h 0 and h 2 are high halves of clk and h 1
a low half, so the gap follows the clock's duty cycle. The figures of this
datasheet hold for a 50 % duty cycle; with the clock high for 40 % of its
period, ripple rejection fails at ss, 85 C and 1.62 V. Charge that gm1
delivers while Cs is away is held on nodes a and passed on when Cs returns.

.. list-table::
   :header-rows: 1

   * - Mode
     - Condition
     - Behaviour
   * - reset
     - rst_n low
     - chop1 high, chop2 low, integrate high, shuffle low, clear high, so
       every node has a DC path before the loops start
   * - ripple reduction on
     - rr_en high
     - Cs integrates, the shuffle corrects gm_c once a frame
   * - ripple reduction off
     - rr_en low
     - bypass switches short each Cs, the gm_c gates are tied to vsh,
       integrate stays high and shuffle low, which leaves a plain
       chopper-stabilized amplifier

rr_en passes through a two-stage synchronizer and takes effect at the next
frame start. After reset is released the sequence resumes at h 96, so the
first chopper pulses are whole. The output settles within 1 mV in 200 to
280 us from the start of the supply ramp.

Electrical characteristics
--------------------------

The figures below come from the sign-off run of ``.ci/run`` at d03cbcc, on
the extracted core (weyra_gm1 and weyra_rrn extracted, the other cells
schematic). The clock is 1.6 MHz with a 50 % duty cycle. Corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C, resistors and capacitors high) and
ff_hot (1.98 V, 85 C, resistors and capacitors low). Rows with mismatch use
six fixed-seed samples at each corner. Min and max are taken over every corner
and sample, and typ is the tt figure, or the mean of the six tt samples for
rows with mismatch. The closed-loop testbench feeds 1 mV at 1 kHz plus 5 mV
DC through 1 kOhm into the gain-of-100 loop in res_high_po with 10 pF, and
reads offset and ripple over 100 chopping periods (2 ms) after settling.
Ripple is the output averaged over the 50 frames of that window at the
simulator's own time points, peak to peak, divided by 100, so it holds
glitches of a few nanoseconds. Noise is an estimate from .noise with the
choppers held in each state, because ngspice has no periodic noise analysis.

.. include:: characteristics.rst

The open-loop testbench closes its loop at DC through 1 MOhm and 1 F, which
reaches the inverting input below about 0.1 Hz. Gain and phase are therefore
taken against the difference at the input pins, so the curve is the
amplifier's own down to 0.01 Hz, where the DC gain is read.

The drawn blocks have their own configurations, simulated from the extracted
netlists in the same run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Phase margin of the common-mode loop of nodes a (weyra_gm1)
     - 54.5 deg
     - 50.7 deg
     - 57.4 deg
     - 45 deg or more
   * - Offset correction gain per frame (weyra_rrn)
     - 1.22
     - 1.36
     - 1.18
     - 0.5 to 1.9

Figures not met
---------------

These items stand in signoff/pending, with the runs and attempts behind them
in doc/design_notes.rst.

* In the sign-off run at d03cbcc, ripple rejection is 40 dB or more on 6 of
  the 18 samples (25.3 to 43.3 dB), and the sample with the largest
  loop-off ripple misses 40 dB at tt and ff_hot (38.0, 40.7 and 38.5 dB at
  tt, ss_cold and ff_hot, from ``make rejection``). Its ripple with
  reduction on, 6.9 to 9.0 uVpp, is mostly a spike of a few nanoseconds
  where Cs returns after the integrate gap.
* The ripple floor with reduction on and no mismatch is budgeted at 1.0
  uVpp. The sign-off run at d03cbcc gave 2.00 to 2.05 uVpp at tt, 1.85 to
  2.02 uVpp at ss_cold and 2.42 to 2.43 uVpp at ff_hot, set by glitches at
  the chopper edges and where Cs returns to the path.
* The common mode of n1 at the frame starts is meant to stay within 10 mV of
  vcm. In the sign-off run of ``.ci/run`` at d03cbcc it lay 11.2 to 15.2 mV
  away without mismatch and up to 60.3 mV away with it, because each frame
  clears only about 45% of the error that the output swing couples in
  through Cm1.
* The chopped gain of the first stage is 786 at tt and 519 at ff_hot,
  against a budget of 1000 and 900 (``signoff sim review/weyra_review.toml
  chopped_a1 --corner tt,ff_hot --samples 0`` at 9b9725e, extracted core).
* The extraction of weyra_rrn puts about 210 fF to ground on each chopped
  side plus 19 fF between the sides, against a budget of 0.21 pF in all for
  the capacitance that CHOUT swaps (C_ch). It limits the chopped gain above.
* The real-number model is meant to give the transistors' rejection within
  3 dB on the same sample. In the sign-off run at d03cbcc the error is
  10.39 and 12.75 dB at tt, 4.35 and 12.78 dB at ss_cold and 15.87 and
  9.79 dB at ff_hot (samples 1 and 2). The loop-off ripple agrees within
  1.2 dB, but the model gives 0.15 to 0.69 times the ripple with reduction
  on, because the fast transients at the integrate gap are not in it yet.

Typical curves
--------------

Open-loop gain and phase with 10 pF, choppers held with chop1 high, at the
three corners (``signoff sim signoff/weyra.toml openloop --corner
tt,ss_cold,ff_hot --samples 0``, extracted core). The unity-gain frequency is
556 to 602 kHz and the phase margin 69 to 73 degrees.

.. image:: openloop.png

Input noise density from .noise with the choppers held in each state (solid
chop1, dashed chop2), an estimate, at the three corners (``signoff sim
signoff/weyra.toml noise --corner tt,ss_cold,ff_hot --samples 0``, extracted
core).

.. image:: noise.png

Output ripple over one frame at tt without mismatch, averaged over the 50
frames of each window and referred to the input, with rr_en high and low in
the same run (``signoff sim signoff/weyra.toml closed --corner tt --samples
0``, extracted core, reduced by meas/frame_ripple.tcl). The frame starts at
the integrate gap. Without mismatch there is almost no offset for the
choppers to modulate, so both traces show the floor, which is made of narrow
glitches at the chopper edges and where Cs returns after the gap. This run
gives 2.03 uVpp with rr_en high and 1.54 uVpp with rr_en low. With mismatch
the loop-off ripple follows the offset of gm1 (49 to 745 uVpp over the
samples of the sign-off run at d03cbcc), while the ripple with rr_en high
stays at 1.4 to 9.0 uVpp, as the next plot shows.

.. image:: ripple.png

Ripple rejection of every mismatch sample against its ripple with rr_en low,
from the sign-off run of ``.ci/run`` at d03cbcc (extracted core). The circled
sample at each corner has the largest loop-off ripple. The dotted line is the
rejection that a fixed floor of 1 uVpp would give.

.. image:: rejection.png

Output after a supply ramp of 10 us, with reset released at 15 us and the
clock and ripple reduction running, at tt (``signoff sim signoff/weyra.toml
startup --corner tt --samples 0``, extracted core).

.. image:: startup.png

Intermodulation of a tone near the chopping frequency, from the real-number
model (``make intermod``).

.. image:: intermod.png

Schematics
----------

The leaf cells as drawn in xschem.

.. image:: weyra_bias_schematic.png
.. image:: weyra_gm1_schematic.png
.. image:: weyra_rrn_schematic.png
.. image:: weyra_gm2_schematic.png
.. image:: weyra_gmff_schematic.png
.. image:: weyra_out_schematic.png

``make datasheet`` makes the curves, the schematic pictures and the table of
electrical characteristics. It runs the testbenches above and reads
build/signoff/weyra/spec/values.csv, which ``signoff run
signoff/weyra.toml`` leaves.
