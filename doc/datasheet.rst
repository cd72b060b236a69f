Datasheet
=========

Banos is a 10-bit, 1 MS/s differential SAR ADC on IHP SG13G2 with Vcm-based switching of a
binary cap_cmim DAC and a comparator that cancels its own offset by output offset storage.
Every figure below is from ``.ci/run on a clean clone of 87ca310, signoff run signoff/banos.toml`` and was written by doc/datasheet.py. Circuit figures
are from ngspice 45 on the kit's models, model figures from the real-number SystemVerilog model in
Icarus with its figures taken from block simulations at the same corner, and logic figures from
Icarus and OpenROAD. The source column names what was simulated.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - vinp, vinn
     - in
     - 0.3 to 0.9 V
     - input, 1.2 V differential full scale, common mode 0.6 V
   * - vcm
     - in
     - 0.55 to 0.65 V
     - bottom-plate mid level
   * - vrefp, vrefn
     - in
     - 0.9 V, 0.3 V
     - DAC references
   * - clk
     - in
     - 20 MHz
     - 20 cycles a conversion, 1 MS/s
   * - rst_n
     - in
     - 
     - asynchronous assert, synchronous release; holds tracking
   * - code[9:0]
     - out
     - 
     - offset binary, 512 just above vinp = vinn, held for one frame
   * - eoc
     - out
     - 
     - high for cycle 18 of every frame, as the new code appears
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     - sg13_lv devices, -20 to 85 C

One LSB is 1.2 V / 1024 = 1.172 mV. The ideal code of a differential input Vd is
floor(Vd / LSB) + 512, clipped to 0 and 1023.

Frame
-----

A conversion is 20 clock cycles. Edge n is the rising edge of cycle n, and n.5 its falling edge.

.. list-table::
   :header-rows: 1

   * - Edge
     - Event
   * - 18 of the last frame
     - tracking: tg, az0, az1, az2 closed, bottom plates follow the input
   * - 6
     - az1 opens: preamp1's output offset held on Cos1
   * - 6.5
     - az2 opens: preamp2's output offset held on Cos2
   * - 7
     - az0 opens: sampling instant
   * - 7.5
     - tg opens
   * - 8
     - bottom plates to vcm
   * - 8.5 + k
     - latch strobe for decision k, 0 (MSB) to 9
   * - 9 + k
     - decision k taken, the next bit's capacitors switched
   * - 18
     - code register loaded, eoc high, tracking again

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
   * - bpswitch
     - one bit's bottom-plate switches: input and vcm transmission gates, vrefp pmos, vrefn nmos
   * - cdac
     - one side's binary cap_cmim array, 256 to 1 units and a dummy, 2 x 2 um units
   * - comparator
     - az0 switches, two current-reuse inverter preamplifiers with resistive CMFB, output offset storage on Cos1 and Cos2, the latch; drawn and extracted
   * - latch
     - strong-arm latch with dynamic output inverters and an SR latch; drawn and extracted
   * - bias
     - constant-gm reference for both preamplifier tails, with start-up
   * - sar_ctrl
     - frame counter, phases, strobe clock gate, SAR and code registers; synthesised onto the kit's cells

Results
-------

