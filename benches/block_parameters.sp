* block_parameters: block parameters of one mismatch draw

.param tclk={1/30e6}
.param tedge={1n}
.param tq={0.3n}
.param code_low=37
.param code_high=218
.param vin_low={(code_low+0.5)*vref/256}
.param vin_high={(code_high+0.5)*vref/256}
.param vin_top={255.5*vref/256}
.param vin_bottom={0.5*vref/256}

* values for the control block
.csparam vdd_level={vdd}
.csparam vref_level={vref}
.csparam vcm_level={vcm}
.csparam tclk={tclk}
.csparam tedge={tedge}
.csparam code_low={code_low}
.csparam code_high={code_high}
.csparam vin_low={vin_low}
.csparam vin_high={vin_high}
.csparam vin_top={vin_top}
.csparam vin_bottom={vin_bottom}

* comparator and bias
* Keep these the first two instances, in this order. The comparator that the control block builds
* alone then draws the same mismatch, which the printed preamplifier imbalances confirm.
xcmp top top_replica clk vbn comp vdd 0 comparator
xbias ibias vbn vdd 0 bias

* DAC and sub-DAC
xdac top top_replica vin vref vcm sub sample top_en
+ ref_en4 ref_en3 ref_en2 ref_en1 ref_en0
+ gnd_en4 gnd_en3 gnd_en2 gnd_en1 gnd_en0 sub_en trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 cap_dac
xrdac vref tap_en7 tap_en6 tap_en5 tap_en4 tap_en3 tap_en2 tap_en1 tap_en0 sub vdd 0 rdac

* supplies, references and bias current
vdd vdd 0 {vdd}
vref vref_source 0 dc {vref} ac 0
rref vref_source vref 50
vcm vcm_source 0 {vcm}
rcm vcm_source vcm 50
ibias vdd ibias 5u

* input through the column's source impedance, changed while the array samples
vin vin_source 0 dc {vin_low} pwl(0 {vin_low} {tedge+9*tclk+1n} {vin_low} {tedge+9*tclk+1.5n} {vin_high}
+ {tedge+19*tclk+1n} {vin_high} {tedge+19*tclk+1.5n} {vin_top} {tedge+25*tclk+1n} {vin_top} {tedge+25*tclk+1.5n} {vin_bottom})
rin vin_source vin 1k

* wire-load estimates between blocks, as in the converter, and the controller's inputs on comp
* The twelve gate inputs that read comp in the synthesised controller take 25.5 fF by the kit's
* typical Liberty. A capacitor stands in for them, because their cells would double the deck's
* time in every model draw.
cw_top top 0 4f
cw_replica top_replica 0 4f
cw_sub sub 0 3f
cw_vbn vbn 0 2f
cw_comp comp 0 2f
cload comp 0 25.5f

* plate probes
* Each floating plate is held at vcm through 1 Gohm for the operating points and driven through
* 1 kohm when its capacitance is read. Both are opened to 1e15 ohm for the transient.
vprobe_top probe_top_source 0 dc {vcm} ac 0
rprobe_top probe_top_source top 1g
vprobe_replica probe_replica_source 0 dc {vcm} ac 0
rprobe_replica probe_replica_source top_replica 1g

* simulated temperature, read back
btemp temperature 0 v=temper

