* comparator_gain: preamp gain at the latch inputs, read before each strobe

.param tclk={1/30e6}
.param tedge={10n}
.param step={2m}

* power the comparator and its bias diode
vdd vdd 0 {vdd}
ibias vdd vbn 5u
xdiode vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* buffer the clock as the converter does
vclk clk_source 0 pulse(0 {vdd} {tedge-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk_in 50
xbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* drive both inputs around vcm through the column's source impedance
* The difference is +step for three cycles and -step for the next three.
vinp inp_source 0 pwl(
+ 0 {vcm+step/2}
+ {tedge+3*tclk-0.25n} {vcm+step/2}
+ {tedge+3*tclk+0.25n} {vcm-step/2})
vinn inn_source 0 pwl(
+ 0 {vcm-step/2}
+ {tedge+3*tclk-0.25n} {vcm-step/2}
+ {tedge+3*tclk+0.25n} {vcm+step/2})
rinp inp_source inp 1k
rinn inn_source inn 1k

* load the comparator with its flip-flop
xdut inp inn clk vbn comp vdd 0 comparator
xreg clk comp vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

.tran 20p {tedge+6*tclk}

* read the preamp outputs 0.5 ns before the third strobe of each sign
.meas tran p_plus find v(xdut.pre_p) at={tedge+2.5*tclk-0.5n}
.meas tran n_plus find v(xdut.pre_n) at={tedge+2.5*tclk-0.5n}
.meas tran p_minus find v(xdut.pre_p) at={tedge+5.5*tclk-0.5n}
.meas tran n_minus find v(xdut.pre_n) at={tedge+5.5*tclk-0.5n}
.meas tran gain param='((p_plus-n_plus)-(p_minus-n_minus))/(2*step)'

* read them again 0.5 ns into the same strobes, while the latch integrates
* The latch's turn-on kicks both outputs up and shrinks their difference for a few hundred ps. This
* figure is printed beside the row, which keeps the settled reading above.
.meas tran p_strobed find v(xdut.pre_p) at={tedge+2.5*tclk+0.5n}
.meas tran n_strobed find v(xdut.pre_n) at={tedge+2.5*tclk+0.5n}
.meas tran p_minus_strobed find v(xdut.pre_p) at={tedge+5.5*tclk+0.5n}
.meas tran n_minus_strobed find v(xdut.pre_n) at={tedge+5.5*tclk+0.5n}
.meas tran gain_strobed param='((p_strobed-n_strobed)-(p_minus_strobed-n_minus_strobed))/(2*step)'

.end
