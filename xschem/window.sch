v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {window.sch  window comparators and their thresholds} -400 -1000 0 0 0.5 0.5 {}
L 4 -400 -950 2800 -950 {}
C {iopin.sym} -400 -880 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -840 0 0 {name=p3 lab=vout}
C {ipin.sym} -400 -820 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -400 -800 0 0 {name=p5 lab=ibias}
C {opin.sym} -400 -780 0 0 {name=p6 lab=up}
C {opin.sym} -400 -760 0 0 {name=p7 lab=dn}
C {opin.sym} -400 -740 0 0 {name=p8 lab=vbn}
T {Bias} 0 -900 0 0 0.4 0.4 {}
L 4 0 -860 1400 -860 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -700 0 0 {name=M1 l=4u w=5u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -730 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -700 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -670 0 1 {name=l3 lab=gnd}
C {lab_pin.sym} 20 -700 0 1 {name=l4 lab=gnd}
T {ibias diode: 5 uA, 1u fingers} -60 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -700 0 0 {name=M2 l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -730 0 1 {name=l5 lab=vbp}
C {lab_pin.sym} 140 -700 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 180 -670 0 1 {name=l7 lab=gnd}
C {lab_pin.sym} 180 -700 0 1 {name=l8 lab=gnd}
T {2 of 5 fingers: 2 uA} 100 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -700 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 -670 0 1 {name=l9 lab=vbp}
C {lab_pin.sym} 300 -700 0 0 {name=l10 lab=vbp}
C {lab_pin.sym} 340 -730 0 1 {name=l11 lab=vin}
C {lab_pin.sym} 340 -700 0 1 {name=l12 lab=vin}
T {vbp diode: 2 uA, long for low CLM} 260 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 -700 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 -670 0 1 {name=l13 lab=vbn}
C {lab_pin.sym} 460 -700 0 0 {name=l14 lab=vbp}
C {lab_pin.sym} 500 -730 0 1 {name=l15 lab=vin}
C {lab_pin.sym} 500 -700 0 1 {name=l16 lab=vin}
T {2 uA into the vbn diode} 420 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -700 0 0 {name=M5 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -730 0 1 {name=l17 lab=vbn}
C {lab_pin.sym} 620 -700 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} 660 -670 0 1 {name=l19 lab=gnd}
C {lab_pin.sym} 660 -700 0 1 {name=l20 lab=gnd}
T {delay-cell reference: 1u/1u at 2 uA} 580 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 -700 0 0 {name=C1 model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 800 -730 0 1 {name=l21 lab=vbn}
C {lab_pin.sym} 800 -670 0 1 {name=l22 lab=gnd}
T {kickback from 20 starved gates} 760 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 -700 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 -730 0 1 {name=l23 lab=vbn}
C {lab_pin.sym} 900 -670 0 1 {name=l24 lab=gnd}
T {vbn route} 860 -780 0 0 0.2 0.2 {}
T {Unit replica and drain servo} 0 -500 0 0 0.4 0.4 {}
L 4 0 -460 1400 -460 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=M6 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l25 lab=unit_stack_1}
C {lab_pin.sym} -20 -300 0 0 {name=l26 lab=gnd}
C {lab_pin.sym} 20 -330 0 1 {name=l27 lab=vin}
C {lab_pin.sym} 20 -300 0 1 {name=l28 lab=vin}
T {0.4u x 32 in series: low current, area for matching} -60 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M7 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l29 lab=unit_stack_2}
C {lab_pin.sym} -20 -200 0 0 {name=l30 lab=gnd}
C {lab_pin.sym} 20 -230 0 1 {name=l31 lab=unit_stack_1}
C {lab_pin.sym} 20 -200 0 1 {name=l32 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M8 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -70 0 1 {name=l33 lab=unit_stack_3}
C {lab_pin.sym} -20 -100 0 0 {name=l34 lab=gnd}
C {lab_pin.sym} 20 -130 0 1 {name=l35 lab=unit_stack_2}
C {lab_pin.sym} 20 -100 0 1 {name=l36 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M9 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l37 lab=unit_stack_4}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=gnd}
C {lab_pin.sym} 20 -30 0 1 {name=l39 lab=unit_stack_3}
C {lab_pin.sym} 20 0 0 1 {name=l40 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=M10 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 130 0 1 {name=l41 lab=unit_stack_5}
C {lab_pin.sym} -20 100 0 0 {name=l42 lab=gnd}
C {lab_pin.sym} 20 70 0 1 {name=l43 lab=unit_stack_4}
C {lab_pin.sym} 20 100 0 1 {name=l44 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M11 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l45 lab=unit_stack_6}
C {lab_pin.sym} -20 200 0 0 {name=l46 lab=gnd}
C {lab_pin.sym} 20 170 0 1 {name=l47 lab=unit_stack_5}
C {lab_pin.sym} 20 200 0 1 {name=l48 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M12 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l49 lab=unit_stack_7}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=gnd}
C {lab_pin.sym} 20 270 0 1 {name=l51 lab=unit_stack_6}
C {lab_pin.sym} 20 300 0 1 {name=l52 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M13 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l53 lab=unit_stack_8}
C {lab_pin.sym} -20 400 0 0 {name=l54 lab=gnd}
C {lab_pin.sym} 20 370 0 1 {name=l55 lab=unit_stack_7}
C {lab_pin.sym} 20 400 0 1 {name=l56 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -300 0 0 {name=M14 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -270 0 1 {name=l57 lab=unit_stack_9}
C {lab_pin.sym} 120 -300 0 0 {name=l58 lab=gnd}
C {lab_pin.sym} 160 -330 0 1 {name=l59 lab=unit_stack_8}
C {lab_pin.sym} 160 -300 0 1 {name=l60 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -200 0 0 {name=M15 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -170 0 1 {name=l61 lab=unit_stack_10}
C {lab_pin.sym} 120 -200 0 0 {name=l62 lab=gnd}
C {lab_pin.sym} 160 -230 0 1 {name=l63 lab=unit_stack_9}
C {lab_pin.sym} 160 -200 0 1 {name=l64 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -100 0 0 {name=M16 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 -70 0 1 {name=l65 lab=unit_stack_11}
C {lab_pin.sym} 120 -100 0 0 {name=l66 lab=gnd}
C {lab_pin.sym} 160 -130 0 1 {name=l67 lab=unit_stack_10}
C {lab_pin.sym} 160 -100 0 1 {name=l68 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 0 0 0 {name=M17 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 30 0 1 {name=l69 lab=unit_stack_12}
C {lab_pin.sym} 120 0 0 0 {name=l70 lab=gnd}
C {lab_pin.sym} 160 -30 0 1 {name=l71 lab=unit_stack_11}
C {lab_pin.sym} 160 0 0 1 {name=l72 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 100 0 0 {name=M18 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 130 0 1 {name=l73 lab=unit_stack_13}
C {lab_pin.sym} 120 100 0 0 {name=l74 lab=gnd}
C {lab_pin.sym} 160 70 0 1 {name=l75 lab=unit_stack_12}
C {lab_pin.sym} 160 100 0 1 {name=l76 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 200 0 0 {name=M19 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 230 0 1 {name=l77 lab=unit_stack_14}
C {lab_pin.sym} 120 200 0 0 {name=l78 lab=gnd}
C {lab_pin.sym} 160 170 0 1 {name=l79 lab=unit_stack_13}
C {lab_pin.sym} 160 200 0 1 {name=l80 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 300 0 0 {name=M20 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 330 0 1 {name=l81 lab=unit_stack_15}
C {lab_pin.sym} 120 300 0 0 {name=l82 lab=gnd}
C {lab_pin.sym} 160 270 0 1 {name=l83 lab=unit_stack_14}
C {lab_pin.sym} 160 300 0 1 {name=l84 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 400 0 0 {name=M21 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 430 0 1 {name=l85 lab=unit_stack_16}
C {lab_pin.sym} 120 400 0 0 {name=l86 lab=gnd}
C {lab_pin.sym} 160 370 0 1 {name=l87 lab=unit_stack_15}
C {lab_pin.sym} 160 400 0 1 {name=l88 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -300 0 0 {name=M22 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -270 0 1 {name=l89 lab=unit_stack_17}
C {lab_pin.sym} 260 -300 0 0 {name=l90 lab=gnd}
C {lab_pin.sym} 300 -330 0 1 {name=l91 lab=unit_stack_16}
C {lab_pin.sym} 300 -300 0 1 {name=l92 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -200 0 0 {name=M23 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -170 0 1 {name=l93 lab=unit_stack_18}
C {lab_pin.sym} 260 -200 0 0 {name=l94 lab=gnd}
C {lab_pin.sym} 300 -230 0 1 {name=l95 lab=unit_stack_17}
C {lab_pin.sym} 300 -200 0 1 {name=l96 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 -100 0 0 {name=M24 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 -70 0 1 {name=l97 lab=unit_stack_19}
C {lab_pin.sym} 260 -100 0 0 {name=l98 lab=gnd}
C {lab_pin.sym} 300 -130 0 1 {name=l99 lab=unit_stack_18}
C {lab_pin.sym} 300 -100 0 1 {name=l100 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 0 0 0 {name=M25 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 30 0 1 {name=l101 lab=unit_stack_20}
C {lab_pin.sym} 260 0 0 0 {name=l102 lab=gnd}
C {lab_pin.sym} 300 -30 0 1 {name=l103 lab=unit_stack_19}
C {lab_pin.sym} 300 0 0 1 {name=l104 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 100 0 0 {name=M26 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 130 0 1 {name=l105 lab=unit_stack_21}
C {lab_pin.sym} 260 100 0 0 {name=l106 lab=gnd}
C {lab_pin.sym} 300 70 0 1 {name=l107 lab=unit_stack_20}
C {lab_pin.sym} 300 100 0 1 {name=l108 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 200 0 0 {name=M27 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 230 0 1 {name=l109 lab=unit_stack_22}
C {lab_pin.sym} 260 200 0 0 {name=l110 lab=gnd}
C {lab_pin.sym} 300 170 0 1 {name=l111 lab=unit_stack_21}
C {lab_pin.sym} 300 200 0 1 {name=l112 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 300 0 0 {name=M28 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 330 0 1 {name=l113 lab=unit_stack_23}
C {lab_pin.sym} 260 300 0 0 {name=l114 lab=gnd}
C {lab_pin.sym} 300 270 0 1 {name=l115 lab=unit_stack_22}
C {lab_pin.sym} 300 300 0 1 {name=l116 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 400 0 0 {name=M29 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 430 0 1 {name=l117 lab=unit_stack_24}
C {lab_pin.sym} 260 400 0 0 {name=l118 lab=gnd}
C {lab_pin.sym} 300 370 0 1 {name=l119 lab=unit_stack_23}
C {lab_pin.sym} 300 400 0 1 {name=l120 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -300 0 0 {name=M30 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -270 0 1 {name=l121 lab=unit_stack_25}
C {lab_pin.sym} 400 -300 0 0 {name=l122 lab=gnd}
C {lab_pin.sym} 440 -330 0 1 {name=l123 lab=unit_stack_24}
C {lab_pin.sym} 440 -300 0 1 {name=l124 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -200 0 0 {name=M31 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -170 0 1 {name=l125 lab=unit_stack_26}
C {lab_pin.sym} 400 -200 0 0 {name=l126 lab=gnd}
C {lab_pin.sym} 440 -230 0 1 {name=l127 lab=unit_stack_25}
C {lab_pin.sym} 440 -200 0 1 {name=l128 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -100 0 0 {name=M32 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -70 0 1 {name=l129 lab=unit_stack_27}
C {lab_pin.sym} 400 -100 0 0 {name=l130 lab=gnd}
C {lab_pin.sym} 440 -130 0 1 {name=l131 lab=unit_stack_26}
C {lab_pin.sym} 440 -100 0 1 {name=l132 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M33 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 1 {name=l133 lab=unit_stack_28}
C {lab_pin.sym} 400 0 0 0 {name=l134 lab=gnd}
C {lab_pin.sym} 440 -30 0 1 {name=l135 lab=unit_stack_27}
C {lab_pin.sym} 440 0 0 1 {name=l136 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 100 0 0 {name=M34 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 130 0 1 {name=l137 lab=unit_stack_29}
C {lab_pin.sym} 400 100 0 0 {name=l138 lab=gnd}
C {lab_pin.sym} 440 70 0 1 {name=l139 lab=unit_stack_28}
C {lab_pin.sym} 440 100 0 1 {name=l140 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 200 0 0 {name=M35 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l141 lab=unit_stack_30}
C {lab_pin.sym} 400 200 0 0 {name=l142 lab=gnd}
C {lab_pin.sym} 440 170 0 1 {name=l143 lab=unit_stack_29}
C {lab_pin.sym} 440 200 0 1 {name=l144 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 300 0 0 {name=M36 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 330 0 1 {name=l145 lab=unit_stack_31}
C {lab_pin.sym} 400 300 0 0 {name=l146 lab=gnd}
C {lab_pin.sym} 440 270 0 1 {name=l147 lab=unit_stack_30}
C {lab_pin.sym} 440 300 0 1 {name=l148 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 400 0 0 {name=M37 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 430 0 1 {name=l149 lab=unit_drain}
C {lab_pin.sym} 400 400 0 0 {name=l150 lab=gnd}
C {lab_pin.sym} 440 370 0 1 {name=l151 lab=unit_stack_31}
C {lab_pin.sym} 440 400 0 1 {name=l152 lab=vin}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -300 0 0 {name=M38 l=20u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l153 lab=unit_drain}
C {lab_pin.sym} 1180 -300 0 0 {name=l154 lab=sink_gate}
C {lab_pin.sym} 1220 -270 0 1 {name=l155 lab=gnd}
C {lab_pin.sym} 1220 -300 0 1 {name=l156 lab=gnd}
T {unit sink: long, strong inversion for matching} 1140 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -300 0 0 {name=M39 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 1 {name=l157 lab=vin}
C {lab_pin.sym} 1380 -300 0 0 {name=l158 lab=unit_drain}
C {lab_pin.sym} 1420 -270 0 1 {name=l159 lab=unit_shift}
C {lab_pin.sym} 1420 -300 0 1 {name=l160 lab=gnd}
T {level shift so the pair can reach the sink gate} 1340 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -140 0 0 {name=M40 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -170 0 1 {name=l161 lab=unit_shift}
C {lab_pin.sym} 1380 -140 0 0 {name=l162 lab=ibias}
C {lab_pin.sym} 1420 -110 0 1 {name=l163 lab=gnd}
C {lab_pin.sym} 1420 -140 0 1 {name=l164 lab=gnd}
T {0.3 uA} 1340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -450 0 0 {name=M41 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -420 0 1 {name=l165 lab=unit_tail}
C {lab_pin.sym} 1540 -450 0 0 {name=l166 lab=vbp}
C {lab_pin.sym} 1580 -480 0 1 {name=l167 lab=vin}
C {lab_pin.sym} 1580 -450 0 1 {name=l168 lab=vin}
T {tail 0.5 uA} 1500 -530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -300 0 0 {name=M42 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1580 -270 0 1 {name=l169 lab=unit_mirror}
C {lab_pin.sym} 1540 -300 0 0 {name=l170 lab=unit_shift}
C {lab_pin.sym} 1580 -330 0 1 {name=l171 lab=unit_tail}
C {lab_pin.sym} 1580 -300 0 1 {name=l172 lab=vin}
T {servo pair: 4 um2 each} 1500 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 -300 0 0 {name=M43 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -270 0 1 {name=l173 lab=sink_gate}
C {lab_pin.sym} 1700 -300 0 0 {name=l174 lab=vout_shift}
C {lab_pin.sym} 1740 -330 0 1 {name=l175 lab=unit_tail}
C {lab_pin.sym} 1740 -300 0 1 {name=l176 lab=vin}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 -140 0 0 {name=M44 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 -170 0 1 {name=l177 lab=unit_mirror}
C {lab_pin.sym} 1540 -140 0 0 {name=l178 lab=unit_mirror}
C {lab_pin.sym} 1580 -110 0 1 {name=l179 lab=gnd}
C {lab_pin.sym} 1580 -140 0 1 {name=l180 lab=gnd}
T {servo load: Vgs near the sink gate, so no systematic offset} 1500 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -140 0 0 {name=M45 l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 -170 0 1 {name=l181 lab=sink_gate}
C {lab_pin.sym} 1700 -140 0 0 {name=l182 lab=unit_mirror}
C {lab_pin.sym} 1740 -110 0 1 {name=l183 lab=gnd}
C {lab_pin.sym} 1740 -140 0 1 {name=l184 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1900 -300 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1900 -330 0 1 {name=l185 lab=vout}
C {lab_pin.sym} 1900 -270 0 1 {name=l186 lab=gnd}
T {vout sense route} 1860 -380 0 0 0.2 0.2 {}
T {Lower threshold (up)} 0 500 0 0 0.4 0.4 {}
L 4 0 540 1400 540 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=M46 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 1 {name=l187 lab=low_stack_1}
C {lab_pin.sym} -20 700 0 0 {name=l188 lab=vth_lo}
C {lab_pin.sym} 20 670 0 1 {name=l189 lab=vin}
C {lab_pin.sym} 20 700 0 1 {name=l190 lab=vin}
T {residue replica: 3x the unit replica width} -60 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M47 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l191 lab=low_stack_2}
C {lab_pin.sym} -20 800 0 0 {name=l192 lab=vth_lo}
C {lab_pin.sym} 20 770 0 1 {name=l193 lab=low_stack_1}
C {lab_pin.sym} 20 800 0 1 {name=l194 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M48 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l195 lab=low_stack_3}
C {lab_pin.sym} -20 900 0 0 {name=l196 lab=vth_lo}
C {lab_pin.sym} 20 870 0 1 {name=l197 lab=low_stack_2}
C {lab_pin.sym} 20 900 0 1 {name=l198 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M49 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l199 lab=low_stack_4}
C {lab_pin.sym} -20 1000 0 0 {name=l200 lab=vth_lo}
C {lab_pin.sym} 20 970 0 1 {name=l201 lab=low_stack_3}
C {lab_pin.sym} 20 1000 0 1 {name=l202 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=M50 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1130 0 1 {name=l203 lab=low_stack_5}
C {lab_pin.sym} -20 1100 0 0 {name=l204 lab=vth_lo}
C {lab_pin.sym} 20 1070 0 1 {name=l205 lab=low_stack_4}
C {lab_pin.sym} 20 1100 0 1 {name=l206 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=M51 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l207 lab=low_stack_6}
C {lab_pin.sym} -20 1200 0 0 {name=l208 lab=vth_lo}
C {lab_pin.sym} 20 1170 0 1 {name=l209 lab=low_stack_5}
C {lab_pin.sym} 20 1200 0 1 {name=l210 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=M52 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1330 0 1 {name=l211 lab=low_stack_7}
C {lab_pin.sym} -20 1300 0 0 {name=l212 lab=vth_lo}
C {lab_pin.sym} 20 1270 0 1 {name=l213 lab=low_stack_6}
C {lab_pin.sym} 20 1300 0 1 {name=l214 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=M53 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l215 lab=low_stack_8}
C {lab_pin.sym} -20 1400 0 0 {name=l216 lab=vth_lo}
C {lab_pin.sym} 20 1370 0 1 {name=l217 lab=low_stack_7}
C {lab_pin.sym} 20 1400 0 1 {name=l218 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 700 0 0 {name=M54 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 730 0 1 {name=l219 lab=low_stack_9}
C {lab_pin.sym} 120 700 0 0 {name=l220 lab=vth_lo}
C {lab_pin.sym} 160 670 0 1 {name=l221 lab=low_stack_8}
C {lab_pin.sym} 160 700 0 1 {name=l222 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 800 0 0 {name=M55 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 830 0 1 {name=l223 lab=low_stack_10}
C {lab_pin.sym} 120 800 0 0 {name=l224 lab=vth_lo}
C {lab_pin.sym} 160 770 0 1 {name=l225 lab=low_stack_9}
C {lab_pin.sym} 160 800 0 1 {name=l226 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 900 0 0 {name=M56 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 930 0 1 {name=l227 lab=low_stack_11}
C {lab_pin.sym} 120 900 0 0 {name=l228 lab=vth_lo}
C {lab_pin.sym} 160 870 0 1 {name=l229 lab=low_stack_10}
C {lab_pin.sym} 160 900 0 1 {name=l230 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1000 0 0 {name=M57 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1030 0 1 {name=l231 lab=low_stack_12}
C {lab_pin.sym} 120 1000 0 0 {name=l232 lab=vth_lo}
C {lab_pin.sym} 160 970 0 1 {name=l233 lab=low_stack_11}
C {lab_pin.sym} 160 1000 0 1 {name=l234 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1100 0 0 {name=M58 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1130 0 1 {name=l235 lab=low_stack_13}
C {lab_pin.sym} 120 1100 0 0 {name=l236 lab=vth_lo}
C {lab_pin.sym} 160 1070 0 1 {name=l237 lab=low_stack_12}
C {lab_pin.sym} 160 1100 0 1 {name=l238 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1200 0 0 {name=M59 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1230 0 1 {name=l239 lab=low_stack_14}
C {lab_pin.sym} 120 1200 0 0 {name=l240 lab=vth_lo}
C {lab_pin.sym} 160 1170 0 1 {name=l241 lab=low_stack_13}
C {lab_pin.sym} 160 1200 0 1 {name=l242 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1300 0 0 {name=M60 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1330 0 1 {name=l243 lab=low_stack_15}
C {lab_pin.sym} 120 1300 0 0 {name=l244 lab=vth_lo}
C {lab_pin.sym} 160 1270 0 1 {name=l245 lab=low_stack_14}
C {lab_pin.sym} 160 1300 0 1 {name=l246 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1400 0 0 {name=M61 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1430 0 1 {name=l247 lab=low_stack_16}
C {lab_pin.sym} 120 1400 0 0 {name=l248 lab=vth_lo}
C {lab_pin.sym} 160 1370 0 1 {name=l249 lab=low_stack_15}
C {lab_pin.sym} 160 1400 0 1 {name=l250 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 700 0 0 {name=M62 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 730 0 1 {name=l251 lab=low_stack_17}
C {lab_pin.sym} 260 700 0 0 {name=l252 lab=vth_lo}
C {lab_pin.sym} 300 670 0 1 {name=l253 lab=low_stack_16}
C {lab_pin.sym} 300 700 0 1 {name=l254 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 800 0 0 {name=M63 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 830 0 1 {name=l255 lab=low_stack_18}
C {lab_pin.sym} 260 800 0 0 {name=l256 lab=vth_lo}
C {lab_pin.sym} 300 770 0 1 {name=l257 lab=low_stack_17}
C {lab_pin.sym} 300 800 0 1 {name=l258 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 900 0 0 {name=M64 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 930 0 1 {name=l259 lab=low_stack_19}
C {lab_pin.sym} 260 900 0 0 {name=l260 lab=vth_lo}
C {lab_pin.sym} 300 870 0 1 {name=l261 lab=low_stack_18}
C {lab_pin.sym} 300 900 0 1 {name=l262 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1000 0 0 {name=M65 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1030 0 1 {name=l263 lab=low_stack_20}
C {lab_pin.sym} 260 1000 0 0 {name=l264 lab=vth_lo}
C {lab_pin.sym} 300 970 0 1 {name=l265 lab=low_stack_19}
C {lab_pin.sym} 300 1000 0 1 {name=l266 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1100 0 0 {name=M66 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1130 0 1 {name=l267 lab=low_stack_21}
C {lab_pin.sym} 260 1100 0 0 {name=l268 lab=vth_lo}
C {lab_pin.sym} 300 1070 0 1 {name=l269 lab=low_stack_20}
C {lab_pin.sym} 300 1100 0 1 {name=l270 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1200 0 0 {name=M67 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1230 0 1 {name=l271 lab=low_stack_22}
C {lab_pin.sym} 260 1200 0 0 {name=l272 lab=vth_lo}
C {lab_pin.sym} 300 1170 0 1 {name=l273 lab=low_stack_21}
C {lab_pin.sym} 300 1200 0 1 {name=l274 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1300 0 0 {name=M68 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1330 0 1 {name=l275 lab=low_stack_23}
C {lab_pin.sym} 260 1300 0 0 {name=l276 lab=vth_lo}
C {lab_pin.sym} 300 1270 0 1 {name=l277 lab=low_stack_22}
C {lab_pin.sym} 300 1300 0 1 {name=l278 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1400 0 0 {name=M69 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1430 0 1 {name=l279 lab=low_stack_24}
C {lab_pin.sym} 260 1400 0 0 {name=l280 lab=vth_lo}
C {lab_pin.sym} 300 1370 0 1 {name=l281 lab=low_stack_23}
C {lab_pin.sym} 300 1400 0 1 {name=l282 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 700 0 0 {name=M70 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 730 0 1 {name=l283 lab=low_stack_25}
C {lab_pin.sym} 400 700 0 0 {name=l284 lab=vth_lo}
C {lab_pin.sym} 440 670 0 1 {name=l285 lab=low_stack_24}
C {lab_pin.sym} 440 700 0 1 {name=l286 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=M71 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 830 0 1 {name=l287 lab=low_stack_26}
C {lab_pin.sym} 400 800 0 0 {name=l288 lab=vth_lo}
C {lab_pin.sym} 440 770 0 1 {name=l289 lab=low_stack_25}
C {lab_pin.sym} 440 800 0 1 {name=l290 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 900 0 0 {name=M72 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 930 0 1 {name=l291 lab=low_stack_27}
C {lab_pin.sym} 400 900 0 0 {name=l292 lab=vth_lo}
C {lab_pin.sym} 440 870 0 1 {name=l293 lab=low_stack_26}
C {lab_pin.sym} 440 900 0 1 {name=l294 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1000 0 0 {name=M73 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1030 0 1 {name=l295 lab=low_stack_28}
C {lab_pin.sym} 400 1000 0 0 {name=l296 lab=vth_lo}
C {lab_pin.sym} 440 970 0 1 {name=l297 lab=low_stack_27}
C {lab_pin.sym} 440 1000 0 1 {name=l298 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1100 0 0 {name=M74 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1130 0 1 {name=l299 lab=low_stack_29}
C {lab_pin.sym} 400 1100 0 0 {name=l300 lab=vth_lo}
C {lab_pin.sym} 440 1070 0 1 {name=l301 lab=low_stack_28}
C {lab_pin.sym} 440 1100 0 1 {name=l302 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1200 0 0 {name=M75 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1230 0 1 {name=l303 lab=low_stack_30}
C {lab_pin.sym} 400 1200 0 0 {name=l304 lab=vth_lo}
C {lab_pin.sym} 440 1170 0 1 {name=l305 lab=low_stack_29}
C {lab_pin.sym} 440 1200 0 1 {name=l306 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=M76 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1330 0 1 {name=l307 lab=low_stack_31}
C {lab_pin.sym} 400 1300 0 0 {name=l308 lab=vth_lo}
C {lab_pin.sym} 440 1270 0 1 {name=l309 lab=low_stack_30}
C {lab_pin.sym} 440 1300 0 1 {name=l310 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1400 0 0 {name=M77 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1430 0 1 {name=l311 lab=low_drain}
C {lab_pin.sym} 400 1400 0 0 {name=l312 lab=vth_lo}
C {lab_pin.sym} 440 1370 0 1 {name=l313 lab=low_stack_31}
C {lab_pin.sym} 440 1400 0 1 {name=l314 lab=vin}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=M78 l=20u w=2.68u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l315 lab=low_drain}
C {lab_pin.sym} 1180 700 0 0 {name=l316 lab=sink_gate}
C {lab_pin.sym} 1220 730 0 1 {name=l317 lab=gnd}
C {lab_pin.sym} 1220 700 0 1 {name=l318 lab=gnd}
T {1.34x unit sink: edge near 1.55 units} 1140 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 700 0 0 {name=M79 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 670 0 1 {name=l319 lab=vin}
C {lab_pin.sym} 1380 700 0 0 {name=l320 lab=vout}
C {lab_pin.sym} 1420 730 0 1 {name=l321 lab=vout_shift}
C {lab_pin.sym} 1420 700 0 1 {name=l322 lab=gnd}
T {level shift so a PMOS pair can drive vth_lo low} 1340 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 860 0 0 {name=M80 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 830 0 1 {name=l323 lab=vout_shift}
C {lab_pin.sym} 1380 860 0 0 {name=l324 lab=ibias}
C {lab_pin.sym} 1420 890 0 1 {name=l325 lab=gnd}
C {lab_pin.sym} 1420 860 0 1 {name=l326 lab=gnd}
T {0.3 uA} 1340 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 700 0 0 {name=M81 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 670 0 1 {name=l327 lab=vin}
C {lab_pin.sym} 1540 700 0 0 {name=l328 lab=low_drain}
C {lab_pin.sym} 1580 730 0 1 {name=l329 lab=low_shift}
C {lab_pin.sym} 1580 700 0 1 {name=l330 lab=gnd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 860 0 0 {name=M82 l=4u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 830 0 1 {name=l331 lab=low_shift}
C {lab_pin.sym} 1540 860 0 0 {name=l332 lab=ibias}
C {lab_pin.sym} 1580 890 0 1 {name=l333 lab=gnd}
C {lab_pin.sym} 1580 860 0 1 {name=l334 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 550 0 0 {name=M83 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 580 0 1 {name=l335 lab=low_tail}
C {lab_pin.sym} 1700 550 0 0 {name=l336 lab=vbp}
C {lab_pin.sym} 1740 520 0 1 {name=l337 lab=vin}
C {lab_pin.sym} 1740 550 0 1 {name=l338 lab=vin}
T {tail 0.5 uA} 1660 470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1720 700 0 0 {name=M84 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 730 0 1 {name=l339 lab=low_mirror}
C {lab_pin.sym} 1700 700 0 0 {name=l340 lab=low_shift}
C {lab_pin.sym} 1740 670 0 1 {name=l341 lab=low_tail}
C {lab_pin.sym} 1740 700 0 1 {name=l342 lab=vin}
T {servo pair: 4 um2 each} 1660 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 700 0 0 {name=M85 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 730 0 1 {name=l343 lab=vth_lo}
C {lab_pin.sym} 1860 700 0 0 {name=l344 lab=vout_shift}
C {lab_pin.sym} 1900 670 0 1 {name=l345 lab=low_tail}
C {lab_pin.sym} 1900 700 0 1 {name=l346 lab=vin}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 860 0 0 {name=M86 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 830 0 1 {name=l347 lab=low_mirror}
C {lab_pin.sym} 1700 860 0 0 {name=l348 lab=low_mirror}
C {lab_pin.sym} 1740 890 0 1 {name=l349 lab=gnd}
C {lab_pin.sym} 1740 860 0 1 {name=l350 lab=gnd}
T {servo load} 1660 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 860 0 0 {name=M87 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 830 0 1 {name=l351 lab=vth_lo}
C {lab_pin.sym} 1860 860 0 0 {name=l352 lab=low_mirror}
C {lab_pin.sym} 1900 890 0 1 {name=l353 lab=gnd}
C {lab_pin.sym} 1900 860 0 1 {name=l354 lab=gnd}
C {sg13g2_pr/cap_cmim.sym} 2040 700 0 0 {name=C4 model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 2040 670 0 1 {name=l355 lab=vth_lo}
C {lab_pin.sym} 2040 730 0 1 {name=l356 lab=low_drain}
T {Miller across the replica: about 100 fF} 2000 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2140 700 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2140 670 0 1 {name=l357 lab=vth_lo}
C {lab_pin.sym} 2140 730 0 1 {name=l358 lab=gnd}
T {threshold route} 2100 620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2240 700 0 0 {name=C6 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 670 0 1 {name=l359 lab=vth_lo}
C {lab_pin.sym} 2240 730 0 1 {name=l360 lab=gnd}
T {absorbs comparator kickback: 0.6 pF} 2200 620 0 0 0.2 0.2 {}
T {Upper threshold (dn)} 0 1600 0 0 0.4 0.4 {}
L 4 0 1640 1400 1640 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1800 0 0 {name=M88 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l361 lab=high_stack_1}
C {lab_pin.sym} -20 1800 0 0 {name=l362 lab=vth_hi}
C {lab_pin.sym} 20 1770 0 1 {name=l363 lab=vin}
C {lab_pin.sym} 20 1800 0 1 {name=l364 lab=vin}
T {6x unit replica width, diode: saturated at 0.2 unit} -60 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1900 0 0 {name=M89 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1930 0 1 {name=l365 lab=high_stack_2}
C {lab_pin.sym} -20 1900 0 0 {name=l366 lab=vth_hi}
C {lab_pin.sym} 20 1870 0 1 {name=l367 lab=high_stack_1}
C {lab_pin.sym} 20 1900 0 1 {name=l368 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M90 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l369 lab=high_stack_3}
C {lab_pin.sym} -20 2000 0 0 {name=l370 lab=vth_hi}
C {lab_pin.sym} 20 1970 0 1 {name=l371 lab=high_stack_2}
C {lab_pin.sym} 20 2000 0 1 {name=l372 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=M91 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l373 lab=high_stack_4}
C {lab_pin.sym} -20 2100 0 0 {name=l374 lab=vth_hi}
C {lab_pin.sym} 20 2070 0 1 {name=l375 lab=high_stack_3}
C {lab_pin.sym} 20 2100 0 1 {name=l376 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2200 0 0 {name=M92 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l377 lab=high_stack_5}
C {lab_pin.sym} -20 2200 0 0 {name=l378 lab=vth_hi}
C {lab_pin.sym} 20 2170 0 1 {name=l379 lab=high_stack_4}
C {lab_pin.sym} 20 2200 0 1 {name=l380 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2300 0 0 {name=M93 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2330 0 1 {name=l381 lab=high_stack_6}
C {lab_pin.sym} -20 2300 0 0 {name=l382 lab=vth_hi}
C {lab_pin.sym} 20 2270 0 1 {name=l383 lab=high_stack_5}
C {lab_pin.sym} 20 2300 0 1 {name=l384 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2400 0 0 {name=M94 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l385 lab=high_stack_7}
C {lab_pin.sym} -20 2400 0 0 {name=l386 lab=vth_hi}
C {lab_pin.sym} 20 2370 0 1 {name=l387 lab=high_stack_6}
C {lab_pin.sym} 20 2400 0 1 {name=l388 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2500 0 0 {name=M95 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2530 0 1 {name=l389 lab=high_stack_8}
C {lab_pin.sym} -20 2500 0 0 {name=l390 lab=vth_hi}
C {lab_pin.sym} 20 2470 0 1 {name=l391 lab=high_stack_7}
C {lab_pin.sym} 20 2500 0 1 {name=l392 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1800 0 0 {name=M96 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1830 0 1 {name=l393 lab=high_stack_9}
C {lab_pin.sym} 120 1800 0 0 {name=l394 lab=vth_hi}
C {lab_pin.sym} 160 1770 0 1 {name=l395 lab=high_stack_8}
C {lab_pin.sym} 160 1800 0 1 {name=l396 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 1900 0 0 {name=M97 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 1930 0 1 {name=l397 lab=high_stack_10}
C {lab_pin.sym} 120 1900 0 0 {name=l398 lab=vth_hi}
C {lab_pin.sym} 160 1870 0 1 {name=l399 lab=high_stack_9}
C {lab_pin.sym} 160 1900 0 1 {name=l400 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2000 0 0 {name=M98 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 2030 0 1 {name=l401 lab=high_stack_11}
C {lab_pin.sym} 120 2000 0 0 {name=l402 lab=vth_hi}
C {lab_pin.sym} 160 1970 0 1 {name=l403 lab=high_stack_10}
C {lab_pin.sym} 160 2000 0 1 {name=l404 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2100 0 0 {name=M99 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 2130 0 1 {name=l405 lab=high_stack_12}
C {lab_pin.sym} 120 2100 0 0 {name=l406 lab=vth_hi}
C {lab_pin.sym} 160 2070 0 1 {name=l407 lab=high_stack_11}
C {lab_pin.sym} 160 2100 0 1 {name=l408 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2200 0 0 {name=M100 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 2230 0 1 {name=l409 lab=high_stack_13}
C {lab_pin.sym} 120 2200 0 0 {name=l410 lab=vth_hi}
C {lab_pin.sym} 160 2170 0 1 {name=l411 lab=high_stack_12}
C {lab_pin.sym} 160 2200 0 1 {name=l412 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2300 0 0 {name=M101 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 2330 0 1 {name=l413 lab=high_stack_14}
C {lab_pin.sym} 120 2300 0 0 {name=l414 lab=vth_hi}
C {lab_pin.sym} 160 2270 0 1 {name=l415 lab=high_stack_13}
C {lab_pin.sym} 160 2300 0 1 {name=l416 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2400 0 0 {name=M102 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 2430 0 1 {name=l417 lab=high_stack_15}
C {lab_pin.sym} 120 2400 0 0 {name=l418 lab=vth_hi}
C {lab_pin.sym} 160 2370 0 1 {name=l419 lab=high_stack_14}
C {lab_pin.sym} 160 2400 0 1 {name=l420 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 2500 0 0 {name=M103 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 160 2530 0 1 {name=l421 lab=high_stack_16}
C {lab_pin.sym} 120 2500 0 0 {name=l422 lab=vth_hi}
C {lab_pin.sym} 160 2470 0 1 {name=l423 lab=high_stack_15}
C {lab_pin.sym} 160 2500 0 1 {name=l424 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1800 0 0 {name=M104 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1830 0 1 {name=l425 lab=high_stack_17}
C {lab_pin.sym} 260 1800 0 0 {name=l426 lab=vth_hi}
C {lab_pin.sym} 300 1770 0 1 {name=l427 lab=high_stack_16}
C {lab_pin.sym} 300 1800 0 1 {name=l428 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 1900 0 0 {name=M105 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 1930 0 1 {name=l429 lab=high_stack_18}
C {lab_pin.sym} 260 1900 0 0 {name=l430 lab=vth_hi}
C {lab_pin.sym} 300 1870 0 1 {name=l431 lab=high_stack_17}
C {lab_pin.sym} 300 1900 0 1 {name=l432 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 2000 0 0 {name=M106 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 2030 0 1 {name=l433 lab=high_stack_19}
C {lab_pin.sym} 260 2000 0 0 {name=l434 lab=vth_hi}
C {lab_pin.sym} 300 1970 0 1 {name=l435 lab=high_stack_18}
C {lab_pin.sym} 300 2000 0 1 {name=l436 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 2100 0 0 {name=M107 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 2130 0 1 {name=l437 lab=high_stack_20}
C {lab_pin.sym} 260 2100 0 0 {name=l438 lab=vth_hi}
C {lab_pin.sym} 300 2070 0 1 {name=l439 lab=high_stack_19}
C {lab_pin.sym} 300 2100 0 1 {name=l440 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 2200 0 0 {name=M108 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 2230 0 1 {name=l441 lab=high_stack_21}
C {lab_pin.sym} 260 2200 0 0 {name=l442 lab=vth_hi}
C {lab_pin.sym} 300 2170 0 1 {name=l443 lab=high_stack_20}
C {lab_pin.sym} 300 2200 0 1 {name=l444 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 2300 0 0 {name=M109 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 2330 0 1 {name=l445 lab=high_stack_22}
C {lab_pin.sym} 260 2300 0 0 {name=l446 lab=vth_hi}
C {lab_pin.sym} 300 2270 0 1 {name=l447 lab=high_stack_21}
C {lab_pin.sym} 300 2300 0 1 {name=l448 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 2400 0 0 {name=M110 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 2430 0 1 {name=l449 lab=high_stack_23}
C {lab_pin.sym} 260 2400 0 0 {name=l450 lab=vth_hi}
C {lab_pin.sym} 300 2370 0 1 {name=l451 lab=high_stack_22}
C {lab_pin.sym} 300 2400 0 1 {name=l452 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 280 2500 0 0 {name=M111 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 300 2530 0 1 {name=l453 lab=high_stack_24}
C {lab_pin.sym} 260 2500 0 0 {name=l454 lab=vth_hi}
C {lab_pin.sym} 300 2470 0 1 {name=l455 lab=high_stack_23}
C {lab_pin.sym} 300 2500 0 1 {name=l456 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1800 0 0 {name=M112 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1830 0 1 {name=l457 lab=high_stack_25}
C {lab_pin.sym} 400 1800 0 0 {name=l458 lab=vth_hi}
C {lab_pin.sym} 440 1770 0 1 {name=l459 lab=high_stack_24}
C {lab_pin.sym} 440 1800 0 1 {name=l460 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1900 0 0 {name=M113 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1930 0 1 {name=l461 lab=high_stack_26}
C {lab_pin.sym} 400 1900 0 0 {name=l462 lab=vth_hi}
C {lab_pin.sym} 440 1870 0 1 {name=l463 lab=high_stack_25}
C {lab_pin.sym} 440 1900 0 1 {name=l464 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2000 0 0 {name=M114 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2030 0 1 {name=l465 lab=high_stack_27}
C {lab_pin.sym} 400 2000 0 0 {name=l466 lab=vth_hi}
C {lab_pin.sym} 440 1970 0 1 {name=l467 lab=high_stack_26}
C {lab_pin.sym} 440 2000 0 1 {name=l468 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2100 0 0 {name=M115 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2130 0 1 {name=l469 lab=high_stack_28}
C {lab_pin.sym} 400 2100 0 0 {name=l470 lab=vth_hi}
C {lab_pin.sym} 440 2070 0 1 {name=l471 lab=high_stack_27}
C {lab_pin.sym} 440 2100 0 1 {name=l472 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2200 0 0 {name=M116 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2230 0 1 {name=l473 lab=high_stack_29}
C {lab_pin.sym} 400 2200 0 0 {name=l474 lab=vth_hi}
C {lab_pin.sym} 440 2170 0 1 {name=l475 lab=high_stack_28}
C {lab_pin.sym} 440 2200 0 1 {name=l476 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2300 0 0 {name=M117 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2330 0 1 {name=l477 lab=high_stack_30}
C {lab_pin.sym} 400 2300 0 0 {name=l478 lab=vth_hi}
C {lab_pin.sym} 440 2270 0 1 {name=l479 lab=high_stack_29}
C {lab_pin.sym} 440 2300 0 1 {name=l480 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2400 0 0 {name=M118 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2430 0 1 {name=l481 lab=high_stack_31}
C {lab_pin.sym} 400 2400 0 0 {name=l482 lab=vth_hi}
C {lab_pin.sym} 440 2370 0 1 {name=l483 lab=high_stack_30}
C {lab_pin.sym} 440 2400 0 1 {name=l484 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2500 0 0 {name=M119 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2530 0 1 {name=l485 lab=vth_hi}
C {lab_pin.sym} 400 2500 0 0 {name=l486 lab=vth_hi}
C {lab_pin.sym} 440 2470 0 1 {name=l487 lab=high_stack_31}
C {lab_pin.sym} 440 2500 0 1 {name=l488 lab=vin}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1800 0 0 {name=M120 l=40u w=1.36u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1770 0 1 {name=l489 lab=vth_hi}
C {lab_pin.sym} 1180 1800 0 0 {name=l490 lab=sink_gate}
C {lab_pin.sym} 1220 1830 0 1 {name=l491 lab=gnd}
C {lab_pin.sym} 1220 1800 0 1 {name=l492 lab=gnd}
T {0.34x unit sink: edge near 0.2 unit} 1140 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 1800 0 0 {name=C7 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 1 {name=l493 lab=vth_hi}
C {lab_pin.sym} 1400 1830 0 1 {name=l494 lab=gnd}
T {threshold route} 1360 1720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 1800 0 0 {name=C8 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 1 {name=l495 lab=vth_hi}
C {lab_pin.sym} 1500 1830 0 1 {name=l496 lab=gnd}
T {absorbs comparator kickback: 0.6 pF} 1460 1720 0 0 0.2 0.2 {}
T {Comparators} 0 2700 0 0 0.4 0.4 {}
L 4 0 2740 1400 2740 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2900 0 0 {name=M121 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2930 0 1 {name=l497 lab=dn_tail}
C {lab_pin.sym} -20 2900 0 0 {name=l498 lab=vbp}
C {lab_pin.sym} 20 2870 0 1 {name=l499 lab=vin}
C {lab_pin.sym} 20 2900 0 1 {name=l500 lab=vin}
T {tail 4 uA} -60 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3050 0 0 {name=M122 l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3080 0 1 {name=l501 lab=dn_mirror}
C {lab_pin.sym} -20 3050 0 0 {name=l502 lab=vctrl}
C {lab_pin.sym} 20 3020 0 1 {name=l503 lab=dn_tail}
C {lab_pin.sym} 20 3050 0 1 {name=l504 lab=vin}
T {6 um2 per side: offset against vctrl load} -60 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 3050 0 0 {name=M123 l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 3080 0 1 {name=l505 lab=dn_stage1}
C {lab_pin.sym} 140 3050 0 0 {name=l506 lab=vth_hi}
C {lab_pin.sym} 180 3020 0 1 {name=l507 lab=dn_tail}
C {lab_pin.sym} 180 3050 0 1 {name=l508 lab=vin}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=M124 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3170 0 1 {name=l509 lab=dn_mirror}
C {lab_pin.sym} -20 3200 0 0 {name=l510 lab=dn_mirror}
C {lab_pin.sym} 20 3230 0 1 {name=l511 lab=gnd}
C {lab_pin.sym} 20 3200 0 1 {name=l512 lab=gnd}
T {long load: low gm, low offset share} -60 3120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 3200 0 0 {name=M125 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3170 0 1 {name=l513 lab=dn_stage1}
C {lab_pin.sym} 140 3200 0 0 {name=l514 lab=dn_mirror}
C {lab_pin.sym} 180 3230 0 1 {name=l515 lab=gnd}
C {lab_pin.sym} 180 3200 0 1 {name=l516 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3050 0 0 {name=M126 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3080 0 1 {name=l517 lab=dn_stage2}
C {lab_pin.sym} 340 3050 0 0 {name=l518 lab=dn_stage1}
C {lab_pin.sym} 380 3020 0 1 {name=l519 lab=vin}
C {lab_pin.sym} 380 3050 0 1 {name=l520 lab=vin}
T {trip near the balanced stage output, so little systematic offset} 300 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3200 0 0 {name=M127 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3170 0 1 {name=l521 lab=dn_stage2}
C {lab_pin.sym} 340 3200 0 0 {name=l522 lab=dn_stage1}
C {lab_pin.sym} 380 3230 0 1 {name=l523 lab=gnd}
C {lab_pin.sym} 380 3200 0 1 {name=l524 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3050 0 0 {name=M128 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3080 0 1 {name=l525 lab=dn}
C {lab_pin.sym} 500 3050 0 0 {name=l526 lab=dn_stage2}
C {lab_pin.sym} 540 3020 0 1 {name=l527 lab=vin}
C {lab_pin.sym} 540 3050 0 1 {name=l528 lab=vin}
T {drives 10 fF of gate input} 460 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3200 0 0 {name=M129 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3170 0 1 {name=l529 lab=dn}
C {lab_pin.sym} 500 3200 0 0 {name=l530 lab=dn_stage2}
C {lab_pin.sym} 540 3230 0 1 {name=l531 lab=gnd}
C {lab_pin.sym} 540 3200 0 1 {name=l532 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 740 3050 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 740 3020 0 1 {name=l533 lab=dn}
C {lab_pin.sym} 740 3080 0 1 {name=l534 lab=gnd}
T {output route} 700 2970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3400 0 0 {name=M130 l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3430 0 1 {name=l535 lab=up_tail}
C {lab_pin.sym} -20 3400 0 0 {name=l536 lab=vbp}
C {lab_pin.sym} 20 3370 0 1 {name=l537 lab=vin}
C {lab_pin.sym} 20 3400 0 1 {name=l538 lab=vin}
T {tail 4 uA} -60 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3550 0 0 {name=M131 l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3580 0 1 {name=l539 lab=up_mirror}
C {lab_pin.sym} -20 3550 0 0 {name=l540 lab=vth_lo}
C {lab_pin.sym} 20 3520 0 1 {name=l541 lab=up_tail}
C {lab_pin.sym} 20 3550 0 1 {name=l542 lab=vin}
T {6 um2 per side: offset against vctrl load} -60 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 3550 0 0 {name=M132 l=1u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 3580 0 1 {name=l543 lab=up_stage1}
C {lab_pin.sym} 140 3550 0 0 {name=l544 lab=vctrl}
C {lab_pin.sym} 180 3520 0 1 {name=l545 lab=up_tail}
C {lab_pin.sym} 180 3550 0 1 {name=l546 lab=vin}
T {vctrl drives the stage output directly: no mirror pole in the path} 100 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3700 0 0 {name=M133 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3670 0 1 {name=l547 lab=up_mirror}
C {lab_pin.sym} -20 3700 0 0 {name=l548 lab=up_mirror}
C {lab_pin.sym} 20 3730 0 1 {name=l549 lab=gnd}
C {lab_pin.sym} 20 3700 0 1 {name=l550 lab=gnd}
T {long load: low gm, low offset share} -60 3620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 3700 0 0 {name=M134 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 3670 0 1 {name=l551 lab=up_stage1}
C {lab_pin.sym} 140 3700 0 0 {name=l552 lab=up_mirror}
C {lab_pin.sym} 180 3730 0 1 {name=l553 lab=gnd}
C {lab_pin.sym} 180 3700 0 1 {name=l554 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 3550 0 0 {name=M135 l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 3580 0 1 {name=l555 lab=up_stage2}
C {lab_pin.sym} 340 3550 0 0 {name=l556 lab=up_stage1}
C {lab_pin.sym} 380 3520 0 1 {name=l557 lab=vin}
C {lab_pin.sym} 380 3550 0 1 {name=l558 lab=vin}
T {trip near the balanced stage output, so little systematic offset} 300 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 3700 0 0 {name=M136 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 3670 0 1 {name=l559 lab=up_stage2}
C {lab_pin.sym} 340 3700 0 0 {name=l560 lab=up_stage1}
C {lab_pin.sym} 380 3730 0 1 {name=l561 lab=gnd}
C {lab_pin.sym} 380 3700 0 1 {name=l562 lab=gnd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3550 0 0 {name=M137 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3580 0 1 {name=l563 lab=up}
C {lab_pin.sym} 500 3550 0 0 {name=l564 lab=up_stage2}
C {lab_pin.sym} 540 3520 0 1 {name=l565 lab=vin}
C {lab_pin.sym} 540 3550 0 1 {name=l566 lab=vin}
T {drives 10 fF of gate input} 460 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3700 0 0 {name=M138 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3670 0 1 {name=l567 lab=up}
C {lab_pin.sym} 500 3700 0 0 {name=l568 lab=up_stage2}
C {lab_pin.sym} 540 3730 0 1 {name=l569 lab=gnd}
C {lab_pin.sym} 540 3700 0 1 {name=l570 lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 740 3550 0 0 {name=C10 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 740 3520 0 1 {name=l571 lab=up}
C {lab_pin.sym} 740 3580 0 1 {name=l572 lab=gnd}
T {output route} 700 3470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 3150 0 0 {name=C11 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1200 3120 0 1 {name=l573 lab=vctrl}
C {lab_pin.sym} 1200 3180 0 1 {name=l574 lab=gnd}
T {vctrl route to both comparators} 1160 3070 0 0 0.2 0.2 {}
