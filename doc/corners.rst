Corners and crossings
=====================

The sign-off corners are tt_1p20V_27C, ss_1p08V_m20C (passives wcs) and ff_1p32V_85C (passives bcs). Before
the corners count as closed, each block's shortest bench was run once outside CI at the crossings of the
specification's ranges that those three leave out:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1p08V_m20C
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - ff_1p08V_85C
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_1p08V_m20C_bcs
     - ss
     - 1.08 V
     - -20 C
     - bcs, opposite to the transistors
   * - ff_1p32V_85C_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs, opposite to the transistors

The runs come from ``make crossings``, which holds these corners in benches/crossings.toml, a
configuration that includes signoff/banos.toml and adds them. Each bench ran once at each corner, without
mismatch samples, on the comparator's merged-finger extraction and the latch's extraction. The offset
figure without samples is the systematic offset of the drawn core, not a sigma.

Results
-------

.. list-table::
   :header-rows: 1

   * - Bench (block)
     - ss_1p08V_m20C
     - ff_1p08V_85C
     - ss_1p08V_m20C_bcs
     - ff_1p32V_85C_wcs
     - Limit
   * - startup, cmfb_startup (bias, comparator)
     - 595 ns
     - 414 ns
     - 582 ns
     - 319 ns
     - 1000 ns
   * - cmfb, cmfb_phase_margin, worst of vcm 0.55 to 0.65 V (comparator)
     - 67.4 deg
     - 68.0 deg
     - 66.9 deg
     - 68.5 deg
     - 60 deg
   * - noise, input noise estimate (comparator, latch)
     - 87.7 uV
     - 76.0 uV
     - 113.3 uV
     - 61.4 uV
     - 250 uV
   * - offset, residual without mismatch at vcm 0.6 V (comparator)
     - -0.151 mV
     - -0.207 mV
     - -0.177 mV
     - -0.206 mV
     - printed
   * - offset, gate-to-gate gain G
     - 42.2
     - 32.4
     - 35.3
     - 37.4
     - 30 (budget)
   * - latch, decision_time at 1 mV, every hold check passed (latch)
     - 4.70 ns
     - 2.55 ns
     - 4.17 ns
     - 2.83 ns
     - 8 ns

No block stopped working and no row was missed at these crossings, so no case was added as a row.

Long runs
---------

These are make targets, run once outside CI while the design was still changing, so each names the circuit
it ran on. Codes are given with the ideal code in parentheses.

