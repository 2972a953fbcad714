* ============================================================================
* loop.sp            residue-loop gain and phase margin
* ============================================================================

.param vref=0.9
.param iload=0

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vin      vin      0          {vdd}
Vrefsrc  vrefsrc  0          {vref}
Rref     vrefsrc  vref       1k
Ibias    vin      ibias      5u
Ibiasw   vin      ibias_win  5u

* ----------------------------------------------------------------------------
* Regulator core
* ----------------------------------------------------------------------------
Xota   vin 0 vref vfb vout ibias vctrl residue_ota
Xarray vin vout g0 g1 g2 g3 g4 g5 g6 g7 g8 g9 g10 g11 g12 g13 g14 g15 pass_array
Xcout  vout 0 cap_cmim w=25.8u l=25.8u m=100
Iload  vout 0 dc {iload}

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
* Loop injection at vfb
* ----------------------------------------------------------------------------
* A source in series with the OTA's feedback gate, which draws no current, so
* the ratio of the voltages on its two sides is the loop gain. The operating
* point is the closed loop's.
Vinj   vfb  vout dc 0 ac 1

* ----------------------------------------------------------------------------
* Replicas for the residue in units
* ----------------------------------------------------------------------------
* The residue and one unit are copied through unity followers so that their
* currents can be read at the same gate, source and drain voltages without
* probing inside the cell or loading vctrl and vout.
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
let half = vin_now/2
set vdd_on = "$&vin_now"

* load window of the specification (A)
let load_min = 0.5e-3
let load_max = 15e-3

* lowest dn edge the window may have, units
let dn_floor = 0.15

* Each state's loop gain goes to its own file, listed in loop_states.txt with
* its count, load, residue and VOUT error. model/post.py reads the margins.
echo "state count load_a residue_units vout_error_mv" > loop_states.txt

* ----------------------------------------------------------------------------
* Unit current at the regulated level
* ----------------------------------------------------------------------------
op
let unit_a = -i(vunit)
set unit_now = "$&unit_a"
destroy all

* ----------------------------------------------------------------------------
* States across the window
* ----------------------------------------------------------------------------
* For each count the load is swept from the window's lowest dn edge (0.5 mA
* with no unit on) to the point where up rises. The loop is run at both ends
* of that span, where the margin is least.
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

  * Margins move slowly with the count, so above three units every other
  * count is run, and always the highest that 15 mA can reach.
  let next_a = ($n + 1 + $&dn_floor) * $unit_now
  let odd = $n - 2 * floor($n / 2)
  if ($n > 3) & (odd > 0) & (next_a <= load_max)
    continue
  end

  let high_a = ($n + 1.75) * $unit_now
  if high_a > load_max
    let high_a = load_max
  end
  let step_a = 0.04 * $unit_now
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
  let units = i(vres)/i(vunit)
  let points = length(units)
  let top = points - 1
  let idx = 0
  while idx < points
    if v(up)[idx] > half
      let top = idx - 1
      break
    end
    let idx = idx + 1
  end
  if top < 0
    echo "failure count $n: up is set at the lowest load" >> loop_states.txt
    destroy all
    continue
  end
  set picks = ( 0 $&top )
  if top = 0
    set picks = ( 0 )
  end
  set loads = ( )
  foreach pick $picks
    let load_pick = low_a + $pick * step_a
    set loads = ( $loads "$&load_pick" )
  end
  destroy all

  set state = 0
  foreach load_now $loads
    let state_next = $state + 1
    set state = "$&state_next"
    alter Iload dc = $load_now
    ac dec 8 10 500meg
    let loop = -v(vout)/v(vfb)

    * ac keeps no node voltages of its operating point, so VOUT is read back
    * from the residue replica's device state
    let vout_v = vin_now - @n.xres.nsg13_lv_pmos[vds]
    let error_mv = (vout_v - @vrefsrc[dc]) * 1000
    let residue_now = @n.xres.nsg13_lv_pmos[ids] / @n.xunit.nsg13_lv_pmos[ids]
    wrdata loop_n{$n}_s{$state}.dat loop
    echo "loop_n{$n}_s{$state}.dat $n $load_now $&residue_now $&error_mv" >> loop_states.txt
    destroy all
  end
end

* no load, nothing on
foreach k $unit_indices
  alter vg$k dc = 0
end
alter Iload dc = 0
ac dec 8 10 500meg
let loop = -v(vout)/v(vfb)
let vout_v = vin_now - @n.xres.nsg13_lv_pmos[vds]
let error_mv = (vout_v - @vrefsrc[dc]) * 1000
wrdata loop_noload.dat loop
echo "loop_noload.dat 0 0 0 $&error_mv" >> loop_states.txt
.endc

.end
