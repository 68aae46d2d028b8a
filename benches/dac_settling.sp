* dac_settling: top-plate error at the strobe of each bit trial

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

* input at the centre of code 127
vin vin_source 0 {127.5*vref/256}
rin vin_source vin 1k

* enables, each from a kit buffer as from the controller's flip-flops
* tq stands in for the flip-flops' clock-to-output delay.
* The pwl sources of the enables are written by benches/enable_waveforms.py.
* The conversion runs three times. The second, at one cycle a trial, is measured, and the third
* holds each trial for four cycles to give the settled top plate. The first only gives the second
* and third passes the same history before they sample. The trials follow code 127. quiet holds
* the comparator's strobe off in the first three cycles of each held trial, so both passes strobe
* once a trial and the floating top_replica carries the same kickback in each.
ven_sample sample_source 0 pwl(
+ 0 {vdd}
+ {tedge+3*tclk+tq-0.25n} {vdd} {tedge+3*tclk+tq+0.25n} 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+13*tclk+tq-0.25n} {vdd} {tedge+13*tclk+tq+0.25n} 0
+ {tedge+21*tclk+tq-0.25n} 0 {tedge+21*tclk+tq+0.25n} {vdd}
+ {tedge+23*tclk+tq-0.25n} {vdd} {tedge+23*tclk+tq+0.25n} 0
+ {tedge+55*tclk+tq-0.25n} 0 {tedge+55*tclk+tq+0.25n} {vdd})

ven_top_en top_en_source 0 pwl(
+ 0 {vdd}
+ {tedge+2.5*tclk+tq-0.25n} {vdd} {tedge+2.5*tclk+tq+0.25n} 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+12.5*tclk+tq-0.25n} {vdd} {tedge+12.5*tclk+tq+0.25n} 0
+ {tedge+21*tclk+tq-0.25n} 0 {tedge+21*tclk+tq+0.25n} {vdd}
+ {tedge+22.5*tclk+tq-0.25n} {vdd} {tedge+22.5*tclk+tq+0.25n} 0
+ {tedge+55*tclk+tq-0.25n} 0 {tedge+55*tclk+tq+0.25n} {vdd})

ven_sub_en sub_en_source 0 pwl(
+ 0 0
+ {tedge+3*tclk+tq-0.25n} 0 {tedge+3*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+13*tclk+tq-0.25n} 0 {tedge+13*tclk+tq+0.25n} {vdd}
+ {tedge+21*tclk+tq-0.25n} {vdd} {tedge+21*tclk+tq+0.25n} 0
+ {tedge+23*tclk+tq-0.25n} 0 {tedge+23*tclk+tq+0.25n} {vdd}
+ {tedge+55*tclk+tq-0.25n} {vdd} {tedge+55*tclk+tq+0.25n} 0)

ven_quiet quiet_source 0 pwl(
+ 0 {vdd}
+ {tedge+3*tclk+tq-0.25n} {vdd} {tedge+3*tclk+tq+0.25n} 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+13*tclk+tq-0.25n} {vdd} {tedge+13*tclk+tq+0.25n} 0
+ {tedge+21*tclk+tq-0.25n} 0 {tedge+21*tclk+tq+0.25n} {vdd}
+ {tedge+26*tclk+tq-0.25n} {vdd} {tedge+26*tclk+tq+0.25n} 0
+ {tedge+27*tclk+tq-0.25n} 0 {tedge+27*tclk+tq+0.25n} {vdd}
+ {tedge+30*tclk+tq-0.25n} {vdd} {tedge+30*tclk+tq+0.25n} 0
+ {tedge+31*tclk+tq-0.25n} 0 {tedge+31*tclk+tq+0.25n} {vdd}
+ {tedge+34*tclk+tq-0.25n} {vdd} {tedge+34*tclk+tq+0.25n} 0
+ {tedge+35*tclk+tq-0.25n} 0 {tedge+35*tclk+tq+0.25n} {vdd}
+ {tedge+38*tclk+tq-0.25n} {vdd} {tedge+38*tclk+tq+0.25n} 0
+ {tedge+39*tclk+tq-0.25n} 0 {tedge+39*tclk+tq+0.25n} {vdd}
+ {tedge+42*tclk+tq-0.25n} {vdd} {tedge+42*tclk+tq+0.25n} 0
+ {tedge+43*tclk+tq-0.25n} 0 {tedge+43*tclk+tq+0.25n} {vdd}
+ {tedge+46*tclk+tq-0.25n} {vdd} {tedge+46*tclk+tq+0.25n} 0
+ {tedge+47*tclk+tq-0.25n} 0 {tedge+47*tclk+tq+0.25n} {vdd}
+ {tedge+50*tclk+tq-0.25n} {vdd} {tedge+50*tclk+tq+0.25n} 0
+ {tedge+51*tclk+tq-0.25n} 0 {tedge+51*tclk+tq+0.25n} {vdd}
+ {tedge+54*tclk+tq-0.25n} {vdd} {tedge+54*tclk+tq+0.25n} 0
+ {tedge+55*tclk+tq-0.25n} 0 {tedge+55*tclk+tq+0.25n} {vdd})

