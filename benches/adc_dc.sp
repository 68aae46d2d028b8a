* adc_dc: twelve DC conversions of the whole converter

.include ../netlist/sar_adc.spice

.param tclk={1/30e6}

* calibration ahead of the first conversion
* With calibrate at 1 the controller spends 126 cycles on 63 calibration steps after the reset
* release, so the inputs and the end of the run move by that much.
.param calibration_time={calibrate*126*tclk}
.csparam stop={4.4u+calibration_time}

* supplies and references
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
ibias vdd ibias 5u

* clock, rising edges at every multiple of tclk
vclk clk_source 0 pulse(0 {vdd} {tclk-0.25n} 0.5n 0.5n {tclk/2-0.5n} {tclk})
rclk clk_source clk 50

* reset, released before the first rising edge
vrst rst_source 0 pwl(0 0 20n 0 20.5n {vdd})
rrst rst_source rst_n 50

* input, one level per conversion at the centre of its code
* Each level changes during bit trial B6 of the conversion before, when every input gate is off.
vin vin_source 0 pwl(
+ 0 {0.5*vref/256}
+ {3*tclk} {0.5*vref/256}
+ {3*tclk+0.5n} {128.5*vref/256}
+ {13*tclk} {128.5*vref/256}
+ {13*tclk+0.5n} {127.5*vref/256}
+ {23*tclk} {127.5*vref/256}
+ {23*tclk+0.5n} {252.5*vref/256}
+ {33*tclk} {252.5*vref/256}
+ {33*tclk+0.5n} {3.5*vref/256}
+ {43*tclk} {3.5*vref/256}
+ {43*tclk+0.5n} {223.5*vref/256}
+ {53*tclk} {223.5*vref/256}
+ {53*tclk+0.5n} {31.5*vref/256}
+ {63*tclk} {31.5*vref/256}
+ {63*tclk+0.5n} {192.5*vref/256}
+ {73*tclk} {192.5*vref/256}
+ {73*tclk+0.5n} {32.5*vref/256}
+ {83*tclk} {32.5*vref/256}
+ {83*tclk+0.5n} {159.5*vref/256}
+ {93*tclk} {159.5*vref/256}
+ {93*tclk+0.5n} {63.5*vref/256}
+ {103*tclk} {63.5*vref/256}
+ {103*tclk+0.5n} {100.5*vref/256}
+ {113*tclk} {100.5*vref/256}
+ {113*tclk+0.5n} {64.5*vref/256}) td={calibration_time}
rin vin_source vin 1k

* calibration request, held for the whole run
vcalibrate calibrate_source 0 {calibrate*vdd}
rcalibrate calibrate_source calibrate 50

* converter
xadc vin vref vcm clk rst_n calibrate ibias d7 d6 d5 d4 d3 d2 d1 d0 ready vdd 0 sar_adc

* output loads, the column's read-out register
* The loads run from their own supply, so that their power stays out of the converter's.
vload vdd_load 0 {vdd}
xload7 d7 0 0 vdd_load vdd_load load7 sky130_fd_sc_hd__inv_1
xload6 d6 0 0 vdd_load vdd_load load6 sky130_fd_sc_hd__inv_1
xload5 d5 0 0 vdd_load vdd_load load5 sky130_fd_sc_hd__inv_1
xload4 d4 0 0 vdd_load vdd_load load4 sky130_fd_sc_hd__inv_1
xload3 d3 0 0 vdd_load vdd_load load3 sky130_fd_sc_hd__inv_1
xload2 d2 0 0 vdd_load vdd_load load2 sky130_fd_sc_hd__inv_1
xload1 d1 0 0 vdd_load vdd_load load1 sky130_fd_sc_hd__inv_1
xload0 d0 0 0 vdd_load vdd_load load0 sky130_fd_sc_hd__inv_1
xloadr ready 0 0 vdd_load vdd_load loadr sky130_fd_sc_hd__inv_1

* KLU took a quarter less time than the default solver on this converter, with the same codes.
.options klu

* tolerances for the floating top plates
* A floating node keeps every Newton error as charge, so reltol is ten times tighter than the default.
* trtol is ten times looser to keep the time step where the default left it.
.options reltol=1e-4 trtol=70

.control
save v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready) v(vin_source)
+ v(vdd) i(vdd) v(vref_source) i(vref) v(vcm_source) i(vcm) v(clk_source) i(vclk) v(rst_source) i(vrst) v(calibrate_source) i(vcalibrate) v(ibias)
+ v(xadc.top) v(xadc.top_replica) v(xadc.strobe)
+ v(xadc.trim6) v(xadc.trim5) v(xadc.trim4) v(xadc.trim3) v(xadc.trim2) v(xadc.trim1) v(xadc.trim0)
tran 1n $&stop
write adc_dc.raw v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(ready) v(vin_source)
+ v(vdd) i(vdd) v(vref_source) i(vref) v(vcm_source) i(vcm) v(clk_source) i(vclk) v(rst_source) i(vrst) v(calibrate_source) i(vcalibrate)
+ v(xadc.top) v(xadc.top_replica) v(xadc.strobe)
+ v(xadc.trim6) v(xadc.trim5) v(xadc.trim4) v(xadc.trim3) v(xadc.trim2) v(xadc.trim1) v(xadc.trim0)
.endc
