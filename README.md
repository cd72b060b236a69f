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

Every row below was simulated in ngspice 45 on the kit's models by the run of `.ci/run` on a clean clone
of commit 2adadbe (`signoff run signoff/banos.toml`, SIGNOFF OPEN, where the open items are the rows not
built yet (DNL, INL, model agreement, the SAR bench, the reset test and the flow) and one listed fault miss,
and `signoff run signoff/comparator.toml`, SIGNOFF PASS). The comparator and the latch are
their Magic extractions (the comparator's with its parallel fingers merged), the rest are schematics with
estimated wire loads. Offsets are the sigma of 30 fixed-seed mismatch samples at each corner and vcm.

| Row | Limit | Result | Worst at | Source, bench |
|---|---|---|---|---|
| Residual comparator offset after cancellation, sigma, vcm 0.55 to 0.65 V | 0.4 mV (stretch 0.2) | 0.108 mV (0.073 to 0.108) | ff_1p32V_85C, vcm 0.55 V | extracted, offset |
| Offset before cancellation, sigma (printed only) | | 0.66 to 0.74 mV | | extracted, offset |
| Offset searches that decided from a settled operating point (own row offset_decided) | every sample | 30 of 30 at every corner and vcm | | extracted, offset |
| Comparator input noise, estimate from .noise, latch term included | 250 uV | 87.6 uV (60.9 to 87.6) | ss_1p08V_m20C | extracted, noise |
| Latch decision time at 1 mV, every reset, tracking and hold check passed | 8 ns | 4.70 ns (5.10 ns at 0.2 mV) | ss_1p08V_m20C | extracted latch, latch |
| CMFB loop phase margin, both stages, tracking and decisions | 60 deg | 67.3 deg (67.3 to 71.9) | tt_1p20V_27C, vcm 0.65 V | extracted, cmfb |
| CMFB start-up from 0 V, 100 ns and 1 ms supply ramps | 1000 ns | 595 ns (310 to 595) | ss_1p08V_m20C | extracted, startup |
| Code error at typical, five DC inputs | 1 LSB | 0.561 LSB | tt_1p20V_27C, vin 0.0011 V | extracted core, adc |
| Code error at every corner, five DC inputs | 2 LSB | 0.561 LSB | every corner, vin 0.0011 V | extracted core, adc |
| Code error 1.5 LSB either side of +-0.3 V (own row codes_overload) | 2 LSB | 0.036 LSB, every code ideal | ss_1p08V_m20C | extracted core, adc |
| Code error 0.25 LSB from the code edge at +-0.3 V (own row codes_recovery) | 0.5 LSB | 0.250 LSB, both codes ideal | ss_1p08V_m20C | extracted core, adc |
| Power from supply, references, clock and reset, 1 MS/s | 500 uW | 199.8 uW | tt_1p20V_27C, vin 0.2587 V | extracted core, adc |
| Comparator input noise on the drawn core (signoff/comparator.toml, SIGNOFF PASS with DRC, LVS and extraction) | 250 uV | 87.5 uV (61.2 to 87.5) | ss_1p08V_m20C | extracted per finger, noise |
| DNL, INL, SNDR on the model, model agreement | | not built yet | | |
| SAR bench, reset test, flow slack and violations | | not built yet | | |

The codes at every corner are 67, 290, 513, 732 and 958 for the five inputs, against the ideal 67, 289, 512,
732 and 958: the drawn core's systematic offset (about -0.2 mV at vcm 0.6 V) moves the two inputs that lie
closest to a code edge by one code. The power is 194.5 uW from vdd, 0.74 uW from vrefp, 0.25 uW from vrefn,
0.07 uW from vcm and 4.22 uW from the clock source, each counted as a cost whichever way its charge flows.
The gate-to-gate gain G is 33.0, 39.3 and 43.0 at ff, tt and ss on the merged extraction (noise bench).
With 60 samples of another seed (`make offset-seed`, doc/corners.rst) the residual sigma is at most
0.128 mV (ff), but 3 of the 540 runs lost their recovery frame after the search, which is an open item.

Rows that are not met or not built yet are listed, with their reasons, in `signoff/pending`, which
`.ci/run` prints. The datasheet (doc/datasheet.rst) lists every figure with its run, corner and source,
doc/corners.rst the crossings and the long sweeps, and doc/design_review.rst the review findings with the
runs that cover them.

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
| blocks/adc.sp | top level: sar_ctrl netlist, bias, comparator, two cdac, 20 bpswitch |
| rtl/sar_ctrl.sv | SAR control; rtl/synth.tcl and rtl/spice_netlist.py write build/rtl/sar_ctrl.spice |
| layout/comparator.py, layout/latch.py | the drawn core on the kit's PCells; `make layout` writes build/layout/comparator.gds and latch.gds |
| layout/merge_fingers.py | writes the comparator's extraction with parallel fingers merged, which the converter's benches simulate |
| layout/rules.py | the project's own measurement of LU.b and the wide-metal spacing rules on a GDS |

## Benches

| Bench | What it does |
|---|---|
| benches/adc.sp | whole ADC on transistors with the synthesised logic, one frame after reset at {vin} through 1 kohm a side; measure/frame.py gives code, code error and the power of each source |
| benches/offset.sp | comparator cell behind the real switches and one 512-unit cap_cmim a side: tracks at 0.6 V, releases in the frame's order, moves the bottom plates to {vcm}, then an 8-strobe search around a two-frame estimate finds the trip point; prints the residual, decided (1 when the search flipped inside its window from a settled operating point), the raw offset of each stage, G and the recovery from a 300 mV residue |
| benches/noise.sp | .noise on the comparator cell in the decision state, az0 and az1 gated by 30 nA replicas from cm1 and cm2, integrated from 500 kHz to 10 times the -3 dB band, times sqrt 2 for the stored sample, plus a latch cell's own input noise in evaluation over G |
| benches/latch.sp | latch cell reset to the bias block's vlcm through a TG of az2's size and driven through Cos2, 1 mV and 0.2 mV of both signs, reset, and a tracking gap with dec high and one with dec low, each with a 20 fC pulse on dec that a held latch must restore, loaded by a sg13g2_dfrbp_1 |
| benches/cmfb.sp | each stage's common-mode loop gain by Tian's injection between the cm and cmt pins, in tracking and in decisions (az1 on a 30 nA replica, top plates held at k (vcm - 0.6) off preamp1's cm); ngspice's transient fallback is off, so an operating point that does not converge voids the run |
| benches/startup.sp | every node at 0 V, reset held, supply ramps of 100 ns and 1 ms; each cm against the conducting operating point and the reference current against 5 to 10 uA |
| benches/adc_step.sp | two whole-ADC frames back to back with a full-scale input step between them |

Each bench that starts from an operating point checks that no watched node moves from it while every source
is held, and fails its figure otherwise, so an operating point left unsettled by ngspice's transient
fallback is a failed run.

## Planted faults

Each patch in tests/faults/ is applied by the sign-off to a copy of the project, which is rebuilt and must
then fail the check named.

| Patch | Fault | Caught by |
|---|---|---|
| latch_tail_phase.patch | both latch tail devices on the inverted strobe, a latch that never decides | offset_decided and decision_time; aimed at offset_residual it is a listed miss, because equal residuals have no sigma |
| latch_sr_hold.patch | the SR latch without the device that holds dec low | decision_time, through the latch bench's 20 fC pulse on dec |
| layout_cos1_side.patch | one Cos1 unit of the drawn core wired to the other side | LVS of signoff/comparator.toml |

## Use

The project needs `signoff`, the sign-off command on this machine, which judges every row of the
specification. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is
on the pending list. It also needs ngspice 45 with the kit's OSDI models, Yosys with read_slang, KLayout,
Magic and Netgen, and Python 3 with numpy, scipy, pytest and klayout. The kit is found through $PDK_ROOT.

One conversion of a DC input on transistors at the typical corner, printing the code:

    make convert VIN=0.1

The tests, the layout, the project's own rule checks and the whole sign-off of both configurations
(signoff/banos.toml and signoff/comparator.toml), as `.ci/run` calls them:

    make check

Longer runs outside CI, whose results are recorded in doc/corners.rst: `make crossings` (each block's
shortest bench at the crossings of the ranges), `make adc-vcm` (the adc bench at vcm 0.55 and 0.65 V at tt
and ss), `make fullscale-step` (two frames with a full-scale step at ss), `make midscale` (eight inputs
within 2 LSB of mid-scale at tt) and `make offset-seed` (the offset rows with 60 samples of another draw).

## Run times

One whole-ADC frame on the extracted core (1.16 us of transient with a 2 ns largest step, one thread) takes
about 6.2 CPU minutes. One offset sample (two gain frames, eight search frames and the recovery frame) takes
25 s on the merged-finger extraction of the comparator, against 69 s on Magic's per-finger netlist and 20 s on
the schematic. The clean-clone run of `.ci/run` on commit 2adadbe took 2684 s (45 minutes) of wall time on
8 cores, 1983 s of it in the converter's rows (270 offset samples and 21 whole-ADC frames) and 669 s in its
four planted faults. The aim of 30 minutes is missed by 15 minutes, because an extracted offset sample costs
25 s where a schematic one cost 20 s, a frame costs 6.2 CPU minutes and the whole-ADC bench holds 21 runs,
and because each of the two faults aimed at the offset rows rebuilds the extraction and runs the offset
bench again.