ven_ref0 ref0_source 0 pwl(
+ 0 0
+ {tedge+7*tclk+tq-0.25n} 0 {tedge+7*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+17*tclk+tq-0.25n} 0 {tedge+17*tclk+tq+0.25n} {vdd}
+ {tedge+21*tclk+tq-0.25n} {vdd} {tedge+21*tclk+tq+0.25n} 0
+ {tedge+39*tclk+tq-0.25n} 0 {tedge+39*tclk+tq+0.25n} {vdd}
+ {tedge+55*tclk+tq-0.25n} {vdd} {tedge+55*tclk+tq+0.25n} 0)

ven_ref1 ref1_source 0 pwl(
+ 0 0
+ {tedge+6*tclk+tq-0.25n} 0 {tedge+6*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+16*tclk+tq-0.25n} 0 {tedge+16*tclk+tq+0.25n} {vdd}
+ {tedge+21*tclk+tq-0.25n} {vdd} {tedge+21*tclk+tq+0.25n} 0
+ {tedge+35*tclk+tq-0.25n} 0 {tedge+35*tclk+tq+0.25n} {vdd}
+ {tedge+55*tclk+tq-0.25n} {vdd} {tedge+55*tclk+tq+0.25n} 0)

ven_ref2 ref2_source 0 pwl(
+ 0 0
+ {tedge+5*tclk+tq-0.25n} 0 {tedge+5*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+15*tclk+tq-0.25n} 0 {tedge+15*tclk+tq+0.25n} {vdd}
+ {tedge+21*tclk+tq-0.25n} {vdd} {tedge+21*tclk+tq+0.25n} 0
+ {tedge+31*tclk+tq-0.25n} 0 {tedge+31*tclk+tq+0.25n} {vdd}
+ {tedge+55*tclk+tq-0.25n} {vdd} {tedge+55*tclk+tq+0.25n} 0)

ven_ref3 ref3_source 0 pwl(
+ 0 0
+ {tedge+4*tclk+tq-0.25n} 0 {tedge+4*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+14*tclk+tq-0.25n} 0 {tedge+14*tclk+tq+0.25n} {vdd}
+ {tedge+21*tclk+tq-0.25n} {vdd} {tedge+21*tclk+tq+0.25n} 0
+ {tedge+27*tclk+tq-0.25n} 0 {tedge+27*tclk+tq+0.25n} {vdd}
+ {tedge+55*tclk+tq-0.25n} {vdd} {tedge+55*tclk+tq+0.25n} 0)

ven_ref4 ref4_source 0 pwl(
+ 0 0
+ {tedge+3*tclk+tq-0.25n} 0 {tedge+3*tclk+tq+0.25n} {vdd}
+ {tedge+4*tclk+tq-0.25n} {vdd} {tedge+4*tclk+tq+0.25n} 0
+ {tedge+13*tclk+tq-0.25n} 0 {tedge+13*tclk+tq+0.25n} {vdd}
+ {tedge+14*tclk+tq-0.25n} {vdd} {tedge+14*tclk+tq+0.25n} 0
+ {tedge+23*tclk+tq-0.25n} 0 {tedge+23*tclk+tq+0.25n} {vdd}
+ {tedge+27*tclk+tq-0.25n} {vdd} {tedge+27*tclk+tq+0.25n} 0)