* comparator strobe, low in the second half of each bit trial
vclk clk_source 0 dc {vdd} pwl(0 {vdd}
+ {tedge+1.5*tclk-0.25n} {vdd} {tedge+1.5*tclk+0.25n} 0 {tedge+2*tclk-0.25n} 0 {tedge+2*tclk+0.25n} {vdd}
+ {tedge+2.5*tclk-0.25n} {vdd} {tedge+2.5*tclk+0.25n} 0 {tedge+3*tclk-0.25n} 0 {tedge+3*tclk+0.25n} {vdd}
+ {tedge+3.5*tclk-0.25n} {vdd} {tedge+3.5*tclk+0.25n} 0 {tedge+4*tclk-0.25n} 0 {tedge+4*tclk+0.25n} {vdd}
+ {tedge+4.5*tclk-0.25n} {vdd} {tedge+4.5*tclk+0.25n} 0 {tedge+5*tclk-0.25n} 0 {tedge+5*tclk+0.25n} {vdd}
+ {tedge+5.5*tclk-0.25n} {vdd} {tedge+5.5*tclk+0.25n} 0 {tedge+6*tclk-0.25n} 0 {tedge+6*tclk+0.25n} {vdd}
+ {tedge+6.5*tclk-0.25n} {vdd} {tedge+6.5*tclk+0.25n} 0 {tedge+7*tclk-0.25n} 0 {tedge+7*tclk+0.25n} {vdd}
+ {tedge+7.5*tclk-0.25n} {vdd} {tedge+7.5*tclk+0.25n} 0 {tedge+8*tclk-0.25n} 0 {tedge+8*tclk+0.25n} {vdd}
+ {tedge+8.5*tclk-0.25n} {vdd} {tedge+8.5*tclk+0.25n} 0 {tedge+9*tclk-0.25n} 0 {tedge+9*tclk+0.25n} {vdd}
+ {tedge+11.5*tclk-0.25n} {vdd} {tedge+11.5*tclk+0.25n} 0 {tedge+12*tclk-0.25n} 0 {tedge+12*tclk+0.25n} {vdd}
+ {tedge+12.5*tclk-0.25n} {vdd} {tedge+12.5*tclk+0.25n} 0 {tedge+13*tclk-0.25n} 0 {tedge+13*tclk+0.25n} {vdd}
+ {tedge+13.5*tclk-0.25n} {vdd} {tedge+13.5*tclk+0.25n} 0 {tedge+14*tclk-0.25n} 0 {tedge+14*tclk+0.25n} {vdd}
+ {tedge+14.5*tclk-0.25n} {vdd} {tedge+14.5*tclk+0.25n} 0 {tedge+15*tclk-0.25n} 0 {tedge+15*tclk+0.25n} {vdd}
+ {tedge+15.5*tclk-0.25n} {vdd} {tedge+15.5*tclk+0.25n} 0 {tedge+16*tclk-0.25n} 0 {tedge+16*tclk+0.25n} {vdd}
+ {tedge+16.5*tclk-0.25n} {vdd} {tedge+16.5*tclk+0.25n} 0 {tedge+17*tclk-0.25n} 0 {tedge+17*tclk+0.25n} {vdd}
+ {tedge+17.5*tclk-0.25n} {vdd} {tedge+17.5*tclk+0.25n} 0 {tedge+18*tclk-0.25n} 0 {tedge+18*tclk+0.25n} {vdd}
+ {tedge+18.5*tclk-0.25n} {vdd} {tedge+18.5*tclk+0.25n} 0 {tedge+19*tclk-0.25n} 0 {tedge+19*tclk+0.25n} {vdd}
+ {tedge+21.5*tclk-0.25n} {vdd} {tedge+21.5*tclk+0.25n} 0 {tedge+22*tclk-0.25n} 0 {tedge+22*tclk+0.25n} {vdd}
+ {tedge+22.5*tclk-0.25n} {vdd} {tedge+22.5*tclk+0.25n} 0 {tedge+23*tclk-0.25n} 0 {tedge+23*tclk+0.25n} {vdd}
+ {tedge+23.5*tclk-0.25n} {vdd} {tedge+23.5*tclk+0.25n} 0 {tedge+24*tclk-0.25n} 0 {tedge+24*tclk+0.25n} {vdd}
+ {tedge+24.5*tclk-0.25n} {vdd} {tedge+24.5*tclk+0.25n} 0 {tedge+25*tclk-0.25n} 0 {tedge+25*tclk+0.25n} {vdd}
+ {tedge+27.5*tclk-0.25n} {vdd} {tedge+27.5*tclk+0.25n} 0 {tedge+28*tclk-0.25n} 0 {tedge+28*tclk+0.25n} {vdd}
+ {tedge+28.5*tclk-0.25n} {vdd} {tedge+28.5*tclk+0.25n} 0 {tedge+29*tclk-0.25n} 0 {tedge+29*tclk+0.25n} {vdd}
+ {tedge+29.5*tclk-0.25n} {vdd} {tedge+29.5*tclk+0.25n} 0 {tedge+30*tclk-0.25n} 0 {tedge+30*tclk+0.25n} {vdd}
+ {tedge+30.5*tclk-0.25n} {vdd} {tedge+30.5*tclk+0.25n} 0 {tedge+31*tclk-0.25n} 0 {tedge+31*tclk+0.25n} {vdd})
rclk clk_source clk 50

