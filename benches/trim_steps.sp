* trim_steps: step, range and monotonicity of the offset trim

* controller cells on comp and the top_en driver, from the synthesised netlist
.include ../build/sar_logic_loads.spice

.param tclk={1/30e6}
.param tedge={10n}
.param tq={0.3n}
.param level={vref/2}
.param offset=0
.param sign=0
.param bit5=0
.param bit4=0
.param bit3=0
.param bit2=0
.param bit1=0
.param bit0=0

* supplies, references and bias
vdd vdd 0 {vdd}
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
ibias vdd ibias 5u

* clock, rising edges at tedge + k tclk, buffered as in the converter
vclk clk_source 0 pulse(0 {vdd} {tedge-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* reference through its source impedance, and its level read back
vref vref_source 0 {vref}
rref vref_source vref 50
vreference reference 0 {vref}

* input at level through the source impedance of the column
vin vin_source 0 {level+offset}
rin vin_source vin 1k

* sub-DAC tap 0 through about the string's impedance
vsub sub_source 0 0
rsub sub_source sub 1k

* trim code, held from the start as a register holds it
vtrim6 trim6_source 0 {vdd*sign}
vtrim5 trim5_source 0 {vdd*bit5}
vtrim4 trim4_source 0 {vdd*bit4}
vtrim3 trim3_source 0 {vdd*bit3}
vtrim2 trim2_source 0 {vdd*bit2}
vtrim1 trim1_source 0 {vdd*bit1}
vtrim0 trim0_source 0 {vdd*bit0}
xbuf_trim6 trim6_source 0 0 vdd vdd trim6 sky130_fd_sc_hd__buf_2
xbuf_trim5 trim5_source 0 0 vdd vdd trim5 sky130_fd_sc_hd__buf_2
xbuf_trim4 trim4_source 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbuf_trim3 trim3_source 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuf_trim2 trim2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuf_trim1 trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuf_trim0 trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2

* two sampling cycles, the top plates released at the falling edge of the second, then trial B7
vreleased released_source 0 pwl(0 0 {tedge+1.5*tclk+tq-0.25n} 0 {tedge+1.5*tclk+tq+0.25n} {vdd})
vsample sample_source 0 pwl(0 {vdd} {tedge+2*tclk+tq-0.25n} {vdd} {tedge+2*tclk+tq+0.25n} 0)
vtrial trial_source 0 pwl(0 0 {tedge+2*tclk+tq-0.25n} 0 {tedge+2*tclk+tq+0.25n} {vdd})
xbuf_released released_source 0 0 vdd vdd released sky130_fd_sc_hd__buf_2
xtop_en released sample top_en vdd 0 sar_logic_top_en_driver
xbuf_sample sample_source 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_trial trial_source 0 0 vdd vdd trial sky130_fd_sc_hd__buf_2

* trial B7 after the release: bit 4 on vref, the others and the sub-DAC unit on ground
xdut top top_replica vin vref vcm sub sample top_en
+ trial 0 0 0 0
+ 0 trial trial trial trial trial trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cap_dac

* comparator with its strobe gate, bias and the controller's load
xstrobe clk sample 0 0 vdd vdd strobe sky130_fd_sc_hd__or2_1
xbias ibias vbn vdd 0 bias
xcmp top top_replica strobe vbn comp vdd 0 comparator
xload comp vdd 0 sar_logic_comp_load

* wire-load estimates between blocks, as in the converter
cw_top top 0 4f
cw_replica top_replica 0 4f
cw_strobe strobe 0 3f

.control
save v(top) v(top_replica) v(reference)

* Results are kept in the const plot, which every transient's plot can reach.
setplot const
let step_volts = 0.008
let difference_at = vector(2)
* compose reads a leading minus as a subtraction, so the codes are written 100 up.
compose codes values 37 68 69 84 85 99 99.5 100 101 102 103 104 107 108 115 116 131 132 163
let codes = codes - 100
let count = length(codes)
let shift = vector(count)
let vref_level = 0

* attenuation, from two runs at zero trim with the input 8 mV above and below the B7 level
* Each run is one release of the sampled front end. The plates are read at 93 ns, just before the
* B7 strobe at tedge + 2.5 tclk, with the comparator's kickback of the earlier strobes included.
let index = 0
while index < 2
  let trial_offset = step_volts * (2 * index - 1)
  alterparam offset = $&trial_offset
  reset
  tran 50p 94n
  let difference = v(top) - v(top_replica)
  meas tran strobe_difference find difference at=93n
  let const.difference_at[index] = strobe_difference
  let const.vref_level = v(reference)[0]
  let index = index + 1
end
alterparam offset = 0

* signed codes across every carry of the magnitude and both sides of zero
* Sign 1 with magnitude 0 is written as -0.5 and read as magnitude 0.
let index = 0
while index < count
  let trim_code = codes[index]
  let negative = 0
  if trim_code < 0
    let negative = 1
  end
  let magnitude = floor(abs(trim_code))
  alterparam sign = $&negative
  let value = magnitude - 2 * floor(magnitude / 2)
  alterparam bit0 = $&value
  let value = floor(magnitude / 2) - 2 * floor(magnitude / 4)
  alterparam bit1 = $&value
  let value = floor(magnitude / 4) - 2 * floor(magnitude / 8)
  alterparam bit2 = $&value
  let value = floor(magnitude / 8) - 2 * floor(magnitude / 16)
  alterparam bit3 = $&value
  let value = floor(magnitude / 16) - 2 * floor(magnitude / 32)
  alterparam bit4 = $&value
  let value = floor(magnitude / 32)
  alterparam bit5 = $&value
  reset
  tran 50p 94n
  let difference = v(top) - v(top_replica)
  meas tran strobe_difference find difference at=93n
  let const.shift[index] = strobe_difference
  echo "run $&index: v(top) - v(top_replica) = $&strobe_difference V"
  let index = index + 1
end

* shift of top_replica against code +0, in LSB at the input
setplot const
let attenuation = (difference_at[0] - difference_at[1]) / (2 * step_volts)
let lsb_at_comparator = attenuation * vref_level / 256
let zero_index = 7
let shift_lsb = (shift[zero_index] - shift) / lsb_at_comparator
let trim_zero_lsb = abs(shift_lsb[6])
let trim_range_lsb = min(shift_lsb[count - 1], -shift_lsb[0])
echo "attenuation = $&attenuation"
print codes shift_lsb

* steps between adjacent codes, and the smallest gain over any pair in order
let largest = 0
let smallest = 1
let margin = 1
let index = 1
while index < count
  let gain = shift_lsb[index] - shift_lsb[index - 1]
  let width = floor(abs(codes[index])) - floor(abs(codes[index - 1]))
  if codes[index - 1] < 0
    let width = floor(abs(codes[index])) + floor(abs(codes[index - 1]))
  end
  if index = zero_index
    let width = 0
  end
  if width = 1
    if gain > largest
      let largest = gain
    end
    if gain < smallest
      let smallest = gain
    end
  end
  if width > 0
    if gain < margin
      let margin = gain
    end
  end
  let index = index + 1
end
let trim_step_lsb = largest
let trim_step_smallest_lsb = smallest
let trim_monotonic_margin_lsb = margin
let trim_step_mean_lsb = (shift_lsb[count - 1] - shift_lsb[0]) / 126
echo "trim_step_lsb = $&trim_step_lsb"
echo "trim_step_smallest_lsb = $&trim_step_smallest_lsb"
echo "trim_step_mean_lsb = $&trim_step_mean_lsb"
echo "trim_range_lsb = $&trim_range_lsb"
echo "trim_monotonic_margin_lsb = $&trim_monotonic_margin_lsb"
echo "trim_zero_lsb = $&trim_zero_lsb"
.endc

.end
