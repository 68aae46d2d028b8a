* front_end_offset: trip point of the sampled front end by bisection

* controller cells on comp and the top_en driver, from the synthesised netlist
.include ../build/sar_logic_loads.spice

.param tclk={1/30e6}
.param tedge={10n}
.param tq={0.3n}
.param level={0.6}
.param offset=0
.param source=1k

* supplies, references and bias
vdd vdd 0 {vdd}
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
ibias vdd ibias 5u

* clock, rising edges at tedge + k tclk, buffered as in the converter
vclk clk_source 0 pulse(0 {vdd} {tedge-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* reference level, read back by the control block
vreference reference 0 {vref}

* input at level through the source impedance of the column
vin vin_source 0 {level}
rin vin_source vin {source}

* trial level of the bottom plates through the reference's source impedance
vtrial_level level_source 0 {level+offset}
rtrial_level level_source trial_level 50

* two sampling cycles, the top plates released at the falling edge of the second, then trial B7
vreleased released_source 0 pwl(0 0 {tedge+1.5*tclk+tq-0.25n} 0 {tedge+1.5*tclk+tq+0.25n} {vdd})
vsample sample_source 0 pwl(0 {vdd} {tedge+2*tclk+tq-0.25n} {vdd} {tedge+2*tclk+tq+0.25n} 0)
vtrial trial_source 0 pwl(0 0 {tedge+2*tclk+tq-0.25n} 0 {tedge+2*tclk+tq+0.25n} {vdd})
xbuf_released released_source 0 0 vdd vdd released sky130_fd_sc_hd__buf_2
xtop_en released sample top_en vdd 0 sar_logic_top_en_driver
xbuf_sample sample_source 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_trial trial_source 0 0 vdd vdd trial sky130_fd_sc_hd__buf_2

* every bottom plate from the input to the trial level, the sub-DAC unit too
xdut top top_replica vin trial_level vcm trial_level sample top_en
+ trial trial trial trial trial
+ 0 0 0 0 0 trial 0 0 0 0 0 0 0 vdd 0 cap_dac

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
save v(comp) v(vdd) v(top) v(top_replica) v(reference)
let low = -0.016
let high = 0.016
let count = 0

* bisect over +-16 mV at the input, one decision a trial
* Ten steps leave 31 uV of the input, well under the offset's spread, in about 70 % of the time
* that fourteen took.
* comp at the end of the run, past the edge that ends B7, holds the first strobe's decision. The input
* difference is read at 93 ns, just before that strobe at tedge + 2.5 tclk.
while count < 10
  let middle = (low + high) / 2
  alterparam offset = $&middle
  reset
  tran 50p 114n
  let decision = v(comp)[length(v(comp)) - 1]
  let difference = v(top) - v(top_replica)
  meas tran strobe_input find difference at=93n
  if decision > v(vdd)[0] / 2
    let high = middle
  else
    let low = middle
  end
  echo "step $&count: trial $&middle V gives $&decision V with $&strobe_input V at the comparator"
  let count = count + 1
end

* report the comparator's own trip and the trip referred to the input
* A trip at either end of the search lies outside it, so it voids the run.
if abs((low + high) / 2) > 0.0159
  echo "error: the trip lies outside the +-16 mV search"
end
let offset_mv = 1000 * strobe_input
let offset_at_input_signed_lsb = (low + high) / 2 / (v(reference)[0] / 256)
let offset_at_input_lsb = abs(offset_at_input_signed_lsb)
echo "offset_mv = $&offset_mv"
echo "offset_at_input_signed_lsb = $&offset_at_input_signed_lsb"
echo "offset_at_input_lsb = $&offset_at_input_lsb"
.endc

.end
