v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 120 0 0 0 {name=C1 model=cap_cmim w=1.2e-6 l=1.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l2 lab=top}
C {lab_pin.sym} 120 30 0 0 {name=l3 lab=bot[0]}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=C2 model=cap_cmim w=1.2e-6 l=1.2e-6 m=2 spiceprefix=X}
C {lab_pin.sym} 240 -30 0 0 {name=l4 lab=top}
C {lab_pin.sym} 240 30 0 0 {name=l5 lab=bot[1]}
C {sg13g2_pr/cap_cmim.sym} 360 0 0 0 {name=C3 model=cap_cmim w=1.2e-6 l=1.2e-6 m=3 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l6 lab=top}
C {lab_pin.sym} 360 30 0 0 {name=l7 lab=bot[2]}
C {sg13g2_pr/cap_cmim.sym} 480 0 0 0 {name=C4 model=cap_cmim w=1.2e-6 l=1.2e-6 m=6 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l8 lab=top}
C {lab_pin.sym} 480 30 0 0 {name=l9 lab=bot[3]}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C5 model=cap_cmim w=1.2e-6 l=1.2e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l10 lab=top}
C {lab_pin.sym} 600 30 0 0 {name=l11 lab=bot[4]}
C {sg13g2_pr/cap_cmim.sym} 720 0 0 0 {name=C6 model=cap_cmim w=1.2e-6 l=1.2e-6 m=22 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l12 lab=top}
C {lab_pin.sym} 720 30 0 0 {name=l13 lab=bot[5]}
C {sg13g2_pr/cap_cmim.sym} 840 0 0 0 {name=C7 model=cap_cmim w=1.2e-6 l=1.2e-6 m=41 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l14 lab=top}
C {lab_pin.sym} 840 30 0 0 {name=l15 lab=bot[6]}
C {sg13g2_pr/cap_cmim.sym} 960 0 0 0 {name=C8 model=cap_cmim w=1.2e-6 l=1.2e-6 m=77 spiceprefix=X}
C {lab_pin.sym} 960 -30 0 0 {name=l16 lab=top}
C {lab_pin.sym} 960 30 0 0 {name=l17 lab=bot[7]}
C {sg13g2_pr/cap_cmim.sym} 1080 0 0 0 {name=C9 model=cap_cmim w=1.2e-6 l=1.2e-6 m=143 spiceprefix=X}
C {lab_pin.sym} 1080 -30 0 0 {name=l18 lab=top}
C {lab_pin.sym} 1080 30 0 0 {name=l19 lab=bot[8]}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C10 model=cap_cmim w=1.2e-6 l=1.2e-6 m=267 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l20 lab=top}
C {lab_pin.sym} 1200 30 0 0 {name=l21 lab=bot[9]}
C {sg13g2_pr/cap_cmim.sym} 1320 0 0 0 {name=C11 model=cap_cmim w=1.2e-6 l=1.2e-6 m=496 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l22 lab=top}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=bot[10]}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=top}
C {ipin.sym} 0 100 0 0 {name=p2 lab=bot[10:0]}
T {unit 1.2 x 1.2 um, 2.35 fF typical and 2.14 fF at cap bcs, sized for kT/C, MIM.f asks 1.30 um2} 100 -160 0 0 0.3 0.3 {}
T {MIM top plate on the comparator side, bottom plate to the driver} 100 -130 0 0 0.3 0.3 {}
T {1070 units, units in parallel by m} 100 80 0 0 0.3 0.3 {}