* enables, each from a flip-flop
* Every trial holds the input's own code, so the residue stays at half an LSB. Cycle 0 is S1 of
* the low input, cycles 1 to 8 its trials B7 to B0, cycles 9 and 10 sample the high input and
* cycles 11 to 18 are its trials. The bend pass then converts the centres of codes 255 and 0 along
* their own SAR paths, whose first four trials leave residues of 16 to 128 LSB of each sign, where
* the comparator's input pair leaves its linear range: cycles 19 and 20 sample the top input,
* cycles 21 to 24 are its trials B7 to B4, and cycles 25 to 30 do the same for the bottom input.
* tq stands in for the flip-flops' clock-to-output delay. Each dc value is the sampling state, and
* the control block alters it for the operating points.
ven_sample sample_source 0 dc {vdd} pwl(0 {vdd}
+ {tedge+1*tclk+tq-0.25n} {vdd} {tedge+1*tclk+tq+0.25n} 0
+ {tedge+9*tclk+tq-0.25n} 0 {tedge+9*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+19*tclk+tq-0.25n} 0 {tedge+19*tclk+tq+0.25n} {vdd}
+ {tedge+21*tclk+tq-0.25n} {vdd} {tedge+21*tclk+tq+0.25n} 0
+ {tedge+25*tclk+tq-0.25n} 0 {tedge+25*tclk+tq+0.25n} {vdd}
+ {tedge+27*tclk+tq-0.25n} {vdd} {tedge+27*tclk+tq+0.25n} 0)
ven_top_en top_en_source 0 dc {vdd} pwl(0 {vdd}
+ {tedge+0.5*tclk+tq-0.25n} {vdd} {tedge+0.5*tclk+tq+0.25n} 0
+ {tedge+9*tclk+tq-0.25n} 0 {tedge+9*tclk+tq+0.25n} {vdd}
+ {tedge+10.5*tclk+tq-0.25n} {vdd} {tedge+10.5*tclk+tq+0.25n} 0
+ {tedge+19*tclk+tq-0.25n} 0 {tedge+19*tclk+tq+0.25n} {vdd}
+ {tedge+20.5*tclk+tq-0.25n} {vdd} {tedge+20.5*tclk+tq+0.25n} 0
+ {tedge+25*tclk+tq-0.25n} 0 {tedge+25*tclk+tq+0.25n} {vdd}
+ {tedge+26.5*tclk+tq-0.25n} {vdd} {tedge+26.5*tclk+tq+0.25n} 0)
ven_sub_en sub_en_source 0 dc 0 pwl(0 0
+ {tedge+1*tclk+tq-0.25n} 0 {tedge+1*tclk+tq+0.25n} {vdd}
+ {tedge+9*tclk+tq-0.25n} {vdd} {tedge+9*tclk+tq+0.25n} 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+19*tclk+tq-0.25n} {vdd} {tedge+19*tclk+tq+0.25n} 0
+ {tedge+21*tclk+tq-0.25n} 0 {tedge+21*tclk+tq+0.25n} {vdd}
+ {tedge+25*tclk+tq-0.25n} {vdd} {tedge+25*tclk+tq+0.25n} 0
+ {tedge+27*tclk+tq-0.25n} 0 {tedge+27*tclk+tq+0.25n} {vdd})
ven_ref4 ref4_source 0 dc 0 pwl(0 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+19*tclk+tq-0.25n} {vdd} {tedge+19*tclk+tq+0.25n} 0
+ {tedge+21*tclk+tq-0.25n} 0 {tedge+21*tclk+tq+0.25n} {vdd}
+ {tedge+25*tclk+tq-0.25n} {vdd} {tedge+25*tclk+tq+0.25n} 0
+ {tedge+27*tclk+tq-0.25n} 0 {tedge+27*tclk+tq+0.25n} {vdd}
+ {tedge+28*tclk+tq-0.25n} {vdd} {tedge+28*tclk+tq+0.25n} 0)
ven_ref3 ref3_source 0 dc 0 pwl(0 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+19*tclk+tq-0.25n} {vdd} {tedge+19*tclk+tq+0.25n} 0
+ {tedge+22*tclk+tq-0.25n} 0 {tedge+22*tclk+tq+0.25n} {vdd}
+ {tedge+25*tclk+tq-0.25n} {vdd} {tedge+25*tclk+tq+0.25n} 0
+ {tedge+28*tclk+tq-0.25n} 0 {tedge+28*tclk+tq+0.25n} {vdd}
+ {tedge+29*tclk+tq-0.25n} {vdd} {tedge+29*tclk+tq+0.25n} 0)
ven_ref2 ref2_source 0 dc 0 pwl(0 0
+ {tedge+1*tclk+tq-0.25n} 0 {tedge+1*tclk+tq+0.25n} {vdd}
+ {tedge+9*tclk+tq-0.25n} {vdd} {tedge+9*tclk+tq+0.25n} 0
+ {tedge+23*tclk+tq-0.25n} 0 {tedge+23*tclk+tq+0.25n} {vdd}
+ {tedge+25*tclk+tq-0.25n} {vdd} {tedge+25*tclk+tq+0.25n} 0
+ {tedge+29*tclk+tq-0.25n} 0 {tedge+29*tclk+tq+0.25n} {vdd}
+ {tedge+30*tclk+tq-0.25n} {vdd} {tedge+30*tclk+tq+0.25n} 0)
ven_ref1 ref1_source 0 dc 0 pwl(0 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+19*tclk+tq-0.25n} {vdd} {tedge+19*tclk+tq+0.25n} 0
+ {tedge+24*tclk+tq-0.25n} 0 {tedge+24*tclk+tq+0.25n} {vdd}
+ {tedge+25*tclk+tq-0.25n} {vdd} {tedge+25*tclk+tq+0.25n} 0
+ {tedge+30*tclk+tq-0.25n} 0 {tedge+30*tclk+tq+0.25n} {vdd})
ven_ref0 ref0_source 0 dc 0 pwl(0 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+19*tclk+tq-0.25n} {vdd} {tedge+19*tclk+tq+0.25n} 0)
ven_gnd4 gnd4_source 0 dc 0 pwl(0 0
+ {tedge+1*tclk+tq-0.25n} 0 {tedge+1*tclk+tq+0.25n} {vdd}
+ {tedge+9*tclk+tq-0.25n} {vdd} {tedge+9*tclk+tq+0.25n} 0
+ {tedge+28*tclk+tq-0.25n} 0 {tedge+28*tclk+tq+0.25n} {vdd})
ven_gnd3 gnd3_source 0 dc 0 pwl(0 0
+ {tedge+1*tclk+tq-0.25n} 0 {tedge+1*tclk+tq+0.25n} {vdd}
+ {tedge+9*tclk+tq-0.25n} {vdd} {tedge+9*tclk+tq+0.25n} 0
+ {tedge+21*tclk+tq-0.25n} 0 {tedge+21*tclk+tq+0.25n} {vdd}
+ {tedge+22*tclk+tq-0.25n} {vdd} {tedge+22*tclk+tq+0.25n} 0
+ {tedge+27*tclk+tq-0.25n} 0 {tedge+27*tclk+tq+0.25n} {vdd}
+ {tedge+28*tclk+tq-0.25n} {vdd} {tedge+28*tclk+tq+0.25n} 0
+ {tedge+29*tclk+tq-0.25n} 0 {tedge+29*tclk+tq+0.25n} {vdd})
ven_gnd2 gnd2_source 0 dc 0 pwl(0 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+19*tclk+tq-0.25n} {vdd} {tedge+19*tclk+tq+0.25n} 0
+ {tedge+21*tclk+tq-0.25n} 0 {tedge+21*tclk+tq+0.25n} {vdd}
+ {tedge+23*tclk+tq-0.25n} {vdd} {tedge+23*tclk+tq+0.25n} 0
+ {tedge+27*tclk+tq-0.25n} 0 {tedge+27*tclk+tq+0.25n} {vdd}
+ {tedge+29*tclk+tq-0.25n} {vdd} {tedge+29*tclk+tq+0.25n} 0
+ {tedge+30*tclk+tq-0.25n} 0 {tedge+30*tclk+tq+0.25n} {vdd})
ven_gnd1 gnd1_source 0 dc 0 pwl(0 0
+ {tedge+1*tclk+tq-0.25n} 0 {tedge+1*tclk+tq+0.25n} {vdd}
+ {tedge+9*tclk+tq-0.25n} {vdd} {tedge+9*tclk+tq+0.25n} 0
+ {tedge+21*tclk+tq-0.25n} 0 {tedge+21*tclk+tq+0.25n} {vdd}
+ {tedge+24*tclk+tq-0.25n} {vdd} {tedge+24*tclk+tq+0.25n} 0
+ {tedge+27*tclk+tq-0.25n} 0 {tedge+27*tclk+tq+0.25n} {vdd}
+ {tedge+30*tclk+tq-0.25n} {vdd} {tedge+30*tclk+tq+0.25n} 0)
ven_gnd0 gnd0_source 0 dc 0 pwl(0 0
+ {tedge+1*tclk+tq-0.25n} 0 {tedge+1*tclk+tq+0.25n} {vdd}
+ {tedge+9*tclk+tq-0.25n} {vdd} {tedge+9*tclk+tq+0.25n} 0
+ {tedge+21*tclk+tq-0.25n} 0 {tedge+21*tclk+tq+0.25n} {vdd}
+ {tedge+25*tclk+tq-0.25n} {vdd} {tedge+25*tclk+tq+0.25n} 0
+ {tedge+27*tclk+tq-0.25n} 0 {tedge+27*tclk+tq+0.25n} {vdd})
ven_tap0 tap0_source 0 dc {vdd} pwl(0 {vdd}
+ {tedge+1*tclk+tq-0.25n} {vdd} {tedge+1*tclk+tq+0.25n} 0
+ {tedge+9*tclk+tq-0.25n} 0 {tedge+9*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+19*tclk+tq-0.25n} 0 {tedge+19*tclk+tq+0.25n} {vdd})
ven_tap1 tap1_source 0 dc 0
ven_trim6 trim6_source 0 dc 0
ven_trim5 trim5_source 0 dc 0
ven_trim4 trim4_source 0 dc 0
ven_trim3 trim3_source 0 dc 0
ven_trim2 trim2_source 0 dc 0
ven_trim1 trim1_source 0 dc 0
ven_trim0 trim0_source 0 dc 0
ven_tap2 tap2_source 0 dc 0 pwl(0 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+19*tclk+tq-0.25n} {vdd} {tedge+19*tclk+tq+0.25n} 0)
ven_tap3 tap3_source 0 dc 0
ven_tap4 tap4_source 0 dc 0
ven_tap5 tap5_source 0 dc 0 pwl(0 0
+ {tedge+1*tclk+tq-0.25n} 0 {tedge+1*tclk+tq+0.25n} {vdd}
+ {tedge+9*tclk+tq-0.25n} {vdd} {tedge+9*tclk+tq+0.25n} 0)
ven_tap6 tap6_source 0 dc 0
ven_tap7 tap7_source 0 dc 0