Each row is the specification's, with its worst figure over the corners, inputs and samples that
the row names, the place of that figure, and the range of every figure of the row.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Range
     - Source
   * - Residual comparator offset after cancellation, sigma, Vcm 0.55 to 0.65 V
     - at most 0.4
     - 0.1545 mV
     - ss_1p08V_m20C vcm=0.65, sigma of 30 samples
     - 0.09065 to 0.1545
     - extracted comparator core and latch
   * - Residual comparator offset after cancellation, sigma (stretch)
     - at most 0.2 (stretch)
     - 0.1545 mV
     - ss_1p08V_m20C vcm=0.65, sigma of 30 samples
     - 0.09065 to 0.1545
     - extracted comparator core and latch
   * - Comparator offset before cancellation, sigma (printed, not held)
     - printed only (stretch)
     - 0.8815 mV
     - ff_1p32V_85C vcm=0.65, sigma of 30 samples
     - 0.7722 to 0.8815
     - extracted comparator core and latch
   * - Comparator input noise, an estimate from .noise
     - at most 250
     - 87.94 uV
     - ss_1p08V_m20C
     - 67.11 to 87.94
     - extracted comparator core and latch
   * - Latch decision time at 1 mV latch input, slow and cold
     - at most 8
     - 4.7 ns
     - ss_1p08V_m20C
     - 4.7 to 4.7
     - extracted latch
   * - Preamplifier common-mode loop phase margin, each stage, in tracking and in decisions
     - at least 60
     - 63.46 deg
     - ss_1p08V_m20C vcm=0.65
     - 63.46 to 66.29
     - extracted comparator core and latch
   * - Preamplifier common-mode start-up, from vdd at 90 % to within 10 mV of the operating point
     - at most 1000
     - 595.3 ns
     - ss_1p08V_m20C
     - 310 to 595.3
     - extracted comparator core and latch, schematic bias
   * - Whole ADC on transistors, five DC inputs, code error at typical
     - at most 1
     - 0.5613 LSB
     - tt_1p20V_27C vin=0.0011
     - 0.2573 to 0.5613
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - Whole ADC on transistors, five DC inputs, code error at every corner
     - at most 2
     - 0.5613 LSB
     - tt_1p20V_27C vin=0.0011
     - 0.2573 to 0.5613
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - Total power from supply and references, 1 MS/s
     - at most 500
     - 200.1 uW
     - tt_1p20V_27C vin=0.2587
     - 199.3 to 200.1
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - Peak |DNL| on the model, kit cap_cmim matching, ten seeded draws
     - at most 0.5
     - 0.1875 LSB
     - tt_1p20V_27C sample 8
     - 0.1249 to 0.1875
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - Peak |INL| on the model, kit cap_cmim matching, ten seeded draws
     - at most 1
     - 0.25 LSB
     - tt_1p20V_27C sample 7
     - 0.1438 to 0.25
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - SNDR on the model (stretch)
     - at least 59 (stretch)
     - 60.87 dB
     - tt_1p20V_27C sample 7
     - 60.87 to 61.18
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - Model codes against transistor codes, five DC inputs
     - at most 1
     - 0 LSB
     - tt_1p20V_27C
     - 0 to 0
     - model against transistors: figures from the extracted core and the DAC schematic
   * - SAR control self-checking bench around the model, failed checks
     - at most 0
     - 0
     - tt_1p20V_27C
     - 0 to 0
     - RTL of sar_ctrl with the model, Icarus
   * - SAR control self-checking bench, checks made
     - at least 1
     - 6.126e+04
     - tt_1p20V_27C
     - 6.126e+04 to 6.126e+04
     - RTL of sar_ctrl with the model, Icarus
   * - SAR control reset test in Icarus, unknown outputs after reset
     - at most 0
     - 0
     - tt_1p20V_27C
     - 0 to 0
     - RTL of sar_ctrl with the kit's cell models, Icarus
   * - SAR logic after the stock OpenROAD flow, worst setup and hold slack at the slow and fast corners, 5% derate
     - at least 0
     - 0.1286 ns
     - tt_1p20V_27C
     - 0.1286 to 0.1286
     - sar_ctrl routed by the stock OpenROAD flow, slow and fast Liberty
   * - SAR logic after the stock OpenROAD flow, routing and antenna violations
     - at most 0
     - 0
     - tt_1p20V_27C
     - 0 to 0
     - sar_ctrl routed by the stock OpenROAD flow, slow and fast Liberty
   * - Whole ADC, analog blocks on transistors and the logic in Icarus, 1.5 LSB either side of +-0.3 V, code error at the slow cold corner
     - at most 2
     - 0.036 LSB
     - ss_1p08V_m20C vin=-0.3018
     - 0.036 to 0.036
     - schematic
   * - Whole ADC, analog blocks on transistors and the logic in Icarus, 0.25 LSB either side of the code edge at +-0.3 V, code error at the slow cold corner
     - at most 0.5
     - 0.25 LSB
     - ss_1p08V_m20C vin=-0.300293
     - 0.25 to 0.25
     - schematic
   * - Offset search decided inside its window, from a settled operating point, at every sample
     - at least 1
     - 1
     - tt_1p20V_27C vcm=0.55, mean of 30 samples
     - 1 to 1
     - extracted comparator core and latch

