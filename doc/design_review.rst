Design review
=============

The plan was reviewed twice before transistor work, by reviewers who had
only the requirements and the plan. The table keeps each finding that held
for the plan, the fix, and the run that covers it. Results are from the
schematic at the typical corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, result
   * - R1
     - A 5 uV floor with reduction on leaves the sample with the largest
       loop-off ripple (about 1.6 sigma) at 35 dB, and a sample with almost
       no offset tends to 0 dB whatever the circuit does.
     - breaks rejection
     - Floor budget of 1.5 uV, itemised. The closed bench prints
       ripple_off_uvpp beside rejection_db.
     - closed in the sign-off run of ``.ci/run`` at d03cbcc (extracted
       weyra_gm1 and weyra_rrn, six samples): the sample with the largest
       loop-off ripple gives 38.0 dB at tt (716 uVpp off, 9.02 on), 40.7 dB
       at ss_cold and 38.5 dB at ff_hot. 6 of 18 samples meet 40 dB. The
       floor with no mismatch is 2.00 to 2.05, 1.85 to 2.02 and 2.42 to
       2.43 uVpp (R9). Open, in signoff/pending.
   * - R2
     - The output chopper swaps the chopped-side capacitance between n1_p
       and n1_n, so the first-stage gain after chopping was 150 to 1350 and
       the offset after the chopper reached the input at 16 uV sigma.
     - breaks offset
     - Cascoded gm1 and loads, C_ch of 0.25 pF or less, n1-referred offset
       of 2.5 mV or less at 3 sigma.
     - closed at tt over six samples: n1_uv within 1.0 mV, offset_uv 0.14
       to 1.17 uV. A test copy with 2 mV in series with the n1_p gate of
       gm2, run with the 10 uA output stage of that time, moved n1_uv by 2.00 mV and offset_uv by 2.11 uV, so the chopped
       first-stage gain is 949 (59.5 dB). The same copy raised the ripple
       with reduction on from 0.78 to 14.6 uVpp (see R1).
   * - R3
     - With the kit's thresholds a standard gm_c pair at vcm of 0.3 V has no
       headroom at ss_cold, and its correction tops out near 60 nA.
     - breaks ripple and rejection at ss_cold
     - vcm near 0.5 V, gm1 pfet_01v8 with lvt cascodes, gm2 and gm_c in
       pfet_01v8_lvt, gm_c gates at vsh.
     - gmc_reach (``make review``, which runs ``signoff sim
       review/weyra_review.toml gmc_reach --corner tt,ss_cold,ff_hot
       --samples 0 --schematic``) sweeps the Cs voltage over +-0.2 V with
       nodes a on vcm and 30 mV above it. With the pair at 0.5/16 um the
       correction reached 120.2, 141.8 and 104.1 nA at tt, ss_cold and
       ff_hot and its tail kept exactly its saturation voltage at ss_cold.
       The pair is now 0.85/16 um (design notes), which gives 144.2, 174.2
       and 125.2 nA (gm_c 0.77, 0.95 and 0.66 uS), 0.237 V across the tail
       at ss_cold and 19 mV of drain margin at ff_hot with nodes a 30 mV
       high. The correction gain per frame on the extracted cell is 1.23,
       1.36 and 1.18 (``signoff run signoff/weyra_rrn.toml``). Closed.
   * - R4
     - Chop dead times of 625 ns leave the gm1 gates floating on their
       switch charge, worth 4 to 9 uV of offset.
     - costs offset
     - Each chopper driver latches the rising edges of chop1 and chop2 and
       makes its own break-before-make, so each phase lasts exactly 32 h.
     - gm1_residue (``make review``) runs weyra_gm1 with chop phases of
       exactly 32 h and each input on vicm through 1 or 5 kOhm. With 1 kOhm
       at inp and 5 kOhm at inn the mean gate difference is -0.168 uV in the
       phase where inp drives g_p and +0.167 uV in the other, so the input
       offset is -0.17 uV at tt, -0.11 uV at ss_cold and -0.23 uV at ff_hot.
       The edges peak at 292, 167 and 422 uV. Matched sources leave below
       1e-9 uV and swapped sources reverse the sign. The same command at
       9b9725e, with the present gm1 loads and bias, gives -0.167, -0.108 and
       -0.225 uV and peaks of 291, 165 and 419 uV. The closed offset on the
       extracted core is 0.23 to 5.69 uV over the samples in the sign-off
       run of ``.ci/run`` at 9b9725e (S3).
   * - R5
     - In reset, n1 and the gm_c gates had no DC path, and n1 started near
       mid-supply, where the gm2 pair is off at ss_cold.
     - breaks closed at ss_cold
     - Reset holds chop1 high, and clear clamps n1 to vcm and the gm_c gates
       to vsh during reset and two frames after.
     - closed at tt prints n1_cm_mv and gc_cm_mv when its window opens:
       416 to 604 mV and 293 to 479 mV over six samples, not within 10 mV
       of vcm and vsh (see the second review, case 2). Open.
   * - R6
     - The correction gain per frame double-counted a factor of two, which
       asked for 33 pF and doubled C_ch.
     - costs area and first-stage gain
     - Cs of 22 pF each.
     - A test copy of the closed bench at tt (10 uA output stage) with a 2 mV step in series with
       a gm1 gate (about 140 nA at nodes a) moved the gm_c gate difference
       to -187 mV within one frame, then overshot by 2.6 mV and by -1.0 mV,
       so the correction gain per frame is about 1.6, above the planned 1.1
       to 1.5 and inside the stable range below 2. gm_c is 0.75 uS.
   * - R7
     - The noise budget held thermal terms at tt only. Short fold sinks and
       85 C push it past the limit.
     - can break noise
     - Loads of L 10 um or more, fold sinks 8 um or more, contributions by
       device.
     - noise at tt: 33.9 nV/rtHz, largest the gm1 loads (15.0 each) and the
       gm1 pair (14.5 each); 27.9 at ss_cold and 38.5 at ff_hot, with loads
       20 um long. The loads are now 0.84/10 um units for the chopped A1
       (design notes), and the sign-off run of ``.ci/run`` at 9b9725e gives
       36.7, 29.1 and 43.1 nV/rtHz. Fold sinks are 16 um long. Met.
   * - R8
     - Offset and floor lie below ngspice's default tolerances, and tighter
       tolerances may break the CI budget.
     - costs CI time, voids figures
     - The closed bench fixes its solver options (reltol 1e-4) and is timed
       before CI is sized.
     - closed at tt with no mismatch: reltol 1e-3, 1e-4 and 5e-5 gave
       offset 0.121, 0.118 and 0.117 uV and ripple 0.750, 0.783 and 0.790
       uVpp, so halving reltol from 1e-4 moves both by 1% or less. One run
       takes about 400 CPU seconds at 1e-3 and 1e-4 and 470 at 5e-5. These runs used the 10 uA output stage of that
       time. A whole ``make check`` on a clean clone took 28 min 47 s on 8 cores
       (176 CPU minutes), which sets the CI time;
       the 2-core case is listed.
   * - R9
     - A 1.5 uV floor against 100 uV of loop-off ripple gives 36.5 dB, and
       four edge glitches of 0.5 uV already make 1.0 uVpp.
     - breaks rejection
     - Floor of 1.0 uVpp at every corner, no glitch above 0.3 uV.
     - With weyra_gm1 and weyra_rrn extracted and no mismatch, closed gives
       1.57, 1.31 and 1.18 uVpp at tt, ss_cold and ff_hot (``signoff sim
       signoff/weyra.toml closed --corner CORNER --samples 0``). The glitch
       at h 3 (-2.4 uV on a fine grid) comes from the common mode of nodes a,
       which drops by up to 80 mV while its loop is frozen in the gap, and
       from the plate parasitics restored to vcm while n1 rests about 20 mV
       above it. Six test copies are in the design notes. With nodes a
       trimmed onto vcm (R11) the floor is 0.90 uVpp at tt and 1.36 uVpp at
       ff_hot. In the sign-off run of ``.ci/run`` at d03cbcc it is 2.00 to
       2.05 uVpp at tt, 1.85 to 2.02 at ss_cold and 2.42 to 2.43 at ff_hot
       (closed without samples), read at the simulator's own points. A vcp sink gated by vcm had raised it to 2.24 uVpp
       at ff_hot, and a shuffle level on vcm cost the gm_c tail its headroom
       (design notes). Open, listed with rejection.
   * - R10
     - signoff judges rejection on every sample and cannot pick the sample
       with the largest loop-off ripple.
     - can hide the specification's sample
     - An own check picks that sample per corner from the sign-off figures.
     - ``make rejection`` (meas/rejection.tcl, 20 tcltest cases) reads
       spec/values.csv of the last ``signoff run``, takes the sample with the
       largest ripple_off_uvpp at each corner and fails below 40 dB or on a
       missing sample. ``make check`` runs it after sign-off. It gates CI
       while the rejection row is listed under the tool rule, and a figure
       file that can't be read always fails. In ``.ci/run`` at d03cbcc it
       picks sample 4 at tt, ss_cold and ff_hot, which gives 38.0, 40.7 and
       38.5 dB.
   * - R11
     - A passive switched-capacitor CMFB on n1 ties its leak to its time
       constant.
     - breaks offset or common mode
     - Cross-joined plates before the shuffle clear the common mode of the
       Cs pair with no differential leak.
     - Built in weyra_rrn. closed prints n1_cm_start_mv (``signoff sim
       signoff/weyra.toml closed --corner CORNER --samples 0``, extracted
       core). The common mode rests on nodes a, which sat about 10 mV above
       vcm because the common-mode loop had to sink the gm_c tail current
       (254 nA). A trim device beside the loop's tail (M57) now puts nodes a
       within 3.5 mV of vcm at every corner, and n1_cm_start_mv fell from
       20.4 to 10.7 mV at tt (12.3 mV at ff_hot). The rest is the output
       swing that Cm1 couples in. In the sign-off run of ``.ci/run`` at
       9b9725e it is 11.2 to 15.2 mV without mismatch and up to 60.3 mV on
       sample 4, where the common mode of nodes a is off. After the input
       step the common mode is within 10 mV in 5, 8 and 5 frames at tt,
       ss_cold and ff_hot. Open, listed for the frame starts of closed.
   * - R12
     - A1 of 1000 does not hold at 85 C, and no run shows the chopped A1.
     - eats offset margin
     - Chopped A1 from a transient, C_ch from the extraction.
     - chopped_a1 (``make review``) holds the output at 0.9 V, runs the
       sequencer phases from ideal sources and steps the input by 5 uV at a
       chop1 edge. The settled change of the mean n1 difference gives A1 of
       1472 at tt, 2777 at ss_cold and 534 at ff_hot, against 1000 and 900,
       with time constants of 553, 949 and 204 us. Missed at ff_hot, where
       the gm1 loads set R_a (design notes). The same bench on the extracted
       weyra_gm1 and weyra_rrn (``signoff sim review/weyra_review.toml
       chopped_a1``, also in ``make review``) gives 612, 898 and 325, so the
       drawn core misses at tt as well. Its C_ch is about 0.3 pF against
       0.21 pF. With the gm1 loads at 0.84/10 um and the vcp sink on its
       own diode the extracted core gives 786 at tt and 519 at ff_hot
       (``signoff sim review/weyra_review.toml chopped_a1 --corner
       tt,ff_hot --samples 0`` at 9b9725e). C_ch alone caps A1 at about
       917 and 770. Open, listed.
   * - R13
     - The closed run missed its CPU limit, and the pulse clock holds most
       time points.
     - breaks the CI time
     - Sine clock once every chopper phase is shown to last exactly 32 h,
       shorter settling.
     - The closed bench runs a sine clock whose crossings are marked, and
       prints chop_phase_error_ns (below 0.0001 ns at every corner). On the
       extracted core KLU and trtol 7 bring a run to 247 to 254 CPU seconds
       at every corner (``signoff sim signoff/weyra.toml closed --corner
       CORNER --samples 0``, rusage in the deck). Inside ``.ci/run`` at
       9b9725e on 8 cores, beside the crossings runs, the decks took 269 to
       375 s, and the whole run 23.2 minutes. In ``.ci/run`` at 4eac40d,
       alone on the machine, every closed run took 249 to 268 s (the model
       bench's closed runs 253 to 265 s), and the whole run 23.0 minutes
       with the model bench. In ``.ci/run`` at d03cbcc, on a slower machine,
       the same decks took 512 to 713 s and the whole run 50.1 minutes.
       Open, listed as closed_cpu_time.
   * - S1
     - A seed listed as a tool case whenever its loop-off ripple is below
       100 times the floor excuses exactly the seeds that miss 40 dB, the
       specification's own sample included.
     - hides a binding miss
     - The sample with the largest loop-off ripple at each corner is never
       listed as a tool case. Another may be, only with loop-off ripple
       below 150 uV and ripple on at most 1.5 uV.
     - No seed is listed as a tool case. In the sign-off run at d03cbcc the
       sample with the largest loop-off ripple misses 40 dB at tt and
       ff_hot, so the rejection row stands unmet.
   * - S2
     - An output step couples through Cm1 into n1_n and shifts the common
       mode of n1 and Cs, which can starve gm_c at ff_hot for milliseconds.
     - breaks ripple after a step
     - A common-mode control of n1 that settles within a few frames.
     - The step bench (``signoff sim signoff/weyra.toml step``) steps the
       input by 10 mV after start-up and prints the ripple after the step and
       the frames until the n1 common mode stays within 10 mV of vcm. Ripple
       after the step is 2.08, 2.05 and 2.46 uV at tt, ss_cold and ff_hot,
       and the common mode is within 10 mV after 5, 8 and 5 frames
       (extracted core, sign-off run of ``.ci/run`` at d03cbcc). Met.
   * - S3
     - No closed run is assigned the extracted core, so the offset row could
       pass on the schematic alone.
     - hides a binding miss
     - closed.offset_uv is taken with the extracted weyra_gm1 and weyra_rrn.
     - closed.offset_uv is judged on the extracted weyra_gm1 and weyra_rrn
       over six samples at every corner in the sign-off run of ``.ci/run``
       at 9b9725e: 0.23 to 5.69 uV against 15 uV. Met.
   * - S4
     - Ripple read on a 100 ns grid missed glitches of a few nanoseconds.
     - voids ripple and rejection figures
     - Frame average at the simulator's own points.
     - tcltest synchronous-4; figures from ``.ci/run`` at d03cbcc. Earlier
       ripple figures used the grid.