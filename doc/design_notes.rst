Design notes
============

Each note records a failure met while the amplifier was brought up at the
typical corner, its cause and the fix. Figures come from the named runs.

Nodes a ring while Cs is away
-----------------------------

During the integrate gap (h 0 to 2) Cs is disconnected from nodes a, whose
capacitance falls from about 7 pF of common mode to about 60 fF. The
common-mode loop of weyra_gm1 was fast enough for the first case and rang
in the second, and nodes a swung by 0.1 to 0.17 V every frame. The charge
came back when Cs returned and set a 15.7 uVpp floor with no mismatch
(closed loop from ideal pulse sources, 3 ms at tt).

Fix: the load gates are sampled on a 0.5 pF hold capacitor and the switch
opens while integrate is low, so the load current is frozen during the gap.
A dummy switch takes back the charge of the hold switch, which alone moved
the load current by about 25 nA and lifted nodes a by 0.2 V per gap.
weyra_gm1 therefore takes integrate in place of rr_en.

Bottom plates return with the wrong charge
------------------------------------------

During the shuffle the bottom plates of Cs are held at vsh (0.35 V), while
the b nodes sit near vcm. When Cs returned, the 140 fF bottom-plate
parasitic took about 13 fC from each n1 node, and the loop answered with a
2 to 3 uV spike after every frame start.

Fix: a restore phase, integrate and shuffle both low (h 0 and h 2), puts
the bottom plates back on vcm through their own switches, so the charge
comes from the bias block and not from n1. weyra_rrn takes vcm for this.
The floor with no mismatch fell from 13.7 to 3.6 uVpp, and to 0.67 uVpp in
the present design at tt (``signoff run signoff/weyra.toml``).

Open-loop bench latched
-----------------------

The open-loop bench first closed its loop at DC through 1 GOhm. Leakage of
a few pA at the input pins dropped 7.5 mV across it, which the open-loop
gain drove to the rail. The bench now closes the loop through 1 MOhm with
a 1 F capacitor at the inverting input. The pole of that network sits at
0.16 uHz, but with the amplifier's gain the loop still crosses unity near
0.03 Hz, so below about 0.1 Hz part of the output reaches inn. The bench
took the gain against inp alone, so dc_gain_db read 137.1 to 137.3 dB at
0.01 Hz at every corner, a figure of the bench, with a phase of +87 to +90
degrees there. The gain, phase and a1_db are now taken against the
difference of inp and inn at the pins, which gives 153.4, 154.1 and 153.0
dB at tt, ss_cold and ff_hot with unchanged ugf and phase margin
(``signoff sim signoff/weyra.toml openloop --corner tt,ss_cold,ff_hot
--samples 0``).

Fold mirror offset and pole
---------------------------

With a 4/4 um lvt mirror in the fold, the offset after the output chopper
(n1_uv) was 5 to 7 mV over the six samples at tt and the input offset 7 to
10 uV. A 4/20 um mirror halved it but put the mirror pole near the
unity-gain frequency, and the phase margin fell to 36 degrees. The mirror is
now 2/8 um and Cm1 grew to 20 pF.

Noise above the limit
---------------------

The first noise run gave 64 nV/rtHz at 50 kHz. The gm1 loads (32 nV each,
half of it flicker) and the fold sinks (25 nV each) dominated, because the
gain from the input to n1 is only about 8 at the chopping frequency, so
second-stage noise reaches the input almost undivided. The loads went to
L = 20 um at lower W/L, the fold sinks to L = 16 um, the gm2 tail to 2 uA
and the gm1 tail to 7 uA. The estimate is now 34 nV/rtHz at tt.

Mirror ratios off by the narrow-width effect
--------------------------------------------

The 56 um gm1 tail gave 4.6 uA instead of 7 uA from a 4 um reference, and
the 0.42 um common-mode diode mirrored the loads at far more than its
nominal ratio, so nodes a sat 180 mV below vcm. PMOS current sources now
use 4 um fingers, as their reference does. Loads in 0.42 um fingers stopped
the operating point from converging, so the diode width was set instead
(0.6 um) to put nodes a on vcm.

Phase margin at ff_hot
----------------------

The first sign-off run over the corners gave 27 degrees of phase margin at
ff_hot with the crossing pushed to 1 MHz, against 65 degrees at tt. The
loop gain flattened between 0.5 and 1 MHz, which points at the inner Miller
loop of the 10 uA output stage. A larger Cm2 helped ff_hot but cost margin
at tt. The output stage now runs at 15 uA (W = 15 um), and the margin is
73, 74 and 71 degrees at tt, ss_cold and ff_hot (openloop bench).

Hand runs disagreed with sign-off
---------------------------------

Block runs made outside signoff used ngspice's default compatibility mode,
while sign-off runs with ``ngbehavior=hsa``. The same netlists then gave
bias currents about 10% higher under sign-off (gm1 tail 6.9 against
6.3 uA) and a unity-gain frequency of 682 kHz against 586 kHz. Block runs
now use the start-up file that signoff writes.

Start-up at ss_cold
-------------------

The start-up bench ramps the supply from 0 V, so its operating point is
solved with every device off. At ss_cold and -40 C this point does not
converge (gmin and source stepping fail, also with a 1 TOhm shunt on every
node and with uic). At tt and ff_hot the output settles in 240 and 280 us.
Since the common-mode loop of nodes a was rebuilt from units (see below),
the point converges at ss_cold and the output settles in 200 us there
(sign-off run of ``.ci/run`` at de0d9c2). The cause of the earlier failure
was not isolated.

