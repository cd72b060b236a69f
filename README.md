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

RESULTS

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
| benches/offset.sp | comparator cell behind the real switches and one 512-unit cap_cmim a side: tracks at 0.6 V, releases in the frame's order, moves the bottom plates to {vcm}, then an 8-strobe search around a two-frame estimate finds the trip point; prints the residual, the raw offset of each stage, G and the recovery from a 300 mV residue |
| benches/noise.sp | .noise on the comparator cell in the decision state, az0 and az1 gated by 30 nA replicas from cm1 and cm2, integrated from 500 kHz to 10 times the -3 dB band, times sqrt 2 for the stored sample, plus a latch cell's own input noise in evaluation over G |
| benches/latch.sp | latch cell reset to the bias block's vlcm through a TG of az2's size and driven through Cos2, 1 mV and 0.2 mV of both signs, reset and tracking cycles, loaded by a sg13g2_dfrbp_1 |
| benches/cmfb.sp | each stage's common-mode loop gain by Tian's injection between the cm and cmt pins, in tracking and in decisions (az1 on a 30 nA replica, top plates held at k (vcm - 0.6) off preamp1's cm) |
| benches/startup.sp | every node at 0 V, reset held, supply ramps of 100 ns and 1 ms; each cm against the conducting operating point and the reference current against 5 to 10 uA |
| benches/adc_step.sp | two whole-ADC frames back to back with a full-scale input step between them |

Each bench that starts from an operating point checks that no watched node moves from it while every source
is held, and fails its figure otherwise, so an operating point left unsettled by ngspice's transient
fallback is a failed run.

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

RUNTIMES
