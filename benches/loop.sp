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
* Loop break at vfb
* ----------------------------------------------------------------------------
Lbreak vout vfb 1e6
Cinj   vfb  inj 1e3
Vinj   inj  0   dc 0 ac 1

* ----------------------------------------------------------------------------
* Replicas for the window test
* ----------------------------------------------------------------------------
* The residue and one unit are copied through unity followers so that their
* currents can be read at the same gate, source and drain voltages without
* probing inside the cell or loading vctrl and vout. A third copy sees vfb.
Egate  rgate 0 vctrl 0 1
Edrain rdrain 0 vout 0 1
Efeed  rfeed  0 vfb  0 1
Vres   vin_res  0 {vdd}
Vunit  vin_unit 0 {vdd}
Xres   rdrain rgate vin_res vin_res sg13_lv_pmos w=60u l=0.13u ng=12 m=1
Xunit  rdrain 0 vin_unit vin_unit sg13_lv_pmos w=20u l=0.13u ng=4 m=1
Xfeed  rfeed  0 vin_unit vin_unit sg13_lv_pmos w=20u l=0.13u ng=4 m=1

.control
set noaskquit
set pm_min = 999
set fc_at_min = 0
set pm_noload = 999
set failures = 0
set cases = 0
set unit_indices = ( 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 )
set n_low = 0

let vin_now = @vin[dc]
set vdd_on = "$&vin_now"

* sweep loads and unit counts
foreach load_ua 0 500 1000 2000 5000 10000 15000
  let load_a = $load_ua*1e-6
  alter Iload dc = $&load_a
  set held = 0
  set past = 0
  set next_low = 16

  * The residue falls as n rises and grows with load, so a count over the
  * up edge at a lighter load, or any count after one under the dn edge,
  * cannot be held. Skipping them saves most of the operating points.
  foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    if ($n >= $n_low) & ($past = 0)
      foreach k $unit_indices
        if $k < $n
          alter vg$k dc = $vdd_on
        else
          alter vg$k dc = 0
        end
      end

      * ac solves its own operating point from scratch, which costs far more
      * than the sweep, so no op runs before it. ac keeps no node voltages
      * of that point, and they are read back from the replicas' device
      * state instead.
      ac dec 20 10 10g
      let residue_a = @n.xres.nsg13_lv_pmos[ids]
      let unit_a = @n.xunit.nsg13_lv_pmos[ids]
      let vctrl_v = vin_now - @n.xres.nsg13_lv_pmos[vgs]
      let vout_v = vin_now - @n.xres.nsg13_lv_pmos[vds]
      let vfb_v = vin_now - @n.xfeed.nsg13_lv_pmos[vds]

      * A failed operating point falls back to a transient one, which leaves
      * vfb apart from vout behind the loop-break inductor.
      let op_gap = abs(vfb_v - vout_v)
      if op_gap > 1e-3
        let count = $failures + 1
        set failures = "$&count"
        echo "op failed at load $load_ua uA, n $n: vfb $&vfb_v V, vout $&vout_v V"
      end

      let units = residue_a/unit_a
      let error_mv = (vout_v - @vrefsrc[dc])*1000
      set units_now = "$&units"
      set vctrl_now = "$&vctrl_v"

      if ($&units <= 1.55) & ($next_low = 16)
        set next_low = $n
      end
      if ($n > 0) & ($&units < 0.2)
        set past = 1
      end
      let in_window = (units >= 0.2) & (units <= 1.55)
      if ($n = 0) & (units < 0.2)
        let in_window = 1
      end

      if in_window
        set held = 1
        let count = $cases + 1
        set cases = "$&count"
        if abs(error_mv) > 20
          let count = $failures + 1
          set failures = "$&count"
          echo "op failed at load $load_ua uA, n $n: vout error $&error_mv mV"
        end

        let loop = -v(vout)/v(vfb)
        let loop_db = db(loop)
        let loop_deg = cph(loop)*180/pi
        meas ac f_cross when loop_db=0 fall=1
        meas ac ph_cross find loop_deg when loop_db=0 fall=1
        let pm = 180 + ph_cross
        let fc_mhz = f_cross/1e6
        let dc_gain = loop_db[0]
        echo case_{$load_ua}ua_n{$n}_units = $units_now
        echo case_{$load_ua}ua_n{$n}_vctrl_v = $vctrl_now
        echo case_{$load_ua}ua_n{$n}_gain_db = $&dc_gain
        echo case_{$load_ua}ua_n{$n}_fc_mhz = $&fc_mhz
        echo case_{$load_ua}ua_n{$n}_pm_deg = $&pm
        if $load_ua = 0
          if pm < $pm_noload
            set pm_noload = "$&pm"
          end
        else
          if pm < $pm_min
            set pm_min = "$&pm"
            set fc_at_min = "$&fc_mhz"
          end
        end
      end
      destroy all
    end
  end
  if $next_low < $n_low
    set next_low = $n_low
  end
  set n_low = $next_low

  if $held = 0
    let count = $failures + 1
    set failures = "$&count"
    echo "no unit count holds load $load_ua uA"
  end
end

* results
if $failures > 0
  set pm_min = 0
end
echo "loop_cases = $cases"
echo "op_failures = $failures"
echo "pm_deg = $pm_min"
echo "crossover_mhz = $fc_at_min"
echo "pm_noload_deg = $pm_noload"
.endc

.end