* flip-flop output resistance
rsample sample_source sample 2k
rtop_en top_en_source top_en 2k
rsub_en sub_en_source sub_en 2k
rref4 ref4_source ref_en4 2k
rref3 ref3_source ref_en3 2k
rref2 ref2_source ref_en2 2k
rref1 ref1_source ref_en1 2k
rref0 ref0_source ref_en0 2k
rgnd4 gnd4_source gnd_en4 2k
rgnd3 gnd3_source gnd_en3 2k
rgnd2 gnd2_source gnd_en2 2k
rgnd1 gnd1_source gnd_en1 2k
rgnd0 gnd0_source gnd_en0 2k
rtap0 tap0_source tap_en0 2k
rtap1 tap1_source tap_en1 2k
rtap2 tap2_source tap_en2 2k
rtap3 tap3_source tap_en3 2k
rtap4 tap4_source tap_en4 2k
rtap5 tap5_source tap_en5 2k
rtap6 tap6_source tap_en6 2k
rtap7 tap7_source tap_en7 2k
rtrim6 trim6_source trim6 2k
rtrim5 trim5_source trim5 2k
rtrim4 trim4_source trim4 2k
rtrim3 trim3_source trim3 2k
rtrim2 trim2_source trim2 2k
rtrim1 trim1_source trim1 2k
rtrim0 trim0_source trim0 2k

