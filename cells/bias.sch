v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias} -400 -800 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -600 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} -400 -580 0 0 {name=p2 lab=vbn}
C {devices/iopin.sym} -400 -560 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -540 0 0 {name=p4 lab=vss}
T {vdd is not used inside and is kept for the port order} -400 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {diode for the 5 uA bench current, W/L 4 keeps vbn low so the tail has 0.2 V of headroom} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -100 0 0 {name=R1 L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 300 -70 0 0 {name=l6 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l7 sig_type=std_logic lab=vss}
T {filter resistor, about 19 kohm, keeps latch kicks on the tail off the diode} 360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 150 0 0 {name=C1 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 120 0 0 {name=l8 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 300 180 0 0 {name=l9 sig_type=std_logic lab=vss}
T {filter capacitor, about 0.5 pF on vbn} 360 130 0 0 0.2 0.2 {}
