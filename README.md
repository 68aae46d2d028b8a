# kompensation-adc

kompensation-adc is an 8-bit, 3 MS/s successive-approximation ADC for the column read-out of an
analog in-memory-compute array on SKY130. Dozens of these converters sit at bitline pitch, so
each one is small, slow enough to be simple, and matched well enough that its offset does not
limit the array's accuracy.

The DAC is a capacitor-resistor segmented array. A binary array of 32 cap_mim_m3_1 units (16, 8,
4, 2 and 1 units) resolves the five MSBs and samples the input on its bottom plates, and a 3-bit
res_high_po string drives one more unit to give the three LSBs. One conversion takes ten cycles
of a 30 MHz clock: two to sample and eight bit trials.

```
            vin (via 1 kohm)  vref   vcm                      ibias
               |               |      |                         |
      +--------+---------------+------+---------+          +----+----+
      |  cap_dac                                |          |  bias   |
      |  16C 8C 4C 2C 1C  1C(sub)   top switch  |          +----+----+
      |  bottom-plate TGs            to vcm     |               | vbn
      +--+------------------+------------+------+               |
         | sub              | top        |               +------+-------+
      +--+------+           +------------)-------------->| comparator   |
      |  rdac   |                        +---- vcm ----->| preamp+latch |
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

Every figure below comes from the schematics of the leaf cells with estimated wire loads, the
synthesised controller as kit cells simulated from their extracted layouts, and the kit's models.
No block is drawn yet, so no figure is from an extracted layout, although the specification asks
for the extracted core on the rows marked so. Each figure names its run in the last column: the
commands were run from the project root at the commit given.

| Row | Limit | tt | ss_1v71_m40C | ff_1v89_85C | Status | Run |
|---|---|---|---|---|---|---|
| Code error, twelve DC inputs (dc_code_error_typ, dc_code_error) | at most 1.5 LSB | 0 | 0 | 0 | met on the schematic, core not extracted | A |
| Power at 3 MS/s, uW (power) | at most 200 at tt | 144.1 | 128.1 | 166.4 | met | A |
| Comparator offset sigma, 40 draws, mV (comparator_offset_sigma) | at most 2 | 1.30 | | | met on the schematic | B |
| Comparator offset sigma, stretch, mV | at most 1 | 1.30 | | | missed (stretch) | B |
| Comparator systematic offset, no mismatch, mV | design 0.7 | -0.060 | -0.031 | -0.126 | within the design budget | A |
| Comparator decision, 1 mV after 200 mV of opposite history, ns (comparator_delay) | at most 5 at ss | 1.74 | 2.33 | 1.39 | met on the schematic | A |
| Input-dependent sampled error, 0.1 to 0.7 V, LSB (sampled_error) | at most 0.5 | 0.012 | 0.019 | 0.016 | met on the schematic | A |
| Top-plate restore time constant, ns (top_restore_tau) | at most 3 at ss | 1.00 | 2.24 | 0.69 | met | A |
| Top-plate error at the strobe, worst trial, LSB (dac_settling) | at most 0.05 | 0.018 | 0.011 | 0.027 | met | A |
| Top-plate attenuation a (sampling) | | 0.835 | 0.859 | 0.815 | measured | A |
| DNL and INL, 100 draws, model (dnl, inl) | at most 0.5 LSB | | | | not built | |
| SNDR, model (stretch) | at least 47 dB | | | | not built | |
| Model against transistors (model_agreement) | at most 1 LSB | | | | not built | |
| SAR logic self-checking bench (logic_bench) | 0 failures | | | | not built | |
| SAR logic reset test (logic_reset) | 0 unknown outputs | 0 | | | met | C |
| SAR logic setup slack, slow and fast Liberty, 5 % derate, ns (logic_setup_slack) | at least 0 | 1.13 | | | met | C |
| SAR logic hold slack, ns (logic_hold_slack) | at least 0 | 0.234 | | | met | C |
| SAR logic route violations (logic_route_violations) | 0 | 0 | | | met | C |

| Run | Command | Commit |
|---|---|---|
| A | `make corners` | 62b549f |
| B | `signoff sim signoff/adc.toml comparator_offset --corner tt` | 62b549f |
| C | `signoff sim signoff/adc.toml logic_reset logic_flow --corner tt` | e228315, whose controller sources are those of 62b549f |

The twelve codes of run A are the same at all three corners:

| Input (code centre) | 128 | 127 | 252 | 3 | 223 | 31 | 192 | 32 | 159 | 63 | 100 | 64 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Code | 128 | 127 | 252 | 3 | 223 | 31 | 192 | 32 | 159 | 63 | 100 | 64 |

Run A took 31 min 44 s of wall time on this machine's 8 cores, most of it in the three adc_dc runs,
each on one core. `make typ` took 30 min 5 s on a fresh clone at commit 31b0cfc and
gave the same twelve codes and 144.1 uW, and `bash .ci/run` took 33 min 14 s on a fresh clone at
commit 6bb3ba6, ending in SIGNOFF OPEN. The offset referred to the input is still too large for a column of converters:
three sigma plus the systematic offset over the smallest attenuation is about 1.6 LSB, against
the 1.5 LSB code-error row. That case, the failing crossing at ff, 85 C and 1.71 V and every part not
built yet stand in signoff/pending.

## Running it on a fresh machine

You need the tools of this machine's image on the PATH (ngspice, xschem, Yosys, the SKY130 PDK
under `PDK_ROOT`) and `signoff`, the project's sign-off command, which is a required tool. The
two commands are:

| Command | What it does |
|---|---|
| `make typ` | Builds the netlists and runs the whole converter on transistors at the typical corner, converting twelve DC levels. It prints the twelve codes, the largest code error and the power. |
| `make test` | Runs the pytest suite, then `signoff run` on every configuration in signoff/. |

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that
every failing item stands on the list of open items in signoff/pending, with its reason.
`bash .ci/run` installs the Python packages (numpy, scipy and pytest), builds everything from
source, calls `make test` and prints that list.

Other targets: `make corners` runs adc_dc, comparator_delay and sampling at every corner and
comparator_offset at every corner without mismatch. `make mismatch` runs adc_dc on ten fixed
seeds at each corner. `make layout`, `make linearity` and `make datasheet` are not built yet and
fail with a message.

## Interface

| Port | Direction | Description |
|---|---|---|
| vin | in | Input, 0 to 800 mV, driven through 1 kohm |
| vref | in | 800 mV reference |
| vcm | in | 0.9 V common-mode voltage for the top plate |
| clk | in | 30 MHz clock |
| rst_n | in | Asynchronous reset, active low. The array tracks the input while it is low |
| ibias | in | 5 uA bias current from a source tied to vdd |
| data[7:0] | out | Result, valid while ready is high |
| ready | out | High for one clock cycle at the end of each conversion |
| vdd, vss | supply | 1.71 to 1.89 V |

## Conversion

The bottom plates of all 32 units sample the input while the top plate is held at vcm. The top
plate is released at the falling clock edge in the second sampling cycle, half a cycle before the
bottom plates leave the input, so the sample is taken at the top-plate switch and does not depend
on the input. During each bit trial the controller drives the five capacitor bits to vref or vss
and picks a tap of the string for the sub-DAC unit. The comparator compares the top plate with
vcm while the clock is low, and the next rising edge registers its decision. The edge that ends
the last trial loads data[7:0] and raises ready for one cycle.

| Cycle | sample | top_en | ref_en[4:0] | gnd_en[4:0] | sub_en | tap |
|---|---|---|---|---|---|---|
| S0 | 1 | 1 | 00000 | 00000 | 0 | 0 |
| S1 | 1 | 1, then 0 at the falling edge | 00000 | 00000 | 0 | 0 |
| B7 | 0 | 0 | 10000 | 01111 | 1 | 0 |
| B6 to B3 | 0 | 0 | resolved bits, trial bit set | inverse of ref_en | 1 | 0 |
| B2 to B0 | 0 | 0 | resolved | inverse of ref_en | 1 | trial code |

## Repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf schematics: cap_dac, rdac, comparator, bias |
| netlist/ | sar_adc.spice, the converter |
| rtl/, tb/ | the SAR controller and its self-check |
| flow/ | synthesis script and the SPICE writer for the synthesised controller |
| benches/ | ngspice benches |
| kompensation/ | Python measurement code: raw files, codes, DNL, INL and spectra |
| tests/ | pytest, with own inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the copied limits and the list of open items |
| doc/ | design review and design notes |
