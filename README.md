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
takes ten cycles of a 30 MHz clock: two to sample and eight bit trials.

```
            vin (via 1 kohm)  vref   vcm                      ibias
               |               |      |                         |
      +--------+---------------+------+---------+          +----+----+
      |  cap_dac                                |          |  bias   |
      |  16C 8C 4C 2C 1C  1C(sub)   top switch  |          +----+----+
      |  bottom-plate TGs   replica  to vcm     |               | vbn
      +--+------------------+------------+------+               |
         | sub              | top        | top_replica   +------+-------+
      +--+------+           +------------)-------------->| comparator   |
      |  rdac   |                        +-------------->| preamp+latch |
      | 8R + mux|                                        | + SR latch   |
      +--+------+                                        +------+-------+
         | tap_en[7:0]                                          | comp
      +--+------------------------------------------------------+-------+
      |  sar_logic (sky130_fd_sc_hd)                                    |
      |  sample  top_en  ref_en[4:0]  gnd_en[4:0]  sub_en  tap_en[7:0]  |
      +------------------------------+-----------------------------------+
                                     | data[7:0], ready
```

## Results

cap_dac and comparator are drawn (layout/), pass DRC and LVS in their own configurations, and
every converter bench simulates their extracted netlists with the kit's models. rdac and bias
are simulated from their schematics with estimated wire loads, and the synthesised controller
as kit cells from their extracted layouts. The Source column says which. Each figure names its
run in the last column, and the commands were run from the project root at the commit given.

