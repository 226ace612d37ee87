v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -240 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -180 0 0 {name=p3 lab=clk}
C {opin.sym} -400 -120 0 0 {name=p4 lab=outp}
C {opin.sym} -400 -60 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {strong pull-down, low threshold turns the tail on first} 60 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 1 {name=l6 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 -200 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {weak pull-up, same skew} 60 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M3 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=reset_gate}
C {lab_pin.sym} 20 330 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l11 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {weak pull-down, reset releases last} 60 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 130 0 1 {name=l14 sig_type=std_logic lab=reset_gate}
C {lab_pin.sym} -20 100 0 0 {name=l15 sig_type=std_logic lab=clk}
C {lab_pin.sym} 20 100 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {strong pull-up, high threshold} 60 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -300 0 0 {name=M5 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -330 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 520 -270 0 1 {name=l18 sig_type=std_logic lab=tail}
C {lab_pin.sym} 480 -300 0 0 {name=l19 sig_type=std_logic lab=tail_gate}
C {lab_pin.sym} 520 -300 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {long tail caps the current at low common mode} 560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M6 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l21 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -70 0 1 {name=l22 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 380 -100 0 0 {name=l23 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -100 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {weak inversion pair, 3.2 um2 for offset} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M7 l=0.2u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l25 sig_type=std_logic lab=tail}
C {lab_pin.sym} 620 -70 0 1 {name=l26 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 580 -100 0 0 {name=l27 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -100 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {matched to M6} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=M8 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l29 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 420 230 0 1 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l31 sig_type=std_logic lab=reset_gate}
C {lab_pin.sym} 420 200 0 1 {name=l32 sig_type=std_logic lab=vss}
T {narrow long reset, low noise where held} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=M9 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l33 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 620 230 0 1 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 200 0 0 {name=l35 sig_type=std_logic lab=reset_gate}
C {lab_pin.sym} 620 200 0 1 {name=l36 sig_type=std_logic lab=vss}
T {matched to M8} 660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=M10 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l37 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 1020 330 0 1 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l39 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1020 300 0 1 {name=l40 sig_type=std_logic lab=vss}
T {long channel for low vt, and wide to discharge about 30 fF of latch wiring,
so the latch trips while the pair is still saturated at 0 V common mode (fast corner)} 1060 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=M11 l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l41 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 1320 330 0 1 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1280 300 0 0 {name=l43 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1320 300 0 1 {name=l44 sig_type=std_logic lab=vss}
T {matched to M10} 1360 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=M12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 1 {name=l45 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1020 130 0 1 {name=l46 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 980 100 0 0 {name=l47 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1020 100 0 1 {name=l48 sig_type=std_logic lab=vss}
T {latch pull-down, wide to regenerate against about 30 fF of wiring on each latch node} 1060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 100 0 0 {name=M13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 70 0 1 {name=l49 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1320 130 0 1 {name=l50 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 1280 100 0 0 {name=l51 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1320 100 0 1 {name=l52 sig_type=std_logic lab=vss}
T {matched to M12} 1360 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l53 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -70 0 1 {name=l54 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 980 -100 0 0 {name=l55 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1020 -100 0 1 {name=l56 sig_type=std_logic lab=vdd}
T {latch pull-up, wide like M12} 1060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -70 0 1 {name=l58 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1280 -100 0 0 {name=l59 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1320 -100 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {matched to M14} 1360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l61 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 -270 0 1 {name=l62 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 980 -300 0 0 {name=l63 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 -300 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {small reset, light load on the latch} 1060 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -330 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1320 -270 0 1 {name=l66 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 1280 -300 0 0 {name=l67 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 -300 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {small reset, light load on the latch} 1360 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -100 0 0 {name=M18 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -130 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1720 -70 0 1 {name=l70 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1680 -100 0 0 {name=l71 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1720 -100 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {drives two nor2 inputs} 1760 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 100 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 1 {name=l73 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1720 130 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 100 0 0 {name=l75 sig_type=std_logic lab=latch_p}
C {lab_pin.sym} 1720 100 0 1 {name=l76 sig_type=std_logic lab=vss}
T {output low in reset} 1760 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 1 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 -70 0 1 {name=l78 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1980 -100 0 0 {name=l79 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 2020 -100 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {drives two nor2 inputs} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 1 {name=l81 sig_type=std_logic lab=outn}
C {lab_pin.sym} 2020 130 0 1 {name=l82 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1980 100 0 0 {name=l83 sig_type=std_logic lab=latch_n}
C {lab_pin.sym} 2020 100 0 1 {name=l84 sig_type=std_logic lab=vss}
T {output low in reset} 2060 140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 500 0 0 {name=C1 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 470 0 1 {name=l85 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 400 530 0 1 {name=l86 sig_type=std_logic lab=vss}
T {integration capacitance, sets t_int and the noise,
small so the first stage reaches the latch threshold sooner at the slow corner
while the noise stays under half the 400 uV limit} 440 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 500 0 0 {name=C2 model=cap_cmim w=3.5e-6 l=3.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 470 0 1 {name=l87 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 600 530 0 1 {name=l88 sig_type=std_logic lab=vss}
T {matched to C1} 640 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=M22 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l90 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2420 -70 0 1 {name=l91 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2380 -100 0 0 {name=l92 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2420 -100 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {end dummies of the input-pair row, one finger each side, tied off on the tail} 2460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -500 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -530 0 1 {name=l94 sig_type=std_logic lab=source_p}
C {lab_pin.sym} 1020 -470 0 1 {name=l95 sig_type=std_logic lab=source_mid}
C {lab_pin.sym} 980 -500 0 0 {name=l96 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1020 -500 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {joins the latch sources in reset after either decision,
pmos because both end the reset near 0.65 V, small for a light load} 1060 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -500 0 0 {name=M24 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -530 0 1 {name=l98 sig_type=std_logic lab=source_n}
C {lab_pin.sym} 1320 -470 0 1 {name=l99 sig_type=std_logic lab=source_mid}
C {lab_pin.sym} 1280 -500 0 0 {name=l100 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1320 -500 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {matched to M23, in series with it} 1360 -460 0 0 0.2 0.2 {}
