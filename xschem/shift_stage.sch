v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
shift_stage.sch   one shift-register stage (written by xschem/generate/shift_stage.py)
============================================================} -400 -820 0 0 0.3 0.3 {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -560 0 0 {name=p3 lab=prev}
C {ipin.sym} -400 -540 0 0 {name=p4 lab=next}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=en}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=dir}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=clr}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=d1}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=d0}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=vbn}
C {opin.sym} -400 -400 0 0 {name=p11 lab=q}
C {opin.sym} -400 -380 0 0 {name=p12 lab=g}
T {local inverters
------------------------------} -40 -675 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=M1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l1 sig_type=std_logic lab=dirb}
C {lab_pin.sym} -20 -600 0 1 {name=l2 sig_type=std_logic lab=dir}
C {lab_pin.sym} 20 -630 0 0 {name=l3 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -600 0 0 {name=l4 sig_type=std_logic lab=vin}
T {local dirb, 2 inputs of the mux} 90 -608 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 0 {name=l5 sig_type=std_logic lab=dirb}
C {lab_pin.sym} -20 -500 0 1 {name=l6 sig_type=std_logic lab=dir}
C {lab_pin.sym} 20 -470 0 0 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -500 0 0 {name=l8 sig_type=std_logic lab=gnd}
T {local dirb, 2 inputs of the mux} 90 -508 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -400 0 0 {name=M3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l9 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -400 0 1 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -430 0 0 {name=l11 sig_type=std_logic lab=vin}
C {lab_pin.sym} 20 -400 0 0 {name=l12 sig_type=std_logic lab=vin}
T {local enb, 2 tristate gates} 90 -408 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l13 sig_type=std_logic lab=enb}
C {lab_pin.sym} -20 -300 0 1 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 20 -270 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -300 0 0 {name=l16 sig_type=std_logic lab=gnd}
T {local enb, 2 tristate gates} 90 -308 0 0 0 0.15 0.15 {}
T {clocked mux, n1 = !d while en
------------------------------} 380 -675 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -600 0 0 {name=M5 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -570 0 0 {name=l17 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 400 -600 0 1 {name=l18 sig_type=std_logic lab=dirb}
C {lab_pin.sym} 440 -630 0 0 {name=l19 sig_type=std_logic lab=vin}
C {lab_pin.sym} 440 -600 0 0 {name=l20 sig_type=std_logic lab=vin}
T {3 in series: 2x the nmos} 510 -608 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -500 0 0 {name=M6 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -470 0 0 {name=l21 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 400 -500 0 1 {name=l22 sig_type=std_logic lab=next}
C {lab_pin.sym} 440 -530 0 0 {name=l23 sig_type=std_logic lab=vin}
C {lab_pin.sym} 440 -500 0 0 {name=l24 sig_type=std_logic lab=vin}
T {3 in series: 2x the nmos} 510 -508 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -400 0 0 {name=M7 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -370 0 0 {name=l25 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 400 -400 0 1 {name=l26 sig_type=std_logic lab=dir}
C {lab_pin.sym} 440 -430 0 0 {name=l27 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 440 -400 0 0 {name=l28 sig_type=std_logic lab=vin}
T {3 in series: 2x the nmos} 510 -408 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -300 0 0 {name=M8 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -270 0 0 {name=l29 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 400 -300 0 1 {name=l30 sig_type=std_logic lab=prev}
C {lab_pin.sym} 440 -330 0 0 {name=l31 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 440 -300 0 0 {name=l32 sig_type=std_logic lab=vin}
T {3 in series: 2x the nmos} 510 -308 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=M9 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -170 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 -200 0 1 {name=l34 sig_type=std_logic lab=enb}
C {lab_pin.sym} 440 -230 0 0 {name=l35 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 440 -200 0 0 {name=l36 sig_type=std_logic lab=vin}
T {clock device, as the stack} 510 -208 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 0 {name=M10 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -130 0 0 {name=l37 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 -100 0 1 {name=l38 sig_type=std_logic lab=en}
C {lab_pin.sym} 440 -70 0 0 {name=l39 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 440 -100 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {clock device, 3 in series} 510 -108 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=M11 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l41 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 400 0 0 1 {name=l42 sig_type=std_logic lab=dir}
C {lab_pin.sym} 440 30 0 0 {name=l43 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 440 0 0 0 {name=l44 sig_type=std_logic lab=gnd}
T {3 in series: 2x minimum} 510 -8 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 100 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 70 0 0 {name=l45 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 400 100 0 1 {name=l46 sig_type=std_logic lab=prev}
C {lab_pin.sym} 440 130 0 0 {name=l47 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 100 0 0 {name=l48 sig_type=std_logic lab=gnd}
T {3 in series: 2x minimum} 510 92 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 200 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 170 0 0 {name=l49 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 400 200 0 1 {name=l50 sig_type=std_logic lab=dirb}
C {lab_pin.sym} 440 230 0 0 {name=l51 sig_type=std_logic lab=pd3}
C {lab_pin.sym} 440 200 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {3 in series: 2x minimum} 510 192 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 300 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 270 0 0 {name=l53 sig_type=std_logic lab=pd3}
C {lab_pin.sym} 400 300 0 1 {name=l54 sig_type=std_logic lab=next}
C {lab_pin.sym} 440 330 0 0 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 300 0 0 {name=l56 sig_type=std_logic lab=gnd}
T {3 in series: 2x minimum} 510 292 0 0 0 0.15 0.15 {}
T {latch and clear
------------------------------} 800 -675 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -600 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -570 0 0 {name=l57 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 820 -600 0 1 {name=l58 sig_type=std_logic lab=lat}
C {lab_pin.sym} 860 -630 0 0 {name=l59 sig_type=std_logic lab=vin}
C {lab_pin.sym} 860 -600 0 0 {name=l60 sig_type=std_logic lab=vin}
T {feedback: holds n1 only, minimum} 930 -608 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -500 0 0 {name=M16 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -470 0 0 {name=l61 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 -500 0 1 {name=l62 sig_type=std_logic lab=en}
C {lab_pin.sym} 860 -530 0 0 {name=l63 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 860 -500 0 0 {name=l64 sig_type=std_logic lab=vin}
T {feedback: minimum} 930 -508 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -400 0 0 {name=M17 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -430 0 0 {name=l65 sig_type=std_logic lab=n1}
C {lab_pin.sym} 820 -400 0 1 {name=l66 sig_type=std_logic lab=enb}
C {lab_pin.sym} 860 -370 0 0 {name=l67 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 860 -400 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {feedback: minimum} 930 -408 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=M18 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -330 0 0 {name=l69 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 820 -300 0 1 {name=l70 sig_type=std_logic lab=lat}
C {lab_pin.sym} 860 -270 0 0 {name=l71 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 -300 0 0 {name=l72 sig_type=std_logic lab=gnd}
T {feedback: minimum} 930 -308 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -200 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -170 0 0 {name=l73 sig_type=std_logic lab=np1}
C {lab_pin.sym} 820 -200 0 1 {name=l74 sig_type=std_logic lab=clr}
C {lab_pin.sym} 860 -230 0 0 {name=l75 sig_type=std_logic lab=vin}
C {lab_pin.sym} 860 -200 0 0 {name=l76 sig_type=std_logic lab=vin}
T {nor: 2 in series, drives pre-driver} 930 -208 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -100 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -70 0 0 {name=l77 sig_type=std_logic lab=lat}
C {lab_pin.sym} 820 -100 0 1 {name=l78 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 -130 0 0 {name=l79 sig_type=std_logic lab=np1}
C {lab_pin.sym} 860 -100 0 0 {name=l80 sig_type=std_logic lab=vin}
T {nor: 2 in series, drives pre-driver} 930 -108 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l81 sig_type=std_logic lab=lat}
C {lab_pin.sym} 820 0 0 1 {name=l82 sig_type=std_logic lab=n1}
C {lab_pin.sym} 860 30 0 0 {name=l83 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 0 0 0 {name=l84 sig_type=std_logic lab=gnd}
T {nor: clears lat against nothing} 930 -8 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 100 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 70 0 0 {name=l85 sig_type=std_logic lab=lat}
C {lab_pin.sym} 820 100 0 1 {name=l86 sig_type=std_logic lab=clr}
C {lab_pin.sym} 860 130 0 0 {name=l87 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 860 100 0 0 {name=l88 sig_type=std_logic lab=gnd}
T {nor: clears lat against nothing} 930 92 0 0 0 0.15 0.15 {}
T {pre-driver
------------------------------} 1220 -675 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -600 0 0 {name=M23 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -570 0 0 {name=l89 sig_type=std_logic lab=g}
C {lab_pin.sym} 1240 -600 0 1 {name=l90 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1280 -630 0 0 {name=l91 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1280 -600 0 0 {name=l92 sig_type=std_logic lab=vin}
T {g rise: 55 fF in 0.2 ns at ss} 1350 -608 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -500 0 0 {name=M24 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -530 0 0 {name=l93 sig_type=std_logic lab=g}
C {lab_pin.sym} 1240 -500 0 1 {name=l94 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1280 -470 0 0 {name=l95 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1280 -500 0 0 {name=l96 sig_type=std_logic lab=gnd}
T {g fall: 55 fF in 0.2 ns at ss} 1350 -508 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1260 -400 0 0 {name=C1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1260 -430 0 0 {name=l97 sig_type=std_logic lab=g}
C {lab_pin.sym} 1260 -370 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {wire to the pass array} 1350 -408 0 0 0 0.15 0.15 {}
T {delay cell
------------------------------} 1640 -675 0 0 0 0.25 0.25 {}
T {The delay sits on the q path only. Placed after the pre-driver,
it let a neighbour capture a unit while it switched, and every
request moved at least two units.} 1640 -620 0 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -550 0 0 {name=M25 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -520 0 0 {name=l99 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1660 -550 0 1 {name=l100 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1700 -580 0 0 {name=l101 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1700 -550 0 0 {name=l102 sig_type=std_logic lab=vin}
T {fast rise of a1} 1770 -558 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -450 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -480 0 0 {name=l103 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1660 -450 0 1 {name=l104 sig_type=std_logic lab=lat}
C {lab_pin.sym} 1700 -420 0 0 {name=l105 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1700 -450 0 0 {name=l106 sig_type=std_logic lab=gnd}
T {switch above the starved device} 1770 -458 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -350 0 0 {name=M27 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -380 0 0 {name=l107 sig_type=std_logic lab=sa}
C {lab_pin.sym} 1660 -350 0 1 {name=l108 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 -320 0 0 {name=l109 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 -350 0 0 {name=l110 sig_type=std_logic lab=gnd}
T {starved: 2 uA, mirrors the bias diode} 1770 -358 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -250 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -220 0 0 {name=l111 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1660 -250 0 1 {name=l112 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1700 -280 0 0 {name=l113 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1700 -250 0 0 {name=l114 sig_type=std_logic lab=vin}
T {full-swing threshold for a1} 1770 -258 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -150 0 0 {name=M29 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -180 0 0 {name=l115 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1660 -150 0 1 {name=l116 sig_type=std_logic lab=a1}
C {lab_pin.sym} 1700 -120 0 0 {name=l117 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 -150 0 0 {name=l118 sig_type=std_logic lab=gnd}
T {full-swing threshold for a1} 1770 -158 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -50 0 0 {name=M30 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -20 0 0 {name=l119 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1660 -50 0 1 {name=l120 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1700 -80 0 0 {name=l121 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1700 -50 0 0 {name=l122 sig_type=std_logic lab=vin}
T {restores the polarity} 1770 -58 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 50 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 20 0 0 {name=l123 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1660 50 0 1 {name=l124 sig_type=std_logic lab=a2}
C {lab_pin.sym} 1700 80 0 0 {name=l125 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 50 0 0 {name=l126 sig_type=std_logic lab=gnd}
T {restores the polarity} 1770 42 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 150 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 180 0 0 {name=l127 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1660 150 0 1 {name=l128 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1700 120 0 0 {name=l129 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1700 150 0 0 {name=l130 sig_type=std_logic lab=vin}
T {fast rise of b1} 1770 142 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 250 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 220 0 0 {name=l131 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1660 250 0 1 {name=l132 sig_type=std_logic lab=a3}
C {lab_pin.sym} 1700 280 0 0 {name=l133 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1700 250 0 0 {name=l134 sig_type=std_logic lab=gnd}
T {switch above the starved device} 1770 242 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 350 0 0 {name=M34 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 320 0 0 {name=l135 sig_type=std_logic lab=sb}
C {lab_pin.sym} 1660 350 0 1 {name=l136 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1700 380 0 0 {name=l137 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 350 0 0 {name=l138 sig_type=std_logic lab=gnd}
T {starved: 2 uA, mirrors the bias diode} 1770 342 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 450 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 480 0 0 {name=l139 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1660 450 0 1 {name=l140 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1700 420 0 0 {name=l141 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1700 450 0 0 {name=l142 sig_type=std_logic lab=vin}
T {full-swing threshold for b1} 1770 442 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 550 0 0 {name=M36 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 520 0 0 {name=l143 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1660 550 0 1 {name=l144 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1700 580 0 0 {name=l145 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 550 0 0 {name=l146 sig_type=std_logic lab=gnd}
T {full-swing threshold for b1} 1770 542 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 650 0 0 {name=M37 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 680 0 0 {name=l147 sig_type=std_logic lab=q}
C {lab_pin.sym} 1660 650 0 1 {name=l148 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1700 620 0 0 {name=l149 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1700 650 0 0 {name=l150 sig_type=std_logic lab=vin}
T {drives two neighbours and wire} 1770 642 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 750 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 720 0 0 {name=l151 sig_type=std_logic lab=q}
C {lab_pin.sym} 1660 750 0 1 {name=l152 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1700 780 0 0 {name=l153 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1700 750 0 0 {name=l154 sig_type=std_logic lab=gnd}
T {drives two neighbours and wire} 1770 742 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 1680 850 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1680 820 0 0 {name=l155 sig_type=std_logic lab=q}
C {lab_pin.sym} 1680 880 0 0 {name=l156 sig_type=std_logic lab=gnd}
T {wire to both neighbours} 1770 842 0 0 0 0.15 0.15 {}
T {delay code
------------------------------} 2060 -675 0 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -600 0 0 {name=M39 l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l157 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2080 -600 0 1 {name=l158 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2120 -570 0 0 {name=l159 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 -600 0 0 {name=l160 sig_type=std_logic lab=gnd}
T {base load: code 00 about 3.1 ns} 2190 -608 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -500 0 0 {name=M40 l=0.65u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -530 0 0 {name=l161 sig_type=std_logic lab=a1_c0}
C {lab_pin.sym} 2080 -500 0 1 {name=l162 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2120 -470 0 0 {name=l163 sig_type=std_logic lab=a1_c0}
C {lab_pin.sym} 2120 -500 0 0 {name=l164 sig_type=std_logic lab=gnd}
T {code bit d0: about +0.9 ns} 2190 -508 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -400 0 0 {name=M41 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l165 sig_type=std_logic lab=a1_c0}
C {lab_pin.sym} 2080 -400 0 1 {name=l166 sig_type=std_logic lab=d0}
C {lab_pin.sym} 2120 -370 0 0 {name=l167 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 -400 0 0 {name=l168 sig_type=std_logic lab=gnd}
T {switch for d0 load} 2190 -408 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=M42 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -270 0 0 {name=l169 sig_type=std_logic lab=a1_c0}
C {lab_pin.sym} 2080 -300 0 1 {name=l170 sig_type=std_logic lab=d0}
C {lab_pin.sym} 2120 -330 0 0 {name=l171 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2120 -300 0 0 {name=l172 sig_type=std_logic lab=vin}
T {parks the idle load at vin: no floating node} 2190 -308 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=M43 l=1.3u w=0.43u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -230 0 0 {name=l173 sig_type=std_logic lab=a1_c1}
C {lab_pin.sym} 2080 -200 0 1 {name=l174 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2120 -170 0 0 {name=l175 sig_type=std_logic lab=a1_c1}
C {lab_pin.sym} 2120 -200 0 0 {name=l176 sig_type=std_logic lab=gnd}
T {code bit d1: about +1.8 ns} 2190 -208 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -100 0 0 {name=M44 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l177 sig_type=std_logic lab=a1_c1}
C {lab_pin.sym} 2080 -100 0 1 {name=l178 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2120 -70 0 0 {name=l179 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 -100 0 0 {name=l180 sig_type=std_logic lab=gnd}
T {switch for d1 load} 2190 -108 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=M45 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l181 sig_type=std_logic lab=a1_c1}
C {lab_pin.sym} 2080 0 0 1 {name=l182 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2120 -30 0 0 {name=l183 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2120 0 0 0 {name=l184 sig_type=std_logic lab=vin}
T {parks the idle load at vin: no floating node} 2190 -8 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 100 0 0 {name=M46 l=1u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l185 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2080 100 0 1 {name=l186 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2120 130 0 0 {name=l187 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 100 0 0 {name=l188 sig_type=std_logic lab=gnd}
T {base load: code 00 about 3.1 ns} 2190 92 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 200 0 0 {name=M47 l=0.65u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 0 {name=l189 sig_type=std_logic lab=b1_c0}
C {lab_pin.sym} 2080 200 0 1 {name=l190 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2120 230 0 0 {name=l191 sig_type=std_logic lab=b1_c0}
C {lab_pin.sym} 2120 200 0 0 {name=l192 sig_type=std_logic lab=gnd}
T {code bit d0: about +0.9 ns} 2190 192 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=M48 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l193 sig_type=std_logic lab=b1_c0}
C {lab_pin.sym} 2080 300 0 1 {name=l194 sig_type=std_logic lab=d0}
C {lab_pin.sym} 2120 330 0 0 {name=l195 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 300 0 0 {name=l196 sig_type=std_logic lab=gnd}
T {switch for d0 load} 2190 292 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 400 0 0 {name=M49 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 430 0 0 {name=l197 sig_type=std_logic lab=b1_c0}
C {lab_pin.sym} 2080 400 0 1 {name=l198 sig_type=std_logic lab=d0}
C {lab_pin.sym} 2120 370 0 0 {name=l199 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2120 400 0 0 {name=l200 sig_type=std_logic lab=vin}
T {parks the idle load at vin: no floating node} 2190 392 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=M50 l=1.3u w=0.43u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 0 {name=l201 sig_type=std_logic lab=b1_c1}
C {lab_pin.sym} 2080 500 0 1 {name=l202 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2120 530 0 0 {name=l203 sig_type=std_logic lab=b1_c1}
C {lab_pin.sym} 2120 500 0 0 {name=l204 sig_type=std_logic lab=gnd}
T {code bit d1: about +1.8 ns} 2190 492 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M51 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l205 sig_type=std_logic lab=b1_c1}
C {lab_pin.sym} 2080 600 0 1 {name=l206 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2120 630 0 0 {name=l207 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 600 0 0 {name=l208 sig_type=std_logic lab=gnd}
T {switch for d1 load} 2190 592 0 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 700 0 0 {name=M52 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 730 0 0 {name=l209 sig_type=std_logic lab=b1_c1}
C {lab_pin.sym} 2080 700 0 1 {name=l210 sig_type=std_logic lab=d1}
C {lab_pin.sym} 2120 670 0 0 {name=l211 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2120 700 0 0 {name=l212 sig_type=std_logic lab=vin}
T {parks the idle load at vin: no floating node} 2190 692 0 0 0 0.15 0.15 {}
T {estimated wire loads
------------------------------} 2480 -675 0 0 0 0.25 0.25 {}
C {sg13g2_pr/cap_cpara.sym} 2520 -600 0 0 {name=C3 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 -630 0 0 {name=l213 sig_type=std_logic lab=dirb}
C {lab_pin.sym} 2520 -570 0 0 {name=l214 sig_type=std_logic lab=gnd}
T {local route} 2610 -608 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 -500 0 0 {name=C4 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 -530 0 0 {name=l215 sig_type=std_logic lab=enb}
C {lab_pin.sym} 2520 -470 0 0 {name=l216 sig_type=std_logic lab=gnd}
T {local route} 2610 -508 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 -400 0 0 {name=C5 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 -430 0 0 {name=l217 sig_type=std_logic lab=pu1}
C {lab_pin.sym} 2520 -370 0 0 {name=l218 sig_type=std_logic lab=gnd}
T {local route} 2610 -408 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 -300 0 0 {name=C6 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 -330 0 0 {name=l219 sig_type=std_logic lab=pu2}
C {lab_pin.sym} 2520 -270 0 0 {name=l220 sig_type=std_logic lab=gnd}
T {local route} 2610 -308 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 -200 0 0 {name=C7 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 -230 0 0 {name=l221 sig_type=std_logic lab=n1}
C {lab_pin.sym} 2520 -170 0 0 {name=l222 sig_type=std_logic lab=gnd}
T {local route} 2610 -208 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 -100 0 0 {name=C8 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 -130 0 0 {name=l223 sig_type=std_logic lab=pd1}
C {lab_pin.sym} 2520 -70 0 0 {name=l224 sig_type=std_logic lab=gnd}
T {local route} 2610 -108 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 0 0 0 {name=C9 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l225 sig_type=std_logic lab=pd2}
C {lab_pin.sym} 2520 30 0 0 {name=l226 sig_type=std_logic lab=gnd}
T {local route} 2610 -8 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 100 0 0 {name=C10 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 70 0 0 {name=l227 sig_type=std_logic lab=pd3}
C {lab_pin.sym} 2520 130 0 0 {name=l228 sig_type=std_logic lab=gnd}
T {local route} 2610 92 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 200 0 0 {name=C11 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 170 0 0 {name=l229 sig_type=std_logic lab=kp1}
C {lab_pin.sym} 2520 230 0 0 {name=l230 sig_type=std_logic lab=gnd}
T {local route} 2610 192 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 300 0 0 {name=C12 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 270 0 0 {name=l231 sig_type=std_logic lab=lat}
C {lab_pin.sym} 2520 330 0 0 {name=l232 sig_type=std_logic lab=gnd}
T {local route} 2610 292 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 400 0 0 {name=C13 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 370 0 0 {name=l233 sig_type=std_logic lab=kn1}
C {lab_pin.sym} 2520 430 0 0 {name=l234 sig_type=std_logic lab=gnd}
T {local route} 2610 392 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 500 0 0 {name=C14 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 470 0 0 {name=l235 sig_type=std_logic lab=np1}
C {lab_pin.sym} 2520 530 0 0 {name=l236 sig_type=std_logic lab=gnd}
T {local route} 2610 492 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 600 0 0 {name=C15 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 570 0 0 {name=l237 sig_type=std_logic lab=a1}
C {lab_pin.sym} 2520 630 0 0 {name=l238 sig_type=std_logic lab=gnd}
T {local route} 2610 592 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 700 0 0 {name=C16 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 670 0 0 {name=l239 sig_type=std_logic lab=sa}
C {lab_pin.sym} 2520 730 0 0 {name=l240 sig_type=std_logic lab=gnd}
T {local route} 2610 692 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 800 0 0 {name=C17 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 770 0 0 {name=l241 sig_type=std_logic lab=a2}
C {lab_pin.sym} 2520 830 0 0 {name=l242 sig_type=std_logic lab=gnd}
T {local route} 2610 792 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 900 0 0 {name=C18 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 870 0 0 {name=l243 sig_type=std_logic lab=a3}
C {lab_pin.sym} 2520 930 0 0 {name=l244 sig_type=std_logic lab=gnd}
T {local route} 2610 892 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1000 0 0 {name=C19 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 970 0 0 {name=l245 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2520 1030 0 0 {name=l246 sig_type=std_logic lab=gnd}
T {local route} 2610 992 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1100 0 0 {name=C20 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 1070 0 0 {name=l247 sig_type=std_logic lab=sb}
C {lab_pin.sym} 2520 1130 0 0 {name=l248 sig_type=std_logic lab=gnd}
T {local route} 2610 1092 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1200 0 0 {name=C21 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 0 {name=l249 sig_type=std_logic lab=b2}
C {lab_pin.sym} 2520 1230 0 0 {name=l250 sig_type=std_logic lab=gnd}
T {local route} 2610 1192 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1300 0 0 {name=C22 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 1270 0 0 {name=l251 sig_type=std_logic lab=a1_c0}
C {lab_pin.sym} 2520 1330 0 0 {name=l252 sig_type=std_logic lab=gnd}
T {local route} 2610 1292 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1400 0 0 {name=C23 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 0 {name=l253 sig_type=std_logic lab=a1_c0}
C {lab_pin.sym} 2520 1430 0 0 {name=l254 sig_type=std_logic lab=gnd}
T {local route} 2610 1392 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1500 0 0 {name=C24 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 1470 0 0 {name=l255 sig_type=std_logic lab=a1_c1}
C {lab_pin.sym} 2520 1530 0 0 {name=l256 sig_type=std_logic lab=gnd}
T {local route} 2610 1492 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1600 0 0 {name=C25 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 0 {name=l257 sig_type=std_logic lab=a1_c1}
C {lab_pin.sym} 2520 1630 0 0 {name=l258 sig_type=std_logic lab=gnd}
T {local route} 2610 1592 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1700 0 0 {name=C26 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 1670 0 0 {name=l259 sig_type=std_logic lab=b1_c0}
C {lab_pin.sym} 2520 1730 0 0 {name=l260 sig_type=std_logic lab=gnd}
T {local route} 2610 1692 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1800 0 0 {name=C27 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 1770 0 0 {name=l261 sig_type=std_logic lab=b1_c0}
C {lab_pin.sym} 2520 1830 0 0 {name=l262 sig_type=std_logic lab=gnd}
T {local route} 2610 1792 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 1900 0 0 {name=C28 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 1870 0 0 {name=l263 sig_type=std_logic lab=b1_c1}
C {lab_pin.sym} 2520 1930 0 0 {name=l264 sig_type=std_logic lab=gnd}
T {local route} 2610 1892 0 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cpara.sym} 2520 2000 0 0 {name=C29 model=cparasitic C=0.5f spiceprefix=X}
C {lab_pin.sym} 2520 1970 0 0 {name=l265 sig_type=std_logic lab=b1_c1}
C {lab_pin.sym} 2520 2030 0 0 {name=l266 sig_type=std_logic lab=gnd}
T {local route} 2610 1992 0 0 0 0.15 0.15 {}
