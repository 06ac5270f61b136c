v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by xschem/caps.py as a regular array; edit the script.} 0 -260 0 0 0.4 0.4 {}
C {iopin.sym} 0 80 0 1 {name=p1 lab=cap}
C {iopin.sym} 0 -80 0 1 {name=p2 lab=ampin}
C {iopin.sym} 0 240 0 1 {name=p3 lab=out}
C {iopin.sym} 0 600 0 1 {name=p4 lab=avss}
T {substrate under the bottom plates, tied by the tap ring of the drawn array} 40 610 0 0 0.2 0.2 {}
N 0 -80 1280 -80 {lab=ampin}
N 0 80 1040 80 {lab=cap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CI1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 200 -80 200 -30 {lab=ampin}
N 200 30 200 80 {lab=cap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 0 0 0 {name=CI2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 320 -80 320 -30 {lab=ampin}
N 320 30 320 80 {lab=cap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=CI3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 440 -80 440 -30 {lab=ampin}
N 440 30 440 80 {lab=cap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=CI4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 560 -80 560 -30 {lab=ampin}
N 560 30 560 80 {lab=cap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 0 0 0 {name=CI5 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 680 -80 680 -30 {lab=ampin}
N 680 30 680 80 {lab=cap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CI6 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 800 -80 800 -30 {lab=ampin}
N 800 30 800 80 {lab=cap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 0 0 0 {name=CI7 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 920 -80 920 -30 {lab=ampin}
N 920 30 920 80 {lab=cap}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CI8 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 1040 -80 1040 -30 {lab=ampin}
N 1040 30 1040 80 {lab=cap}
T {Cin1: 8 units of 125 fF, 7.75 um squares, top plate (c0) on ampin, bottom plate on the driven node} 200 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 0 0 0 {name=CF model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 1280 -80 1280 -30 {lab=ampin}
N 1280 30 1280 240 {lab=out}
N 0 240 2000 240 {lab=out}
T {Cfb1: one unit, Cin1/Cfb1 = 8} 1300 40 0 0 0.25 0.25 {}
N 140 240 140 480 {lab=out}
N 140 480 2000 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 400 0 0 {name=CD1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 200 240 200 370 {lab=out}
N 200 430 200 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 400 0 0 {name=CD2 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 320 240 320 370 {lab=out}
N 320 430 320 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 400 0 0 {name=CD3 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 440 240 440 370 {lab=out}
N 440 430 440 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 400 0 0 {name=CD4 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 560 240 560 370 {lab=out}
N 560 430 560 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 400 0 0 {name=CD5 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 680 240 680 370 {lab=out}
N 680 430 680 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CD6 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 800 240 800 370 {lab=out}
N 800 430 800 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 400 0 0 {name=CD7 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 920 240 920 370 {lab=out}
N 920 430 920 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 400 0 0 {name=CD8 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 1040 240 1040 370 {lab=out}
N 1040 430 1040 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 400 0 0 {name=CD9 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 1160 240 1160 370 {lab=out}
N 1160 430 1160 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 400 0 0 {name=CD10 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 1280 240 1280 370 {lab=out}
N 1280 430 1280 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 400 0 0 {name=CD11 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 1400 240 1400 370 {lab=out}
N 1400 430 1400 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1520 400 0 0 {name=CD12 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 1520 240 1520 370 {lab=out}
N 1520 430 1520 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1640 400 0 0 {name=CD13 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 1640 240 1640 370 {lab=out}
N 1640 430 1640 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 400 0 0 {name=CD14 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 1760 240 1760 370 {lab=out}
N 1760 430 1760 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1880 400 0 0 {name=CD15 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 1880 240 1880 370 {lab=out}
N 1880 430 1880 480 {lab=out}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 400 0 0 {name=CD16 model=cap_mim_m3_1 W=7.75 L=7.75 MF=1 spiceprefix=X}
N 2000 240 2000 370 {lab=out}
N 2000 430 2000 480 {lab=out}
T {dummies: the outer ring of the 5 x 5 array, both plates on out} 200 500 0 0 0.25 0.25 {}
