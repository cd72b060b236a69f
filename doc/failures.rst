Design failures
===============

Each note gives what failed, its cause and its fix.

Preamplifier tail out of saturation at ss 1.08 V -20 C
------------------------------------------------------
The first preamplifier had a 0.13 um nmos tail. At ss 1.08 V -20 C its gate-source voltage put the
output common mode, and with it the self-biased input, at 0.57 V. The pmos tail was left with 50 mV and
the stage carried 39 uA in place of 90 uA. The nmos tail is now 0.3 um long with 12 fingers, so the input
sits at 0.48 V at that corner and the pmos tail keeps 0.13 V.

Wide single-finger pmos
-----------------------
A 40 um pmos drawn as one finger needed 0.71 V of gate drive where the same width in 2 um fingers needed
0.51 V. Every wide device is split into fingers of 2 um.

Gate-to-gate gain below 30
--------------------------
With a 1 pF Cos1, preamp2's Miller input took half the signal (b1 about 0.54) and G was 27 at tt. Preamp2
now has half the width and current of preamp1, with twice the load resistance, and Cos1 is 1.6 pF. G is
35 at tt in the offset bench.

Common-mode loop margin in the decisions
----------------------------------------
Tian's injection showed 42 and 48 degrees of phase margin for the two stages in the decision state at tt,
as the second review predicted: the tail gate behind the midpoint resistance adds a pole near the
crossover. A lead capacitor across each CMFB resistor (14 um and 10 um cap_cmim squares) cancels that
pole, which gives 62 to 68 degrees at tt across vcm.

Noise bench bias
----------------
With az0 and az1 at zero gate-source voltage, gate leakage of the preamp1 input devices held the top
plates 0.19 V above the stage's trip point. A fixed 0.2 V of gate drive served at tt and ff but left 105 mV
at ss 1.08 V -20 C, where the subthreshold switch is weakest and the gate leakage of the wide input pair
reaches about a nanoampere. Each switch is now gated by a diode-connected replica that carries 30 nA from
the stage's own cm node, which gives a dc path of about 1 Mohm at every corner. The top plates then sit
within 0.11 mV of the trip point at all three corners, and the noise is integrated from 500 kHz, ten times
the corner of that path with the DAC.

Offset search lost its state
----------------------------
Vectors made in an ngspice control section belong to the plot that was current, so after each reset and
transient the bounds of the search were gone. The bench keeps them in control variables.

Start-up bench read the unpowered state
---------------------------------------
The conducting operating point was taken with the supply ramps at their value at time zero, which is 0 V,
so every cm compared with 0 V. The sources now carry their final level as a dc value for the operating
point. The reference current probe was also read with the wrong sign.

Preamplifier tails sized for another mirror density
---------------------------------------------------
The preamplifier tails were first sized with a bench current source of 1.25 uA a mirror unit, 72 and 24
units. The bias block carries its reference in 3 units, 2.35 uA each at tt, which would have put 169 uA
into preamp1. The tails are now 38 and 13 units, 89 and 31 uA at tt.

Start-up bench faults
---------------------
The comparison operators of the start-up check were written as < and >, which an ngspice control section
takes as redirection, so the check wrote a file and the figures were lost. They are now lt, ge and le.
The slow ramp was first timed from vdd at 90 %, as the fast one is, and read 30 us at ss, which is the
rest of the supply ramp, since each cm follows the supply while it rises. The slow ramp is now timed
from its end.

Stale open item
---------------
The noise row was listed as open while its bench met it, and the sign-off fails a pending row under which
nothing fails. The row was taken off the list, and the missing latch term stands as an item of the
project's own.

Whole-ADC frame run time
------------------------
One frame took 16 CPU minutes with a 0.1 ns print step, which ngspice also takes as its largest time
step. With a 2 ns step the frame takes 7 to 8 CPU minutes at every corner and gives the same code and the
same power within 0.1 %. Most of the time goes to the 155 logic cells, whose clock edges set the step.

