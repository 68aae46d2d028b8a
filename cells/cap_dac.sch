v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capacitor DAC} -400 -800 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -400 -590 0 0 {name=p21 lab=top_replica}
C {devices/iopin.sym} -400 -580 0 0 {name=p2 lab=vin}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=vref}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -400 -520 0 0 {name=p5 lab=sub}
C {devices/ipin.sym} -400 -500 0 0 {name=p6 lab=sample}
C {devices/ipin.sym} -400 -480 0 0 {name=p7 lab=top_en}
C {devices/ipin.sym} -400 -460 0 0 {name=p8 lab=ref_en[4]}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=ref_en[3]}
C {devices/ipin.sym} -400 -420 0 0 {name=p10 lab=ref_en[2]}
C {devices/ipin.sym} -400 -400 0 0 {name=p11 lab=ref_en[1]}
C {devices/ipin.sym} -400 -380 0 0 {name=p12 lab=ref_en[0]}
C {devices/ipin.sym} -400 -360 0 0 {name=p13 lab=gnd_en[4]}
C {devices/ipin.sym} -400 -340 0 0 {name=p14 lab=gnd_en[3]}
C {devices/ipin.sym} -400 -320 0 0 {name=p15 lab=gnd_en[2]}
C {devices/ipin.sym} -400 -300 0 0 {name=p16 lab=gnd_en[1]}
C {devices/ipin.sym} -400 -280 0 0 {name=p17 lab=gnd_en[0]}
C {devices/ipin.sym} -400 -260 0 0 {name=p18 lab=sub_en}
C {devices/iopin.sym} -400 -240 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p20 lab=vss}
T {c0 is the capm plate (first terminal in the PDK's Magic extraction), so every c0 goes on top} 0 -260 0 0 0.2 0.2 {}
T {4 um x 4 um unit, 34.4 fF, sigma(C)/C 0.11 %} 0 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 0 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 -120 0 0 {name=l2 sig_type=std_logic lab=bottom4}
T {16 units, bit 4} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 -150 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -180 0 0 {name=l3 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 120 -120 0 0 {name=l4 sig_type=std_logic lab=bottom3}
T {8 units, bit 3} 180 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 -150 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -180 0 0 {name=l5 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 240 -120 0 0 {name=l6 sig_type=std_logic lab=bottom2}
T {4 units, bit 2} 300 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 -150 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 360 -180 0 0 {name=l7 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 360 -120 0 0 {name=l8 sig_type=std_logic lab=bottom1}
T {2 units, bit 1} 420 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 -150 0 0 {name=C0 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 480 -180 0 0 {name=l9 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 480 -120 0 0 {name=l10 sig_type=std_logic lab=bottom0}
T {1 unit, bit 0} 540 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -150 0 0 {name=C_sub model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -180 0 0 {name=l11 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l12 sig_type=std_logic lab=bottom_sub}
T {sub-DAC unit} 660 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 -150 0 0 {name=C_dummy[27:0] model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 720 -180 0 0 {name=l13 sig_type=std_logic lab=top_replica}
C {devices/lab_pin.sym} 720 -120 0 0 {name=l14 sig_type=std_logic lab=replica_bottom}
T {dummy ring, 6 x 10 around 4 x 8, top plates joined as top_replica (about 0.96 pF) so that inn follows inp by alpha of about 0.05} 780 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -150 0 0 {name=MN_top L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l15 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 980 -150 0 0 {name=l16 sig_type=std_logic lab=top_en}
C {devices/lab_pin.sym} 1020 -120 0 0 {name=l17 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1020 -150 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -150 0 0 {name=MP_top L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 -120 0 0 {name=l19 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1100 -150 0 0 {name=l20 sig_type=std_logic lab=top_en_b}
C {devices/lab_pin.sym} 1140 -180 0 0 {name=l21 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1140 -150 0 0 {name=l22 sig_type=std_logic lab=vdd}
T {LVT 10/0.35: restore tau 2.2 to 2.4 ns at ss_1v71_m40C, where 6/0.5 gave 4.2 ns} 1000 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -400 0 0 {name=MN_top_dummy L=0.35 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -430 0 0 {name=l23 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l24 sig_type=std_logic lab=top_en_b}
C {devices/lab_pin.sym} 1020 -370 0 0 {name=l25 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l26 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 -400 0 0 {name=MP_top_dummy L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 -370 0 0 {name=l27 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=l28 sig_type=std_logic lab=top_en}
C {devices/lab_pin.sym} 1140 -430 0 0 {name=l29 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 1140 -400 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {dummies of about half size take back the gate's channel charge, NMOS width trimmed in simulation, top plate 3 to 4.5 mV low without them} 1000 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -150 0 0 {name=MN_replica L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -180 0 0 {name=l300 sig_type=std_logic lab=top_replica}
C {devices/lab_pin.sym} 1580 -150 0 0 {name=l301 sig_type=std_logic lab=top_en}
C {devices/lab_pin.sym} 1620 -120 0 0 {name=l302 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1620 -150 0 0 {name=l303 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -150 0 0 {name=MP_replica L=0.35 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1740 -120 0 0 {name=l304 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l305 sig_type=std_logic lab=top_en_b}
C {devices/lab_pin.sym} 1740 -180 0 0 {name=l306 sig_type=std_logic lab=top_replica}
C {devices/lab_pin.sym} 1740 -150 0 0 {name=l307 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -400 0 0 {name=MN_replica_dummy L=0.35 W=5.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l308 sig_type=std_logic lab=top_replica}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l309 sig_type=std_logic lab=top_en_b}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l310 sig_type=std_logic lab=top_replica}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l311 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1720 -400 0 0 {name=MP_replica_dummy L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1740 -370 0 0 {name=l312 sig_type=std_logic lab=top_replica}
C {devices/lab_pin.sym} 1700 -400 0 0 {name=l313 sig_type=std_logic lab=top_en}
C {devices/lab_pin.sym} 1740 -430 0 0 {name=l314 sig_type=std_logic lab=top_replica}
C {devices/lab_pin.sym} 1740 -400 0 0 {name=l315 sig_type=std_logic lab=vdd}
T {replica gate, an exact copy of the top-plate gate and its dummies, so its injection lands on top_replica as on top} 1600 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -190 0 0 {name=MP_inv_top_en L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -160 0 0 {name=l31 sig_type=std_logic lab=top_en_b}
C {devices/lab_pin.sym} 1280 -190 0 0 {name=l32 sig_type=std_logic lab=top_en}
C {devices/lab_pin.sym} 1320 -220 0 0 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -190 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -110 0 0 {name=MN_inv_top_en L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -140 0 0 {name=l35 sig_type=std_logic lab=top_en_b}
C {devices/lab_pin.sym} 1280 -110 0 0 {name=l36 sig_type=std_logic lab=top_en}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -110 0 0 {name=l38 sig_type=std_logic lab=vss}
T {unit gate 0.84/0.15 for both devices, times the capacitor weight, so every group tracks with one time constant} 0 0 0 0 0.2 0.2 {}
T {local inverters 1/0.15 over 2/0.15 drive the 13.4 um PMOS of the 16-unit gates} 0 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN_vin4 L=0.15 W=0.84 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l39 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 100 0 0 {name=l40 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 20 130 0 0 {name=l41 sig_type=std_logic lab=bottom4}
C {devices/lab_pin.sym} 20 100 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 100 0 0 {name=MP_vin4 L=0.15 W=0.84 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 130 0 0 {name=l43 sig_type=std_logic lab=bottom4}
C {devices/lab_pin.sym} 100 100 0 0 {name=l44 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 140 70 0 0 {name=l45 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 140 100 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MN_vin3 L=0.15 W=0.84 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 0 {name=l47 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 280 100 0 0 {name=l48 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 320 130 0 0 {name=l49 sig_type=std_logic lab=bottom3}
C {devices/lab_pin.sym} 320 100 0 0 {name=l50 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 100 0 0 {name=MP_vin3 L=0.15 W=0.84 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 130 0 0 {name=l51 sig_type=std_logic lab=bottom3}
C {devices/lab_pin.sym} 400 100 0 0 {name=l52 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 440 70 0 0 {name=l53 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 440 100 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN_vin2 L=0.15 W=0.84 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l55 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 580 100 0 0 {name=l56 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 620 130 0 0 {name=l57 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 620 100 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=MP_vin2 L=0.15 W=0.84 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 130 0 0 {name=l59 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 700 100 0 0 {name=l60 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 740 70 0 0 {name=l61 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 740 100 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN_vin1 L=0.15 W=0.84 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l63 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 880 100 0 0 {name=l64 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 920 130 0 0 {name=l65 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 920 100 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 100 0 0 {name=MP_vin1 L=0.15 W=0.84 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 130 0 0 {name=l67 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l68 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1040 70 0 0 {name=l69 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1040 100 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN_vin0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l71 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l72 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l73 sig_type=std_logic lab=bottom0}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 100 0 0 {name=MP_vin0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 130 0 0 {name=l75 sig_type=std_logic lab=bottom0}
C {devices/lab_pin.sym} 1300 100 0 0 {name=l76 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1340 70 0 0 {name=l77 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1340 100 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MN_vin_sub L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 70 0 0 {name=l79 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1480 100 0 0 {name=l80 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1520 130 0 0 {name=l81 sig_type=std_logic lab=bottom_sub}
C {devices/lab_pin.sym} 1520 100 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 100 0 0 {name=MP_vin_sub L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 130 0 0 {name=l83 sig_type=std_logic lab=bottom_sub}
C {devices/lab_pin.sym} 1600 100 0 0 {name=l84 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1640 70 0 0 {name=l85 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 1640 100 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 60 0 0 {name=MP_inv_sample L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l87 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1780 60 0 0 {name=l88 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1820 60 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 140 0 0 {name=MN_inv_sample L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 110 0 0 {name=l91 sig_type=std_logic lab=sample_b}
C {devices/lab_pin.sym} 1780 140 0 0 {name=l92 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 140 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN_ref4 L=0.15 W=0.84 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l95 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} -20 300 0 0 {name=l96 sig_type=std_logic lab=ref_en[4]}
C {devices/lab_pin.sym} 20 330 0 0 {name=l97 sig_type=std_logic lab=bottom4}
C {devices/lab_pin.sym} 20 300 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 300 0 0 {name=MP_ref4 L=0.15 W=0.84 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 330 0 0 {name=l99 sig_type=std_logic lab=bottom4}
C {devices/lab_pin.sym} 100 300 0 0 {name=l100 sig_type=std_logic lab=ref_en_b4}
C {devices/lab_pin.sym} 140 270 0 0 {name=l101 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 140 300 0 0 {name=l102 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 460 0 0 {name=MP_inv_ref4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 0 {name=l103 sig_type=std_logic lab=ref_en_b4}
C {devices/lab_pin.sym} -20 460 0 0 {name=l104 sig_type=std_logic lab=ref_en[4]}
C {devices/lab_pin.sym} 20 430 0 0 {name=l105 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 460 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 540 0 0 {name=MN_inv_ref4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 510 0 0 {name=l107 sig_type=std_logic lab=ref_en_b4}
C {devices/lab_pin.sym} -20 540 0 0 {name=l108 sig_type=std_logic lab=ref_en[4]}
C {devices/lab_pin.sym} 20 570 0 0 {name=l109 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 540 0 0 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MN_ref3 L=0.15 W=0.84 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l111 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 280 300 0 0 {name=l112 sig_type=std_logic lab=ref_en[3]}
C {devices/lab_pin.sym} 320 330 0 0 {name=l113 sig_type=std_logic lab=bottom3}
C {devices/lab_pin.sym} 320 300 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 300 0 0 {name=MP_ref3 L=0.15 W=0.84 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 330 0 0 {name=l115 sig_type=std_logic lab=bottom3}
C {devices/lab_pin.sym} 400 300 0 0 {name=l116 sig_type=std_logic lab=ref_en_b3}
C {devices/lab_pin.sym} 440 270 0 0 {name=l117 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 440 300 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 460 0 0 {name=MP_inv_ref3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 0 {name=l119 sig_type=std_logic lab=ref_en_b3}
C {devices/lab_pin.sym} 280 460 0 0 {name=l120 sig_type=std_logic lab=ref_en[3]}
C {devices/lab_pin.sym} 320 430 0 0 {name=l121 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 460 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 540 0 0 {name=MN_inv_ref3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 0 {name=l123 sig_type=std_logic lab=ref_en_b3}
C {devices/lab_pin.sym} 280 540 0 0 {name=l124 sig_type=std_logic lab=ref_en[3]}
C {devices/lab_pin.sym} 320 570 0 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 540 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN_ref2 L=0.15 W=0.84 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l127 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 580 300 0 0 {name=l128 sig_type=std_logic lab=ref_en[2]}
C {devices/lab_pin.sym} 620 330 0 0 {name=l129 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 620 300 0 0 {name=l130 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=MP_ref2 L=0.15 W=0.84 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 330 0 0 {name=l131 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 700 300 0 0 {name=l132 sig_type=std_logic lab=ref_en_b2}
C {devices/lab_pin.sym} 740 270 0 0 {name=l133 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 740 300 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 460 0 0 {name=MP_inv_ref2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l135 sig_type=std_logic lab=ref_en_b2}
C {devices/lab_pin.sym} 580 460 0 0 {name=l136 sig_type=std_logic lab=ref_en[2]}
C {devices/lab_pin.sym} 620 430 0 0 {name=l137 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 460 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 540 0 0 {name=MN_inv_ref2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 510 0 0 {name=l139 sig_type=std_logic lab=ref_en_b2}
C {devices/lab_pin.sym} 580 540 0 0 {name=l140 sig_type=std_logic lab=ref_en[2]}
C {devices/lab_pin.sym} 620 570 0 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 540 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MN_ref1 L=0.15 W=0.84 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l143 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 880 300 0 0 {name=l144 sig_type=std_logic lab=ref_en[1]}
C {devices/lab_pin.sym} 920 330 0 0 {name=l145 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 920 300 0 0 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 300 0 0 {name=MP_ref1 L=0.15 W=0.84 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l147 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l148 sig_type=std_logic lab=ref_en_b1}
C {devices/lab_pin.sym} 1040 270 0 0 {name=l149 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1040 300 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 460 0 0 {name=MP_inv_ref1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 0 {name=l151 sig_type=std_logic lab=ref_en_b1}
C {devices/lab_pin.sym} 880 460 0 0 {name=l152 sig_type=std_logic lab=ref_en[1]}
C {devices/lab_pin.sym} 920 430 0 0 {name=l153 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 460 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 540 0 0 {name=MN_inv_ref1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 510 0 0 {name=l155 sig_type=std_logic lab=ref_en_b1}
C {devices/lab_pin.sym} 880 540 0 0 {name=l156 sig_type=std_logic lab=ref_en[1]}
C {devices/lab_pin.sym} 920 570 0 0 {name=l157 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 540 0 0 {name=l158 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN_ref0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l159 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l160 sig_type=std_logic lab=ref_en[0]}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l161 sig_type=std_logic lab=bottom0}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 300 0 0 {name=MP_ref0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 330 0 0 {name=l163 sig_type=std_logic lab=bottom0}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l164 sig_type=std_logic lab=ref_en_b0}
C {devices/lab_pin.sym} 1340 270 0 0 {name=l165 sig_type=std_logic lab=vref}
C {devices/lab_pin.sym} 1340 300 0 0 {name=l166 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 460 0 0 {name=MP_inv_ref0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 0 {name=l167 sig_type=std_logic lab=ref_en_b0}
C {devices/lab_pin.sym} 1180 460 0 0 {name=l168 sig_type=std_logic lab=ref_en[0]}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 460 0 0 {name=l170 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 540 0 0 {name=MN_inv_ref0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 510 0 0 {name=l171 sig_type=std_logic lab=ref_en_b0}
C {devices/lab_pin.sym} 1180 540 0 0 {name=l172 sig_type=std_logic lab=ref_en[0]}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l173 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 540 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MN_gnd4 L=0.15 W=0.84 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l175 sig_type=std_logic lab=bottom4}
C {devices/lab_pin.sym} -20 700 0 0 {name=l176 sig_type=std_logic lab=gnd_en[4]}
C {devices/lab_pin.sym} 20 730 0 0 {name=l177 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 120 700 0 0 {name=MP_gnd4 L=0.15 W=0.84 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 140 730 0 0 {name=l179 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 700 0 0 {name=l180 sig_type=std_logic lab=gnd_en_b4}
C {devices/lab_pin.sym} 140 670 0 0 {name=l181 sig_type=std_logic lab=bottom4}
C {devices/lab_pin.sym} 140 700 0 0 {name=l182 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 860 0 0 {name=MP_inv_gnd4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 0 {name=l183 sig_type=std_logic lab=gnd_en_b4}
C {devices/lab_pin.sym} -20 860 0 0 {name=l184 sig_type=std_logic lab=gnd_en[4]}
C {devices/lab_pin.sym} 20 830 0 0 {name=l185 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 860 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=MN_inv_gnd4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l187 sig_type=std_logic lab=gnd_en_b4}
C {devices/lab_pin.sym} -20 940 0 0 {name=l188 sig_type=std_logic lab=gnd_en[4]}
C {devices/lab_pin.sym} 20 970 0 0 {name=l189 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 940 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MN_gnd3 L=0.15 W=0.84 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 670 0 0 {name=l191 sig_type=std_logic lab=bottom3}
C {devices/lab_pin.sym} 280 700 0 0 {name=l192 sig_type=std_logic lab=gnd_en[3]}
C {devices/lab_pin.sym} 320 730 0 0 {name=l193 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 700 0 0 {name=l194 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 700 0 0 {name=MP_gnd3 L=0.15 W=0.84 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 730 0 0 {name=l195 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 700 0 0 {name=l196 sig_type=std_logic lab=gnd_en_b3}
C {devices/lab_pin.sym} 440 670 0 0 {name=l197 sig_type=std_logic lab=bottom3}
C {devices/lab_pin.sym} 440 700 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 860 0 0 {name=MP_inv_gnd3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 890 0 0 {name=l199 sig_type=std_logic lab=gnd_en_b3}
C {devices/lab_pin.sym} 280 860 0 0 {name=l200 sig_type=std_logic lab=gnd_en[3]}
C {devices/lab_pin.sym} 320 830 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 860 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 940 0 0 {name=MN_inv_gnd3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 910 0 0 {name=l203 sig_type=std_logic lab=gnd_en_b3}
C {devices/lab_pin.sym} 280 940 0 0 {name=l204 sig_type=std_logic lab=gnd_en[3]}
C {devices/lab_pin.sym} 320 970 0 0 {name=l205 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 940 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MN_gnd2 L=0.15 W=0.84 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l207 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 580 700 0 0 {name=l208 sig_type=std_logic lab=gnd_en[2]}
C {devices/lab_pin.sym} 620 730 0 0 {name=l209 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 700 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 700 0 0 {name=MP_gnd2 L=0.15 W=0.84 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 730 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 700 700 0 0 {name=l212 sig_type=std_logic lab=gnd_en_b2}
C {devices/lab_pin.sym} 740 670 0 0 {name=l213 sig_type=std_logic lab=bottom2}
C {devices/lab_pin.sym} 740 700 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 860 0 0 {name=MP_inv_gnd2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 890 0 0 {name=l215 sig_type=std_logic lab=gnd_en_b2}
C {devices/lab_pin.sym} 580 860 0 0 {name=l216 sig_type=std_logic lab=gnd_en[2]}
C {devices/lab_pin.sym} 620 830 0 0 {name=l217 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 860 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 940 0 0 {name=MN_inv_gnd2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 910 0 0 {name=l219 sig_type=std_logic lab=gnd_en_b2}
C {devices/lab_pin.sym} 580 940 0 0 {name=l220 sig_type=std_logic lab=gnd_en[2]}
C {devices/lab_pin.sym} 620 970 0 0 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 940 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MN_gnd1 L=0.15 W=0.84 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 670 0 0 {name=l223 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 880 700 0 0 {name=l224 sig_type=std_logic lab=gnd_en[1]}
C {devices/lab_pin.sym} 920 730 0 0 {name=l225 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 700 0 0 {name=l226 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 700 0 0 {name=MP_gnd1 L=0.15 W=0.84 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 730 0 0 {name=l227 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 700 0 0 {name=l228 sig_type=std_logic lab=gnd_en_b1}
C {devices/lab_pin.sym} 1040 670 0 0 {name=l229 sig_type=std_logic lab=bottom1}
C {devices/lab_pin.sym} 1040 700 0 0 {name=l230 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 860 0 0 {name=MP_inv_gnd1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 890 0 0 {name=l231 sig_type=std_logic lab=gnd_en_b1}
C {devices/lab_pin.sym} 880 860 0 0 {name=l232 sig_type=std_logic lab=gnd_en[1]}
C {devices/lab_pin.sym} 920 830 0 0 {name=l233 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 860 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 940 0 0 {name=MN_inv_gnd1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 910 0 0 {name=l235 sig_type=std_logic lab=gnd_en_b1}
C {devices/lab_pin.sym} 880 940 0 0 {name=l236 sig_type=std_logic lab=gnd_en[1]}
C {devices/lab_pin.sym} 920 970 0 0 {name=l237 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 940 0 0 {name=l238 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MN_gnd0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l239 sig_type=std_logic lab=bottom0}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l240 sig_type=std_logic lab=gnd_en[0]}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l241 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1320 700 0 0 {name=MP_gnd0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 730 0 0 {name=l243 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 700 0 0 {name=l244 sig_type=std_logic lab=gnd_en_b0}
C {devices/lab_pin.sym} 1340 670 0 0 {name=l245 sig_type=std_logic lab=bottom0}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l246 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 860 0 0 {name=MP_inv_gnd0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 890 0 0 {name=l247 sig_type=std_logic lab=gnd_en_b0}
C {devices/lab_pin.sym} 1180 860 0 0 {name=l248 sig_type=std_logic lab=gnd_en[0]}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l249 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 860 0 0 {name=l250 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 940 0 0 {name=MN_inv_gnd0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 910 0 0 {name=l251 sig_type=std_logic lab=gnd_en_b0}
C {devices/lab_pin.sym} 1180 940 0 0 {name=l252 sig_type=std_logic lab=gnd_en[0]}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l253 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 940 0 0 {name=l254 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MN_sub L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l255 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l256 sig_type=std_logic lab=sub_en}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l257 sig_type=std_logic lab=bottom_sub}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l258 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1620 300 0 0 {name=MP_sub L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 330 0 0 {name=l259 sig_type=std_logic lab=bottom_sub}
C {devices/lab_pin.sym} 1600 300 0 0 {name=l260 sig_type=std_logic lab=sub_en_b}
C {devices/lab_pin.sym} 1640 270 0 0 {name=l261 sig_type=std_logic lab=sub}
C {devices/lab_pin.sym} 1640 300 0 0 {name=l262 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 460 0 0 {name=MP_inv_sub L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 0 {name=l263 sig_type=std_logic lab=sub_en_b}
C {devices/lab_pin.sym} 1480 460 0 0 {name=l264 sig_type=std_logic lab=sub_en}
C {devices/lab_pin.sym} 1520 430 0 0 {name=l265 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 460 0 0 {name=l266 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 540 0 0 {name=MN_inv_sub L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 510 0 0 {name=l267 sig_type=std_logic lab=sub_en_b}
C {devices/lab_pin.sym} 1480 540 0 0 {name=l268 sig_type=std_logic lab=sub_en}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l269 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 540 0 0 {name=l270 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 -150 0 0 {name=R_replica L=2 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -180 0 0 {name=l320 sig_type=std_logic lab=replica_bottom}
C {devices/lab_pin.sym} 2100 -120 0 0 {name=l321 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2080 -150 0 0 {name=l322 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -150 0 0 {name=C_replica model=cap_mim_m3_1 W=22.5 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -180 0 0 {name=l323 sig_type=std_logic lab=replica_bottom}
C {devices/lab_pin.sym} 2220 -120 0 0 {name=l324 sig_type=std_logic lab=vss}
T {replica's bottom-plate network, about 1.4 kohm and 0.45 pF (22.5 x 10 um, set on the extracted layout), so the replica sees at release what the array sees behind its 1 kohm source and switches, without it top_replica lands 0.3 to 1.5 mV below top} 2100 -80 0 0 0.2 0.2 {}
