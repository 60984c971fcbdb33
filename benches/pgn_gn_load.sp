* ------------------------------------------------------------------
* pgn_gn_load.sp : PN delay of itc_pgn_1 against the GN load
* ------------------------------------------------------------------

.param cgn     = 0.5f
.param cpn     = 6.0896510f
.param slew    = 0.122474n
.param ramp    = {slew / 0.6}
.param rise_at = 0.2n
.param fall_at = 3n

* ------------------------------------------------------------------
* A switching with B high, and B switching with A high
* ------------------------------------------------------------------

Vdd vdd 0 {vdd}
Va  a   0 PWL(0 0 {rise_at} 0 {rise_at + ramp} {vdd} {fall_at} {vdd} {fall_at + ramp} 0)
Vb  b   0 PWL(0 0 {rise_at} 0 {rise_at + ramp} {vdd} {fall_at} {vdd} {fall_at + ramp} 0)

XdutA a   vdd 0 0 vdd vdd gn_a pn_a itc_pgn_1
XdutB vdd b   0 0 vdd vdd gn_b pn_b itc_pgn_1

Cgn_a gn_a 0 {cgn}
Cpn_a pn_a 0 {cpn}
Cgn_b gn_b 0 {cgn}
Cpn_b pn_b 0 {cpn}

* ------------------------------------------------------------------
* GN load sweep
* ------------------------------------------------------------------

.control
set num_threads=1

* Totals are kept in the const plot, because every tran run opens a plot of its own.
let worst = 0
let count = 0
let first = 1
foreach edge a_rise a_fall b_rise b_fall
  let ref_$edge = 0
end

* a21oi_1 load index, the first load gives the reference
foreach load 0.5f 1.150387f 2.646783f 6.089651f 14.01092f 32.23596f 74.16769f
  alterparam cgn=$load
  reset
  tran 1p 6n 0 1p

  let half = 0.5 * v(vdd)[0]
  meas tran a_rise trig v(a) val=$&half rise=1 targ v(pn_a) val=$&half rise=1
  meas tran a_fall trig v(a) val=$&half fall=1 targ v(pn_a) val=$&half fall=1
  meas tran b_rise trig v(b) val=$&half rise=1 targ v(pn_b) val=$&half rise=1
  meas tran b_fall trig v(b) val=$&half fall=1 targ v(pn_b) val=$&half fall=1
  echo "gn load $load pn delay a_rise $&a_rise a_fall $&a_fall b_rise $&b_rise b_fall $&b_fall"

  foreach edge a_rise a_fall b_rise b_fall
    if first
      let const.ref_$edge = $edge
    end

    * arcs band
    let band_$edge = 0.05 * ref_$edge
    if band_$edge lt 2p
      let band_$edge = 2p
    end

    let shift_$edge = abs($edge - ref_$edge) / band_$edge
    if shift_$edge gt worst
      let const.worst = shift_$edge
    end

    * A failed measure leaves its shift unset, so the count falls short and no figure is printed.
    let const.count = const.count + (shift_$edge ge 0)
  end
  let const.first = 0
end

* figure
if count eq 28
  let pn_gn_shift = worst
  print pn_gn_shift
else
  echo "pn_gn_shift not printed, as some of the 28 delays were not measured"
end
quit
.endc
.end