Latch input level above its design point
----------------------------------------
The latch was sized for a common mode of about 0.48 V at ss 1.08 V -20 C, 150 mV over the threshold of its
1 um input pair, while the bias block's vlcm diode has the 0.13 um length and gives 0.68 V there. The latch
decides in 2.3 ns at the higher level too, so the ADC works, but preamp2's saturated swing on Cos2 then
reaches nearer the supply. The vlcm diode now has the pair's 1 um length (0.8 um wide), which gives 0.441,
0.479 and 0.414 V at tt, ss and ff, 145 mV over the pair's threshold at ss.

Storage capacitors turned round
-------------------------------
Cos1 and Cos2 were turned round so that their top plates faced preamp2's inputs and the latch inputs,
to keep the bottom plate's substrate capacitance off those nodes. The noise bench's operating point then
failed in every gmin and source stepping and was found only by the transient fallback, with the top plates
109 mV off preamp1's trip point. The kit's cap_cmim puts its 55 mohm series resistor and inner node on the
top-plate terminal, and that pair of nodes on an input with no other dc path leaves Newton's matrix close
to singular. The top plates face the preamplifier outputs again. Metal5's substrate capacitance is about 1 %
of Cos1, so the divider is nearly unchanged.

Latch noise referred through the chain
--------------------------------------
The first latch term came from a second .noise with the comparator's own latch strobed, referred to the
comparator input. It read 531 uV, since the latch's wide-band noise was divided by the chain's gain, which
falls above its 47 MHz band, and integrated to ten times that band. The latch inputs also sat at 0.82 V on
junction leakage, far from vlcm. The bench now holds a latch cell of its own, driven at its inputs from
vlcm, takes that latch's input noise over the same band and divides it by the mid-band G.

Gate-to-gate gain under 30 at ff
--------------------------------
With the even finger counts (44 and 14 pmos fingers a side) the offset bench gave G = 29.5 at ff, under the
budget's 30. Preamp2's load resistors went from 24 to 26 um, which gives 31.2 at ff and 37 at ss.

Offset bench start at ff
------------------------
At ff the SR latch holding dec came out of the operating point at vdd/2, its metastable point, and the
first frame at zero input gave no valid, because a mismatch-free comparator with no input stays balanced.
dec now starts low, and the dead-latch check reads valid in the 1 mV frame. A nodeset first gave that start,
but in a sign-off run one mismatch sample at ss (sample 9, at every vcm) still settled near the metastable
point, dec moved before the first phase and the bench failed its own settle check, so the offset row failed
at ss. An .ic now holds dec low through the operating point, and that sample gives -0.041 mV.

Figures lost between plots
--------------------------
The offset bench computed its pass flags in the plot of the last search frame and printed them after the
recovery frame, whose transient made a new plot, so the vectors were gone and the run gave no value. The
figures are now computed after the last transient.

Reference pin abort in the offset bench
---------------------------------------
At ss_1p08V_m20C and vcm 0.65 V, 2 of 30 mismatch samples aborted with 'Timestep too small' at vrefp,
1.3 ns after the recovery frame's 300 mV step. In that bench the reference switches are off, and vrefp was
a node of 50 ohm and a few femtofarad of switch junction. The bench now gives each reference pin the
200 fF of a pad with its esd devices, and sample 15 runs through with the same residual.

Whole-ADC frame lost to a NaN Newton step
-----------------------------------------
A frame at tt_1p20V_27C with vin = -0.58 mV aborted with 'Timestep too small' at vrefp after eoc, and in
the adc-vcm sweep frames at ss_1p08V_m20C and vcm 0.55 V lost their operating point (gmin and source
stepping and the transient fallback all failed). The named node means little: with ngdebug every retry
reports the whole Newton solution as NaN, and vrefp is only the first node ngspice checks. The kit's OSDI
models are evaluated at the previous iterate, which a rejected step does not restore, so once one Newton
attempt goes to NaN every smaller step starts from NaN. The first plain Newton step of the operating point
goes to NaN in every run (the SAR logic alone does it), and gmin stepping normally rescues it. Setting every
cap_cmim series resistor to 5 ohm, looser tolerances, trap integration and more iterations did not help,
so the 1,024 series resistor nodes are not the cause. noopiter rescued one operating point of an earlier latch but, with the final latch and
without the pad capacitance, lost 4 of 10 operating points at ss with vcm 0.55 and 0.65 V, so it is no cure.
The decks now skip the plain Newton step (noopiter),
stop 35 ns after eoc once the code is read, and give each reference pin the 200 fF of a pad. Every frame
of the sign-off runs finished with these, but at ss_1p08V_m20C frames still lost their operating point at
some inputs (2 of the 10 adc-vcm frames at ss, and the crossing ss_1p08V_m20C_bcs at 0.2587 V). There
dynamic gmin stepping stalls where the bias cell's reference turns on, as in the cmfb bench. The decks now
give the bias cell's nodes a nodeset near their running point. With it, operating points alone at ss with
res and cap wcs and bcs, vcm 0.55, 0.6 and 0.65 V and the five locked inputs all converged (30 of 30, one of
them failing without the nodeset), and all 20 adc-vcm frames and the three adc crossing frames finished.