.. list-table::
   :header-rows: 1

   * - Target
     - Circuit
     - Result
   * - ``make midscale``: eight inputs from -2.2 to +2.1 mV at tt_1p20V_27C
     - comparator and latch as schematics, before the reference pad capacitance
     - 510 (510), 510 (510), 511 (511), 511 (511), 511 (511), 512 (512), 512 (512), 513 (513) for -2.2,
       -1.5, -0.9, -0.58, -0.2, +0.3, +1.1 and +2.1 mV; every run finished, -0.58 mV among them
   * - ``make adc-vcm``: the five locked inputs at vcm 0.55 and 0.65 V, tt_1p20V_27C and ss_1p08V_m20C
     - comparator and latch as schematics, an earlier latch, before the reference pad capacitance
     - 19 of 20 codes ideal (67, 289, 512, 732, 958 at every point). At ss_1p08V_m20C, vcm 0.55 V and
       -0.5213 V the run lost its operating point and gave no code
   * - the same point alone
     - extracted comparator (per finger) and latch, with the pad capacitance and noopiter
     - 67 (67)
   * - ss_1p08V_m20C, vcm 0.55 V, the five locked inputs
     - comparator and latch as schematics, the final latch, pad capacitance, without noopiter
     - 512, 732 and 958, each ideal; -0.2602 and -0.5213 V lost their operating point (listed as an open
       item, adc_any_input)
   * - ``make adc-vcm`` again
     - extracted comparator (merged fingers) and latch, pad capacitance, noopiter, no bias nodeset
     - 18 of 20 frames finished, codes as below; at ss_1p08V_m20C, vcm 0.65 V the inputs -0.5213 and
       +0.5228 V lost their operating point
   * - ``make adc-vcm`` with the bias nodeset (the final decks)
     - extracted comparator (merged fingers) and latch
     - 20 of 20 frames finished. At every point 67 (67), 290 (289), 513 (512), 732 (732), 958 (958); the
       worst code error is 0.561 LSB. The two codes one above the ideal come from the drawn core's
       systematic offset, as in the sign-off rows. Power 133.1 to 134.1 uW at ss, 199.0 to 199.9 uW at tt
   * - adc bench at vin = 0.2587 V at the crossings ss_1p08V_m20C_bcs, ff_1p08V_85C and ff_1p32V_85C_wcs
     - extracted comparator (merged fingers) and latch, with the bias nodeset
     - 732 (732) at all three, 0.257 LSB; power 153.7 to 246.2 uW. Before the nodeset the
       ss_1p08V_m20C_bcs frame lost its operating point
   * - ``make fullscale-step``: -0.59 V then +0.59 V in two frames back to back at ss_1p08V_m20C
     - comparator and latch as schematics, before the reference pad capacitance
     - 8 (8) then 1015 (1015), both 0.03 LSB from the ideal
   * - ``make offset-seed``: the offset bench with 60 samples of seed 7 at the three sign-off corners and
       vcm 0.55, 0.6 and 0.65 V
     - extracted comparator (merged fingers) and latch, the final benches
     - 537 of 540 runs gave a value, so the sign-off would read the offset rows as not measured. Three
       recovery frames aborted with 'Timestep too small' 1.4 to 2.6 ns after their 1 ns step (ss vcm 0.6 V
       sample 18, ss vcm 0.65 V sample 20, tt vcm 0.65 V sample 19), after the search had printed its
       residual. Every search decided. The sigma of the 60 printed residuals is 0.090 to 0.101 mV at ss,
       0.098 to 0.103 mV at tt and 0.127 to 0.128 mV at ff (limit 0.4, stretch 0.2), and of the raw offset
       0.71 to 0.83 mV. Listed as an open item, offset_recovery_step
   * - ``make offset-seed`` (seed 7) and ``make offset-seed SEED=11``: 60 samples at the three sign-off
       corners and vcm 0.55, 0.6 and 0.65 V each, KLU, before the bench turned the transient fallback off
     - extracted comparator (merged fingers) with 8 um and 5 um lead capacitors, latch, the final benches
     - Seed 7: 540 of 540 runs gave every figure, no operating point came from the fallback, and every
       recovery frame finished (recovery_ns 14.1 to 22.0 ns). Residual sigma 0.081 to 0.103 mV at ss, 0.088
       to 0.089 mV at tt and 0.114 to 0.116 mV at ff (limit 0.4, stretch 0.2); raw 0.64 to 0.76 mV.
       Seed 11: every recovery frame finished, but 3 runs give no value, all at ss: sample 22 at vcm 0.65 V
       lost a search frame to 'Timestep too small' at 5.6 ns (at vinp), and sample 39 at vcm 0.6 and
       0.65 V found the operating point of its fourth frame only by the transient fallback, which the
       bench did not notice then and now counts as a failed run. Without those three, residual sigma 0.081
       to 0.107 mV at ss, 0.089 to 0.091 mV at tt and 0.119 to 0.122 mV at ff; raw 0.79 to 0.90 mV. Open
       item offset_seed_operating_point
   * - the same with Sparse 1.3 in place of KLU and no transient fallback
     - as above
     - Seed 11: samples 22 and 39 ran through, but 16 of 540 runs, all at ss_1p08V_m20C, found no operating
       point. Seed 7, stopped after 448 runs: 7 found no operating point. The bench keeps KLU
   * - ``codes_recovery`` points, -0.299707 and +0.299707 V at ss_1p08V_m20C
     - extracted comparator (per finger) and latch
     - 256 (256) and 767 (767), 0.25 LSB each
   * - ``codes_recovery`` points, -0.300293, -0.299707, +0.299707 and +0.300293 V at ss_1p08V_m20C
     - extracted comparator (merged fingers) and latch, 7 um lead capacitors in preamp1 and 5 um in
       preamp2, vcm switches three times as wide (doc/failures.rst, smaller lead capacitors; the final design has 8 um and 5 um)
     - 255 (255), 256 (256), 767 (767) and 768 (768), 0.25 LSB each; with the 14 um and 10 um lead
       capacitors and the first vcm switches +0.300293 V had given 767 and -0.300293 V 256
   * - adc bench after the top level was split into adc_analog and adc, tt_1p20V_27C at 0.2587 V and
       ss_1p08V_m20C at 0.3018 V, against the same decks before the split
     - extracted comparator (merged fingers) and latch
     - 732 (732) and 769 (769) before and after, with every printed power equal to its last digit (199.774
       and 133.528 uW)
   * - adc_cosim against adc at ss_1p08V_m20C: the inputs of codes_overload and codes_recovery and the
       residues of the overload's own sign
     - extracted comparator (merged fingers) and latch, logic in Icarus against the synthesised netlist
     - The same code from both at every input: 254 (254), 257 (257), 766 (766) and 769 (769) at -0.3018,
       -0.2982, +0.2982 and +0.3018 V; 256 (256) and 767 (767) at -0.299707 and +0.299707 V; 256 (255) and
       767 (768) at -0.300293 and +0.300293 V, the miss of the overload's own sign that the design review
       lists as W2. No operating point came from the transient fallback in either bench. adc_cosim took 58
       CPU-s a frame, adc 407 CPU-s
   * - adc and adc_cosim again at ss_1p08V_m20C after the recovery mend (``signoff sim signoff/banos.toml
       adc`` and ``adc_cosim`` with ``--at vin=...``)
     - extracted comparator (merged fingers) with 8 um and 5 um lead capacitors, latch, wider vcm switches
     - adc, logic on transistors: 255 (255), 256 (256), 767 (767) and 768 (768) at -0.300293, -0.299707,
       +0.299707 and +0.300293 V. adc_cosim: the same four codes, and 254 (254), 257 (257), 766 (766) and
       769 (769) at -0.3018, -0.2982, +0.2982 and +0.3018 V. No operating point came from the transient
       fallback. The transistor logic was not rerun at the four codes_overload inputs after the mend
   * - ``make residues``: 0.25 and 0.5 LSB either side of the code edges at +-0.15, +-0.3 and +-0.45 V, the
       first three overloads, ss_1p08V_m20C
     - adc_cosim, the final circuit
     - 24 of 24 codes ideal, 0 runs failed: 127 (127), 127, 128, 128 at -0.450586, -0.450293, -0.449707 and
       -0.449414 V; 255, 255, 256, 256 about -0.3 V; 383, 383, 384, 384 about -0.15 V; 639, 639, 640, 640
       about +0.15 V; 767, 767, 768, 768 about +0.3 V; 895, 895, 896, 896 about +0.45 V, each ideal
   * - ``make residues RESIDUE_CORNER=tt_1p20V_27C``
     - adc_cosim, the final circuit; its bridges' delays are those measured at ss_1p08V_m20C
     - 24 of 24 codes ideal, 0 runs failed
   * - ``make residues RESIDUE_CORNER=ff_1p32V_85C``
     - adc_cosim, the final circuit; bridges as measured at ss_1p08V_m20C
     - 23 of 24 codes ideal, 0 runs failed; -0.450293 V gave 128 (127), 0.75 LSB, a residue of the sign of
       the two overloads before it. Open item residue_after_two_overloads
   * - code edges at ff_1p32V_85C: adc_cosim at 0, 0.05, ... 0.35 mV below -0.45 V, 0 V and +0.45 V
       (``signoff sim signoff/banos.toml adc_cosim --corner ff_1p32V_85C --at vin=...``, 24 frames)
     - adc_cosim, the final circuit
     - the code changes 0.30 to 0.35 mV below -0.45 V (128 down to -0.4503 V, 127 from -0.45035 V),
       0.20 to 0.25 mV below 0 V and 0.15 to 0.20 mV below +0.45 V: the systematic offset moves every edge by
       about 0.2 mV, and the -0.45 V edge moves about 0.1 mV further (doc/failures.rst)
   * - ``make midscale`` on the final decks
     - extracted comparator (merged fingers) and latch, the mended circuit
     - 510 (510), 510 (510), 511 (511), 511 (511), 511 (511), 512 (512), 513 (512), 513 (513) for -2.2,
       -1.5, -0.9, -0.58, -0.2, +0.3, +1.1 and +2.1 mV; 8 runs, 0 failed, none from the transient
       fallback. +1.1 mV lies 0.06 LSB below the edge to 513 and reads one code high (0.561 LSB) through the drawn
       core's systematic offset, as in codes_typical at 0.0011 V. Power 199.5 to 199.8 uW
   * - ``make fullscale-step`` on the final decks
     - extracted comparator (merged fingers) and latch, the mended circuit
     - 8 (8) then 1015 (1015), 0.033 LSB from the ideal, 1 run, 0 failed
   * - the whole-ADC decks with the bias nodeset moved from the typical corner's values to the slow cold
       corner's: ``op`` alone on each of the fifteen locked frames' decks of the sign-off run on commit
       86ba345, then ``signoff sim signoff/banos.toml model`` and ``adc_cosim`` at ss_1p08V_m20C
     - extracted comparator (merged fingers) and latch, the mended circuit
     - With the old nodeset the frame at ss_1p08V_m20C and +0.5228 V found no operating point, and the one at
       tt_1p20V_27C and +0.2587 V needed source stepping. With the new one dynamic gmin stepping found all
       fifteen. The model bench at ss gave 67, 290, 513, 732 and 958 on transistors and in the model
       (agreement 0 LSB); adc_cosim gave the same eight codes as before at the codes_overload and
       codes_recovery inputs, with power within 0.01 %. make midscale, make fullscale-step and make residues
       were not run again with the new nodeset