* operating-point hints and solver
* KLU serves this circuit. The comparator alone runs .noise, which KLU breaks, so it keeps the
* sparse solver.
.nodeset v(top)={vcm} v(top_replica)={vcm} v(vbn)=0.7 v(xcmp.tail)=0.2 v(xcmp.pre_n)=0.5 v(xcmp.pre_p)=0.5
.options klu

.control
set num_threads=1
set numdgt=10

* results and counters, kept in the constant plot across analyses
setplot const
let taps = vector(8)
let shares = vector(6)
let trim_weights = vector(6)
let trim_baseline = 0
let release_strobes = vector(2)
let strobes_low = vector(8)
let strobes_high = vector(8)
let bend_plates = vector(8)
compose bend_codes values 128 192 224 240 128 64 32 16
compose bend_cycles values 21 22 23 24 27 28 29 30
let temp = 0
let imbalance_converter = 0
let imbalance_alone = 0
let leak_top = 0
let leak_replica = 0
let ctop = 0
let creplica = 0
let alpha = 0
let share = 0
let noise = 0
let gain = 0
let offset = 0
let low = 0
let high = 0
let middle = 0
let half = 0
let minus = 0
let decision = 0
let tap = 0
let group = 0
let trial = 0
let step = 0
let bend_step = 0

