* ============================================================================
* park.sp            VOUT error with the residue parked across the window
* ============================================================================

.param vref=0.9

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vin      vin      0          {vdd}
Vrefsrc  vrefsrc  0          {vref}
Rref     vrefsrc  vref       1k
Ibias    vin      ibias      5u
Ibiasw   vin      ibias_win  5u

* ----------------------------------------------------------------------------
* Regulator core, the register replaced by fixed gate drives
* ----------------------------------------------------------------------------
Xota   vin 0 vref vout vout ibias vctrl residue_ota
Xarray vin vout g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 pass_array
Iload  vout 0 dc 0

* window on vctrl, with its output and delay-bias loads
Xwin    vin 0 vref vctrl ibias_win up dn vbn vbp unit_mirror low_mirror window
Xupld   up  0 cparasitic C=10f
Xdnld   dn  0 cparasitic C=10f
Vstarve starve 0 {vdd/2}
Xstarve starve vbn 0 0 sg13_lv_nmos w=20u l=1u ng=20
Ediode  copy   0 vbn 0 1
Xcopy   copy   vbn 0 0 sg13_lv_nmos w=1u l=1u

* gate drive, all units off
Vg0  vin g0  0
Vg1  vin g1  0
Vg2  vin g2  0
Vg3  vin g3  0
Vg4  vin g4  0
Vg5  vin g5  0
Vg6  vin g6  0
Vg7  vin g7  0
Vg8  vin g8  0
Vg9  vin g9  0
Vg10 vin g10 0
Vg11 vin g11 0
Vg12 vin g12 0
Vg13 vin g13 0
Vg14 vin g14 0
Vg15 vin g15 0

* ----------------------------------------------------------------------------
* Replicas for the residue in units
* ----------------------------------------------------------------------------
Egate  rgate 0 vctrl 0 1
Edrain rdrain 0 vout 0 1
Vres   vin_res  0 {vdd}
Vunit  vin_unit 0 {vdd}
Xres   rdrain rgate vin_res vin_res sg13_lv_pmos w=60u l=0.13u ng=12 m=1
Xunit  rdrain 0 vin_unit vin_unit sg13_lv_pmos w=20u l=0.13u ng=4 m=1

.control
set noaskquit
set wr_singlescale
set wr_vecnames
option numdgt=10
set unit_indices = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )

let vin_now = @vin[dc]
let vref_now = @vrefsrc[dc]
let half = vin_now/2
set vdd_on = "$&vin_now"

* load window of the specification (A)
let load_min = 0.5e-3
let load_max = 15e-3

* lowest dn edge the window may have, units
let dn_floor = 0.15

* Each count's sweep goes to its own file, listed in park_states.txt with VREF
* and the logic threshold of up. model/post.py reads the worst error.
echo "state count vref_v threshold_v" > park_states.txt

* ----------------------------------------------------------------------------
* Unit current at the regulated level
* ----------------------------------------------------------------------------
op
let unit_a = -i(vunit)
set unit_now = "$&unit_a"
destroy all

* ----------------------------------------------------------------------------
* Every count, the load swept from the window's bottom past its up edge
* ----------------------------------------------------------------------------
* With no unit on, the residue may also sit under the dn edge, since no unit
* is left to take away.
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let low_a = ($n + $&dn_floor) * $unit_now
  if $n = 0
    let low_a = load_min
  end
  if low_a > load_max
    break
  end
  if low_a < load_min
    let low_a = load_min
  end
  let high_a = ($n + 1.75) * $unit_now
  if high_a > load_max
    let high_a = load_max
  end
  let step_a = 0.02 * $unit_now
  if step_a > (high_a - low_a) / 4
    let step_a = (high_a - low_a) / 4
  end

  foreach k $unit_indices
    if $k < $n
      alter vg$k dc = $vdd_on
    else
      alter vg$k dc = 0
    end
  end

  dc iload $&low_a $&high_a $&step_a
  wrdata park_n{$n}.dat v(vout) v(up) i(vres) i(vunit)
  echo "park_n{$n}.dat $n $&vref_now $&half" >> park_states.txt
  destroy all
end
.endc

.end