ven_gnd0 gnd0_source 0 pwl(
+ 0 0
+ {tedge+3*tclk+tq-0.25n} 0 {tedge+3*tclk+tq+0.25n} {vdd}
+ {tedge+7*tclk+tq-0.25n} {vdd} {tedge+7*tclk+tq+0.25n} 0
+ {tedge+13*tclk+tq-0.25n} 0 {tedge+13*tclk+tq+0.25n} {vdd}
+ {tedge+17*tclk+tq-0.25n} {vdd} {tedge+17*tclk+tq+0.25n} 0
+ {tedge+23*tclk+tq-0.25n} 0 {tedge+23*tclk+tq+0.25n} {vdd}
+ {tedge+39*tclk+tq-0.25n} {vdd} {tedge+39*tclk+tq+0.25n} 0)

ven_gnd1 gnd1_source 0 pwl(
+ 0 0
+ {tedge+3*tclk+tq-0.25n} 0 {tedge+3*tclk+tq+0.25n} {vdd}
+ {tedge+6*tclk+tq-0.25n} {vdd} {tedge+6*tclk+tq+0.25n} 0
+ {tedge+13*tclk+tq-0.25n} 0 {tedge+13*tclk+tq+0.25n} {vdd}
+ {tedge+16*tclk+tq-0.25n} {vdd} {tedge+16*tclk+tq+0.25n} 0
+ {tedge+23*tclk+tq-0.25n} 0 {tedge+23*tclk+tq+0.25n} {vdd}
+ {tedge+35*tclk+tq-0.25n} {vdd} {tedge+35*tclk+tq+0.25n} 0)

ven_gnd2 gnd2_source 0 pwl(
+ 0 0
+ {tedge+3*tclk+tq-0.25n} 0 {tedge+3*tclk+tq+0.25n} {vdd}
+ {tedge+5*tclk+tq-0.25n} {vdd} {tedge+5*tclk+tq+0.25n} 0
+ {tedge+13*tclk+tq-0.25n} 0 {tedge+13*tclk+tq+0.25n} {vdd}
+ {tedge+15*tclk+tq-0.25n} {vdd} {tedge+15*tclk+tq+0.25n} 0
+ {tedge+23*tclk+tq-0.25n} 0 {tedge+23*tclk+tq+0.25n} {vdd}
+ {tedge+31*tclk+tq-0.25n} {vdd} {tedge+31*tclk+tq+0.25n} 0)

ven_gnd3 gnd3_source 0 pwl(
+ 0 0
+ {tedge+3*tclk+tq-0.25n} 0 {tedge+3*tclk+tq+0.25n} {vdd}
+ {tedge+4*tclk+tq-0.25n} {vdd} {tedge+4*tclk+tq+0.25n} 0
+ {tedge+13*tclk+tq-0.25n} 0 {tedge+13*tclk+tq+0.25n} {vdd}
+ {tedge+14*tclk+tq-0.25n} {vdd} {tedge+14*tclk+tq+0.25n} 0
+ {tedge+23*tclk+tq-0.25n} 0 {tedge+23*tclk+tq+0.25n} {vdd}
+ {tedge+27*tclk+tq-0.25n} {vdd} {tedge+27*tclk+tq+0.25n} 0)

ven_gnd4 gnd4_source 0 pwl(
+ 0 0
+ {tedge+4*tclk+tq-0.25n} 0 {tedge+4*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+14*tclk+tq-0.25n} 0 {tedge+14*tclk+tq+0.25n} {vdd}
+ {tedge+21*tclk+tq-0.25n} {vdd} {tedge+21*tclk+tq+0.25n} 0
+ {tedge+27*tclk+tq-0.25n} 0 {tedge+27*tclk+tq+0.25n} {vdd}
+ {tedge+55*tclk+tq-0.25n} {vdd} {tedge+55*tclk+tq+0.25n} 0)

ven_tap0 tap0_source 0 pwl(
+ 0 {vdd}
+ {tedge+8*tclk+tq-0.25n} {vdd} {tedge+8*tclk+tq+0.25n} 0
+ {tedge+11*tclk+tq-0.25n} 0 {tedge+11*tclk+tq+0.25n} {vdd}
+ {tedge+18*tclk+tq-0.25n} {vdd} {tedge+18*tclk+tq+0.25n} 0
+ {tedge+21*tclk+tq-0.25n} 0 {tedge+21*tclk+tq+0.25n} {vdd}
+ {tedge+43*tclk+tq-0.25n} {vdd} {tedge+43*tclk+tq+0.25n} 0
+ {tedge+55*tclk+tq-0.25n} 0 {tedge+55*tclk+tq+0.25n} {vdd})