* string taps, one operating point each, with the plates held at vcm as while sampling
while tap < 8
  alter ven_tap$&tap dc = $&vdd_level
  op
  let taps[tap] = v(sub)
  if tap = 0
    let temp = v(temperature)
    let imbalance_converter = v(xcmp.pre_n) - v(xcmp.pre_p)
  end
  alter ven_tap$&tap dc = 0
  let tap = tap + 1
end

* set a bit trial: plates floating, every group on vss, tap 0, strobe held off
alter ven_sample dc = 0
alter ven_top_en dc = 0
alter ven_sub_en dc = $&vdd_level
alter ven_tap0 dc = $&vdd_level
foreach bit 4 3 2 1 0
  alter ven_gnd$bit dc = $&vdd_level
end

* read the leakage of both floating plates through their 1 Gohm probes
* gmin is lowered for this point alone, because its 1e-12 S across every junction would pass
* 0.7 pA, more than the kit's own junction leakage at 27 C and below.
option gmin=1e-15
op
let leak_top = (v(top) - v(probe_top_source)) / 1e9
let leak_replica = (v(top_replica) - v(probe_replica_source)) / 1e9
option gmin=1e-12

* read the top plate's capacitance with top_replica floating
alter rprobe_top = 1k
alter @vprobe_top[acmag] = 1
ac lin 1 100k 100k
let ctop = real(abs(imag(i(vprobe_top) / v(top))) / (2 * pi * frequency))
let alpha = real(v(top_replica) / v(top))
alter @vprobe_top[acmag] = 0
alter rprobe_top = 1g

* read top_replica's capacitance with the top plate floating
alter rprobe_replica = 1k
alter @vprobe_replica[acmag] = 1
ac lin 1 100k 100k
let creplica = real(abs(imag(i(vprobe_replica) / v(top_replica))) / (2 * pi * frequency))
alter @vprobe_replica[acmag] = 0
alter rprobe_replica = 1g
echo "ctop $&ctop F, creplica $&creplica F, alpha $&alpha"

* step each group alone from vss to vref and read its share of the floating top plate
alter @vref[acmag] = 1
foreach bit 4 3 2 1 0
  alter ven_gnd$bit dc = 0
  alter ven_ref$bit dc = $&vdd_level
  ac lin 1 100k 100k
  let share = real(v(top) / v(vref))
  let shares[group] = share
  echo "group $bit: share $&share"
  alter ven_ref$bit dc = 0
  alter ven_gnd$bit dc = $&vdd_level
  let group = group + 1
end

* drive the sub-DAC unit from tap 7 and read its share
alter ven_tap0 dc = 0
alter ven_tap7 dc = $&vdd_level
ac lin 1 100k 100k
let share = real(v(top) / v(sub))
let shares[5] = share
echo "sub-DAC unit: share $&share"
alter ven_tap7 dc = 0
alter ven_tap0 dc = $&vdd_level

