* comparator_delay: strobe to comp for 1 mV after 200 mV of the opposite sign

.param tclk={1/30e6}
.param tedge={10n}
.param half={vdd/2}

* power the comparator and its bias
vdd vdd 0 {vdd}
vcm vcm_source 0 {vcm}
rcm vcm_source inn 50
ibias vdd ibias 5u

* buffer the clock as the converter does
vclk clk_source 0 pulse(0 {vdd} {tedge-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk_in 50
xbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* drive inp like the DAC top plate
* The input steps at rising edges: two cycles at -200 mV, then +1 mV, +200 mV and -1 mV.
vin in_source 0 pwl(
+ 0 {vcm-0.2}
+ {tedge+2*tclk-0.25n} {vcm-0.2}
+ {tedge+2*tclk+0.25n} {vcm+0.001}
+ {tedge+3*tclk-0.25n} {vcm+0.001}
+ {tedge+3*tclk+0.25n} {vcm+0.2}
+ {tedge+4*tclk-0.25n} {vcm+0.2}
+ {tedge+4*tclk+0.25n} {vcm-0.001})
rin in_source inp 2k
ctop inp 0 1.1p

* load the comparator with its flip-flop
xbias ibias vbn vdd 0 bias
xdut inp inn clk vbn comp vdd 0 comparator
xreg clk comp vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

.tran 20p {tedge+5*tclk+1n}

* find each strobe and its decision
* Every window closes at the next rising edge, so a wrong decision finds no crossing and voids the run.
.meas tran strobe_p when v(clk)=half fall=1 from={tedge+2.5*tclk-3n} to={tedge+3*tclk}
.meas tran decide_p when v(comp)=half rise=1 from={tedge+2.5*tclk-3n} to={tedge+3*tclk}
.meas tran strobe_n when v(clk)=half fall=1 from={tedge+4.5*tclk-3n} to={tedge+5*tclk}
.meas tran decide_n when v(comp)=half fall=1 from={tedge+4.5*tclk-3n} to={tedge+5*tclk}

* report the delays in ns
.meas tran delay_plus_ns param='(decide_p-strobe_p)*1e9'
.meas tran delay_minus_ns param='(decide_n-strobe_n)*1e9'
.meas tran delay_ns param='max(delay_plus_ns, delay_minus_ns)'

.end