Gain lost in the extraction
---------------------------
On the first extraction of the drawn core G fell from 36.7 to 30.1 at tt and to 25.2 at ff. b2 fell from
0.96 to 0.83, since the latch inputs carry about 33 fF of wiring and latch input against a 149 fF Cos2, and
b1 from 0.87 to 0.84. Wider gaps between the storage units cut the i2p to i2n coupling from 36.6 to 16.5 fF.
Cos2 is now two 10 um units a side (303 fF), and the CMFB loads are 13 and 28 um long (12 and 26 before),
which gives 30.2 at ff on the per-finger extraction.

Per-finger extraction too slow for CI
-------------------------------------
Magic writes every finger as a device, 373 in the core, and an offset sample took 69 s against 20 s on the
schematic, which would put CI well over 45 minutes. layout/merge_fingers.py merges parallel fingers and keeps
every capacitor, and an offset sample takes 25 s with the same residual to 0.1 uV. The kit's model gives a
multi-finger device less gate-edge capacitance than the same fingers as separate devices, so G on the merged
netlist is about 9 % higher (39.3 against 36.1 at tt).

Latch fault stopped at LVS
--------------------------
The planted latch fault first changed only blocks/latch.sp. The benches simulate the extraction, whose net
names come from LVS against that schematic, so the build failed at LVS and no bench ran, which is no catch.
The fault now makes the same slip in the schematic and in layout/latch.py (the tail on clkb), LVS matches,
and the offset bench prints its failing residual.

Set lines left high in a slow decision
--------------------------------------
With the first cut's 0.5 um cross-coupled pmos, both latch nodes dipped to 0.53 V at tt before the
decision and the losing set line reached 1.13 V, so the SR latch saw both inputs high and valid rose early.
The cross pmos are now 2 um wide at 0.13 um, the set pull-ups 0.8 um and the pull-downs on their own latch
node 0.3 um. The losing set line now stays at or under 0.134 V at ss on the extraction.

One-sided coupling in the drawn latch
-------------------------------------
The first latch drawing decided 1 at every input down to -2.8 mV, an offset of about 3.6 mV, because
couplings to the inputs and latch nodes were one-sided (inn to tail 2.1 fF against 0.6 fF for inp, clk to xn
4.1 fF against 0.4 fF). A second drawing still moved dp against dn by about 30 mV at the strobe through
second-neighbour coupling to clk. The core is now mirrored about the pair's centre, its metal2 tracks read
the same from either end with p and n swapped, vdd shields separate the twin tracks, and every twin stub
carries the same via landings. The extracted latch's systematic offset is -0.05 mV at all three corners.

Extracted latch slower than its schematic
-----------------------------------------
The symmetric wiring puts 20.8 fF on each latch node, 9.7 fF on dp and dn and 15.8 fF on the tail, so the
extracted latch decides in 4.70 ns at ss_1p08V_m20C against 1.87 ns on the schematic. It meets the 8 ns row.
A denser core with the cross-coupled devices above the pair was not tried.


Recovery frame lost at ss
-------------------------
In the clean-clone sign-off run, sample 16 at ss_1p08V_m20C and vcm 0.55 V aborted with 'Timestep too small'
2 ns after the recovery frame's step, which the bench source made in 0.2 ns (the Newton iteration went to
NaN, as in the whole-ADC frames), so the offset rows at ss had no value. The step now takes 1 ns, about the
rate at which the bottom plates follow a bit's switches through their resistance.

