* dac_settling: top-plate error at the strobe of each bit trial

* controller cells on comp and the top_en driver, from the synthesised netlist
.include ../build/sar_logic_loads.spice

.param tclk={1/30e6}
.param tedge={10n}
.param tq={0.3n}
.param lsb={vref/256}
.param half={vdd/2}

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

* input paths at the centres of codes 127, 191, 64, 223, 239 and 247
* On 191 and 64, B6 leaves half an LSB right after 63.5 LSB of the opposite sign in B7.
vin vin_source 0 pwl(
+ 0 {127.5*vref/256}
+ {tedge+26*tclk+tq-0.25n} {127.5*vref/256} {tedge+26*tclk+tq+0.25n} {191.5*vref/256}
+ {tedge+33*tclk+tq-0.25n} {191.5*vref/256} {tedge+33*tclk+tq+0.25n} {64.5*vref/256}
+ {tedge+40*tclk+tq-0.25n} {64.5*vref/256} {tedge+40*tclk+tq+0.25n} {223.5*vref/256}
+ {tedge+48*tclk+tq-0.25n} {223.5*vref/256} {tedge+48*tclk+tq+0.25n} {239.5*vref/256}
+ {tedge+57*tclk+tq-0.25n} {239.5*vref/256} {tedge+57*tclk+tq+0.25n} {247.5*vref/256})
rin vin_source vin 1k

* enables, each from a kit buffer as from the controller's flip-flops
* tq stands in for the flip-flops' clock-to-output delay.
* The pwl sources of the input and the enables, the transient and the strobe measures are written
* by benches/enable_waveforms.py.
* Each path converts once up to its last judged trial, and holds each judged trial for four
* cycles. Its plates are read at the fall of the trial's first cycle, where a conversion strobes it,
* and at the fall of the fourth, settled, with the same history before both. quiet holds the
* comparator's strobe off while sampling and in the first three cycles of each held trial, so the
* pass strobes once a trial and the floating top_replica carries the kickback of a conversion.
ven_sample sample_source 0 pwl(
+ 0 {vdd}
+ {tedge+3*tclk+tq-0.25n} {vdd} {tedge+3*tclk+tq+0.25n} 0
+ {tedge+26*tclk+tq-0.25n} 0 {tedge+26*tclk+tq+0.25n} {vdd}
+ {tedge+28*tclk+tq-0.25n} {vdd} {tedge+28*tclk+tq+0.25n} 0
+ {tedge+33*tclk+tq-0.25n} 0 {tedge+33*tclk+tq+0.25n} {vdd}
+ {tedge+35*tclk+tq-0.25n} {vdd} {tedge+35*tclk+tq+0.25n} 0
+ {tedge+40*tclk+tq-0.25n} 0 {tedge+40*tclk+tq+0.25n} {vdd}
+ {tedge+42*tclk+tq-0.25n} {vdd} {tedge+42*tclk+tq+0.25n} 0
+ {tedge+48*tclk+tq-0.25n} 0 {tedge+48*tclk+tq+0.25n} {vdd}
+ {tedge+50*tclk+tq-0.25n} {vdd} {tedge+50*tclk+tq+0.25n} 0
+ {tedge+57*tclk+tq-0.25n} 0 {tedge+57*tclk+tq+0.25n} {vdd}
+ {tedge+59*tclk+tq-0.25n} {vdd} {tedge+59*tclk+tq+0.25n} 0
+ {tedge+67*tclk+tq-0.25n} 0 {tedge+67*tclk+tq+0.25n} {vdd})