n1 common mode after reset
--------------------------

While clear holds n1 on vcm the loop cannot act, and the output rests near
a rail. When clear ends, the output moves to its level, Cm1 couples that
step into n1_n and the loop copies it to n1_p, so the n1 common mode lands
up to 100 mV from vcm and the refresh takes milliseconds to bring it back.
The wrong common mode also sets the residue that limits rejection (next
note). The cross-joined plates described under "Floating network common
mode" remove it. After a 10 mV input step that moves the output by 1 V,
the common mode at the frame starts falls by a factor of about 0.55 a
frame and is within 10 mV of vcm after 8 frames, where it rests on the
common mode of nodes a (8.3 mV above vcm at tt, ``signoff sim
signoff/weyra.toml step --corner tt`` on the schematic).

Rejection short of 40 dB
------------------------

With mismatch the ripple with reduction on is 0.6 to 12.5 uVpp at tt
against 12 to 323 uVpp with it off, so rejection is 19 to 29 dB. The residue
sits at the frame start, where Cs returns, and not at the other chopper
edges. A test copy with 2 mV in series with a gm2 gate raised it from 0.78
to 14.6 uVpp while the ripple with reduction off stayed at 0.9 uVpp, and in
that copy the n1 common mode sat 110 mV above vcm.

The cause is the restore phase acting on a wrong n1 common mode. The
bottom plates are put back on vcm before Cs returns, so each frame the
140 fF bottom-plate parasitics exchange 140 fF times the difference between
the n1 common mode and vcm (about 14 fC) with n1. n1_n is the Miller node
and n1_p is not, so this common-mode charge reaches the output as a step
of q / Cm1, about 7 uV at the input, which the loop then removes. The n1
common mode is off because of the output step after clear (see the note
above), and the sign and size of that step follow the offset after the
output chopper, which explains why the residue follows n1_uv. A diagnostic
run outside sign-off (ideal pulse sequencer, 1 ms window, 2 mV at the gm2
gate) restored the bottom plates to an ideal copy of the n1 common mode
instead of vcm, and the ripple fell from 5.4 to 1.4 uVpp. A common-mode
control of n1 that settles within a few frames should therefore remove both
faults. This row is open and listed in signoff/pending.

Closed bench over its time budget
---------------------------------

CI runs the closed bench 27 times, and one run must take at most
300 CPU seconds at its slowest corner once the core is extracted. The
first version took 330 s at tt on the schematic, with 332,218 accepted and
24,018 rejected time points. Each corner of a PULSE source is a breakpoint
after which ngspice restarts at a tenth of its last step, and the 2 ns
ramps of the clock put four such corners into every clock period, so 57%
of the points lay within 40 ns after a clock edge that only the
sequencer's input bridge sees. The integrate gap and the chopper edges
held 19% of the points, and 26% of the simulated time was settling ahead
of the two windows. The same clock also misplaced edges. At some edges the
solver crossed the whole 2 ns ramp in one 10 ns step, so the bridge saw
the edge late and a chopper phase came out 8.6 ns off 32 h, at tt, ss_cold
and ff_hot alike.

The clock is now a sine of the same amplitude through the same 1 kOhm,
which sets no breakpoints, with a 0.1 mV triangle in series whose corners
fall on the sine's crossings. Every edge then lands on a time point of its
own with the input already past the bridge threshold, at two isolated
breakpoints per period. The on-window opens at 0.5 ms after reset and the
off-window 0.1 ms after rr_en falls, so a run covers 4.6 ms in place of
5.4 ms. The bench writes chop1 and chop2, and meas/closed.tcl reads every
phase in both windows, from a rise of one line to the next rise of the
other, and every high time. It prints the largest deviation from 32 h and
from 30 h (chop_phase_error_ns, chop_high_error_ns) and fails the run when
either exceeds 1 ns.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - closed run
     - first version
     - now
   * - windows open at
     - 1.0 and 3.4 ms
     - 0.5 and 2.6 ms
   * - CPU seconds at tt, ss_cold, ff_hot
     - 330, 362, 358
     - 206, 198, 194
   * - accepted and rejected points at tt
     - 332,218 and 24,018
     - 151,772 and 21,719
   * - points within 40 ns after a clock edge
     - 57%
     - 24%
   * - chop_phase_error_ns at tt, ss_cold, ff_hot
     - 8.6, 8.6, 8.6
     - 0.00003, 0.00005, 0.00006

Against the same clock with the old windows, the shorter settling moves
offset_uv by less than 0.2% and ripple_uvpp and ripple_off_uvpp by less
than 2% at tt, with no mismatch and for samples 1 and 2, and leaves gain_db
unchanged. The clock itself lowers the ripple, because the misplaced edges
had added to it. At tt ripple_uvpp fell from 0.67 to 0.56 uVpp and
ripple_off_uvpp from 0.84 to 0.36 uVpp, at ff_hot both fell from 8.3 and
6.2 uVpp to 2.5 and 1.8 uVpp, and for sample 2 ripple_uvpp fell from 2.67 to
0.75 uVpp, which lifts its rejection from 25.4 to 36.4 dB. For sample 1
ripple_uvpp rose by 5% and ripple_off_uvpp fell by 8%. n1_cm_mv and
gc_cm_mv are read when the on-window opens, so they now describe 0.5 ms.
Figures come from ``signoff sim signoff/weyra.toml closed --corner tt
--samples 2`` and ``--corner ss_cold,ff_hot --samples 0``, with the CPU
seconds and points from ``rusage`` in the deck. The first version was run
by ngspice on the decks that signoff writes, with its own body and with
chop1 and chop2 added to the output.

