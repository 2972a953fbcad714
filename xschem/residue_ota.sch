v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {residue_ota.sch  residue OTA and residue PMOS (written by xschem/generate/residue_ota.py)} 0 -1250 0 0 0.4 0.4 {}
C {iopin.sym} -400 -1150 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -1130 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -1110 0 0 {name=p3 lab=vref}
C {ipin.sym} -400 -1090 0 0 {name=p4 lab=vfb}
C {iopin.sym} -400 -1070 0 0 {name=p5 lab=vout}
C {ipin.sym} -400 -1050 0 0 {name=p6 lab=ibias}
C {opin.sym} -400 -1030 0 0 {name=p7 lab=vctrl}
T {fixed bias and sink} 0 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -1050 0 0 {name=MB l=2u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -1080 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -1020 0 0 {name=l2 lab=gnd}
C {lab_pin.sym} -20 -1050 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -1050 0 0 {name=l4 lab=gnd}
T {ibias diode: 5 uA in five 2u fingers} 50 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MSK l=2u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 0 0 {name=l5 lab=vout}
C {lab_pin.sym} 20 -870 0 0 {name=l6 lab=gnd}
C {lab_pin.sym} -20 -900 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 20 -900 0 0 {name=l8 lab=gnd}
T {minimum load: 2.4x ibias, 12 uA, never adaptive; keeps vctrl off its top rail at ff, 125 C} 50 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -750 0 0 {name=MFN l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -780 0 0 {name=l9 lab=pfloor}
C {lab_pin.sym} 20 -720 0 0 {name=l10 lab=gnd}
C {lab_pin.sym} -20 -750 0 0 {name=l11 lab=ibias}
C {lab_pin.sym} 20 -750 0 0 {name=l12 lab=gnd}
T {floor: ibias/5} 50 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MFP l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -570 0 0 {name=l13 lab=pfloor}
C {lab_pin.sym} 20 -630 0 0 {name=l14 lab=vin}
C {lab_pin.sym} -20 -600 0 0 {name=l15 lab=pfloor}
C {lab_pin.sym} 20 -600 0 0 {name=l16 lab=vin}
T {floor diode} 50 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -600 0 0 {name=MFO l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -570 0 0 {name=l17 lab=nadapt}
C {lab_pin.sym} -330 -630 0 0 {name=l18 lab=vin}
C {lab_pin.sym} -370 -600 0 0 {name=l19 lab=pfloor}
C {lab_pin.sym} -330 -600 0 0 {name=l20 lab=vin}
T {floor into adaptive diode: 1 uA} -300 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -350 -450 0 0 {name=MSL l=2u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -330 -420 0 0 {name=l21 lab=slim}
C {lab_pin.sym} -330 -480 0 0 {name=l22 lab=vin}
C {lab_pin.sym} -370 -450 0 0 {name=l23 lab=pfloor}
C {lab_pin.sym} -330 -450 0 0 {name=l24 lab=vin}
T {sense clamp: 10 uA, sets gm1 at heavy load and keeps the stack in saturation at the window top} -300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -450 0 0 {name=MSE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -420 0 0 {name=l25 lab=nadapt}
C {lab_pin.sym} 20 -480 0 0 {name=l26 lab=slim}
C {lab_pin.sym} -20 -450 0 0 {name=l27 lab=vctrl}
C {lab_pin.sym} 20 -450 0 0 {name=l28 lab=vin}
T {sense: 1/100 of the residue} 50 -460 0 0 0.2 0.2 {}
T {adaptive bias (Ia = floor + sense)} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l29 lab=nadapt}
C {lab_pin.sym} 20 -170 0 0 {name=l30 lab=gnd}
C {lab_pin.sym} -20 -200 0 0 {name=l31 lab=nadapt}
C {lab_pin.sym} 20 -200 0 0 {name=l32 lab=gnd}
T {adaptive diode: Ia} 50 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 -200 0 0 {name=MRF l=5u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -330 -230 0 0 {name=l33 lab=nadapt}
C {lab_pin.sym} -330 -170 0 0 {name=l34 lab=nadf}
C {lab_pin.sym} -370 -200 0 0 {name=l35 lab=vin}
C {lab_pin.sym} -330 -200 0 0 {name=l36 lab=gnd}
T {adaptive filter: about 0.3 MOhm into CA, keeps the sense loop out of the residue loop's crossover} -300 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -350 -50 0 0 {name=MRS l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -330 -80 0 0 {name=l37 lab=nadapt}
C {lab_pin.sym} -330 -20 0 0 {name=l38 lab=nadf}
C {lab_pin.sym} -370 -50 0 0 {name=l39 lab=biased_n}
C {lab_pin.sym} -330 -50 0 0 {name=l40 lab=gnd}
T {filter bypass while the hold is on, so the bias comes up with the input ramp} -300 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MT l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -80 0 0 {name=l41 lab=tail}
C {lab_pin.sym} 20 -20 0 0 {name=l42 lab=gnd}
C {lab_pin.sym} -20 -50 0 0 {name=l43 lab=nadf}
C {lab_pin.sym} 20 -50 0 0 {name=l44 lab=gnd}
T {tail: 2 Ia} 50 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MBP l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l45 lab=vbp}
C {lab_pin.sym} 20 130 0 0 {name=l46 lab=gnd}
C {lab_pin.sym} -20 100 0 0 {name=l47 lab=nadf}
C {lab_pin.sym} 20 100 0 0 {name=l48 lab=gnd}
T {vbp branch: Ia} 50 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MBQ l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 220 0 0 {name=l49 lab=vbpc}
C {lab_pin.sym} 20 280 0 0 {name=l50 lab=gnd}
C {lab_pin.sym} -20 250 0 0 {name=l51 lab=nadf}
C {lab_pin.sym} 20 250 0 0 {name=l52 lab=gnd}
T {vbpc branch: Ia} 50 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPB l=2u w=32u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 430 0 0 {name=l53 lab=vbp}
C {lab_pin.sym} 20 370 0 0 {name=l54 lab=vin}
C {lab_pin.sym} -20 400 0 0 {name=l55 lab=vbp}
C {lab_pin.sym} 20 400 0 0 {name=l56 lab=vin}
T {vbp diode: sources carry 3 Ia} 50 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 550 0 0 {name=MPQ l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 580 0 0 {name=l57 lab=vbpc}
C {lab_pin.sym} 20 520 0 0 {name=l58 lab=vin}
C {lab_pin.sym} -20 550 0 0 {name=l59 lab=vbpc}
C {lab_pin.sym} 20 550 0 0 {name=l60 lab=vin}
T {vbpc diode: low, MCO is a switch at the top, 2u is best for the VOUT error at ff} 50 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPN l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 730 0 0 {name=l61 lab=vbnc}
C {lab_pin.sym} 20 670 0 0 {name=l62 lab=vin}
C {lab_pin.sym} -20 700 0 0 {name=l63 lab=vbp}
C {lab_pin.sym} 20 700 0 0 {name=l64 lab=vin}
T {vbnc branch: Ia/2} 50 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=MNC l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 820 0 0 {name=l65 lab=vbnc}
C {lab_pin.sym} 20 880 0 0 {name=l66 lab=gnd}
C {lab_pin.sym} -20 850 0 0 {name=l67 lab=vbnc}
C {lab_pin.sym} 20 850 0 0 {name=l68 lab=gnd}
T {vbnc diode: mirror Vds near 0.1 V} 50 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPR l=2u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1030 0 0 {name=l69 lab=vbnc2}
C {lab_pin.sym} 20 970 0 0 {name=l70 lab=vin}
C {lab_pin.sym} -20 1000 0 0 {name=l71 lab=vbp}
C {lab_pin.sym} 20 1000 0 0 {name=l72 lab=vin}
T {vbnc2 branch: Ia/2} 50 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1150 0 0 {name=MNT l=0.2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1120 0 0 {name=l73 lab=vbnc2}
C {lab_pin.sym} 20 1180 0 0 {name=l74 lab=nrep}
C {lab_pin.sym} -20 1150 0 0 {name=l75 lab=vbnc2}
C {lab_pin.sym} 20 1150 0 0 {name=l76 lab=gnd}
T {replica of MKT at 3/4 of its width, sets the VOUT error at ff, no load} 50 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MNR l=4u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l77 lab=nrep}
C {lab_pin.sym} 20 1330 0 0 {name=l78 lab=gnd}
C {lab_pin.sym} -20 1300 0 0 {name=l79 lab=nrep}
C {lab_pin.sym} 20 1300 0 0 {name=l80 lab=gnd}
T {replica of MNM at its current density} 50 1290 0 0 0.2 0.2 {}
T {folded cascode} 700 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -1050 0 0 {name=MIR l=1u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -1080 0 0 {name=l81 lab=fold_out}
C {lab_pin.sym} 720 -1020 0 0 {name=l82 lab=tail}
C {lab_pin.sym} 680 -1050 0 0 {name=l83 lab=vref}
C {lab_pin.sym} 720 -1050 0 0 {name=l84 lab=gnd}
T {input: W/L 96, near weak inversion up to the clamp} 750 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -900 0 0 {name=MIF l=1u w=96u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -930 0 0 {name=l85 lab=fold_mir}
C {lab_pin.sym} 720 -870 0 0 {name=l86 lab=tail}
C {lab_pin.sym} 680 -900 0 0 {name=l87 lab=vfb}
C {lab_pin.sym} 720 -900 0 0 {name=l88 lab=gnd}
T {input: matched to MIR} 750 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -750 0 0 {name=MSO l=2u w=96u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -720 0 0 {name=l89 lab=fold_out}
C {lab_pin.sym} 720 -780 0 0 {name=l90 lab=vin}
C {lab_pin.sym} 680 -750 0 0 {name=l91 lab=vbp}
C {lab_pin.sym} 720 -750 0 0 {name=l92 lab=vin}
T {source: weak inversion, holds 3 Ia at 0.13 V} 750 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -600 0 0 {name=MSM l=2u w=96u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -570 0 0 {name=l93 lab=fold_mir}
C {lab_pin.sym} 720 -630 0 0 {name=l94 lab=vin}
C {lab_pin.sym} 680 -600 0 0 {name=l95 lab=vbp}
C {lab_pin.sym} 720 -600 0 0 {name=l96 lab=vin}
T {source: matched to MSO} 750 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -450 0 0 {name=MCO l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -420 0 0 {name=l97 lab=vctrl}
C {lab_pin.sym} 720 -480 0 0 {name=l98 lab=fold_out}
C {lab_pin.sym} 680 -450 0 0 {name=l99 lab=vbpc}
C {lab_pin.sym} 720 -450 0 0 {name=l100 lab=vin}
T {cascode: 2 Ia, triode at the top of the swing} 750 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -300 0 0 {name=MCM l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -270 0 0 {name=l101 lab=mirror}
C {lab_pin.sym} 720 -330 0 0 {name=l102 lab=fold_mir}
C {lab_pin.sym} 680 -300 0 0 {name=l103 lab=vbpc}
C {lab_pin.sym} 720 -300 0 0 {name=l104 lab=vin}
T {cascode: matched to MCO} 750 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -150 0 0 {name=MKM l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -180 0 0 {name=l105 lab=mirror}
C {lab_pin.sym} 720 -120 0 0 {name=l106 lab=ncm}
C {lab_pin.sym} 680 -150 0 0 {name=l107 lab=vbnc}
C {lab_pin.sym} 720 -150 0 0 {name=l108 lab=gnd}
T {mirror cascode: matched to MKO} 750 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MKO l=1u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l109 lab=nkt}
C {lab_pin.sym} 720 30 0 0 {name=l110 lab=nco}
C {lab_pin.sym} 680 0 0 0 {name=l111 lab=vbnc}
C {lab_pin.sym} 720 0 0 0 {name=l112 lab=gnd}
T {Ahuja cascode: gm 2x input gm damps the Cc loop} 750 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MKT l=0.2u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 120 0 0 {name=l113 lab=vctrl}
C {lab_pin.sym} 720 180 0 0 {name=l114 lab=nkt}
C {lab_pin.sym} 680 150 0 0 {name=l115 lab=vbnc2}
C {lab_pin.sym} 720 150 0 0 {name=l116 lab=gnd}
T {top cascode: holds MKO drain at the mirror node, small and short for a light vctrl} 750 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 300 0 0 {name=MNM l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l117 lab=ncm}
C {lab_pin.sym} 720 330 0 0 {name=l118 lab=gnd}
C {lab_pin.sym} 680 300 0 0 {name=l119 lab=mirror}
C {lab_pin.sym} 720 300 0 0 {name=l120 lab=gnd}
T {mirror: W/L 8, low Vdsat at the clamp, Vgs still clears MKM at ff} 750 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 450 0 0 {name=MNO l=4u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 420 0 0 {name=l121 lab=nco}
C {lab_pin.sym} 720 480 0 0 {name=l122 lab=gnd}
C {lab_pin.sym} 680 450 0 0 {name=l123 lab=mirror}
C {lab_pin.sym} 720 450 0 0 {name=l124 lab=gnd}
T {mirror: matched to MNM} 750 440 0 0 0.2 0.2 {}
T {residue and compensation} 1400 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -1050 0 0 {name=MR l=0.13u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -1020 0 0 {name=l125 lab=vout}
C {lab_pin.sym} 1420 -1080 0 0 {name=l126 lab=vin}
C {lab_pin.sym} 1380 -1050 0 0 {name=l127 lab=vctrl}
C {lab_pin.sym} 1420 -1050 0 0 {name=l128 lab=vin}
T {residue: three pass units} 1450 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -900 0 0 {name=CC model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -930 0 0 {name=l129 lab=vout}
C {lab_pin.sym} 1400 -870 0 0 {name=l130 lab=nkt}
T {Ahuja into MKT source: 5.4 pF, wakes the residue from no load, MKO sits in triode at ff} 1430 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 -900 0 0 {name=CCP model=cap_cmim w=33u l=33u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 -930 0 0 {name=l131 lab=vout}
C {lab_pin.sym} 1900 -870 0 0 {name=l132 lab=fold_out}
T {Ahuja into MCO source: 1.6 pF, no limit on rising edges} 1930 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -800 0 0 {name=CA model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -830 0 0 {name=l133 lab=nadf}
C {lab_pin.sym} 1400 -770 0 0 {name=l134 lab=gnd}
T {2 pF: with MRF, adaptive bias settles in about 0.5 us} 1430 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -700 0 0 {name=CBN model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -730 0 0 {name=l135 lab=vbnc}
C {lab_pin.sym} 1400 -670 0 0 {name=l136 lab=gnd}
T {0.5 pF: cascode gate bypass} 1430 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -600 0 0 {name=CBP model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -630 0 0 {name=l137 lab=vin}
C {lab_pin.sym} 1400 -570 0 0 {name=l138 lab=vbpc}
T {0.5 pF: cascode gate bypass} 1430 -610 0 0 0.2 0.2 {}
T {start-up hold} 2400 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -1050 0 0 {name=MHS l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -1080 0 0 {name=l139 lab=biased_n}
C {lab_pin.sym} 2420 -1020 0 0 {name=l140 lab=gnd}
C {lab_pin.sym} 2380 -1050 0 0 {name=l141 lab=vbnc}
C {lab_pin.sym} 2420 -1050 0 0 {name=l142 lab=gnd}
T {vbnc sense: Ia/2, four times the load once vbnc is up} 2450 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -900 0 0 {name=MHL l=2u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -870 0 0 {name=l143 lab=biased_n}
C {lab_pin.sym} 2420 -930 0 0 {name=l144 lab=vin}
C {lab_pin.sym} 2380 -900 0 0 {name=l145 lab=pfloor}
C {lab_pin.sym} 2420 -900 0 0 {name=l146 lab=vin}
T {load: floor/8, up well before vbnc} 2450 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -750 0 0 {name=MHP l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -720 0 0 {name=l147 lab=release}
C {lab_pin.sym} 2420 -780 0 0 {name=l148 lab=vin}
C {lab_pin.sym} 2380 -750 0 0 {name=l149 lab=biased_n}
C {lab_pin.sym} 2420 -750 0 0 {name=l150 lab=vin}
T {inverter: minimum size, static} 2450 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -600 0 0 {name=MHN l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -630 0 0 {name=l151 lab=release}
C {lab_pin.sym} 2420 -570 0 0 {name=l152 lab=gnd}
C {lab_pin.sym} 2380 -600 0 0 {name=l153 lab=biased_n}
C {lab_pin.sym} 2420 -600 0 0 {name=l154 lab=gnd}
T {inverter: minimum size, static} 2450 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -450 0 0 {name=MHD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -420 0 0 {name=l155 lab=vctrl}
C {lab_pin.sym} 2420 -480 0 0 {name=l156 lab=vin}
C {lab_pin.sym} 2380 -450 0 0 {name=l157 lab=release}
C {lab_pin.sym} 2420 -450 0 0 {name=l158 lab=vin}
T {hold: minimum size, only has to beat the unbiased OTA} 2450 -460 0 0 0.2 0.2 {}
