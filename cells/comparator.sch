v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -400 -800 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=vbn}
C {devices/opin.sym} -400 -520 0 0 {name=p5 lab=comp}
C {devices/iopin.sym} -400 -500 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -480 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1.5 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {input pair, 36 um2 for 0.56 mV of offset sigma, under 45 um2 so the top plate settles before the strobe} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=1.5 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {input pair, matched to M1} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M3 L=2 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 180 200 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 230 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 sig_type=std_logic lab=vss}
T {tail, 4 x the bias diode for 20 uA, 36 uW at 1.8 V} 260 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M4 L=4 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l15 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {diode load from vdd, W/L 0.3 sets a gain of about 5 and keeps the output near 0.5 V at the slow corner, 4.8 um2 for 0.25 mV of offset sigma} 60 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M5 L=4 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -230 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 -170 0 0 {name=l19 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 420 -200 0 0 {name=l20 sig_type=std_logic lab=vss}
T {diode load, matched to M4} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -370 0 0 {name=l21 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l22 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {strobe switch, on while clk is low, narrow so the latch tail rises slowly and kicks the top plate less} 1260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 0 {name=M7 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -170 0 0 {name=l25 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l26 sig_type=std_logic lab=pre_n}
C {devices/lab_pin.sym} 1020 -230 0 0 {name=l27 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 1020 -200 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {latch input, LVT PMOS because the preamp output sits near 0.5 V (pfet_01v8 gives 7 ns at the slow corner), 16 um2 for 0.53 mV, larger loads the preamp too slowly to recover from 200 mV} 1060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -200 0 0 {name=M8 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 -170 0 0 {name=l29 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l30 sig_type=std_logic lab=pre_p}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l31 sig_type=std_logic lab=latch_tail}
C {devices/lab_pin.sym} 1420 -200 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {latch input, matched to M7} 1460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M9 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l33 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 980 0 0 0 {name=l34 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l35 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS, wide to cut its offset share, minimum length for speed, 8 um costs 0.5 ns at the slow corner} 1060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M10 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l37 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l38 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l39 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {cross-coupled PMOS} 1460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l41 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {cross-coupled NMOS} 1060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l45 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {cross-coupled NMOS} 1460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l49 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 980 400 0 0 {name=l50 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {reset to vss while clk is high} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l53 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l54 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {reset to vss while clk is high} 1460 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l57 sig_type=std_logic lab=mid_p}
C {devices/lab_pin.sym} 980 600 0 0 {name=l58 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l60 sig_type=std_logic lab=vss}
T {inner node reset, clears the last decision} 1060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 0 {name=l61 sig_type=std_logic lab=mid_n}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l62 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1420 630 0 0 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 600 0 0 {name=l64 sig_type=std_logic lab=vss}
T {reset of the inner node} 1460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -170 0 0 {name=l65 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l66 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2020 -230 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 -200 0 0 {name=l68 sig_type=std_logic lab=vdd}
T {inverter, gives both latch outputs the same load whatever the held state} 2060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l69 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l70 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l72 sig_type=std_logic lab=vss}
T {inverter} 2060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -170 0 0 {name=l73 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2380 -200 0 0 {name=l74 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 2420 -230 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {inverter} 2460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l77 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l78 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l80 sig_type=std_logic lab=vss}
T {inverter} 2460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l81 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l82 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {NAND, comp = NAND(set_b, comp_b)} 3060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l85 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l86 sig_type=std_logic lab=comp_b}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {NAND pull-up} 3060 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 200 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 170 0 0 {name=l89 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 2980 200 0 0 {name=l90 sig_type=std_logic lab=set_b}
C {devices/lab_pin.sym} 3020 230 0 0 {name=l91 sig_type=std_logic lab=nand_q}
C {devices/lab_pin.sym} 3020 200 0 0 {name=l92 sig_type=std_logic lab=vss}
T {NAND series NMOS} 3060 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=M24 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 370 0 0 {name=l93 sig_type=std_logic lab=nand_q}
C {devices/lab_pin.sym} 2980 400 0 0 {name=l94 sig_type=std_logic lab=comp_b}
C {devices/lab_pin.sym} 3020 430 0 0 {name=l95 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3020 400 0 0 {name=l96 sig_type=std_logic lab=vss}
T {NAND series NMOS} 3060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -200 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 -170 0 0 {name=l97 sig_type=std_logic lab=comp_b}
C {devices/lab_pin.sym} 3380 -200 0 0 {name=l98 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 3420 -230 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -200 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {NAND, comp_b = NAND(reset_b, comp)} 3460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 0 0 0 {name=M26 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l101 sig_type=std_logic lab=comp_b}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l102 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {NAND pull-up} 3460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 200 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 170 0 0 {name=l105 sig_type=std_logic lab=comp_b}
C {devices/lab_pin.sym} 3380 200 0 0 {name=l106 sig_type=std_logic lab=reset_b}
C {devices/lab_pin.sym} 3420 230 0 0 {name=l107 sig_type=std_logic lab=nand_qb}
C {devices/lab_pin.sym} 3420 200 0 0 {name=l108 sig_type=std_logic lab=vss}
T {NAND series NMOS} 3460 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 400 0 0 {name=M28 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 370 0 0 {name=l109 sig_type=std_logic lab=nand_qb}
C {devices/lab_pin.sym} 3380 400 0 0 {name=l110 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 3420 430 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 400 0 0 {name=l112 sig_type=std_logic lab=vss}
T {NAND series NMOS} 3460 380 0 0 0.2 0.2 {}