Rows with no figure in this run: none.

Power
-----

Mean over the 5 adc frames at tt_1p20V_27C of ``.ci/run on a clean clone of 87ca310, signoff run signoff/banos.toml``, each source's frame
average of abs(v i), so that a reference which sinks charge counts as a cost. The clock and
reset sources drive the logic's inputs through 50 ohm, and what they deliver is counted.

.. list-table::
   :header-rows: 1

   * - Source
     - Power (uW)
   * - vdd
     - 194
   * - vrefp
     - 0.704
   * - vrefn
     - 0.237
   * - vcm
     - 0.152
   * - clk
     - 4.22
   * - rst
     - 0.00894
   * - total
     - 199.7

Noise
-----

The noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. The noise bench takes the preamplifier chain's output noise
around the decision state over its mid-band gain, counts it twice (once stored, once at the
decision), and adds the lone latch's own input noise at its balanced point over the chain's
gain. The model draws the same three terms as seeded normal samples.

Plots
-----

DNL and INL of the model (end-point INL), one mismatch sample of the DAC at tt_1p20V_27C:

.. image:: linearity.png

Output spectrum of the model, same sample, coherent sine at -0.5 dBFS, 4096 points:

.. image:: spectrum.png

Residual offset after cancellation over the mismatch samples of the extracted core, vcm 0.6 V:

.. image:: offset.png

The comparator core as drawn:

.. image:: layout.png

Every figure
------------

