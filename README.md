# Banos

Banos is a 10-bit, 1 MS/s fully differential SAR ADC IP on IHP SG13G2 for the column readout of an
infrared imaging sensor. It runs on sg13_lv devices from 1.08 to 1.32 V and -20 to 85 C. Its comparator
cancels its own offset: two current-reuse inverter preamplifiers with resistive common-mode feedback store
their output offset on series capacitors while the input is tracked, ahead of a strong-arm latch with
dynamic output inverters. Sampling is bottom-plate through CMOS transmission gates, the DAC is a
binary-weighted cap_cmim array with Vcm-based switching, the preamplifier tails come from a constant-gm
bias, and the SAR control is SystemVerilog synthesised onto the kit's sg13g2 standard cells.

```
 vinp --1k--+                                   +------------- comparator (drawn) -------------+
            | tg   +----------+  topp           |  az0        az1                az2            |
 vinn --1k--+----->| bpswitch |---> cdac ------>|--+--[preamp1]--||--+--[preamp2]--||--+--[latch]--|--> dec
                   |  x20     |---> cdac ------>|--+   cm1     Cos1   +   cm2     Cos2   +  vlcm  SR |
 vcm vrefp vrefn ->+----------+  topn           +----------------------------------------------+
                        ^ tg, vcmen, hi/lo                ^ az0 az1 az2 strobe        |
 clk rst_n ------> [sar_ctrl: 155 sg13g2 cells] ----------+---------------------------+--> code[9:0], eoc
                   [bias: beta multiplier] ---> pbias (preamp tails), vlcm (latch input level)
```

The comparator core (az0, both preamplifiers with their CMFB resistors and lead capacitors, Cos1, az1,
Cos2, the az2 gates and the latch) is drawn from the kit's PCells by layout/comparator.py and is simulated
from its Magic extraction in every bench that holds it. Its layout is shown in doc/layout.png.

## Results