Logic in co-simulation
----------------------

The own rows codes_overload and codes_recovery run on the adc_cosim bench, in which rtl/sar_ctrl.sv runs in
Icarus through ngspice's d_cosim beside the same adc_analog subcircuit that blocks/adc.sp instantiates. A
frame there takes about 1 CPU minute, against 6.5 to 7.3 with the synthesised logic on transistors. The
locked rows and the model bench keep the logic on transistors, so that a slip of the synthesised netlist at
a corner still shows.

The bridges stand in for the cells at the logic's edge. Each input carries the pin capacitance of the cells
that it reaches in the synthesised netlist, from the kit's slow 1.08 V Liberty, and is read at vdd/2. Each
output is a ramp from rail to rail whose length is the output's 10 to 90 % time over 0.8, and an XSPICE
buffer or inverter after d_cosim starts it at the output's clock-to-50 % delay less half the ramp. Both
were measured on the transistor logic in the adc bench at ss_1p08V_m20C and 0.3018 V. The code outputs
do not fall within that frame, so their fall copies their rise.

.. list-table::
   :header-rows: 1

   * - Net
     - Driven or loaded by
     - Load, or ramp rise / fall
     - Clock to 50 %, rise / fall
   * - clk
     - 40 sg13g2_dfrbp_1 CLK (2.614 fF each) and one sg13g2_inv_1 A (2.703 fF)
     - 107.3 fF
     -
   * - rst_n
     - 2 sg13g2_dfrbp_1 RESET_B (4.779 fF each)
     - 9.56 fF
     -
   * - dec
     - sg13g2_inv_1 A, nand4_1 A, a21oi_1 B1, mux2_1 A0, four nor4_1 inputs
     - 21.86 fF, beside the 20 fF of wiring in adc_analog
     -
   * - tg
     - sg13g2_dfrbp_1 Q_N, set through restart_n on its rise
     - 1.195 / 0.901 ns
     - 1.097 / 0.745 ns
   * - az0, az1
     - sg13g2_dfrbp_1 Q_N
     - 0.349 / 0.301 ns
     - 0.395 / 0.439 and 0.382 / 0.423 ns
   * - az2
     - sg13g2_dfrbp_1 Q_N, set through restart_n on its rise
     - 0.349 / 0.301 ns
     - 0.836 / 0.537 ns
   * - vcmen
     - sg13g2_dfrbp_1 Q
     - 0.675 / 0.501 ns
     - 0.546 / 0.471 ns
   * - strobe
     - sg13g2_lgcp_1 GCLK
     - 0.588 / 0.438 ns
     - 0.485 / 0.414 ns
   * - hi_k, lo_k
     - sg13g2_dfrbp_1 Q (hi_8 and lo_0 measured)
     - 0.280 / 0.208 ns
     - 0.437 / 0.382 ns
   * - code_k, eoc
     - sg13g2_dfrbp_1 Q (code_9 and eoc measured)
     - 0.156 ns
     - 0.400 ns