.. list-table::
   :header-rows: 1

   * - Row
     - Where
     - Value
     - Source
   * - offset_residual
     - tt_1p20V_27C vcm=0.55, sigma of 30 samples
     - 0.10727 mV
     - extracted comparator core and latch
   * - offset_residual
     - tt_1p20V_27C vcm=0.6, sigma of 30 samples
     - 0.11044 mV
     - extracted comparator core and latch
   * - offset_residual
     - tt_1p20V_27C vcm=0.65, sigma of 30 samples
     - 0.1164 mV
     - extracted comparator core and latch
   * - offset_residual
     - ss_1p08V_m20C vcm=0.55, sigma of 30 samples
     - 0.090649 mV
     - extracted comparator core and latch
   * - offset_residual
     - ss_1p08V_m20C vcm=0.6, sigma of 30 samples
     - 0.098533 mV
     - extracted comparator core and latch
   * - offset_residual
     - ss_1p08V_m20C vcm=0.65, sigma of 30 samples
     - 0.1545 mV
     - extracted comparator core and latch
   * - offset_residual
     - ff_1p32V_85C vcm=0.55, sigma of 30 samples
     - 0.14097 mV
     - extracted comparator core and latch
   * - offset_residual
     - ff_1p32V_85C vcm=0.6, sigma of 30 samples
     - 0.14165 mV
     - extracted comparator core and latch
   * - offset_residual
     - ff_1p32V_85C vcm=0.65, sigma of 30 samples
     - 0.15061 mV
     - extracted comparator core and latch
   * - offset_residual_stretch
     - tt_1p20V_27C vcm=0.55, sigma of 30 samples
     - 0.10727 mV
     - extracted comparator core and latch
   * - offset_residual_stretch
     - tt_1p20V_27C vcm=0.6, sigma of 30 samples
     - 0.11044 mV
     - extracted comparator core and latch
   * - offset_residual_stretch
     - tt_1p20V_27C vcm=0.65, sigma of 30 samples
     - 0.1164 mV
     - extracted comparator core and latch
   * - offset_residual_stretch
     - ss_1p08V_m20C vcm=0.55, sigma of 30 samples
     - 0.090649 mV
     - extracted comparator core and latch
   * - offset_residual_stretch
     - ss_1p08V_m20C vcm=0.6, sigma of 30 samples
     - 0.098533 mV
     - extracted comparator core and latch
   * - offset_residual_stretch
     - ss_1p08V_m20C vcm=0.65, sigma of 30 samples
     - 0.1545 mV
     - extracted comparator core and latch
   * - offset_residual_stretch
     - ff_1p32V_85C vcm=0.55, sigma of 30 samples
     - 0.14097 mV
     - extracted comparator core and latch
   * - offset_residual_stretch
     - ff_1p32V_85C vcm=0.6, sigma of 30 samples
     - 0.14165 mV
     - extracted comparator core and latch
   * - offset_residual_stretch
     - ff_1p32V_85C vcm=0.65, sigma of 30 samples
     - 0.15061 mV
     - extracted comparator core and latch
   * - offset_raw
     - tt_1p20V_27C vcm=0.55, sigma of 30 samples
     - 0.81789 mV
     - extracted comparator core and latch
   * - offset_raw
     - tt_1p20V_27C vcm=0.6, sigma of 30 samples
     - 0.82755 mV
     - extracted comparator core and latch
   * - offset_raw
     - tt_1p20V_27C vcm=0.65, sigma of 30 samples
     - 0.83877 mV
     - extracted comparator core and latch
   * - offset_raw
     - ss_1p08V_m20C vcm=0.55, sigma of 30 samples
     - 0.77221 mV
     - extracted comparator core and latch
   * - offset_raw
     - ss_1p08V_m20C vcm=0.6, sigma of 30 samples
     - 0.80129 mV
     - extracted comparator core and latch
   * - offset_raw
     - ss_1p08V_m20C vcm=0.65, sigma of 30 samples
     - 0.87254 mV
     - extracted comparator core and latch
   * - offset_raw
     - ff_1p32V_85C vcm=0.55, sigma of 30 samples
     - 0.86173 mV
     - extracted comparator core and latch
   * - offset_raw
     - ff_1p32V_85C vcm=0.6, sigma of 30 samples
     - 0.8637 mV
     - extracted comparator core and latch
   * - offset_raw
     - ff_1p32V_85C vcm=0.65, sigma of 30 samples
     - 0.88147 mV
     - extracted comparator core and latch
   * - noise
     - tt_1p20V_27C
     - 67.106 uV
     - extracted comparator core and latch
   * - noise
     - ss_1p08V_m20C
     - 87.944 uV
     - extracted comparator core and latch
   * - noise
     - ff_1p32V_85C
     - 78.669 uV
     - extracted comparator core and latch
   * - decision_time
     - ss_1p08V_m20C
     - 4.7002 ns
     - extracted latch
   * - cmfb_phase_margin
     - tt_1p20V_27C vcm=0.55
     - 66.185 deg
     - extracted comparator core and latch
   * - cmfb_phase_margin
     - tt_1p20V_27C vcm=0.6
     - 65.65 deg
     - extracted comparator core and latch
   * - cmfb_phase_margin
     - tt_1p20V_27C vcm=0.65
     - 64 deg
     - extracted comparator core and latch
   * - cmfb_phase_margin
     - ss_1p08V_m20C vcm=0.55
     - 66.058 deg
     - extracted comparator core and latch
   * - cmfb_phase_margin
     - ss_1p08V_m20C vcm=0.6
     - 64.812 deg
     - extracted comparator core and latch
   * - cmfb_phase_margin
     - ss_1p08V_m20C vcm=0.65
     - 63.463 deg
     - extracted comparator core and latch
   * - cmfb_phase_margin
     - ff_1p32V_85C vcm=0.55
     - 66.29 deg
     - extracted comparator core and latch
   * - cmfb_phase_margin
     - ff_1p32V_85C vcm=0.6
     - 65.631 deg
     - extracted comparator core and latch
   * - cmfb_phase_margin
     - ff_1p32V_85C vcm=0.65
     - 63.726 deg
     - extracted comparator core and latch
   * - cmfb_startup
     - tt_1p20V_27C
     - 367.16 ns
     - extracted comparator core and latch, schematic bias
   * - cmfb_startup
     - ss_1p08V_m20C
     - 595.31 ns
     - extracted comparator core and latch, schematic bias
   * - cmfb_startup
     - ff_1p32V_85C
     - 310.05 ns
     - extracted comparator core and latch, schematic bias
   * - codes_typical
     - tt_1p20V_27C vin=-0.5213
     - 0.34267 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_typical
     - tt_1p20V_27C vin=-0.2602
     - 0.53733 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_typical
     - tt_1p20V_27C vin=0.0011
     - 0.56133 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_typical
     - tt_1p20V_27C vin=0.2587
     - 0.25733 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_typical
     - tt_1p20V_27C vin=0.5228
     - 0.37733 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - tt_1p20V_27C vin=-0.5213
     - 0.34267 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - tt_1p20V_27C vin=-0.2602
     - 0.53733 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - tt_1p20V_27C vin=0.0011
     - 0.56133 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - tt_1p20V_27C vin=0.2587
     - 0.25733 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - tt_1p20V_27C vin=0.5228
     - 0.37733 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - ss_1p08V_m20C vin=-0.5213
     - 0.34267 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - ss_1p08V_m20C vin=-0.2602
     - 0.53733 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - ss_1p08V_m20C vin=0.0011
     - 0.56133 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - ss_1p08V_m20C vin=0.2587
     - 0.25733 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - ss_1p08V_m20C vin=0.5228
     - 0.37733 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - ff_1p32V_85C vin=-0.5213
     - 0.34267 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - ff_1p32V_85C vin=-0.2602
     - 0.53733 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - ff_1p32V_85C vin=0.0011
     - 0.56133 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - ff_1p32V_85C vin=0.2587
     - 0.25733 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - codes_corners
     - ff_1p32V_85C vin=0.5228
     - 0.37733 LSB
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - power
     - tt_1p20V_27C vin=-0.5213
     - 199.26 uW
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - power
     - tt_1p20V_27C vin=-0.2602
     - 199.98 uW
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - power
     - tt_1p20V_27C vin=0.0011
     - 199.58 uW
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - power
     - tt_1p20V_27C vin=0.2587
     - 200.1 uW
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - power
     - tt_1p20V_27C vin=0.5228
     - 199.37 uW
     - transistors: extracted core, schematic DAC, switches, bias, synthesised logic
   * - dnl
     - tt_1p20V_27C sample 1
     - 0.12495 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - dnl
     - tt_1p20V_27C sample 2
     - 0.15625 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - dnl
     - tt_1p20V_27C sample 3
     - 0.12505 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - dnl
     - tt_1p20V_27C sample 4
     - 0.125 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - dnl
     - tt_1p20V_27C sample 5
     - 0.15622 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - dnl
     - tt_1p20V_27C sample 6
     - 0.14065 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - dnl
     - tt_1p20V_27C sample 7
     - 0.17188 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - dnl
     - tt_1p20V_27C sample 8
     - 0.1875 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - dnl
     - tt_1p20V_27C sample 9
     - 0.14065 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - dnl
     - tt_1p20V_27C sample 10
     - 0.14061 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - inl
     - tt_1p20V_27C sample 1
     - 0.18011 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - inl
     - tt_1p20V_27C sample 2
     - 0.20312 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - inl
     - tt_1p20V_27C sample 3
     - 0.19663 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - inl
     - tt_1p20V_27C sample 4
     - 0.1875 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - inl
     - tt_1p20V_27C sample 5
     - 0.1506 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - inl
     - tt_1p20V_27C sample 6
     - 0.18673 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - inl
     - tt_1p20V_27C sample 7
     - 0.25 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - inl
     - tt_1p20V_27C sample 8
     - 0.21875 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - inl
     - tt_1p20V_27C sample 9
     - 0.1438 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - inl
     - tt_1p20V_27C sample 10
     - 0.16547 LSB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - sndr_stretch
     - tt_1p20V_27C sample 1
     - 61.175 dB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - sndr_stretch
     - tt_1p20V_27C sample 2
     - 61.121 dB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - sndr_stretch
     - tt_1p20V_27C sample 3
     - 61.055 dB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - sndr_stretch
     - tt_1p20V_27C sample 4
     - 61.116 dB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - sndr_stretch
     - tt_1p20V_27C sample 5
     - 61.167 dB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - sndr_stretch
     - tt_1p20V_27C sample 6
     - 61.109 dB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - sndr_stretch
     - tt_1p20V_27C sample 7
     - 60.874 dB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - sndr_stretch
     - tt_1p20V_27C sample 8
     - 61.006 dB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - sndr_stretch
     - tt_1p20V_27C sample 9
     - 61.175 dB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - sndr_stretch
     - tt_1p20V_27C sample 10
     - 61.096 dB
     - model: DAC schematic by .ac at the sample's draw, comparator noise from the extracted core
   * - model_agreement
     - tt_1p20V_27C
     - 0 LSB
     - model against transistors: figures from the extracted core and the DAC schematic
   * - model_agreement
     - ss_1p08V_m20C
     - 0 LSB
     - model against transistors: figures from the extracted core and the DAC schematic
   * - model_agreement
     - ff_1p32V_85C
     - 0 LSB
     - model against transistors: figures from the extracted core and the DAC schematic
   * - sar_bench
     - tt_1p20V_27C
     - 0
     - RTL of sar_ctrl with the model, Icarus
   * - sar_bench_checks
     - tt_1p20V_27C
     - 61263
     - RTL of sar_ctrl with the model, Icarus
   * - sar_reset
     - tt_1p20V_27C
     - 0
     - RTL of sar_ctrl with the kit's cell models, Icarus
   * - flow_slack
     - tt_1p20V_27C
     - 0.1286 ns
     - sar_ctrl routed by the stock OpenROAD flow, slow and fast Liberty
   * - flow_violations
     - tt_1p20V_27C
     - 0
     - sar_ctrl routed by the stock OpenROAD flow, slow and fast Liberty
   * - codes_overload
     - ss_1p08V_m20C vin=-0.3018
     - 0.036 LSB
     - schematic
   * - codes_overload
     - ss_1p08V_m20C vin=-0.2982
     - 0.036 LSB
     - schematic
   * - codes_overload
     - ss_1p08V_m20C vin=0.2982
     - 0.036 LSB
     - schematic
   * - codes_overload
     - ss_1p08V_m20C vin=0.3018
     - 0.036 LSB
     - schematic
   * - codes_recovery
     - ss_1p08V_m20C vin=-0.300293
     - 0.24997 LSB
     - schematic
   * - codes_recovery
     - ss_1p08V_m20C vin=-0.299707
     - 0.24997 LSB
     - schematic
   * - codes_recovery
     - ss_1p08V_m20C vin=0.299707
     - 0.24997 LSB
     - schematic
   * - codes_recovery
     - ss_1p08V_m20C vin=0.300293
     - 0.24997 LSB
     - schematic
   * - offset_decided
     - tt_1p20V_27C vcm=0.55, mean of 30 samples
     - 1
     - extracted comparator core and latch
   * - offset_decided
     - tt_1p20V_27C vcm=0.6, mean of 30 samples
     - 1
     - extracted comparator core and latch
   * - offset_decided
     - tt_1p20V_27C vcm=0.65, mean of 30 samples
     - 1
     - extracted comparator core and latch
   * - offset_decided
     - ss_1p08V_m20C vcm=0.55, mean of 30 samples
     - 1
     - extracted comparator core and latch
   * - offset_decided
     - ss_1p08V_m20C vcm=0.6, mean of 30 samples
     - 1
     - extracted comparator core and latch
   * - offset_decided
     - ss_1p08V_m20C vcm=0.65, mean of 30 samples
     - 1
     - extracted comparator core and latch
   * - offset_decided
     - ff_1p32V_85C vcm=0.55, mean of 30 samples
     - 1
     - extracted comparator core and latch
   * - offset_decided
     - ff_1p32V_85C vcm=0.6, mean of 30 samples
     - 1
     - extracted comparator core and latch
   * - offset_decided
     - ff_1p32V_85C vcm=0.65, mean of 30 samples
     - 1
     - extracted comparator core and latch