Rule and connection faults in the drawn front end
-------------------------------------------------
The first drawings of the front end failed DRC where ptap ring corners and contacts overlapped (M1.b, CntB),
on a zero-length Metal3 trunk (M3.d), in the gaps between the rppd bars (pSD.b, EXTB, Sal.b), on doubled
vias where a stack pad crossed a wire of its own net (V2.a, V4), on dummy tabs off the 5 nm grid and on a
Metal4 line run against another net (M4.b). LVS found a short from pbias to o2n, where the top-end line of
preamp2's resistors crossed its tail gate bus, and four opens (a missing Metal3 trunk, the az2 bus short of
its inverter, a floating dummy bar end, a short inp trunk). The resistor tops now sit below the tail rows,
the bars share one pSD, EXTBlock and SalBlock cover, pads take no automatic vias, and each open was drawn
through.

Dead latch not caught by a sigma
--------------------------------
In the clean-clone run of the sign-off, the planted latch fault (both tail devices on the inverted strobe)
made the offset bench print its failing residual of 1000 mV at every sample, as intended, but a sigma of 30
equal values is zero, and sign-off reads equal samples as an error rather than a failure, so the fault was
not counted as caught. The bench now prints decided (1 when the search flipped inside its window from a
settled operating point, else 0) beside the stored offsets of each stage, and the own row offset_decided
holds its yield to 1. The fault aimed at offset_residual stays on the pending list as a miss. The search
loop's own measurement of dec was first also named decided, so the figure was printed nine times a run and
had no value; it is now named dec_end.

Latch fault with a large random offset
--------------------------------------
A planted fault that raises the latch's random offset past the offset row was tried first: the latch
pair at the kit's minimum size. With 0.3 um fingers of 0.13 um length the residual sigma at tt_1p20V_27C
and vcm 0.55 V was 0.30 mV on the schematic, still under the 0.4 mV limit, since the preamplifier gain of
about 39 divides the latch's offset. With 0.15 um fingers Magic's extraction of the drawing had not finished
after 20 minutes and was stopped. Neither was kept; the dead latch above is the planted latch fault.

Floating decision passed the latch bench
----------------------------------------
A latch with one device of its SR latch left out (xdecn2, which holds dec low) passed the latch bench, which
checked the hold through the tracking gap only with dec high and with nothing disturbing it. The floating
node kept its charge for the whole 600 ns gap. The bench now has a tracking gap in each state, puts a 20 fC
current pulse (10 uA for 2 ns) on dec in each, and requires dec back at its rail after the pulse. The held
latch gives way by at most 52 mV and returns within 5 ns at all six corners; the latch with xdecn2 removed
flips and stays flipped, and is kept as the planted fault latch_sr_hold.

Operating points of the cmfb bench
----------------------------------
At ss_1p08V_m20C and vcm 0.6 V the cmfb bench's k run, both top-plate passes and all four decision-state ac
runs reached their operating point only by ngspice's transient fallback, whose answer was not a DC point
(stage-2 bias error 0.74 mV against 0.0017 mV when converged). Gmin stepping stalls where the bias cell's
reference turns on, the SR latch holding dec and the flop's slave are bistable, and the unloaded outputs
(valid, q, qn) send Newton to NaN unless seeded. The bench now turns the fallback off so that a failed
operating point voids the run, starts every operating point after the first from nodesets at the last one
found, raises the iteration limits to 1000, holds dec low through 1 kohm with the flop in reset, and fails
when dec or q is not at a rail. The phase margins are unchanged except at that point (69.50 to 69.54 deg).

Recovery frame lost with another seed
-------------------------------------
With 60 samples of seed 7, 3 of 540 offset runs aborted with 'Timestep too small' 1.4 to 2.6 ns after the
recovery frame's 1 ns step, at vinp or vrefp, as in the whole-ADC frames. A 3 ns step let all three run
through, and a 0.05 ns largest step did not. The step's breakpoints lie in every search frame too, so the
3 ns step also moved the search result of two of the three samples (0.027 to -0.004 mV and 0.218 to
0.015 mV), which shows that the search near the trip point depends on the time steps around the strobe by
up to 0.2 mV in a sample. Neither is mended yet: both are listed as offset_recovery_step.


