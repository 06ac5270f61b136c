v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -180 -480 0 1 {name=p1 lab=avdd}
C {iopin.sym} -180 200 0 1 {name=p2 lab=avss}
C {ipin.sym} -180 -320 0 0 {name=p3 lab=vin}
C {ipin.sym} -180 -80 0 0 {name=p4 lab=vth}
C {opin.sym} 1240 80 0 0 {name=p5 lab=cap}
C {ipin.sym} -180 0 0 0 {name=p6 lab=track}
C {ipin.sym} -180 -160 0 0 {name=p7 lab=track_b}
C {ipin.sym} -180 -240 0 0 {name=p8 lab=cmp}
C {ipin.sym} -180 -400 0 0 {name=p9 lab=cmp_b}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MTN L=0.15 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 2 1 {name=MTP L=0.35 W=12 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 0 0 0 {name=MCN L=0.15 W=8 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 2 1 {name=MCP L=0.35 W=24 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -180 -80 20 -80 {lab=vth}
N 20 -80 320 -80 {lab=vth}
N 20 -80 20 -30 {lab=vth}
N 320 -80 320 -30 {lab=vth}
N -180 0 -20 0 {lab=track}
N -180 -160 240 -160 {lab=track_b}
N 240 -160 240 0 {lab=track_b}
N 240 0 280 0 {lab=track_b}
N -180 -320 720 -320 {lab=vin}
N 720 -320 720 -80 {lab=vin}
N 720 -80 1020 -80 {lab=vin}
N 720 -80 720 -30 {lab=vin}
N 1020 -80 1020 -30 {lab=vin}
N -180 -240 640 -240 {lab=cmp}
N 640 -240 640 0 {lab=cmp}
N 640 0 680 0 {lab=cmp}
N -180 -400 940 -400 {lab=cmp_b}
N 940 -400 940 0 {lab=cmp_b}
N 940 0 980 0 {lab=cmp_b}
N 20 30 20 80 {lab=cap}
N 20 80 320 80 {lab=cap}
N 320 30 320 80 {lab=cap}
N 320 80 720 80 {lab=cap}
N 720 30 720 80 {lab=cap}
N 720 80 1020 80 {lab=cap}
N 1020 30 1020 80 {lab=cap}
N 1020 80 1240 80 {lab=cap}
N 20 0 60 0 {lab=avss}
N 320 0 360 0 {lab=avdd}
N 720 0 760 0 {lab=avss}
N 1020 0 1060 0 {lab=avdd}
C {lab_pin.sym} 60 0 0 1 {name=l1 lab=avss}
C {lab_pin.sym} 360 0 0 1 {name=l2 lab=avdd}
C {lab_pin.sym} 760 0 0 1 {name=l3 lab=avss}
C {lab_pin.sym} 1060 0 0 1 {name=l4 lab=avdd}
T {THRESHOLD GATE (S2)} 20 120 0 0 0.3 0.3 {}
T {INPUT GATE (S1)} 720 120 0 0 0.3 0.3 {}
T {125 ns of track leaves
room for a smaller gate} 40 30 0 0 0.15 0.15 {}
T {three times the NMOS for the weaker holes,
L = 0.35 is the LVT minimum} 340 30 0 0 0.15 0.15 {}
T {both halves are weak near 0.8 V
at ss_cold, so the gate is wide} 740 30 0 0 0.15 0.15 {}
T {three times MCN as
in the threshold gate} 1040 30 0 0 0.15 0.15 {}
