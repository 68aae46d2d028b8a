* comparator_delay: strobe to comp for 1 mV after 200 mV of the opposite sign

* controller cells on comp and the top_en driver, from the synthesised netlist
.include ../build/sar_logic_loads.spice

.param tclk={1/30e6}
.param tedge={10n}
.param tq={0.3n}
.param half={vdd/2}
.param level={0.6}

* Share of a bottom-plate step seen between top and top_replica: a (0.82 to 0.86) times 1 - alpha.
* The input difference at each strobe is printed.
.param share={0.78}

* supplies, references and bias
vdd vdd 0 {vdd}
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
ibias vdd ibias 5u

* clock, rising edges at tedge + k tclk, buffered as in the converter
vclk clk_source 0 pulse(0 {vdd} {tedge-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* input at level through the source impedance of the column
vin vin_source 0 {level}
rin vin_source vin 1k

* trial levels of the bottom plates through the reference's source impedance
* Each level starts at a rising edge, as the controller updates the DAC: -200 mV, +1 mV, +200 mV
* and -1 mV at the comparator, one cycle each, after the input is sampled at level.
vstep step_source 0 pwl(
+ 0 {level-0.2/share}
+ {tedge+3*tclk+tq-0.25n} {level-0.2/share} {tedge+3*tclk+tq+0.25n} {level+0.001/share}
+ {tedge+4*tclk+tq-0.25n} {level+0.001/share} {tedge+4*tclk+tq+0.25n} {level+0.2/share}
+ {tedge+5*tclk+tq-0.25n} {level+0.2/share} {tedge+5*tclk+tq+0.25n} {level-0.001/share})
rstep step_source step 50

* two sampling cycles, the top plates released at the falling edge of the second, then the trials
vreleased released_source 0 pwl(0 0 {tedge+1.5*tclk+tq-0.25n} 0 {tedge+1.5*tclk+tq+0.25n} {vdd})
vsample sample_source 0 pwl(0 {vdd} {tedge+2*tclk+tq-0.25n} {vdd} {tedge+2*tclk+tq+0.25n} 0)
vtrial trial_source 0 pwl(0 0 {tedge+2*tclk+tq-0.25n} 0 {tedge+2*tclk+tq+0.25n} {vdd})
xbuf_released released_source 0 0 vdd vdd released sky130_fd_sc_hd__buf_2
xtop_en released sample top_en vdd 0 sar_logic_top_en_driver
xbuf_sample sample_source 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_trial trial_source 0 0 vdd vdd trial sky130_fd_sc_hd__buf_2

* every bottom plate from the input to the stepped level, the sub-DAC unit too
xdut top top_replica vin step vcm step sample top_en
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

.save v(top) v(top_replica) v(strobe) v(comp)
.tran 20p {tedge+6*tclk}

* input difference just before the +1 mV and -1 mV strobes
.meas tran top_plus find v(top) at={tedge+3.5*tclk-0.5n}
.meas tran replica_plus find v(top_replica) at={tedge+3.5*tclk-0.5n}
.meas tran input_plus_mv param='(top_plus-replica_plus)*1e3'
.meas tran top_minus find v(top) at={tedge+5.5*tclk-0.5n}
.meas tran replica_minus find v(top_replica) at={tedge+5.5*tclk-0.5n}
.meas tran input_minus_mv param='(top_minus-replica_minus)*1e3'

* find each strobe and its decision
* Every window closes at the next rising edge, so a wrong decision finds no crossing and voids the run.
.meas tran strobe_p when v(strobe)=half fall=1 from={tedge+3.5*tclk-3n} to={tedge+4*tclk}
.meas tran decide_p when v(comp)=half rise=1 from={tedge+3.5*tclk-3n} to={tedge+4*tclk}
.meas tran strobe_n when v(strobe)=half fall=1 from={tedge+5.5*tclk-3n} to={tedge+6*tclk}
.meas tran decide_n when v(comp)=half fall=1 from={tedge+5.5*tclk-3n} to={tedge+6*tclk}

* report the delays in ns
.meas tran delay_plus_ns param='(decide_p-strobe_p)*1e9'
.meas tran delay_minus_ns param='(decide_n-strobe_n)*1e9'
.meas tran delay_ns param='max(delay_plus_ns, delay_minus_ns)'

.end
