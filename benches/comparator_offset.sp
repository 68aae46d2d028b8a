* comparator_offset: trip point by bisection

.param tclk={1/30e6}
.param tedge={10n}
.param offset=0

* power the comparator and its bias
vdd vdd 0 {vdd}
vcm vcm_source 0 {vcm}
rcm vcm_source inn 50
ibias vdd ibias 5u

* buffer the clock as the converter does
vclk clk_source 0 pulse(0 {vdd} {tedge-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk_in 50
xbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* hold inp at the trial level behind the top-plate network
vin in_source 0 {vcm+offset}
rin in_source inp 2k
ctop inp 0 1.1p

* load the comparator with its flip-flop
xbias ibias vbn vdd 0 bias
xdut inp inn clk vbn comp vdd 0 comparator
xreg clk comp vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

.control
save v(q) v(vdd)
let low = -0.02
let high = 0.02
let step = 0

* bisect over +-20 mV with three strobes a trial
* The flip-flop output after the third rising edge holds the second strobe's decision, so the first strobe from the operating point is ignored.
while step < 14
  let middle = (low + high) / 2
  alterparam offset = $&middle
  reset
  tran 100p 80n
  let decision = v(q)[length(v(q)) - 1]
  if decision > v(vdd)[0] / 2
    let high = middle
  else
    let low = middle
  end
  echo "step $&step: trial $&middle V gives $&decision V"
  let step = step + 1
end

* report the trip point minus vcm
let offset_mv = 1000 * (low + high) / 2
echo "offset_mv = $&offset_mv"
.endc

.end
