# kompensation-adc

kompensation-adc is an 8-bit, 3 MS/s successive-approximation ADC for the column read-out of an
analog in-memory-compute array on SKY130. Dozens of these converters sit at bitline pitch, so
each one is small, slow enough to be simple, and matched well enough that its offset does not
limit the array's accuracy.

The DAC is a capacitor-resistor segmented array. A binary array of 32 cap_mim_m3_1 units (16, 8,
4, 2 and 1 units) resolves the five MSBs and samples the input on its bottom plates, and a 3-bit
res_high_po string drives one more unit to give the three LSBs. The 28 dummy units of the ring
around the array are joined as top_replica, which the comparator sees on its inverting input. It
samples vcm through an exact copy of the top-plate gate at the same edge, so the gate's charge
injection, vcm's noise and the comparator's kickback reach both inputs alike. One conversion
takes ten cycles of a 30 MHz clock: two to sample and eight bit trials. With calibrate high at a
reset release, the controller first sets an offset trim on top_replica through the column's own
source (Calibrated mode below).

```
            vin (via 1 kohm)  vref   vcm                      ibias
               |               |      |                         |
      +--------+---------------+------+---------+          +----+----+
      |  cap_dac                                |          |  bias   |
      |  16C 8C 4C 2C 1C  1C(sub)   top switch  |          +----+----+
      |  bottom-plate TGs   replica  to vcm     |               | vbn
      |  offset trim on top_replica  <- trim    |               |
      +--+------------------+------------+------+               |
         | sub              | top        | top_replica   +------+-------+
      +--+------+           +------------)-------------->| comparator   |
      |  rdac   |                        +-------------->| preamp+latch |
      | 8R + mux|                                        | + SR latch   |
      +--+------+                                        +------+-------+
         | tap_en[7:0]                                          | comp
      +--+------------------------------------------------------+-------+
      |  sar_logic (sky130_fd_sc_hd)                      <- calibrate  |
      |  sample  top_en  ref_en[4:0]  gnd_en[4:0]  sub_en  tap_en[7:0]  |
      |  strobe_hold  trim[6:0]                                         |
      +------------------------------+-----------------------------------+
                                     | data[7:0], ready
```

## Results

cap_dac and comparator are drawn (layout/), pass DRC and LVS in their own configurations, and
every converter bench simulates their extracted netlists with the kit's models. rdac and bias
are simulated from their schematics with estimated wire loads, and the synthesised controller
as kit cells from their extracted layouts. DNL, INL and SNDR come from the real-number model,
whose parameters each draw simulates on that same netlist. The Source column says which. Each
figure names its run in the last column, and the commands were run from the project root at the
commit given.

