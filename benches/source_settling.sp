* source_settling: full-scale input step through the column's source into the sampling array

* controller cell that drives top_en, from the synthesised netlist
.include ../build/sar_logic_loads.spice

.param tclk={1/30e6}
.param tedge={10n}
.param tq={0.3n}
.param source=1k

* supplies, references and bias
vdd vdd 0 {vdd}
vref vref_source 0 {vref}
rref vref_source vref 50
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50

* sub-DAC output at tap 0 through about the string's impedance
vsub sub_source 0 0
rsub sub_source sub 1k

* input steps from 0 to vref as sampling starts, through the column's source impedance
vin vin_source 0 pwl(0 0 {tedge+tq-0.25n} 0 {tedge+tq+0.25n} {vref})
rin vin_source vin {source}

* the last trial of a conversion of code 0 hands over to S0 at tedge
* Every bottom plate leaves ground and the sub-DAC as sample rises, and the top plate, held at
* vcm, is released at the falling edge in S1, 1.5 cycles later.
vsample sample_source 0 pwl(0 0 {tedge+tq-0.25n} 0 {tedge+tq+0.25n} {vdd})
vground ground_source 0 pwl(0 {vdd} {tedge+tq-0.25n} {vdd} {tedge+tq+0.25n} 0)
vreleased released_source 0 pwl(0 0 {tedge+1.5*tclk+tq-0.25n} 0 {tedge+1.5*tclk+tq+0.25n} {vdd})
xbuf_sample sample_source 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_ground ground_source 0 0 vdd vdd gnd_en sky130_fd_sc_hd__buf_2
xbuf_released released_source 0 0 vdd vdd released sky130_fd_sc_hd__buf_2
xtop_en released sample top_en vdd 0 sar_logic_top_en_driver
xdut top top_replica vin vref vcm sub sample top_en
+ 0 0 0 0 0
+ gnd_en gnd_en gnd_en gnd_en gnd_en gnd_en 0 0 0 0 0 0 0 vdd 0 cap_dac

* comparator as the plates' load, strobe held off while sampling
xbias ibias vbn vdd 0 bias
ibias vdd ibias 5u
xcmp top top_replica vdd vbn comp vdd 0 comparator
cw_top top 0 4f
cw_replica top_replica 0 4f

.control
save v(xdut.bottom4) v(xdut.bottom3) v(xdut.bottom2) v(xdut.bottom1) v(xdut.bottom0) v(xdut.bottom_sub) v(vref)
tran 50p 62n

* each group's bottom plate just before the release, against the settled input
let release = 10e-9 + 1.5 / 30e6
meas tran plate4 find v(xdut.bottom4) at=$&release
meas tran plate3 find v(xdut.bottom3) at=$&release
meas tran plate2 find v(xdut.bottom2) at=$&release
meas tran plate1 find v(xdut.bottom1) at=$&release
meas tran plate0 find v(xdut.bottom0) at=$&release
meas tran plate_sub find v(xdut.bottom_sub) at=$&release
meas tran vref_level find v(vref) at=$&release
let lowest = min(plate4, min(plate3, min(plate2, min(plate1, min(plate0, plate_sub)))))
let source_settling_lsb = (vref_level - lowest) / (vref_level / 256)
echo "source_settling_lsb = $&source_settling_lsb"
.endc

.end