With weyra_gm1 and weyra_rrn extracted, a closed run at tt took 325 to
385 CPU seconds with 164,475 accepted points, the higher figure with other
runs sharing the machine. Over the 128 h of the frame the points lie about
4 per h away from the switch edges, 50 to 100 at each chopper edge, and
about 270 over the integrate gap. Two solver settings bring it back under
the budget. KLU in place of Sparse 1.3 gives the same points and the same
figures to the last printed digit. trtol goes back to 7, because ngspice
lowers it to 1 for the whole circuit once XSPICE devices are present, and
that alone added a third of the points. The run then takes 254 s with
125,849 points, ripple_uvpp reads 1.399 against 1.410 uVpp, ripple_off_uvpp
0.264 against 0.266 uVpp, and offset_uv and gain_db do not move. These
figures come from ngspice runs on copies of the tt deck that
``signoff sim signoff/weyra.toml closed --corner tt --samples 0`` writes.
The same command at ss_cold and ff_hot now gives 247 to 252 s at every
corner.

Common-mode loop of nodes a off at ff_hot
-----------------------------------------

The common-mode loop of weyra_gm1 mirrored its sense diode (0.6/20) into
loads of 5.88/20 and took its tail from a single 4 um device beside a gm1
tail of 56 um in 14 fingers. Across corners the narrow-width effect moved
both ratios, so nodes a sat 186 mV above vcm at ff_hot and the gm1 cascodes
kept 0.09 V. At ff_hot the lvt sense pair also left its drains 0.03 V of
room above the diode.

Fix: the gm1 tail is 14 units of the 4/4 tail unit of the loop, and each
load is 14 units of the lvt diode unit, so the ratios hold at every corner.
Cascodes (gate vcn) give the diodes the drain voltage of the loads, which
removed a 6% ratio error. vcn was lowered (its diode at L = 15 um) to share
the room between loads and cascodes. The openloop bench
(``signoff sim signoff/weyra.toml openloop --corner CORNER``) then gave
nodes a 8, 6 and 18 mV above vcm at tt, ss_cold and ff_hot, with every
cascode at 0.19 V or more. The noise estimate is 32.7 and 37.7 nV/rtHz at
tt and ff_hot.

Common-mode loop of nodes a rings
---------------------------------

The loop-gain bench of weyra_gm1 (``signoff sim signoff/weyra_gm1.toml
gm1_cmloop --corner CORNER --schematic``) gave 32, 24 and 47 degrees of
phase margin at tt, ss_cold and ff_hot, and a 1 mV step of vcm overshot by
38% at tt. Nodes a carry about 10.5 pF of common mode (Cs in series with
n1), and the loop crossed unity near 150 kHz. The second pole sits on the
diode and load gates, where the 28 load units of 0.6/20 put 1.9 pF of gate
beside the 0.5 pF hold capacitor against 1.6 uS of the diode unit, which
places it near 100 kHz.

Fix: load and diode units of 0.42/10, still 14 to each load, so the load
current is unchanged and L stays at 10 um for flicker noise. The sense pair
is 0.7/6 and the hold capacitor 10 by 10 um. The hold node then carries
about 0.9 pF against 1.8 uS of the diode unit, which moves the pole to
about 300 kHz, and the sense devices fall from 1.3 to 1.1 uS each, which
keeps the crossover near 190 kHz. The bench gives 61, 52 and 66 degrees on
the schematic, and ``signoff run signoff/weyra_gm1.toml`` gives 59, 49 and
64 degrees on the extracted layout. The extraction adds about 80 fF to the
hold node, most of it on the gate contact strips of the load units.

The smaller units cost some matching. A test copy of weyra_gm1 with nodes a
held at vcm gave a standard deviation of the differential current at nodes
a of 55 nA against 47 nA before (30 mismatch samples at tt). The openloop
bench with six samples at tt puts nodes a between -4 and 27 mV from vcm,
against -4 and 23 mV before. A sense pair of 1.4/12 narrowed that to -1 to
24 mV, but it lost 1.7 degrees at ss_cold and puts four times the gate
capacitance on each node a. A tail of 8/8 in place of the 4/4 unit broke
its ratio to the gm1 tail and lifted nodes a 84 mV above vcm. Neither was
taken.

In the first drawing the drop of the hold capacitor shared the column of
the a_p drop, and LVS reported hold joined to a_p. The capacitor now sits
1 um further right.

Floating network common mode
----------------------------

The bottom plates of Cs were restored to vcm in both gap half periods, so
the common mode of the Cs pair held whatever the output step after clear
had left on n1. weyra_rrn now joins the top plate of each capacitor to the
bottom plate of the other in h 0 (after integrate has opened), which keeps
the difference and clears the sum, and restores the bottom plates to vcm in
h 2 (after the shuffle). A latch set by shuffle and cleared by integrate
tells the two half periods apart, and the shuffle drive waits for the
cross-join to open, so the phases never overlap.