* step each trim bit alone, sign 0, and read how far top_replica moves against the top plate
* With top_en low the delayed enable holds the bit's driver on, so its bottom plate follows vref.
* vref also reaches the plates through the drivers' well and wiring with every bit off, so that
* share is read first and taken off each bit's.
ac lin 1 100k 100k
let const.trim_baseline = real((v(top_replica) - v(top)) / v(vref)) * vref_level
echo "trim baseline: $&trim_baseline V"
foreach bit 5 4 3 2 1 0
  alter ven_trim$bit dc = $&vdd_level
  ac lin 1 100k 100k
  let share = real((v(top_replica) - v(top)) / v(vref)) * vref_level - trim_baseline
  let trim_weights[$bit] = share
  echo "trim bit $bit: $&share V"
  alter ven_trim$bit dc = 0
end
alter @vref[acmag] = 0

* restore the sampling state, where every pwl source starts
alter ven_sub_en dc = 0
alter ven_sample dc = $&vdd_level
alter ven_top_en dc = $&vdd_level
foreach bit 4 3 2 1 0
  alter ven_gnd$bit dc = 0
end
alter rprobe_top = 1e15
alter rprobe_replica = 1e15

* convert both inputs and read the plates just before each strobe
* trtol = 12 keeps every strobe within 14 uV of a run with a 0.1 ns step and reltol = 1e-4, in
* about a fifth of its time.
save v(top) v(top_replica)
option trtol=12
let stop = tedge + 30.5 * tclk
tran 1n $&stop 0 20n
option trtol=7
let plate = v(top) - v(top_replica)
while trial < 8
  let moment = tedge + (1.5 + trial) * tclk - 0.25e-9
  meas tran strobe find plate at=$&moment
  let strobes_low[trial] = strobe
  let moment = tedge + (11.5 + trial) * tclk - 0.25e-9
  meas tran strobe find plate at=$&moment
  let strobes_high[trial] = strobe
  let trial = trial + 1
end

* read the plates before each strobe of the bend pass
while bend_step < 8
  let moment = tedge + (bend_cycles[bend_step] + 0.5) * tclk - 0.25e-9
  meas tran strobe find plate at=$&moment
  let bend_plates[bend_step] = strobe
  let bend_step = bend_step + 1
end

* two calibration releases on the same circuit, one at each input
* Every enable is held in the sampling state, so the bottom plates stay on the input, and the
* plates are read just before the strobe one cycle after each release, as in a calibration step.
* The second input is sampled for 2.1 cycles.
alter @ven_sample[pwl] = [ 0 $&vdd_level 1e-6 $&vdd_level ]
alter @ven_tap0[pwl] = [ 0 $&vdd_level 1e-6 $&vdd_level ]
alter @ven_sub_en[pwl] = [ 0 0 1e-6 0 ]
alter @ven_ref4[pwl] = [ 0 0 1e-6 0 ]
alter @ven_ref3[pwl] = [ 0 0 1e-6 0 ]
alter @ven_ref2[pwl] = [ 0 0 1e-6 0 ]
alter @ven_ref1[pwl] = [ 0 0 1e-6 0 ]
alter @ven_ref0[pwl] = [ 0 0 1e-6 0 ]
alter @ven_gnd4[pwl] = [ 0 0 1e-6 0 ]
alter @ven_gnd3[pwl] = [ 0 0 1e-6 0 ]
alter @ven_gnd2[pwl] = [ 0 0 1e-6 0 ]
alter @ven_gnd1[pwl] = [ 0 0 1e-6 0 ]
alter @ven_gnd0[pwl] = [ 0 0 1e-6 0 ]
alter @ven_tap2[pwl] = [ 0 0 1e-6 0 ]
alter @ven_tap5[pwl] = [ 0 0 1e-6 0 ]
alter @vin[pwl] = [ 0 $&vin_low 61e-9 $&vin_low 61.5e-9 $&vin_high ]
alter @vclk[pwl] = [ 0 $&vdd_level 43.5e-9 $&vdd_level 44e-9 0 59.5e-9 0 60e-9 $&vdd_level 163.5e-9 $&vdd_level 164e-9 0 ]
alter @ven_top_en[pwl] = [ 0 $&vdd_level 10.2e-9 $&vdd_level 10.7e-9 0 60.2e-9 0 60.7e-9 $&vdd_level 130.2e-9 $&vdd_level 130.7e-9 0 ]
tran 1n 164n 0 5n
let plate = v(top) - v(top_replica)
meas tran strobe find plate at=43.5n
let release_strobes[0] = strobe
meas tran strobe find plate at=163.5n
let release_strobes[1] = strobe

