v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {resistor sub-DAC} -400 -800 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vref}
C {devices/ipin.sym} -400 -580 0 0 {name=p2 lab=tap_en[7]}
C {devices/ipin.sym} -400 -560 0 0 {name=p3 lab=tap_en[6]}
C {devices/ipin.sym} -400 -540 0 0 {name=p4 lab=tap_en[5]}
C {devices/ipin.sym} -400 -520 0 0 {name=p5 lab=tap_en[4]}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=tap_en[3]}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=tap_en[2]}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=tap_en[1]}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=tap_en[0]}
C {devices/iopin.sym} -400 -420 0 0 {name=p10 lab=sub}
C {devices/iopin.sym} -400 -400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p12 lab=vss}
T {res_high_po 0.69 x 16 um, about 7.9 kohm at tt, so tap 4 settles within 0.05 LSB at slow transistors, high-resistance passives, 85 C and 1.71 V, where 25.4 um left 0.052 LSB} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=R0 L=16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 120 0 0 0 {name=R1 L=16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l4 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 120 30 0 0 {name=l5 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 100 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 240 0 0 0 {name=R2 L=16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l7 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 240 30 0 0 {name=l8 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 360 0 0 0 {name=R3 L=16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l10 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 360 30 0 0 {name=l11 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 480 0 0 0 {name=R4 L=16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l13 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 480 30 0 0 {name=l14 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 460 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=R5 L=16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l16 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 600 30 0 0 {name=l17 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 720 0 0 0 {name=R6 L=16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 720 30 0 0 {name=l20 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 700 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 840 0 0 0 {name=R7 L=16 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l22 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 840 30 0 0 {name=l23 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
T {0.84/0.15 gates, a few kohm against the 16 kohm source resistance of tap 4} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN_tap0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 sig_type=std_logic lab=tap_en[0]}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 200 0 0 {name=MP_tap0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 230 0 0 {name=l29 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 100 200 0 0 {name=l30 sig_type=std_logic lab=tap_en_b0}
C {devices/lab_pin.sym} 140 170 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 140 200 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 360 0 0 {name=MP_inv_tap0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 390 0 0 {name=l33 sig_type=std_logic lab=tap_en_b0}
C {devices/lab_pin.sym} -20 360 0 0 {name=l34 sig_type=std_logic lab=tap_en[0]}
C {devices/lab_pin.sym} 20 330 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 360 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MN_inv_tap0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 0 {name=l37 sig_type=std_logic lab=tap_en_b0}
C {devices/lab_pin.sym} -20 440 0 0 {name=l38 sig_type=std_logic lab=tap_en[0]}
C {devices/lab_pin.sym} 20 470 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MN_tap1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 0 {name=l41 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 280 200 0 0 {name=l42 sig_type=std_logic lab=tap_en[1]}
C {devices/lab_pin.sym} 320 230 0 0 {name=l43 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 320 200 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 200 0 0 {name=MP_tap1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 230 0 0 {name=l45 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 400 200 0 0 {name=l46 sig_type=std_logic lab=tap_en_b1}
C {devices/lab_pin.sym} 440 170 0 0 {name=l47 sig_type=std_logic lab=tap1}
C {devices/lab_pin.sym} 440 200 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 360 0 0 {name=MP_inv_tap1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 390 0 0 {name=l49 sig_type=std_logic lab=tap_en_b1}
C {devices/lab_pin.sym} 280 360 0 0 {name=l50 sig_type=std_logic lab=tap_en[1]}
C {devices/lab_pin.sym} 320 330 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 360 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=MN_inv_tap1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 410 0 0 {name=l53 sig_type=std_logic lab=tap_en_b1}
C {devices/lab_pin.sym} 280 440 0 0 {name=l54 sig_type=std_logic lab=tap_en[1]}
C {devices/lab_pin.sym} 320 470 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 440 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN_tap2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l57 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 580 200 0 0 {name=l58 sig_type=std_logic lab=tap_en[2]}
C {devices/lab_pin.sym} 620 230 0 0 {name=l59 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 620 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MP_tap2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l61 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 700 200 0 0 {name=l62 sig_type=std_logic lab=tap_en_b2}
C {devices/lab_pin.sym} 740 170 0 0 {name=l63 sig_type=std_logic lab=tap2}
C {devices/lab_pin.sym} 740 200 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 360 0 0 {name=MP_inv_tap2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 390 0 0 {name=l65 sig_type=std_logic lab=tap_en_b2}
C {devices/lab_pin.sym} 580 360 0 0 {name=l66 sig_type=std_logic lab=tap_en[2]}
C {devices/lab_pin.sym} 620 330 0 0 {name=l67 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 360 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=MN_inv_tap2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 410 0 0 {name=l69 sig_type=std_logic lab=tap_en_b2}
C {devices/lab_pin.sym} 580 440 0 0 {name=l70 sig_type=std_logic lab=tap_en[2]}
C {devices/lab_pin.sym} 620 470 0 0 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 440 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=MN_tap3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 170 0 0 {name=l73 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 880 200 0 0 {name=l74 sig_type=std_logic lab=tap_en[3]}
C {devices/lab_pin.sym} 920 230 0 0 {name=l75 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 920 200 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 200 0 0 {name=MP_tap3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 230 0 0 {name=l77 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 1000 200 0 0 {name=l78 sig_type=std_logic lab=tap_en_b3}
C {devices/lab_pin.sym} 1040 170 0 0 {name=l79 sig_type=std_logic lab=tap3}
C {devices/lab_pin.sym} 1040 200 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 360 0 0 {name=MP_inv_tap3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 390 0 0 {name=l81 sig_type=std_logic lab=tap_en_b3}
C {devices/lab_pin.sym} 880 360 0 0 {name=l82 sig_type=std_logic lab=tap_en[3]}
C {devices/lab_pin.sym} 920 330 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 360 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 440 0 0 {name=MN_inv_tap3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 410 0 0 {name=l85 sig_type=std_logic lab=tap_en_b3}
C {devices/lab_pin.sym} 880 440 0 0 {name=l86 sig_type=std_logic lab=tap_en[3]}
C {devices/lab_pin.sym} 920 470 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 440 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN_tap4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l89 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l90 sig_type=std_logic lab=tap_en[4]}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l91 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 200 0 0 {name=MP_tap4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 230 0 0 {name=l93 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 1300 200 0 0 {name=l94 sig_type=std_logic lab=tap_en_b4}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l95 sig_type=std_logic lab=tap4}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 360 0 0 {name=MP_inv_tap4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 390 0 0 {name=l97 sig_type=std_logic lab=tap_en_b4}
C {devices/lab_pin.sym} 1180 360 0 0 {name=l98 sig_type=std_logic lab=tap_en[4]}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 440 0 0 {name=MN_inv_tap4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 410 0 0 {name=l101 sig_type=std_logic lab=tap_en_b4}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l102 sig_type=std_logic lab=tap_en[4]}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 440 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN_tap5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 0 {name=l105 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l106 sig_type=std_logic lab=tap_en[5]}
C {devices/lab_pin.sym} 1520 230 0 0 {name=l107 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 1520 200 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 200 0 0 {name=MP_tap5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 230 0 0 {name=l109 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 1600 200 0 0 {name=l110 sig_type=std_logic lab=tap_en_b5}
C {devices/lab_pin.sym} 1640 170 0 0 {name=l111 sig_type=std_logic lab=tap5}
C {devices/lab_pin.sym} 1640 200 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 360 0 0 {name=MP_inv_tap5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 390 0 0 {name=l113 sig_type=std_logic lab=tap_en_b5}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l114 sig_type=std_logic lab=tap_en[5]}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 360 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=MN_inv_tap5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 410 0 0 {name=l117 sig_type=std_logic lab=tap_en_b5}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l118 sig_type=std_logic lab=tap_en[5]}
C {devices/lab_pin.sym} 1520 470 0 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 440 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MN_tap6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l121 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l122 sig_type=std_logic lab=tap_en[6]}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l123 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=MP_tap6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 230 0 0 {name=l125 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l126 sig_type=std_logic lab=tap_en_b6}
C {devices/lab_pin.sym} 1940 170 0 0 {name=l127 sig_type=std_logic lab=tap6}
C {devices/lab_pin.sym} 1940 200 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 360 0 0 {name=MP_inv_tap6 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 390 0 0 {name=l129 sig_type=std_logic lab=tap_en_b6}
C {devices/lab_pin.sym} 1780 360 0 0 {name=l130 sig_type=std_logic lab=tap_en[6]}
C {devices/lab_pin.sym} 1820 330 0 0 {name=l131 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 360 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 440 0 0 {name=MN_inv_tap6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 410 0 0 {name=l133 sig_type=std_logic lab=tap_en_b6}
C {devices/lab_pin.sym} 1780 440 0 0 {name=l134 sig_type=std_logic lab=tap_en[6]}
C {devices/lab_pin.sym} 1820 470 0 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 440 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MN_tap7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 170 0 0 {name=l137 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l138 sig_type=std_logic lab=tap_en[7]}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l139 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 2120 200 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2220 200 0 0 {name=MP_tap7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 230 0 0 {name=l141 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 2200 200 0 0 {name=l142 sig_type=std_logic lab=tap_en_b7}
C {devices/lab_pin.sym} 2240 170 0 0 {name=l143 sig_type=std_logic lab=tap7}
C {devices/lab_pin.sym} 2240 200 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2100 360 0 0 {name=MP_inv_tap7 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 390 0 0 {name=l145 sig_type=std_logic lab=tap_en_b7}
C {devices/lab_pin.sym} 2080 360 0 0 {name=l146 sig_type=std_logic lab=tap_en[7]}
C {devices/lab_pin.sym} 2120 330 0 0 {name=l147 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 360 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=MN_inv_tap7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 410 0 0 {name=l149 sig_type=std_logic lab=tap_en_b7}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l150 sig_type=std_logic lab=tap_en[7]}
C {devices/lab_pin.sym} 2120 470 0 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2120 440 0 0 {name=l152 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 600 0 0 {name=C_wire_sub m=1 value=5f}
C {devices/lab_pin.sym} 0 570 0 0 {name=l153 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 0 630 0 0 {name=l154 sig_type=std_logic lab=vss}
T {wire-load estimate, removed once drawn} 60 580 0 0 0.2 0.2 {}