A 3 ms copy of the closed bench outside sign-off (windows of 1 ms at 0.5 ms
and, with rr_en low, at 2 ms) compared the two on the same sample. On
sample 4 at tt the common mode of n1 at the frame starts moved from 105 to
142 mV above vcm to 11 to 32 mV, the common mode of the gm_c gates now
stays within 0.5 mV, and ripple with reduction on fell from 14.8 to
2.7 uVpp for 198 uVpp with it off (22.5 to 37.4 dB).

Residue at the return of Cs
---------------------------

With the cross-join the remaining ripple is a glitch at h 3, where Cs
returns. The same test copy with the bottom-plate wiring estimate cut from
140 to 1 fF gave 0.76 uVpp on sample 4 (48.3 dB), and moving the 140 fF to
the top plates (the plate orientation reversed) gave 3.0 uVpp, no better.
The cause is the distance between the common mode of nodes a and vcm.
After the cross-join n1 settles on the common mode of nodes a, while the
restore puts the plates on vcm, so every frame the plate parasitics carry
the difference into n1. Six samples at tt gave this offset between -3 and
27 mV and a ripple of about 1 uVpp plus 0.15 uVpp per mV. The openloop
bench with mismatch reproduces the offsets, and the tail unit of the
common-mode loop (one 4/4 device against the 14 units of the gm1 tail)
sets most of it: a 5% low unit current moved nodes a by 13 mV, while a
sense pair of nine times the area and load units of four times the area
changed it by 1 to 4 mV. These test copies ran the pulse clock of the first closed bench and 1 ms
windows. The sign-off run of ``.ci/run`` with the sine clock and 2 ms
windows gives 0.37 to 0.92 uVpp with reduction on over six samples at
tt, ss_cold and ff_hot, so the misplaced clock edges made most of that
residue. The common mode of nodes a remains the next source, and a fix
needs it within a few mV of vcm, or a restore level taken from nodes a.

Floor of the extracted core
---------------------------

With the extracted weyra_gm1 and weyra_rrn and no mismatch, ripple_uvpp is
1.57, 1.31 and 1.18 uVpp at tt, ss_cold and ff_hot (``signoff sim
signoff/weyra.toml closed --corner CORNER --samples 0``), against 0.56 uVpp
at tt on the schematic and the 1.0 uVpp floor that rejection needs. A
synchronous average of the output over the 50 frames of the on-window, on
a grid of 20 points per h, shows a glitch of -2.4 uV at h 3 and about
0.6 uV at h 0 and h 4 to 5, with under 0.3 uV elsewhere.

The glitch starts on nodes a. When integrate opens, the common mode of
nodes a falls by 28 mV at once and by another 50 mV over the gap, because
the common-mode loop is frozen and nodes a keep only about 0.1 pF. When Cs
returns, that charge and the bottom-plate parasitics of the extraction
(182 fF on each plate, restored to vcm while n1 rests near 521 mV) reach n1
as common mode, and n1_n is the Miller node while n1_p is not, so the
output takes a step. The runs below are ngspice copies of the tt deck of
that command, 2.6 ms long, with the change made in the extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 55 20 25

   * - change
     - glitch at h 3
     - peak to peak, fine grid
   * - none, common-mode loop before the resize
     - -2.6 uV
     - 3.5 uV
   * - bottom plates restored 8.3 mV above vcm, loop before the resize
     - -1.6 uV
     - 2.4 uV
   * - bottom plates restored 8.3 mV below vcm, loop before the resize
     - -3.6 uV
     - 4.7 uV
   * - cross-join closing about 36 ns after integrate opens, loop before the resize
     - -2.7 uV
     - 3.6 uV
   * - none, present loop
     - -2.4 uV
     - 3.3 uV
   * - common-mode loop of nodes a left running in the gap
     - -4.6 uV
     - 8.2 uV
   * - top plates back on nodes a in h 2, with the restore
     - -2.0 uV
     - 2.5 uV

The restore level moves the glitch by 0.12 uV per mV. A loop left running
rings with nodes a at 0.1 pF, as the first note describes. Reconnecting the
top plates early takes the gap charge of nodes a to vcm, but the frozen
loop still lets nodes a drift by 33 mV in h 2. None of these brings the
floor to 1.0 uVpp, so none was taken. The trim under "Nodes a above vcm", which puts
nodes a on vcm, lowers ripple_uvpp at tt from 1.57 to 0.90 uVpp. A common-mode hold of nodes a that keeps them within a few mV over the gap
is the fix left for the glitch itself.

The hold switch of the common-mode loop (0.5 um, with a 0.42 um dummy) sets
part of that drift, so two more copies changed its width on the trimmed
core at ff_hot, the worst corner, with no mismatch and on the two samples
that miss rejection with more than 1.5 uVpp on (samples 1 and 5 of the
sign-off run at 081896e). A switch of 0.84 um, whose half charge the dummy
matches, raised ripple_uvpp from 1.36, 1.73 and 1.97 uVpp to 1.88, 2.24 and
2.40 uVpp. A switch of 0.42 um lowered it to 1.27, 1.64 and 1.89 uVpp,
which leaves both samples below 40 dB (36.4 and 32.7 dB), so the switch was
left as it is. These were ngspice runs on copies of the sign-off decks with
the width changed in the extracted netlist.