| Row | Limit | tt | ss_1v71_m40C | ff_1v89_85C | Source | Status | Run |
|---|---|---|---|---|---|---|---|
| Code error, twelve DC inputs, LSB (dc_code_error_typ, dc_code_error) | at most 1.5 | 0 | 0 | 0 | extracted core | met | A |
| Power at 3 MS/s, uW (power) | at most 200 at tt | 153.0 | 136.2 | 176.4 | extracted core | met | A |
| Comparator offset sigma, 40 draws, mV (comparator_offset_sigma) | at most 2 at tt | 0.98 | 0.99 | 1.13 | extracted core | met | C, B |
| Comparator offset sigma, stretch, mV (comparator_offset_sigma_stretch) | at most 1 at tt | 0.98 | 0.99 | 1.13 | extracted core | met at tt, not at ff_1v89_85C (stretch) | C, B |
| Systematic offset at the input, no mismatch, LSB (own row offset_at_input) | at most 0.1 | 0.032 | 0.050 | 0.031 | extracted core | met | D |
| Comparator decision, 1 mV after 200 mV of opposite history, ns (comparator_delay) | at most 5 at ss | 1.97 | 2.86 | 1.47 | extracted core | met | D |
| Input-dependent sampled error, 0.1 to 0.7 V, LSB (sampled_error) | at most 0.5 | 0.009 | 0.013 | 0.004 | extracted core | met | D |
| Top-plate restore time constant, ns (own row top_restore_tau) | at most 3 at ss | 1.05 | 2.43 | 0.73 | extracted core | met | D |
| Top-plate error at the strobe, LSB (own rows dac_settling, dac_settling_hot) | at most 0.05 | 0.002 | 0.002, and 0.042 at 85 C | 0.005 | extracted core | met | D |
| Attenuation a of the top plate | | 0.834 | 0.857 | 0.814 | extracted core | measured | D |
| Share alpha of a top-plate step seen on top_replica | | 0.086 | 0.080 | 0.095 | extracted core | measured | D |
| Capacitance of top and top_replica, block alone, fF | | 1258.6, 1116.0 | 1438.6, 1273.0 | 1092.4, 970.5 | extracted cap_dac | measured | E |
| Capacitor weight error, LSB (cap_dac's own row weight_error) | at most 0.1 | 0.035 | 0.030 | 0.041 | extracted cap_dac | met | E |
| Preamp gain (comparator's own row preamp_gain) | at least 4 | 4.72 | 4.60 | 4.73 | extracted comparator | met | F |
| DNL and INL, 100 draws, model (dnl, inl) | at most 0.5 LSB | | | | | not built | |
| SNDR, model (stretch) | at least 47 dB | | | | | not built | |
| Model against transistors (model_agreement) | at most 1 LSB | | | | | not built | |
| SAR logic self-checking bench (logic_bench) | 0 failures | | | | | not built | |
| SAR logic reset test (logic_reset) | 0 unknown outputs | 0 | | | RTL | met | G |
| SAR logic setup slack, slow and fast Liberty, 5 % derate, ns (logic_setup_slack) | at least 0 | 1.13 | | | routed | met | G |
| SAR logic hold slack, ns (logic_hold_slack) | at least 0 | 0.234 | | | routed | met | G |
| SAR logic route violations (logic_route_violations) | 0 | 0 | | | routed | met | G |

| Run | Command | Commit |
|---|---|---|
| A | `signoff sim signoff/adc.toml adc_dc --corner tt,ss_1v71_m40C,ff_1v89_85C --samples 10`, the first step of `make mismatch` (its runs without mismatch) | e0c36fa |
| B | `signoff sim signoff/adc.toml comparator_offset --corner ss_1v71_m40C,ff_1v89_85C --samples 40`, the second step of `make mismatch` | e0c36fa |
| C | `bash .ci/run` on a fresh clone with an empty HOME, its comparator_offset_sigma row | 53aef17, whose sources are those of e0c36fa |
| D | `signoff sim signoff/adc.toml comparator_delay comparator_offset sampling dac_settling --corner tt,ss_1v71_m40C,ff_1v89_85C --samples 0`, the short benches of `make corners` | e0c36fa |
| E | `signoff run signoff/cap_dac.toml` | e0c36fa |
| F | `signoff run signoff/comparator.toml` | e0c36fa |
| G | `signoff sim signoff/adc.toml logic_reset logic_flow --corner tt` (2 min 21 s) | e0c36fa |

Without mismatch the twelve codes of run A are the ideal ones at all three corners (128, 127,
252, 3, 223, 31, 192, 32, 159, 63, 100 and 64 for inputs at the centres of those codes).

### Mismatch

`make mismatch` runs adc_dc on ten fixed seeds at each corner and comparator_offset with 40
draws at the slow and fast corners (runs A and B). The offset at tt comes from the 40 draws of
run C. Run A took 130 min 53 s of wall time on 8 cores shared with other runs. Its
ff_1v89_85C draws were stopped to share the cores, so draws 1 to 4 there come from
`signoff sim signoff/adc.toml adc_dc --corner ff_1v89_85C --samples 4` and draws 5 to 10 from
the decks that run A wrote, run by hand with ngspice and `python3 -m kompensation.adc_dc`. Both
use the same fixed seed for each draw.

| Corner | Worst code error over ten draws, LSB | Offset at the input, mean, LSB | Offset at the input, sigma, LSB |
|---|---|---|---|
| tt | 1 (4 of 10 draws read one code off) | -0.039 | 0.403 |
| ss_1v71_m40C | 1 (4 of 10 draws read one code off) | -0.056 | 0.397 |
| ff_1v89_85C | 1 (6 of 10 draws read one code off) | +0.021 | 0.485 |

The offset at the input is the trip point of the sampled front end (cap_dac, comparator and
their strobe gate) referred to the bottom plates, so it holds the comparator's offset through a
(1 - alpha), the gates' injection and the kickback. Its sigma is what still limits a column of
converters: mean plus three sigma is 1.48 LSB at ff_1v89_85C, inside the 1.5 LSB code-error row
but above the design's 1.2 LSB, and that case stands in signoff/pending.

### Crossings

`make crossings` runs comparator_delay, comparator_offset, sampling and dac_settling once at
each crossing of the specification's ranges outside CI: slow and fast transistors with
high-resistance and low-resistance passives at 1.71 and 1.89 V and at -40 and 85 C, and sf and
fs at both temperature ends. The run at commit 064a320 took 24 min 57 s and met every row at all
20 crossings except dac_settling at 85 C and 1.71 V with high-resistance passives (0.052 LSB with
slow transistors, 0.053 LSB with fast ones). The string's resistors were then shortened (commit
e0c36fa), the two cases read 0.042 and 0.031 LSB, and the slow case is kept in CI as the own row
dac_settling_hot.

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
| cap_dac | 38.7 | 184.62 | 32 units in common centroid inside a ring of 28 dummy units (top_replica), switches below, the two top-plate gates side by side above, the replica's 1.4 kohm and 0.45 pF network |
| comparator | 22.00 | 51.24 | input pair interdigitated D A A B B B B A A D, diode loads mirrored with end dummies, latch mirrored about its axis |

`make layout` draws both blocks with their Magic scripts and runs `signoff run` on
signoff/cap_dac.toml and signoff/comparator.toml (DRC in KLayout and in Magic's full rules, LVS,
extraction and each block's own row). The pictures are doc/cap_dac_layout.png and
doc/comparator_layout.png.

## Running it on a fresh machine

You need the tools of this machine's image on the PATH (ngspice, xschem, Magic, Netgen, KLayout,
Yosys, the SKY130 PDK under `PDK_ROOT`) and `signoff`, the project's sign-off command, which is a
required tool. The two commands are:

| Command | What it does |
|---|---|
| `make typ` | Builds the netlists and the drawn core and runs the whole converter on transistors at the typical corner, converting twelve DC levels. It prints the twelve codes, the largest code error and the power. |
| `make test` | Runs the pytest suite, then `signoff run` on every configuration in signoff/. |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item stands on the list of open items in signoff/pending, with its reason.
`bash .ci/run` installs the Python packages (numpy, scipy and pytest), builds everything from
source, calls `make test` and prints that list.

Other targets: `make corners` runs adc_dc, comparator_delay, sampling and dac_settling at every
corner and comparator_offset at every corner without mismatch. `make mismatch` and `make
crossings` are described above, and `make layout` under Drawn core. `make linearity` and `make
datasheet` are not built yet and fail with a message.

One adc_dc run costs about 22 min of CPU at tt on the extracted core. Its tolerances
(`reltol=1e-4 trtol=70` with `chgtol=1e-16`) were chosen against a fine reference, and no faster
setting passed that comparison (design notes).

## Interface

| Port | Direction | Description | Source the benches assume, each converter | A column of N converters sharing it |
|---|---|---|---|---|
| vin | in | Input, 0 to 800 mV | 1 kohm | One source per converter. The replica's bottom-plate network is matched to 1 kohm: a 100 ohm source gives +0.19 LSB and a 10 kohm source -0.03 LSB of systematic offset at tt |
| vref | in | 800 mV reference | 50 ohm, 13 uA into the string and up to about 1 pC a conversion into the array | 50/N ohm or less up to the clock's edge rate, because every converter switches on the same edge |
| vcm | in | 0.9 V common-mode voltage for the top plate and top_replica | 50 ohm, no DC current | 50/N ohm or less, because every converter restores its plates on the same edge |
| clk | in | 30 MHz clock | 50 ohm, 0.5 ns edges, one clkbuf_4 input | A clock tree with one clkbuf_4 load a converter |
| rst_n | in | Asynchronous reset, active low. The array tracks the input while it is low | 50 ohm | Any logic driver |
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
Its strobe is the clock ORed with sample, so the latch stays in reset through sampling and no
decision kicks the plates at the release edge. The edge that ends the last trial loads data[7:0]
and raises ready for one cycle.

| Cycle | sample | top_en | ref_en[4:0] | gnd_en[4:0] | sub_en | tap | Comparator |
|---|---|---|---|---|---|---|---|
| S0 | 1 | 1 | 00000 | 00000 | 0 | 0 | in reset |
| S1 | 1 | 1, then 0 at the falling edge | 00000 | 00000 | 0 | 0 | in reset |
| B7 | 0 | 0 | 10000 | 01111 | 1 | 0 | decides bit 7 |
| B6 to B3 | 0 | 0 | resolved bits, trial bit set | inverse of ref_en | 1 | 0 | decides bits 6 to 3 |
| B2 to B0 | 0 | 0 | resolved | inverse of ref_en | 1 | trial code | decides bits 2 to 0 |

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics, the source of each leaf: cap_dac, rdac, comparator, bias |
| netlist/ | sar_adc.spice, the converter |
| layout/ | Magic scripts of the drawn core: cap_dac and comparator |
| rtl/, tb/ | the SAR controller and its self-check |
| flow/ | synthesis script, the SPICE writer for the synthesised controller, the logic flow, the crossings configuration and the layout picture script |
| benches/ | ngspice benches |
| kompensation/ | Python measurement code: raw files, codes, DNL, INL and spectra |
| tests/ | pytest, with own inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | the sign-off configurations, the copied limits and the list of open items |
| doc/ | design review, design notes and layout pictures |