d_cosim holds every output at zero through the operating point, so the four phases that reset high leave
the logic as complements and the deck inverts them back. The operating point then sees the reset state, as
with the transistor logic. It is found by true gmin stepping with up to 1000 iterations a step, and the SR
latch that holds dec starts low by .ic, where the transistor logic's operating point also puts it. XSPICE devices cut trtol to 1 unless told otherwise, and the deck sets it back to
7 with xtrtol, as the transistor frames run. The power that adc_cosim prints leaves out the logic's own.

Numerical error of the offset bench
-----------------------------------

The residual offset is the difference of two stored charges and only tens of microvolts, so the offset
bench's numerical error was bounded on its final form: two gain frames, six strobes over 1 mV, the recovery
in the last strobe's frame, KLU, a 0.5 ns largest step and a breakpoint every 0.1 ns over the 3 ns after the
strobe edge. Ten samples of the sign-off draw at ss_1p08V_m20C and ff_1p32V_85C, vcm 0.6 V, ran with the
bench's own settings (``signoff sim signoff/banos.toml offset --corner ss_1p08V_m20C,ff_1p32V_85C --at
vcm=0.6 --samples 10 -j 2``) and again with ``--at tight=1``. The tight run sets reltol to 1e-5 in place of
the sign-off's 1e-4, the largest step to 0.05 ns in every frame, so around every switch edge, and a
breakpoint every 10 ps over the 3 ns after the strobe edge. The search ends on a 15.6 uV grid, so a sample
may move by one search step plus 10 uV, the two-frame estimate and the latch input at the trip over G by
10 uV, and the sigma by 5 %.