The differential part of the glitch was traced with four more copies of the
ff_hot deck (no mismatch, 2.55 ms, synchronous average on a grid of 20
points per h, which read higher than the 400 points a frame that the
measure then used).
With the extracted weyra_gm1, nodes a take a differential step of 22 mV when
integrate opens, which the schematic of weyra_gm1 does not show. The cause
is 0.76 fF between the int_on line of the hold switch and the s_n bus of the
loads, which run side by side in metal 2 on the right of the cell, while
s_p has no such neighbour. The step kicks the n-side cascode, and the
charge leaves nodes a through R_a during the gap.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - copy of the extracted ff_hot deck
     - glitch at h 3
     - peak to peak, fine grid
   * - none
     - -0.84 uV
     - 1.69 uV
   * - int_on to s_n coupling removed
     - -1.53 uV
     - 2.34 uV
   * - 2 pF more on the hold node
     - -0.75 uV
     - 1.54 uV
   * - 0.55 fF from int_n to each node a, cancelling the common-mode step
     - -1.13 uV
     - 1.98 uV
   * - the same, with the int_on to s_n coupling removed
     - -2.27 uV
     - 3.17 uV
   * - weyra_gm1 as schematic, weyra_rrn extracted
     - -0.55 uV
     - 1.46 uV

The coupling and the common-mode step of nodes a partly cancel the rest of
the glitch, so removing either alone raises the floor, and a larger hold
capacitor gains 9%.

The restore phase also loads vcm. It moves the two bottom plates (about
0.4 pF with their parasitics) from vsh back to vcm, which pulls vcm 42 mV
down in h 2, so the plates return about 11 mV below vcm. Three more copies
tested this, each with 100 pF on vcm as a stand-in for an exact restore.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - copy of the extracted ff_hot deck
     - glitch at h 3
     - peak to peak, fine grid
   * - 100 pF on vcm
     - +1.16 uV
     - 1.86 uV
   * - 100 pF on vcm, int_on to s_n coupling removed
     - -0.51 uV
     - 1.33 uV
   * - 100 pF on vcm, common mode of nodes a held on vcm in the gap by an
       ideal source
     - +2.67 uV
     - 4.17 uV
   * - shuffle and clamp level of weyra_rrn tied to vcm instead of vsh
     - +1.31 uV
     - 1.98 uV
   * - the same, int_on to s_n coupling removed
     - -0.49 uV
     - 1.39 uV

The glitch at h 3 moves by about 0.18 uV per mV of restore level, so a
restore buffer would need an offset well under 1 mV. An ideal hold of the
common mode of nodes a makes the glitch worse, so that common mode is not
the cause by itself. Only the exact restore with the coupling removed gains
(1.33 against 1.69 uVpp on the fine grid), which leaves glitches of about
0.5 uV at h 0, h 3 and the rising edges of chop2 (h 34 and h 98). A shuffle
level equal to vcm removes most of the restore charge and, with the coupling
removed, gives 1.39 uVpp without the large capacitor. It moves the gm_c
gates up by about 0.15 V. A copy of the core at 9b9725e with the shuffle
and clamp level of weyra_rrn on vcm (``signoff sim signoff/weyra.toml
openloop --corner ss_cold,ff_hot --samples 0``) leaves the gm_c tail 0.114 V
at ss_cold against 0.237 V, so both headroom rows miss (0.15 V): the pair
is a pfet_01v8_lvt whose source rises with its gates. The change was not
taken, and the int_on line, whose coupling only helps together with it,
was left where it is.

Review benches started outside reset
------------------------------------

The first chopped-A1 and gm1 residue benches started their sequencer sources at
0 V, so the operating point was solved with integrate low. The hold switch of
the gm1 common-mode loop was open, the load gates had no DC path, and the
solver left the gm1 tail at 0.03 nA with nodes a near the supply. The device
listing of that operating point showed it before any figure was read.

Fix: the sources start in the reset state (chop1 and integrate high, chop2 and
shuffle low, clear high for two frames), and the first shuffle comes in the
first integrate gap.

Span ratio of the chopped-A1 measure
------------------------------------

The first meas/chopped_a1.tcl took the settling ratio from the last three
spans after the input step. At ff_hot those spans had settled to within a few
nV, so the ratio read solver noise and gave a 633 us time constant, against
204 us from the spans just after the step. A1 moved by less than 1%, but the
baseline extrapolation was no longer sound.

Fix: the ratio is read from the second to fourth spans after the step and
applied to the last spans on both sides of it.

Chopped first-stage gain at ff_hot
----------------------------------

The chopped A1 is 1472 at tt, 2777 at ss_cold and 534 at ff_hot
(``make review``, chopped_a1), so ff_hot misses its budget of 900. The
time constants (553, 949 and 204 us) all give about 22 pF on each n1 node
with the measured gain, so the single-pole model holds and the loss is in
the conductance at nodes a, not in C_ch.

The gm1 loads (nfet_01v8_lvt, 0.6/20 um, 3.6 uA) need 0.25 to 0.28 V of
drain voltage in this strong inversion and get 0.23 to 0.26 V. Their margin is
+24 mV at ss_cold, +3 mV at tt and -21 mV at ff_hot, where they are in triode.
Their output conductance (1.9, 2.4 and 3.2 uS) times the NMOS cascode gain (112,
73 and 33) sets R_a at about 59, 30 and 10 MOhm, against the 1 GOhm budget.
With gm1 of 71.5, 58.9 and 52.4 uS, an estimated C_ch of 60 fF on the schematic and
2.5 nS of refresh leak, gm1 / (1/R_a + 4 f_ch C_ch + G_leak) gives 2270, 1240
and 470, close to the transient. The openloop headroom figure gm1_load_vds
(0.23 to 0.26 V) passes the 0.15 V rule, which does not cover devices whose
saturation voltage is above it. The CMFB sense pair of weyra_gm1 is also up to
38 mV into triode at ff_hot. The circuit is unchanged here, and the fix
belongs to weyra_gm1 (more room or a lower saturation voltage for the loads).