Noise bench on a mismatch sample
--------------------------------
The first linearity bench ran the comparator's noise bench at the DAC's mismatch sample, and every sample
failed: the noise bench takes the lone latch's own noise at its balanced point and voids the run when its
nodes are split by 1 mV or more, and the sample's own latch offset split them by 4.0 mV. The noise figures
are a nominal estimate, as in the noise row, so the model's block simulations now run the noise bench on the
corner's nominal devices (the header's mismatch sections taken off) and keep the sample's draw for the DAC.

Frame cost counted across threads
---------------------------------
The first model bench printed 1701 CPU seconds for one whole-ADC frame at tt_1p20V_27C. It read the CPU time
of its child processes before and after each run, and the five frames run at once, so each frame counted the
others' time too. Each ngspice run's own resource usage is now read when it is waited for, which gave 417 s
at ss_1p08V_m20C and 411 s at ff_1p32V_85C in `signoff sim` runs of the model bench alone, and 465 to 479 s in
the CI run of f152d33.

Parallel layout builds deleting each other's files
--------------------------------------------------
A clean clone's sign-off ended with a failed build of two latch faults: `make layout` stopped with
FileNotFoundError on via_stack_code_pre.py and bondpad_code_pre.py. The kit's PCell library writes each
preprocessed PCell module under a fixed name in Python's temporary folder and deletes it after loading, and
the sign-off builds its fault copies at the same time, so one copy removed the file that another was about to
load. Every KLayout run of the Makefile now has TMPDIR set to build/tmp inside its own copy. The test
tests/test_layout_builds.py builds four copies at once, three times, with one TMPDIR given to all four from
outside; it failed on the old Makefile in its first round (ptap1_code_pre.py missing) and passes now.