The table below comes from the mended comparator (8 um and 5 um lead capacitors, the wider vcm switches),
extracted with merged fingers. In the tight run, sample 1 at ss_1p08V_m20C lost its operating point: with
reltol 1e-5 KLU's dynamic and true gmin stepping and source stepping all failed, and the transient fallback
stopped on 'timestep too small', so signoff read that run as giving no value. The same deck with
``.options sparse`` in place of ``.options klu`` found the point by dynamic gmin stepping (also with more
gmin steps or 1000 iterations KLU did not), and its figures stand for that sample in the table. The bench's
own settings found every operating point by a direct Newton solve or dynamic gmin stepping.

.. list-table::
   :header-rows: 1

   * - Figure, tight run against the bench's own
     - ss_1p08V_m20C
     - ff_1p32V_85C
     - Bound
   * - search result (residual_mv), largest move
     - 0.12 uV (sample 8); sample 1 0.03 uV with Sparse
     - 0.21 uV (samples 4 and 8)
     - 25.6 uV
   * - two-frame estimate (residual_mv - search_mv), largest move
     - 0.12 uV
     - 0.21 uV
     - 10 uV
   * - latch input at the trip over G (latch_mv), largest move
     - 0.005 uV
     - 0.001 uV
     - 10 uV
   * - residual sigma of the ten samples
     - 94.24 to 94.22 uV, -0.02 %
     - 131.11 to 131.11 uV, -0.002 %
     - 5 %
   * - recovery_ns
     - 21.6 to 21.8 ns, 0.18 ns longer
     - 14.8 to 15.0 ns, 0.22 to 0.24 ns longer
     - printed

Every figure stays inside its bound, so no setting was tightened beyond the breakpoints after the strobe,
which were added for the aborts described in doc/failures.rst. The same study on the comparator before the
recovery mend gave moves of at most 0.22 uV as well, except ff sample 9, whose search ended one step
(15.68 uV) away, and sigma moves of -0.1 % at ss and -2.0 % at ff. Before the breakpoints after the strobe,
ss sample 4 had ended one step (15.61 uV) below the tight result.

The bench before this change carried the recovery step's breakpoint at 176 ns, 1 ns into the strobe, in
every search frame. Three samples of seed 7 at ss_1p08V_m20C and vcm 0.6 V were run tight as well, and the
old bench's result of sample 18 lies two steps from it:

.. list-table::
   :header-rows: 1

   * - Seed 7, ss_1p08V_m20C, vcm 0.6 V
     - old bench (eight strobes over 4 mV, breakpoint at 176 ns)
     - bench without the strobe breakpoints
     - same, tight
   * - sample 1
     - -0.1339 mV
     - -0.1339 mV
     - -0.1339 mV
   * - sample 8
     - -0.2239 mV
     - -0.2395 mV
     - -0.2238 mV
   * - sample 18
     - +0.0274 mV (the recovery frame then aborted)
     - -0.0039 mV
     - -0.0038 mV

The last strobe's frame also holds the recovery. Run with that part taken out (the decks of the study above before the
strobe breakpoints, samples 1 to 5 at both corners), it gave residual_mv, latch_mv and raw_mv to every printed digit, so
the recovery leaves the search untouched. Against the old bench's separate recovery frame (0.2 ns largest
step, 20 samples of seed 7 at ss_1p08V_m20C and vcm 0.6 V), recovery_ns is 0.07 ns shorter.