Chopped first-stage gain on the drawn core
------------------------------------------

With the extracted weyra_gm1 and weyra_rrn the chopped A1 falls to 612 at tt,
898 at ss_cold and 325 at ff_hot (``make review``, chopped_a1 on the drawn
core), with time constants of 234, 311 and 129 us, so about 22 pF on each n1
node as on the schematic. The conductance gm1 / A1 rises by 54 to 63 nS over
the schematic at every corner, which at 4 f_ch is 0.27 to 0.31 pF more on the
chopped side. The extraction of weyra_rrn puts 182 fF from one plate of each
Cs to the substrate and 27 fF from the other, and 0.98 pF between the plates,
which only adds to Cs. With the 38 fF of wiring on each node a in weyra_gm1,
C_ch comes to about 0.3 pF against its budget of 0.21 pF. Both plates lie on
the chopped side, so the plate orientation alone cannot remove the 182 fF. The
miss at tt comes from C_ch and the one at ff_hot from C_ch and the gm1 loads
together.

A device listing of the openloop operating point, checked by a differential
AC current injected at nodes a at 0.01 Hz, gave 24.9 nS at tt (40 MOhm) and
78 nS at ff_hot on each side. The load stack carried 20.4 and 67.1 nS of it,
because its 0.42/10 um lvt loads kept only 35 and 22 mV above saturation.
vcm (0.43 V at ff_hot) leaves about 0.08 V above the saturation voltages of
the loads and their cascodes. The pair with its cascodes adds 2.7 and 3.7 nS,
the gm_c drains 1.1 and 6.1 nS, and the sense pair, held gate, trim device
and switches under 1 nS, since they act on the common mode only.

Fix: the load and diode units of the common-mode loop go to 0.84/10 um
(still 14 to each load, L kept for flicker noise). The loads now keep 99 and
88 mV, the stack falls to 8.9 and 27.1 nS, and the chopped A1 rises to 799
at tt and 534 at ff_hot (``signoff sim review/weyra_review.toml chopped_a1
--corner tt,ff_hot --samples 0``, extracted), and to 786 and 519 with the
vcp sink on its own diode (next note but one). Noise rises to 36.7, 29.1 and
43.0 nV/rtHz at tt, ss_cold and ff_hot, because the wider loads have about
1.45 times the gm, and the common-mode loop keeps 54.5, 50.7 and 57.4
degrees (``signoff run signoff/weyra_gm1.toml``). Loads of 1.26 um saved
only 4.7 nS more at ff_hot, where the load cascode then sets the limit, and
brought the loop margin at ss_cold to 49.8 degrees. Wider PMOS cascodes
(8/1 or 8/2 um) took the load cascode below 0.15 V at ff_hot. C_ch alone
(about 0.3 pF, 60 nS at 4 f_ch) caps A1 at about 917 at tt and 770 at
ff_hot, so the budgets of 1000 and 900 cannot be met in weyra_gm1 and
weyra_bias while C_ch stays at 0.3 pF.

Reach of gm_c at ff_hot
-----------------------

The plan's 0.6 uS for gm_c gives 120 nA at 0.2 V. The tail was expected at
125 nA from its 1/4 um device against the 4/4 um vbp diode at 0.5 uA, which
would have capped the reach near 125 nA, but the models give the narrower
device about twice the current density, so it carries 249 to 254 nA. gm_c then
falls from 0.74 uS at ss_cold to 0.54 uS at ff_hot, and the correction at
+-0.2 V is 141.8, 120.2 and 104.1 nA at ss_cold, tt and ff_hot
(``make review``, gmc_reach). The reach at tt sits on the limit and ff_hot
misses it by 13%. At ss_cold the tail keeps 0.151 V, equal to its saturation
voltage, because vsh rises to 439 mV there.

Fix: the pair is widened from 0.5/16 to 0.85/16 um with the tail unchanged.
A wider tail was rejected, because a 2/4 um tail gives only 330 nA, leaves
0.116 V across it at ss_cold, and would move nodes a off the trim of
weyra_gm1 (see "Nodes a above vcm"), which is matched to 254 nA. gm_c is now 0.77, 0.95
and 0.66 uS and the reach 144.2, 174.2 and 125.2 nA at tt, ss_cold and
ff_hot (``signoff sim review/weyra_review.toml gmc_reach --corner
tt,ss_cold,ff_hot --samples 0 --schematic``). The lower source-gate voltage
gives the tail 0.237 V at ss_cold, and the drains keep 19 mV above
saturation at ff_hot with nodes a 30 mV above vcm. The correction gain per
frame on the extracted cell rises from 1.01, 1.08 and 0.98 to 1.23, 1.36 and
1.18 (``signoff run signoff/weyra_rrn.toml``), inside the plan's 1.1 to 1.5.