Residue of the overload's own sign after the MSB step
-----------------------------------------------------
At ss_1p08V_m20C a residue of 0.25 LSB of the MSB overload's own sign was decided wrong (+0.300293 V gave
767, -0.300293 V gave 256). A short deck with the real blocks wired as in the top level, the extracted
comparator and the bit controls from sources, run through the first three decisions (about 40 CPU-s a
run), showed the cause at +0.300293 V. When bit 8 steps, the other bottom plates follow the top plate
until their vcm switches pull them back (bit 7's plate rose by 112 mV, while the vcm pin moved by 4 mV),
so the top-plate difference overshot its final value by 56 mV and decayed with about 3.5 ns. Both devices
of the vcm switch sit near threshold at that corner. The preamplifiers, whose CMFB lead capacitors load
each output, recovered slowly from that history, and the latch input was -59.0 mV at the strobe against
+18.6 mV once settled (the same frame with the strobe 200 ns later). The reference path was not the cause:
vrefp dipped by 12 mV and was back within 1 mV 5 ns after the step.

First mend, wider vcm switches alone
------------------------------------
Four times the vcm switch width removed the overshoot (2.8 mV), but the latch input was then +66.3 mV at
the strobe against +18.6 mV settled, so a residue of the opposite sign would have been lost. That is the
chain's own recovery from the 256 mV top-plate step, which the overshoot had partly hidden. Twenty times
the width loaded the fixed switch drivers so much that the MSB step itself came about 3 ns late (+105.6 mV). The
switch width alone cannot mend it.

Second mend, no CMFB lead capacitors
------------------------------------
With no lead capacitors and the vcm switches twice as wide, the latch input at the strobe came within
0.3 mV of its settled value, but the common-mode loops lost their margin, as the earlier note on the
decision state found: Tian's injection at ss_1p08V_m20C and vcm 0.65 V gave 42.9 and 46.6 degrees in the
decisions, against 67.4 and 69.5 with the capacitors. The lead capacitors therefore stay.

Smaller lead capacitors and wider vcm switches
----------------------------------------------
Lead capacitors of 7 um and 5 um squares in place of 14 um and 10 um, in the schematic and the drawing
alike, with the vcm switches three times as wide: on the short deck at ss_1p08V_m20C the
latch input at the strobe after the MSB step was +21.7 mV against about +18.6 mV settled at +0.300293 V,
and every 0.25 LSB residue of either sign after the overloads at +-0.15, +-0.3 and +-0.45 V was decided
right, the closest with 3.1 mV at the latch input. Half-area capacitors with four times the width left
+12 mV (about 0.28 mV at the input), and quarter-area ones with four or six times the width +4.4 and
+5.5 mV, as the wider switches slowed the MSB step through the same drivers. Whole-ADC frames at
ss_1p08V_m20C gave every codes_recovery code ideal (255, 256, 767 and 768 for -0.300293, -0.299707,
+0.299707 and +0.300293 V). The common-mode margin in the decisions fell to 61.4 to 61.9 degrees at the
three corners of the specification, and to 58.6 degrees at ss_1p08V_m20C with the passives at their best
case (make crossings), below the 60 degrees of the specification.

Preamp1's lead capacitors are now 8 um squares and preamp2's stay at 5 um. The decision margin is then
63.5, 64.0 and 63.7 degrees at ss_1p08V_m20C, tt_1p20V_27C and ff_1p32V_85C and 60.8 degrees at the
slow cold corner with best-case passives (vcm 0.65 V each), and the noise estimate is 87.9 uV at
ss_1p08V_m20C. The price is recovery margin: the closest residue, +0.299707 V at ss_1p08V_m20C, keeps
-2.9 mV at the latch input where the 7 um capacitors kept -3.8 mV, about 0.07 mV at the converter input.
Preamp2's at 4 um would have bought 0.5 mV of it and left its loop 59.7 degrees. At ff_1p32V_85C the chain
settles in time. There -0.300293 V leaves -1.6 mV at the latch input, its settled value, since the
converter's static offset at that corner is about 0.2 mV at the top plates: the old circuit had the same
top-plate value (+0.036 against +0.038 mV) and -4.1 mV at the latch input only through its overshoot.

KLU on the whole-ADC frames
---------------------------
With ``.options klu`` the adc bench found no operating point at tt_1p20V_27C, vin = 0.2587 V. Dynamic and
true gmin stepping and source stepping all failed, with singular matrices at inner nodes of the synthesised
flops (clkpos, clkneg, db), and the transient fallback then stopped on 'timestep too small'. It failed the
same way with rshunt = 1e12 and without noopiter. Sparse 1.3 finds the same point by dynamic gmin stepping
in 25 CPU-s, so the whole-ADC decks keep it. A 5 ns largest step in place of 2 ns gave the same code and a
power within 0.003 uW, with 4 % fewer time points but no shorter run (405 against 392 CPU-s), so the step
was left at 2 ns.

On the smaller transient decks at ss_1p08V_m20C, KLU left every figure of the startup bench unchanged
(595.189 ns, 5.40445 uA) in 36 against 38 CPU-s, and that deck now sets it. The latch bench kept its
decision times to the last digit (4.70016 ns) but took 141 against 127 CPU-s and moved its input checks in
the fourth digit (0.207714 to 0.207636 mV), and the cmfb bench took 39 against 40 CPU-s with its phase
margin moved in the sixth digit (69.5375 to 69.5376 deg). Neither gains anything, so both keep Sparse 1.3. A
largest step of 50 or 100 ps in the latch bench, in place of the 10 ps that its 10 ps tstep sets, cut the
run to 33 and 21 CPU-s but moved decision_time from 4.70016 to 4.68695 and 4.68298 ns, more than the 10 ps
to which it is read, so the bench keeps its step.

Logic held at zero through the operating point
----------------------------------------------
The first frame with sar_ctrl in d_cosim found its operating point only through the transient fallback.
d_cosim holds every output at zero until the transient starts, so az0, az1, az2 and tg were open and the
top plates and preamplifier inputs floated, where the transistor logic sits in reset with all four closed.
The four phases now leave the logic as complements and are inverted back in the deck, so the operating
point sees the reset state. Even so, dynamic gmin stepping failed at every input, and source stepping at
some, so that -0.3018 V again reached its point only through the transient fallback. With itl1 and itl6 at
1000, true gmin stepping finds the point at all eight inputs of the own rows in about 12 CPU-s. That point
left the SR latch holding dec at mid-rail (0.55 V, both set lines low), so the deck starts dec low by .ic,
as the latch bench does and as the transistor logic's own operating point has it.

Cell delays inside the co-simulated logic
-----------------------------------------
With each output's cell delay written as a Verilog delay in tb/sar_cosim.sv, every adc_cosim frame at
ss_1p08V_m20C printed 'time reversal in Icarus Shim VPI' nine times, once at each clock edge from edge 13
on, and sign-off voided all eight runs. Icarus had run on to a delayed output ahead of a time step that
ngspice then rejected, by up to 26 ps, and Icarus cannot step back. The codes were still those of the
transistor logic. The delays now sit in XSPICE buffers and inverters after d_cosim, which the analog
solver can roll back, and the Verilog wrapper has none.

Search moved by a breakpoint in the strobe
------------------------------------------
The recovery frame's vcm step was a source of every frame, so each search frame carried its breakpoint at
176 ns, 1 ns into the strobe, where ngspice restarts its integration at first order during the latch's
regeneration. With the step's source flat in the search frames, 2 of 20 samples of seed 7 at ss_1p08V_m20C
and vcm 0.6 V ended one and two search steps away (sample 8, -0.224 to -0.240 mV; sample 18, 0.027 to
-0.004 mV). A run with reltol 1e-5 and a 0.05 ns largest step gave -0.224 and -0.004 mV, so the breakpoint had
moved sample 18 by two steps, past the bound of one step plus 10 uV. The recovery step's source now holds
its time as a parameter that every frame but the recovery one leaves past its end, and the numerical-error
runs in doc/corners.rst bound the final bench.

Search frame lost to a timestep too small
-----------------------------------------
Once the breakpoint at 176 ns was gone, sample 1 of seed 7 at ss_1p08V_m20C and vcm 0.6 V aborted with
'Timestep too small' at vcmp 2.5 ns after the strobe of its fifth search frame, a frame with no step at all.
The aborts of the recovery frames, 1.4 to 2.6 ns after a step at 175 ns, came at the same point of the frame.
That frame alone ran through with KLU, with reltol 1e-5, with a 0.1 or 0.05 ns largest step and with the
trapezoidal method, and KLU gave every printed figure of 20 samples to the printed digits, so KLU was taken.
In `make offset-seed` with KLU, sample 55 at tt_1p20V_27C and vcm 0.55 V then aborted the same way 1.5 ns
after the strobe of its second search frame (1 of the first 131 runs, after which the run was stopped). Its
saved waveform shows the cause: through the latch's first phase, where both of its outputs fall together by
0.17 V in 0.37 ns, the step had grown from 0.07 to 0.37 ns, and the point after it gave Newton no start
from which it converged. A breakpoint every 0.1 ns over the 3 ns after the strobe edge holds the step short
there, and that frame runs through with it, as it does with the old lone breakpoint at 176 ns, a 0.2 ns
largest step or a breakpoint every 0.25 ns. The bench now has the 0.1 ns breakpoints in every frame.

Tight operating point lost with KLU
-----------------------------------
In the numerical-error run on the mended comparator (``--at tight=1``, reltol 1e-5), sample 1 at
ss_1p08V_m20C and vcm 0.6 V found no operating point: KLU's dynamic and true gmin stepping and source
stepping failed, with a singular matrix at the internal node of a drawn resistor, and the transient fallback
stopped on 'timestep too small'. With the sign-off's reltol 1e-4 the same sample converges by dynamic gmin
stepping. Raising itl1 and itl6 to 1000, or gminsteps to 100, did not help; Sparse 1.3 found the point by
dynamic gmin stepping and gave the figures that the numerical-error table in doc/corners.rst uses for that
sample. The sign-off's settings are unchanged, since every sign-off run converges without the fallback.

Residue after two overloads at the fast corner
----------------------------------------------
``make residues RESIDUE_CORNER=ff_1p32V_85C`` on the mended circuit decided 23 of the 24 residues right;
-0.450293 V gave 128 (ideal 127, 0.75 LSB). The same sweep gave all 24 right at ss_1p08V_m20C and
tt_1p20V_27C. Twenty-four adc_cosim frames at ff_1p32V_85C, 0.05 mV apart below the code edges at -0.45 V,
0 V and +0.45 V, placed each edge where the code changes: 0.20 to 0.25 mV below its ideal place at mid-scale,
0.15 to 0.20 mV below at +0.45 V and 0.30 to 0.35 mV below at -0.45 V. Most of the 0.29 mV margin of a
0.25 LSB residue is taken by the drawn core's systematic offset, which the edge at mid-scale shows and which
is largest at that corner (-0.19, -0.15 and -0.23 mV at tt, ss and ff at vcm 0.6 V in the offset bench
without samples, run before the mend). The rest, about 0.1 mV at -0.45 V, comes after two
decisions on overloads of the residue's own sign (-0.45 V, then -0.15 V after the MSB step), and the
opposite history at +0.45 V gives back about 0.05 mV. The frame at -0.450293 V was not rerun with its nodes
saved, so which part of the chain holds that history is not yet shown. Open item residue_after_two_overloads.

Operating points found only by the transient fallback
-----------------------------------------------------
The offset bench compared the nodes of its first frame's operating point with the same nodes 45 ns later,
but each later frame starts from an operating point of its own, and nothing checked how those were found.
With 60 samples of seed 11 (KLU), sample 39 at ss_1p08V_m20C and vcm 0.6 and 0.65 V found the operating
point of its fourth frame only after dynamic and true gmin stepping and source stepping had failed, by
ngspice's transient fallback, and the run printed its figures as if nothing had happened. The bench now
turns the fallback off (optran with a zero step), so such a run stops with an error and gives no value.
Sparse 1.3 in place of KLU ran sample 39 through, and also sample 22, which had lost a search frame to a
timestep too small at 5.6 ns, but it found no operating point in 16 of the 540 runs of seed 11 and 7 of the
first 448 of seed 7, all at ss_1p08V_m20C, where KLU found every one of seed 7's; the bench keeps KLU.

With the fallback off, 3 of the sign-off seed's 270 runs gave no value as well (sample 20 at ss_1p08V_m20C
at each vcm, ``signoff sim signoff/banos.toml offset -j 8``), so the sign-off's offset rows had rested on
points of the fallback there too. Their logs showed source stepping failing on a singular matrix at botn:
with the sources stepped down, the tracking gates are off and the bottom plates float between their
capacitor and open switches. A nodeset of 0.6 V on both bottom plates, the level at which the tracking
switches hold them, let all three find every operating point without even gmin stepping, and left eight
samples at tt_1p20V_27C and ff_1p32V_85C at the same residual to every printed digit. The bench now has
that nodeset. Seeds 7 and 11 were run before it; the three runs of seed 11 stay open
(offset_seed_operating_point) until they are run again.