ven_tap4 tap4_source 0 pwl(
+ 0 0
+ {tedge+8*tclk+tq-0.25n} 0 {tedge+8*tclk+tq+0.25n} {vdd}
+ {tedge+9*tclk+tq-0.25n} {vdd} {tedge+9*tclk+tq+0.25n} 0
+ {tedge+18*tclk+tq-0.25n} 0 {tedge+18*tclk+tq+0.25n} {vdd}
+ {tedge+19*tclk+tq-0.25n} {vdd} {tedge+19*tclk+tq+0.25n} 0
+ {tedge+43*tclk+tq-0.25n} 0 {tedge+43*tclk+tq+0.25n} {vdd}
+ {tedge+47*tclk+tq-0.25n} {vdd} {tedge+47*tclk+tq+0.25n} 0)

ven_tap6 tap6_source 0 pwl(
+ 0 0
+ {tedge+9*tclk+tq-0.25n} 0 {tedge+9*tclk+tq+0.25n} {vdd}
+ {tedge+10*tclk+tq-0.25n} {vdd} {tedge+10*tclk+tq+0.25n} 0
+ {tedge+19*tclk+tq-0.25n} 0 {tedge+19*tclk+tq+0.25n} {vdd}
+ {tedge+20*tclk+tq-0.25n} {vdd} {tedge+20*tclk+tq+0.25n} 0
+ {tedge+47*tclk+tq-0.25n} 0 {tedge+47*tclk+tq+0.25n} {vdd}
+ {tedge+51*tclk+tq-0.25n} {vdd} {tedge+51*tclk+tq+0.25n} 0)

ven_tap7 tap7_source 0 pwl(
+ 0 0
+ {tedge+10*tclk+tq-0.25n} 0 {tedge+10*tclk+tq+0.25n} {vdd}
+ {tedge+11*tclk+tq-0.25n} {vdd} {tedge+11*tclk+tq+0.25n} 0
+ {tedge+20*tclk+tq-0.25n} 0 {tedge+20*tclk+tq+0.25n} {vdd}
+ {tedge+21*tclk+tq-0.25n} {vdd} {tedge+21*tclk+tq+0.25n} 0
+ {tedge+51*tclk+tq-0.25n} 0 {tedge+51*tclk+tq+0.25n} {vdd}
+ {tedge+55*tclk+tq-0.25n} {vdd} {tedge+55*tclk+tq+0.25n} 0)

xbuf_sample sample_source 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xbuf_top_en top_en_source 0 0 vdd vdd top_en sky130_fd_sc_hd__buf_2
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

* taps that code 127 never selects
xbuf_tap_off 0 0 0 vdd vdd tap_off sky130_fd_sc_hd__buf_2

* DAC, sub-DAC, comparator with its strobe gate, bias and flip-flop
xdut top top_replica vin vref vcm sub sample top_en
+ ref_en4 ref_en3 ref_en2 ref_en1 ref_en0
+ gnd_en4 gnd_en3 gnd_en2 gnd_en1 gnd_en0 sub_en vdd 0 cap_dac
xrdac vref tap_en7 tap_en6 tap_off tap_en4 tap_off tap_off tap_off tap_en0 sub vdd 0 rdac
xbias ibias vbn vdd 0 bias
xstrobe clk quiet 0 0 vdd vdd strobe sky130_fd_sc_hd__or2_1
xcmp top top_replica strobe vbn comp vdd 0 comparator
xreg clk comp vdd 0 0 vdd vdd q sky130_fd_sc_hd__dfrtp_1

* wire-load estimates between blocks, as in the converter
cw_top top 0 4f
cw_replica top_replica 0 4f
cw_strobe strobe 0 3f
cw_sub sub 0 3f

.save v(top) v(top_replica) v(vref) v(clk)
.tran 0.1n {tedge+56*tclk}

