v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 1 {name=p1 lab=avdd}
C {iopin.sym} -200 960 0 1 {name=p2 lab=avss}
C {ipin.sym} -200 420 0 0 {name=p3 lab=inp}
C {ipin.sym} -200 640 0 0 {name=p4 lab=vref}
C {ipin.sym} -200 260 0 0 {name=p5 lab=clk}
C {opin.sym} 3100 330 0 0 {name=p6 lab=q}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=RFILT W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 840 0 0 {name=CFILT model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 560 0 0 {name=MTAIL1 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 980 720 0 0 {name=MTAIL2 L=0.5 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 420 0 0 {name=MINP L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1160 420 0 1 {name=MINM L=0.3 W=4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 540 500 0 0 {name=MDP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 500 0 1 {name=MDM L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 880 260 0 1 {name=MNP L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1120 260 0 0 {name=MNM L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 880 100 0 1 {name=MPP L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1120 100 0 0 {name=MPM L=0.2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 440 100 0 0 {name=MPREP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1560 100 0 1 {name=MPREM L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 340 290 0 0 {name=MPREDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1660 290 0 1 {name=MPREDM L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1980 540 0 0 {name=MBPP L=0.5 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 700 0 0 {name=MBNP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1980 120 0 0 {name=MBPM L=0.5 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1980 280 0 0 {name=MBNM L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2380 100 0 0 {name=MQP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2420 260 0 1 {name=MQP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 400 0 0 {name=MQN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 400 0 1 {name=MQN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2380 540 0 0 {name=MQBP1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2420 700 0 1 {name=MQBP2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2380 840 0 0 {name=MQBN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2720 840 0 1 {name=MQBN2 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -200 0 2400 0 {lab=avdd}
N -200 960 2700 960 {lab=avss}
N 460 0 460 70 {lab=avdd}
N 860 0 860 70 {lab=avdd}
N 1140 0 1140 70 {lab=avdd}
N 1540 0 1540 70 {lab=avdd}
N 860 130 860 180 {lab=out_p}
N 860 180 860 230 {lab=out_p}
N 460 130 460 180 {lab=out_p}
N 460 180 860 180 {lab=out_p}
N 860 180 1100 180 {lab=out_p}
N 1100 100 1100 180 {lab=out_p}
N 1100 180 1100 260 {lab=out_p}
N 1100 260 1100 370 {lab=out_p}
N 1100 370 1900 370 {lab=out_p}
N 1900 370 1900 620 {lab=out_p}
N 1900 620 1960 620 {lab=out_p}
N 1140 130 1140 200 {lab=out_m}
N 1140 200 1140 230 {lab=out_m}
N 900 200 1140 200 {lab=out_m}
N 900 100 900 200 {lab=out_m}
N 900 200 900 260 {lab=out_m}
N 1140 200 1540 200 {lab=out_m}
N 1540 130 1540 200 {lab=out_m}
N 1540 200 1960 200 {lab=out_m}
N 860 290 860 340 {lab=drain_p}
N 860 340 860 390 {lab=drain_p}
N 360 320 360 340 {lab=drain_p}
N 360 340 860 340 {lab=drain_p}
N 1140 290 1140 340 {lab=drain_m}
N 1140 340 1140 390 {lab=drain_m}
N 1640 320 1640 340 {lab=drain_m}
N 1140 340 1640 340 {lab=drain_m}
N 360 260 360 230 {lab=avdd}
N 1640 260 1640 230 {lab=avdd}
N 860 450 860 500 {lab=tail}
N 860 500 1140 500 {lab=tail}
N 1140 450 1140 500 {lab=tail}
N 1000 500 1000 530 {lab=tail}
N 1000 590 1000 640 {lab=stack}
N 1000 640 1000 690 {lab=stack}
N 1000 750 1000 960 {lab=avss}
N 960 560 960 640 {lab=clk}
N 960 640 960 720 {lab=clk}
N 920 640 960 640 {lab=clk}
N -200 420 520 420 {lab=inp}
N 520 420 820 420 {lab=inp}
N 520 500 520 420 {lab=inp}
N 560 470 560 450 {lab=clk}
N 560 530 560 550 {lab=clk}
N -200 640 400 640 {lab=vref}
N 400 640 400 670 {lab=vref}
N 400 730 400 800 {lab=vref_f}
N 400 800 1480 800 {lab=vref_f}
N 560 800 560 810 {lab=vref_f}
N 560 870 560 960 {lab=avss}
N 1480 800 1480 500 {lab=vref_f}
N 1480 500 1480 420 {lab=vref_f}
N 1180 420 1480 420 {lab=vref_f}
N 1440 470 1440 450 {lab=clk}
N 1440 530 1440 550 {lab=clk}
N 380 100 420 100 {lab=clk}
N 1580 100 1620 100 {lab=clk}
N 280 290 320 290 {lab=clk}
N 1680 290 1720 290 {lab=clk}
N 820 100 860 100 {lab=avdd}
N 820 260 860 260 {lab=avss}
N 860 420 900 420 {lab=avss}
N 460 100 500 100 {lab=avdd}
N 360 290 400 290 {lab=avdd}
N 560 500 600 500 {lab=avss}
N 1140 100 1180 100 {lab=avdd}
N 1140 260 1180 260 {lab=avss}
N 1100 420 1140 420 {lab=avss}
N 1500 100 1540 100 {lab=avdd}
N 1600 290 1640 290 {lab=avdd}
N 1400 500 1440 500 {lab=avss}
N 1000 560 1040 560 {lab=avss}
N 1000 720 1040 720 {lab=avss}
N 340 700 380 700 {lab=avss}
N 2000 0 2000 90 {lab=avdd}
N 2000 150 2000 200 {lab=reset}
N 2000 200 2000 250 {lab=reset}
N 2000 200 2280 200 {lab=reset}
N 2000 310 2000 340 {lab=avss}
N 1960 120 1960 200 {lab=out_m}
N 1960 200 1960 280 {lab=out_m}
N 2000 510 2000 480 {lab=avdd}
N 2000 570 2000 620 {lab=set}
N 2000 620 2000 670 {lab=set}
N 2000 620 2280 620 {lab=set}
N 2000 730 2000 960 {lab=avss}
N 1960 540 1960 620 {lab=out_p}
N 1960 620 1960 700 {lab=out_p}
N 2000 120 2040 120 {lab=avdd}
N 2000 280 2040 280 {lab=avss}
N 2000 540 2040 540 {lab=avdd}
N 2000 700 2040 700 {lab=avss}
N 2400 0 2400 70 {lab=avdd}
N 2400 130 2400 180 {lab=q_up}
N 2400 180 2400 230 {lab=q_up}
N 2400 290 2400 330 {lab=q}
N 2400 330 2400 370 {lab=q}
N 2400 330 2700 330 {lab=q}
N 2700 330 2700 370 {lab=q}
N 2700 330 2880 330 {lab=q}
N 2880 330 3100 330 {lab=q}
N 2400 430 2400 460 {lab=avss}
N 2400 460 2700 460 {lab=avss}
N 2700 430 2700 460 {lab=avss}
N 2700 460 2760 460 {lab=avss}
N 2280 100 2360 100 {lab=reset}
N 2280 100 2280 200 {lab=reset}
N 2280 200 2280 400 {lab=reset}
N 2280 400 2360 400 {lab=reset}
N 2440 260 2800 260 {lab=q_b}
N 2800 260 2800 400 {lab=q_b}
N 2740 400 2800 400 {lab=q_b}
N 2400 510 2400 480 {lab=avdd}
N 2400 570 2400 620 {lab=q_b_up}
N 2400 620 2400 670 {lab=q_b_up}
N 2400 730 2400 770 {lab=q_b}
N 2400 770 2400 810 {lab=q_b}
N 2400 770 2700 770 {lab=q_b}
N 2700 770 2700 810 {lab=q_b}
N 2700 770 2800 770 {lab=q_b}
N 2800 770 2800 400 {lab=q_b}
N 2400 870 2400 960 {lab=avss}
N 2700 870 2700 960 {lab=avss}
N 2280 540 2360 540 {lab=set}
N 2280 540 2280 620 {lab=set}
N 2280 620 2280 840 {lab=set}
N 2280 840 2360 840 {lab=set}
N 2440 700 2880 700 {lab=q}
N 2880 700 2880 840 {lab=q}
N 2740 840 2880 840 {lab=q}
N 2880 330 2880 700 {lab=q}
N 2400 100 2440 100 {lab=avdd}
N 2360 260 2400 260 {lab=avdd}
N 2400 400 2440 400 {lab=avss}
N 2660 400 2700 400 {lab=avss}
N 2400 540 2440 540 {lab=avdd}
N 2360 700 2400 700 {lab=avdd}
N 2400 840 2440 840 {lab=avss}
N 2660 840 2700 840 {lab=avss}
C {lab_wire.sym} 720 180 0 0 {name=l1 lab=out_p}
C {lab_wire.sym} 1420 200 0 0 {name=l2 lab=out_m}
C {lab_wire.sym} 660 340 0 0 {name=l3 lab=drain_p}
C {lab_wire.sym} 1420 340 0 0 {name=l4 lab=drain_m}
C {lab_wire.sym} 940 500 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 1000 640 0 1 {name=l6 lab=stack}
C {lab_pin.sym} 920 640 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 560 450 0 1 {name=l8 lab=clk}
C {lab_pin.sym} 560 550 0 1 {name=l9 lab=clk}
C {lab_pin.sym} 1440 450 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 1440 550 0 0 {name=l11 lab=clk}
C {lab_pin.sym} 380 100 0 0 {name=l12 lab=clk}
C {lab_pin.sym} 1620 100 0 1 {name=l13 lab=clk}
C {lab_pin.sym} 280 290 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 1720 290 0 1 {name=l15 lab=clk}
C {lab_pin.sym} 360 230 0 0 {name=l16 lab=avdd}
C {lab_pin.sym} 1640 230 0 1 {name=l17 lab=avdd}
C {lab_wire.sym} 780 800 0 0 {name=l18 lab=vref_f}
C {lab_pin.sym} 820 100 0 0 {name=l19 lab=avdd}
C {lab_pin.sym} 820 260 0 0 {name=l20 lab=avss}
C {lab_pin.sym} 900 420 0 1 {name=l21 lab=avss}
C {lab_pin.sym} 500 100 0 1 {name=l22 lab=avdd}
C {lab_pin.sym} 400 290 0 1 {name=l23 lab=avdd}
C {lab_pin.sym} 600 500 0 1 {name=l24 lab=avss}
C {lab_pin.sym} 1180 100 0 1 {name=l25 lab=avdd}
C {lab_pin.sym} 1180 260 0 1 {name=l26 lab=avss}
C {lab_pin.sym} 1100 420 0 0 {name=l27 lab=avss}
C {lab_pin.sym} 1500 100 0 0 {name=l28 lab=avdd}
C {lab_pin.sym} 1600 290 0 0 {name=l29 lab=avdd}
C {lab_pin.sym} 1400 500 0 0 {name=l30 lab=avss}
C {lab_pin.sym} 1040 560 0 1 {name=l31 lab=avss}
C {lab_pin.sym} 1040 720 0 1 {name=l32 lab=avss}
C {lab_pin.sym} 340 700 0 0 {name=l33 lab=avss}
C {lab_pin.sym} 2000 340 0 0 {name=l34 lab=avss}
C {lab_pin.sym} 2000 480 0 0 {name=l35 lab=avdd}
C {lab_wire.sym} 2200 200 0 0 {name=l36 lab=reset}
C {lab_wire.sym} 2200 620 0 0 {name=l37 lab=set}
C {lab_pin.sym} 2040 120 0 1 {name=l38 lab=avdd}
C {lab_pin.sym} 2040 280 0 1 {name=l39 lab=avss}
C {lab_pin.sym} 2040 540 0 1 {name=l40 lab=avdd}
C {lab_pin.sym} 2040 700 0 1 {name=l41 lab=avss}
C {lab_pin.sym} 2400 180 0 1 {name=l42 lab=q_up}
C {lab_pin.sym} 2760 460 0 1 {name=l43 lab=avss}
C {lab_pin.sym} 2400 480 0 1 {name=l44 lab=avdd}
C {lab_pin.sym} 2400 620 0 1 {name=l45 lab=q_b_up}
C {lab_wire.sym} 2660 770 0 0 {name=l46 lab=q_b}
C {lab_pin.sym} 2440 100 0 1 {name=l47 lab=avdd}
C {lab_pin.sym} 2360 260 0 0 {name=l48 lab=avdd}
C {lab_pin.sym} 2440 400 0 1 {name=l49 lab=avss}
C {lab_pin.sym} 2660 400 0 0 {name=l50 lab=avss}
C {lab_pin.sym} 2440 540 0 1 {name=l51 lab=avdd}
C {lab_pin.sym} 2360 700 0 0 {name=l52 lab=avdd}
C {lab_pin.sym} 2440 840 0 1 {name=l53 lab=avss}
C {lab_pin.sym} 2660 840 0 0 {name=l54 lab=avss}
T {REFERENCE FILTER} 80 750 0 0 0.3 0.3 {}
T {STRONGARM} 900 -70 0 0 0.3 0.3 {}
T {OUTPUT INVERTERS} 1880 -70 0 0 0.3 0.3 {}
T {SR LATCH} 2400 -70 0 0 0.3 0.3 {}
T {Two long devices in series, because the tail is the
only off device between avdd and avss in precharge.} 870 680 0 1 0.15 0.15 {}
T {Each dummy gives up its channel charge as clk rises,
while the input device forms its own as the tail falls,
so most of the common-mode kick on the inputs cancels.} 500 540 0 1 0.15 0.15 {}
T {The SR latch loads out_p and out_m through equal inverters,
because its own gates load them unequally with the held state
and so shift the decision towards the last one.} 1880 990 0 0 0.15 0.15 {}
T {about 80 kOhm and 6 ns with CFILT} 420 728 0 0 0.15 0.15 {}
T {matches the capacitance on out2,
so the tail kick is common mode} 580 880 0 0 0.15 0.15 {}
T {wide for a fast discharge, long
and stacked against leakage} 1030 588 0 0 0.15 0.15 {}
T {wide for a fast discharge, long
and stacked against leakage} 1030 748 0 0 0.15 0.15 {}
T {small channel charge, because it
is kicked back onto both inputs} 820 448 0 1 0.15 0.15 {}
T {matches MINP} 1180 448 0 0 0.15 0.15 {}
T {half of MINP, cancels
most of its kick} 590 528 0 0 0.15 0.15 {}
T {half of MINM, cancels
most of its kick} 1410 528 0 1 0.15 0.15 {}
T {small, regenerates well within the 25 ns slot,
L above minimum for matching} 830 288 0 1 0.15 0.15 {}
T {matches MNP} 1170 288 0 0 0.15 0.15 {}
T {same size as the NMOS pair} 830 128 0 1 0.15 0.15 {}
T {same size as the NMOS pair} 1170 128 0 0 0.15 0.15 {}
T {small load on the output,
precharge has 175 ns} 490 128 0 0 0.15 0.15 {}
T {small load on the output,
precharge has 175 ns} 1510 128 0 1 0.15 0.15 {}
T {as MPREP, clears the charge
left by the last decision} 240 282 0 1 0.15 0.15 {}
T {as MPREP, clears the charge
left by the last decision} 1760 282 0 0 0.15 0.15 {}
T {HVT, L = 0.5, off through power-down;
W = 0.55, because the kit's ss model of
W = 0.42, L = 0.5 leaks 0.66 uA at 125 C} 2030 568 0 0 0.15 0.15 {}
T {minimum, a small equal
load on out_p and out_m} 2030 728 0 0 0.15 0.15 {}
T {HVT, L = 0.5, off through power-down;
W = 0.55, because the kit's ss model of
W = 0.42, L = 0.5 leaks 0.66 uA at 125 C} 2030 148 0 0 0.15 0.15 {}
T {minimum, a small equal
load on out_p and out_m} 2030 308 0 0 0.15 0.15 {}
T {HVT, L = 0.5 for power-down leakage,
wider because two are stacked} 2430 128 0 0 0.15 0.15 {}
T {HVT, L = 0.5 for power-down leakage,
wider because two are stacked} 2450 270 0 0 0.15 0.15 {}
T {minimum width, L = 0.5
for power-down leakage} 2430 428 0 0 0.15 0.15 {}
T {minimum width, L = 0.5
for power-down leakage} 2670 428 0 1 0.15 0.15 {}
T {HVT, L = 0.5 for power-down leakage,
wider because two are stacked} 2430 568 0 0 0.15 0.15 {}
T {HVT, L = 0.5 for power-down leakage,
wider because two are stacked} 2450 710 0 0 0.15 0.15 {}
T {minimum width, L = 0.5
for power-down leakage} 2430 868 0 0 0.15 0.15 {}
T {minimum width, L = 0.5
for power-down leakage} 2670 868 0 1 0.15 0.15 {}
