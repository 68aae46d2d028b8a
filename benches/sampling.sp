* sampling: input-dependent part of the sampled error

* controller cells on comp and the top_en driver, from the synthesised netlist
.include ../build/sar_logic_loads.spice

.param tclk={1/30e6}
.param tedge={10n}
.param tq={0.3n}
.param lsb={vref/256}

* supplies, references and bias
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
ibias vdd ibias 5u

* clock, rising edges at tedge + k tclk, buffered as in the converter
vclk clk_source 0 pulse(0 {vdd} {tedge-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* input, one level per conversion, changed while every input gate is off
* Each conversion takes six cycles: far rail, S0, S1, B7 and two of read-back.
vin vin_source 0 pwl(
+ 0 0.4
+ {tedge+1*tclk+1n} 0.4 {tedge+1*tclk+1.5n} 0.1
+ {tedge+7*tclk+1n} 0.1 {tedge+7*tclk+1.5n} 0.7
+ {tedge+13*tclk+1n} 0.7 {tedge+13*tclk+1.5n} 0.2
+ {tedge+19*tclk+1n} 0.2 {tedge+19*tclk+1.5n} 0.6
+ {tedge+25*tclk+1n} 0.6 {tedge+25*tclk+1.5n} 0.3
+ {tedge+31*tclk+1n} 0.3 {tedge+31*tclk+1.5n} 0.5
+ {tedge+37*tclk+1n} 0.5 {tedge+37*tclk+1.5n} 0.4)
rin vin_source vin 1k

* enables, each from a kit buffer as from the controller's flip-flops
* tq stands in for the flip-flops' clock-to-output delay.
* The pwl sources of the enables are written by benches/enable_waveforms.py.
* The array holds the far rail (vref below 0.4 V, vss from 0.4 V) in the first cycle of each conversion.
vsample sample_source 0 pwl(
+ 0 {vdd}
+ {tedge+1*tclk+tq-0.25n} {vdd} {tedge+1*tclk+tq+0.25n} 0
+ {tedge+2*tclk+tq-0.25n} 0 {tedge+2*tclk+tq+0.25n} {vdd}
+ {tedge+4*tclk+tq-0.25n} {vdd} {tedge+4*tclk+tq+0.25n} 0
+ {tedge+5*tclk+tq-0.25n} 0 {tedge+5*tclk+tq+0.25n} {vdd}
+ {tedge+7*tclk+tq-0.25n} {vdd} {tedge+7*tclk+tq+0.25n} 0
+ {tedge+8*tclk+tq-0.25n} 0 {tedge+8*tclk+tq+0.25n} {vdd}
+ {tedge+10*tclk+tq-0.25n} {vdd} {tedge+10*tclk+tq+0.25n} 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+13*tclk+tq-0.25n} {vdd} {tedge+13*tclk+tq+0.25n} 0
+ {tedge+14*tclk+tq-0.25n} 0 {tedge+14*tclk+tq+0.25n} {vdd}
+ {tedge+16*tclk+tq-0.25n} {vdd} {tedge+16*tclk+tq+0.25n} 0
+ {tedge+17*tclk+tq-0.25n} 0 {tedge+17*tclk+tq+0.25n} {vdd}
+ {tedge+19*tclk+tq-0.25n} {vdd} {tedge+19*tclk+tq+0.25n} 0
+ {tedge+20*tclk+tq-0.25n} 0 {tedge+20*tclk+tq+0.25n} {vdd}
+ {tedge+22*tclk+tq-0.25n} {vdd} {tedge+22*tclk+tq+0.25n} 0
+ {tedge+23*tclk+tq-0.25n} 0 {tedge+23*tclk+tq+0.25n} {vdd}
+ {tedge+25*tclk+tq-0.25n} {vdd} {tedge+25*tclk+tq+0.25n} 0
+ {tedge+26*tclk+tq-0.25n} 0 {tedge+26*tclk+tq+0.25n} {vdd}
+ {tedge+28*tclk+tq-0.25n} {vdd} {tedge+28*tclk+tq+0.25n} 0
+ {tedge+29*tclk+tq-0.25n} 0 {tedge+29*tclk+tq+0.25n} {vdd}
+ {tedge+31*tclk+tq-0.25n} {vdd} {tedge+31*tclk+tq+0.25n} 0
+ {tedge+32*tclk+tq-0.25n} 0 {tedge+32*tclk+tq+0.25n} {vdd}
+ {tedge+34*tclk+tq-0.25n} {vdd} {tedge+34*tclk+tq+0.25n} 0
+ {tedge+35*tclk+tq-0.25n} 0 {tedge+35*tclk+tq+0.25n} {vdd}
+ {tedge+37*tclk+tq-0.25n} {vdd} {tedge+37*tclk+tq+0.25n} 0
+ {tedge+38*tclk+tq-0.25n} 0 {tedge+38*tclk+tq+0.25n} {vdd}
+ {tedge+40*tclk+tq-0.25n} {vdd} {tedge+40*tclk+tq+0.25n} 0
+ {tedge+41*tclk+tq-0.25n} 0 {tedge+41*tclk+tq+0.25n} {vdd}
+ {tedge+43*tclk+tq-0.25n} {vdd} {tedge+43*tclk+tq+0.25n} 0)

vreleased released_source 0 pwl(
+ 0 0
+ {tedge+3.5*tclk+tq-0.25n} 0 {tedge+3.5*tclk+tq+0.25n} {vdd}
+ {tedge+7*tclk+tq-0.25n} {vdd} {tedge+7*tclk+tq+0.25n} 0
+ {tedge+9.5*tclk+tq-0.25n} 0 {tedge+9.5*tclk+tq+0.25n} {vdd}
+ {tedge+13*tclk+tq-0.25n} {vdd} {tedge+13*tclk+tq+0.25n} 0
+ {tedge+15.5*tclk+tq-0.25n} 0 {tedge+15.5*tclk+tq+0.25n} {vdd}
+ {tedge+19*tclk+tq-0.25n} {vdd} {tedge+19*tclk+tq+0.25n} 0
+ {tedge+21.5*tclk+tq-0.25n} 0 {tedge+21.5*tclk+tq+0.25n} {vdd}
+ {tedge+25*tclk+tq-0.25n} {vdd} {tedge+25*tclk+tq+0.25n} 0
+ {tedge+27.5*tclk+tq-0.25n} 0 {tedge+27.5*tclk+tq+0.25n} {vdd}
+ {tedge+31*tclk+tq-0.25n} {vdd} {tedge+31*tclk+tq+0.25n} 0
+ {tedge+33.5*tclk+tq-0.25n} 0 {tedge+33.5*tclk+tq+0.25n} {vdd}
+ {tedge+37*tclk+tq-0.25n} {vdd} {tedge+37*tclk+tq+0.25n} 0
+ {tedge+39.5*tclk+tq-0.25n} 0 {tedge+39.5*tclk+tq+0.25n} {vdd}
+ {tedge+45*tclk+tq-0.25n} {vdd} {tedge+45*tclk+tq+0.25n} 0)

vref4 ref4_source 0 pwl(
+ 0 0
+ {tedge+1*tclk+tq-0.25n} 0 {tedge+1*tclk+tq+0.25n} {vdd}
+ {tedge+2*tclk+tq-0.25n} {vdd} {tedge+2*tclk+tq+0.25n} 0
+ {tedge+4*tclk+tq-0.25n} 0 {tedge+4*tclk+tq+0.25n} {vdd}
+ {tedge+5*tclk+tq-0.25n} {vdd} {tedge+5*tclk+tq+0.25n} 0
+ {tedge+10*tclk+tq-0.25n} 0 {tedge+10*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+13*tclk+tq-0.25n} 0 {tedge+13*tclk+tq+0.25n} {vdd}
+ {tedge+14*tclk+tq-0.25n} {vdd} {tedge+14*tclk+tq+0.25n} 0
+ {tedge+16*tclk+tq-0.25n} 0 {tedge+16*tclk+tq+0.25n} {vdd}
+ {tedge+17*tclk+tq-0.25n} {vdd} {tedge+17*tclk+tq+0.25n} 0
+ {tedge+22*tclk+tq-0.25n} 0 {tedge+22*tclk+tq+0.25n} {vdd}
+ {tedge+23*tclk+tq-0.25n} {vdd} {tedge+23*tclk+tq+0.25n} 0
+ {tedge+25*tclk+tq-0.25n} 0 {tedge+25*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0
+ {tedge+28*tclk+tq-0.25n} 0 {tedge+28*tclk+tq+0.25n} {vdd}
+ {tedge+29*tclk+tq-0.25n} {vdd} {tedge+29*tclk+tq+0.25n} 0
+ {tedge+34*tclk+tq-0.25n} 0 {tedge+34*tclk+tq+0.25n} {vdd}
+ {tedge+35*tclk+tq-0.25n} {vdd} {tedge+35*tclk+tq+0.25n} 0
+ {tedge+40*tclk+tq-0.25n} 0 {tedge+40*tclk+tq+0.25n} {vdd}
+ {tedge+41*tclk+tq-0.25n} {vdd} {tedge+41*tclk+tq+0.25n} 0
+ {tedge+43*tclk+tq-0.25n} 0 {tedge+43*tclk+tq+0.25n} {vdd})

vref2 ref2_source 0 pwl(
+ 0 0
+ {tedge+1*tclk+tq-0.25n} 0 {tedge+1*tclk+tq+0.25n} {vdd}
+ {tedge+2*tclk+tq-0.25n} {vdd} {tedge+2*tclk+tq+0.25n} 0
+ {tedge+13*tclk+tq-0.25n} 0 {tedge+13*tclk+tq+0.25n} {vdd}
+ {tedge+14*tclk+tq-0.25n} {vdd} {tedge+14*tclk+tq+0.25n} 0
+ {tedge+25*tclk+tq-0.25n} 0 {tedge+25*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0
+ {tedge+44*tclk+tq-0.25n} 0 {tedge+44*tclk+tq+0.25n} {vdd})

vref_rest ref_rest_source 0 pwl(
+ 0 0
+ {tedge+1*tclk+tq-0.25n} 0 {tedge+1*tclk+tq+0.25n} {vdd}
+ {tedge+2*tclk+tq-0.25n} {vdd} {tedge+2*tclk+tq+0.25n} 0
+ {tedge+13*tclk+tq-0.25n} 0 {tedge+13*tclk+tq+0.25n} {vdd}
+ {tedge+14*tclk+tq-0.25n} {vdd} {tedge+14*tclk+tq+0.25n} 0
+ {tedge+25*tclk+tq-0.25n} 0 {tedge+25*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0)

vgnd4 gnd4_source 0 pwl(
+ 0 0
+ {tedge+7*tclk+tq-0.25n} 0 {tedge+7*tclk+tq+0.25n} {vdd}
+ {tedge+8*tclk+tq-0.25n} {vdd} {tedge+8*tclk+tq+0.25n} 0
+ {tedge+19*tclk+tq-0.25n} 0 {tedge+19*tclk+tq+0.25n} {vdd}
+ {tedge+20*tclk+tq-0.25n} {vdd} {tedge+20*tclk+tq+0.25n} 0
+ {tedge+31*tclk+tq-0.25n} 0 {tedge+31*tclk+tq+0.25n} {vdd}
+ {tedge+32*tclk+tq-0.25n} {vdd} {tedge+32*tclk+tq+0.25n} 0
+ {tedge+37*tclk+tq-0.25n} 0 {tedge+37*tclk+tq+0.25n} {vdd}
+ {tedge+38*tclk+tq-0.25n} {vdd} {tedge+38*tclk+tq+0.25n} 0)

vgnd2 gnd2_source 0 pwl(
+ 0 0
+ {tedge+4*tclk+tq-0.25n} 0 {tedge+4*tclk+tq+0.25n} {vdd}
+ {tedge+5*tclk+tq-0.25n} {vdd} {tedge+5*tclk+tq+0.25n} 0
+ {tedge+7*tclk+tq-0.25n} 0 {tedge+7*tclk+tq+0.25n} {vdd}
+ {tedge+8*tclk+tq-0.25n} {vdd} {tedge+8*tclk+tq+0.25n} 0
+ {tedge+10*tclk+tq-0.25n} 0 {tedge+10*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+16*tclk+tq-0.25n} 0 {tedge+16*tclk+tq+0.25n} {vdd}
+ {tedge+17*tclk+tq-0.25n} {vdd} {tedge+17*tclk+tq+0.25n} 0
+ {tedge+19*tclk+tq-0.25n} 0 {tedge+19*tclk+tq+0.25n} {vdd}
+ {tedge+20*tclk+tq-0.25n} {vdd} {tedge+20*tclk+tq+0.25n} 0
+ {tedge+22*tclk+tq-0.25n} 0 {tedge+22*tclk+tq+0.25n} {vdd}
+ {tedge+23*tclk+tq-0.25n} {vdd} {tedge+23*tclk+tq+0.25n} 0
+ {tedge+28*tclk+tq-0.25n} 0 {tedge+28*tclk+tq+0.25n} {vdd}
+ {tedge+29*tclk+tq-0.25n} {vdd} {tedge+29*tclk+tq+0.25n} 0
+ {tedge+31*tclk+tq-0.25n} 0 {tedge+31*tclk+tq+0.25n} {vdd}
+ {tedge+32*tclk+tq-0.25n} {vdd} {tedge+32*tclk+tq+0.25n} 0
+ {tedge+34*tclk+tq-0.25n} 0 {tedge+34*tclk+tq+0.25n} {vdd}
+ {tedge+35*tclk+tq-0.25n} {vdd} {tedge+35*tclk+tq+0.25n} 0
+ {tedge+37*tclk+tq-0.25n} 0 {tedge+37*tclk+tq+0.25n} {vdd}
+ {tedge+38*tclk+tq-0.25n} {vdd} {tedge+38*tclk+tq+0.25n} 0
+ {tedge+40*tclk+tq-0.25n} 0 {tedge+40*tclk+tq+0.25n} {vdd}
+ {tedge+41*tclk+tq-0.25n} {vdd} {tedge+41*tclk+tq+0.25n} 0
+ {tedge+43*tclk+tq-0.25n} 0 {tedge+43*tclk+tq+0.25n} {vdd}
+ {tedge+44*tclk+tq-0.25n} {vdd} {tedge+44*tclk+tq+0.25n} 0)

vgnd_rest gnd_rest_source 0 pwl(
+ 0 0
+ {tedge+4*tclk+tq-0.25n} 0 {tedge+4*tclk+tq+0.25n} {vdd}
+ {tedge+5*tclk+tq-0.25n} {vdd} {tedge+5*tclk+tq+0.25n} 0
+ {tedge+7*tclk+tq-0.25n} 0 {tedge+7*tclk+tq+0.25n} {vdd}
+ {tedge+8*tclk+tq-0.25n} {vdd} {tedge+8*tclk+tq+0.25n} 0
+ {tedge+10*tclk+tq-0.25n} 0 {tedge+10*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+16*tclk+tq-0.25n} 0 {tedge+16*tclk+tq+0.25n} {vdd}
+ {tedge+17*tclk+tq-0.25n} {vdd} {tedge+17*tclk+tq+0.25n} 0
+ {tedge+19*tclk+tq-0.25n} 0 {tedge+19*tclk+tq+0.25n} {vdd}
+ {tedge+20*tclk+tq-0.25n} {vdd} {tedge+20*tclk+tq+0.25n} 0
+ {tedge+22*tclk+tq-0.25n} 0 {tedge+22*tclk+tq+0.25n} {vdd}
+ {tedge+23*tclk+tq-0.25n} {vdd} {tedge+23*tclk+tq+0.25n} 0
+ {tedge+28*tclk+tq-0.25n} 0 {tedge+28*tclk+tq+0.25n} {vdd}
+ {tedge+29*tclk+tq-0.25n} {vdd} {tedge+29*tclk+tq+0.25n} 0
+ {tedge+31*tclk+tq-0.25n} 0 {tedge+31*tclk+tq+0.25n} {vdd}
+ {tedge+32*tclk+tq-0.25n} {vdd} {tedge+32*tclk+tq+0.25n} 0
+ {tedge+34*tclk+tq-0.25n} 0 {tedge+34*tclk+tq+0.25n} {vdd}
+ {tedge+35*tclk+tq-0.25n} {vdd} {tedge+35*tclk+tq+0.25n} 0
+ {tedge+37*tclk+tq-0.25n} 0 {tedge+37*tclk+tq+0.25n} {vdd}
+ {tedge+38*tclk+tq-0.25n} {vdd} {tedge+38*tclk+tq+0.25n} 0
+ {tedge+40*tclk+tq-0.25n} 0 {tedge+40*tclk+tq+0.25n} {vdd}
+ {tedge+41*tclk+tq-0.25n} {vdd} {tedge+41*tclk+tq+0.25n} 0
+ {tedge+43*tclk+tq-0.25n} 0 {tedge+43*tclk+tq+0.25n} {vdd})

vsub_en sub_en_source 0 pwl(
+ 0 0
+ {tedge+1*tclk+tq-0.25n} 0 {tedge+1*tclk+tq+0.25n} {vdd}
+ {tedge+2*tclk+tq-0.25n} {vdd} {tedge+2*tclk+tq+0.25n} 0
+ {tedge+4*tclk+tq-0.25n} 0 {tedge+4*tclk+tq+0.25n} {vdd}
+ {tedge+5*tclk+tq-0.25n} {vdd} {tedge+5*tclk+tq+0.25n} 0
+ {tedge+7*tclk+tq-0.25n} 0 {tedge+7*tclk+tq+0.25n} {vdd}
+ {tedge+8*tclk+tq-0.25n} {vdd} {tedge+8*tclk+tq+0.25n} 0
+ {tedge+10*tclk+tq-0.25n} 0 {tedge+10*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+13*tclk+tq-0.25n} 0 {tedge+13*tclk+tq+0.25n} {vdd}
+ {tedge+14*tclk+tq-0.25n} {vdd} {tedge+14*tclk+tq+0.25n} 0
+ {tedge+16*tclk+tq-0.25n} 0 {tedge+16*tclk+tq+0.25n} {vdd}
+ {tedge+17*tclk+tq-0.25n} {vdd} {tedge+17*tclk+tq+0.25n} 0
+ {tedge+19*tclk+tq-0.25n} 0 {tedge+19*tclk+tq+0.25n} {vdd}
+ {tedge+20*tclk+tq-0.25n} {vdd} {tedge+20*tclk+tq+0.25n} 0
+ {tedge+22*tclk+tq-0.25n} 0 {tedge+22*tclk+tq+0.25n} {vdd}
+ {tedge+23*tclk+tq-0.25n} {vdd} {tedge+23*tclk+tq+0.25n} 0
+ {tedge+25*tclk+tq-0.25n} 0 {tedge+25*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0
+ {tedge+28*tclk+tq-0.25n} 0 {tedge+28*tclk+tq+0.25n} {vdd}
+ {tedge+29*tclk+tq-0.25n} {vdd} {tedge+29*tclk+tq+0.25n} 0
+ {tedge+31*tclk+tq-0.25n} 0 {tedge+31*tclk+tq+0.25n} {vdd}
+ {tedge+32*tclk+tq-0.25n} {vdd} {tedge+32*tclk+tq+0.25n} 0
+ {tedge+34*tclk+tq-0.25n} 0 {tedge+34*tclk+tq+0.25n} {vdd}
+ {tedge+35*tclk+tq-0.25n} {vdd} {tedge+35*tclk+tq+0.25n} 0
+ {tedge+37*tclk+tq-0.25n} 0 {tedge+37*tclk+tq+0.25n} {vdd}
+ {tedge+38*tclk+tq-0.25n} {vdd} {tedge+38*tclk+tq+0.25n} 0
+ {tedge+40*tclk+tq-0.25n} 0 {tedge+40*tclk+tq+0.25n} {vdd}
+ {tedge+41*tclk+tq-0.25n} {vdd} {tedge+41*tclk+tq+0.25n} 0
+ {tedge+43*tclk+tq-0.25n} 0 {tedge+43*tclk+tq+0.25n} {vdd})

xbuf_sample sample_source 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_released released_source 0 0 vdd vdd released sky130_fd_sc_hd__buf_2

* top_en from the converter's own driver cell
* Its sample input is held high, because this bench also restores the top plate while the bottom
* plates hold a rail, which the converter never does.
xtop_en released vdd top_en vdd 0 sar_logic_top_en_driver
xbuf_ref4 ref4_source 0 0 vdd vdd ref_en4 sky130_fd_sc_hd__buf_2
xbuf_ref2 ref2_source 0 0 vdd vdd ref_en2 sky130_fd_sc_hd__buf_2
xbuf_ref_rest ref_rest_source 0 0 vdd vdd ref_en_rest sky130_fd_sc_hd__buf_2
xbuf_gnd4 gnd4_source 0 0 vdd vdd gnd_en4 sky130_fd_sc_hd__buf_2
xbuf_gnd2 gnd2_source 0 0 vdd vdd gnd_en2 sky130_fd_sc_hd__buf_2
xbuf_gnd_rest gnd_rest_source 0 0 vdd vdd gnd_en_rest sky130_fd_sc_hd__buf_2
xbuf_sub_en sub_en_source 0 0 vdd vdd sub_en sky130_fd_sc_hd__buf_2

* tap 0 held, as while sampling
xbuf_tap_on vdd 0 0 vdd vdd tap_on sky130_fd_sc_hd__buf_2
xbuf_tap_off 0 0 0 vdd vdd tap_off sky130_fd_sc_hd__buf_2

* DAC, sub-DAC, comparator with its strobe gate, bias and the controller's load
xdut top top_replica vin vref vcm sub sample top_en
+ ref_en4 ref_en_rest ref_en2 ref_en_rest ref_en_rest
+ gnd_en4 gnd_en_rest gnd_en2 gnd_en_rest gnd_en_rest sub_en 0 0 0 0 0 0 0 vdd 0 cap_dac
xrdac vref tap_off tap_off tap_off tap_off tap_off tap_off tap_off tap_on sub vdd 0 rdac
xbias ibias vbn vdd 0 bias
xstrobe clk sample 0 0 vdd vdd strobe sky130_fd_sc_hd__or2_1
xcmp top top_replica strobe vbn comp vdd 0 comparator
xload comp vdd 0 sar_logic_comp_load

* wire-load estimates between blocks, as in the converter
cw_top top 0 4f
cw_replica top_replica 0 4f
cw_strobe strobe 0 3f
cw_sub sub 0 3f

.save v(top) v(top_replica) v(vcm) v(vref)
.tran 0.1n {tedge+46*tclk}

* attenuation from a bottom-plate step of vref 4/32 (bit 2) near vcm
.meas tran top_step_low find v(top) at={tedge+43.5*tclk-1n}
.meas tran cm_step_low find v(vcm) at={tedge+43.5*tclk-1n}
.meas tran step_low param='top_step_low-cm_step_low'
.meas tran top_step_high find v(top) at={tedge+44.5*tclk-1n}
.meas tran cm_step_high find v(vcm) at={tedge+44.5*tclk-1n}
.meas tran step_high param='top_step_high-cm_step_high'
.meas tran vref_pin find v(vref) at={tedge+44.5*tclk-1n}
.meas tran attenuation param='(step_high-step_low)/(vref_pin*4/32)'

* replica's share of the same step, through the input pair's gate capacitance
.meas tran replica_step_low find v(top_replica) at={tedge+43.5*tclk-1n}
.meas tran replica_step_high find v(top_replica) at={tedge+44.5*tclk-1n}
.meas tran alpha param='(replica_step_high-replica_step_low)/(top_step_high-top_step_low)'

* top-plate restore from the bit-2 offset, time constant from 40 mV to 40 mV / e
.meas tran restore_start when v(top)={vcm+40m} fall=1 from={tedge+45*tclk}
.meas tran restore_end when v(top)={vcm+14.715m} fall=1 from={tedge+45*tclk}
.meas tran top_restore_tau_ns param='(restore_end-restore_start)*1e9'

* top-plate offset against top_replica after read-back, at the end of clk high in the second read-back cycle
.meas tran top_offset_0v1 find v(top) at={tedge+6.5*tclk-1n}
.meas tran replica_offset_0v1 find v(top_replica) at={tedge+6.5*tclk-1n}
.meas tran offset_0v1 param='top_offset_0v1-replica_offset_0v1'
.meas tran top_offset_0v7 find v(top) at={tedge+12.5*tclk-1n}
.meas tran replica_offset_0v7 find v(top_replica) at={tedge+12.5*tclk-1n}
.meas tran offset_0v7 param='top_offset_0v7-replica_offset_0v7'
.meas tran top_offset_0v2 find v(top) at={tedge+18.5*tclk-1n}
.meas tran replica_offset_0v2 find v(top_replica) at={tedge+18.5*tclk-1n}
.meas tran offset_0v2 param='top_offset_0v2-replica_offset_0v2'
.meas tran top_offset_0v6 find v(top) at={tedge+24.5*tclk-1n}
.meas tran replica_offset_0v6 find v(top_replica) at={tedge+24.5*tclk-1n}
.meas tran offset_0v6 param='top_offset_0v6-replica_offset_0v6'
.meas tran top_offset_0v3 find v(top) at={tedge+30.5*tclk-1n}
.meas tran replica_offset_0v3 find v(top_replica) at={tedge+30.5*tclk-1n}
.meas tran offset_0v3 param='top_offset_0v3-replica_offset_0v3'
.meas tran top_offset_0v5 find v(top) at={tedge+36.5*tclk-1n}
.meas tran replica_offset_0v5 find v(top_replica) at={tedge+36.5*tclk-1n}
.meas tran offset_0v5 param='top_offset_0v5-replica_offset_0v5'
.meas tran top_offset_0v4 find v(top) at={tedge+42.5*tclk-1n}
.meas tran replica_offset_0v4 find v(top_replica) at={tedge+42.5*tclk-1n}
.meas tran offset_0v4 param='top_offset_0v4-replica_offset_0v4'

* errors referred to the input
.meas tran error_0v1_lsb param='offset_0v1/attenuation/lsb'
.meas tran error_0v7_lsb param='offset_0v7/attenuation/lsb'
.meas tran error_0v2_lsb param='offset_0v2/attenuation/lsb'
.meas tran error_0v6_lsb param='offset_0v6/attenuation/lsb'
.meas tran error_0v3_lsb param='offset_0v3/attenuation/lsb'
.meas tran error_0v5_lsb param='offset_0v5/attenuation/lsb'
.meas tran error_0v4_lsb param='offset_0v4/attenuation/lsb'

* spread over the seven inputs
.meas tran error_max param='max(max(max(error_0v1_lsb, error_0v7_lsb), max(error_0v2_lsb, error_0v6_lsb)), max(max(error_0v3_lsb, error_0v5_lsb), error_0v4_lsb))'
.meas tran error_min param='min(min(min(error_0v1_lsb, error_0v7_lsb), min(error_0v2_lsb, error_0v6_lsb)), min(min(error_0v3_lsb, error_0v5_lsb), error_0v4_lsb))'
.meas tran input_dependent_error_lsb param='error_max-error_min'

.end