ven_released released_source 0 pwl(
+ 0 0
+ {tedge+2.5*tclk+tq-0.25n} 0 {tedge+2.5*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0
+ {tedge+27.5*tclk+tq-0.25n} 0 {tedge+27.5*tclk+tq+0.25n} {vdd}
+ {tedge+33*tclk+tq-0.25n} {vdd} {tedge+33*tclk+tq+0.25n} 0
+ {tedge+34.5*tclk+tq-0.25n} 0 {tedge+34.5*tclk+tq+0.25n} {vdd}
+ {tedge+40*tclk+tq-0.25n} {vdd} {tedge+40*tclk+tq+0.25n} 0
+ {tedge+41.5*tclk+tq-0.25n} 0 {tedge+41.5*tclk+tq+0.25n} {vdd}
+ {tedge+48*tclk+tq-0.25n} {vdd} {tedge+48*tclk+tq+0.25n} 0
+ {tedge+49.5*tclk+tq-0.25n} 0 {tedge+49.5*tclk+tq+0.25n} {vdd}
+ {tedge+57*tclk+tq-0.25n} {vdd} {tedge+57*tclk+tq+0.25n} 0
+ {tedge+58.5*tclk+tq-0.25n} 0 {tedge+58.5*tclk+tq+0.25n} {vdd}
+ {tedge+67*tclk+tq-0.25n} {vdd} {tedge+67*tclk+tq+0.25n} 0)

ven_sub_en sub_en_source 0 pwl(
+ 0 0
+ {tedge+3*tclk+tq-0.25n} 0 {tedge+3*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0
+ {tedge+28*tclk+tq-0.25n} 0 {tedge+28*tclk+tq+0.25n} {vdd}
+ {tedge+33*tclk+tq-0.25n} {vdd} {tedge+33*tclk+tq+0.25n} 0
+ {tedge+35*tclk+tq-0.25n} 0 {tedge+35*tclk+tq+0.25n} {vdd}
+ {tedge+40*tclk+tq-0.25n} {vdd} {tedge+40*tclk+tq+0.25n} 0
+ {tedge+42*tclk+tq-0.25n} 0 {tedge+42*tclk+tq+0.25n} {vdd}
+ {tedge+48*tclk+tq-0.25n} {vdd} {tedge+48*tclk+tq+0.25n} 0
+ {tedge+50*tclk+tq-0.25n} 0 {tedge+50*tclk+tq+0.25n} {vdd}
+ {tedge+57*tclk+tq-0.25n} {vdd} {tedge+57*tclk+tq+0.25n} 0
+ {tedge+59*tclk+tq-0.25n} 0 {tedge+59*tclk+tq+0.25n} {vdd}
+ {tedge+67*tclk+tq-0.25n} {vdd} {tedge+67*tclk+tq+0.25n} 0)

ven_quiet quiet_source 0 pwl(
+ 0 {vdd}
+ {tedge+6*tclk+tq-0.25n} {vdd} {tedge+6*tclk+tq+0.25n} 0
+ {tedge+7*tclk+tq-0.25n} 0 {tedge+7*tclk+tq+0.25n} {vdd}
+ {tedge+10*tclk+tq-0.25n} {vdd} {tedge+10*tclk+tq+0.25n} 0
+ {tedge+14*tclk+tq-0.25n} 0 {tedge+14*tclk+tq+0.25n} {vdd}
+ {tedge+17*tclk+tq-0.25n} {vdd} {tedge+17*tclk+tq+0.25n} 0
+ {tedge+18*tclk+tq-0.25n} 0 {tedge+18*tclk+tq+0.25n} {vdd}
+ {tedge+21*tclk+tq-0.25n} {vdd} {tedge+21*tclk+tq+0.25n} 0
+ {tedge+22*tclk+tq-0.25n} 0 {tedge+22*tclk+tq+0.25n} {vdd}
+ {tedge+25*tclk+tq-0.25n} {vdd} {tedge+25*tclk+tq+0.25n} 0
+ {tedge+26*tclk+tq-0.25n} 0 {tedge+26*tclk+tq+0.25n} {vdd}
+ {tedge+28*tclk+tq-0.25n} {vdd} {tedge+28*tclk+tq+0.25n} 0
+ {tedge+29*tclk+tq-0.25n} 0 {tedge+29*tclk+tq+0.25n} {vdd}
+ {tedge+32*tclk+tq-0.25n} {vdd} {tedge+32*tclk+tq+0.25n} 0
+ {tedge+33*tclk+tq-0.25n} 0 {tedge+33*tclk+tq+0.25n} {vdd}
+ {tedge+35*tclk+tq-0.25n} {vdd} {tedge+35*tclk+tq+0.25n} 0
+ {tedge+36*tclk+tq-0.25n} 0 {tedge+36*tclk+tq+0.25n} {vdd}
+ {tedge+39*tclk+tq-0.25n} {vdd} {tedge+39*tclk+tq+0.25n} 0
+ {tedge+40*tclk+tq-0.25n} 0 {tedge+40*tclk+tq+0.25n} {vdd}
+ {tedge+42*tclk+tq-0.25n} {vdd} {tedge+42*tclk+tq+0.25n} 0
+ {tedge+44*tclk+tq-0.25n} 0 {tedge+44*tclk+tq+0.25n} {vdd}
+ {tedge+47*tclk+tq-0.25n} {vdd} {tedge+47*tclk+tq+0.25n} 0
+ {tedge+48*tclk+tq-0.25n} 0 {tedge+48*tclk+tq+0.25n} {vdd}
+ {tedge+50*tclk+tq-0.25n} {vdd} {tedge+50*tclk+tq+0.25n} 0
+ {tedge+53*tclk+tq-0.25n} 0 {tedge+53*tclk+tq+0.25n} {vdd}
+ {tedge+56*tclk+tq-0.25n} {vdd} {tedge+56*tclk+tq+0.25n} 0
+ {tedge+57*tclk+tq-0.25n} 0 {tedge+57*tclk+tq+0.25n} {vdd}
+ {tedge+59*tclk+tq-0.25n} {vdd} {tedge+59*tclk+tq+0.25n} 0
+ {tedge+63*tclk+tq-0.25n} 0 {tedge+63*tclk+tq+0.25n} {vdd}
+ {tedge+66*tclk+tq-0.25n} {vdd} {tedge+66*tclk+tq+0.25n} 0
+ {tedge+67*tclk+tq-0.25n} 0 {tedge+67*tclk+tq+0.25n} {vdd})

ven_ref0 ref0_source 0 pwl(
+ 0 0
+ {tedge+13*tclk+tq-0.25n} 0 {tedge+13*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0
+ {tedge+63*tclk+tq-0.25n} 0 {tedge+63*tclk+tq+0.25n} {vdd}
+ {tedge+67*tclk+tq-0.25n} {vdd} {tedge+67*tclk+tq+0.25n} 0)

ven_ref1 ref1_source 0 pwl(
+ 0 0
+ {tedge+12*tclk+tq-0.25n} 0 {tedge+12*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0
+ {tedge+53*tclk+tq-0.25n} 0 {tedge+53*tclk+tq+0.25n} {vdd}
+ {tedge+57*tclk+tq-0.25n} {vdd} {tedge+57*tclk+tq+0.25n} 0
+ {tedge+62*tclk+tq-0.25n} 0 {tedge+62*tclk+tq+0.25n} {vdd}
+ {tedge+67*tclk+tq-0.25n} {vdd} {tedge+67*tclk+tq+0.25n} 0)

ven_ref2 ref2_source 0 pwl(
+ 0 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0
+ {tedge+44*tclk+tq-0.25n} 0 {tedge+44*tclk+tq+0.25n} {vdd}
+ {tedge+48*tclk+tq-0.25n} {vdd} {tedge+48*tclk+tq+0.25n} 0
+ {tedge+52*tclk+tq-0.25n} 0 {tedge+52*tclk+tq+0.25n} {vdd}
+ {tedge+57*tclk+tq-0.25n} {vdd} {tedge+57*tclk+tq+0.25n} 0
+ {tedge+61*tclk+tq-0.25n} 0 {tedge+61*tclk+tq+0.25n} {vdd}
+ {tedge+67*tclk+tq-0.25n} {vdd} {tedge+67*tclk+tq+0.25n} 0)

ven_ref3 ref3_source 0 pwl(
+ 0 0
+ {tedge+7*tclk+tq-0.25n} 0 {tedge+7*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0
+ {tedge+29*tclk+tq-0.25n} 0 {tedge+29*tclk+tq+0.25n} {vdd}
+ {tedge+33*tclk+tq-0.25n} {vdd} {tedge+33*tclk+tq+0.25n} 0
+ {tedge+36*tclk+tq-0.25n} 0 {tedge+36*tclk+tq+0.25n} {vdd}
+ {tedge+40*tclk+tq-0.25n} {vdd} {tedge+40*tclk+tq+0.25n} 0
+ {tedge+43*tclk+tq-0.25n} 0 {tedge+43*tclk+tq+0.25n} {vdd}
+ {tedge+48*tclk+tq-0.25n} {vdd} {tedge+48*tclk+tq+0.25n} 0
+ {tedge+51*tclk+tq-0.25n} 0 {tedge+51*tclk+tq+0.25n} {vdd}
+ {tedge+57*tclk+tq-0.25n} {vdd} {tedge+57*tclk+tq+0.25n} 0
+ {tedge+60*tclk+tq-0.25n} 0 {tedge+60*tclk+tq+0.25n} {vdd}
+ {tedge+67*tclk+tq-0.25n} {vdd} {tedge+67*tclk+tq+0.25n} 0)

ven_ref4 ref4_source 0 pwl(
+ 0 0
+ {tedge+3*tclk+tq-0.25n} 0 {tedge+3*tclk+tq+0.25n} {vdd}
+ {tedge+7*tclk+tq-0.25n} {vdd} {tedge+7*tclk+tq+0.25n} 0
+ {tedge+28*tclk+tq-0.25n} 0 {tedge+28*tclk+tq+0.25n} {vdd}
+ {tedge+33*tclk+tq-0.25n} {vdd} {tedge+33*tclk+tq+0.25n} 0
+ {tedge+35*tclk+tq-0.25n} 0 {tedge+35*tclk+tq+0.25n} {vdd}
+ {tedge+36*tclk+tq-0.25n} {vdd} {tedge+36*tclk+tq+0.25n} 0
+ {tedge+42*tclk+tq-0.25n} 0 {tedge+42*tclk+tq+0.25n} {vdd}
+ {tedge+48*tclk+tq-0.25n} {vdd} {tedge+48*tclk+tq+0.25n} 0
+ {tedge+50*tclk+tq-0.25n} 0 {tedge+50*tclk+tq+0.25n} {vdd}
+ {tedge+57*tclk+tq-0.25n} {vdd} {tedge+57*tclk+tq+0.25n} 0
+ {tedge+59*tclk+tq-0.25n} 0 {tedge+59*tclk+tq+0.25n} {vdd}
+ {tedge+67*tclk+tq-0.25n} {vdd} {tedge+67*tclk+tq+0.25n} 0)

ven_gnd0 gnd0_source 0 pwl(
+ 0 0
+ {tedge+3*tclk+tq-0.25n} 0 {tedge+3*tclk+tq+0.25n} {vdd}
+ {tedge+13*tclk+tq-0.25n} {vdd} {tedge+13*tclk+tq+0.25n} 0
+ {tedge+28*tclk+tq-0.25n} 0 {tedge+28*tclk+tq+0.25n} {vdd}
+ {tedge+33*tclk+tq-0.25n} {vdd} {tedge+33*tclk+tq+0.25n} 0
+ {tedge+35*tclk+tq-0.25n} 0 {tedge+35*tclk+tq+0.25n} {vdd}
+ {tedge+40*tclk+tq-0.25n} {vdd} {tedge+40*tclk+tq+0.25n} 0
+ {tedge+42*tclk+tq-0.25n} 0 {tedge+42*tclk+tq+0.25n} {vdd}
+ {tedge+48*tclk+tq-0.25n} {vdd} {tedge+48*tclk+tq+0.25n} 0
+ {tedge+50*tclk+tq-0.25n} 0 {tedge+50*tclk+tq+0.25n} {vdd}
+ {tedge+57*tclk+tq-0.25n} {vdd} {tedge+57*tclk+tq+0.25n} 0
+ {tedge+59*tclk+tq-0.25n} 0 {tedge+59*tclk+tq+0.25n} {vdd}
+ {tedge+63*tclk+tq-0.25n} {vdd} {tedge+63*tclk+tq+0.25n} 0)

ven_gnd1 gnd1_source 0 pwl(
+ 0 0
+ {tedge+3*tclk+tq-0.25n} 0 {tedge+3*tclk+tq+0.25n} {vdd}
+ {tedge+12*tclk+tq-0.25n} {vdd} {tedge+12*tclk+tq+0.25n} 0
+ {tedge+28*tclk+tq-0.25n} 0 {tedge+28*tclk+tq+0.25n} {vdd}
+ {tedge+33*tclk+tq-0.25n} {vdd} {tedge+33*tclk+tq+0.25n} 0
+ {tedge+35*tclk+tq-0.25n} 0 {tedge+35*tclk+tq+0.25n} {vdd}
+ {tedge+40*tclk+tq-0.25n} {vdd} {tedge+40*tclk+tq+0.25n} 0
+ {tedge+42*tclk+tq-0.25n} 0 {tedge+42*tclk+tq+0.25n} {vdd}
+ {tedge+48*tclk+tq-0.25n} {vdd} {tedge+48*tclk+tq+0.25n} 0
+ {tedge+50*tclk+tq-0.25n} 0 {tedge+50*tclk+tq+0.25n} {vdd}
+ {tedge+53*tclk+tq-0.25n} {vdd} {tedge+53*tclk+tq+0.25n} 0
+ {tedge+59*tclk+tq-0.25n} 0 {tedge+59*tclk+tq+0.25n} {vdd}
+ {tedge+62*tclk+tq-0.25n} {vdd} {tedge+62*tclk+tq+0.25n} 0)

ven_gnd2 gnd2_source 0 pwl(
+ 0 0
+ {tedge+3*tclk+tq-0.25n} 0 {tedge+3*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+28*tclk+tq-0.25n} 0 {tedge+28*tclk+tq+0.25n} {vdd}
+ {tedge+33*tclk+tq-0.25n} {vdd} {tedge+33*tclk+tq+0.25n} 0
+ {tedge+35*tclk+tq-0.25n} 0 {tedge+35*tclk+tq+0.25n} {vdd}
+ {tedge+40*tclk+tq-0.25n} {vdd} {tedge+40*tclk+tq+0.25n} 0
+ {tedge+42*tclk+tq-0.25n} 0 {tedge+42*tclk+tq+0.25n} {vdd}
+ {tedge+44*tclk+tq-0.25n} {vdd} {tedge+44*tclk+tq+0.25n} 0
+ {tedge+50*tclk+tq-0.25n} 0 {tedge+50*tclk+tq+0.25n} {vdd}
+ {tedge+52*tclk+tq-0.25n} {vdd} {tedge+52*tclk+tq+0.25n} 0
+ {tedge+59*tclk+tq-0.25n} 0 {tedge+59*tclk+tq+0.25n} {vdd}
+ {tedge+61*tclk+tq-0.25n} {vdd} {tedge+61*tclk+tq+0.25n} 0)

ven_gnd3 gnd3_source 0 pwl(
+ 0 0
+ {tedge+3*tclk+tq-0.25n} 0 {tedge+3*tclk+tq+0.25n} {vdd}
+ {tedge+7*tclk+tq-0.25n} {vdd} {tedge+7*tclk+tq+0.25n} 0
+ {tedge+28*tclk+tq-0.25n} 0 {tedge+28*tclk+tq+0.25n} {vdd}
+ {tedge+29*tclk+tq-0.25n} {vdd} {tedge+29*tclk+tq+0.25n} 0
+ {tedge+35*tclk+tq-0.25n} 0 {tedge+35*tclk+tq+0.25n} {vdd}
+ {tedge+36*tclk+tq-0.25n} {vdd} {tedge+36*tclk+tq+0.25n} 0
+ {tedge+42*tclk+tq-0.25n} 0 {tedge+42*tclk+tq+0.25n} {vdd}
+ {tedge+43*tclk+tq-0.25n} {vdd} {tedge+43*tclk+tq+0.25n} 0
+ {tedge+50*tclk+tq-0.25n} 0 {tedge+50*tclk+tq+0.25n} {vdd}
+ {tedge+51*tclk+tq-0.25n} {vdd} {tedge+51*tclk+tq+0.25n} 0
+ {tedge+59*tclk+tq-0.25n} 0 {tedge+59*tclk+tq+0.25n} {vdd}
+ {tedge+60*tclk+tq-0.25n} {vdd} {tedge+60*tclk+tq+0.25n} 0)

ven_gnd4 gnd4_source 0 pwl(
+ 0 0
+ {tedge+7*tclk+tq-0.25n} 0 {tedge+7*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0
+ {tedge+36*tclk+tq-0.25n} 0 {tedge+36*tclk+tq+0.25n} {vdd}
+ {tedge+40*tclk+tq-0.25n} {vdd} {tedge+40*tclk+tq+0.25n} 0)

ven_tap0 tap0_source 0 pwl(
+ 0 {vdd}
+ {tedge+14*tclk+tq-0.25n} {vdd} {tedge+14*tclk+tq+0.25n} 0
+ {tedge+26*tclk+tq-0.25n} 0 {tedge+26*tclk+tq+0.25n} {vdd})

ven_tap4 tap4_source 0 pwl(
+ 0 0
+ {tedge+14*tclk+tq-0.25n} 0 {tedge+14*tclk+tq+0.25n} {vdd}
+ {tedge+18*tclk+tq-0.25n} {vdd} {tedge+18*tclk+tq+0.25n} 0)

ven_tap6 tap6_source 0 pwl(
+ 0 0
+ {tedge+18*tclk+tq-0.25n} 0 {tedge+18*tclk+tq+0.25n} {vdd}
+ {tedge+22*tclk+tq-0.25n} {vdd} {tedge+22*tclk+tq+0.25n} 0)

ven_tap7 tap7_source 0 pwl(
+ 0 0
+ {tedge+22*tclk+tq-0.25n} 0 {tedge+22*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0)

xbuf_sample sample_source 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_released released_source 0 0 vdd vdd released sky130_fd_sc_hd__buf_2
xtop_en released sample top_en vdd 0 sar_logic_top_en_driver
xbuf_sub_en sub_en_source 0 0 vdd vdd sub_en sky130_fd_sc_hd__buf_2
xbuf_quiet quiet_source 0 0 vdd vdd quiet sky130_fd_sc_hd__buf_2
xbuf_ref4 ref4_source 0 0 vdd vdd ref_en4 sky130_fd_sc_hd__buf_2
xbuf_ref3 ref3_source 0 0 vdd vdd ref_en3 sky130_fd_sc_hd__buf_2
xbuf_ref2 ref2_source 0 0 vdd vdd ref_en2 sky130_fd_sc_hd__buf_2
xbuf_ref1 ref1_source 0 0 vdd vdd ref_en1 sky130_fd_sc_hd__buf_2
xbuf_ref0 ref0_source 0 0 vdd vdd ref_en0 sky130_fd_sc_hd__buf_2
xbuf_gnd4 gnd4_source 0 0 vdd vdd gnd_en4 sky130_fd_sc_hd__buf_2
xbuf_gnd3 gnd3_source 0 0 vdd vdd gnd_en3 sky130_fd_sc_hd__buf_2
xbuf_gnd2 gnd2_source 0 0 vdd vdd gnd_en2 sky130_fd_sc_hd__buf_2
xbuf_gnd1 gnd1_source 0 0 vdd vdd gnd_en1 sky130_fd_sc_hd__buf_2
xbuf_gnd0 gnd0_source 0 0 vdd vdd gnd_en0 sky130_fd_sc_hd__buf_2
xbuf_tap7 tap7_source 0 0 vdd vdd tap_en7 sky130_fd_sc_hd__buf_2
xbuf_tap6 tap6_source 0 0 vdd vdd tap_en6 sky130_fd_sc_hd__buf_2
xbuf_tap4 tap4_source 0 0 vdd vdd tap_en4 sky130_fd_sc_hd__buf_2
xbuf_tap0 tap0_source 0 0 vdd vdd tap_en0 sky130_fd_sc_hd__buf_2

* taps that no path selects
xbuf_tap_off 0 0 0 vdd vdd tap_off sky130_fd_sc_hd__buf_2

* DAC, sub-DAC, comparator with its strobe gate, bias and the controller's load
xdut top top_replica vin vref vcm sub sample top_en
+ ref_en4 ref_en3 ref_en2 ref_en1 ref_en0
+ gnd_en4 gnd_en3 gnd_en2 gnd_en1 gnd_en0 sub_en 0 0 0 0 0 0 0 vdd 0 cap_dac
xrdac vref tap_en7 tap_en6 tap_off tap_en4 tap_off tap_off tap_off tap_en0 sub vdd 0 rdac
xbias ibias vbn vdd 0 bias
xstrobe clk quiet 0 0 vdd vdd strobe sky130_fd_sc_hd__or2_1
xcmp top top_replica strobe vbn comp vdd 0 comparator
xload comp vdd 0 sar_logic_comp_load

* wire-load estimates between blocks, as in the converter
cw_top top 0 4f
cw_replica top_replica 0 4f
cw_strobe strobe 0 3f
cw_sub sub 0 3f

.save v(top) v(top_replica) v(vref) v(clk)
.tran 0.1n {tedge+68*tclk}

* residues at the strobes that judge each trial
* A trial is judged only on a path that brings its residue within a few LSB. At a large residue the
* comparator's input charge moves the top plate by a few tenths of an LSB, which is no settling
* error and decides nothing. Each strobe is a falling clk edge, fall=k+1 in cycle k.
* trial  input, LSB  residue, LSB  fast     held
* B7     127.5       +0.5          fall=4    fall=7
* B6     64.5        -0.5          fall=37   fall=40
* B6     191.5       +0.5          fall=30   fall=33
* B5     223.5       +0.5          fall=45   fall=48
* B4     239.5       +0.5          fall=54   fall=57
* B3     247.5       +0.5          fall=64   fall=67
* B2     127.5       -3.5          fall=15   fall=18
* B1     127.5       -1.5          fall=19   fall=22
* B0     127.5       -0.5          fall=23   fall=26

.meas tran top_fast_b7_127 find v(top) when v(clk)=half fall=4
.meas tran replica_fast_b7_127 find v(top_replica) when v(clk)=half fall=4
.meas tran top_held_b7_127 find v(top) when v(clk)=half fall=7
.meas tran replica_held_b7_127 find v(top_replica) when v(clk)=half fall=7
.meas tran top_fast_b6_64 find v(top) when v(clk)=half fall=37
.meas tran replica_fast_b6_64 find v(top_replica) when v(clk)=half fall=37
.meas tran top_held_b6_64 find v(top) when v(clk)=half fall=40
.meas tran replica_held_b6_64 find v(top_replica) when v(clk)=half fall=40
.meas tran top_fast_b6_191 find v(top) when v(clk)=half fall=30
.meas tran replica_fast_b6_191 find v(top_replica) when v(clk)=half fall=30
.meas tran top_held_b6_191 find v(top) when v(clk)=half fall=33
.meas tran replica_held_b6_191 find v(top_replica) when v(clk)=half fall=33
.meas tran top_fast_b5_223 find v(top) when v(clk)=half fall=45
.meas tran replica_fast_b5_223 find v(top_replica) when v(clk)=half fall=45
.meas tran top_held_b5_223 find v(top) when v(clk)=half fall=48
.meas tran replica_held_b5_223 find v(top_replica) when v(clk)=half fall=48
.meas tran top_fast_b4_239 find v(top) when v(clk)=half fall=54
.meas tran replica_fast_b4_239 find v(top_replica) when v(clk)=half fall=54
.meas tran top_held_b4_239 find v(top) when v(clk)=half fall=57
.meas tran replica_held_b4_239 find v(top_replica) when v(clk)=half fall=57
.meas tran top_fast_b3_247 find v(top) when v(clk)=half fall=64
.meas tran replica_fast_b3_247 find v(top_replica) when v(clk)=half fall=64
.meas tran top_held_b3_247 find v(top) when v(clk)=half fall=67
.meas tran replica_held_b3_247 find v(top_replica) when v(clk)=half fall=67
.meas tran top_fast_b2_127 find v(top) when v(clk)=half fall=15
.meas tran replica_fast_b2_127 find v(top_replica) when v(clk)=half fall=15
.meas tran top_held_b2_127 find v(top) when v(clk)=half fall=18
.meas tran replica_held_b2_127 find v(top_replica) when v(clk)=half fall=18
.meas tran top_fast_b1_127 find v(top) when v(clk)=half fall=19
.meas tran replica_fast_b1_127 find v(top_replica) when v(clk)=half fall=19
.meas tran top_held_b1_127 find v(top) when v(clk)=half fall=22
.meas tran replica_held_b1_127 find v(top_replica) when v(clk)=half fall=22
.meas tran top_fast_b0_127 find v(top) when v(clk)=half fall=23
.meas tran replica_fast_b0_127 find v(top_replica) when v(clk)=half fall=23
.meas tran top_held_b0_127 find v(top) when v(clk)=half fall=26
.meas tran replica_held_b0_127 find v(top_replica) when v(clk)=half fall=26
.meas tran top_held_b6_127 find v(top) when v(clk)=half fall=11
.meas tran replica_held_b6_127 find v(top_replica) when v(clk)=half fall=11

* attenuation from the settled B7 and B6 residues of code 127, a step of vref 8/32
.meas tran vref_pin find v(vref) when v(clk)=half fall=7
.meas tran attenuation param='((top_held_b7_127-replica_held_b7_127)-(top_held_b6_127-replica_held_b6_127))/(vref_pin*8/32)'

* strobe error of each judged trial referred to the input
.meas tran error_b7_127_lsb param='abs((top_fast_b7_127-replica_fast_b7_127)-(top_held_b7_127-replica_held_b7_127))/attenuation/lsb'
.meas tran error_b6_64_lsb param='abs((top_fast_b6_64-replica_fast_b6_64)-(top_held_b6_64-replica_held_b6_64))/attenuation/lsb'
.meas tran error_b6_191_lsb param='abs((top_fast_b6_191-replica_fast_b6_191)-(top_held_b6_191-replica_held_b6_191))/attenuation/lsb'
.meas tran error_b5_223_lsb param='abs((top_fast_b5_223-replica_fast_b5_223)-(top_held_b5_223-replica_held_b5_223))/attenuation/lsb'
.meas tran error_b4_239_lsb param='abs((top_fast_b4_239-replica_fast_b4_239)-(top_held_b4_239-replica_held_b4_239))/attenuation/lsb'
.meas tran error_b3_247_lsb param='abs((top_fast_b3_247-replica_fast_b3_247)-(top_held_b3_247-replica_held_b3_247))/attenuation/lsb'
.meas tran error_b2_127_lsb param='abs((top_fast_b2_127-replica_fast_b2_127)-(top_held_b2_127-replica_held_b2_127))/attenuation/lsb'
.meas tran error_b1_127_lsb param='abs((top_fast_b1_127-replica_fast_b1_127)-(top_held_b1_127-replica_held_b1_127))/attenuation/lsb'
.meas tran error_b0_127_lsb param='abs((top_fast_b0_127-replica_fast_b0_127)-(top_held_b0_127-replica_held_b0_127))/attenuation/lsb'

* largest over the judged trials
.meas tran settling_error_lsb param='max(max(max(max(max(max(max(max(error_b7_127_lsb, error_b6_64_lsb), error_b6_191_lsb), error_b5_223_lsb), error_b4_239_lsb), error_b3_247_lsb), error_b2_127_lsb), error_b1_127_lsb), error_b0_127_lsb)'

.end
