Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the plan and the
specification followed. Each finding below gives the failing case, its severity, the fix, and the
bench or run that covers it. Findings R1 to R5 are serious. C1 to C5 come from the second reading.
V1 to V10 and H1 come from the review of the first cut on the schematic, and D1 to D4 from the review
of the plan for the drawn comparator core. W1 to W6 come from the review of the drawn core, the model and
the logic, and P2, P4 and P6 from a reading of the plan's Simulation cost section.

.. list-table::
   :header-rows: 1
   :widths: 6 38 9 27 20

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The input gates opened after az0 and before az1, so their channel charge was stored on Cos1
       and then taken from the signal. At full scale this was 6 to 30 LSB of gain error, odd in the input.
     - serious
     - Storage ends first: az1 at edge 6, az2 at 6.5, az0 at 7 (sampling instant), tg at 7.5, vcm at 8.
       The SAR control makes each from a register on its own edge.
     - adc bench (codes_typical, codes_corners at -0.5213 and +0.5228 V); offset bench releases in the same order.
   * - R2
     - Without common-mode control in the decisions, a vcm of 0.55 or 0.65 V moves the top-plate common
       mode by up to 80 mV and drives a stage out of its range. A bench with fixed caps around vcm cannot show it.
     - serious
     - Resistive CMFB on the nmos tail acts at all times. The offset bench follows the DAC's common-mode
       path: it tracks at 0.6 V, then moves the bottom plates to vcm through the real switches.
     - offset bench at vcm 0.55, 0.6, 0.65 V (offset_residual); cmfb bench in both modes.
   * - R3
     - The offset budget used A1 A2 = 40 as the gain to the latch. The dividers at the top plates,
       Cos1 and Cos2 left a gate-to-gate gain of 9 to 17.
     - serious
     - Budget on G = k A1 b1 A2 b2 of at least 30, Cos1 of at least 4 Cin2 and Cos2 of at least 5 Cin,latch.
       Preamp2 was halved in width so that its Miller input stays small against a 1.6 pF Cos1.
     - offset bench prints g (latch input over bottom-plate difference) at every corner.
   * - R4
     - In .noise the preamp gates, top plates and latch side of Cos2 have no dc path, so a stage can sit
       at any bias.
     - serious
     - The noise bench gates az0 and az1 from replicas carrying 30 nA from their own cm nodes. The path is
       about 1 Mohm, not the 100 Mohm first proposed, because the gate leakage of preamp1's input pair reaches a
       nanoampere at ss. Integration starts at 500 kHz, ten times the corner of that path. The latch side is
       ac-coupled and its level does not set the gain.
     - noise bench prints each stage's cm, the top-plate cm and the latch cm from the operating point.
   * - R5
     - The tracking and loop budgets counted only the 1 kohm source. At ss 1.08 V -20 C the input gates
       and az0 are weak near mid-rail.
     - serious
     - Mid-rail switches use lengths with a low threshold (0.3 um for az0, az1 and the vcm nmos). The cmfb
       bench keeps the real input gates, az0, source and DAC behind the top plates.
     - cmfb bench at every corner; make fullscale-step, two frames with a full-scale step at ss_1p08V_m20C
       (recorded in the corners notes).
   * - R6
     - DAC settling and preamp recovery from a saturated residue shared the 25 ns window.
     - minor
     - DAC 10 ns and recovery 15 ns from a 300 mV residue.
     - offset bench prints recovery_ns from a 300 mV residue; own row codes_recovery at ss_1p08V_m20C.
   * - R7
     - eoc was both on a code change and every frame, and the code register loaded a stale LSB.
     - minor
     - eoc is high for cycle 18 of every frame, and the code register loads {sar[9:1], decision}.
     - SAR bench (tb/sar_tb.sv, rows sar_bench and sar_bench_checks): one eoc a frame with codes repeated
       over three frames, code[0] against the last decision for odd and even codes; planted fault
       sar_code_early.
   * - R8
     - Under the old order the stored kT/C came from the floating bottom-plate node, not the full DAC.
     - minor
     - Removed by the order of R1, since az0 samples on the full DAC.
     - the model draws each side's kT/C from its total capacitance, taken by .ac from the DAC at the
       corner (model bench, row model_agreement).
   * - R9
     - The CI estimate of 30 whole-ADC runs and 270 offset runs came to 30 to 45 minutes.
     - minor
     - Residual and raw offset come from one run a sample. The offset run uses two gain frames and eight
       search strobes.
     - .ci/run prints its wall time; the README gives the CPU time of one frame at each corner.
   * - R10
     - Start-up was timed from the start of a 1 us ramp.
     - minor
     - A 100 ns ramp timed from vdd at 90 %.
     - startup bench (cmfb_startup).
   * - C1
     - The offset servo ran after the nine trial steps, which return the top-plate common mode to the
       trip point, so the three vcm points measured the same condition.
     - serious
     - The search strobes straight after the bottom plates go to vcm, before any trial step. The vcm = 0.6 V
       point covers the common mode of the last decisions.
     - offset bench at vcm 0.55, 0.6, 0.65 V.
   * - C2
     - The signed code error passed every maximum when the converter returned low codes.
     - serious
     - The code error is |code - (Vd / LSB + 511.5)|.
     - measure.frame and its tests (a converter stuck at code 0 fails at every input).
   * - C3
     - A bias stuck at zero current left every cm near 0 V, which the start-up bench read as settled.
       A fast ramp also kicks the mirror gates on.
     - serious
     - The bench compares each cm with the conducting operating point, requires a reference of 5 to
       10 uA, and runs a 1 ms ramp as well as the 100 ns one.
     - startup bench (settle_fast_ns, settle_slow_ns, started_fast, started_slow).
   * - C4
     - Breaking the CMFB loop with a large L and C removes the tail-gate pole behind the midpoint
       resistance, about 30 degrees at the crossover.
     - serious
     - Tian's injection with a series voltage probe and a current source at the midpoint keeps all the
       loading. It showed 42 to 48 degrees in the decisions. Lead capacitors across the CMFB resistors
       cancel the midpoint pole.
     - cmfb bench (cmfb_phase_margin).
   * - C5
     - No run checks a small residue straight after the largest overload and DAC step.
     - serious
     - Runs of the adc bench at ss_1p08V_m20C 1.5 LSB either side of +0.3 and -0.3 V, held to 2 LSB.
     - the project's own row codes_overload (adc bench at -0.3018, -0.2982, 0.2982 and 0.3018 V).
   * - V1
     - The noise bench ran preamplifier copies with 72 and 24 tail units where the comparator has 38 and
       13. With the product's sizes the gain G to the latch was 29.5 at ff, under the budget's 30.
     - serious
     - No bench repeats a block's devices. The comparator brings cm1, cm1t, cm2 and cm2t out as pins that
       the level above joins, and the offset, noise, cmfb and start-up benches instantiate the comparator
       cell. On the extracted core G fell to 25.2 at ff, so Cos2 is now 303 fF a side and the CMFB loads are
       13 and 28 um long (12 and 24 before): G is 33.0, 39.3 and 43.0 at ff, tt and ss on the merged extraction.
     - offset bench (g at every corner); noise, cmfb and startup benches on the comparator cell.
   * - V2
     - The noise row held the preamplifier chain alone.
     - minor
     - The noise bench holds a latch cell of its own in evaluation at its balanced point, driven at its
       inputs from vlcm. Its input noise from .noise over the chain's band is divided by G and added.
     - noise bench (latch_own_uv, latch_term_uv, input_uv).
   * - V3
     - The latch's output inverters were static.
     - serious
     - Dynamic output inverters: a device on the strobe resets each set line, and in evaluation the line
       is an inverter of its latch node with a weak pull-down.
     - latch bench at 1 and 0.2 mV of both signs, in reset and through a tracking gap with no strobe in
       each state of dec, with a 20 fC pulse on dec in each gap; the planted fault latch_sr_hold.
   * - V4
     - The latch bench decided at 0.47 V of input common mode from a stand-in diode, while the bias
       block gave 0.76 to 0.96 V.
     - serious
     - The vlcm diode has the latch pair's 1 um length. The latch bench takes vlcm from the bias cell
       through a transmission gate of az2's size.
     - latch bench (decision_time, vlcm printed).
   * - V5
     - The offset search passed with a dead latch, since every sample landed at the estimate plus or
       minus 1.99 mV.
     - serious
     - A search that never flips, ends on a bound or meets a latch with no valid at a 1 mV input prints
       a residual of 1000 mV and decided = 0. The own row offset_decided holds the yield of decided
       searches to 1. The planted latch fault (tail on the inverted strobe) is caught by decision_time on
       the latch bench, so it is not aimed at offset_decided as well, which would rerun the offset bench.
       Aimed at offset_residual it is a listed miss, because the equal residuals of a dead latch have no
       spread and sign-off reads them as an error, not a failure.
     - offset bench; the [[fault]] entries latch_tail_phase and latch_tail_phase_decision.
   * - V6
     - The cmfb bench's decision state left the top plates and preamp2's inputs floating in .op.
     - serious
     - In decisions az1 is gated by a 30 nA replica from cm2 and the top plates are held by 1 Mohm at
       k (vcm - 0.6) from preamp1's cm, with k measured in the same state. Each stage's bias error is
       printed. A loop whose gain at 10 kHz is not positive reads as a margin of -180 degrees.
     - cmfb bench (cmfb_phase_margin, top_bias_error_mv, stage2_bias_error_mv).
   * - V7
     - After the MSB overload a residue of 0.25 LSB must resolve within 25 ns, which codes_overload at
       1.5 LSB cannot see.
     - serious
     - The project's own row codes_recovery at ss_1p08V_m20C, vin = -0.299707 and 0.299707 V, held to
       0.5 LSB. The offset bench prints the recovery from a 300 mV top-plate residue.
     - codes_recovery; offset bench (recovery_ns).
   * - V8
     - The raw offset left out the latch.
     - minor
     - Each stored output offset is divided by the gain from the comparator input to that output, and the
       latch's input at the trip point by G.
     - offset bench (offset_raw, with stage1_mv, stage2_mv and latch_mv).
   * - V9
     - The power figure counted a sinking reference as negative power and left out the clock net.
     - minor
     - Each source's power is printed. A source that takes power in counts as a cost.
     - adc bench through measure.frame.
   * - V10
     - The offset and cmfb operating points converged only by the transient fallback.
     - minor
     - Each bench starts its transient, or a check transient, from the .op with every source held and
       fails when a watched node moves by 1 mV or more. The SR latch holding dec starts from an .ic. The
       cmfb bench turns the transient fallback off (a failed operating point voids the run), starts every
       operating point after the first from nodesets at the last one found, holds dec low through 1 kohm
       and the flop in reset, and fails when dec or q is not at a rail.
     - offset bench (op_moved_mv), noise bench (op_moved_mv), cmfb bench (op_moved_mv,
       hold_from_rail_mv): 27 cmfb runs at six corners with no transient fallback.
   * - H1
     - A whole-ADC frame at tt with vin = -0.58 mV aborted with 'Timestep too small' at vrefp, 50 ns
       after eoc.
     - serious
     - The first plain Newton step sends the kit's OSDI models to NaN, and a rejected step does not restore
       the previous iterate, so no retry recovers (the failure note on the NaN Newton step). The whole-ADC
       decks skip that step (noopiter), give each reference pin the 200 fF of its pad and stop 35 ns after
       eoc, once the code is read.
     - adc bench; make midscale (eight inputs within 2 LSB of mid-scale at tt) and make adc-vcm (20 of 20
       frames finished); the adc bench at the three crossing corners. A nodeset on the bias cell carries
       the slow cold operating point across the reference's start-up.
   * - D1
     - A latch pair of two fingers a side on shared diffusion gives one side two drain strips and the
       other one.
     - serious
     - Each side of the latch pair has four fingers in drain-sharing pairs, placed ABBA by pair.
     - latch bench on the extracted latch, both signs.
   * - D2
     - Magic writes one device per finger, which may double the offset sample.
     - serious against the aim
     - CI time measured on the extracted core; the README gives it.
     - CI wall time in the README.
   * - D3
     - A mirrored row needs an even finger count a side: preamp1's pmos had 45 and preamp2's 15.
     - serious
     - 44 and 14 fingers. G and the cm levels at ss were checked again.
     - offset bench (g), noise bench (cm_stage1, cm_stage2).
   * - D4
     - With set lines driven only by their pmos in evaluation, a slow decision can leave the losing line
       at mid-level.
     - moderate
     - In evaluation each set line is driven to a rail by a pull-down on its own latch node.
     - latch bench at 0.2 mV at ss_1p08V_m20C.
   * - W1
     - A clean clone's sign-off ended SIGNOFF FAIL: the builds of the faults latch_tail_phase_decision and
       latch_sr_hold stopped with FileNotFoundError on via_stack_code_pre.py and bondpad_code_pre.py. The
       kit's PCell library writes its preprocessed modules under fixed names in Python's temporary folder,
       and fault copies building at the same time deleted each other's files.
     - serious
     - Every KLayout run of the Makefile has TMPDIR set to build/tmp inside its own copy (failure note on
       parallel layout builds).
     - tests/test_layout_builds.py: four copies build their layouts at once, three times, with one outside
       TMPDIR given to all; it failed on the old Makefile and passes now. .ci/run on a clean clone.
   * - W2
     - At ss_1p08V_m20C a residue of 0.25 LSB of the MSB overload's own sign was decided wrong: +0.300293 V
       gave 767 and -0.300293 V gave 256. The top plates overshot the MSB step by 56 mV while the other
       bottom plates followed them, and the preamplifiers recovered too slowly, so the latch input was
       -59 mV at the strobe against +18.6 mV settled.
     - serious
     - The vcm switches are three times as wide, which cuts the overshoot to 7 mV, and the CMFB lead
       capacitors are 8 um (preamp1) and 5 um (preamp2) squares in place of 14 and 10 um, which keeps
       every common-mode loop at 60.8 degrees or more (the failure notes on the residue).
     - codes_recovery at -0.300293, -0.299707, +0.299707 and +0.300293 V; make residues (0.25 and 0.5 LSB
       either side of the code edges at +-0.15, +-0.3 and +-0.45 V): 24 of 24 right at ss_1p08V_m20C and
       tt_1p20V_27C, 23 of 24 at ff_1p32V_85C, where -0.450293 V reads 128 (127) after two overloads of its
       own sign with the systematic offset at its largest; open item residue_after_two_overloads.
   * - W3
     - The sign-off's runs added up to about 470 CPU minutes, past 120 minutes of wall time on a 4-core
       machine.
     - serious
     - Held to 360 CPU minutes by the plan's cost table. The own rows' frames run the logic in Icarus
       (adc_cosim, 0.8 CPU minutes a frame against 6.1 on transistors), the offset bench takes eight frames a
       sample, and the latch fault is no longer aimed at the offset rows twice. KLU could not find the
       whole-ADC operating point, so those decks keep Sparse 1.3 (failure note on KLU).
     - .ci/run prints the CPU time of its child processes beside its wall time: 332.0 CPU minutes and
       3570 s on a clean clone of 87ca310 on 8 cores; the README's run times give each item.
   * - W4
     - A 3 ns recovery step in place of 1 ns moved two offset samples by up to 0.2 mV, against a sigma of
       about 0.1 mV, and 3 of 540 recovery frames of seed 7 aborted with 'Timestep too small'.
     - moderate
     - The recovery's step source is flat in every search frame, a breakpoint every 0.1 ns holds the step
       short for 3 ns after each strobe edge, and the bench runs on KLU. Ten samples at ss_1p08V_m20C and
       ff_1p32V_85C, vcm 0.6 V, run again with reltol 1e-5 and a 0.05 ns largest step moved no search
       result by more than 0.21 uV and no sigma by more than 0.02 %. Every recovery frame of 60 samples of
       seeds 7 and 11 finished. The bench now also voids a run whose operating point only the transient
       fallback found, and starts its bottom plates at the input level by nodeset, which the sign-off
       seed's sample 20 at ss needed; 3 runs of seed 11 at ss, run before the nodeset, gave no value (open
       item offset_seed_operating_point).
     - the numerical-error table and the offset-seed runs in doc/corners.rst; failure notes on the strobe
       breakpoint, the lost search frame and the transient fallback.
   * - W5
     - The sign-off labels offset_residual, decision_time and the other comparator rows "met on the
       schematic", where the specification says extracted, because their benches hold the bias block, the
       switch and the kit's flop as schematics.
     - moderate
     - Open: the plan's Drawn converter section draws every block; until then the rows say "on the
       schematic" and signoff/pending lists the undrawn cells (drawn_converter).
     - the sign-off's own label on every comparator row, once the converter is drawn.
   * - W6
     - make midscale and make fullscale-step had last run on earlier circuits.
     - minor
     - Both rerun on the final decks with the mended circuit.
     - doc/corners.rst, Long runs: make midscale gave the ideal code at 7 of 8 inputs and one code high at
       +1.1 mV (0.561 LSB, the systematic offset, as in codes_typical); make fullscale-step gave 8 (8) then
       1015 (1015).
   * - P2
     - With the plan's speed-ups the sign-off still came to about 290 CPU minutes before drawing.
     - serious
     - Each item of the cost table measured on the current decks and listed in the README.
     - .ci/run's CPU time; the README's run times.
   * - P4
     - The search ends on a 15.6 uV grid, so a bound of 10 uV a sample would fail on a real shift of 1 uV
       about three times in four over 20 samples.
     - moderate
     - Each sample may move by one search step plus 10 uV, the unquantised two-frame estimate and the latch
       input at the trip over G by 10 uV each, and the sigma by 5 %.
     - the numerical-error runs in doc/corners.rst: largest moves 0.21 uV (search and estimate) and
       0.005 uV (latch input), sigma -0.02 % at ss_1p08V_m20C and -0.002 % at ff_1p32V_85C.
   * - P6
     - Model frames with the logic as RTL would compare the RTL with itself.
     - moderate
     - Only the own rows codes_overload and codes_recovery use d_cosim. The locked rows and the model bench
       keep the synthesised logic on transistors.
     - model_agreement at every corner; adc_cosim against adc at the own rows' eight inputs (Long runs in
       doc/corners.rst).
