* cap_weights: capacitor weights of the array

* A group's capacitance to the top plate is its share of a small signal on
* the floating plate, times the plate capacitance read by a probe.  Each
* setting has its own copy of the array, so one .ac point gives every figure.

* supplies and references
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 10
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
vref vref_source 0 dc {vref} ac 1
rref vref_source vref 50
vsubdrive subdrive_source 0 dc {vref/2} ac 1
rsubdrive subdrive_source subdrive 50
vsubquiet subquiet_source 0 {vref/2}
rsubquiet subquiet_source subquiet 50
vin vin_source 0 0.4
rin vin_source vin 1k

* enable levels, as from the controller
vhigh high_source 0 {vdd}
rhigh high_source high 100
vlow low_source 0 0
rlow low_source low 100

* plate probes through 1 kohm
vprobetop probetop_source 0 dc {vcm} ac 1
rprobetop probetop_source probetop 1k
vprobereplica probereplica_source 0 dc {vcm} ac 1
rprobereplica probereplica_source probereplica 1k

* one group on vref, the others on vss, top plate floating
*        top   replica  vin vref vcm sub      sample top_en ref_en[4:0]              gnd_en[4:0]              sub_en vdd vss
xgroup4  top4  replica4 vin vref vcm subquiet low    low    high low  low  low  low  low  high high high high high   low low low low low low low vdd 0 cap_dac
xgroup3  top3  replica3 vin vref vcm subquiet low    low    low  high low  low  low  high low  high high high high   low low low low low low low vdd 0 cap_dac
xgroup2  top2  replica2 vin vref vcm subquiet low    low    low  low  high low  low  high high low  high high high   low low low low low low low vdd 0 cap_dac
xgroup1  top1  replica1 vin vref vcm subquiet low    low    low  low  low  high low  high high high low  high high   low low low low low low low vdd 0 cap_dac
xgroup0  top0  replica0 vin vref vcm subquiet low    low    low  low  low  low  high high high high high low  high   low low low low low low low vdd 0 cap_dac
xgroupS  topS  replicaS vin vref vcm subdrive low    low    low  low  low  low  low  high high high high high high   low low low low low low low vdd 0 cap_dac

* every bottom plate on vss or the quiet sub tap, one plate driven
xplate   probetop replicaT     vin vref vcm subquiet low low low low low low low high high high high high high low low low low low low low vdd 0 cap_dac
xreplica topR     probereplica vin vref vcm subquiet low low low low low low low high high high high high high low low low low low low low vdd 0 cap_dac

.control
ac lin 1 100k 100k

* plate capacitances from the probe currents
let omega = 2 * pi * frequency
let top_f = abs(imag(i(vprobetop)) / omega)
let replica_f = abs(imag(i(vprobereplica)) / omega)

* group capacitances from their shares of the plate signal
let c16 = top_f * real(v(top4) / v(vref))
let c8 = top_f * real(v(top3) / v(vref))
let c4 = top_f * real(v(top2) / v(vref))
let c2 = top_f * real(v(top1) / v(vref))
let c1 = top_f * real(v(top0) / v(vref))
let csub = top_f * real(v(topS) / v(subdrive))

* weight error against the mean unit of the 32 units, 8 LSB a unit
let unit = (c16 + c8 + c4 + c2 + c1 + csub) / 32
let errors = vector(6)
let errors[0] = abs(c16 / unit - 16)
let errors[1] = abs(c8 / unit - 8)
let errors[2] = abs(c4 / unit - 4)
let errors[3] = abs(c2 / unit - 2)
let errors[4] = abs(c1 / unit - 1)
let errors[5] = abs(csub / unit - 1)
let worst = vecmax(errors) * 8

* figures in fF and LSB
let c16_ff = real(c16) * 1e15
let c8_ff = real(c8) * 1e15
let c4_ff = real(c4) * 1e15
let c2_ff = real(c2) * 1e15
let c1_ff = real(c1) * 1e15
let csub_ff = real(csub) * 1e15
let unit_ff = real(unit) * 1e15
let top_ff = real(top_f) * 1e15
let replica_ff = real(replica_f) * 1e15
let weight_error_lsb = real(worst)
print c16_ff c8_ff c4_ff c2_ff c1_ff csub_ff unit_ff top_ff replica_ff
print weight_error_lsb
.endc

.end