The correction-gain bench (benches/rrn_gain.sp) first started with
integrate low, so its operating point left the Cs plates near vsh, away from
nodes a. It now starts in the reset state as the transient benches do, and
the gain moved by less than 0.2%.

vcp sink out of saturation
--------------------------

The sink of the vcp branch in weyra_bias (nfet_01v8, 0.5/16 um) has 0.225 V
across it at tt against a saturation voltage of 0.25 V, and 0.10 V against
0.21 V at ss_cold, so it carries 231 and 157 nA instead of 250 nA. vcp still
keeps the gm1 cascodes saturated at every corner (openloop bench), so the
effect is a shift of vcp, not a failure.

A sink gated by vbn takes the overdrive of vbn as its saturation voltage
(0.21 to 0.29 V) at any size, so resizing it alone cannot help. Fix: the
sink is an 8/2 um device mirrored from the weak-inversion vcm diode, with a
saturation voltage of about 0.05 V, and the vcp diode (pfet_01v8_lvt) goes
from 1.43/1 to 5.72/1, which lifts vcp by about 35 mV at ss_cold. The sink
now keeps 212, 62 and 345 mV above saturation at tt, ss_cold and ff_hot
and carries 253, 233 and 265 nA (operating point of the openloop deck).

Gated by vcm itself, the sink took the restore load with it. The restore
phase pulls vcm down by about 42 mV in each frame (Floor of the extracted
core), and in weak inversion that changes the sink current several times
over for the length of the dip, so vcp and the gates of the gm1 cascodes
moved with it. At ff_hot without mismatch the floor rose from 1.36 to 2.24
uVpp, and to 5.97 uVpp at vicm 0 (``signoff sim signoff/weyra.toml closed
--corner ff_hot --samples 0`` on four test trees: this sink alone, with the
wider gm1 loads, with the wider gm_c pair, and with the old bias and both
of the others, which gave 1.36 uVpp; the loads and gm_c move the floor by
under 0.01 uVpp).

Fix: the sink's gate has a diode of its own, vsk, a replica of the vcm
diode (nfet_01v8 10/2 um) fed by a replica of its source (pfet_01v8 2/4 um
from vbp). At DC vsk equals vcm, so every operating point above stands,
and the restore load no longer reaches vcp. The same command gives 1.37,
1.36 and 1.37 uVpp at vicm 0.1, 0 and 0.2 V, supply 31.2 uA (0.25 uA more),
and the openloop headroom rows are unchanged (``signoff sim
signoff/weyra.toml openloop --corner tt,ss_cold,ff_hot --samples 0``,
smallest 0.168 V at ff_hot).

Headroom at both ends of the input common mode
----------------------------------------------

The openloop bench also solves the operating point at vicm 0 and 0.2 V and
prints the same figures with the suffixes _vicm0 and _vicm200, together with
the smallest tail, mirror or cascode voltage (headroom_min_v, pairs and the
output sink left out) and the distance of nodes a from vcm
(nodes_a_error_mv). The table is from ``make review`` (openloop, choppers
held, rr_en low). Every tail, mirror and cascode keeps 0.151 V or more and
nodes a stay within 18.5 mV of vcm at both ends and every corner. The input
common mode moves only the gm1 and gm_ff tails and pairs and the output
level. The limits are the gm_c tail at ss_cold (0.151 V) and the gm1 loads,
whose saturation voltage lies above the 0.15 V rule (see the note on the
chopped gain).

==================== =========== =========== =========== =========== =========== ===========
figure               tt 0        tt 0.2      ss_cold 0   ss_cold 0.2 ff_hot 0    ff_hot 0.2
==================== =========== =========== =========== =========== =========== ===========
gm1_tail_vsd         0.756       0.556       0.449       0.250       1.047       0.848
gm1_pair_vsd         0.308       0.508       0.356       0.555       0.251       0.450
gm1_cascode_vsd      0.225       0.226       0.228       0.229       0.230       0.231
gm1_load_cascode_vds 0.258       0.257       0.357       0.356       0.189       0.189
gm1_load_vds         0.252       0.252       0.230       0.230       0.262       0.262
gm1_cmfb_tail_vsd    0.730       0.730       0.282       0.282       1.136       1.136
gmc_tail_vsd         0.571       0.571       0.151       0.151       0.981       0.981
gmc_pair_vsd         0.719       0.720       0.882       0.883       0.547       0.548
gm2_tail_vsd         0.739       0.740       0.288       0.289       1.154       1.155
gm2_pair_vsd         0.697       0.697       1.014       1.014       0.430       0.430
gm2_sink_vds         0.359       0.359       0.317       0.317       0.389       0.389
gm2_cascode_vds      0.284       0.282       0.385       0.383       0.205       0.203
gm2_mirror_vsd       1.157       1.159       0.918       0.920       1.386       1.388
gmff_tail_vsd        0.799       0.599       0.483       0.283       1.098       0.898
gmff_pair_vsd        0.638       0.838       0.819       1.019       0.487       0.686
out_source_vsd       1.301       1.100       1.122       0.922       1.480       1.279
out_sink_vds         0.499       0.700       0.498       0.698       0.500       0.701
nodes_a_mv           510.0       509.6       586.9       585.9       451.2       450.7
vcm_mv               501.5       501.5       580.2       580.2       432.7       432.7
headroom_min_v       0.225       0.226       0.151       0.151       0.189       0.189
nodes_a_error_mv     8.5         8.1         6.6         5.7         18.5        18.0
==================== =========== =========== =========== =========== =========== ===========

