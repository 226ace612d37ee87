v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=sample}
C {lab_pin.sym} 220 30 0 0 {name=l3 lab=hold}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {sample inversion} 140 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 0 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=hold}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=sample}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vss}
T {sample inversion} 400 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 0 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 700 0 0 0 {name=l10 lab=hold}
C {lab_pin.sym} 740 30 0 0 {name=l11 lab=ready}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 0 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=ready}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=hold}
C {lab_pin.sym} 1000 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 0 0 0 {name=M5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=hold}
C {lab_pin.sym} 1260 30 0 0 {name=l19 lab=delay1}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l21 lab=delay1}
C {lab_pin.sym} 180 300 0 0 {name=l22 lab=hold}
C {lab_pin.sym} 220 330 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 220 300 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 300 0 0 {name=M7 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 440 300 0 0 {name=l26 lab=delay1}
C {lab_pin.sym} 480 330 0 0 {name=l27 lab=kick}
C {lab_pin.sym} 480 300 0 0 {name=l28 lab=vdd}
T {drives the kick capacitor} 400 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=M8 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l29 lab=kick}
C {lab_pin.sym} 700 300 0 0 {name=l30 lab=delay1}
C {lab_pin.sym} 740 330 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 740 300 0 0 {name=l32 lab=vss}
T {drives the kick capacitor} 660 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 300 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 960 300 0 0 {name=l34 lab=kick}
C {lab_pin.sym} 1000 330 0 0 {name=l35 lab=delay2}
C {lab_pin.sym} 1000 300 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 300 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l37 lab=delay2}
C {lab_pin.sym} 1220 300 0 0 {name=l38 lab=kick}
C {lab_pin.sym} 1260 330 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1260 300 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=M11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 180 600 0 0 {name=l42 lab=delay2}
C {lab_pin.sym} 220 630 0 0 {name=l43 lab=delay3}
C {lab_pin.sym} 220 600 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 600 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l45 lab=delay3}
C {lab_pin.sym} 440 600 0 0 {name=l46 lab=delay2}
C {lab_pin.sym} 480 630 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 480 600 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 600 0 0 {name=M13 l=4u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 700 600 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 740 630 0 0 {name=l51 lab=charge}
C {lab_pin.sym} 740 600 0 0 {name=l52 lab=vdd}
T {long, sets the unboosted start} 660 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 600 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l53 lab=charge}
C {lab_pin.sym} 960 600 0 0 {name=l54 lab=delay3}
C {lab_pin.sym} 1000 630 0 0 {name=l55 lab=timer}
C {lab_pin.sym} 1000 600 0 0 {name=l56 lab=vdd}
T {timer start} 920 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 600 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l57 lab=timer}
C {lab_pin.sym} 1220 600 0 0 {name=l58 lab=delay3}
C {lab_pin.sym} 1260 630 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1260 600 0 0 {name=l60 lab=vss}
T {timer reset} 1180 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=M16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 180 900 0 0 {name=l62 lab=timer}
C {lab_pin.sym} 220 930 0 0 {name=l63 lab=boost_b}
C {lab_pin.sym} 220 900 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 900 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 870 0 0 {name=l65 lab=boost_b}
C {lab_pin.sym} 440 900 0 0 {name=l66 lab=timer}
C {lab_pin.sym} 480 930 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 480 900 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 900 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 870 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 700 900 0 0 {name=l70 lab=boost_b}
C {lab_pin.sym} 740 930 0 0 {name=l71 lab=boost}
C {lab_pin.sym} 740 900 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 900 0 0 {name=M19 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l73 lab=boost}
C {lab_pin.sym} 960 900 0 0 {name=l74 lab=boost_b}
C {lab_pin.sym} 1000 930 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1000 900 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 900 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1220 900 0 0 {name=l78 lab=boost_b}
C {lab_pin.sym} 1260 930 0 0 {name=l79 lab=delay4}
C {lab_pin.sym} 1260 900 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1200 0 0 {name=M21 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l81 lab=delay4}
C {lab_pin.sym} 180 1200 0 0 {name=l82 lab=boost_b}
C {lab_pin.sym} 220 1230 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 220 1200 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1200 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 440 1200 0 0 {name=l86 lab=delay4}
C {lab_pin.sym} 480 1230 0 0 {name=l87 lab=discharge}
C {lab_pin.sym} 480 1200 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1200 0 0 {name=M23 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1170 0 0 {name=l89 lab=discharge}
C {lab_pin.sym} 700 1200 0 0 {name=l90 lab=delay4}
C {lab_pin.sym} 740 1230 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 740 1200 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 1200 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 960 1200 0 0 {name=l94 lab=ready}
C {lab_pin.sym} 1000 1230 0 0 {name=l95 lab=direct_b}
C {lab_pin.sym} 1000 1200 0 0 {name=l96 lab=vdd}
T {direct path before the boost} 920 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1200 0 0 {name=M25 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1170 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1220 1200 0 0 {name=l98 lab=boost_b}
C {lab_pin.sym} 1260 1230 0 0 {name=l99 lab=direct_b}
C {lab_pin.sym} 1260 1200 0 0 {name=l100 lab=vdd}
T {direct path before the boost} 1180 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1500 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l101 lab=direct_b}
C {lab_pin.sym} 180 1500 0 0 {name=l102 lab=ready}
C {lab_pin.sym} 220 1530 0 0 {name=l103 lab=stack}
C {lab_pin.sym} 220 1500 0 0 {name=l104 lab=vss}
T {direct path before the boost} 140 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1500 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1470 0 0 {name=l105 lab=stack}
C {lab_pin.sym} 440 1500 0 0 {name=l106 lab=boost_b}
C {lab_pin.sym} 480 1530 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 480 1500 0 0 {name=l108 lab=vss}
T {direct path before the boost} 400 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1470 0 0 {name=l109 lab=vin}
C {lab_pin.sym} 700 1500 0 0 {name=l110 lab=direct_b}
C {lab_pin.sym} 740 1530 0 0 {name=l111 lab=vout}
C {lab_pin.sym} 740 1500 0 0 {name=l112 lab=vdd}
T {brings vout near vin before the boost} 660 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1500 0 0 {name=M29 l=1u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1470 0 0 {name=l113 lab=vin}
C {lab_pin.sym} 960 1500 0 0 {name=l114 lab=boost}
C {lab_pin.sym} 1000 1530 0 0 {name=l115 lab=bottom}
C {lab_pin.sym} 1000 1500 0 0 {name=l116 lab=vss}
T {slow, keepers follow the well} 920 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1500 0 0 {name=M30 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1470 0 0 {name=l117 lab=vin}
C {lab_pin.sym} 1220 1500 0 0 {name=l118 lab=boost_b}
C {lab_pin.sym} 1260 1530 0 0 {name=l119 lab=bottom}
C {lab_pin.sym} 1260 1500 0 0 {name=l120 lab=vdd}
T {slow, keepers follow the well} 1180 1560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1800 0 0 {name=M31 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1770 0 0 {name=l121 lab=bottom}
C {lab_pin.sym} 180 1800 0 0 {name=l122 lab=discharge}
C {lab_pin.sym} 220 1830 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 220 1800 0 0 {name=l124 lab=vss}
T {holds the well in hold, still slow enough for the keepers} 140 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1800 0 0 {name=M32 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1770 0 0 {name=l125 lab=middle}
C {lab_pin.sym} 440 1800 0 0 {name=l126 lab=gate}
C {lab_pin.sym} 480 1830 0 0 {name=l127 lab=vin}
C {lab_pin.sym} 480 1800 0 0 {name=l128 lab=bottom}
T {input half, 6 um so the pair stays near 400 ohm at 1.08 V} 400 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1800 0 0 {name=M33 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1770 0 0 {name=l129 lab=top}
C {lab_pin.sym} 700 1800 0 0 {name=l130 lab=control}
C {lab_pin.sym} 740 1830 0 0 {name=l131 lab=gate}
C {lab_pin.sym} 740 1800 0 0 {name=l132 lab=top}
T {boosts the gate} 660 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1800 0 0 {name=M34 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 1770 0 0 {name=l133 lab=gate}
C {lab_pin.sym} 960 1800 0 0 {name=l134 lab=control}
C {lab_pin.sym} 1000 1830 0 0 {name=l135 lab=bottom}
C {lab_pin.sym} 1000 1800 0 0 {name=l136 lab=bottom}
T {gate back to the well, 2 um so the flip outruns the keeper under mismatch} 920 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1800 0 0 {name=M35 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1260 1770 0 0 {name=l137 lab=top}
C {lab_pin.sym} 1220 1800 0 0 {name=l138 lab=gate}
C {lab_pin.sym} 1260 1830 0 0 {name=l139 lab=control}
C {lab_pin.sym} 1260 1800 0 0 {name=l140 lab=top}
T {keeper, the kick must win} 1180 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2100 0 0 {name=M36 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2070 0 0 {name=l141 lab=control}
C {lab_pin.sym} 180 2100 0 0 {name=l142 lab=gate}
C {lab_pin.sym} 220 2130 0 0 {name=l143 lab=bottom}
C {lab_pin.sym} 220 2100 0 0 {name=l144 lab=bottom}
T {keeper, 1 um long so the kick wins under mismatch} 140 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 2100 0 0 {name=M37 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 2070 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 440 2100 0 0 {name=l146 lab=gate}
C {lab_pin.sym} 480 2130 0 0 {name=l147 lab=top}
C {lab_pin.sym} 480 2100 0 0 {name=l148 lab=top}
T {slow recharge, keepers follow} 400 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 2100 0 0 {name=C1 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2070 0 0 {name=l149 lab=top}
C {lab_pin.sym} 720 2130 0 0 {name=l150 lab=bottom}
T {150 fF against about 30 fF on the gate} 660 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 2100 0 0 {name=C2 model=cap_cmim w=6.5e-6 l=8.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 2070 0 0 {name=l151 lab=control}
C {lab_pin.sym} 980 2130 0 0 {name=l152 lab=kick}
T {kick capacitor, 83 fF so the latch flips on the extracted layout at the slow corner} 920 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 2100 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 2070 0 0 {name=l153 lab=vss}
C {lab_pin.sym} 1240 2130 0 0 {name=l154 lab=bottom}
T {holds the well during the kick} 1180 2160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2400 0 0 {name=C4 model=cap_cmim w=4.2e-6 l=4.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2370 0 0 {name=l155 lab=bottom}
C {lab_pin.sym} 200 2430 0 0 {name=l156 lab=delay1}
T {cancels the kick on the well, sized for both halves} 140 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 2400 0 0 {name=C5 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 2370 0 0 {name=l157 lab=vss}
C {lab_pin.sym} 460 2430 0 0 {name=l158 lab=timer}
T {timer capacitor} 400 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 2400 0 0 {name=C6 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2370 0 0 {name=l159 lab=vss}
C {lab_pin.sym} 720 2430 0 0 {name=l160 lab=sample}
T {limits the overshoot} 660 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 2400 0 0 {name=C7 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 2370 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 980 2430 0 0 {name=l162 lab=hold}
T {limits the overshoot} 920 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 2400 0 0 {name=C8 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 2370 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 1240 2430 0 0 {name=l164 lab=ready}
T {limits the overshoot} 1180 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 2700 0 0 {name=C9 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2670 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 200 2730 0 0 {name=l166 lab=delay1}
T {limits the overshoot} 140 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 2700 0 0 {name=C10 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 2670 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 460 2730 0 0 {name=l168 lab=delay2}
T {limits the overshoot} 400 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 2700 0 0 {name=C11 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2670 0 0 {name=l169 lab=vss}
C {lab_pin.sym} 720 2730 0 0 {name=l170 lab=delay3}
T {limits the overshoot} 660 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 980 2700 0 0 {name=C12 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 980 2670 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 980 2730 0 0 {name=l172 lab=boost_b}
T {limits the overshoot} 920 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1240 2700 0 0 {name=C13 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 2670 0 0 {name=l173 lab=vss}
C {lab_pin.sym} 1240 2730 0 0 {name=l174 lab=boost}
T {limits the overshoot} 1180 2760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 3000 0 0 {name=C14 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 2970 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 200 3030 0 0 {name=l176 lab=delay4}
T {limits the overshoot} 140 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 460 3000 0 0 {name=C15 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 460 2970 0 0 {name=l177 lab=vss}
C {lab_pin.sym} 460 3030 0 0 {name=l178 lab=discharge}
T {limits the overshoot} 400 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 720 3000 0 0 {name=C16 model=cap_cmim w=1.8e-6 l=1.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 720 2970 0 0 {name=l179 lab=vss}
C {lab_pin.sym} 720 3030 0 0 {name=l180 lab=direct_b}
T {limits the overshoot} 660 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 980 3000 0 0 {name=D1 model=isolbox w=10.77u l=11.89u spiceprefix=X}
C {lab_pin.sym} 980 2940 0 0 {name=l181 lab=bottom}
C {lab_pin.sym} 980 3000 0 0 {name=l182 lab=vdd}
C {lab_pin.sym} 980 3060 0 0 {name=l183 lab=vss}
T {isolated well of m32 m34 m36, l and w at the outer edge of the n-ring} 920 3060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 3300 0 0 {name=M38 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 3270 0 0 {name=l184 lab=vout}
C {lab_pin.sym} 180 3300 0 0 {name=l185 lab=gate}
C {lab_pin.sym} 220 3330 0 0 {name=l186 lab=middle}
C {lab_pin.sym} 220 3300 0 0 {name=l187 lab=bottom}
T {output half, its drain is the off capacitance at vout} 140 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 3300 0 0 {name=M39 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 3270 0 0 {name=l188 lab=middle}
C {lab_pin.sym} 440 3300 0 0 {name=l189 lab=hold}
C {lab_pin.sym} 480 3330 0 0 {name=l190 lab=bottom}
C {lab_pin.sym} 480 3300 0 0 {name=l191 lab=bottom}
T {middle to the well from the fall of sample, off before the gate rises} 400 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 3300 0 0 {name=M41 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1000 3270 0 0 {name=l196 lab=kick}
C {lab_pin.sym} 960 3300 0 0 {name=l197 lab=kick}
C {lab_pin.sym} 1000 3330 0 0 {name=l198 lab=control}
C {lab_pin.sym} 1000 3300 0 0 {name=l199 lab=kick}
T {diode from kick, clears the latch in hold at any ramp, 0.5 um long to beat m36 and no more} 920 3360 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1240 3300 0 0 {name=D2 model=isolbox w=5.07u l=4.48u spiceprefix=X}
C {lab_pin.sym} 1240 3240 0 0 {name=l200 lab=kick}
C {lab_pin.sym} 1240 3300 0 0 {name=l201 lab=kick}
C {lab_pin.sym} 1240 3360 0 0 {name=l202 lab=vss}
T {isolated well of m41 at kick, since control rises above kick; ring on kick too, so the inner junction never moves} 1180 3360 0 0 0.2 0.2 {}
C {ipin.sym} -200 -200 0 0 {name=p1 lab=vin}
C {opin.sym} -200 -160 0 0 {name=p2 lab=vout}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=sample}
C {iopin.sym} -200 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -200 -40 0 0 {name=p5 lab=vss}
T {bottom follows vin through m29 m30 while boosted and returns to vss through m31} -300 -400 0 0 0.25 0.25 {}
T {middle joins the well in hold, so the input leaks into the well and not onto vout} -300 -490 0 0 0.25 0.25 {}
T {boost starts about 20 ns after sample rises, before that m32 with its gate near vdd and m28 bring vout near vin} -300 -430 0 0 0.25 0.25 {}
T {control is moved only through c2, a device to vss on a node of the floating well would see vin + vdd} -300 -460 0 0 0.25 0.25 {}
