v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pass_array.sch  16 separate pass units (written by xschem/generate/pass_array.py)} 0 -420 0 0 0.4 0.4 {}
T {unit: 20u/0.13u, 0.93 mA at ss 1.08 V, 125 C, 0.16 V dropout} 0 -370 0 0 0.25 0.25 {}
T {one instance each, so each unit draws its own mismatch} 0 -340 0 0 0.25 0.25 {}
C {iopin.sym} -200 -300 0 0 {name=p1 lab=vin}
C {iopin.sym} -200 -280 0 0 {name=p2 lab=vout}
C {ipin.sym} -200 -260 0 0 {name=p3 lab=g0}
C {ipin.sym} -200 -240 0 0 {name=p4 lab=g1}
C {ipin.sym} -200 -220 0 0 {name=p5 lab=g2}
C {ipin.sym} -200 -200 0 0 {name=p6 lab=g3}
C {ipin.sym} -200 -180 0 0 {name=p7 lab=g4}
C {ipin.sym} -200 -160 0 0 {name=p8 lab=g5}
C {ipin.sym} -200 -140 0 0 {name=p9 lab=g6}
C {ipin.sym} -200 -120 0 0 {name=p10 lab=g7}
C {ipin.sym} -200 -100 0 0 {name=p11 lab=g8}
C {ipin.sym} -200 -80 0 0 {name=p12 lab=g9}
C {ipin.sym} -200 -60 0 0 {name=p13 lab=g10}
C {ipin.sym} -200 -40 0 0 {name=p14 lab=g11}
C {ipin.sym} -200 -20 0 0 {name=p15 lab=g12}
C {ipin.sym} -200 0 0 0 {name=p16 lab=g13}
C {ipin.sym} -200 20 0 0 {name=p17 lab=g14}
C {ipin.sym} -200 40 0 0 {name=p18 lab=g15}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=M0 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 0 {name=l1 lab=vout}
C {lab_pin.sym} 80 0 0 0 {name=l2 lab=g0}
C {lab_pin.sym} 120 -30 0 0 {name=l3 lab=vin}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 0 0 0 {name=M1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 30 0 0 {name=l5 lab=vout}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=g1}
C {lab_pin.sym} 280 -30 0 0 {name=l7 lab=vin}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=M2 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l9 lab=vout}
C {lab_pin.sym} 400 0 0 0 {name=l10 lab=g2}
C {lab_pin.sym} 440 -30 0 0 {name=l11 lab=vin}
C {lab_pin.sym} 440 0 0 0 {name=l12 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 0 0 0 {name=M3 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 600 30 0 0 {name=l13 lab=vout}
C {lab_pin.sym} 560 0 0 0 {name=l14 lab=g3}
C {lab_pin.sym} 600 -30 0 0 {name=l15 lab=vin}
C {lab_pin.sym} 600 0 0 0 {name=l16 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 0 0 0 {name=M4 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 760 30 0 0 {name=l17 lab=vout}
C {lab_pin.sym} 720 0 0 0 {name=l18 lab=g4}
C {lab_pin.sym} 760 -30 0 0 {name=l19 lab=vin}
C {lab_pin.sym} 760 0 0 0 {name=l20 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M5 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l21 lab=vout}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=g5}
C {lab_pin.sym} 920 -30 0 0 {name=l23 lab=vin}
C {lab_pin.sym} 920 0 0 0 {name=l24 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 0 0 0 {name=M6 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1080 30 0 0 {name=l25 lab=vout}
C {lab_pin.sym} 1040 0 0 0 {name=l26 lab=g6}
C {lab_pin.sym} 1080 -30 0 0 {name=l27 lab=vin}
C {lab_pin.sym} 1080 0 0 0 {name=l28 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 0 0 0 {name=M7 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1240 30 0 0 {name=l29 lab=vout}
C {lab_pin.sym} 1200 0 0 0 {name=l30 lab=g7}
C {lab_pin.sym} 1240 -30 0 0 {name=l31 lab=vin}
C {lab_pin.sym} 1240 0 0 0 {name=l32 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 0 0 0 {name=M8 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 30 0 0 {name=l33 lab=vout}
C {lab_pin.sym} 1360 0 0 0 {name=l34 lab=g8}
C {lab_pin.sym} 1400 -30 0 0 {name=l35 lab=vin}
C {lab_pin.sym} 1400 0 0 0 {name=l36 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 0 0 0 {name=M9 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1560 30 0 0 {name=l37 lab=vout}
C {lab_pin.sym} 1520 0 0 0 {name=l38 lab=g9}
C {lab_pin.sym} 1560 -30 0 0 {name=l39 lab=vin}
C {lab_pin.sym} 1560 0 0 0 {name=l40 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 0 0 0 {name=M10 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 30 0 0 {name=l41 lab=vout}
C {lab_pin.sym} 1680 0 0 0 {name=l42 lab=g10}
C {lab_pin.sym} 1720 -30 0 0 {name=l43 lab=vin}
C {lab_pin.sym} 1720 0 0 0 {name=l44 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 1860 0 0 0 {name=M11 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 30 0 0 {name=l45 lab=vout}
C {lab_pin.sym} 1840 0 0 0 {name=l46 lab=g11}
C {lab_pin.sym} 1880 -30 0 0 {name=l47 lab=vin}
C {lab_pin.sym} 1880 0 0 0 {name=l48 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 2020 0 0 0 {name=M12 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2040 30 0 0 {name=l49 lab=vout}
C {lab_pin.sym} 2000 0 0 0 {name=l50 lab=g12}
C {lab_pin.sym} 2040 -30 0 0 {name=l51 lab=vin}
C {lab_pin.sym} 2040 0 0 0 {name=l52 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 0 0 0 {name=M13 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2200 30 0 0 {name=l53 lab=vout}
C {lab_pin.sym} 2160 0 0 0 {name=l54 lab=g13}
C {lab_pin.sym} 2200 -30 0 0 {name=l55 lab=vin}
C {lab_pin.sym} 2200 0 0 0 {name=l56 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 0 0 0 {name=M14 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2360 30 0 0 {name=l57 lab=vout}
C {lab_pin.sym} 2320 0 0 0 {name=l58 lab=g14}
C {lab_pin.sym} 2360 -30 0 0 {name=l59 lab=vin}
C {lab_pin.sym} 2360 0 0 0 {name=l60 lab=vin}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 0 0 0 {name=M15 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2520 30 0 0 {name=l61 lab=vout}
C {lab_pin.sym} 2480 0 0 0 {name=l62 lab=g15}
C {lab_pin.sym} 2520 -30 0 0 {name=l63 lab=vin}
C {lab_pin.sym} 2520 0 0 0 {name=l64 lab=vin}
C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2800 -30 0 0 {name=l100 lab=vout}
C {lab_pin.sym} 2800 30 0 0 {name=l101 lab=vin}
T {vout rail along 16 units, about 150 um of wide metal} 2840 -10 0 0 0.2 0.2 {}