Nodes a above vcm
-----------------

The common mode of nodes a sits 10.5, 9.8 and 13.9 mV above vcm at tt,
ss_cold and ff_hot on the extracted core, and the n1 common mode settles on
it, which makes the input-step row miss at ff_hot. An operating point of
the openloop deck on the extracted netlists shows the cause. The gm_c tail
(1/4 um) carries 254 nA, twice its nominal share of the 4/4 unit, because
the kit's model gives the narrow device about twice the current density.
That current enters nodes a, so the loads must sink 3.60 uA on each side
against 3.47 uA from gm1, and the common-mode loop can only get the extra
10 nA from an imbalance of its sense pair, about 10 mV.

Fix: the loop's tail gets the gm_c share from a trim device beside it
(M57, pfet_01v8_hvt 0.42/14 from vdd, gate vbp), because ct is one finger of
the tail array and can't be widened alone. An operating point of the
openloop deck on the extracted netlists then puts nodes a -0.5, 3.5 and
-2.0 mV from vcm at tt, ss_cold and ff_hot. Two pfet_01v8 of 0.42/17 in
series would give -0.7, -2.5 and 2.1 mV, but take two devices and a node
more, and a single pfet_01v8 of 0.42 um overshoots at any length the kit
models. The trim is drawn upright right of the tail array. With it, the step
bench at ff_hot settles within 10 mV after 5 frames and rests 2.1 mV from
vcm (``signoff sim signoff/weyra.toml step --corner ff_hot``), and closed at
tt gives 0.90 uVpp with no mismatch (was 1.57) and n1_cm_start_mv of
10.7 mV (was 20.4), the rest being the output swing that Cm1 couples in.

Nodes a read as a figure without its prefix
-------------------------------------------

``make crossings`` at 9b9725e stopped with an exit of 1 on openloop at
ss_85c_1v62: nodes a sat 0.54 mV from vcm at vicm 0.2 V, and signoff took a
figure so far under its 30 mV limit for one printed without its unit's
prefix, so the row was not measured. The figure is right (meas/openloop.tcl
prints millivolts, and the same row gives 0.92 to 4.0 mV at the sign-off
corners). Fix: the openloop bench lists nodes_a_error_mv_vicm0 and
nodes_a_error_mv_vicm200 under as_printed.

Sequencer outputs unknown from time zero
----------------------------------------

The reset test holds rst_n low from time zero, as the d_cosim bridge of the
amplifier benches does. Icarus sets the inputs before any process starts, so
the flops saw no falling edge of rst_n, and every output stayed unknown until
the first rising clock edge (integrate until the first falling edge). The
reset test counted 69 failures and the frame bench 4.

Fix: the five outputs take their reset values from rst_n directly while it
is low, beside the flops that hold the same values once the reset reaches
them. A comparison of the old and the new RTL in Icarus under random inputs
with 260 resets, sampled every 1 ns, found no difference wherever the old
outputs were known. The flow then timed the new path from rst_n to the
outputs against their output delay and gave a setup slack of -40.9 ns.
That path has no clock, so it is a false path in flow/constraint.sdc, and
the worst setup slack is 19.2 ns again (``signoff sim signoff/weyra.toml
flow``).

Model against the transistors on rejection
------------------------------------------

The model bench (model/bench.tcl) measures the model's parameters on each
sample with three short block decks, runs the model, and runs the closed
deck of the transistors on the same sample. The loop-off ripple agrees
within 1.2 dB at every corner, so the block decks draw the same mismatch as
the closed deck (they place the gain network and the six blocks in the same
order). The ripple with reduction on does not: in the sign-off run of
``.ci/run`` at d03cbcc it is 0.45 to 1.33 uVpp on the model against 1.92 to
3.68 uVpp on the transistors, which gives a rejection_error_db of 4.35 to
15.87 dB against 3 dB.

The synchronous averages of tt sample 2 show the cause. When integrate
falls together with chop2, n1 jumps by about 90 uV within 1 ns and
overshoots by about 150 uV some 0.2 us later, and a narrow spike of 0.6 to
2.3 uV input-referred follows where Cs returns. The edge deck holds nodes a
and n1 on vcm, so it measures only the net charge of each edge (+1.67 fC
into nodes a when integrate falls), and the model lumps each charge into one
step of h/16. The charge that the node voltages set during the gap, on the
182 fF of bottom plate, is missed. The next attempt measures the edge
charges with nodes a and Cs on their own capacitance, or gives the model a
charge on n1 at the fall of integrate and spreads the return of Cs over
several steps.

Two faults of the first deck were found on the way. R_a taken from a step
of one side alone read -27 nS, because the mismatch of the common-mode loop
of nodes a then dominates, so the step is now applied symmetrically about
vcm. A first run left the sequencer's co-simulation unloaded, which is now
an error of the bench.

Feedforward fault lost with the redrawn schematic
-------------------------------------------------

After the leaf schematics were redrawn, the planted feedforward fault no
longer applied to weyra_gmff (its two hunks failed), and the faults check of
``.ci/run`` at 9bf140e failed. The patch now swaps the places of the f_p and
f_n pins in the new drawing. Applied to a copy, it gives a phase margin of
28.0 degrees at tt against 55 (``signoff sim signoff/weyra.toml openloop
--corner tt --samples 0``).