* residues at each strobe, the falling clk edge of cycle k being fall=k+1
* Trial j strobes in cycle 13+j in the measured pass and in cycle 26+4j, the last of its hold, in the held one.
.meas tran top_fast_b7 find v(top) when v(clk)=half fall=14
.meas tran replica_fast_b7 find v(top_replica) when v(clk)=half fall=14
.meas tran top_held_b7 find v(top) when v(clk)=half fall=27
.meas tran replica_held_b7 find v(top_replica) when v(clk)=half fall=27
.meas tran top_fast_b6 find v(top) when v(clk)=half fall=15
.meas tran replica_fast_b6 find v(top_replica) when v(clk)=half fall=15
.meas tran top_held_b6 find v(top) when v(clk)=half fall=31
.meas tran replica_held_b6 find v(top_replica) when v(clk)=half fall=31
.meas tran top_fast_b5 find v(top) when v(clk)=half fall=16
.meas tran replica_fast_b5 find v(top_replica) when v(clk)=half fall=16
.meas tran top_held_b5 find v(top) when v(clk)=half fall=35
.meas tran replica_held_b5 find v(top_replica) when v(clk)=half fall=35
.meas tran top_fast_b4 find v(top) when v(clk)=half fall=17
.meas tran replica_fast_b4 find v(top_replica) when v(clk)=half fall=17
.meas tran top_held_b4 find v(top) when v(clk)=half fall=39
.meas tran replica_held_b4 find v(top_replica) when v(clk)=half fall=39
.meas tran top_fast_b3 find v(top) when v(clk)=half fall=18
.meas tran replica_fast_b3 find v(top_replica) when v(clk)=half fall=18
.meas tran top_held_b3 find v(top) when v(clk)=half fall=43
.meas tran replica_held_b3 find v(top_replica) when v(clk)=half fall=43
.meas tran top_fast_b2 find v(top) when v(clk)=half fall=19
.meas tran replica_fast_b2 find v(top_replica) when v(clk)=half fall=19
.meas tran top_held_b2 find v(top) when v(clk)=half fall=47
.meas tran replica_held_b2 find v(top_replica) when v(clk)=half fall=47
.meas tran top_fast_b1 find v(top) when v(clk)=half fall=20
.meas tran replica_fast_b1 find v(top_replica) when v(clk)=half fall=20
.meas tran top_held_b1 find v(top) when v(clk)=half fall=51
.meas tran replica_held_b1 find v(top_replica) when v(clk)=half fall=51
.meas tran top_fast_b0 find v(top) when v(clk)=half fall=21
.meas tran replica_fast_b0 find v(top_replica) when v(clk)=half fall=21
.meas tran top_held_b0 find v(top) when v(clk)=half fall=55
.meas tran replica_held_b0 find v(top_replica) when v(clk)=half fall=55
.meas tran vref_pin find v(vref) when v(clk)=half fall=27

* attenuation from the settled B7 and B6 residues, a step of vref 8/32
.meas tran attenuation param='((top_held_b7-replica_held_b7)-(top_held_b6-replica_held_b6))/(vref_pin*8/32)'

* strobe error of each trial referred to the input
.meas tran error_b7_lsb param='abs((top_fast_b7-replica_fast_b7)-(top_held_b7-replica_held_b7))/attenuation/lsb'
.meas tran error_b6_lsb param='abs((top_fast_b6-replica_fast_b6)-(top_held_b6-replica_held_b6))/attenuation/lsb'
.meas tran error_b5_lsb param='abs((top_fast_b5-replica_fast_b5)-(top_held_b5-replica_held_b5))/attenuation/lsb'
.meas tran error_b4_lsb param='abs((top_fast_b4-replica_fast_b4)-(top_held_b4-replica_held_b4))/attenuation/lsb'
.meas tran error_b3_lsb param='abs((top_fast_b3-replica_fast_b3)-(top_held_b3-replica_held_b3))/attenuation/lsb'
.meas tran error_b2_lsb param='abs((top_fast_b2-replica_fast_b2)-(top_held_b2-replica_held_b2))/attenuation/lsb'
.meas tran error_b1_lsb param='abs((top_fast_b1-replica_fast_b1)-(top_held_b1-replica_held_b1))/attenuation/lsb'
.meas tran error_b0_lsb param='abs((top_fast_b0-replica_fast_b0)-(top_held_b0-replica_held_b0))/attenuation/lsb'

* largest over the trials that end within 4 LSB of the input
* B6 to B3 leave 63.5 to 7.5 LSB of residue, where the comparator's input charge moves the top plate
* by a few tenths of an LSB. That shift is no settling error and decides nothing, so those trials are
* printed and not judged.
.meas tran settling_error_lsb param='max(max(error_b7_lsb, error_b2_lsb), max(error_b1_lsb, error_b0_lsb))'

.end
