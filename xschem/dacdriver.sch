v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MP0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=lps0 lab=vref}
C {lab_pin.sym} 180 -100 0 0 {name=lpg0 lab=in[0]}
C {lab_pin.sym} 220 -70 0 1 {name=lpd0 lab=out[0]}
C {lab_pin.sym} 220 -100 0 1 {name=lpb0 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 100 0 0 {name=MN0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 70 0 1 {name=lnd0 lab=out[0]}
C {lab_pin.sym} 180 100 0 0 {name=lng0 lab=in[0]}
C {lab_pin.sym} 220 130 0 1 {name=lns0 lab=vss}
C {lab_pin.sym} 220 100 0 1 {name=lnb0 lab=vss}
T {c1 to vref, minimum width} 160 -180 0 0 0.2 0.2 {}
T {c1 to vss, minimum width} 160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=lps1 lab=vref}
C {lab_pin.sym} 380 -100 0 0 {name=lpg1 lab=in[1]}
C {lab_pin.sym} 420 -70 0 1 {name=lpd1 lab=out[1]}
C {lab_pin.sym} 420 -100 0 1 {name=lpb1 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=lnd1 lab=out[1]}
C {lab_pin.sym} 380 100 0 0 {name=lng1 lab=in[1]}
C {lab_pin.sym} 420 130 0 1 {name=lns1 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=lnb1 lab=vss}
T {c2 to vref, minimum width} 360 -180 0 0 0.2 0.2 {}
T {c2 to vss, minimum width} 360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MP2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=lps2 lab=vref}
C {lab_pin.sym} 580 -100 0 0 {name=lpg2 lab=in[2]}
C {lab_pin.sym} 620 -70 0 1 {name=lpd2 lab=out[2]}
C {lab_pin.sym} 620 -100 0 1 {name=lpb2 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=lnd2 lab=out[2]}
C {lab_pin.sym} 580 100 0 0 {name=lng2 lab=in[2]}
C {lab_pin.sym} 620 130 0 1 {name=lns2 lab=vss}
C {lab_pin.sym} 620 100 0 1 {name=lnb2 lab=vss}
T {c3 to vref, minimum width} 560 -180 0 0 0.2 0.2 {}
T {c3 to vss, minimum width} 560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MP3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -130 0 1 {name=lps3 lab=vref}
C {lab_pin.sym} 780 -100 0 0 {name=lpg3 lab=in[3]}
C {lab_pin.sym} 820 -70 0 1 {name=lpd3 lab=out[3]}
C {lab_pin.sym} 820 -100 0 1 {name=lpb3 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=lnd3 lab=out[3]}
C {lab_pin.sym} 780 100 0 0 {name=lng3 lab=in[3]}
C {lab_pin.sym} 820 130 0 1 {name=lns3 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=lnb3 lab=vss}
T {c4 to vref, minimum width} 760 -180 0 0 0.2 0.2 {}
T {c4 to vss, minimum width} 760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MP4 l=0.13u w=0.18u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=lps4 lab=vref}
C {lab_pin.sym} 980 -100 0 0 {name=lpg4 lab=in[4]}
C {lab_pin.sym} 1020 -70 0 1 {name=lpd4 lab=out[4]}
C {lab_pin.sym} 1020 -100 0 1 {name=lpb4 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=lnd4 lab=out[4]}
C {lab_pin.sym} 980 100 0 0 {name=lng4 lab=in[4]}
C {lab_pin.sym} 1020 130 0 1 {name=lns4 lab=vss}
C {lab_pin.sym} 1020 100 0 1 {name=lnb4 lab=vss}
T {c5 to vref, 15 nm a unit} 960 -180 0 0 0.2 0.2 {}
T {c5 to vss, minimum width} 960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MP5 l=0.13u w=0.33u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=lps5 lab=vref}
C {lab_pin.sym} 1180 -100 0 0 {name=lpg5 lab=in[5]}
C {lab_pin.sym} 1220 -70 0 1 {name=lpd5 lab=out[5]}
C {lab_pin.sym} 1220 -100 0 1 {name=lpb5 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=lnd5 lab=out[5]}
C {lab_pin.sym} 1180 100 0 0 {name=lng5 lab=in[5]}
C {lab_pin.sym} 1220 130 0 1 {name=lns5 lab=vss}
C {lab_pin.sym} 1220 100 0 1 {name=lnb5 lab=vss}
T {c6 to vref, 15 nm a unit} 1160 -180 0 0 0.2 0.2 {}
T {c6 to vss, minimum width} 1160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -100 0 0 {name=MP6 l=0.13u w=0.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=lps6 lab=vref}
C {lab_pin.sym} 1380 -100 0 0 {name=lpg6 lab=in[6]}
C {lab_pin.sym} 1420 -70 0 1 {name=lpd6 lab=out[6]}
C {lab_pin.sym} 1420 -100 0 1 {name=lpb6 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 100 0 0 {name=MN6 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 70 0 1 {name=lnd6 lab=out[6]}
C {lab_pin.sym} 1380 100 0 0 {name=lng6 lab=in[6]}
C {lab_pin.sym} 1420 130 0 1 {name=lns6 lab=vss}
C {lab_pin.sym} 1420 100 0 1 {name=lnb6 lab=vss}
T {c7 to vref, 15 nm a unit} 1360 -180 0 0 0.2 0.2 {}
T {c7 to vss, 5 nm a unit} 1360 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=MP7 l=0.13u w=1.16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=lps7 lab=vref}
C {lab_pin.sym} 1580 -100 0 0 {name=lpg7 lab=in[7]}
C {lab_pin.sym} 1620 -70 0 1 {name=lpd7 lab=out[7]}
C {lab_pin.sym} 1620 -100 0 1 {name=lpb7 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MN7 l=0.13u w=0.38u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 1 {name=lnd7 lab=out[7]}
C {lab_pin.sym} 1580 100 0 0 {name=lng7 lab=in[7]}
C {lab_pin.sym} 1620 130 0 1 {name=lns7 lab=vss}
C {lab_pin.sym} 1620 100 0 1 {name=lnb7 lab=vss}
T {c8 to vref, 15 nm a unit} 1560 -180 0 0 0.2 0.2 {}
T {c8 to vss, 5 nm a unit} 1560 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -100 0 0 {name=MP8 l=0.13u w=2.14u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 1 {name=lps8 lab=vref}
C {lab_pin.sym} 1780 -100 0 0 {name=lpg8 lab=in[8]}
C {lab_pin.sym} 1820 -70 0 1 {name=lpd8 lab=out[8]}
C {lab_pin.sym} 1820 -100 0 1 {name=lpb8 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MN8 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 70 0 1 {name=lnd8 lab=out[8]}
C {lab_pin.sym} 1780 100 0 0 {name=lng8 lab=in[8]}
C {lab_pin.sym} 1820 130 0 1 {name=lns8 lab=vss}
C {lab_pin.sym} 1820 100 0 1 {name=lnb8 lab=vss}
T {c9 to vref, 15 nm a unit} 1760 -180 0 0 0.2 0.2 {}
T {c9 to vss, 5 nm a unit} 1760 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=MP9 l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=lps9 lab=vref}
C {lab_pin.sym} 1980 -100 0 0 {name=lpg9 lab=in[9]}
C {lab_pin.sym} 2020 -70 0 1 {name=lpd9 lab=out[9]}
C {lab_pin.sym} 2020 -100 0 1 {name=lpb9 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MN9 l=0.13u w=1.34u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=lnd9 lab=out[9]}
C {lab_pin.sym} 1980 100 0 0 {name=lng9 lab=in[9]}
C {lab_pin.sym} 2020 130 0 1 {name=lns9 lab=vss}
C {lab_pin.sym} 2020 100 0 1 {name=lnb9 lab=vss}
T {c10 to vref, 15 nm a unit} 1960 -180 0 0 0.2 0.2 {}
T {c10 to vss, 5 nm a unit} 1960 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -100 0 0 {name=MP10 l=0.13u w=7.44u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=lps10 lab=vref}
C {lab_pin.sym} 2180 -100 0 0 {name=lpg10 lab=in[10]}
C {lab_pin.sym} 2220 -70 0 1 {name=lpd10 lab=out[10]}
C {lab_pin.sym} 2220 -100 0 1 {name=lpb10 lab=vref}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 100 0 0 {name=MN10 l=0.13u w=2.48u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 70 0 1 {name=lnd10 lab=out[10]}
C {lab_pin.sym} 2180 100 0 0 {name=lng10 lab=in[10]}
C {lab_pin.sym} 2220 130 0 1 {name=lns10 lab=vss}
C {lab_pin.sym} 2220 100 0 1 {name=lnb10 lab=vss}
T {c11 to vref, 15 nm a unit} 2160 -180 0 0 0.2 0.2 {}
T {c11 to vss, 5 nm a unit} 2160 160 0 0 0.2 0.2 {}
T {scaled branches near 0.5 ns at ss, -40 C, 1.08 V, alike so that the top plate settles with one time constant} 200 -300 0 0 0.3 0.3 {}
T {pmos three times the nmos for equal on resistance at that corner, smallest branches at minimum width and faster} 200 -270 0 0 0.3 0.3 {}
T {input high from vddd keeps the pmos off, since vddd is never below vref} 200 -240 0 0 0.3 0.3 {}
C {ipin.sym} 0 -300 0 0 {name=p1 lab=in[10:0]}
C {opin.sym} 100 -300 0 0 {name=p2 lab=out[10:0]}
C {iopin.sym} 0 -260 0 0 {name=p3 lab=vref}
C {iopin.sym} 0 -220 0 0 {name=p4 lab=vss}