Whole-ADC operating point at ss with the typical corner's nodeset
-----------------------------------------------------------------
The clean-clone run of ``.ci/run`` on commit 86ba345 ended SIGNOFF FAIL on codes_corners: the frame at
ss_1p08V_m20C and +0.5228 V found no operating point (dynamic and true gmin stepping and source stepping
failed, then the transient fallback), and the model bench lost the same frame. The nodeset on the bias
cell, which the whole-ADC decks carry to cross the point where the reference turns on, held pbias at
0.63 V and ngate at 0.21 V, which are the cell's values at the typical corner, not at the slow cold corner
as its comment said (0.48 and 0.28 V there). The frames at ss had reached their points only by luck of the
input: the mended switches of the W2 work shifted that luck, and the frame at tt_1p20V_27C and +0.2587 V
already needed source stepping. With the nodeset at the ss values, the operating points of all fifteen
locked frames (three corners, five inputs) were found by dynamic gmin stepping alone, in a run of ``op``
on each frame's deck. The three whole-ADC decks (adc, adc_cosim, adc_step) carry the new nodeset.

Singular-matrix warnings that gmin stepping recovers
----------------------------------------------------
In the same run the model bench stopped on its offset sample at ss_1p08V_m20C: the log held "singular
matrix: check node n.xcmp.xm38.nsg13_lv_nmos#NOI", which the model's log scan counted as a failed run. KLU
with the bottom-plate nodeset meets that singular matrix at a PSP noise node on the first Newton solve or
inside dynamic gmin stepping, the stepping backs off and completes. That sample's residual (-0.1511 mV),
gain and latch term were the same to every printed digit in runs without the nodeset and with Sparse 1.3,
neither of which gives the warning. 22 of the sign-off's 270 offset runs show it.
The model's scan now lets such a warning pass only when it falls in an operating-point search that ends in
a completed stepping; a singular matrix in a transient, or in a search whose stepping fails, still voids
the run (tests/test_blocks.py).
