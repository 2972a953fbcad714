* ==========================================================================
* shift_register.spice   16-stage thermometer shift register
* ==========================================================================

.subckt shift_register vin gnd en dir clr d1 d0 vbn g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15

* stage 0 fills from vin, stage 15 drains to gnd
Xstage0  vin gnd vin  q1   en dir clr d1 d0 vbn q0  g0  shift_stage
Xstage1  vin gnd q0   q2   en dir clr d1 d0 vbn q1  g1  shift_stage
Xstage2  vin gnd q1   q3   en dir clr d1 d0 vbn q2  g2  shift_stage
Xstage3  vin gnd q2   q4   en dir clr d1 d0 vbn q3  g3  shift_stage
Xstage4  vin gnd q3   q5   en dir clr d1 d0 vbn q4  g4  shift_stage
Xstage5  vin gnd q4   q6   en dir clr d1 d0 vbn q5  g5  shift_stage
Xstage6  vin gnd q5   q7   en dir clr d1 d0 vbn q6  g6  shift_stage
Xstage7  vin gnd q6   q8   en dir clr d1 d0 vbn q7  g7  shift_stage
Xstage8  vin gnd q7   q9   en dir clr d1 d0 vbn q8  g8  shift_stage
Xstage9  vin gnd q8   q10  en dir clr d1 d0 vbn q9  g9  shift_stage
Xstage10 vin gnd q9   q11  en dir clr d1 d0 vbn q10 g10 shift_stage
Xstage11 vin gnd q10  q12  en dir clr d1 d0 vbn q11 g11 shift_stage
Xstage12 vin gnd q11  q13  en dir clr d1 d0 vbn q12 g12 shift_stage
Xstage13 vin gnd q12  q14  en dir clr d1 d0 vbn q13 g13 shift_stage
Xstage14 vin gnd q13  q15  en dir clr d1 d0 vbn q14 g14 shift_stage
Xstage15 vin gnd q14  gnd  en dir clr d1 d0 vbn q15 g15 shift_stage

.ends shift_register