* build the comparator alone, fed from 1 kohm sources onto plates of about the array's size
* The paths of the header and the netlist come in as the variables header and netlist (ngspice -D).
circbyline * comparator alone
circbyline .include $header
circbyline .include $netlist
circbyline xcmp inp inn clk vbn comp vdd 0 comparator
circbyline xbias ibias vbn vdd 0 bias
circbyline vdd vdd 0 {vdd}
circbyline vcm cm 0 {vcm}
circbyline vinp inp_source cm dc 0 ac 1
circbyline vinn inn_source cm dc 0
circbyline rinp inp_source inp 1k
circbyline rinn inn_source inn 1k
circbyline cinp inp 0 1.2p
circbyline cinn inn 0 1.2p
circbyline ibias vdd ibias 5u
circbyline vclk clk_source 0 pwl(0 {vdd} 0.25n {vdd} 0.75n 0)
circbyline rclk clk_source clk 50
circbyline cw_vbn vbn 0 2f
circbyline cw_comp comp 0 2f
circbyline cload comp 0 25.5f
circbyline .nodeset v(vbn)=0.7 v(xcmp.tail)=0.2 v(xcmp.pre_n)=0.5 v(xcmp.pre_p)=0.5
circbyline .options sparse
circbyline .end

* read the preamplifier's imbalance at equal inputs
op
let imbalance_alone = v(xcmp.pre_n) - v(xcmp.pre_p)

* estimate the noise of one decision from .noise of the amplifying preamplifier, clk high
* The latch samples the preamplifier's output, so the output noise is integrated from 100 kHz to
* 10 GHz, far past the output pole at 50 to 60 MHz, and referred to the input by the gain at 100 kHz.
* Flicker noise below 100 kHz would add under 1 %.
noise v(xcmp.pre_n,xcmp.pre_p) vinp dec 10 100k 10g
let noise = onoise_total
setplot previous
let gain = onoise_spectrum[0] / inoise_spectrum[0]
let noise = noise / gain
echo "preamplifier gain $&gain"

* bisect the offset over +-10 mV at the inputs, one strobe a transient, to 10 uV in 11 steps
let low = -0.01
let high = 0.01
while step < 11
  let middle = (low + high) / 2
  let half = middle / 2
  let minus = -half
  alter vinp dc = $&half
  alter vinn dc = $&minus
  tran 50p 6n
  let decision = v(comp)[length(v(comp)) - 1]
  if decision > vdd_level / 2
    let high = middle
  else
    let low = middle
  end
  echo "step $&step: $&middle V gives comp at $&decision V"
  let step = step + 1
end
let offset = (low + high) / 2

* print the figures
setplot const
let vref = vref_level
let vcm = vcm_level
let droop = leak_top / ctop - leak_replica / creplica
let c16 = shares[0] * ctop
let c8 = shares[1] * ctop
let c4 = shares[2] * ctop
let c2 = shares[3] * ctop
let c1 = shares[4] * ctop
let csub = shares[5] * ctop
print vref vcm temp c16 c8 c4 c2 c1 csub ctop creplica alpha
foreach index 0 1 2 3 4 5 6 7
  let tap$index = taps[$index]
  print tap$index
end
print noise droop vin_low vin_high code_low code_high
foreach bit 7 6 5 4 3 2 1 0
  let diff_low_$bit = strobes_low[7 - $bit]
  let diff_high_$bit = strobes_high[7 - $bit]
  print diff_low_$bit diff_high_$bit
end
foreach index 0 1 2 3 4 5 6 7
  let bend_code_$index = bend_codes[$index]
  let bend_plate_$index = bend_plates[$index]
  print bend_code_$index bend_plate_$index
end
print vin_top vin_bottom
foreach bit 5 4 3 2 1 0
  let trim_weight$bit = trim_weights[$bit]
  print trim_weight$bit
end
let release_low = release_strobes[0]
let release_high = release_strobes[1]
print release_low release_high
print imbalance_converter imbalance_alone

* leave offset out when the bisection never left one end of its range
if low > -0.01
  if high < 0.01
    print offset
  else
    echo "offset above +10 mV, outside the bisection"
  end
else
  echo "offset below -10 mV, outside the bisection"
end
.endc

.end