Every row below is from the run of `.ci/run` on a clean clone of commit 87ca310 (`signoff run
signoff/banos.toml`, SIGNOFF OPEN, whose one open item is the listed fault miss latch_tail_phase, and
`signoff run signoff/comparator.toml`, SIGNOFF PASS). Every row of the specification was met. Circuit
figures are from ngspice 45 on the kit's models, with the comparator and the latch as their Magic extractions
(the comparator's with its parallel fingers merged) and the bias block, the switches, the DAC, the kit's flop
and the logic cells as schematics with estimated wire loads, which is why signoff labels the rows "met on
the schematic". Model figures are from the real-number model in Icarus, with its figures taken from block
simulations on the same netlists at the same corner. Offsets are the sigma of 30 fixed-seed mismatch samples
at each corner and vcm, and the model's linearity rows take ten seeded cap_cmim draws at tt_1p20V_27C.

| Row | Limit | Result | Worst at | Source, bench |
|---|---|---|---|---|
| Residual comparator offset after cancellation, sigma, vcm 0.55 to 0.65 V | 0.4 mV (stretch 0.2) | 0.155 mV (0.091 to 0.155) | ss_1p08V_m20C, vcm 0.65 V | extracted core, schematic bias and switch, offset |
| Offset before cancellation, sigma (printed only) | | 0.77 to 0.88 mV | | extracted core, offset |
| Offset searches that decided from a settled operating point (own row offset_decided) | every sample | 30 of 30 at every corner and vcm | | extracted core, offset |
| Comparator input noise, estimate from .noise, latch term included | 250 uV | 87.9 uV (67.1 to 87.9) | ss_1p08V_m20C | extracted core, schematic bias, noise |
| Latch decision time at 1 mV | 8 ns | 4.70 ns | ss_1p08V_m20C | extracted latch, schematic bias and flop, latch |
| CMFB loop phase margin, both stages, tracking and decisions | 60 deg | 63.5 deg (63.5 to 66.3) | ss_1p08V_m20C, vcm 0.65 V | extracted core, cmfb |
| CMFB start-up from 0 V | 1000 ns | 595 ns (310 to 595) | ss_1p08V_m20C | extracted core, schematic bias, startup |
| Code error at typical, five DC inputs | 1 LSB | 0.561 LSB | tt_1p20V_27C, vin 0.0011 V | extracted core, schematic DAC, switches, bias, logic on transistors, adc |
| Code error at every corner, five DC inputs | 2 LSB | 0.561 LSB | every corner, vin 0.0011 V | as above, adc |
| Code error 1.5 LSB either side of +-0.3 V (own row codes_overload) | 2 LSB | 0.036 LSB, every code ideal | ss_1p08V_m20C | analog part as above, logic in Icarus, adc_cosim |
| Code error 0.25 LSB either side of the code edge at +-0.3 V (own row codes_recovery, four inputs) | 0.5 LSB | 0.250 LSB, every code ideal | ss_1p08V_m20C | analog part as above, logic in Icarus, adc_cosim |
| Power from supply, references, clock and reset, 1 MS/s | 500 uW | 200.1 uW | tt_1p20V_27C, vin 0.2587 V | as codes, adc |
| Peak DNL, histogram of a ramp, 64 conversions a code | 0.5 LSB | 0.188 LSB (0.125 to 0.188) | sample 8 | model, DAC schematic by .ac, linearity |
| Peak INL, end-point | 1 LSB | 0.250 LSB (0.144 to 0.250) | sample 7 | model, linearity |
| SNDR, coherent sine at -0.5 dBFS (stretch) | 59 dB | 60.9 dB (60.9 to 61.2) | sample 7 | model, linearity |
| Model codes against transistor codes, five DC inputs | 1 LSB | 0 LSB at every corner | | model and transistors, model |
| SAR bench, failed checks | 0 | 0 of 61263 checks | | RTL with the model, sar |
| Reset test, output bits at x or z | 0 | 0 | | RTL with the kit's cell models, reset |
| Flow slack, worst setup and hold at slow and fast, 5 % derate | 0 ns | +0.129 ns (hold at fast) | fast | routed sar_ctrl, flow |
| Flow routing DRC and antenna violations | 0 | 0 | | routed sar_ctrl, flow |
| Comparator input noise on the drawn core (signoff/comparator.toml, with DRC, LVS and extraction) | 250 uV | 88.2 uV (67.0 to 88.2) | ss_1p08V_m20C | extracted per finger, noise |

The codes at every corner are 67, 290, 513, 732 and 958 for the five inputs, against the ideal 67, 289, 512,
732 and 958: the drawn core's systematic offset (-0.19, -0.15 and -0.25 mV at tt, ss and ff at vcm 0.6 V,
from the model bench's offset runs) moves the two inputs that lie closest to a code edge by one code, and
the model, which takes that offset from the offset bench, gives the same codes. The worst residual offset
was 0.108 mV in the run on commit f152d33; the recovery mend of design review W2 and the offset bench's
changes of W4 came in since, and it is now 0.155 mV, under the stretch limit. Averaged over the five frames at tt_1p20V_27C, the power is 194 uW from vdd,
0.70 uW from vrefp, 0.24 uW from vrefn, 0.15 uW from vcm and 4.22 uW from the clock source, each counted as
a cost whichever way its charge flows. The gate-to-gate gain G is 33.0, 39.3 and 43.0 at ff, tt and ss
(noise bench). With 60 samples of another seed (`make offset-seed`, doc/corners.rst) the residual sigma
is at most 0.128 mV (ff); of those runs, made before the offset bench's nodeset on the bottom plates,
3 of the 540 runs of seed 11 gave no value, which is an open item.

Rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which
`.ci/run` prints. The datasheet (doc/datasheet.rst) lists every figure with its run, corner and source,
with the power split, DNL and INL against code (doc/linearity.png), the spectrum (doc/spectrum.png) and the
offset histogram (doc/offset.png). doc/corners.rst holds the crossings and the long sweeps, and
doc/design_review.rst the review findings with the runs that cover them.

## Ports

| Port | Direction | Range | Notes |
|---|---|---|---|
| vinp, vinn | in | 0.3 to 0.9 V | common mode 0.6 V, 1.2 V differential full scale |
| vcm | in | 0.55 to 0.65 V | bottom-plate mid level |
| vrefp, vrefn | in | 0.9 V, 0.3 V | DAC references |
| clk | in | 20 MHz | |
| rst_n | in | | asserted asynchronously, released synchronously; holds tracking |
| code_9 to code_0 | out | | offset binary, 512 just above vinp = vinn, held for one frame |
| eoc | out | | high for cycle 18 of every frame, as the new code appears |
| vdd, vss | supply | 1.08 to 1.32 V | |

The LSB is 1.2 V / 1024 = 1.172 mV. The ideal code of a differential input Vd is floor(Vd / LSB) + 512,
clipped to 0 and 1023, and the code error is |code - (Vd / LSB + 511.5)| LSB.

## Frame

A conversion is 20 clock cycles. Edge n is the rising edge of cycle n and n.5 its falling edge.

| Edge | Event |
|---|---|
| 18 of the last frame | tracking: tg, az0, az1 and az2 close, bottom plates follow the input, each preamplifier biases itself |
| 6 | az1 opens, preamp1's output offset is held on Cos1 |
| 6.5 | az2 opens, preamp2's output offset is held on Cos2 |
| 7 | az0 opens: the sampling instant |
| 7.5 | tg opens |
| 8 | bottom plates to vcm |
| 8.5 + k | latch strobe for decision k = 0 (MSB) to 9 |
| 9 + k | decision k captured, the capacitor of the next bit switched |
| 18 | code register loads {sar[9:1], decision}, eoc high for one cycle, tracking restarts |

After reset is released the logic starts at edge 18, so the first edge 6 comes 400 ns later.

## Blocks

| File | Block |
|---|---|
| blocks/bpswitch.sp | one bit's bottom-plate switches (input TG, vcm TG, vrefp pmos, vrefn nmos) and drivers, sized by the bit weight |
| blocks/cdac.sp | one side of the DAC, 256 to 1 units and a dummy (512 units of 2 x 2 um), a binary tree of subcircuits down to single cap_cmim |
| blocks/preamp.sp | current-reuse inverter pair with a pmos tail from the bias mirror, an nmos tail driven by the rppd CMFB midpoint, and lead capacitors across the CMFB resistors |
| blocks/latch.sp | strong-arm latch with a four-finger input pair a side, dynamic output inverters reset on the strobe, NOR SR latch and valid |
| blocks/comparator.sp | az0, preamp1, Cos1 (8 units a side, 1.63 pF), az1, preamp2, Cos2 (2 units a side, 303 fF), az2, latch; cm1/cm1t and cm2/cm2t are pins joined by the level above |
| blocks/bias.sp | beta multiplier with a start-up device, 3-unit pbias diode and the vlcm diode of the latch pair's length |
| blocks/adc_analog.sp | the converter without its logic: bias, comparator, two cdac, 20 bpswitch and the control wiring loads |
| blocks/adc.sp | top level: the sar_ctrl netlist beside adc_analog |
| rtl/sar_ctrl.sv | SAR control; rtl/synth.tcl and rtl/spice_netlist.py write build/rtl/sar_ctrl.spice |
| model/banos.sv, model/convert.sv | the real-number model and its driver (DC inputs, a ramp or a coherent sine) |
| flow/ | the stock OpenROAD flow on sar_ctrl (config.mk, sar_ctrl.sdc) and flow/flow.py, which runs it and times the routed design |
| layout/comparator.py, layout/latch.py | the drawn core on the kit's PCells; `make layout` writes build/layout/comparator.gds and latch.gds |
| layout/merge_fingers.py | writes the comparator's extraction with parallel fingers merged, which the converter's benches simulate |
| layout/rules.py | the project's own measurement of LU.b and the wide-metal spacing rules on a GDS |

## Model

model/banos.sv is a real-number SystemVerilog model of the converter around the product's own
rtl/sar_ctrl.sv, which sequences it exactly as it sequences the transistors. Its figures come as plusargs
from block simulations at the corner, and a missing one stops the run.

| Step | Equation | Figures and their block simulation |
|---|---|---|
| sampling, az0 falling | the top plates float with the bottom plates at vinp and vinn, each with a kT/C sample of sigma sqrt(kT / Ctotal) | temperature of the corner |
| DAC | Vtop,p = sum over j of Cp,j (Vb,j - vinp) / Ctotal,p + kT/C, with Vb,j = vrefp, vrefn or vcm from hi and lo (swapped on the n side) and Ctotal = sum of the bits + dummy + top-plate parasitic | each bit's capacitance, the dummy and the top-plate wiring of both arrays by .ac (benches/cdac_caps.sp) |
| comparator | u = (Vtop,n - Vtop,p) Ctotal,p / Csampling,p, the top difference referred back to the bottom plates, where offset and noise are measured | |
| latch, strobe rising | Vlatch = G (u - Vos + nstored + nchain) + nlatch, dec = Vlatch > 0 | Vos: residual offset (offset bench); G, nchain and nlatch: the chain's gain, its input noise and the latch's own input noise (noise bench); nstored is drawn once a frame when az2 opens |

Noise samples are seeded normal draws. The comparator's own input capacitance is left out of Ctotal, because
its offset and noise are referred to the bottom plates through the same division as the signal.

## Benches

| Bench | What it does |
|---|---|
| benches/adc.sp | whole ADC on transistors with the synthesised logic, one frame after reset at {vin} through 1 kohm a side; measure/frame.py gives code, code error and the power of each source |
| benches/adc_cosim.sp | the same frame with adc_analog on transistors and rtl/sar_ctrl.sv in Icarus through XSPICE d_cosim (wrapped by tb/sar_cosim.sv); the bridges load clk, rst_n and dec with the input pins of the synthesised netlist and drive every control net after its cell's delay with the ramp of that cell at ss_1p08V_m20C (doc/corners.rst, Logic in co-simulation). It holds the own rows codes_overload and codes_recovery. Its power figure leaves out the logic |
| benches/offset.sp | comparator cell behind the real switches and one 512-unit cap_cmim a side: tracks at 0.6 V, releases in the frame's order, moves the bottom plates to {vcm}, then six strobes over 1 mV around a two-frame estimate find the trip point on a 15.6 uV grid, and the last strobe's frame goes on to a 300 mV residue and a step to 0.25 LSB past the trip point; prints the residual, decided (1 when the search flipped inside its window from a settled operating point), the raw offset of each stage, G and the recovery time. `--at tight=1` reruns it with reltol and the largest step ten times smaller |
| benches/noise.sp | .noise on the comparator cell in the decision state, az0 and az1 gated by 30 nA replicas from cm1 and cm2, integrated from 500 kHz to 10 times the -3 dB band, times sqrt 2 for the stored sample, plus a latch cell's own input noise in evaluation over G |
| benches/latch.sp | latch cell reset to the bias block's vlcm through a TG of az2's size and driven through Cos2, 1 mV and 0.2 mV of both signs, reset, and a tracking gap with dec high and one with dec low, each with a 20 fC pulse on dec that a held latch must restore, loaded by a sg13g2_dfrbp_1 |
| benches/cmfb.sp | each stage's common-mode loop gain by Tian's injection between the cm and cmt pins, in tracking and in decisions (az1 on a 30 nA replica, top plates held at k (vcm - 0.6) off preamp1's cm); ngspice's transient fallback is off, so an operating point that does not converge voids the run |
| benches/startup.sp | every node at 0 V, reset held, supply ramps of 100 ns and 1 ms; each cm against the conducting operating point and the reference current against 5 to 10 uA |
| benches/adc_step.sp | two whole-ADC frames back to back with a full-scale input step between them |
| benches/cdac_caps.sp | both cdac arrays by .ac at 1 MHz, one plate driven at a time: each bit's capacitance to its top plate, the dummy's, and the top-plate wiring. The plates are driven straight from their sources, with no source impedance, because the bench reads a capacitance and not a signal path; 50 ohm in series would change the MSB's reading by about (omega R C)^2 = 3e-7 (worked by hand, not simulated) |
| model (command, model/agreement.py) | at each corner: cdac_caps, the offset bench at vcm 0.6 V and the noise bench on the corner's netlist, then the five locked DC inputs converted by the model and by five whole-ADC frames of benches/adc.sp; prints agreement_lsb, the largest code difference |
| linearity (command, model/linearity.py) | at each mismatch sample: cdac_caps with the sample's cap_cmim draw and the noise bench on nominal devices, then the model converts a ramp of 64 conversions a code and a 4096-point coherent sine at -0.5 dBFS (1021 cycles); measure/linearity.py gives histogram DNL, end-point INL, SNDR, SFDR and ENOB, and the worst code of DNL and INL |
| sar (command, tb/sar_tb.sv) | Icarus: sar_ctrl with the model on ideal figures, 75 frames with two resets in mid-frame; every phase edge against the frame table at 1 ns after each clock edge, one eoc a frame with repeated codes, code[0] against the last decision, every code against the ideal formula; prints failures and checks |
| reset (command, tb/reset_tb.sv) | Icarus: sar_ctrl with the kit's cell models from the unknown state, reset from x and from 0, three frames and a second reset; counts every output bit at x or z after the first clock edge |
| flow (command, flow/flow.py) | the stock OpenROAD flow (ORFS, platform ihp-sg13g2, CORNERS slow fast), then one OpenROAD timing session per corner with only that corner's Liberty, parasitics scaled to max RC at slow and min RC at fast, and a 5 % derate; prints the worst setup and hold slack and the routing DRC and antenna violations |

Each bench that starts from an operating point checks that no watched node moves from it while every source
is held, and fails its figure otherwise, so an operating point left unsettled by ngspice's transient
fallback is a failed run.

## Planted faults

Each patch in tests/faults/ is applied by the sign-off to a copy of the project, which is rebuilt and must
then fail the check named.

| Patch | Fault | Caught by |
|---|---|---|
| latch_tail_phase.patch | both latch tail devices on the inverted strobe, a latch that never decides | decision_time; aimed at offset_residual it is a listed miss, because equal residuals have no sigma |
| latch_sr_hold.patch | the SR latch without the device that holds dec low | decision_time, through the latch bench's 20 fC pulse on dec |
| layout_cos1_side.patch | one Cos1 unit of the drawn core wired to the other side | LVS of signoff/comparator.toml |
| cdac_msb_unit.patch | the 256-unit array rebuilt with one unit left out | dnl, through the linearity bench |
| sar_code_early.patch | the code register loaded at edge 17, one edge early | sar_bench |

## Use

The project needs `signoff`, the sign-off command on this machine, which judges every row of the
specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is
on the pending list. It also needs ngspice 45 with the kit's OSDI models, Yosys with read_slang, KLayout,
Magic and Netgen, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (found through $FLOW_HOME), and
Python 3 with numpy, scipy, pytest and klayout (matplotlib too for `make plots`). The kit is found through
$PDK_ROOT.

One conversion of a DC input on transistors at the typical corner, printing the code:

    make convert VIN=0.1

The tests, the layout, the project's own rule checks and the whole sign-off of both configurations
(signoff/banos.toml and signoff/comparator.toml), as `.ci/run` calls them:

    make check

The model and logic benches one at a time: `make model CORNER=ss_1p08V_m20C`, `make linearity`, `make sar`,
`make reset`, `make flow`. After a sign-off run, `make plots` and `make datasheet` write the datasheet's
plots and doc/datasheet.rst from build/signoff/banos/spec.

Longer runs outside CI, whose results are recorded in doc/corners.rst: `make crossings` (each block's
shortest bench at the crossings of the ranges), `make adc-vcm` (the adc bench at vcm 0.55 and 0.65 V at tt
and ss), `make fullscale-step` (two frames with a full-scale step at ss), `make midscale` (eight inputs
within 2 LSB of mid-scale at tt) and `make offset-seed` (the offset rows with 60 samples of another draw).

## Run times

The clean-clone run of `.ci/run` on commit 87ca310, on this machine's 8 cores, took 3570 s of wall time and
printed 332.0 CPU-minutes (user and system time of its children), within the 360 that a 4-core machine
gives in 90 minutes. The table splits that time by item from a poll of every process's CPU time each 0.5 s
during the same run, which misses processes shorter than 0.5 s: the poll's items add up to 330.3 minutes.
For the last 20 minutes of the run, while only the fault latch_tail_phase was running, `make offset-seed
SEED=11` ran beside it in another copy on six cores; that fault's reruns took 19.7 CPU-minutes against 19.5
in a run on commit 86ba345 that had the machine to itself.

| Item | Runs | CPU minutes |
|---|---|---|
| frames of the locked rows codes_typical, codes_corners and power, logic on transistors | 15 | 92.1 |
| model bench: its five frames at each corner, logic on transistors, and its block simulations (cdac_caps, an offset run, the noise bench) | 15 frames, 9 block runs | 96.0 |
| frames of the own rows codes_overload and codes_recovery, logic in Icarus (adc_cosim) | 8 | 6.4 |
| offset bench, 30 samples at three corners and three vcm | 270 | 82.5 |
| linearity and the fault cdac_msb_unit | 2 x 10 samples | 19.3 |
| fault latch_tail_phase on the offset rows, with its rebuild | 270 | 19.7 |
| latch bench and the faults latch_tail_phase_decision and latch_sr_hold | 3 | 6.3 |
| startup, cmfb (three vcm) and noise (both configurations) at three corners | 3, 9, 6 | 3.2 |
| sar and reset benches and the fault sar_code_early | 3 | under 0.1 |
| flow | 1 | 1.1 |
| builds, DRC, LVS and extraction, pytest, the project's rule checks and signoff itself | | 3.8 |
| sum of the poll | | 330.3 |

The costliest bench is the model bench (96.0 CPU-minutes), and a whole-ADC frame with the logic on
transistors takes 6.1 CPU-minutes on average (1.16 us of transient with a 2 ns largest step, stopped 35 ns
after eoc, one thread), against 0.8 with the logic in Icarus. The bench that holds the run longest in wall
time is the fault latch_tail_phase, whose 270 short offset runs signoff makes one after another (21 minutes).
The frames of the locked rows and of the model bench hold 188 of the 332 minutes, and stay on transistor
logic so that a slip of the synthesised netlist at a corner still shows. KLU finds no operating point in the
whole-ADC decks (doc/failures.rst), so they keep Sparse 1.3.