| Row | Limit | tt | ss_1v71_m40C | ff_1v89_85C | Source | Status | Run |
|---|---|---|---|---|---|---|---|
| Code error, twelve DC inputs, untrimmed, LSB (dc_code_error_typ, dc_code_error) | at most 1.5 | 0 | 0 | 0 | extracted core | met | N |
| Power at 3 MS/s, uW (power) | at most 200 at tt | 128.4 | 114.4 | 146.9 | extracted core | met | N |
| DNL, worst of 100 draws, LSB (dnl) | at most 0.5 | 0.218 | 0.218 | 0.229 | model | met | N |
| INL, worst of 100 draws, LSB (inl) | at most 0.5 | 0.205 | 0.184 | 0.201 | model | met | N |
| SNDR, least of 100 draws, dB (sndr, stretch) | at least 47 | 49.03 | 49.22 | 48.85 | model, noise estimated | met | N |
| DNL of the draw without mismatch, LSB (own row dnl_nominal) | at most 0.25 | 0.156 | 0.140 | 0.189 | model | met | N |
| Model against transistors, twelve DC inputs, LSB (model_agreement) | at most 1 | 0 | 0 | 0 | model and extracted core | met | N |
| Model against transistors, comparator input at all 96 strobes, LSB at the input (own row strobe_difference) | at most 0.2 | 0.142 | 0.114 | 0.151 | model and extracted core | met | N |
| The same at the strobes within 4 LSB of the input (own row strobe_difference_near) | at most 0.1 | 0.038 | 0.043 | 0.053 | model and extracted core | met | N |
| Comparator offset sigma, 40 draws, untrimmed, mV (comparator_offset_sigma) | at most 2 at tt | 0.993 | 1.00 | 1.15 | extracted comparator | met | N, I |
| Comparator offset sigma, stretch, mV (comparator_offset_sigma_stretch) | at most 1 at tt | 0.993 | 1.003 | 1.15 | extracted comparator | missed: 0.993 mV on one set of 40 draws and 1.48 mV on another (design notes) | N, I |
| Systematic offset at the input, no mismatch, trim at zero, LSB (own row offset_at_input) | at most 0.1 | 0.015 | 0.015 | 0.095 | extracted core | met | N |
| Comparator decision, 1 mV after 200 mV of opposite history, ns (comparator_delay) | at most 5 at ss | 2.04 | 2.93 | | extracted core | met | N, G |
| Input-dependent sampled error, 0.1 to 0.7 V, LSB (sampled_error) | at most 0.5 | 0.012 | 0.019 | 0.003 | extracted core | met | N |
| Top-plate restore time constant, ns (own row top_restore_tau) | at most 3 at ss | 1.14 | 2.30 | | extracted core | met | N, G |
| Top-plate error at the strobe, every trial, LSB (own row dac_settling) | at most 0.05 | 0.003 | 0.007 | 0.004 | extracted core | met | N |
| The same at ss_1v71_m40C and 85 C (own row dac_settling_hot) | at most 0.05 | | 0.058 | | extracted core | missed, listed | N |
| Capacitor weight error, LSB (own row weight_error, and cap_dac's own row) | at most 0.1 | 0.034 | 0.030 | 0.040 | extracted cap_dac | met | N |
| Preamp gain (comparator's own row preamp_gain) | at least 4 | 4.72 | 4.60 | 4.73 | extracted comparator | met | N |
| Largest trim step, LSB at the input (own row trim_step) | at most 0.05 | 0.047 | 0.049 | 0.044 | extracted cap_dac and comparator | met | N |
| Mean trim step, LSB (own row trim_step_mean) | 0.04 to 0.05 | 0.0448 | 0.0472 | 0.0421 | extracted cap_dac and comparator | met | N |
| Trim reach on the shorter side, LSB (own row trim_range) | at least 2.6 | 2.82 | 2.97 | 2.65 | extracted cap_dac and comparator | met | N |
| Smallest rise between trim codes in order, LSB (own row trim_monotonic) | at least 0.01 | 0.040 | 0.043 | 0.036 | extracted cap_dac and comparator | met | N |
| The trim's two zero codes apart, LSB (own row trim_zero) | at most 0.01 | 0.0036 | 0.0029 | 0.0045 | extracted cap_dac and comparator | met | N |
| Offset at the input after calibration, largest of 100 draws, LSB (own row calibrated_offset_model) | at most 0.1 | 0.059 | 0.064 | 0.069 | model, noise estimated | met | N |
| Offset at the input after calibration, 3 draws, 1 kohm, LSB (own row calibrated_offset) | at most 0.1 | 0.055 | 0.065 | 0.035 | extracted core | met | N, O |
| The same behind 100 ohm (own row calibrated_offset_low_source) | at most 0.1 | 0.025 | | | extracted core | met | N |
| The same behind 3.1 kohm (own row calibrated_offset_high_source) | at most 0.1 | 0.015 | | | extracted core | met | N |
| Offset at -40 and 85 C with the trim found at 27 C, largest of 40 draws, LSB (own row model_drift) | at most 0.25 | 0.272 | | | model | missed on one draw of 40, and no figure on two draws, listed | N, O |
| Plate error at the release after a full-scale step through 3.1 kohm, LSB (own row source_settling) | at most 0.5 | | 0.471 | | extracted core | met | N |
| SAR logic self-checking bench on the model, failed checks (logic_bench) | 0 | 0 | | | RTL and model | met | N |
| SAR logic reset test (logic_reset) | 0 unknown outputs | 0 | | | RTL | met | N |
| SAR logic setup slack, slow and fast Liberty, 5 % derate, ns (logic_setup_slack) | at least 0 | 0.276 | | | routed | met | N |
| SAR logic hold slack, ns (logic_hold_slack) | at least 0 | 0.242 | | | routed | met | N |
| SAR logic route violations (logic_route_violations) | 0 | 0 | | | routed | met | N |

Run N is the fresh-clone CI run of this version's circuits. It met every locked row and every
own row but two: dac_settling_hot (0.058 LSB, listed), and model_drift, whose bench stopped on two
of its 40 draws because the block-parameter deck's check that the comparator alone holds the
converter comparator's mismatch draw rejected those draws at -40 C (design notes). With that
check widened for one run (run O), the 40 draws read up to 0.272 LSB against 0.25. On that draw
the front end's own offset moves by about 0.24 LSB from 27 to 85 C, while the trim's step does not
drift. The committed deck keeps the check at 10 uV, so both cases stand in signoff/pending. cap_dac and comparator ended at SIGNOFF PASS, and
the five planted faults were caught. B6 right after a B7 residue of +63.5 LSB still misses
dac_settling_hot at 85 C on the slow corner, from the preamp's recovery (design notes), so it stands
in signoff/pending. The comparator benches load comp with the controller's gates that read it
(twelve conversion gates and the trim search's buf_1) and drive top_en through the controller's
own nor2b_1, both written from the synthesised netlist into build/sar_logic_loads.spice. With the
trim at zero the systematic offset at the input is 0.015 to 0.095 LSB, and each corner's signed
offset moved by about +0.02 LSB from run K.

The block parameters of the model, without mismatch, as the adc_dc runs of runs J and K simulated them:

| Parameter | tt | ss_1v71_m40C | ff_1v89_85C |
|---|---|---|---|
| c16 / c1 | 15.97 | 15.97 | 15.96 |
| ctop, creplica, fF | 1408.5, 1266.5 | 1592.0, 1427.0 | 1235.8, 1114.6 |
| Attenuation a | 0.834 | 0.853 | 0.815 |
| alpha, clock high | 0.076 | 0.069 | 0.088 |
| Comparator offset, mV | -0.356 | -0.054 | +0.181 |
| Comparator noise, estimate from .noise, uV rms | 224 | 192 | 252 |
| Switch error of B7 and B0 at vin = 0, uV | -9, -20 | +47, +43 | -112, -115 |
| Bend at residues of -128 and +127 LSB, LSB at the input | -5.55, -2.69 | -6.30, -2.03 | -5.25, -2.94 |
| Bend at residues of -64 and +63 LSB, LSB at the input | -0.82, -1.60 | -1.20, -1.14 | -0.84, -1.58 |
| Estimated noise of a decision at the input, LSB rms | 0.099 | 0.082 | 0.116 |

The trim's parameters of the draw without mismatch, from the block-parameter deck of
`signoff sim signoff/adc.toml model_linearity --corner tt,ss_1v71_m40C,ff_1v89_85C --samples 0` at
9a74462:

| Parameter | tt | ss_1v71_m40C | ff_1v89_85C |
|---|---|---|---|
| trim_weight0 to trim_weight5, uV | 121.3, 217.6, 434.3, 861.0, 1722.1, 3442.6 | 128.7, 236.1, 471.4, 936.3, 1872.8, 3744.3 | 114.2, 198.6, 396.1, 783.2, 1566.7, 3131.4 |
| release_error, uV | -87.0 | -42.9 | -167.9 |
| release_slope, uV/V | +51.8 | +77.1 | -11.7 |

trim_weight0 reads about 8 % above the transient trim bench's step (about 0.004 LSB), which is not
explained yet.

The estimated noise adds the kT/C of both plates to the comparator's. At ff_1v89_85C it is above
0.1 LSB, so the ramp there has 74 or 75 conversions a code instead of 64.

| Run | Command | Commit |
|---|---|---|
| A | `signoff sim signoff/adc.toml adc_dc --corner tt,ss_1v71_m40C,ff_1v89_85C --samples 10`, the first step of `make mismatch` (its runs without mismatch) | e0c36fa |
| B | `signoff sim signoff/adc.toml comparator_offset --corner ss_1v71_m40C,ff_1v89_85C --samples 40`, when comparator_offset was the bench now named front_end_offset | e0c36fa |
| C | `bash .ci/run` on a fresh clone with an empty HOME, its comparator_offset_sigma row on that same bench | 53aef17, whose sources are those of e0c36fa |
| E | `signoff run signoff/cap_dac.toml` | e0c36fa |
| F | `signoff run signoff/comparator.toml` | e0c36fa |
| G | `signoff sim signoff/adc.toml comparator_delay --corner tt` and `signoff sim signoff/adc.toml front_end_offset comparator_offset sampling --corner tt --samples 0`, after the comparator benches took the controller's loads | 4b09efd with the bench changes of 0359b91 |
| H | `bash .ci/run` on a fresh clone with an empty HOME (`signoff run` on every configuration, SIGNOFF PASS on all three), 47 min 31 s, with the controller of 115 cells | 57be042 |
| I | `signoff sim signoff/adc.toml comparator_offset --corner ss_1v71_m40C,ff_1v89_85C --samples 40`, the second step of `make mismatch` (4 min 16 s) | 5ca4fe2 |
| J | `bash .ci/run` on a fresh clone with an empty HOME, 49 min 47 s: SIGNOFF OPEN on signoff/adc.toml (dac_settling_hot open), SIGNOFF PASS on signoff/cap_dac.toml and signoff/comparator.toml, 91 pytest cases passed | 197c035 |
| K | `bash .ci/run` on a fresh clone with an empty HOME, 37 min 37 s: SIGNOFF OPEN on signoff/adc.toml (dac_settling_hot open), SIGNOFF PASS on signoff/cap_dac.toml and signoff/comparator.toml, 92 pytest cases passed | 2aac64d |
| T | `make typ`, 20 min 60 s, the same twelve codes, power and strobe differences as run J | f968104 |
| N | `bash .ci/run` on a fresh clone with an empty HOME, 90 min 7 s: pytest 127 passed; SIGNOFF FAIL on signoff/adc.toml (dac_settling_hot open, and model_drift stopped on two draws by the deck's draw check), SIGNOFF PASS on signoff/cap_dac.toml and signoff/comparator.toml, faults 5 of 5 caught | 351b245 |
| O | `signoff sim signoff/adc.toml model_drift --corner tt --samples 40` with the deck's draw check widened to 10 uV plus 0.5 % of the imbalance (not kept), and `signoff sim signoff/adc.toml calibration --corner ss_1v71_m40C,ff_1v89_85C --samples 3` | dcf6162 |
| P | `make calibrated`, 27 min 36 s beside run N, exit status 1 (Calibrated mode) | 3763df7 |
| Q | `signoff sim signoff/adc.toml adc_dc --corner tt` on a probe copy of the converter with a zero-volt source in each block's supply, 834 s for the transient | 351b245 |

Without mismatch the twelve codes of the transistors and of the model in runs J and K are the ideal
ones at all three corners (128, 127, 252, 3, 223, 31, 192, 32, 159, 63, 100 and 64 for inputs at
the centres of those codes).

The offset sigma is an estimate from 40 draws, and its spread is larger than the stretch row's
margin. With the same seeds and the comparator placed after the kit cells in the deck, which
gives each seed another draw, the comparator alone read 1.48 mV at tt (design notes). The
stretch row is not met.

### Controller and power

The controller holds its code in the switch enables and gates the clocks of the tap, the result
and the trim (Controller below). The calibrated mode took it from 70 cells to 171, and the power
at tt from 119.8 uW (run K) to 128.4 uW (run N), within the specification's 200 uW and 8.4 uW
above the design's 120 uW (design notes).

| | Cells | Flip-flops | Clock gates | Gates | Transistors, kit SPICE |
|---|---|---|---|---|---|
| 57be042 | 115 | 37 | 0 | 78 | 1500 |
| a2ba61b, code in the switch enables | 70 | 30 | 2 | 38 | 1104 |
| 85f43da, calibrated mode | 171 | 40 | 3 | 128 | 2042 |

| Block at tt, uW | Probe run at 4e15160 | Probe run at 351b245 |
|---|---|---|
| Comparator | 45.4 | 45.4 |
| Bias branch, 5 uA from vdd | 9.0 | 9.0 |
| Clock buffer | 6.8 | 7.4 |
| Strobe gate | 1.5 | 1.5 |
| cap_dac's switch and trim drivers | 3.4 | 4.4 |
| Controller | 41.5 | 48.6 |
| String and array from vref | 12.1 | 12.1 |
| Total | 119.8 | 128.4 |

The block figures come from adc_dc at tt on a probe copy of the converter with a zero-volt source
in each block's supply, which is not the project's netlist.

### Linearity

`make linearity` runs model_linearity on 300 fixed-seed draws at each corner, with a sine of
16,384 samples (4085 cycles) in place of CI's 4096. Run L, on a fresh clone of 57be042 with an
empty HOME, took 28 min 55 s on 8 cores and met both rows on every one of the 900 draws. The
datasheet (doc/datasheet.md, written by `make datasheet` from runs H and L) has the curves of the
worst draw, the histograms over the draws and the spectrum. Neither run L nor the datasheet was
repeated for this version or the two before it, so the datasheet has neither the calibrated mode,
the trim, the calibrated offset nor the present power (128.4 uW at tt, run N). The 100 draws a
corner of run N gave a largest DNL of 0.218, 0.218 and 0.229 LSB, so read the datasheet's power,
controller and interface figures as those of 57be042, and this README for the calibrated mode.

| Corner | Largest DNL, LSB | Median DNL | Largest INL, LSB | Median INL | Least SNDR, dB | Median SNDR |
|---|---|---|---|---|---|---|
| tt | 0.218 | 0.140 | 0.200 | 0.134 | 49.01 | 49.33 |
| ss_1v71_m40C | 0.218 | 0.126 | 0.192 | 0.121 | 49.22 | 49.48 |
| ff_1v89_85C | 0.266 | 0.148 | 0.214 | 0.140 | 48.86 | 49.16 |

The worst draw is ff_1v89_85C draw 163 (DNL -0.266 LSB). An ideal 8-bit converter gives about
49.8 dB on this sine, and the estimated noise of 0.08 to 0.12 LSB rms costs the rest. A draw took 14 to
15 s of wall time on 8 busy cores, and about 8 s of it is the block-parameter deck, which took
7.4 s at ss_1v71_m40C when run with one other draw beside it (`signoff sim signoff/adc.toml
model_linearity --corner ss_1v71_m40C --samples 2` on the sources of 5ca4fe2, 10.9 s for the
whole draw).

| Run | Command | Commit |
|---|---|---|
| L | `make linearity` | 57be042 |
| M | `make datasheet`, after runs H and L in the same clone (1 min 54 s), then `python3 -m kompensation.datasheet` again in that clone at 42e7569, which wrote the committed sheet from the same runs with the tidied script and the open items of that commit | 57be042, 42e7569 |

### Planted faults

Each fault is a patch that `signoff run` applies to a copy of the project, and each is caught in
CI. The figures in the last column come from runs of the same bench on a patched copy (`signoff
sim` of the row's bench) or from the fault's own run in CI.

| Fault | Slip | Caught by |
|---|---|---|
| tests/faults/latch_input_vt.patch | the comparator's latch inputs drawn as pfet_01v8 instead of pfet_01v8_lvt, in the schematic and the layout | comparator_delay at ss_1v71_m40C: with the controller's twelve gates on comp the run finds no edge of comp within the strobe's half cycle, so it gives no delay (runs J and K); 11.2 ns against 5 with one flip-flop on comp (57be042) |
| tests/faults/group_unit_swapped.patch, entry group_unit_swapped_weights | one unit of the 16-unit group drawn into the 8-unit group, in the layout's array plan and the schematic | weight_error (8.03 LSB at ff_1v89_85C against 0.1, run N) |
| the same patch, entry group_unit_swapped_linearity | the same slip | dnl_nominal, the model's DNL without mismatch at every corner (7.95 to 8.04 LSB against 0.25, run N) |
| tests/faults/held_code.patch | the controller clears its code at the end of S0 instead of B0, so the vref gates are on during sampling | logic_bench (2514 failed checks, run N; 1812 before the calibrated mode, runs J and K) |
| tests/faults/trim_sign_reversed.patch | the trim search keeps a magnitude bit when comp equals the trim's sign instead of when they differ, so every step moves the magnitude the wrong way and the trim runs to full scale of the wrong polarity | logic_bench, its calibration checks (831 failed checks, run N) |
| tests/faults/bottom_plate_off.patch | the layout loop that drops the plate vias stops one row short | LVS of cap_dac in signoff/cap_dac.toml |

### Mismatch

`make mismatch` runs adc_dc on ten fixed seeds at each corner, comparator_offset with 40 draws at
the slow and fast corners (runs A and I), and comparator_offset with 200 draws at tt. It was not
run again for this version, and the 200-draw run at tt has not been run at all. Run A took
130 min 53 s of wall time on 8 cores shared with other runs. Its ff_1v89_85C draws were stopped to share the cores, so draws 1
to 4 there come from `signoff sim signoff/adc.toml adc_dc --corner ff_1v89_85C --samples 4` and
draws 5 to 10 from the decks that run A wrote, run by hand with ngspice and `python3 -m
kompensation.adc_dc`. Both use the same fixed seed for each draw.

| Corner | Worst code error over ten draws, LSB | Offset at the input, mean, LSB | Offset at the input, sigma, LSB |
|---|---|---|---|
| tt | 1 (4 of 10 draws read one code off) | -0.039 | 0.403 |
| ss_1v71_m40C | 1 (4 of 10 draws read one code off) | -0.056 | 0.397 |
| ff_1v89_85C | 1 (6 of 10 draws read one code off) | +0.021 | 0.485 |

The offset at the input is the trip point of the sampled front end (cap_dac, comparator and
their strobe gate) referred to the bottom plates, so it holds the comparator's offset through a
(1 - alpha), the gates' injection and the kickback. Its mean and sigma come from runs B and C,
40 draws of the front-end bench (then named comparator_offset) at each corner. Its sigma is what
still limits a column of converters: mean plus three sigma is 1.48 LSB at ff_1v89_85C, inside
the 1.5 LSB code-error row but above the design's 1.2 LSB, and that case stands in
signoff/pending.

### Crossings

`make crossings` runs comparator_delay, comparator_offset, front_end_offset, sampling and
dac_settling once at each crossing of the specification's ranges outside CI: slow and fast
transistors with high-resistance and low-resistance passives at 1.71 and 1.89 V and at -40 and
85 C, and sf and fs at both temperature ends. The run at commit 064a320 took 24 min 57 s, when
comparator_offset was the front-end bench, and met every row at all 20 crossings except
dac_settling at 85 C and 1.71 V with high-resistance passives (0.052 LSB with slow transistors,
0.053 LSB with fast ones). The string's resistors were then shortened (commit e0c36fa), the two
cases read 0.042 and 0.031 LSB, and the slow case is kept in CI as the own row dac_settling_hot.
The crossings were not run again with the comparator-alone offset bench, the eight-trial
dac_settling bench or the controller's loads on the comparator benches.

| Row | Range over the 20 crossings | Worst crossing |
|---|---|---|
| comparator_delay, ns | 1.47 to 2.87, every decision right | ss, passives low, -40 C, 1.71 V |
| offset_at_input, LSB | 0.008 to 0.068 | ff, passives high, -40 C, 1.89 V |
| sampled_error, LSB | 0.003 to 0.021 | ss, passives low, 85 C, 1.71 V |
| dac_settling, LSB | 0.0007 to 0.042 after the mend | ss, passives high, 85 C, 1.71 V |
| top_restore_tau, ns | 0.53 to 2.43 | ss, passives high, -40 C, 1.71 V |

### Drawn core

| Block | Width, um | Height, um | Drawn |
|---|---|---|---|
| cap_dac | 38.73 | 257.54 | 32 units in common centroid inside a ring of 28 dummy units (top_replica), switches below, the two top-plate gates side by side above, the replica's 1.4 kohm and 0.45 pF network; above the gates the trim: C_couple on the ring's metal5 column, a row pair for the sign, delay, mux and trim_x gate, six bit slices and the array of 63 units of 1 x 1 um (bits 5, 4 and 3 in interleaved columns, bits 2, 1 and 0 in one edge column, no dummy ring), with the trim ports on metal2 at the bottom right |
| comparator | 22.00 | 51.24 | input pair interdigitated D A A B B B B A A D, diode loads mirrored with end dummies, latch mirrored about its axis |

`make layout` draws both blocks with their Magic scripts and runs `signoff run` on
signoff/cap_dac.toml and signoff/comparator.toml (DRC in KLayout and in Magic's full rules, LVS,
extraction and each block's own row). The pictures are doc/cap_dac_layout.png and
doc/comparator_layout.png.

## Running it on a fresh machine

You need the tools of this machine's image on the PATH (ngspice, xschem, Magic, Netgen, KLayout,
Yosys, Icarus Verilog, the SKY130 PDK under `PDK_ROOT`) and `signoff`, the project's sign-off
command, which is a required tool. The two commands are:

| Command | What it does |
|---|---|
| `make typ` | Builds the netlists and the drawn core and runs the whole converter on transistors at the typical corner, converting twelve DC levels, then the same inputs on the model. It prints the twelve codes, the largest code error, the power, and the largest differences between the model and the transistors in codes and at the strobes. |
| `make test` | Runs the pytest suite, then `signoff run` on every configuration in signoff/. The drawn blocks' configurations run beside the converter's, and their logs are printed after it. |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item stands on the list of open items in signoff/pending, with its reason.
`bash .ci/run` installs the Python packages (numpy, scipy and pytest), builds everything from
source, calls `make test` and prints that list.

Other targets:

| Command | What it does |
|---|---|
| `make corners` | adc_dc, comparator_delay, sampling and dac_settling at every corner, and comparator_offset and front_end_offset at every corner without mismatch |
| `make mismatch` | adc_dc on ten seeds, comparator_offset on 40 draws at the slow and fast corners and on 200 draws at tt (Mismatch above) |
| `make calibrated` | adc_dc at tt with calibrate high: the controller on its kit cells calibrates after the reset release and then converts the twelve inputs; it prints the trim it found beside the model's (Calibrated mode above) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (Crossings above) |
| `make layout` | draws cap_dac and the comparator and runs `signoff run` on their configurations (Drawn core above) |
| `make linearity` | model_linearity on 300 draws a corner with a sine of 16,384 samples, about 30 minutes on 8 cores (Linearity above) |
| `make datasheet` | writes doc/datasheet.md and its plots from the runs of `make signoff` and `make linearity`, running either first where its record in build/stamps/ is missing, and from the block benches at each corner. It installs matplotlib, which only this target uses. |

CI takes far longer than its 30-minute aim: run N took 90 min 7 s on 8 cores (run K, before the
calibrated mode, 37 min 37 s). The three adc_dc transients start first and ended 48 to 58 minutes
in, because the controller with the calibration logic has 2042 transistors against 1104. The 303
model draws took 55 to 73 s each on the full machine and ended about an hour in. Only then does
signoff start the rows of signoff/adc.toml's own benches, in the order of the rows, and
model_drift, the calibration bench, dac_settling and trim_steps took the last half hour. The
converter's tolerances (`reltol=1e-4 trtol=70` with `chgtol=1e-16`) were chosen against a fine
reference, and no faster setting passed that comparison (design notes).

## Interface

| Port | Direction | Description | Source the benches assume, each converter | A column of N converters sharing it |
|---|---|---|---|---|
| vin | in | Input, 0 to 800 mV | 1 kohm | One source per converter, 3.1 kohm at most, so that a full-scale step settles to 0.5 LSB in the two sampling cycles at the slow corner. Untrimmed, the replica's bottom-plate network is matched to 1 kohm (a 100 ohm source gives +0.19 LSB of systematic offset at tt), and calibration removes that dependence |
| vref | in | 800 mV reference | 50 ohm, 13 uA into the string and up to about 1 pC a conversion into the array | 50/N ohm or less up to the clock's edge rate, because every converter switches on the same edge |
| vcm | in | 0.9 V common-mode voltage for the top plate and top_replica | 50 ohm, no DC current | 50/N ohm or less, because every converter restores its plates on the same edge |
| clk | in | 30 MHz clock | 50 ohm, 0.5 ns edges, one clkbuf_4 input | A clock tree with one clkbuf_4 load a converter |
| rst_n | in | Asynchronous reset, active low. The array tracks the input while it is low | 50 ohm | Any logic driver |
| calibrate | in | High at a reset release to calibrate the comparator's offset before the first conversion (Calibrated mode below). Read only in the first cycle after the release | 50 ohm | Any logic driver, shared by the column |
| ibias | in | 5 uA bias current | a source tied to vdd | A separate 5 uA branch for every converter, since each bias block is a diode |
| data[7:0] | out | Result, valid while ready is high | one inv_1 load | |
| ready | out | High for one clock cycle at the end of each conversion | one inv_1 load | |
| vdd, vss | supply | 1.71 to 1.89 V | ideal | |

## Conversion

The bottom plates of all 32 units sample the input while the top plate and top_replica are held
at vcm. Both are released at the falling clock edge in the second sampling cycle, half a cycle
before the bottom plates leave the input, so the sample is taken at the top-plate switch and does
not depend on the input. During each bit trial the controller drives the five capacitor bits to
vref or vss and picks a tap of the string for the sub-DAC unit. The comparator compares the top
plate with top_replica while the clock is low, and the next rising edge registers its decision.
Its strobe is the clock ORed with strobe_hold, which equals sample in conversion, so the latch
stays in reset through sampling and no decision kicks the plates at the release edge. The edge
that ends the last trial loads data[7:0] and raises ready for one cycle.

| Cycle | sample | top_en | ref_en[4:0] | gnd_en[4:0] | sub_en | tap | Comparator |
|---|---|---|---|---|---|---|---|
| S0 | 1 | 1 | 00000 | 00000 | 0 | 0 | in reset |
| S1 | 1 | 1, then 0 at the falling edge | 00000 | 00000 | 0 | 0 | in reset |
| B7 | 0 | 0 | 10000 | 01111 | 1 | 0 | decides bit 7 |
| B6 to B3 | 0 | 0 | resolved bits, trial bit set | inverse of ref_en | 1 | 0 | decides bits 6 to 3 |
| B2 to B0 | 0 | 0 | resolved | inverse of ref_en | 1 | trial code | decides bits 2 to 0 |

## Calibrated mode

With calibrate high at a reset release, the controller trims the comparator's offset before it
converts, through the column's own source. Untrimmed (calibrate low) the trim stays at zero, and
every row of the specification is judged in that mode.

The trim is part of cap_dac. A binary array of 63 cap_mim_m3_1 units of 1 x 1 um (1, 2, 4, 8, 16
and 32 units) sits on a node trim_x, which couples onto top_replica through a 2.4 x 2.4 um
capacitor of about 13 fF. While top_en is high, trim_x is held at vcm by a minimal gate, and the
units selected by the trim's magnitude rest at vss (sign 0) or at vref (sign 1). A delayed copy of
top_en steps them to the other rail after the top-plate and replica gates have opened, so
top_replica moves up (sign 0) or down (sign 1) by the magnitude times one step. The step is vref
times a capacitance ratio, so referred to the input it depends on neither vref nor temperature.
At magnitude 0 nothing steps, whatever the sign.

| Trim, extracted cap_dac, LSB at the input (run N) | tt | ss_1v71_m40C | ff_1v89_85C | Row, limit |
|---|---|---|---|---|
| Mean step over the 126 steps | 0.0448 | 0.0472 | 0.0421 | trim_step_mean, 0.04 to 0.05 |
| Largest step, at every carry and across zero | 0.0469 | 0.0491 | 0.0444 | trim_step, at most 0.05 |
| Reach on the shorter side of zero | 2.82 | 2.97 | 2.65 | trim_range, at least 2.6 |
| Smallest rise between codes taken in order | 0.0400 | 0.0431 | 0.0365 | trim_monotonic, at least 0.01 |
| Difference of the two zero codes | 0.0036 | 0.0029 | 0.0045 | trim_zero, at most 0.01 |

The range covers five untrimmed sigmas plus the systematic offset at ff_1v89_85C (5 x 0.49 +
0.075 LSB). With `--at temp=-40,85` the mean step at tt was 0.04477 and 0.04476 LSB
(`signoff sim signoff/adc.toml trim_steps --corner tt,ss_1v71_m40C,ff_1v89_85C --at temp=-40,85`
at be29c8d).

Each calibration step is a real release with the bottom plates left on vin, so the decision is the
sign of the comparator's offset plus the release's injection behind the actual source plus the
kickback. One step takes two cycles: top_en falls at the falling edge of the first, strobe_hold
falls at the next rising edge, the comparator is strobed in the second cycle's low phase, and the
rising edge that ends the step registers comp, restores the plates and moves the trim.

| Steps | What the controller does |
|---|---|
| 0 | decides the sign with the trim at zero |
| 1 to 5 | halves the magnitude's search from 32 (16, 8, 4, 2 and 1 codes a step) |
| 6 to 15 | moves the trim one code toward the balance at every decision |
| 16 to 62 | moves the trim one code only after eight net votes (nine downwards), so that the comparator's noise averages down |

The controller reads calibrate only in the first cycle after the reset release and keeps the trim
until the next reset. The 63 steps take 126 cycles, so the first conversion's S1 is the 128th
cycle after the release and its ready rises 4.53 us after the release instead of 0.33 us. The
input must be still during calibration, and the array ends it in the sampling state.

| Offset at the input after calibration, LSB | tt | ss_1v71_m40C | ff_1v89_85C | Row, limit | Run |
|---|---|---|---|---|---|
| Model, largest of 100 draws, comparator noise on | 0.059 | 0.064 | 0.069 | calibrated_offset_model, at most 0.1 | N |
| Transistors, largest of 3 draws, 1 kohm | 0.055 | 0.065 | 0.035 | calibrated_offset, at most 0.1 | N, O |
| Transistors, largest of 3 draws, 100 ohm | 0.025 | | | calibrated_offset_low_source, at most 0.1 | N |
| Transistors, largest of 3 draws, 3.1 kohm | 0.015 | | | calibrated_offset_high_source, at most 0.1 | N |
| Model, calibrated at 27 C, largest at -40 and 85 C of 40 draws | 0.272 | | | model_drift, at most 0.25, missed on one draw | O |
| Untrimmed, sigma of the front end over 40 draws (runs B and C) | 0.40 | 0.40 | 0.49 | | |

Run O also calibrated the same three draws at ss_1v71_m40C and ff_1v89_85C behind 100 ohm (at most
0.045 LSB) and behind 3.1 kohm (at most 0.075 LSB, at ss_1v71_m40C), which CI's rows hold at tt
only.

The offset at the input is the trip referred to zero input, as the transistor calibration bench
takes it on a trial that grounds every plate with the input near ground. B7's switch error also
grows with the input (about -0.56 mV/V at the comparator at tt), and a release with the plates on
the input cannot see that part, so it stays after calibration as a gain error of about 0.2 LSB at
full scale, which no offset trim removes (design notes).

The transistor calibration bench (kompensation/calibration.py) searches the trim on the extracted
front end through short transients of real releases, one decision a trim bit since a transient
has no noise, and then bisects the trip with that trim. The controller's own search on its kit
cells runs in `make calibrated` (run P, 27 min 36 s, 1326 s of it the transient). There the
controller ran its 63 steps, ended at trim 0 (the sign flipped to 1 at the first step and bit 0
toggled eight times in the vote stage, since the draw without mismatch has almost no offset at
tt), and converted the twelve inputs to their ideal codes at 128.9 uW. The model, given the same
inputs and that corner's parameters with its noise off, calibrated to trim +2, so its comparator
input differed from the plates by up to 0.236 LSB (0.131 LSB at the strobes near the input). The
make target therefore ends with exit status 1, because signoff also judges the untrimmed rows
strobe_difference and strobe_difference_near on this run. The model's release term disagrees with
the transistors' by about 0.27 mV at the comparator, and that case stands in signoff/pending.

## Controller

rtl/sar_logic.sv keeps the code in the switch enables themselves: ref_en holds bits 7 to 3 and
the one-hot tap_en holds bits 2 to 0, and the bit on trial is the lowest one set. Every switch
enable is a flip-flop output except top_en, which is strobe_hold gated off by the falling-edge
flip-flop that releases the top plate. strobe_hold is sample, held low in the second cycle of
each calibration step. The tap, the result and the trim take their clocks from the kit's clock
gate (sky130_fd_sc_hd__dlclkp_1), which latches its enable while clk is low, so no gated clock
can glitch. During calibration the result register counts the steps (data[7:2]) and the low
votes (data[1:0]), since it holds no result until the first conversion ends, and the trim search
reads comp through one buf_1, so that comp drives the twelve conversion gates and that buffer.

| Register | Flip-flops | Clock | Edges at which it changes |
|---|---|---|---|
| sample, sub_en | 1, its Q_N and Q (dfrbp_1) | clk | ends of S1 and B0 |
| in_s1 | 1 | clk | ends of S0 and S1 |
| released | 1 | clk, falling | in S1 and B7 |
| ref_en, gnd_en | 10 | clk | ends of S1, B7 to B3 and B0 |
| tap_en | 8 | gated, enabled in B3 to B0 | ends of B3 to B0 |
| data | 8 | gated, enabled in B0 and at the end of each calibration step | end of B0, ends of calibration steps |
| ready | 1 | clk | ends of B0 and S0 |
| calibrating | 1 | clk | end of the first S0 after a reset release, end of the last calibration step |
| trim, high vote bits | 9 | gated, enabled at the end of each calibration step | ends of calibration steps |

The controller has 171 cells (40 flip-flops, 3 clock gates, 2042 transistors in the kit's SPICE),
against 70 cells (30 flip-flops, 2 clock gates, 1104 transistors) before the calibrated mode. The
trim's up and down logic takes about 44 cells and the step and vote counters with the result
register's multiplexer about 40.

For simulation the clock gate and the flip-flop with both outputs have behavioural bodies,
which tests/test_kit_cells.py compares with the kit's functional models. Synthesis defines
SYNTHESIS and gets the kit cells.

## Model

model/sar_adc_model.sv is a real-number SystemVerilog model of the converter around the same
rtl/sar_logic.sv. It runs in Icarus Verilog with `-g2012`, which has every construct it needs.
While sample is 1 the model tracks vin. At the falling edge of top_en it holds the input and draws
the kT/C noise of the top plate and of top_replica, and at each falling clock edge while
strobe_hold is 0 it evaluates the comparator and drives comp into the controller. In trial k of a
conversion:

    delta = (c16 (b4 vref - vin) + c8 (b3 vref - vin) + c4 (b2 vref - vin) + c2 (b1 vref - vin)
             + c1 (b0 vref - vin) + csub (tap_t - vin)) / ctop
    diff  = (1 - alpha) delta + bend(delta) + n_top - n_replica + error_k + slope_k vin
            + droop (8 - k) Tclk - trim_shift
    comp  = diff + n_comparator > offset

In a calibration step, with sample still 1, the bottom plates stay on vin and

    diff  = n_top - n_replica + release_error + release_slope vin - trim_shift

where trim_shift is the sum of trim_weight_j over the magnitude bits j that are set, negative for
sign 1.

bend(delta) is the shift of the comparator input once a large residue steers the input pair. It
is zero at zero residue, measured at eight residues of 16 to 128 LSB of each sign, and joined by
a cubic that never overshoots the points. Within 16 LSB of zero residue it stays below 0.1 LSB,
so it hardly moves a decision, but without it the model's comparator input was 5.2 LSB off the
transistors' at the largest residues.

n_top and n_replica have sigmas of sqrt(kT / ctop) and sqrt(kT / creplica) and are drawn once a
conversion. n_comparator is drawn at each decision from the comparator's noise, an estimate from
.noise. Every draw is seeded. The parameters come from one ngspice deck a corner and mismatch
draw (benches/block_parameters.sp, run by kompensation/block_parameters.py), which simulates the
extracted cap_dac and comparator and the rdac and bias schematics of that draw:

| Parameter | Unit | Measured by |
|---|---|---|
| c16, c8, c4, c2, c1, csub | F | .ac, each group's share of a step on the floating top plate times ctop |
| ctop, creplica | F | .ac through a 1 kohm probe, the comparator's input included, clock high |
| alpha | 1 | .ac, share of a top-plate step seen on top_replica through the comparator |
| tap0 to tap7 | V | .op of the string with each tap selected |
| offset | V | bisection of the comparator alone, 11 transients over +-10 mV (9.8 uV steps) |
| noise | V rms | .noise of the preamp, output noise from 100 kHz to 10 GHz over the gain at 100 kHz, an estimate that leaves out the latch |
| error7 to error0, slope7 to slope0 | V, V/V | one transient of two conversions (inputs at the centres of codes 37 and 218), the plates read 0.25 ns before each strobe against the charge equation. Each trial holds the input's own code, so the residue stays near half an LSB and the errors hold the first step's settling and injection, while dac_settling bounds each later trial's settling |
| droop | V/s | leakage of each floating plate from one operating point with gmin at 1e-15 S |
| bend_delta0 to bend_delta7, bend0 to bend7 | V | the same transient goes on to convert the centres of codes 255 and 0 along their own paths, and the plates at B7 to B4 of each, read against the linear terms above, give the bend at those residues |
| trim_weight0 to trim_weight5 | V | .ac of vref with one magnitude bit's driver on, its share on top_replica against top times vref, less the share with every bit off (about 7.7 uV) |
| release_error, release_slope | V, V/V | v(top) - v(top_replica) one cycle after a release with the bottom plates left on the input, at the transient's two inputs, less one cycle of droop |

The comparator alone is built in the same ngspice run as a second circuit whose comparator and
bias draw the same mismatch as those of the first. The deck checks this on the preamp's
imbalance and fails otherwise.

| Bench | What the model does | Row |
|---|---|---|
| model_linearity | each draw: a ramp from 2 LSB below zero to 2 LSB above full scale with at least 64 conversions a code (more in proportion where the estimated noise exceeds 0.1 LSB), then code density, and a coherent sine of 1021 cycles in 4096 samples, untrimmed; then one calibration from reset with the comparator's noise on a still input at the centre of code 128, and B7's trip referred to zero input with the trim found | dnl, inl, sndr, calibrated_offset_model |
| model_drift | each of 40 draws at tt: the block-parameter deck at 27 C, a calibration with noise, then the decks of the same draw at -40 and 85 C, and the offset at the input at both ends with the trim found at 27 C | model_drift |
| adc_dc | after the transient on transistors, the same twelve inputs on the model with the corner's parameters and its noise off, since the transient has none. The model logs diff at each strobe, and adc_dc compares it with v(top) - v(top_replica) 0.25 ns before the same strobe of the transient | model_agreement, strobe_difference, strobe_difference_near |
| model_linearity without mismatch | the draw of each corner without mismatch, its DNL held so that a slip in the drawn array reaches the model in CI | dnl_nominal |
| logic_bench | ideal parameters, noise off: every code centre, inputs 0.01 LSB inside the edges of 17 codes, the adc_dc order and inputs out of range, with the switch-state rules checked on both clock phases of every cycle; calibrations on twelve offsets of both signs (zero, within range, and beyond it, which must end at full scale), a reset during calibration, the 128-cycle bound, the trim at zero with calibrate low, strobe_hold high at every fall of top_en, and the trim moving only at the edge that restores the plates | logic_bench |

DNL and INL are taken from the 255 transition levels, as the end-point INL by transition level of
IEEE Std 1241 (Standard for Terminology and Test Methods for Analog-to-Digital Converters). Code
density finds the transition levels from the ramp's cumulative histogram, so it gives the same
figures as a list of measured transition levels.

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics, the source of each leaf: cap_dac, rdac, comparator, bias |
| netlist/ | sar_adc.spice, the converter |
| layout/ | Magic scripts of the drawn core: cap_dac and comparator |
| rtl/, tb/ | the SAR controller, its reset test and logic_bench |
| model/ | the real-number model and its run over an input list |
| flow/ | synthesis script, the SPICE writer for the synthesised controller and for its loads in the comparator benches, the logic flow, the crossings configuration and the layout picture script |
| benches/ | ngspice benches, the block-parameter deck of the model, and the deck of the transistor calibration |
| kompensation/ | Python: raw files, codes, DNL, INL and spectra, the model benches (linearity, drift), the block parameters, the transistor calibration and the datasheet |
| tests/ | pytest, with own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the copied limits and the list of open items |
| doc/ | datasheet (generated), design review, design notes and pictures |
