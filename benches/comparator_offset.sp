* comparator_offset: trip point of the comparator on plate-sized floating inputs, by bisection

* controller cells on comp and the top_en driver, from the synthesised netlist
.include ../build/sar_logic_loads.spice

.param tclk={1/30e6}
.param tedge={10n}
.param tq={0.3n}
.param offset=0

* comparator and bias, first of the instances
* A seed draws mismatch in the order of the instances, so with these two first the comparator has
* the same draw as in the model's block-parameter deck.
xcmp top top_replica strobe vbn comp vdd 0 comparator
xbias ibias vbn vdd 0 bias

* supplies and bias current
vdd vdd 0 {vdd}
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
ibias vdd ibias 5u

* clock, rising edges at tedge + k tclk, buffered as in the converter
vclk clk_source 0 pulse(0 {vdd} {tedge-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* two sampling cycles hold the latch in reset, then the first trial, as in the converter
vsample sample_source 0 pwl(0 {vdd} {tedge+2*tclk+tq-0.25n} {vdd} {tedge+2*tclk+tq+0.25n} 0)
xbuf_sample sample_source 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2

* plates of the array's size, floating during a trial
* The 10 Mohm bench resistors only set the plates to vcm. Their time constant of about 12 us
* keeps the plates floating against the latch's kickback, as the top plates are in the converter.
xplate_top top bottom_top sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xplate_replica top_replica bottom_replica sky130_fd_pr__cap_mim_m3_1 w=24 l=24
rhold_top vcm top 10meg
rhold_replica vcm top_replica 10meg

* trial step on the top plate's bottom at the first trial's rising edge, through 50 ohm
vtrial trial_source 0 pwl(0 {vcm} {tedge+2*tclk+tq-0.25n} {vcm} {tedge+2*tclk+tq+0.25n} {vcm+offset})
rtrial trial_source bottom_top 50
vquiet quiet_source 0 {vcm}
rquiet quiet_source bottom_replica 50

* strobe gate and the controller's load
xstrobe clk sample 0 0 vdd vdd strobe sky130_fd_sc_hd__or2_1
xload comp vdd 0 sar_logic_comp_load

* wire-load estimates between blocks, as in the converter
cw_top top 0 4f
cw_replica top_replica 0 4f
cw_strobe strobe 0 3f

.control
save v(comp) v(vdd) v(top) v(top_replica)
let low = -0.02
let high = 0.02
let count = 0

* bisect over +-20 mV of step, one decision a trial
* comp at the end of the run, past the edge that ends the trial, holds the first strobe's decision, and the
* input difference is read just before that strobe at tedge + 2.5 tclk.
while count < 13
  let middle = (low + high) / 2
  alterparam offset = $&middle
  reset
  tran 50p 114n
  let decision = v(comp)[length(v(comp)) - 1]
  let difference = v(top) - v(top_replica)
  meas tran strobe_input find difference at=92.5n
  if decision > v(vdd)[0] / 2
    let high = middle
  else
    let low = middle
  end
  echo "step $&count: trial $&middle V gives $&decision V with $&strobe_input V at the comparator"
  let count = count + 1
end

* report the trip in mV at the comparator's inputs
* A trip at either end of the search is outside the search range, so it voids the run.
if abs((low + high) / 2) > 0.0199
  echo "error: the trip lies outside the +-20 mV search"
end
let offset_mv = 1000 * strobe_input
echo "offset_mv = $&offset_mv"
.endc

.end
